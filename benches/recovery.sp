PUDL recovery from dropout: supply sags and returns at 0.1 and 20 mA
* ============================================================================
* recovery.sp  Output peak after the supply returns from a sag
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

* ----------------------------------------------------------------------------
* Supply: power-up, then five sags into dropout and back to the corner's vdd
* ----------------------------------------------------------------------------
* sag   level  fall   hold   return   settle after
*  1    1.0 V  1 us   20 us   1 us    30 us
*  2    1.0 V  1 us    5 us  10 us    30 us
*  3    1.5 V  1 us   20 us   1 us    30 us
*  4    1.5 V  1 us    5 us  10 us    30 us
*  5    2.0 V  1 us   20 us   1 us    30 us
.param rload=12k
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd}
+                  50u {vdd}  51u 1.0  71u 1.0  72u {vdd}
+                 102u {vdd} 103u 1.0 108u 1.0 118u {vdd}
+                 148u {vdd} 149u 1.5 169u 1.5 170u {vdd}
+                 200u {vdd} 201u 1.5 206u 1.5 216u {vdd}
+                 246u {vdd} 247u 2.0 267u 2.0 268u {vdd} 300u {vdd})
Vrefs  vrefs 0  pwl(0 0 1u 0 11u 0.6)

* a digital domain as a resistor, 12 kOhm for 0.1 mA and 60 Ohm for 20 mA
Rload  vout  0  {rload}

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

.option method=gear
.save v(vout) v(vdd) v(x1.n1) v(x1.xopen.xcore.gate)

.control
let worst = 0
foreach r 12k 60
  alterparam rload=$r
  reset
  tran 30n 300u

  * start, hold end and return end of each sag, in us
  compose tsag  values 50  102 148 200 246
  compose thold values 71  108 169 206 267
  compose tback values 72  118 170 216 268
  compose level values 1.0 1.0 1.5 1.5 2.0
  let k = 0
  while k lt 5
    let t0 = tsag[k]*1e-6
    let t1 = thold[k]*1e-6
    let t2 = tback[k]*1e-6
    let t3 = t2 + 30e-6
    let ta = t0 - 2e-6
    let hold = thold[k] - tsag[k] - 1
    let edge = tback[k] - thold[k]
    let sag = level[k]

    let vpre = -999
    let vpk  = -999
    let tpk  = -999
    let n1pre = -999
    let gpre  = -999
    let n1hold = -999
    let ghold  = -999
    let vhold  = -999
    meas tran vpre   avg v(vout) from=$&ta to=$&t0
    meas tran n1pre  avg v(x1.n1) from=$&ta to=$&t0
    meas tran gpre   avg v(x1.xopen.xcore.gate) from=$&ta to=$&t0
    meas tran vhold  find v(vout) at=$&t1
    meas tran n1hold find v(x1.n1) at=$&t1
    meas tran ghold  find v(x1.xopen.xcore.gate) at=$&t1
    meas tran vpk    max v(vout) from=$&t1 to=$&t3
    let vnear = vpk - 1m
    meas tran tpk    when v(vout)=vnear rise=1 from=$&t1 to=$&t3
    if vpre lt -900 or vpk lt -900 or tpk lt -900 or n1pre lt -900 or gpre lt -900 or n1hold lt -900 or ghold lt -900 or vhold lt -900
      echo "ERROR: sag $&k with load $r was not measured"
      quit 1
    end
    if vpre lt 1.1 or vpre gt 1.3
      echo "ERROR: vout is $&vpre V before sag $&k with load $r, not regulating"
      quit 1
    end
    let n1pk = -999
    let gpk  = -999
    meas tran n1pk find v(x1.n1) at=$&tpk
    meas tran gpk  find v(x1.xopen.xcore.gate) at=$&tpk
    if n1pk lt -900 or gpk lt -900
      echo "ERROR: n1 or gate at the peak of sag $&k with load $r was not measured"
      quit 1
    end
    let tpkus = (tpk - t1)*1e6
    echo "load $r, sag to $&sag V for $&hold us, $&edge us return: peak $&vpk V, $&tpkus us after the return began"
    echo "  vout, n1, gate before: $&vpre $&n1pre $&gpre V; end of hold: $&vhold $&n1hold $&ghold V; at peak: $&vpk $&n1pk $&gpk V"
    if vpk gt worst
      let worst = vpk
    end
    let k = k + 1
  end
  destroy all
end
echo "peak_v = $&worst"
.endc

.end
