* ============================================================================
* trim_string.spice  Three-segment string for the nodeset tests
* ============================================================================

.subckt pudl_bias vdd vss ib_ea ib_buf ib_div
XR1 ib_ea mid vss rppd w=1u l=50u b=0
.ends pudl_bias

.subckt pudl_divider vdd vss vout fb ib trim0 trim1 trim2 trim3
* 10, 10 and 20 squares; the middle one written from its lower end
XRU1 vout a vss rppd w=1u l=10u b=0
XRT1 b a vss rppd w=2u l=20u b=0
XRL1 b vss vss rppd w=1u l=20u b=0
XCF vout a cap_cmim w=20u l=20u
XM1 fb s0 a vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=5.6u ps=5.6u
.ends pudl_divider
