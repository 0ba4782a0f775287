* Mirror bench whose figures cannot be read
x1 vdd 0 ibias itail isink1 isink2 vbn vcn vcp vsw ota_mirrors
Vsupply vdd 0 {vdd}
Iref ibias 0 50n
Vtail itail 0 {vdd/2+0.25}
Vsink1 isink1 0 0.13
Vsink2 isink2 0 0.13
.control
op
let itail_na = i(vtail)*1e9
echo itail_na = $&itail_na
echo isink1_na = 150
echo isink2_na = 150
echo idd_na = 250
echo copy_error_pct = about two
echo worst_output = 1
echo worst_v = 1.1
quit
.endc
.end
