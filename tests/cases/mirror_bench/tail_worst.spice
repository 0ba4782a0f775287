* Stand-in ota_mirrors: the tail output is the worst
* itail: 200 nA into the pin, less v/200M to vss, so 2.75 % low at 1.1 V
* isink1: 150 nA sunk, plus v/100M, so 1.12 % high at 6.5 U_T
* isink2: 150 nA sunk, plus v/200M, so 0.56 % high at 6.5 U_T
.subckt ota_mirrors vdd vss ibias itail isink1 isink2 vbn vcn vcp vsw
rref vdd ibias 1meg
itail vdd itail 200n
rtail itail vss 200meg
isink1 isink1 vss 150n
rsink1 isink1 vss 100meg
isink2 isink2 vss 150n
rsink2 isink2 vss 200meg
rbn vbn vss 1meg
rcn vcn vss 1meg
rcp vcp vss 1meg
rsw vsw vss 1meg
.ends
