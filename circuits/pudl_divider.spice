* ============================================================================
* pudl_divider.spice  Feedback divider with 4-bit tap trim
* ============================================================================

.subckt pudl_divider vdd vss vout fb ib trim0 trim1 trim2 trim3

* ----------------------------------------------------------------------------
* rppd string
* ----------------------------------------------------------------------------

* upper section
* Units of 1u x 40u on both sections, with a w=2u trim segment on top, give
* both halves the same share of contact head, so the ratio holds over rsh and T.
XRU1   vout   nu1    vss  rppd w=1u l=40.000u b=0
XRU2   nu1    nu2    vss  rppd w=1u l=40.000u b=0
XRU3   nu2    nu3    vss  rppd w=1u l=40.000u b=0
XRU4   nu3    nu4    vss  rppd w=1u l=40.000u b=0
XRU5   nu4    nu5    vss  rppd w=1u l=40.000u b=0
XRU6   nu5    nu6    vss  rppd w=1u l=40.000u b=0
XRU7   nu6    nu7    vss  rppd w=1u l=40.000u b=0
XRU8   nu7    nu8    vss  rppd w=1u l=40.000u b=0
XRU9   nu8    nu9    vss  rppd w=1u l=40.000u b=0
XRU10  nu9    nu10   vss  rppd w=1u l=40.000u b=0
XRU11  nu10   nu11   vss  rppd w=1u l=40.000u b=0
XRUT   nu11   t0     vss  rppd w=2u l=16.930u b=0

* taps, 4.00 mV a code
* Lengths tapered for the contact heads, on a 5 nm grid; the divider bench
* checks every step against 4.00 mV.
XRT1   t0     t1     vss  rppd w=2u l=2.965u b=0
XRT2   t1     t2     vss  rppd w=2u l=2.945u b=0
XRT3   t2     t3     vss  rppd w=2u l=2.925u b=0
XRT4   t3     t4     vss  rppd w=2u l=2.900u b=0
XRT5   t4     t5     vss  rppd w=2u l=2.880u b=0
XRT6   t5     t6     vss  rppd w=2u l=2.860u b=0
XRT7   t6     t7     vss  rppd w=2u l=2.840u b=0
XRT8   t7     t8     vss  rppd w=2u l=2.815u b=0
XRT9   t8     t9     vss  rppd w=2u l=2.795u b=0
XRT10  t9     t10    vss  rppd w=2u l=2.775u b=0
XRT11  t10    t11    vss  rppd w=2u l=2.755u b=0
XRT12  t11    t12    vss  rppd w=2u l=2.735u b=0
XRT13  t12    t13    vss  rppd w=2u l=2.715u b=0
XRT14  t13    t14    vss  rppd w=2u l=2.695u b=0
XRT15  t14    t15    vss  rppd w=2u l=2.675u b=0

* lower section
XRLT   t15    nl1    vss  rppd w=1u l=10.515u b=0
XRL1   nl1    nl2    vss  rppd w=1u l=40.000u b=0
XRL2   nl2    nl3    vss  rppd w=1u l=40.000u b=0
XRL3   nl3    nl4    vss  rppd w=1u l=40.000u b=0
XRL4   nl4    nl5    vss  rppd w=1u l=40.000u b=0
XRL5   nl5    nl6    vss  rppd w=1u l=40.000u b=0
XRL6   nl6    nl7    vss  rppd w=1u l=40.000u b=0
XRL7   nl7    nl8    vss  rppd w=1u l=40.000u b=0
XRL8   nl8    nl9    vss  rppd w=1u l=40.000u b=0
XRL9   nl9    nl10   vss  rppd w=1u l=40.000u b=0
XRL10  nl10   nl11   vss  rppd w=1u l=40.000u b=0
XRL11  nl11   vss    vss  rppd w=1u l=40.000u b=0

* feedforward across the upper half
* Matches the 0.41 pF on the tap (tree, string, and the input pair's gate with
* its source at the tail level), so fb/vout stays flat.
XCF    vout   t8     cap_cmim w=16.5u l=16.5u

* wire load
XCW1   fb     vss    cparasitic c=30f
XCW2   nu5    vss    cparasitic c=20f
XCW3   t8     vss    cparasitic c=20f
XCW4   nl6    vss    cparasitic c=20f

* ----------------------------------------------------------------------------
* tap tree, one level a bit
* ----------------------------------------------------------------------------

* 1.2 kOhm on, 1 to 2.4 kOhm over corners, keeps the tree pole above 50 MHz
* trim0
XM00A  n0_0   s0n    t0     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM00B  n0_0   s0     t1     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM01A  n0_1   s0n    t2     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM01B  n0_1   s0     t3     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM02A  n0_2   s0n    t4     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM02B  n0_2   s0     t5     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM03A  n0_3   s0n    t6     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM03B  n0_3   s0     t7     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM04A  n0_4   s0n    t8     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM04B  n0_4   s0     t9     vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM05A  n0_5   s0n    t10    vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM05B  n0_5   s0     t11    vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM06A  n0_6   s0n    t12    vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM06B  n0_6   s0     t13    vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM07A  n0_7   s0n    t14    vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM07B  n0_7   s0     t15    vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
* trim1
XM10A  n1_0   s1n    n0_0   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM10B  n1_0   s1     n0_1   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM11A  n1_1   s1n    n0_2   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM11B  n1_1   s1     n0_3   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM12A  n1_2   s1n    n0_4   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM12B  n1_2   s1     n0_5   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM13A  n1_3   s1n    n0_6   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM13B  n1_3   s1     n0_7   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
* trim2
XM20A  n2_0   s2n    n1_0   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM20B  n2_0   s2     n1_1   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM21A  n2_1   s2n    n1_2   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM21B  n2_1   s2     n1_3   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
* trim3, index bit is its inverse
XM30A  fb     s3n    n2_0   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
XM30B  fb     s3     n2_1   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u

* ----------------------------------------------------------------------------
* bit drivers
* ----------------------------------------------------------------------------

* Long, narrow devices hold the crowbar current low for a pin at mid-rail.
* trim0
XMI0P  s0n    trim0  vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMI0N  s0n    trim0  vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ0P  s0     s0n    vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ0N  s0     s0n    vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
* trim1
XMI1P  s1n    trim1  vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMI1N  s1n    trim1  vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ1P  s1     s1n    vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ1N  s1     s1n    vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
* trim2
XMI2P  s2n    trim2  vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMI2N  s2n    trim2  vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ2P  s2     s2n    vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ2N  s2     s2n    vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
* trim3
XMI3P  s3     trim3  vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMI3N  s3     trim3  vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ3P  s3n    s3     vdd    vdd  sg13_hv_pmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMJ3N  s3n    s3     vss    vss  sg13_hv_nmos w=1u l=10u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u

* ----------------------------------------------------------------------------
* pin pull-downs
* ----------------------------------------------------------------------------

* 1 uA from ib, mirrored 1:10 to 0.1 uA
XMPD   ib     ib     vdd    vdd  sg13_hv_pmos w=10u l=4u ng=1 ad=4p as=4p pd=21.6u ps=21.6u
XMPM   pdg    ib     vdd    vdd  sg13_hv_pmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMND   pdg    pdg    vss    vss  sg13_hv_nmos w=2u l=4u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
* 0.05 uA a pin, so an open pin reads 0
XMS0   trim0  pdg    vss    vss  sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMS1   trim1  pdg    vss    vss  sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMS2   trim2  pdg    vss    vss  sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u
XMS3   trim3  pdg    vss    vss  sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=3.6u ps=3.6u

.ends pudl_divider
