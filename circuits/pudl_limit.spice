* ============================================================================
* pudl_limit.spice  Pass current limit from the sense mirror
* ============================================================================

.subckt pudl_limit vdd vss aid sense ib lz

* ----------------------------------------------------------------------------
* Sense copy against the reference, one branch
* ----------------------------------------------------------------------------
* self-cascoded like the sense diode at 1/91 of one unit, so the copy carries
* 1/1000 of the sense current (1/100000 of the pass current)
XMLC   lz    sense lm    vss   sg13_hv_nmos w=0.5u l=5.7u  ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u
XMLD   lm    sense vss   vss   sg13_hv_nmos w=0.5u l=22.7u ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u
* 0.1 uA from the 4u/4u bias diode; with the floor below the limit sits near
* 48 mA at tt and fast_hot in a short
XMLR   lz    ib    vdd   vdd   sg13_hv_pmos w=0.5u l=5u    ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u
* The floor, two long devices with their gates at vss, keeps the limit above
* the load while the bias is still settling in an operating-point search;
* without it the search can clamp the pass device and drag vout below ground.
XMLF1  lf    vss   vdd   vdd   sg13_hv_pmos w=0.5u l=40u   ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u
XMLF2  lz    vss   lf    vdd   sg13_hv_pmos w=0.5u l=40u   ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u

* ----------------------------------------------------------------------------
* Class B output into aid
* ----------------------------------------------------------------------------
* off while lz rests within a few tens of mV of vdd; 50 uA overcomes the
* railed amplifier's sink at the limit
XMLO   aid   lz    vdd   vdd   sg13_hv_pmos w=10u  l=1u    ng=2 ad=4p    as=4p    pd=21.6u ps=21.6u
* Miller capacitor across the output makes lz the limit loop's dominant pole;
* without it lz and n1 are two integrators and the limit rings
XCL    lz    aid   cap_cmim w=18u l=18u

.ends pudl_limit
