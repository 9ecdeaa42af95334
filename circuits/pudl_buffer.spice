* ============================================================================
* pudl_buffer.spice  Dynamically biased super source follower
* ============================================================================

.subckt pudl_buffer vdd vss bin gate sense ib adapt

* ----------------------------------------------------------------------------
* Floor current from the 1 uA bias sink
* ----------------------------------------------------------------------------
* 4u/1u unit near weak inversion at 1 uA
XMPB   ib    ib    vdd   vdd   sg13_hv_pmos w=4u   l=1u    ng=1  ad=1.6p  as=1.6p  pd=9.6u   ps=9.6u
* 7 uA pull-up, 4 um fingers stay saturated at 0.3 V across at ff, 125 C
XMPF   gate  ib    vdd   vdd   sg13_hv_pmos w=28u  l=1u    ng=7  ad=11.2p as=11.2p pd=67.2u  ps=67.2u

* ----------------------------------------------------------------------------
* Super source follower
* ----------------------------------------------------------------------------
* Own n-well at gate. Without ib nothing else pulls the gate up, so it rests
* one source-gate drop above bin and the amplifier must hold bin high.
* 200 um keeps 60 uA in weak inversion, 0.76 V source-gate at ss, -40 C
XMF    drain bin   gate  gate  sg13_hv_pmos w=200u l=0.4u  ng=20 ad=80p   as=80p   pd=432u   ps=432u
* 20u/0.5u keeps the follower drain near 0.88 V at 70 uA, ss, -40 C
XMND   drain drain vss   vss   sg13_hv_nmos w=20u  l=0.5u  ng=4  ad=8p    as=8p    pd=46.4u  ps=46.4u
* shunt at 4 x the follower current, short for a fast drain node
XMNS   gate  drain vss   vss   sg13_hv_nmos w=80u  l=0.5u  ng=16 ad=32p   as=32p   pd=185.6u ps=185.6u
* diode and shunt interdigitated in one row, a dummy at each end
XMNX1  vss   drain vss   vss   sg13_hv_nmos w=5u   l=0.5u  ng=1  ad=0.95p as=0.95p pd=5.38u  ps=5.38u
XMNX2  vss   drain vss   vss   sg13_hv_nmos w=5u   l=0.5u  ng=1  ad=0.95p as=0.95p pd=5.38u  ps=5.38u

* ----------------------------------------------------------------------------
* Sense input, self-cascoded diode
* ----------------------------------------------------------------------------
* 11 units of 8u/1u over 2u/1u; the upper device copies the drain voltage of
* the lower one to every output below, so the ratios hold with the output
* pins anywhere above about 1.1 V
XMSC   sense sense ns    vss   sg13_hv_nmos w=88u  l=1u    ng=11 ad=35.2p as=35.2p pd=193.6u ps=193.6u
XMSD   ns    sense vss   vss   sg13_hv_nmos w=22u  l=1u    ng=11 ad=8.8p  as=8.8p  pd=61.6u  ps=61.6u
* XMSD, XMAD and XMCD are drawn interdigitated in one row; the diode's odd
* finger takes one end stripe, so there is one dummy, at the other end
XMSX   vss   sense vss   vss   sg13_hv_nmos w=2u   l=1u    ng=1  ad=0.38p as=0.38p pd=2.38u  ps=2.38u

* ----------------------------------------------------------------------------
* Adapt sink, 2 of 11 units for I_load/550
* ----------------------------------------------------------------------------
XMAC   adapt sense na    vss   sg13_hv_nmos w=16u  l=1u    ng=2  ad=6.4p  as=6.4p  pd=35.2u  ps=35.2u
XMAD   na    sense vss   vss   sg13_hv_nmos w=4u   l=1u    ng=2  ad=1.6p  as=1.6p  pd=11.2u  ps=11.2u

* ----------------------------------------------------------------------------
* Load share of the pull-up, 1.5 % of the load
* ----------------------------------------------------------------------------
* 6 of 11 units into the PMOS diode, then 4:11 onto the gate node
XMCC   share sense nc    vss   sg13_hv_nmos w=48u  l=1u    ng=6  ad=19.2p as=19.2p pd=105.6u ps=105.6u
XMCD   nc    sense vss   vss   sg13_hv_nmos w=12u  l=1u    ng=6  ad=4.8p  as=4.8p  pd=33.6u  ps=33.6u
XMPD   share share vdd   vdd   sg13_hv_pmos w=16u  l=0.5u  ng=4  ad=6.4p  as=6.4p  pd=38.4u  ps=38.4u
XMPS   gate  share vdd   vdd   sg13_hv_pmos w=44u  l=0.5u  ng=11 ad=17.6p as=17.6p pd=105.6u ps=105.6u

.ends pudl_buffer
