* ============================================================================
* pudl_core.spice  Amplifier, buffer, pass array and Miller capacitor
* ============================================================================

* n1 and bin are separate pins so that the loop can be broken at the buffer
* input after the core is extracted; pudl joins them.

.subckt pudl_core vdd vss vout fb vref n1 bin ib_ea ib_buf

XEA    vdd vss vref fb n1 vout ib_ea adapt dd  pudl_ea
XBUF   vdd vss bin gate sense ib_buf adapt     pudl_buffer
XPASS  vdd gate vout sense                     pudl_pass

* ----------------------------------------------------------------------------
* Estimated wire loads until the core is drawn
* ----------------------------------------------------------------------------
XWN1   n1    vss   cparasitic c=40f
XWBIN  bin   vss   cparasitic c=40f
XWGATE gate  vss   cparasitic c=300f
XWOUT  vout  vss   cparasitic c=400f
XWSNS  sense vss   cparasitic c=50f
XWAD   adapt vss   cparasitic c=50f

.ends pudl_core
