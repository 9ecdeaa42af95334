PUDL load steps: 1 to 20 mA and back, 20 to 0.1 mA, 1 us edges
* ============================================================================
* loadstep.sp  Undershoot on load rise, peak on load release
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6

* 1 mA, up to 20 mA at 20 us, back to 1 mA at 60 us, up at 100 us, to 0.1 mA at 140 us
* the digital domain draws 0.1 mA as 12 kOhm, the rest through a sink
Rkeep  vout  0  12k
* The sink folds back as vout falls to 0 V (half at 55 mV), as a real load
* does, so no operating point can settle with vout below ground; at 1.2 V it
* is the ideal sink. Vctl carries the load current in amperes as volts.
Vctl   ctl   0  pwl(0 0.9m 20u 0.9m 21u 19.9m 60u 19.9m 61u 0.9m 100u 0.9m 101u 19.9m 140u 19.9m 141u 0)
Bload  vout  0  i = v(ctl) * tanh(v(vout) / 0.1)

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

* the output pin starts at its set point; nothing inside pudl is started, as
* an integrator's deck starts nothing there
.nodeset v(vout)=1.2

.option method=gear
.save v(vout)

.control
tran 15n 200u
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(vout)

let v1    = -999
let vlow  = -999
let v1b   = -999
let vlowb = -999
let prel1 = -999
let prel0 = -999
meas tran v1    find v(vout) at=19.9u
meas tran vlow  min  v(vout) from=20u  to=60u
meas tran v1b   find v(vout) at=99.9u
meas tran vlowb min  v(vout) from=100u to=140u
meas tran prel1 max  v(vout) from=60u  to=100u
meas tran prel0 max  v(vout) from=140u to=200u
if v1 lt -900 or vlow lt -900 or v1b lt -900 or vlowb lt -900 or prel1 lt -900 or prel0 lt -900
  echo "ERROR: a load step was not measured"
  quit 1
end

if v1 lt 1.1 or v1 gt 1.3 or v1b lt 1.1 or v1b gt 1.3
  echo "ERROR: vout is $&v1 V and $&v1b V before the steps, not regulating"
  quit 1
end

let under = 1000*(v1 - vlow)
if 1000*(v1b - vlowb) gt under
  let under = 1000*(v1b - vlowb)
end
if under lt 0
  let under = 0
end
let peak = prel1
if prel0 gt peak
  let peak = prel0
end
* settling after the release to 0.1 mA (edge ends at 141 us): the final
* level from the last 10 us, a band of 2 %, and the excursions beyond it
let vf = -999
meas tran vf avg v(vout) from=190u to=200u
let tp = -999
meas tran tp max_at v(vout) from=140u to=200u
if vf lt -900 or tp lt -900
  echo "ERROR: the settling after the release was not measured"
  quit 1
end
let band = 0.02*vf
let over = 0
if prel0 gt vf + band
  let over = 1
end
let vmin = -999
let tmin = -999
meas tran vmin min v(vout) from=$&tp to=200u
meas tran tmin min_at v(vout) from=$&tp to=200u
if vmin lt -900 or tmin lt -900
  echo "ERROR: the lowest level after the release peak was not measured"
  quit 1
end
if vmin lt vf - band
  let over = 2
  let vmax = -999
  meas tran vmax max v(vout) from=$&tmin to=200u
  if vmax gt vf + band
    let over = 3
  end
end

* last time vout left the band, from the end of the edge
let vhi = vf + band
let vlo = vf - band
let thi = 141u
let tlo = 141u
meas tran thi when v(vout)=vhi cross=last from=141u to=200u
meas tran tlo when v(vout)=vlo cross=last from=141u to=200u
if thi lt 141u
  let thi = 141u
end
if tlo lt 141u
  let tlo = 141u
end
let tset = thi
if tlo gt tset
  let tset = tlo
end
let tsetus = (tset - 141u)*1e6
echo "release to 0.1 mA: final $&vf V, lowest $&vmin V, $&over excursions beyond 2 %, settled $&tsetus us after the edge"

echo "undershoot_mv = $&under"
echo "release_peak_v = $&peak"
echo "release_1ma_peak_v = $&prel1"
echo "release_0p1ma_peak_v = $&prel0"
echo "release_settling_us = $&tsetus"
echo "release_overshoots = $&over"
.endc

.end
