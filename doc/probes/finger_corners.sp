* finger form at the process corners
* Drain current of one device written with nf against the same device written as single fingers with m.
* Run: for c in tt ss ff sf fs; do sed "s|PDK_ROOT|$PDK_ROOT|;s/CORNER/$c/" finger_corners.sp > run.sp && ngspice -b run.sp; done
* beside a .spiceinit that holds "set ngbehavior=hsa".
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
vgp gp 0 -0.45
vgn gn 0 0.4
vdp1 dp1 0 -0.6
vdp2 dp2 0 -0.6
vdp3 dp3 0 -0.6
vdn1 dn1 0 0.3
vdn2 dn2 0 0.3
vdn3 dn3 0 0.3
xp1 dp1 gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=8 W=16 nf=16
xp2 dp2 gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1
xp3 dp3 gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 m=16
xn1 dn1 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=12 nf=12
xn2 dn2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1
xn3 dn3 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 m=12
.control
op
let pfet_nf = i(vdp1) / (16 * i(vdp2))
let pfet_m = i(vdp3) / (16 * i(vdp2))
let nfet_nf = i(vdn1) / (12 * i(vdn2))
let nfet_m = i(vdn3) / (12 * i(vdn2))
echo CORNER $&pfet_nf $&pfet_m $&nfet_nf $&nfet_m
.endc
.end
