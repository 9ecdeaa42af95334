PUDL rest currents: what the transient path puts into n1, the limit's own
* ============================================================================
* rest.sp  Settled current of the additions into n1, current limit's supply
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6

* 0.1 mA as 12 kOhm, a further 19.9 mA from 40 us
Rkeep  vout  0  12k
Iload  vout  0  pwl(0 0 40u 0 41u 19.9m)

* ammeter from the additions' output pin into n1
X1 vdd 0 vout vref trim0 trim1 trim2 trim3 n1 n1 aid pudl_open
Vam    aid   n1    0

* A copy of the current limit, driven from the core's sense node and bias
* line, with its output held at n1's level by a follower that does not load
* n1; its supply current through Vlim is the limit's own current.
Vlim   vdd   vddl  0
Eaid   aidr  0     n1    0     1
XLREP  vddl  0     aidr  x1.xcore.sense  x1.ib_ea  lzr  pudl_limit

* the output pin starts at its set point; nothing inside pudl is started, as
* an integrator's deck starts nothing there
.nodeset v(vout)=1.2
.save v(vout) i(vam) i(vlim)

.control
tran 20n 80u

let v1 = -999
let v2 = -999
let i1 = -999
let i2 = -999
let il = -999
meas tran v1 avg v(vout)  from=34u to=39u
meas tran v2 avg v(vout)  from=74u to=79u
meas tran i1 avg i(vam)   from=34u to=39u
meas tran i2 avg i(vam)   from=74u to=79u
meas tran il avg i(vlim)  from=74u to=79u
if v1 lt -900 or v2 lt -900 or i1 lt -900 or i2 lt -900 or il lt -900
  echo "ERROR: a settled window was not measured"
  quit 1
end
if v1 lt 1.1 or v1 gt 1.3 or v2 lt 1.1 or v2 gt 1.3
  echo "ERROR: vout is $&v1 V and $&v2 V in the windows, not regulating"
  quit 1
end

* signed currents into n1, then the larger magnitude as the figure
let n1na = 1e9*i1
let n2na = 1e9*i2
echo "into n1 at 0.1 mA: $&n1na nA, at 20 mA: $&n2na nA"
let rest = abs(n1na)
if abs(n2na) gt rest
  let rest = abs(n2na)
end
let limua = 1e6*il
echo "rest_na = $&rest"
echo "limit_idle_ua = $&limua"
.endc

.end
