v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 7 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 7 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
L 7 -100 0 -80 0 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=itail dir=out}
L 7 80 -60 100 -60 {}
T {itail} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=isink1 dir=out}
L 7 80 -40 100 -40 {}
T {isink1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=isink2 dir=out}
L 7 80 -20 100 -20 {}
T {isink2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=out}
L 7 80 0 100 0 {}
T {vbn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vcn dir=out}
L 7 80 20 100 20 {}
T {vcn} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vcp dir=out}
L 7 80 40 100 40 {}
T {vcp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vsw dir=out}
L 7 80 60 100 60 {}
T {vsw} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.3 0.3 {hcenter=true}
