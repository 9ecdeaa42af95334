PUDL stability: loop broken at the buffer input, Tian's two injections
* ============================================================================
* stability.sp  Return ratio at n1/bin at four loads
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
* the digital domain draws 0.1 mA as 12 kOhm, the rest through a sink
Rkeep  vout  0  12k
* The sink, set by v(sinkset) in amps, folds back to zero as vout falls to
* 0 V (half at 55 mV), as a real load does. At 1.2 V tanh(12) is 1 to 1e-10
* and its conductance is 3e-11 S, so the loop sees an ideal sink. With an
* ideal source the extracted core's 20 mA operating point at slow_cold
* settled with vout at -21 V, far outside the models' range. The load is set
* by altering Vsink, not by a parameter and a reset, because a reset also
* drops the transient operating-point settings below.
Vsink  sinkset 0 0
Bload  vout  0  i = v(sinkset) * tanh(v(vout) / 0.1)

* voltage probe in series from n1 to bin, current probe into n1; both are
* zero at DC, so the operating point is that of the closed loop
Vz     bin   n1  dc 0 ac 0
Iz     0     n1  dc 0 ac 0

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 n1 bin n1 pudl_open

.control
set wr_singlescale
set wr_vecnames
* The operating point is ngspice's transient operating point alone: the
* circuit starts from zero with the supply on and runs 100 us in steps of at
* most 100 ns, about five times the start-up's settling. At slow_cold gmin
* and source stepping find no operating point of the extracted core and
* leave a start from which the transient fails too (PUDL design notes,
* Section 12.9).
optran 0 0 0 100n 100u 0

set sinks = ( 0 0.9m 9.9m 19.9m )
set index = 0
foreach il 0.1m 1m 10m 20m
  let next = $index + 1
  set index = "$&next"
  set sink = $sinks[$index]
  alter Vsink dc = $sink

  * voltage injection
  alter @vz[acmag]=1
  alter @iz[acmag]=0
  ac dec 40 1k 1g
  let tv = -v(n1)/v(bin)
  set vplot = $curplot

  * current injection
  alter @vz[acmag]=0
  alter @iz[acmag]=1
  ac dec 40 1k 1g
  let ib = -i(vz)
  let ti = (1 - ib)/ib
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tdeg = 180/pi*cph(t)

  let fc = -999
  let ph = -999
  meas ac fc when tmag=1 fall=1
  meas ac ph find tdeg when tmag=1 fall=1
  if fc lt -900 or ph lt -900
    echo "ERROR: no unity-gain crossing at $il"
    quit 1
  end
  let pm = 180 + ph
  let fcm = fc/1e6
  let t0 = db(tmag[0])
  echo "load $il: crossover $&fcm MHz, margin $&pm deg, low-frequency gain $&t0 dB"
  wrdata loop_{$il}a.txt tmag tdeg
  if $il = 0.1m
    echo "pm_light_deg = $&pm"
    echo "fc_light_mhz = $&fcm"
  end
  if $il = 1m
    echo "pm_1ma_deg = $&pm"
  end
  if $il = 10m
    echo "pm_10ma_deg = $&pm"
  end
  if $il = 20m
    echo "pm_heavy_deg = $&pm"
    echo "fc_heavy_mhz = $&fcm"
  end
  destroy all
end
.endc

.end
