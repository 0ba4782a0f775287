v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC bench: the OTA open loop at VDD/2, 50 nA reference, 10 pF load} -560 -400 0 0 0.5 0.5 {}
T {Rservo and Cservo hold out at inn's DC voltage and make inn an AC ground above 0.16 nHz. Rservo must stay far below any leakage on inn, so servo_offset_uv reads v(out) - v(inn) at the operating point and no AC figure is printed where it exceeds servo_limit_uv.} -560 -360 0 0 0.3 0.3 {}
T {The gain is read as v(out)/(v(inp) - v(inn)), which stays exact where the servo is not perfect. gain_db is read at 1 mHz, the sweep's first point, about three decades below the first pole.} -560 -330 0 0 0.3 0.3 {}
T {gbw_khz is |A(f)| f at 1 kHz. It is printed, with fom_s, only where the slope between 10^-0.05 kHz and 10^0.05 kHz is -20 dB per decade within slope_tolerance.} -560 -300 0 0 0.3 0.3 {}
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
C {vsource.sym} -240 -200 0 0 {name=Vin value="dc \{vdd/2\} ac 1"}
C {lab_pin.sym} -240 -230 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 -170 0 0 {name=l12 sig_type=std_logic lab=0}
C {capa.sym} 300 -200 0 0 {name=Cload value=10p}
C {lab_pin.sym} 300 -230 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -170 0 0 {name=l14 sig_type=std_logic lab=0}
C {res.sym} 460 -200 0 0 {name=Rservo value=1G}
C {lab_pin.sym} 460 -230 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 460 -170 0 0 {name=l16 sig_type=std_logic lab=inn}
C {capa.sym} 620 -200 0 0 {name=Cservo value=1}
C {lab_pin.sym} 620 -230 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -170 0 0 {name=l18 sig_type=std_logic lab=0}
C {code_shown.sym} -560 160 0 0 {name=control only_toplevel=true value="
* Start the operating point with the output at VDD/2. Without it, gmin stepping has converged at some
* R_c lengths to a false state with node a below ground and R_c open.
.nodeset v(out)=\{vdd/2\}
.control
* limits of the servo's DC offset and of the slope's departure from -20 dB per decade
set servo_limit_uv = 1000
set slope_tolerance = 1

* operating point: supply current, load and the servo's offset
op
let idd = -i(vsupply)
let idd_na = idd*1e9
let servo_offset_uv = (v(out) - v(inn))*1e6
echo idd_na = $&idd_na
echo servo_offset_uv = $&servo_offset_uv
set supply = $&idd
set load = $&@cload[capacitance]
if abs(servo_offset_uv) gt $servo_limit_uv
  echo servo check failed, so no AC figure is printed
  quit
end

* open-loop gain, 100 points a decade from 1 mHz
ac dec 100 1m 100meg
let gain = v(out)/(v(inp) - v(inn))
let magnitude = mag(gain)
let magnitude_db = db(gain)
let gain_db = magnitude_db[0]
echo gain_db = $&gain_db

* slope over a tenth of a decade around 1 kHz
meas ac magnitude_low find magnitude at=891.2509381
meas ac magnitude_1k find magnitude at=1000
meas ac magnitude_high find magnitude at=1122.018454
let slope_db_dec = 20*log10(magnitude_high/magnitude_low)/0.1
echo slope_db_dec = $&slope_db_dec

* GBW and FOM_S, only where the gain falls at 20 dB per decade
if abs(slope_db_dec + 20) le $slope_tolerance
  let gbw_khz = magnitude_1k*1000/1e3
  let fom_s = (gbw_khz/1e3)*($load*1e12)/($supply*1e3)
  echo gbw_khz = $&gbw_khz
  echo fom_s = $&fom_s
else
  echo slope check failed, so neither gbw_khz nor fom_s is printed
end

* unity-gain crossing
meas ac ugf_hz when magnitude_db=0 fall=1
let ugf_khz = ugf_hz/1e3
echo ugf_khz = $&ugf_khz
quit
.endc
"}
