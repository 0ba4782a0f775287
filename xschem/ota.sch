v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by trisub schematic from design/ota_mirrors.toml and design/ota_core.toml. Change the sizes there and run trisub schematic again.} -880 -200 0 0 0.5 0.5 {}
T {ota: ota_mirrors as xmirrors and ota_core as xcore} -880 -160 0 0 0.4 0.4 {}
C {iopin.sym} -440 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -440 120 0 0 {name=p4 lab=inn}
C {opin.sym} -440 160 0 0 {name=p5 lab=out}
C {ipin.sym} -440 200 0 0 {name=p6 lab=ibias}
C {ota_mirrors.sym} 0 0 0 0 {name=xmirrors}
N -100 -60 -140 -60 {lab=vdd}
C {lab_pin.sym} -140 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 60 -140 60 {lab=vss}
C {lab_pin.sym} -140 60 0 0 {name=l2 sig_type=std_logic lab=vss}
N -100 0 -140 0 {lab=ibias}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 100 -60 140 -60 {lab=itail}
C {lab_pin.sym} 140 -60 0 1 {name=l4 sig_type=std_logic lab=itail}
N 100 -40 140 -40 {lab=isink1}
C {lab_pin.sym} 140 -40 0 1 {name=l5 sig_type=std_logic lab=isink1}
N 100 -20 140 -20 {lab=isink2}
C {lab_pin.sym} 140 -20 0 1 {name=l6 sig_type=std_logic lab=isink2}
N 100 0 140 0 {lab=vbn}
C {lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=vbn}
N 100 20 140 20 {lab=vcn}
C {lab_pin.sym} 140 20 0 1 {name=l8 sig_type=std_logic lab=vcn}
N 100 40 140 40 {lab=vcp}
C {lab_pin.sym} 140 40 0 1 {name=l9 sig_type=std_logic lab=vcp}
N 100 60 140 60 {lab=vsw}
C {lab_pin.sym} 140 60 0 1 {name=l10 sig_type=std_logic lab=vsw}
C {ota_core.sym} 440 0 0 0 {name=xcore}
N 340 -100 300 -100 {lab=vdd}
C {lab_pin.sym} 300 -100 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 340 100 300 100 {lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l12 sig_type=std_logic lab=vss}
N 340 -80 300 -80 {lab=inp}
C {lab_pin.sym} 300 -80 0 0 {name=l13 sig_type=std_logic lab=inp}
N 340 -60 300 -60 {lab=inn}
C {lab_pin.sym} 300 -60 0 0 {name=l14 sig_type=std_logic lab=inn}
N 540 0 580 0 {lab=out}
C {lab_pin.sym} 580 0 0 1 {name=l15 sig_type=std_logic lab=out}
N 340 -40 300 -40 {lab=itail}
C {lab_pin.sym} 300 -40 0 0 {name=l16 sig_type=std_logic lab=itail}
N 340 -20 300 -20 {lab=isink1}
C {lab_pin.sym} 300 -20 0 0 {name=l17 sig_type=std_logic lab=isink1}
N 340 0 300 0 {lab=isink2}
C {lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=isink2}
N 340 20 300 20 {lab=vbn}
C {lab_pin.sym} 300 20 0 0 {name=l19 sig_type=std_logic lab=vbn}
N 340 40 300 40 {lab=vcn}
C {lab_pin.sym} 300 40 0 0 {name=l20 sig_type=std_logic lab=vcn}
N 340 60 300 60 {lab=vcp}
C {lab_pin.sym} 300 60 0 0 {name=l21 sig_type=std_logic lab=vcp}
N 340 80 300 80 {lab=vsw}
C {lab_pin.sym} 300 80 0 0 {name=l22 sig_type=std_logic lab=vsw}
