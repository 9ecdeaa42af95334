* The cells of bench divider
* pudl_divider
.subckt pudl_divider vdd vss
.ends
