PUDL divider: trim steps, open pins and flatness
* ============================================================================
* divider.sp  Divider trim steps, open pins and flatness
* ============================================================================

* supplies
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1
Vout    vout_s 0      dc 1.2 ac 1
Rout    vout_s vout   1
Iib     ib     0      1u

* trim pins, each opened by its series switch resistor
Vt0     p0     0      0
Vt1     p1     0      0
Vt2     p2     0      0
Vt3     p3     0      0
Ropen0  p0     q0     1m
Ropen1  p1     q1     1m
Ropen2  p2     q2     1m
Ropen3  p3     q3     1m
Rt0     q0     trim0  1k
Rt1     q1     trim1  1k
Rt2     q2     trim2  1k
Rt3     q3     trim3  1k

* divider
XDUT    vdd    0      vout   fb     ib     trim0  trim1  trim2  trim3  pudl_divider

* error amplifier input pair as the fb load
* The tail is fed with the amplifier's own tail current, so the pair's source
* and n-well sit at the level that sets its gate capacitance at the corner.
* 2 uA is the light-load tail; the flatness is also run at 38.4 uA (20 mA).
Vrp     vrefp  0      0.6
Vdea    dea    0      0.3
Vtl     vtl    0      {vdd}
Itail   vtl    sea    2u
XMEA    dea    fb     sea    sea    sg13_hv_pmos w=160u l=0.5u ng=16 ad=64p as=64p pd=345.6u ps=345.6u
XMEB    dea    vrefp  sea    sea    sg13_hv_pmos w=160u l=0.5u ng=16 ad=64p as=64p pd=345.6u ps=345.6u

.control
save v(fb) v(vout) v(vdd_s) v(sea) i(Vdd) i(Vout)
op

* results live in the const plot, which every later analysis can see
setplot const
let vhi = op1.v(vdd_s)
let vreg = vector(16)
let code = 0
let word = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let step_min_mv = 0
let step_max_mv = 0
let vreg0 = 0
let code0_error_mv = 0
let open_one = 0
let open_all = 0
let open_error_mv = 0
let open_supply_ua = -1
let string_ua = -1
let flatness_db = -1
let flat_light_db = -1
let flat_heavy_db = -1
let tail_light_v = -1
let tail_heavy_v = -1

* regulated output for every code
let code = -8
while code le 7
  let word = code + 16 * (code lt 0)
  let b0 = word - 2 * floor(word / 2)
  let b1 = floor(word / 2) - 2 * floor(word / 4)
  let b2 = floor(word / 4) - 2 * floor(word / 8)
  let b3 = floor(word / 8)
  alter Vt0 dc = b0 * vhi
  alter Vt1 dc = b1 * vhi
  alter Vt2 dc = b2 * vhi
  alter Vt3 dc = b3 * vhi
  op
  let vreg[code + 8] = 720 / v(fb)
  let code = code + 1
end
let steps = vreg[1,15] - vreg[0,14]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let vreg0 = vreg[8]
let code0_error_mv = abs(vreg0 - 1200)

* output against code, written from a plot of its own
set previous = $curplot
setplot new
let trim_code = vector(16) - 8
let vout_mv = vreg
setscale trim_code
set wr_singlescale
set wr_vecnames
wrdata divider_codes.txt vout_mv
setplot $previous

* open trim1, its source at vdd
alter Vt0 dc = 0
alter Vt1 dc = vhi
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Ropen1 = 1e12
op
let open_one = abs(720 / v(fb) - vreg0)

* all pins open, every source at vdd
alter Vt0 dc = vhi
alter Vt2 dc = vhi
alter Vt3 dc = vhi
alter Ropen0 = 1e12
alter Ropen2 = 1e12
alter Ropen3 = 1e12
op
let open_all = abs(720 / v(fb) - vreg0)
let open_error_mv = (open_one gt open_all) * open_one + (open_one le open_all) * open_all

* supply current with the pins open
tran 100n 20u
let open_supply_ua = -1e6 * mean(i(Vdd))

* string current at code 0, pins closed
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Ropen0 = 1m
alter Ropen1 = 1m
alter Ropen2 = 1m
alter Ropen3 = 1m
tran 100n 20u
let string_ua = -1e6 * mean(i(Vout))

* feedback ratio against frequency at code 0, light and heavy tail
op
let tail_light_v = v(sea)
ac dec 40 1k 100meg
let ratio_db = db(v(fb) / v(vout))
let deviation = abs(ratio_db - ratio_db[0]) * (real(frequency) le 50e6)
let flat_light_db = vecmax(deviation)

alter Itail dc = 38.4u
op
let tail_heavy_v = v(sea)
ac dec 40 1k 100meg
let ratio_db = db(v(fb) / v(vout))
let deviation = abs(ratio_db - ratio_db[0]) * (real(frequency) le 50e6)
let flat_heavy_db = vecmax(deviation)
let flatness_db = (flat_light_db gt flat_heavy_db) * flat_light_db + (flat_light_db le flat_heavy_db) * flat_heavy_db

* a figure left at its -1 start value means its analysis failed
if (open_supply_ua lt 0) or (string_ua lt 0) or (flat_light_db lt 0) or (flat_heavy_db lt 0) or (tail_light_v lt 0) or (tail_heavy_v lt 0)
  echo "error: a figure was not measured"
  quit 1
end

echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "code0_error_mv = $&code0_error_mv"
echo "open_error_mv = $&open_error_mv"
echo "open_supply_ua = $&open_supply_ua"
echo "string_ua = $&string_ua"
echo "flatness_db = $&flatness_db"
echo "flatness_light_db = $&flat_light_db"
echo "flatness_heavy_db = $&flat_heavy_db"
echo "tail_light_v = $&tail_light_v"
echo "tail_heavy_v = $&tail_heavy_v"
.endc

.end
