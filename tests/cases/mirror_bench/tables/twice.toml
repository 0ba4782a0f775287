# Two-device mirror with a device name used twice
cell = "pair"
ports = ["vdd", "vss", "ibias", "iout"]
reference_na = 50

[unit.pu]
model = "pfet_01v8_lvt"
w = 1
l = 8

[unit.nu]
model = "nfet_01v8_lvt"
w = 5
l = 2

[[device]]
name = "MREF"
unit = "pu"
fingers = 2
nets = ["ibias", "ibias", "vdd", "vdd"]

[[device]]
name = "MOUT"
unit = "pu"
fingers = 6
nets = ["iout", "ibias", "vdd", "vdd"]

[[device]]
name = "MOUT"
unit = "nu"
fingers = 3
nets = ["iout", "iout", "vss", "vss"]
