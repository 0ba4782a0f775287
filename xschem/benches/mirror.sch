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
C {vsource.sym} 300 -200 0 0 {name=Vtail value=0}
C {lab_pin.sym} 300 -230 0 0 {name=l15 sig_type=std_logic lab=itail}
C {lab_pin.sym} 300 -170 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 460 -200 0 0 {name=Vsink1 value=0}
C {lab_pin.sym} 460 -230 0 0 {name=l17 sig_type=std_logic lab=isink1}
C {lab_pin.sym} 460 -170 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 620 -200 0 0 {name=Vsink2 value=0}
C {lab_pin.sym} 620 -230 0 0 {name=l19 sig_type=std_logic lab=isink2}
C {lab_pin.sym} 620 -170 0 0 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} -560 160 0 0 {name=control only_toplevel=true value="
* temperature of the run, for U_T
Bcelsius celsius 0 v=temper

* The outputs' sources start at 0 V, and the control block sets them from the values below.

.control
* copy ratios and each output's nominal voltage (the sinks' in U_T)
set tail_ratio = 4
set sink_ratio = 3
set tail_offset = 0.25
set sink_nominal = 5

* ranges that the core gives the outputs over every corner, written by trisub size: the tail from
* tail_low to VDD - tail_margin, the sinks from sink_low to sink_high U_T
set tail_low = 0.43
set tail_margin = 0.13
set sink_low = 4.2
set sink_high = 6.2

* read the reference, U_T and VDD
op
let reference = @iref[dc]
set reference = $&reference
* U_T from ngspice's constants, whose kelvin is -273.15
let thermal = boltz*(v(celsius) - kelvin)/echarge
set ut = $&thermal
let supply = v(vdd)
set supply = $&supply

* hold each output at nominal and read the currents
let tail = $supply/2 + $tail_offset
let sink = $sink_nominal*$ut
alter vtail dc = tail
alter vsink1 dc = sink
alter vsink2 dc = sink
op
let itail_na = i(vtail)*1e9
let isink1_na = -i(vsink1)*1e9
let isink2_na = -i(vsink2)*1e9
let idd_na = -i(vsupply)*1e9
echo itail_na = $&itail_na
echo isink1_na = $&isink1_na
echo isink2_na = $&isink2_na
echo idd_na = $&idd_na

* sweep itail over its range, sourced into the pin
let low = $tail_low
let high = $supply - $tail_margin
let step = (high - low)/ceil((high - low)/1m)
let stop = high + step/2
set low = $&low
set step = $&step
set stop = $&stop
dc vtail $low $stop $step
let error = abs(i(vtail)/($tail_ratio*$reference) - 1)*100
let peak = vecmax(error)
let place = vecmax(v(itail)*(error ge peak))
set error1 = $&peak
set place1 = $&place

* sweep isink1 over its range, sunk from the pin
let low = $sink_low*$ut
let high = $sink_high*$ut
let step = (high - low)/ceil((high - low)/1m)
let stop = high + step/2
set low = $&low
set step = $&step
set stop = $&stop
dc vsink1 $low $stop $step
let error = abs(-i(vsink1)/($sink_ratio*$reference) - 1)*100
let peak = vecmax(error)
let place = vecmax(v(isink1)*(error ge peak))
set error2 = $&peak
set place2 = $&place

* sweep isink2 over the same range
dc vsink2 $low $stop $step
let error = abs(-i(vsink2)/($sink_ratio*$reference) - 1)*100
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
