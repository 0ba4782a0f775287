v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Written by trisub schematic from design/ota_core.toml. Change the ports there and run trisub schematic again.} -80 -160 0 0 0.2 0.2 {hide=instance}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
L 7 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 7 -100 100 -80 100 {}
T {vss} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
L 7 -100 -80 -80 -80 {}
T {inp} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
L 7 -100 -60 -80 -60 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=itail dir=in}
L 7 -100 -40 -80 -40 {}
T {itail} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=isink1 dir=in}
L 7 -100 -20 -80 -20 {}
T {isink1} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=isink2 dir=in}
L 7 -100 0 -80 0 {}
T {isink2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=in}
L 7 -100 20 -80 20 {}
T {vbn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcn dir=in}
L 7 -100 40 -80 40 {}
T {vcn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcp dir=in}
L 7 -100 60 -80 60 {}
T {vcp} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vsw dir=in}
L 7 -100 80 -80 80 {}
T {vsw} -75 74 0 0 0.2 0.2 {}
T {@symname} 0 -140 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.3 0.3 {hcenter=true}
