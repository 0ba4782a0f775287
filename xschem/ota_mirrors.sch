v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by trisub schematic from design/ota_mirrors.toml. Change the sizes there and run trisub schematic again.} -880 -200 0 0 0.5 0.5 {}
T {ota_mirrors: W = unit finger width, nf = 1, mult = fingers} -880 -160 0 0 0.4 0.4 {}
C {iopin.sym} -440 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 80 0 0 {name=p3 lab=ibias}
C {opin.sym} -440 120 0 0 {name=p4 lab=itail}
C {opin.sym} -440 160 0 0 {name=p5 lab=isink1}
C {opin.sym} -440 200 0 0 {name=p6 lab=isink2}
C {opin.sym} -440 240 0 0 {name=p7 lab=vbn}
C {opin.sym} -440 280 0 0 {name=p8 lab=vcn}
C {opin.sym} -440 320 0 0 {name=p9 lab=vcp}
C {opin.sym} -440 360 0 0 {name=p10 lab=vsw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1
W=1
L=8
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 30 180 30 {lab=ibias}
C {lab_pin.sym} 180 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
N -20 0 -80 0 {lab=ibias}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
N 20 -30 180 -30 {lab=vdd}
C {lab_pin.sym} 180 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 180 0 {lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MTP
W=1
L=8
nf=1
mult=16
model=pfet_01v8_lvt
spiceprefix=X
}
N 460 30 620 30 {lab=itail}
C {lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=itail}
N 420 0 360 0 {lab=ibias}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
N 460 -30 620 -30 {lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 460 0 620 0 {lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=MB2
W=1
L=8
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
N 900 30 1060 30 {lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=vbn}
N 860 0 800 0 {lab=ibias}
C {lab_pin.sym} 800 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
N 900 -30 1060 -30 {lab=vdd}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 900 0 1060 0 {lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1120 0 0 {name=MB3
W=1
L=8
nf=1
mult=4
model=nfet_01v8_lvt
spiceprefix=X
}
N 900 1090 1060 1090 {lab=nbd}
C {lab_pin.sym} 1060 1090 0 1 {name=l13 sig_type=std_logic lab=nbd}
N 860 1120 800 1120 {lab=vbn}
C {lab_pin.sym} 800 1120 0 0 {name=l14 sig_type=std_logic lab=vbn}
N 900 1150 1060 1150 {lab=vss}
C {lab_pin.sym} 1060 1150 0 1 {name=l15 sig_type=std_logic lab=vss}
N 900 1120 1060 1120 {lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 960 0 0 {name=MB3C
W=1
L=2
nf=1
mult=8
model=nfet_01v8_lvt
spiceprefix=X
}
N 900 930 1060 930 {lab=vbn}
C {lab_pin.sym} 1060 930 0 1 {name=l17 sig_type=std_logic lab=vbn}
N 860 960 800 960 {lab=vcn}
C {lab_pin.sym} 800 960 0 0 {name=l18 sig_type=std_logic lab=vcn}
N 900 990 1060 990 {lab=nbd}
C {lab_pin.sym} 1060 990 0 1 {name=l19 sig_type=std_logic lab=nbd}
N 900 960 1060 960 {lab=vss}
C {lab_pin.sym} 1060 960 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MB4
W=1
L=8
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
N 1340 30 1500 30 {lab=vcn}
C {lab_pin.sym} 1500 30 0 1 {name=l21 sig_type=std_logic lab=vcn}
N 1300 0 1240 0 {lab=ibias}
C {lab_pin.sym} 1240 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
N 1340 -30 1500 -30 {lab=vdd}
C {lab_pin.sym} 1500 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1340 0 1500 0 {lab=vdd}
C {lab_pin.sym} 1500 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1120 0 0 {name=MB5T4
W=1
L=8
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1340 1090 1500 1090 {lab=ncn4}
C {lab_pin.sym} 1500 1090 0 1 {name=l25 sig_type=std_logic lab=ncn4}
N 1300 1120 1240 1120 {lab=vcn}
C {lab_pin.sym} 1240 1120 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 1340 1150 1500 1150 {lab=vss}
C {lab_pin.sym} 1500 1150 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1340 1120 1500 1120 {lab=vss}
C {lab_pin.sym} 1500 1120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 960 0 0 {name=MB5T3
W=1
L=8
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1340 930 1500 930 {lab=ncn3}
C {lab_pin.sym} 1500 930 0 1 {name=l29 sig_type=std_logic lab=ncn3}
N 1300 960 1240 960 {lab=vcn}
C {lab_pin.sym} 1240 960 0 0 {name=l30 sig_type=std_logic lab=vcn}
N 1340 990 1500 990 {lab=ncn4}
C {lab_pin.sym} 1500 990 0 1 {name=l31 sig_type=std_logic lab=ncn4}
N 1340 960 1500 960 {lab=vss}
C {lab_pin.sym} 1500 960 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 800 0 0 {name=MB5T2
W=1
L=8
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1340 770 1500 770 {lab=ncn2}
C {lab_pin.sym} 1500 770 0 1 {name=l33 sig_type=std_logic lab=ncn2}
N 1300 800 1240 800 {lab=vcn}
C {lab_pin.sym} 1240 800 0 0 {name=l34 sig_type=std_logic lab=vcn}
N 1340 830 1500 830 {lab=ncn3}
C {lab_pin.sym} 1500 830 0 1 {name=l35 sig_type=std_logic lab=ncn3}
N 1340 800 1500 800 {lab=vss}
C {lab_pin.sym} 1500 800 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 640 0 0 {name=MB5T1
W=1
L=8
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1340 610 1500 610 {lab=ncn1}
C {lab_pin.sym} 1500 610 0 1 {name=l37 sig_type=std_logic lab=ncn1}
N 1300 640 1240 640 {lab=vcn}
C {lab_pin.sym} 1240 640 0 0 {name=l38 sig_type=std_logic lab=vcn}
N 1340 670 1500 670 {lab=ncn2}
C {lab_pin.sym} 1500 670 0 1 {name=l39 sig_type=std_logic lab=ncn2}
N 1340 640 1500 640 {lab=vss}
C {lab_pin.sym} 1500 640 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 480 0 0 {name=MB5
W=1
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1340 450 1500 450 {lab=vcn}
C {lab_pin.sym} 1500 450 0 1 {name=l41 sig_type=std_logic lab=vcn}
N 1300 480 1240 480 {lab=vcn}
C {lab_pin.sym} 1240 480 0 0 {name=l42 sig_type=std_logic lab=vcn}
N 1340 510 1500 510 {lab=ncn1}
C {lab_pin.sym} 1500 510 0 1 {name=l43 sig_type=std_logic lab=ncn1}
N 1340 480 1500 480 {lab=vss}
C {lab_pin.sym} 1500 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MB8
W=1
L=8
nf=1
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 30 1940 30 {lab=swt}
C {lab_pin.sym} 1940 30 0 1 {name=l45 sig_type=std_logic lab=swt}
N 1740 0 1680 0 {lab=ibias}
C {lab_pin.sym} 1680 0 0 0 {name=l46 sig_type=std_logic lab=ibias}
N 1780 -30 1940 -30 {lab=vdd}
C {lab_pin.sym} 1940 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1780 0 1940 0 {lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 160 0 0 {name=MSR
W=5
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 190 1940 190 {lab=vsw}
C {lab_pin.sym} 1940 190 0 1 {name=l49 sig_type=std_logic lab=vsw}
N 1740 160 1680 160 {lab=vsw}
C {lab_pin.sym} 1680 160 0 0 {name=l50 sig_type=std_logic lab=vsw}
N 1780 130 1940 130 {lab=swt}
C {lab_pin.sym} 1940 130 0 1 {name=l51 sig_type=std_logic lab=swt}
N 1780 160 1940 160 {lab=vdd}
C {lab_pin.sym} 1940 160 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1120 0 0 {name=MB9
W=1
L=8
nf=1
mult=2
model=nfet_01v8_lvt
spiceprefix=X
}
N 1780 1090 1940 1090 {lab=vsw}
C {lab_pin.sym} 1940 1090 0 1 {name=l53 sig_type=std_logic lab=vsw}
N 1740 1120 1680 1120 {lab=vbn}
C {lab_pin.sym} 1680 1120 0 0 {name=l54 sig_type=std_logic lab=vbn}
N 1780 1150 1940 1150 {lab=vss}
C {lab_pin.sym} 1940 1150 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1780 1120 1940 1120 {lab=vss}
C {lab_pin.sym} 1940 1120 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1120 0 0 {name=M3
W=1
L=8
nf=1
mult=12
model=nfet_01v8_lvt
spiceprefix=X
}
N 2220 1090 2380 1090 {lab=isink1}
C {lab_pin.sym} 2380 1090 0 1 {name=l57 sig_type=std_logic lab=isink1}
N 2180 1120 2120 1120 {lab=vbn}
C {lab_pin.sym} 2120 1120 0 0 {name=l58 sig_type=std_logic lab=vbn}
N 2220 1150 2380 1150 {lab=vss}
C {lab_pin.sym} 2380 1150 0 1 {name=l59 sig_type=std_logic lab=vss}
N 2220 1120 2380 1120 {lab=vss}
C {lab_pin.sym} 2380 1120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 1120 0 0 {name=M4
W=1
L=8
nf=1
mult=12
model=nfet_01v8_lvt
spiceprefix=X
}
N 2660 1090 2820 1090 {lab=isink2}
C {lab_pin.sym} 2820 1090 0 1 {name=l61 sig_type=std_logic lab=isink2}
N 2620 1120 2560 1120 {lab=vbn}
C {lab_pin.sym} 2560 1120 0 0 {name=l62 sig_type=std_logic lab=vbn}
N 2660 1150 2820 1150 {lab=vss}
C {lab_pin.sym} 2820 1150 0 1 {name=l63 sig_type=std_logic lab=vss}
N 2660 1120 2820 1120 {lab=vss}
C {lab_pin.sym} 2820 1120 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 0 0 0 {name=MB7T2
W=1
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3100 30 3260 30 {lab=ncp2}
C {lab_pin.sym} 3260 30 0 1 {name=l65 sig_type=std_logic lab=ncp2}
N 3060 0 3000 0 {lab=vcp}
C {lab_pin.sym} 3000 0 0 0 {name=l66 sig_type=std_logic lab=vcp}
N 3100 -30 3260 -30 {lab=vdd}
C {lab_pin.sym} 3260 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 3100 0 3260 0 {lab=vdd}
C {lab_pin.sym} 3260 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 160 0 0 {name=MB7T1
W=1
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3100 190 3260 190 {lab=ncp1}
C {lab_pin.sym} 3260 190 0 1 {name=l69 sig_type=std_logic lab=ncp1}
N 3060 160 3000 160 {lab=vcp}
C {lab_pin.sym} 3000 160 0 0 {name=l70 sig_type=std_logic lab=vcp}
N 3100 130 3260 130 {lab=ncp2}
C {lab_pin.sym} 3260 130 0 1 {name=l71 sig_type=std_logic lab=ncp2}
N 3100 160 3260 160 {lab=vdd}
C {lab_pin.sym} 3260 160 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 320 0 0 {name=MB7
W=1
L=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3100 350 3260 350 {lab=vcp}
C {lab_pin.sym} 3260 350 0 1 {name=l73 sig_type=std_logic lab=vcp}
N 3060 320 3000 320 {lab=vcp}
C {lab_pin.sym} 3000 320 0 0 {name=l74 sig_type=std_logic lab=vcp}
N 3100 290 3260 290 {lab=ncp1}
C {lab_pin.sym} 3260 290 0 1 {name=l75 sig_type=std_logic lab=ncp1}
N 3100 320 3260 320 {lab=vdd}
C {lab_pin.sym} 3260 320 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 1120 0 0 {name=MB6
W=1
L=8
nf=1
mult=2
model=nfet_01v8_lvt
spiceprefix=X
}
N 3100 1090 3260 1090 {lab=vcp}
C {lab_pin.sym} 3260 1090 0 1 {name=l77 sig_type=std_logic lab=vcp}
N 3060 1120 3000 1120 {lab=vbn}
C {lab_pin.sym} 3000 1120 0 0 {name=l78 sig_type=std_logic lab=vbn}
N 3100 1150 3260 1150 {lab=vss}
C {lab_pin.sym} 3260 1150 0 1 {name=l79 sig_type=std_logic lab=vss}
N 3100 1120 3260 1120 {lab=vss}
C {lab_pin.sym} 3260 1120 0 1 {name=l80 sig_type=std_logic lab=vss}
