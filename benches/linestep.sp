PUDL line steps: supply 2.25 to 2.75 V and back in 1 us at 0.1 mA
* ============================================================================
* linestep.sp  Output peak and dip on supply edges
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

* the supply steps between the ends of its range, whatever the corner's vdd
Vsup   vsup  0  pwl(0 2.25 20u 2.25 21u 2.75 60u 2.75 61u 2.25 100u 2.25)
Vrefs  vrefs 0  0.6

* the digital domain's 0.1 mA as 12 kOhm
Rkeep  vout  0  12k

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

* the output pin starts at its set point; nothing inside pudl is started, as
* an integrator's deck starts nothing there
.nodeset v(vout)=1.2
.save v(vout)

.control
tran 25n 100u

let vbefore = -999
let vup     = -999
let vdown   = -999
meas tran vbefore find v(vout) at=19.9u
meas tran vup     max  v(vout) from=20u to=60u
meas tran vdown   min  v(vout) from=60u to=100u
if vbefore lt -900 or vup lt -900 or vdown lt -900
  echo "ERROR: a supply edge was not measured"
  quit 1
end
if vbefore lt 1.1 or vbefore gt 1.3
  echo "ERROR: vout is $&vbefore V before the edges, not regulating"
  quit 1
end
let dip = 1000*(vbefore - vdown)
if dip lt 0
  let dip = 0
end
echo "peak_v = $&vup"
echo "dip_mv = $&dip"
.endc

.end
