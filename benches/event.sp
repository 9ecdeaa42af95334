PUDL event margin: loop broken at the buffer input, load-edge path held on
* ============================================================================
* event.sp  Return ratio at n1/bin with the load-edge path conducting
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
Rkeep  vout  0  12k
* the sink, set by v(sinkset) in amps, as in the stability bench; the load is
* set by altering Vsink, because a reset also drops the transient
* operating-point settings below
Vsink  sinkset 0 0
Bload  vout  0  i = v(sinkset) * tanh(v(vout) / 0.1)

* The detector's input node is held at a current that makes the path put
* about 10 uA into n1 at tt, as in the middle of a 1 us load edge: Irise
* pushes it as a rising vout does, Ifall pulls it as a falling one does.
Irise  0     x1.xcore.edge_x  dc 0
Ifall  x1.xcore.edge_x  0     dc 0

* ammeter from the path's output into n1
Vam    aid   n1    0

* The path's DC output is taken from n1 again, so the operating point is a
* regulated one. First Bcomp, with v(servo) at 1, sinks from n1 what the path
* puts in, and the operating point is found; then Icomp sinks that current as
* a fixed source and Bcomp is off, so the path's AC current stays whole. A
* filter of 1 kF, as this bench had first, cannot settle in ngspice's
* transient operating point, which slow_cold needs (PUDL design notes,
* Section 12.9).
Vservo servo 0     1
Bcomp  n1    0     i = v(servo) * i(vam)
Icomp  n1    0     dc 0

* voltage and current probes at bin
Vz     bin   n1    dc 0 ac 0
Iz     0     n1    dc 0 ac 0

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 n1 bin aid pudl_open

.control
* The operating point is ngspice's transient operating point alone: the
* circuit starts from zero with the supply on and runs 100 us in steps of at
* most 100 ns, about five times the start-up's settling. At slow_cold gmin
* and source stepping find no operating point of the extracted core and
* leave a start from which the transient fails too (PUDL design notes,
* Section 12.9).
optran 0 0 0 100n 100u 0
let worst = 999
compose irise values 0.35u 0
compose ifall values 0     0.45u
compose sinks values 0 19.9m
let s = 0

foreach side rise fall
  let k = 0
  foreach il 0.1m 20m
    alter Vsink dc = sinks[k]
    alter @irise[dc] = irise[s]
    alter @ifall[dc] = ifall[s]
    alter Vservo dc = 1
    alter Icomp dc = 0
    op
    let iout = 1e6*i(vam)
    let ipath = i(vam)
    let vo = v(vout)
    echo "$side side at $il: path output $&iout uA into n1, vout $&vo V"
    if vo lt 1.1 or vo gt 1.3
      echo "ERROR: vout is $&vo V with the $side side held at $il, not regulating"
      quit 1
    end
    alter Vservo dc = 0
    alter Icomp dc = $&ipath
    setplot const

    foreach cl 250p 1n
      alter cload = $cl

      * voltage injection
      alter @vz[acmag]=1
      alter @iz[acmag]=0
      ac dec 15 10k 300meg
      let tv = -v(n1)/v(bin)
      set vplot = $curplot

      * current injection
      alter @vz[acmag]=0
      alter @iz[acmag]=1
      ac dec 15 10k 300meg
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
        echo "ERROR: no unity-gain crossing with the $side side held at $il and $cl"
        quit 1
      end

      * margin folded into -180 to 180 degrees, whatever turn cph starts on
      let pm = 180 + ph
      while pm gt 180
        let pm = pm - 360
      end
      while pm le -180
        let pm = pm + 360
      end
      let fcm = fc/1e6
      echo "$side side at $il, $cl: crossover $&fcm MHz, margin $&pm deg"
      set iplot = $curplot
      setplot const
      let pmc = {$iplot}.pm
      if pmc lt worst
        let worst = pmc
      end
      destroy $vplot
      destroy $iplot
    end
    alter cload = 500p
    let k = k + 1
  end
  let s = s + 1
end
echo "event_pm_deg = $&worst"
.endc

.end
