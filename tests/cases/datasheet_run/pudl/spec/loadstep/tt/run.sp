* run at tt
.param vdd=2.5
Rkeep  vout  0  12k
Iload  vout  0  pwl(0 0.9m 20u 0.9m 21u 19.9m 60u 19.9m 61u 0.9m)
.control
tran 10n 200u
.endc
.param vdd=2.5
.end
