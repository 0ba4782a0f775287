v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by trisub schematic from design/ota_core.toml. Change the sizes there and run trisub schematic again.} -880 -200 0 0 0.5 0.5 {}
T {ota_core: W = unit finger width, nf = 1, mult = fingers} -880 -160 0 0 0.4 0.4 {}
C {iopin.sym} -440 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -440 120 0 0 {name=p4 lab=inn}
C {opin.sym} -440 160 0 0 {name=p5 lab=out}
C {ipin.sym} -440 200 0 0 {name=p6 lab=itail}
C {ipin.sym} -440 240 0 0 {name=p7 lab=isink1}
C {ipin.sym} -440 280 0 0 {name=p8 lab=isink2}
C {ipin.sym} -440 320 0 0 {name=p9 lab=vbn}
C {ipin.sym} -440 360 0 0 {name=p10 lab=vcn}
C {ipin.sym} -440 400 0 0 {name=p11 lab=vcp}
C {ipin.sym} -440 440 0 0 {name=p12 lab=vsw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
W=5
L=8
nf=1
mult=22
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 30 180 30 {lab=isink1}
C {lab_pin.sym} 180 30 0 1 {name=l1 sig_type=std_logic lab=isink1}
N -20 0 -80 0 {lab=inn}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=inn}
N 20 -30 180 -30 {lab=itail}
C {lab_pin.sym} 180 -30 0 1 {name=l3 sig_type=std_logic lab=itail}
N 20 0 180 0 {lab=itail}
C {lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=itail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP2
W=5
L=8
nf=1
mult=22
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 190 180 190 {lab=isink2}
C {lab_pin.sym} 180 190 0 1 {name=l5 sig_type=std_logic lab=isink2}
N -20 160 -80 160 {lab=inp}
C {lab_pin.sym} -80 160 0 0 {name=l6 sig_type=std_logic lab=inp}
N 20 130 180 130 {lab=itail}
C {lab_pin.sym} 180 130 0 1 {name=l7 sig_type=std_logic lab=itail}
N 20 160 180 160 {lab=itail}
C {lab_pin.sym} 180 160 0 1 {name=l8 sig_type=std_logic lab=itail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M7
W=1
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 350 180 350 {lab=p1}
C {lab_pin.sym} 180 350 0 1 {name=l9 sig_type=std_logic lab=p1}
N -20 320 -80 320 {lab=b}
C {lab_pin.sym} -80 320 0 0 {name=l10 sig_type=std_logic lab=b}
N 20 290 180 290 {lab=vdd}
C {lab_pin.sym} 180 290 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 320 180 320 {lab=vdd}
C {lab_pin.sym} 180 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M8
W=1
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 510 180 510 {lab=p2}
C {lab_pin.sym} 180 510 0 1 {name=l13 sig_type=std_logic lab=p2}
N -20 480 -80 480 {lab=b}
C {lab_pin.sym} -80 480 0 0 {name=l14 sig_type=std_logic lab=b}
N 20 450 180 450 {lab=vdd}
C {lab_pin.sym} 180 450 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 20 480 180 480 {lab=vdd}
C {lab_pin.sym} 180 480 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M7C
W=1
L=8
nf=1
mult=40
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 670 180 670 {lab=b}
C {lab_pin.sym} 180 670 0 1 {name=l17 sig_type=std_logic lab=b}
N -20 640 -80 640 {lab=vcp}
C {lab_pin.sym} -80 640 0 0 {name=l18 sig_type=std_logic lab=vcp}
N 20 610 180 610 {lab=p1}
C {lab_pin.sym} 180 610 0 1 {name=l19 sig_type=std_logic lab=p1}
N 20 640 180 640 {lab=vdd}
C {lab_pin.sym} 180 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M8C
W=1
L=8
nf=1
mult=40
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 830 180 830 {lab=a}
C {lab_pin.sym} 180 830 0 1 {name=l21 sig_type=std_logic lab=a}
N -20 800 -80 800 {lab=vcp}
C {lab_pin.sym} -80 800 0 0 {name=l22 sig_type=std_logic lab=vcp}
N 20 770 180 770 {lab=p2}
C {lab_pin.sym} 180 770 0 1 {name=l23 sig_type=std_logic lab=p2}
N 20 800 180 800 {lab=vdd}
C {lab_pin.sym} 180 800 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MSB
W=1
L=8
nf=1
mult=11
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 1570 180 1570 {lab=ntail}
C {lab_pin.sym} 180 1570 0 1 {name=l25 sig_type=std_logic lab=ntail}
N -20 1600 -80 1600 {lab=nsw}
C {lab_pin.sym} -80 1600 0 0 {name=l26 sig_type=std_logic lab=nsw}
N 20 1630 180 1630 {lab=vss}
C {lab_pin.sym} 180 1630 0 1 {name=l27 sig_type=std_logic lab=vss}
N 20 1600 180 1600 {lab=vss}
C {lab_pin.sym} 180 1600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=M5
W=1
L=2
nf=1
mult=10
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 1410 180 1410 {lab=b}
C {lab_pin.sym} 180 1410 0 1 {name=l29 sig_type=std_logic lab=b}
N -20 1440 -80 1440 {lab=vcn}
C {lab_pin.sym} -80 1440 0 0 {name=l30 sig_type=std_logic lab=vcn}
N 20 1470 180 1470 {lab=isink1}
C {lab_pin.sym} 180 1470 0 1 {name=l31 sig_type=std_logic lab=isink1}
N 20 1440 180 1440 {lab=vss}
C {lab_pin.sym} 180 1440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=M6
W=1
L=2
nf=1
mult=10
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 1250 180 1250 {lab=a}
C {lab_pin.sym} 180 1250 0 1 {name=l33 sig_type=std_logic lab=a}
N -20 1280 -80 1280 {lab=vcn}
C {lab_pin.sym} -80 1280 0 0 {name=l34 sig_type=std_logic lab=vcn}
N 20 1310 180 1310 {lab=isink2}
C {lab_pin.sym} 180 1310 0 1 {name=l35 sig_type=std_logic lab=isink2}
N 20 1280 180 1280 {lab=vss}
C {lab_pin.sym} 180 1280 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MN1
W=5
L=8
nf=1
mult=10
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 1090 180 1090 {lab=p1}
C {lab_pin.sym} 180 1090 0 1 {name=l37 sig_type=std_logic lab=p1}
N -20 1120 -80 1120 {lab=inn}
C {lab_pin.sym} -80 1120 0 0 {name=l38 sig_type=std_logic lab=inn}
N 20 1150 180 1150 {lab=ntail}
C {lab_pin.sym} 180 1150 0 1 {name=l39 sig_type=std_logic lab=ntail}
N 20 1120 180 1120 {lab=vss}
C {lab_pin.sym} 180 1120 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MN2
W=5
L=8
nf=1
mult=10
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 930 180 930 {lab=p2}
C {lab_pin.sym} 180 930 0 1 {name=l41 sig_type=std_logic lab=p2}
N -20 960 -80 960 {lab=inp}
C {lab_pin.sym} -80 960 0 0 {name=l42 sig_type=std_logic lab=inp}
N 20 990 180 990 {lab=ntail}
C {lab_pin.sym} 180 990 0 1 {name=l43 sig_type=std_logic lab=ntail}
N 20 960 180 960 {lab=vss}
C {lab_pin.sym} 180 960 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MSW
W=5
L=2
nf=1
mult=19
model=pfet_01v8_lvt
spiceprefix=X
}
N 460 30 620 30 {lab=nsw}
C {lab_pin.sym} 620 30 0 1 {name=l45 sig_type=std_logic lab=nsw}
N 420 0 360 0 {lab=vsw}
C {lab_pin.sym} 360 0 0 0 {name=l46 sig_type=std_logic lab=vsw}
N 460 -30 620 -30 {lab=itail}
C {lab_pin.sym} 620 -30 0 1 {name=l47 sig_type=std_logic lab=itail}
N 460 0 620 0 {lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 1600 0 0 {name=MSA
W=1
L=8
nf=1
mult=16
model=nfet_01v8_lvt
spiceprefix=X
}
N 460 1570 620 1570 {lab=nsw}
C {lab_pin.sym} 620 1570 0 1 {name=l49 sig_type=std_logic lab=nsw}
N 420 1600 360 1600 {lab=nsw}
C {lab_pin.sym} 360 1600 0 0 {name=l50 sig_type=std_logic lab=nsw}
N 460 1630 620 1630 {lab=vss}
C {lab_pin.sym} 620 1630 0 1 {name=l51 sig_type=std_logic lab=vss}
N 460 1600 620 1600 {lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=M9
W=1
L=8
nf=1
mult=5
model=pfet_01v8_lvt
spiceprefix=X
}
N 900 30 1060 30 {lab=out}
C {lab_pin.sym} 1060 30 0 1 {name=l53 sig_type=std_logic lab=out}
N 860 0 800 0 {lab=a}
C {lab_pin.sym} 800 0 0 0 {name=l54 sig_type=std_logic lab=a}
N 900 -30 1060 -30 {lab=vdd}
C {lab_pin.sym} 1060 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 900 0 1060 0 {lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1600 0 0 {name=M10
W=1
L=8
nf=1
mult=21
model=nfet_01v8_lvt
spiceprefix=X
}
N 900 1570 1060 1570 {lab=out}
C {lab_pin.sym} 1060 1570 0 1 {name=l57 sig_type=std_logic lab=out}
N 860 1600 800 1600 {lab=qfg}
C {lab_pin.sym} 800 1600 0 0 {name=l58 sig_type=std_logic lab=qfg}
N 900 1630 1060 1630 {lab=vss}
C {lab_pin.sym} 1060 1630 0 1 {name=l59 sig_type=std_logic lab=vss}
N 900 1600 1060 1600 {lab=vss}
C {lab_pin.sym} 1060 1600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MQ2
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1340 30 1500 30 {lab=nq}
C {lab_pin.sym} 1500 30 0 1 {name=l61 sig_type=std_logic lab=nq}
N 1300 0 1240 0 {lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l62 sig_type=std_logic lab=vss}
N 1340 -30 1500 -30 {lab=vbn}
C {lab_pin.sym} 1500 -30 0 1 {name=l63 sig_type=std_logic lab=vbn}
N 1340 0 1500 0 {lab=vbn}
C {lab_pin.sym} 1500 0 0 1 {name=l64 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 160 0 0 {name=MQ1
W=0.42
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1340 190 1500 190 {lab=qfg}
C {lab_pin.sym} 1500 190 0 1 {name=l65 sig_type=std_logic lab=qfg}
N 1300 160 1240 160 {lab=vss}
C {lab_pin.sym} 1240 160 0 0 {name=l66 sig_type=std_logic lab=vss}
N 1340 130 1500 130 {lab=nq}
C {lab_pin.sym} 1500 130 0 1 {name=l67 sig_type=std_logic lab=nq}
N 1340 160 1500 160 {lab=vbn}
C {lab_pin.sym} 1500 160 0 1 {name=l68 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=CQ
model=cap_mim_m3_1
W=49.03
L=49.03
MF=1
spiceprefix=X
}
N 1760 -30 1760 -90 {lab=a}
C {lab_pin.sym} 1760 -90 1 0 {name=l69 sig_type=std_logic lab=a}
N 1760 30 1760 90 {lab=qfg}
C {lab_pin.sym} 1760 90 3 0 {name=l70 sig_type=std_logic lab=qfg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=CC
model=cap_mim_m3_1
W=39.57
L=39.57
MF=1
spiceprefix=X
}
N 1960 -30 1960 -90 {lab=nc}
C {lab_pin.sym} 1960 -90 1 0 {name=l71 sig_type=std_logic lab=nc}
N 1960 30 1960 90 {lab=out}
C {lab_pin.sym} 1960 90 3 0 {name=l72 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2160 0 0 0 {name=RC
L=92.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 2160 30 2160 90 {lab=a}
C {lab_pin.sym} 2160 90 3 0 {name=l73 sig_type=std_logic lab=a}
N 2160 -30 2160 -90 {lab=nc}
C {lab_pin.sym} 2160 -90 1 0 {name=l74 sig_type=std_logic lab=nc}
N 2140 0 2080 0 {lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l75 sig_type=std_logic lab=vss}
