PUDL buffer step: super source follower of the core into the pass array
* ============================================================================
* buffer_step.sp  Super source follower step, bandwidth and core current
* ============================================================================

.include circuits/pudl_bias.spice
.include circuits/pudl_core.spice

* ----------------------------------------------------------------------------
* Supply, output and reference as the regulator sees them
* ----------------------------------------------------------------------------
Vdd     vdd_s  0      {vdd}
Rdd     vdd_s  vdd    1
Vout    vout_s 0      1.2
Rout    vout_s vout   1
Cout    vout   0      500p
Vrefs   vref_s 0      0.6
Rref    vref_s vref   20k
Cref    vref   0      1p
* fb from the divider's Thevenin source, about 60 kOhm at 0.6 V
Vfb     fb_s   0      0.6
Rfb     fb_s   fb     60k

* ----------------------------------------------------------------------------
* Bias from the bias generator, its divider output into the divider's diode
* ----------------------------------------------------------------------------
XBIAS   vdd    0      ib_ea  ib_buf ib_div  pudl_bias
XMDIV   ib_div ib_div vdd    vdd    sg13_hv_pmos w=10u l=4u ng=1 ad=4p as=4p pd=21.6u ps=21.6u

* ----------------------------------------------------------------------------
* Buffer input: level and 10 mV step through 1 kOhm
* ----------------------------------------------------------------------------
* The 1 kOhm is about the impedance of Cm into the held vout over the buffer's
* 10 to 50 MHz band; the amplifier's own output resistance (megohms) has no
* part there, and through it a 10 mV step would take tens of microseconds.
* The step runs twice: with n1 joined to bin, so the amplifier's output and Cm
* load the buffer input as in the loop, and with n1 held apart at the level
* through its own 1 kOhm, so the step reaches the follower unfiltered.
Vbin    bin_l  0      dc 1 ac 1
Vstep   bin_s  bin_l  dc 0 pulse(0 10m 0.5u 1n 1n 1 2)
Rbin    bin_s  bin    1k
Rjoin   n1     bin    1
Rhold   n1     bin_l  1g

* ammeter on the core supply
Vcm     vdd    vddc   0
XCORE   vddc   0      vout   fb     vref   n1     bin    ib_ea  ib_buf  n1  pudl_core

* The configurations' rshunt option keeps the cut-off follower's sweep points
* DC solutions at -40 C (see the note beside it in signoff/pudl.toml).

.control
save v(bin) v(gate) v(bin_l) v(xcore.gate) i(Vout) i(Vcm)

* bin level for each load, swept down from the cut-off end
dc Vbin 2.7 0.2 -5m
let ipass = i(Vout)
let level_light = -1
let level_heavy = -1
meas dc level_light find v(bin_l) when ipass=0.1m
meas dc level_heavy find v(bin_l) when ipass=20m
if (level_light lt 0) or (level_heavy lt 0)
  echo "error: no bin level for a load"
  quit 1
end
set level_0 = "$&level_light"
set level_1 = "$&level_heavy"
set load_0 = 0.1m
set load_1 = 20m

set point = 0
while $point lt 2
  if $point eq 0
    set level = "$level_0"
    set load = "$load_0"
  else
    set level = "$level_1"
    set load = "$load_1"
  end
  alter Vbin dc = $level

  * loop response
  ac dec 40 10k 10g
  let gain_db = db(v(xcore.gate) / v(bin))
  let level_3db = gain_db[0] - 3
  let bw = -1
  meas ac bw when gain_db=level_3db fall=1
  set bw_mhz = "$&bw"

  * 10 mV step, with n1 joined to bin and then held apart
  set excess = 0
  foreach joined 1 0
    let isjoined = $joined
    if isjoined eq 1
      set drive = joined
      alter Rjoin = 1
      alter Rhold = 1g
    else
      set drive = apart
      alter Rjoin = 1g
      alter Rhold = 1k
    end
    tran 0.2n 2.5u 0 0.5n
    let icore = -1
    let ipass = -1
    let peak = -1
    let before = -1
    let after = -1
    meas tran icore avg i(Vcm) from=0 to=0.5u
    meas tran ipass avg i(Vout) from=0 to=0.5u
    meas tran before avg v(xcore.gate) from=0 to=0.5u
    meas tran after avg v(xcore.gate) from=2u to=2.5u
    meas tran peak max v(xcore.gate) from=0.5u to=2.5u
    let bw = $bw_mhz
    if (icore lt 0) or (bw lt 0) or (ipass lt 0) or (peak lt 0) or (before lt 0) or (after lt 0)
      echo "error: a measure failed"
      quit 1
    end
    if abs(ipass / $load - 1) gt 0.05
      echo "error: pass current off its target with n1 $drive"
      quit 1
    end
    let rise = after - before
    if rise lt 2m
      echo "error: gate did not follow the step with n1 $drive"
      quit 1
    end
    let over = 100 * (peak - after) / rise
    let over = over * (over gt 0)
    echo "load $load, n1 $drive: overshoot $&over %"
    if over gt $excess
      set excess = "$&over"
    end
  end
  alter Rjoin = 1
  alter Rhold = 1g
  let bw = bw / 1e6
  let excess = $excess
  let iq = (icore - ipass) * 1e6
  if $point eq 0
    set overshoot_0 = "$&excess"
    set bw_0 = "$&bw"
    set iq_0 = "$&iq"
  else
    set overshoot_1 = "$&excess"
    set bw_1 = "$&bw"
    set iq_1 = "$&iq"
  end
  let next = $point + 1
  set point = "$&next"
end

let worst = $overshoot_0
if $overshoot_1 gt worst
  let worst = $overshoot_1
end
echo "overshoot_pct = $&worst"
echo "overshoot_light_pct = $overshoot_0"
echo "overshoot_heavy_pct = $overshoot_1"
echo "bw_light_mhz = $bw_0"
echo "bw_heavy_mhz = $bw_1"
echo "core_light_ua = $iq_0"
echo "core_heavy_ua = $iq_1"
echo "bin_light_v = $level_0"
echo "bin_heavy_v = $level_1"
.endc

.end
