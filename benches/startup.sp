PUDL start-up: 10 us supply ramp into resistive loads
* ============================================================================
* startup.sp  Settling and peak of vout from power-up
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

* the ramp starts at 1 us; vrefpre=1 has the reference settled before it
.param vrefpre=0 rload=12k
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
Vrefs  vrefs 0  pwl(0 {0.6*vrefpre} 1u {0.6*vrefpre} 11u 0.6)

* a digital domain loads vout as a resistor while it powers up
Rload  vout  0  {rload}

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

.option method=gear
.save v(vout)

.control
set wr_singlescale
set wr_vecnames

let settle = 0
let peak = 0
let peaksettled = 0
foreach r 12k 60
  foreach pre 0 1
    alterparam rload=$r
    alterparam vrefpre=$pre
    reset
    tran 100n 100u
    wrdata startup_{$r}_{$pre}.txt v(vout)

    let vfin = -999
    let vmax = -999
    meas tran vfin avg v(vout) from=95u to=100u
    meas tran vmax max v(vout)
    if vfin lt -900 or vmax lt -900
      echo "ERROR: start-up with $r, vref settled=$pre was not measured"
      quit 1
    end
    if vfin lt 1.1 or vfin gt 1.3
      echo "ERROR: vout ends at $&vfin V with $r, not regulating"
      quit 1
    end
    let vhi = 1.02*vfin
    let vlo = 0.98*vfin

    * vout must rise through the lower edge; it need not reach the upper one
    let tlo = -999
    let thi = -999
    meas tran tlo when v(vout)=vlo cross=last
    meas tran thi when v(vout)=vhi cross=last
    if tlo lt -900
      echo "ERROR: vout never reached 98% with $r"
      quit 1
    end
    let tend = tlo
    if thi gt tend
      let tend = thi
    end
    let ts = (tend - 1u)*1e6
    echo "load $r, vref settled=$pre: settles in $&ts us, peak $&vmax V, final $&vfin V"
    if ts gt settle
      let settle = ts
    end
    if vmax gt peak
      let peak = vmax
    end
    let settledref = $pre
    if settledref eq 1 and vmax gt peaksettled
      let peaksettled = vmax
    end
    destroy all
  end
end
echo "settle_us = $&settle"
echo "peak_v = $&peak"
echo "peak_settled_v = $&peaksettled"
.endc

.end
