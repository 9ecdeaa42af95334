PUDL load regulation: DC sweep of the load from 0.1 to 20 mA
* ============================================================================
* regulation.sp  DC load sweep at code 0
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
* the digital domain draws 0.1 mA as 12 kOhm, the rest through a sink
Rkeep  vout  0  12k
Iload  vout  0  0

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 pudl

* the output pin starts at its set point; nothing inside pudl is started, as
* an integrator's deck starts nothing there
.nodeset v(vout)=1.2

.control
* the stop lies just past 19.9 mA so that rounding keeps the last point
dc Iload 0 19.91m 0.1m
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout)

* 200 points from 0.1 to 20 mA; the ends are read by index because
* rounding can put 20 mA just outside a measure's interval
let points = length(v(vout))
if points ne 200
  echo "ERROR: the load sweep has $&points points"
  quit 1
end
let vlight = v(vout)[0]
let vheavy = v(vout)[199]
let vmid   = v(vout)[99]
if vlight lt 1.1 or vlight gt 1.3 or vheavy lt 1.1 or vheavy gt 1.3
  echo "ERROR: vout is $&vlight V at 0.1 mA and $&vheavy V at 20 mA, not regulating"
  quit 1
end

* the widest excursion over the sweep, about the 10 mA trim point
let span = 1000*(vecmax(v(vout)) - vecmin(v(vout)))
let load = 1000*abs(vlight - vheavy)
echo "load_mv = $&load"
echo "span_mv = $&span"
echo "vout_light_v = $&vlight"
echo "vout_heavy_v = $&vheavy"
.endc

.end
