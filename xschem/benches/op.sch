v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point bench: the OTA as a unity-gain follower at VDD/2, 50 nA reference, 10 pF load} -560 -360 0 0 0.5 0.5 {}
T {iout_na reads M10's drain current by its device name, which holds on the schematic's netlist only} -560 -320 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut}
N -100 -40 -140 -40 {lab=vdd}
C {lab_pin.sym} -140 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 -20 -140 -20 {lab=inp}
C {lab_pin.sym} -140 -20 0 0 {name=l2 sig_type=std_logic lab=inp}
N -100 0 -140 0 {lab=out}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=out}
N -100 20 -140 20 {lab=ibias}
C {lab_pin.sym} -140 20 0 0 {name=l4 sig_type=std_logic lab=ibias}
N -100 40 -140 40 {lab=0}
C {lab_pin.sym} -140 40 0 0 {name=l5 sig_type=std_logic lab=0}
N 100 0 140 0 {lab=out}
C {lab_pin.sym} 140 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {vsource.sym} -560 -200 0 0 {name=Vsupply value=\{vdd\}}
C {lab_pin.sym} -560 -230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -170 0 0 {name=l8 sig_type=std_logic lab=0}
C {isource.sym} -400 -200 0 0 {name=Iref value=50n}
C {lab_pin.sym} -400 -230 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -400 -170 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -240 -200 0 0 {name=Vin value=\{vdd/2\}}
C {lab_pin.sym} -240 -230 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 -170 0 0 {name=l12 sig_type=std_logic lab=0}
C {capa.sym} 300 -200 0 0 {name=Cload value=10p}
C {lab_pin.sym} 300 -230 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -170 0 0 {name=l14 sig_type=std_logic lab=0}
C {code_shown.sym} -560 160 0 0 {name=control only_toplevel=true value="
* Start the operating point with the output at VDD/2. Without it, gmin stepping has converged at some
* R_c lengths to a false state with node a below ground and R_c open.
.nodeset v(out)=\{vdd/2\}
.control
op

* supply current, QFG offset and the output stage's current
let idd_na = -i(vsupply)*1e9
let qfg_offset_mv = (v(xdut.xcore.qfg) - v(xdut.vbn))*1e3
let iout_na = @m.xdut.xcore.xm10.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
echo idd_na = $&idd_na
echo qfg_offset_mv = $&qfg_offset_mv
echo iout_na = $&iout_na

* node A and the mirror network's outputs
let va_v = v(xdut.xcore.a)
let vtail_v = v(xdut.itail)
let vsink1_v = v(xdut.isink1)
let vsink2_v = v(xdut.isink2)
echo va_v = $&va_v
echo vtail_v = $&vtail_v
echo vsink1_v = $&vsink1_v
echo vsink2_v = $&vsink2_v

* source-drain voltages of the top mirror and its cascodes
let vsd_m7_mv = (v(vdd) - v(xdut.xcore.p1))*1e3
let vsd_m7c_mv = (v(xdut.xcore.p1) - v(xdut.xcore.b))*1e3
let vsd_m8_mv = (v(vdd) - v(xdut.xcore.p2))*1e3
let vsd_m8c_mv = (v(xdut.xcore.p2) - v(xdut.xcore.a))*1e3
echo vsd_m7_mv = $&vsd_m7_mv
echo vsd_m7c_mv = $&vsd_m7c_mv
echo vsd_m8_mv = $&vsd_m8_mv
echo vsd_m8c_mv = $&vsd_m8c_mv
quit
.endc
"}
