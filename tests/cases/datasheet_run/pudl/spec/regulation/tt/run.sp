* run at tt
Rkeep  vout  0  12k
Iload  vout  0  0
.end
