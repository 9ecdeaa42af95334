PUDL event margin: loop broken at the buffer input, load-edge path held on
* ============================================================================
* event.sp  Return ratio at n1/bin with the load-edge path conducting
* ============================================================================

.include circuits/pudl_core.spice
.include circuits/pudl.spice
.include benches/pudl_pins.inc

Vsup   vsup  0  {vdd}
Vrefs  vrefs 0  0.6
.param iload=0.1m
Rkeep  vout  0  12k
Bload  vout  0  i = {iload-0.1m} * tanh(v(vout) / 0.1)

* The detector's input node is held at a current that makes the path put
* about 10 uA into n1 at tt, as in the middle of a 1 us load edge: Irise
* pushes it as a rising vout does, Ifall pulls it as a falling one does.
Irise  0     x1.xcore.edge_x  dc 0
Ifall  x1.xcore.edge_x  0     dc 0

* ammeter from the path's output into n1
Vam    aid   n1    0

* The path's DC output is taken from n1 again, so the operating point is a
* regulated one: Fout copies it into 1 Ohm behind 1 kF, and Gcomp sinks that
* copy from n1. The 0.2 mHz pole leaves the path's AC current whole.
Fout   0     lp    Vam   1
Rlp    lp    0     1
Clp    lp    0     1k
Gcomp  n1    0     lp    0     1

* voltage and current probes at bin
Vz     bin   n1    dc 0 ac 0
Iz     0     n1    dc 0 ac 0

X1 vdd 0 vout vref trim0 trim1 trim2 trim3 n1 bin aid pudl_open

.nodeset v(vout)=1.2 v(x1.xcore.lim_lz)={vdd} v(x1.xcore.line_su)={vdd}

.control.control
let worst = 999
compose irise values 0.35u 0
compose ifall values 0     0.45u
let s = 0

foreach side rise fall
  foreach il 0.1m 20m
    alterparam iload=$il
    reset
    alter @irise[dc] = irise[s]
    alter @ifall[dc] = ifall[s]
    op
    let iout = 1e6*i(vam)
    let vo = v(vout)
    echo "$side side at $il: path output $&iout uA into n1, vout $&vo V"
    if vo lt 1.1 or vo gt 1.3
      echo "ERROR: vout is $&vo V with the $side side held at $il, not regulating"
      quit 1
    end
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
  end
  let s = s + 1
end
echo "event_pm_deg = $&worst"
.endc

.end
