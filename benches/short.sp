PUDL short circuit: vout held at 0 V through 1 Ohm from power-up
* ============================================================================
* short.sp  Pass current into a shorted output, current limit acting
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
Vrefs  vrefs 0  pwl(0 0 1u 0 11u 0.6)

* the short, with an ammeter for the pass current
Rshort vout  vs    1
Vshort vs    0     0

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

.save v(vout) i(vshort)

.control
tran 50n 60u

let ishort = -999
let ipeak  = -999
meas tran ishort avg i(vshort) from=50u to=60u
meas tran ipeak  max i(vshort) from=11u to=60u
if ishort lt -900 or ipeak lt -900
  echo "ERROR: the short was not measured"
  quit 1
end
let ma = 1000*ishort
let pk = 1000*ipeak
echo "settled $&ma mA, highest after the ramp $&pk mA"
echo "short_ma = $&ma"
echo "short_peak_ma = $&pk"
.endc

.end
