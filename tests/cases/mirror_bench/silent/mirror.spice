* Mirror bench that prints no figures
x1 vdd 0 ibias itail isink1 isink2 vbn vcn vcp vsw ota_mirrors
Vsupply vdd 0 {vdd}
Iref ibias 0 50n
Vtail itail 0 {vdd/2}
Vsink1 isink1 0 0.13
Vsink2 isink2 0 0.13
.control
op
quit
.endc
.end
