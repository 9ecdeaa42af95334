* The cells of bench loadstep
* pudl_core, extracted by Magic
.subckt pudl_core vdd vss
.ends
* pudl_bias
.subckt pudl_bias vdd vss
.ends
