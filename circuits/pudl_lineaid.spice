* ============================================================================
* pudl_lineaid.spice  Supply-edge aid moving n1 with vdd
* ============================================================================

.subckt pudl_lineaid vdd vss aid ib su

* ----------------------------------------------------------------------------
* Trickle reference, 25 nA
* ----------------------------------------------------------------------------
* 1/40 of the 4u/4u bias diode
XMPR   vb    ib    vdd   vdd   sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u
* two stacked diodes copy the detector's two gate drops, so the input node
* rests with 25 nA in each of its two devices
XMNR2  vb    vb    rb    vss   sg13_hv_nmos w=1u   l=2u  ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
XMNR1  rb    rb    vss   vss   sg13_hv_nmos w=1u   l=2u  ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u

* ----------------------------------------------------------------------------
* Class AB detector on vdd
* ----------------------------------------------------------------------------
* 1.26 pF passes 0.63 uA at 0.5 V/us; the input node is the top plate
XCD    sx    vdd   cap_cmim w=29u l=29u
* rising vdd: diode takes the edge current, matched to XMNR1
XMND   sx    sx    vss   vss   sg13_hv_nmos w=1u   l=2u  ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
* falling vdd: common gate feeds the node from vdd, matched to XMNR2
XMNG   cg    vb    sx    vss   sg13_hv_nmos w=1u   l=2u  ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
XMPG   cg    cg    vdd   vdd   sg13_hv_pmos w=2u   l=2u  ng=1 ad=0.8p  as=0.8p  pd=5.6u  ps=5.6u

* ----------------------------------------------------------------------------
* Rising side, 2 x the diode less an 88 nA threshold, then 4 x into aid
* ----------------------------------------------------------------------------
XMNU   su    sx    vss   vss   sg13_hv_nmos w=2u   l=2u  ng=2 ad=0.8p  as=0.8p  pd=7.2u  ps=7.2u
* 88 nA, 1.35 x the 65 nA trickle of XMNU, so a trickle mismatch cannot
* reach XMPU
XMPUT  su    ib    vdd   vdd   sg13_hv_pmos w=0.5u l=5.7u ng=1 ad=0.2p  as=0.2p  pd=2.6u  ps=2.6u
XMPU   su    su    vdd   vdd   sg13_hv_pmos w=1u   l=0.5u ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
* su swings from vdd to a gate drop before XMPUO conducts; short and narrow
* devices keep that node small, so the output acts within the first 100 mV
XMPUO  aid   su    vdd   vdd   sg13_hv_pmos w=4u   l=0.5u ng=4  ad=1.6p as=1.6p  pd=14.4u ps=14.4u

* ----------------------------------------------------------------------------
* Falling side, 2 x the common gate less a 75 nA threshold, then 4 x from aid
* ----------------------------------------------------------------------------
XMPD   sd    cg    vdd   vdd   sg13_hv_pmos w=4u   l=2u  ng=2 ad=1.6p  as=1.6p  pd=11.2u ps=11.2u
* 3 x XMNR1 against the 57 nA trickle of XMPD
XMNDT  sd    rb    vss   vss   sg13_hv_nmos w=3u   l=2u  ng=3 ad=1.2p  as=1.2p  pd=10.8u ps=10.8u
XMNDD  sd    sd    vss   vss   sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
XMNDO  aid   sd    vss   vss   sg13_hv_nmos w=4u   l=0.5u ng=4  ad=1.6p as=1.6p  pd=14.4u ps=14.4u

.ends pudl_lineaid
