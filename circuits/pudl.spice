* ============================================================================
* pudl.spice  PUDL regulator top level, open and closed
* ============================================================================

.subckt pudl_open vdd vss vout vref trim0 trim1 trim2 trim3 n1 bin aid

XBIAS  vdd vss ib_ea ib_buf ib_div                          pudl_bias
XCORE  vdd vss vout fb vref n1 bin ib_ea ib_buf aid         pudl_core
XDIV   vdd vss vout fb ib_div trim0 trim1 trim2 trim3       pudl_divider

* ----------------------------------------------------------------------------
* Estimated wire loads on the bias lines
* ----------------------------------------------------------------------------
XWEA   ib_ea  vss  cparasitic c=30f
XWBUF  ib_buf vss  cparasitic c=30f
XWDIV  ib_div vss  cparasitic c=30f

.ends pudl_open

.subckt pudl vdd vss vout vref trim0 trim1 trim2 trim3

XOPEN  vdd vss vout vref trim0 trim1 trim2 trim3 n1 n1 n1   pudl_open

.ends pudl
