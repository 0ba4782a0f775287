v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop bench: the OTA as a unity-gain follower at VDD/2, its loop broken between out and inn by a double-injection probe (Tian), 50 nA reference, 10 pF load} -560 -400 0 0 0.5 0.5 {}
T {Vprobe sets v(inn) - v(out) = v_i and Iprobe injects i_i into out. Run 1 (v_i = 1) gives T_v = -v(out)/v(inn), and run 2 (i_i = 1) gives T_i = i_d/i_p, where i_p = -i(Vprobe) flows into inn and i_d = 1 - i_p into out.} -560 -360 0 0 0.3 0.3 {}
T {The loop gain is T = (T_v T_i - 1)/(T_v + T_i + 2), and pm_deg is 180 deg plus the unwrapped phase of T where |T| first falls through 1.} -560 -330 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut}
N -100 -40 -140 -40 {lab=vdd}
C {lab_pin.sym} -140 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 -20 -140 -20 {lab=inp}
C {lab_pin.sym} -140 -20 0 0 {name=l2 sig_type=std_logic lab=inp}
N -100 0 -140 0 {lab=inn}
C {lab_pin.sym} -140 0 0 0 {name=l3 sig_type=std_logic lab=inn}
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
C {vsource.sym} 460 -200 0 0 {name=Vprobe value="dc 0 ac 1"}
C {lab_pin.sym} 460 -230 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 -170 0 0 {name=l16 sig_type=std_logic lab=out}
C {isource.sym} 620 -200 0 0 {name=Iprobe value="dc 0 ac 0"}
C {lab_pin.sym} 620 -230 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 620 -170 0 0 {name=l18 sig_type=std_logic lab=out}
C {code_shown.sym} -560 160 0 0 {name=control only_toplevel=true value="
* Start the operating point with the output at VDD/2. Without it, gmin stepping has converged at some
* R_c lengths to a false state with node a below ground and R_c open.
.nodeset v(out)=\{vdd/2\}
.control
* Unset units, because cph gives degrees where units is set to degrees.
unset units

* run 1, the probe's voltage source driven
ac dec 100 1m 100meg
let t_v = -v(out)/v(inn)
set voltage_run = $curplot

* run 2, the probe's current source driven
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 100 1m 100meg
let i_p = -i(vprobe)
let i_d = 1 - i_p
let t_i = i_d/i_p

* loop gain from both runs
let t_v = \{$voltage_run\}.t_v
let loop_gain = (t_v*t_i - 1)/(t_v + t_i + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi

* phase margin at the first downward crossing of 0 dB
meas ac loop_ugf_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + loop_phase_deg
let ugf_khz = loop_ugf_hz/1e3
echo pm_deg = $&pm_deg
echo ugf_khz = $&ugf_khz
quit
.endc
"}
