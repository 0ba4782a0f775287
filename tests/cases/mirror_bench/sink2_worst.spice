* Stand-in ota_mirrors: the second sink is the worst, just above the tail
* itail: 200 nA into the pin, less v/450M to vss, so 1.19 % low at 1.07 V and 1.22 % at 1.1 V
* isink1: 150 nA sunk, plus v/200M, so 0.56 % high at 6.5 U_T
* isink2: 150 nA sunk, plus v/80M, so 1.34 % high at 6.2 U_T and 1.40 % at 6.5 U_T
.subckt ota_mirrors vdd vss ibias itail isink1 isink2 vbn vcn vcp vsw
rref vdd ibias 1meg
itail vdd itail 200n
rtail itail vss 450meg
isink1 isink1 vss 150n
rsink1 isink1 vss 200meg
isink2 isink2 vss 150n
rsink2 isink2 vss 80meg
rbn vbn vss 1meg
rcn vcn vss 1meg
rcp vcp vss 1meg
rsw vsw vss 1meg
.ends
