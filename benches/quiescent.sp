PUDL quiescent current at 0.1 mA, from a power-up transient
* ============================================================================
* quiescent.sp  Supply current less load current, divider included
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
Vrefs  vrefs 0  pwl(0 0 1u 0 11u 0.6)

* 12 kOhm draws 0.1 mA at 1.2 V; its exact current is taken from vout
.param rload=12k
Rload  vout  0  {rload}

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

.option method=gear
.save v(vout) i(vsup)

.control
tran 100n 80u

let isup  = -999
let vavg  = -999
meas tran isup avg i(vsup)  from=70u to=80u
meas tran vavg avg v(vout)  from=70u to=80u
if isup lt -900 or vavg lt -900
  echo "ERROR: the idle current was not measured"
  quit 1
end
if vavg lt 1.1 or vavg gt 1.3
  echo "ERROR: vout is $&vavg V, not regulating"
  quit 1
end

* the source current of Vsup is negative when it delivers
let iq = 1e6*(-isup - vavg/12e3)
let il = 1e6*vavg/12e3
echo "iq_ua = $&iq"
echo "load_ua = $&il"
.endc

.end
