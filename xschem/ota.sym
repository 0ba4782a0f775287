v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Written by trisub schematic from design/ota_mirrors.toml and design/ota_core.toml. Change the ports there and run trisub schematic again.} -80 -100 0 0 0.2 0.2 {hide=instance}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 7 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 7 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 7 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 7 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
L 7 -100 20 -80 20 {}
T {ibias} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.3 0.3 {hcenter=true}
