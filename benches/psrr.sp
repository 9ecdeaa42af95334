PUDL supply rejection at 10 mA, then 0.1, 1 and 20 mA
* ============================================================================
* psrr.sp  Ripple on the supply pin to the output
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  dc {vdd} ac 1
Vrefs  vrefs 0  0.6
* the digital domain draws 0.1 mA as 12 kOhm, the rest through a sink
Rkeep  vout  0  12k

* The sink, set by v(sinkset) in amps, folds back toward 0 V as in the
* stability bench: with an ideal source the operating points at slow_cold
* settled with vout far below ground. At 1.2 V it is the ideal sink.
Vsink  sinkset 0 9.9m
Bsink  vout  0  i = v(sinkset) * tanh(v(vout) / 0.1)

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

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

op
let vop = v(vout)
if vop lt 1.1 or vop gt 1.3
  echo "ERROR: vout is $&vop V at the operating point, not regulating"
  quit 1
end
destroy all

ac dec 40 100 100meg
let rej = db(v(vdd)) - db(v(vout))

let r10k  = -999
let r100k = -999
let r1k   = -999
meas ac r1k   find rej at=1k
meas ac r10k  find rej at=10k
meas ac r100k find rej at=100k
if r10k lt -900 or r100k lt -900 or r1k lt -900
  echo "ERROR: the rejection was not measured"
  quit 1
end
let worst = vecmin(rej)
echo "psrr_1k_db = $&r1k"
echo "psrr_10k_db = $&r10k"
echo "psrr_100k_db = $&r100k"
echo "psrr_worst_db = $&worst"
wrdata psrr_10ma.txt rej

* 0.1, 1 and 20 mA, run after the 10 mA rows so that those stay as they were
set sinks = ( 0 0.9m 19.9m )
set index = 0
foreach tag 0p1ma 1ma 20ma
  let next = $index + 1
  set index = "$&next"
  set sink = $sinks[$index]
  alter Vsink dc = $sink
  op
  let vop = v(vout)
  if vop lt 1.1 or vop gt 1.3
    echo "ERROR: vout is $&vop V at the operating point with $tag, not regulating"
    quit 1
  end
  destroy all

  ac dec 40 100 100meg
  let rej = db(v(vdd)) - db(v(vout))
  let r10k  = -999
  let r100k = -999
  meas ac r10k  find rej at=10k
  meas ac r100k find rej at=100k
  if r10k lt -900 or r100k lt -900
    echo "ERROR: the rejection was not measured with $tag"
    quit 1
  end
  echo "psrr_10k_{$tag}_db = $&r10k"
  echo "psrr_100k_{$tag}_db = $&r100k"
  wrdata psrr_{$tag}.txt rej
  destroy all
end
.endc

.end
