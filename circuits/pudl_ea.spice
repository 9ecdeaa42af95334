* ============================================================================
* pudl_ea.spice  Load-scaled folded-cascode error amplifier
* ============================================================================

.subckt pudl_ea vdd vss vref fb n1 vout ib adapt

* ----------------------------------------------------------------------------
* Fixed references from the 1 uA bias sink
* ----------------------------------------------------------------------------
* PMOS unit 2u/4u carries 0.5 uA near 0.2 V overdrive for matching
XMPB   ib    ib    vdd   vdd   sg13_hv_pmos w=4u   l=4u ng=2 ad=1.6p  as=1.6p  pd=9.6u  ps=9.6u
XMPF   nf    ib    vdd   vdd   sg13_hv_pmos w=2u   l=4u ng=1 ad=0.8p  as=0.8p  pd=5.6u  ps=5.6u
XMNF   nf    nf    vss   vss   sg13_hv_nmos w=1u   l=8u ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u

* cascode gate voltages, 0.5 uA each
* tail cascode gate one PMOS source-gate drop above ground
XMPC1  vpc   ib    vdd   vdd   sg13_hv_pmos w=2u   l=4u ng=1 ad=0.8p  as=0.8p  pd=5.6u  ps=5.6u
XMPC2  vss   vss   vpc   vpc   sg13_hv_pmos w=2u   l=4u ng=1 ad=0.8p  as=0.8p  pd=5.6u  ps=5.6u
* folding cascode gate, 0.5 uA into a 1u/6u diode puts vnc near 0.85 V and
* leaves the sinks 0.15 V or more (tt)
XMPC3  vnc   ib    vdd   vdd   sg13_hv_pmos w=2u   l=4u ng=1 ad=0.8p  as=0.8p  pd=5.6u  ps=5.6u
XMNC3  vnc   vnc   vss   vss   sg13_hv_nmos w=1u   l=6u ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
* load cascode gate, 0.5 uA through a 1u/4u PMOS diode sets vpl 1.0 V below vdd
XMNC4  vpl   nf    vss   vss   sg13_hv_nmos w=1u   l=8u ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u
XMPC4  vpl   vpl   vdd   vdd   sg13_hv_pmos w=1u   l=4u ng=1 ad=0.4p  as=0.4p  pd=3.6u  ps=3.6u

* ----------------------------------------------------------------------------
* Load-proportional references from the sense mirror
* ----------------------------------------------------------------------------
* adapt carries I_load/550; unit 8u/1u keeps the 20 mA share under 0.3 V overdrive at ss
XMPA   adapt adapt vdd   vdd   sg13_hv_pmos w=40u  l=1u ng=5 ad=16p   as=16p   pd=88u   ps=88u
XMPAS  ns    adapt vdd   vdd   sg13_hv_pmos w=8u   l=1u ng=1 ad=3.2p  as=3.2p  pd=17.6u ps=17.6u

* sink reference: 0.5 uA fixed plus 0.2 of the tail share
XMPFS  ns    ib    vdd   vdd   sg13_hv_pmos w=2u   l=4u ng=1 ad=0.8p  as=0.8p  pd=5.6u  ps=5.6u
XMNS   ns    ns    vss   vss   sg13_hv_nmos w=25.6u l=2u ng=2 ad=10.24p as=10.24p pd=54.4u ps=54.4u

* ----------------------------------------------------------------------------
* Tail, 2 uA + I_load/550, cascoded
* ----------------------------------------------------------------------------
* 2 uA fixed, four of the 2u/4u units
XMPT1  t1    ib    vdd   vdd   sg13_hv_pmos w=8u   l=4u ng=4 ad=3.2p  as=3.2p  pd=22.4u ps=22.4u
* load share, 1:1 with the adapt diode
XMPT2  t1    adapt vdd   vdd   sg13_hv_pmos w=40u  l=1u ng=5 ad=16p   as=16p   pd=88u   ps=88u
* cascode, wide and short; t1 sits 1.0 V above vpc at 38 uA, which leaves
* the tail sources 0.57 V (tt, 20 mA)
XMPTC  tail  vpc   t1    vdd   sg13_hv_pmos w=40u  l=0.5u ng=4 ad=16p as=16p   pd=86.4u ps=86.4u

* ----------------------------------------------------------------------------
* Input pair, own n-well at the tail; fb on the diode side
* ----------------------------------------------------------------------------
* 160u/0.5u stays in weak inversion at 19 uA, for f_u and PSRR at 10 mA.
* Each side is four 4-finger devices, drawn ABBA over BAAB, with a dummy at
* each row end tied to the tail.
XMP1A  f1    fb    tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP1B  f1    fb    tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP1C  f1    fb    tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP1D  f1    fb    tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP2A  f2    vref  tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP2B  f2    vref  tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP2C  f2    vref  tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMP2D  f2    vref  tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4  ad=16p  as=16p   pd=86.4u ps=86.4u
XMPX1  tail  tail  tail  tail  sg13_hv_pmos w=10u  l=0.5u ng=1  ad=4p   as=4p    pd=20.8u ps=20.8u
XMPX2  tail  tail  tail  tail  sg13_hv_pmos w=10u  l=0.5u ng=1  ad=4p   as=4p    pd=20.8u ps=20.8u
XMPX3  tail  tail  tail  tail  sg13_hv_pmos w=10u  l=0.5u ng=1  ad=4p   as=4p    pd=20.8u ps=20.8u
XMPX4  tail  tail  tail  tail  sg13_hv_pmos w=10u  l=0.5u ng=1  ad=4p   as=4p    pd=20.8u ps=20.8u

* ----------------------------------------------------------------------------
* Folding sinks, 4 x the sink reference: 2 uA + 0.8 of the tail share each
* ----------------------------------------------------------------------------
* drawn in one row with XMNS, ABBA on each side of it, a dummy at each end
XMN1   f1    ns    vss   vss   sg13_hv_nmos w=102.4u l=2u ng=8 ad=40.96p as=40.96p pd=217.6u ps=217.6u
XMN2   f2    ns    vss   vss   sg13_hv_nmos w=102.4u l=2u ng=8 ad=40.96p as=40.96p pd=217.6u ps=217.6u
XMNX1  vss   ns    vss   vss   sg13_hv_nmos w=12.8u l=2u ng=1  ad=2.43p as=2.43p pd=13.18u ps=13.18u
XMNX2  vss   ns    vss   vss   sg13_hv_nmos w=12.8u l=2u ng=1  ad=2.43p as=2.43p pd=13.18u ps=13.18u

* ----------------------------------------------------------------------------
* Cascodes and the PMOS mirror load
* ----------------------------------------------------------------------------
* short, so the folding nodes stay fast
XMNC1  c1    vnc   f1    vss   sg13_hv_nmos w=20u  l=0.5u ng=2 ad=8p  as=8p    pd=43.2u ps=43.2u
XMNC2  n1    vnc   f2    vss   sg13_hv_nmos w=20u  l=0.5u ng=2 ad=8p  as=8p    pd=43.2u ps=43.2u
* 32u/2u needs 0.85 V source-gate at 20 mA and keeps 0.2 V under its cascode (tt)
* drawn ABBA in one row, a dummy at each end
XMPL1  p1    c1    vdd   vdd   sg13_hv_pmos w=32u  l=2u ng=4 ad=12.8p as=12.8p pd=70.4u ps=70.4u
XMPL2  p2    c1    vdd   vdd   sg13_hv_pmos w=32u  l=2u ng=4 ad=12.8p as=12.8p pd=70.4u ps=70.4u
XMPLX1 vdd   c1    vdd   vdd   sg13_hv_pmos w=8u   l=2u ng=1 ad=1.52p as=1.52p pd=8.38u ps=8.38u
XMPLX2 vdd   c1    vdd   vdd   sg13_hv_pmos w=8u   l=2u ng=1 ad=1.52p as=1.52p pd=8.38u ps=8.38u
XMPLC1 c1    vpl   p1    vdd   sg13_hv_pmos w=20u  l=0.5u ng=2 ad=8p  as=8p    pd=43.2u ps=43.2u
XMPLC2 n1    vpl   p2    vdd   sg13_hv_pmos w=20u  l=0.5u ng=2 ad=8p  as=8p    pd=43.2u ps=43.2u

* ----------------------------------------------------------------------------
* Miller capacitor, 10 pF from n1 to vout in 29 um units
* ----------------------------------------------------------------------------
* about 1.25 pF a unit, eight for 10 pF; n1 on the top plate (first terminal)
* as drawn, so the bottom plate and its parasitic load sit on vout
XCM1   n1    vout  cap_cmim w=29u l=29u
XCM2   n1    vout  cap_cmim w=29u l=29u
XCM3   n1    vout  cap_cmim w=29u l=29u
XCM4   n1    vout  cap_cmim w=29u l=29u
XCM5   n1    vout  cap_cmim w=29u l=29u
XCM6   n1    vout  cap_cmim w=29u l=29u
XCM7   n1    vout  cap_cmim w=29u l=29u
XCM8   n1    vout  cap_cmim w=29u l=29u

.ends pudl_ea
