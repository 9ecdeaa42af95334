* The cells of bench buffer_step
* pudl_core, extracted by Magic
.subckt pudl_core vdd vss
.ends
