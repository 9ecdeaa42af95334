PUDL function: power-up, then 0.1 mA and 20 mA plateaus at code 0
* ============================================================================
* function.sp  Whole regulator from a supply ramp, two load plateaus
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

* supply ramp 0 to vdd in 10 us, from 1 us
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})

* reference ramps with the supply (vrefpre=0) or is settled before it (1)
.param vrefpre=0
Vrefs  vrefs 0  pwl(0 {0.6*vrefpre} 1u {0.6*vrefpre} 11u 0.6)

* 12 kOhm from power-up (0.1 mA), a further 19.9 mA from 70 us
Rload  vout  0  12k
Iload  vout  0  pwl(0 0 70u 0 71u 19.9m)

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

.option method=gear
.save v(vout)

.control
let worst = 0
let dipworst = 0
foreach pre 0 1
  alterparam vrefpre=$pre
  reset
  tran 30n 130u

  * light plateau 65 to 70 us, heavy plateau 125 to 130 us
  let lmax = -999
  let lmin = -999
  let hmax = -999
  let hmin = -999
  let vwake = -999
  let vdip = -999
  meas tran lmax max v(vout) from=65u to=70u
  meas tran lmin min v(vout) from=65u to=70u
  meas tran hmax max v(vout) from=125u to=130u
  meas tran hmin min v(vout) from=125u to=130u
  meas tran vwake find v(vout) at=69.9u
  meas tran vdip min v(vout) from=70u to=125u
  if lmax lt -900 or lmin lt -900 or hmax lt -900 or hmin lt -900
    echo "ERROR: a plateau was not measured"
    quit 1
  end
  if vwake lt -900 or vdip lt -900
    echo "ERROR: the wake-up step was not measured"
    quit 1
  end

  * wake-up from 0.1 to 20 mA in 1 us, as a positive dip
  let dip = 1000*(vwake - vdip)
  if dip gt dipworst
    let dipworst = dip
  end

  foreach level lmax lmin hmax hmin
    let e = 1000*abs($level - 1.2)
    if e gt worst
      let worst = e
    end
  end
  echo "plateaus with vref settled=$pre: light $&lmin to $&lmax V, heavy $&hmin to $&hmax V"
  echo "wake-up with vref settled=$pre: $&vwake V before the step, lowest $&vdip V"
  if $pre = 0
    echo "vout_light_v = $&lmin"
    echo "vout_heavy_v = $&hmin"
  end
  destroy all
end
echo "error_mv = $&worst"
echo "wakeup_dip_mv = $&dipworst"
.endc

.end
