* run at tt
.param vdd=2.5
.param vrefpre=0 rload=12k
Vsup   vsup  0  pwl(0 0 1u 0 11u {vdd})
.end
