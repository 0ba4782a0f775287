v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror bench: each current output of ota_mirrors swept over its compliance range} -560 -360 0 0 0.5 0.5 {}
C {ota_mirrors.sym} 0 0 0 0 {name=x1}
N -100 -60 -140 -60 {lab=vdd}
C {lab_pin.sym} -140 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 0 -140 0 {lab=ibias}
C {lab_pin.sym} -140 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
N -100 60 -140 60 {lab=0}
C {lab_pin.sym} -140 60 0 0 {name=l3 sig_type=std_logic lab=0}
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
C {vsource.sym} -560 -200 0 0 {name=Vsupply value=\{vdd\}}
C {lab_pin.sym} -560 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -170 0 0 {name=l12 sig_type=std_logic lab=0}
C {isource.sym} -400 -200 0 0 {name=Iref value=50n}
C {lab_pin.sym} -400 -230 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -400 -170 0 0 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vtail value=\{vdd/2+0.25\}}
C {lab_pin.sym} 300 -230 0 0 {name=l15 sig_type=std_logic lab=itail}
C {lab_pin.sym} 300 -170 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 460 -200 0 0 {name=Vsink1 value=0.13}
C {lab_pin.sym} 460 -230 0 0 {name=l17 sig_type=std_logic lab=isink1}
C {lab_pin.sym} 460 -170 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 620 -200 0 0 {name=Vsink2 value=0.13}
C {lab_pin.sym} 620 -230 0 0 {name=l19 sig_type=std_logic lab=isink2}
C {lab_pin.sym} 620 -170 0 0 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} -560 160 0 0 {name=control only_toplevel=true value="
* thermal voltage at the run's temperature
Bthermal ut 0 v=8.617333e-5*(temper+273.15)

.control
* read U_T and VDD
op
let thermal = v(ut)
set ut = $&thermal
let supply = v(vdd)
set supply = $&supply

* hold the sinks at 5 U_T and read the nominal currents
let nominal = 5*$ut
alter vsink1 dc = nominal
alter vsink2 dc = nominal
op
let itail_na = i(vtail)*1e9
let isink1_na = -i(vsink1)*1e9
let isink2_na = -i(vsink2)*1e9
let idd_na = -i(vsupply)*1e9
echo itail_na = $&itail_na
echo isink1_na = $&isink1_na
echo isink2_na = $&isink2_na
echo idd_na = $&idd_na

* sweep itail from 0.1 V to VDD - 0.1 V, sourced into the pin, ratio 4
let low = 0.1
let high = $supply - 0.1
let step = (high - low)/ceil((high - low)/1m)
let stop = high + step/2
set low = $&low
set step = $&step
set stop = $&stop
dc vtail $low $stop $step
let error = abs(i(vtail)/(4*50n) - 1)*100
let peak = vecmax(error)
let place = vecmax(v(itail)*(error ge peak))
set error1 = $&peak
set place1 = $&place

* sweep isink1 from 4 U_T to 6.5 U_T, sunk from the pin, ratio 3
let low = 4*$ut
let high = 6.5*$ut
let step = (high - low)/ceil((high - low)/1m)
let stop = high + step/2
set low = $&low
set step = $&step
set stop = $&stop
dc vsink1 $low $stop $step
let error = abs(-i(vsink1)/(3*50n) - 1)*100
let peak = vecmax(error)
let place = vecmax(v(isink1)*(error ge peak))
set error2 = $&peak
set place2 = $&place

* sweep isink2 over the same range
dc vsink2 $low $stop $step
let error = abs(-i(vsink2)/(3*50n) - 1)*100
let peak = vecmax(error)
let place = vecmax(v(isink2)*(error ge peak))
set error3 = $&peak
set place3 = $&place

* pick the worst output, the first one on a tie
set worst = 1
set worst_error = $error1
set worst_v = $place1
if $error2 gt $worst_error
  set worst = 2
  set worst_error = $error2
  set worst_v = $place2
end
if $error3 gt $worst_error
  set worst = 3
  set worst_error = $error3
  set worst_v = $place3
end
echo tail_error_pct = $error1
echo sink1_error_pct = $error2
echo sink2_error_pct = $error3
echo copy_error_pct = $worst_error
echo worst_output = $worst
echo worst_v = $worst_v
quit
.endc
"}
