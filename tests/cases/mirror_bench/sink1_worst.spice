* Stand-in ota_mirrors: the first sink is the worst, and low
* itail: 200 nA into the pin, less v/1000M to vss, so 0.55 % low at 1.1 V
* isink1: 150 nA sunk, less (vdd - v)/400M fed from vdd, so 1.83 % low at 4 U_T
* isink2: 150 nA sunk, plus v/100M, so 1.12 % high at 6.5 U_T
.subckt ota_mirrors vdd vss ibias itail isink1 isink2 vbn vcn vcp vsw
rref vdd ibias 1meg
itail vdd itail 200n
rtail itail vss 1000meg
isink1 isink1 vss 150n
rsink1 vdd isink1 400meg
isink2 isink2 vss 150n
rsink2 isink2 vss 100meg
rbn vbn vss 1meg
rcn vcn vss 1meg
rcp vcp vss 1meg
rsw vsw vss 1meg
.ends
