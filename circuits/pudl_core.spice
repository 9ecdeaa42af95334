* ============================================================================
* pudl_core.spice  Amplifier, buffer, pass array and Miller capacitor
* ============================================================================

* n1 and bin are separate pins so that the loop can be broken at the buffer
* input after the core is extracted; pudl joins them. aid is the output of the
* transient path, a third pin so that a bench can measure what the path puts
* into n1 at rest; pudl joins it to n1 as well. The load-edge detector's
* input node is brought up to the core as edge_x, labelled in the drawn core,
* so a bench can hold the path at its event current.

.subckt pudl_core vdd vss vout fb vref n1 bin ib_ea ib_buf aid

XEA    vdd vss vref fb n1 vout ib_ea adapt                 pudl_ea
XBUF   vdd vss bin gate sense ib_buf adapt                 pudl_buffer
XPASS  vdd gate vout sense                                 pudl_pass

* ----------------------------------------------------------------------------
* Transient path into aid
* ----------------------------------------------------------------------------
XEDGE  vdd vss vout fb vref aid sense ib_ea edge_x        pudl_edge
XLINE  vdd vss aid ib_ea line_su                           pudl_lineaid
XLIM   vdd vss aid sense ib_ea lim_lz                      pudl_limit

.ends pudl_core
