# OTA design targets
# Read by trisub size. Currents in nA, voltages in V, capacitances in pF, lengths and widths in um.

[supply]
low = 1.08
nominal = 1.2
high = 1.32

[load]
capacitance_pf = 10

# Compensation: the worst predicted phase margin over the corners and crossings, the least QFG
# divider, and the share that extraction adds to C_A
[compensation]
phase_margin_deg = 60
qfg_divider = 0.85
extraction_share = 0.15

# Branch currents of the current plan
[current]
reference = 50
tail = 200
sink = 150
output = 300

# Limits that the operating point must hold at every corner
[limits]
supply_current_na = 1350
qfg_offset_mv = 20
saturation_fraction = 0.98
headroom_margin_v = 0.05
mismatch_sigmas = 3
tail_loss = 0.02
swing_v = 0.3
slew_v_per_us = 0.025

# Mirror network: the V_CP diode MB7 takes the PMOS cascodes' width, and its stack MB7T1 and MB7T2
# the top mirror's, each at these lengths, which set how V_SG9 is shared between M8 and M8C
[mirror]
vcp_diode_l = 20
vcp_stack_l = 20

# Device groups: unit finger, and the inversion level at the group's plan current or a rule. A level is the
# gm/ID over the weak-inversion limit 1/(n U_T), with n read from the tables for the unit at its bias.
[group.pair_p]
devices = ["MP1", "MP2"]
model = "pfet_01v8_lvt"
w = 5
l = 8
level = 0.729

[group.pair_n]
devices = ["MN1", "MN2"]
model = "nfet_01v8_lvt"
w = 5
l = 8
level = 0.853

[group.switch]
devices = ["MSW"]
model = "pfet_01v8_lvt"
w = 5
l = 2
rule = "tail headroom"

[group.tail_n]
devices = ["MSA", "MSB"]
model = "nfet_01v8_lvt"
w = 1
l = 8
level = 0.788
rule = "equal gm"

[group.casc_n]
devices = ["M5", "M6"]
model = "nfet_01v8_lvt"
w = 1
l = 2
level = 0.772

[group.top]
devices = ["M7", "M8"]
model = "pfet_01v8_lvt"
w = 1
l = 8
level = 0.365

[group.casc_p]
devices = ["M7C", "M8C"]
model = "pfet_01v8_lvt"
w = 1
l = 8
level = 0.711

[group.out_p]
devices = ["M9"]
model = "pfet_01v8_lvt"
w = 1
l = 8
rule = "balance"

[group.out_n]
devices = ["M10"]
model = "nfet_01v8_lvt"
w = 1
l = 8
rule = "output current"

[group.qfg]
devices = ["MQ1", "MQ2"]
model = "pfet_01v8_lvt"
w = 0.42
l = 8
rule = "fixed"

[group.extra]
devices = ["MX"]
model = "pfet_01v8_lvt"
w = 1
l = 8
level = 0.4
