* ============================================================================
* pudl_edge.spice  Load-edge path: vout rate detector with class-B outputs
* ============================================================================

.subckt pudl_edge vdd vss vout fb vref aid sense ib x

* ----------------------------------------------------------------------------
* Trickle references from the amplifier's 1 uA PMOS diode (ib)
* ----------------------------------------------------------------------------
* 1u/8u against the 8u/4u diode carries 62 nA each
XMT    x     ib    vdd   vdd   sg13_hv_pmos w=1u   l=8u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMTB   vb    ib    vdd   vdd   sg13_hv_pmos w=1u   l=8u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMTF   nf    ib    vdd   vdd   sg13_hv_pmos w=1u   l=8u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMNF   nf    nf    vss   vss   sg13_hv_nmos w=1u   l=2u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u

* ----------------------------------------------------------------------------
* Detector, class-AB input node x
* ----------------------------------------------------------------------------
* three Miller-sized units, 3.8 pF: 0.02 V/us of vout gives 75 nA, the
* threshold; x on the top plates as drawn
XCC1   x     vout  cap_cmim w=29u l=29u
XCC2   x     vout  cap_cmim w=29u l=29u
XCC3   x     vout  cap_cmim w=29u l=29u
* rising vout: the trickle diode conducts the coupled current
XMD    x     x     vss   vss   sg13_hv_nmos w=1u   l=2u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
* falling vout: the common gate takes it; the wide lower diode sets vb about
* 50 mV under two diode drops, so the common gate rests at a quarter of the
* trickle and cannot lift the fall side's input at rest
XMB1   vb    vb    vb2   vss   sg13_hv_nmos w=1u   l=2u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMB2   vb2   vb2   vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u
XMC    yf    vb    x     vss   sg13_hv_nmos w=1u   l=2u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u

* ----------------------------------------------------------------------------
* Rise side: pushes n1 up and feeds the sense mirror
* ----------------------------------------------------------------------------
XMRM   q     x     vss   vss   sg13_hv_nmos w=1u   l=2u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMRQ   q     q     vdd   vdd   sg13_hv_pmos w=1u   l=1u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMRZ   z     q     vdd   vdd   sg13_hv_pmos w=2u   l=1u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
* threshold sink 3.3 x trickle: twice the rest input of z plus margin for
* mismatch, so the outputs stay off at rest (class B)
XMRT   z     nf    vss   vss   sg13_hv_nmos w=3.3u l=2u   ng=1 ad=1.32p as=1.32p pd=7.4u  ps=7.4u
XMRD   z     z     vss   vss   sg13_hv_nmos w=1u   l=1u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
* blocked while vout is below its set point, so a soft start is not braked
XMRB   z     g     vss   vss   sg13_hv_nmos w=1u   l=1u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMRW   w     z     vss   vss   sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u
XMRP   w     w     vdd   vdd   sg13_hv_pmos w=2u   l=0.5u ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
* Trickles hold the output branch's inner nodes at a rail at rest: w and fo
* at vdd, ro at ground. Left to leakage they were near-singular, and the
* operating points at 1 to 20 mA went to the transient fallback or failed.
* Each draws nothing at rest and is small against an event's microamps.
XMRU   w     ib    vdd   vdd   sg13_hv_pmos w=1u   l=8u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMRV   ro    nf    vss   vss   sg13_hv_nmos w=1u   l=8u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
* x 8 of w into n1: 64 x the excess of the detector current over threshold
XMRO   ro    w     vdd   vdd   sg13_hv_pmos w=16u  l=0.5u ng=2 ad=6.4p  as=6.4p  pd=35.2u ps=35.2u
* In series, a cap at about 1.1 x the sense current, so n1 cannot run ahead
* of the gate's pull-up: one unit of the sense diode (self-cascoded, 1/11 of
* its current) into a PMOS diode, copied at 12. Its own copy keeps the
* buffer's share node free of the cap's gate.
XMKC   kp    sense kn    vss   sg13_hv_nmos w=8u   l=1u   ng=1 ad=3.2p  as=3.2p  pd=16.8u ps=16.8u
XMKD   kn    sense vss   vss   sg13_hv_nmos w=2u   l=1u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMKP   kp    kp    vdd   vdd   sg13_hv_pmos w=2u   l=0.5u ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMRL   aid   kp    ro    vdd   sg13_hv_pmos w=24u  l=0.5u ng=3 ad=9.6p  as=9.6p  pd=52.8u ps=52.8u
* x 2 of w into the sense diode raises the buffer's pull-up for the event
XMRS   sense w     vdd   vdd   sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u

* ----------------------------------------------------------------------------
* Fall side: pulls n1 down
* ----------------------------------------------------------------------------
XMFQ   yf    yf    vdd   vdd   sg13_hv_pmos w=1u   l=1u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMFZ   zf    yf    vdd   vdd   sg13_hv_pmos w=2u   l=1u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMFT   zf    nf    vss   vss   sg13_hv_nmos w=3.3u l=2u   ng=1 ad=1.32p as=1.32p pd=7.4u  ps=7.4u
XMFD   zf    zf    vss   vss   sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
* blocked while vout is above its set point
XMFB   zf    h     vss   vss   sg13_hv_nmos w=1u   l=1u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
* short, so 0.4 pF of gate does not delay the onset; x 16 of the zf diode
XMFO   fo    zf    vss   vss   sg13_hv_nmos w=16u  l=0.5u ng=2 ad=6.4p  as=6.4p  pd=35.2u ps=35.2u
* in series, a fixed cap of about 0.5 uA from the trickle diode nf: a held
* pull is then a current source at the light load's crossover. A cap that
* follows the sense current grows as n1 falls and the pass current rises,
* which cost 15 degrees at 1 nF; one of 2 uA left the held pull below its
* knee, a conductance, for the same loss.
XMFL   aid   nf    fo    vss   sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u
XMFU   fo    ib    vdd   vdd   sg13_hv_pmos w=1u   l=8u   ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u

* ----------------------------------------------------------------------------
* Direction gating: replica pair on fb and vref
* ----------------------------------------------------------------------------
* 42 nA tail keeps the pair in weak inversion; 4u/1u devices and long
* mirrors keep the pair's and the mirrors' offsets a third of the window
XMGT   gt    ib    vdd   vdd   sg13_hv_pmos w=1u   l=12u  ng=1 ad=0.4p  as=0.4p  pd=2.8u  ps=2.8u
XMGA   da    fb    gt    gt    sg13_hv_pmos w=4u   l=1u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u
XMGB   db    vref  gt    gt    sg13_hv_pmos w=4u   l=1u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u
XMDA   da    da    vss   vss   sg13_hv_nmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMDB   db    db    vss   vss   sg13_hv_nmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMAN   pa    da    vss   vss   sg13_hv_nmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMAP   pa    pa    vdd   vdd   sg13_hv_pmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMBN   pb    db    vss   vss   sg13_hv_nmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMBP   pb    pb    vdd   vdd   sg13_hv_pmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
* g rises once the fb side carries 2 x the vref side (vout about 50 mV low)
XMGU   g     pa    vdd   vdd   sg13_hv_pmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMGD   g     db    vss   vss   sg13_hv_nmos w=4u   l=8u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u
* h rises once the vref side carries 2 x the fb side (vout about 50 mV high)
XMHU   h     pb    vdd   vdd   sg13_hv_pmos w=2u   l=8u   ng=1 ad=0.8p  as=0.8p  pd=4.8u  ps=4.8u
XMHD   h     da    vss   vss   sg13_hv_nmos w=4u   l=8u   ng=1 ad=1.6p  as=1.6p  pd=8.8u  ps=8.8u

.ends pudl_edge
