PUDL headroom: amplifier swing, pass drive and pass cut-off
* ============================================================================
* headroom.sp  Amplifier low swing, pass drive and cut-off
* ============================================================================

.include circuits/pudl_core.spice

* ----------------------------------------------------------------------------
* Shared drive
* ----------------------------------------------------------------------------
* Reference, feedback and output levels ramp with the supply, so no junction is
* forward biased at the start and the first point needs no transient fallback.
.param fbin=0.55 binlevel=0.25
.option method=gear
Vsup   vsup  0     pwl(0 0 1u 0 11u {vdd})
Vref   vref  0     pwl(0 0 1u 0 11u 0.6)
Vfb    fb    0     pwl(0 0 1u 0 11u {fbin})

* ----------------------------------------------------------------------------
* Joined core: n1 and bin on one net (swing and cut-off)
* ----------------------------------------------------------------------------
RsupJ  vsup  vddj  1
XBIASJ vddj  0     ibeaj ibbufj ibdivj pudl_bias
XLDIVJ ibdivj ibdivj vddj vddj sg13_hv_pmos w=10u l=4u ng=1 ad=4p as=4p pd=21.6u ps=21.6u
VoutJ  voutsj 0    pwl(0 0 1u 0 11u 1.2)
RoutJ  voutsj voutj 1
CloadJ voutj 0     500p
XCOREJ vddj  0     voutj fb    vref  n1j   n1j   ibeaj ibbufj n1j pudl_core

* ----------------------------------------------------------------------------
* Driven core: bin from a bench source through 10 kOhm, n1 left to the amplifier
* ----------------------------------------------------------------------------
RsupD  vsup  vddd  1
XBIASD vddd  0     ibead ibbufd ibdivd pudl_bias
XLDIVD ibdivd ibdivd vddd vddd sg13_hv_pmos w=10u l=4u ng=1 ad=4p as=4p pd=21.6u ps=21.6u
Vbin   bins  0     pwl(0 0 1u 0 11u {binlevel})
Rbin   bins  bind  10k
VoutD  voutsd 0    pwl(0 0 1u 0 11u 1.2)
RoutD  voutsd voutd 1
CloadD voutd 0     500p
XCORED vddd  0     voutd fb    vref  n1d   bind  ibead ibbufd n1d pudl_core

.control
* run 1: fb 50 mV below vref, lowest swing on the joined core, drive at
* bin = 0.25 V on the driven one; run 2: fb 50 mV above vref, cut-off
foreach run 1 2
  if $run = 1
    alterparam fbin=0.55
  end
  if $run = 2
    alterparam fbin=0.65
  end
  reset
  tran 250n 200u

  let n1end = -999
  let n1mid = -999
  let gend = -999
  let ipass = -999
  let gdrive = -999
  let dmid = -999
  let idrive = -999
  meas tran n1end avg v(n1j) from=190u to=200u
  meas tran n1mid avg v(n1j) from=140u to=150u
  meas tran gend avg v(xcorej.gate) from=190u to=200u
  meas tran ipass avg i(VoutJ) from=190u to=200u
  meas tran gdrive avg v(xcored.gate) from=190u to=200u
  meas tran dmid avg v(xcored.gate) from=140u to=150u
  meas tran idrive avg i(VoutD) from=190u to=200u
  if n1end lt -900 or n1mid lt -900 or gend lt -900 or ipass lt -900
    echo "ERROR: run $run was not measured"
    quit 1
  end
  if gdrive lt -900 or dmid lt -900 or idrive lt -900
    echo "ERROR: run $run was not measured"
    quit 1
  end
  if abs(n1end - n1mid) gt 5m
    echo "ERROR: n1 still moves in run $run, $&n1mid V to $&n1end V"
    quit 1
  end

  let ima = 1000*ipass
  let iua = 1e6*abs(ipass)
  let idma = 1000*idrive
  if $run = 1
    if abs(gdrive - dmid) gt 5m
      echo "ERROR: the driven gate still moves, $&dmid V to $&gdrive V"
      quit 1
    end
    echo "n1_low_v = $&n1end"
    echo "gate_low_v = $&gend"
    echo "drive_low_ma = $&ima"
    echo "gate_drive_v = $&gdrive"
    echo "drive_ma = $&idma"
  end
  if $run = 2
    echo "n1_high_v = $&n1end"
    echo "gate_high_v = $&gend"
    echo "cutoff_ua = $&iua"
  end
  destroy all
end
.endc

.end
