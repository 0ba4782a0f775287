# Core sizes for the tests
# A fixed copy of the hand-sized stand-in, so that the tests do not follow the sizer's output.
# Widths and lengths in um, capacitor plates in um, resistor length in um.

cell = "ota_core"
ports = ["vdd", "vss", "inp", "inn", "out", "itail", "isink1", "isink2", "vbn", "vcn", "vcp", "vsw"]

[unit.pair_p]
model = "pfet_01v8_lvt"
w = 5
l = 8

[unit.pair_n]
model = "nfet_01v8_lvt"
w = 5
l = 8

[unit.switch]
model = "pfet_01v8_lvt"
w = 5
l = 2

[unit.tail_n]
model = "nfet_01v8_lvt"
w = 1
l = 8

[unit.casc_n]
model = "nfet_01v8_lvt"
w = 1
l = 2

[unit.top]
model = "pfet_01v8_lvt"
w = 1
l = 8

[unit.casc_p]
model = "pfet_01v8_lvt"
w = 1
l = 8

[unit.out_p]
model = "pfet_01v8_lvt"
w = 1
l = 8

[unit.out_n]
model = "nfet_01v8_lvt"
w = 1
l = 8

[unit.qfg]
model = "pfet_01v8_lvt"
w = 0.42
l = 8

# Devices: unit, finger count, and drain gate source bulk
[[device]]
name = "MP1"
unit = "pair_p"
fingers = 16
nets = ["isink1", "inn", "itail", "itail"]

[[device]]
name = "MP2"
unit = "pair_p"
fingers = 16
nets = ["isink2", "inp", "itail", "itail"]

[[device]]
name = "MN1"
unit = "pair_n"
fingers = 8
nets = ["p1", "inn", "ntail", "vss"]

[[device]]
name = "MN2"
unit = "pair_n"
fingers = 8
nets = ["p2", "inp", "ntail", "vss"]

[[device]]
name = "MSW"
unit = "switch"
fingers = 32
nets = ["nsw", "vsw", "itail", "vdd"]

[[device]]
name = "MSA"
unit = "tail_n"
fingers = 16
nets = ["nsw", "nsw", "vss", "vss"]

[[device]]
name = "MSB"
unit = "tail_n"
fingers = 12
nets = ["ntail", "nsw", "vss", "vss"]

[[device]]
name = "M5"
unit = "casc_n"
fingers = 8
nets = ["b", "vcn", "isink1", "vss"]

[[device]]
name = "M6"
unit = "casc_n"
fingers = 8
nets = ["a", "vcn", "isink2", "vss"]

[[device]]
name = "M7"
unit = "top"
fingers = 2
nets = ["p1", "b", "vdd", "vdd"]

[[device]]
name = "M8"
unit = "top"
fingers = 2
nets = ["p2", "b", "vdd", "vdd"]

[[device]]
name = "M7C"
unit = "casc_p"
fingers = 4
nets = ["b", "vcp", "p1", "vdd"]

[[device]]
name = "M8C"
unit = "casc_p"
fingers = 4
nets = ["a", "vcp", "p2", "vdd"]

[[device]]
name = "M9"
unit = "out_p"
fingers = 4
nets = ["out", "a", "vdd", "vdd"]

[[device]]
name = "M10"
unit = "out_n"
fingers = 22
nets = ["out", "qfg", "vss", "vss"]

[[device]]
name = "MQ1"
unit = "qfg"
fingers = 1
nets = ["qfg", "vss", "nq", "vbn"]

[[device]]
name = "MQ2"
unit = "qfg"
fingers = 1
nets = ["nq", "vss", "vbn", "vbn"]

# Passives: the MIM top plate is the first net, the resistor's third net its body
[[capacitor]]
name = "CQ"
model = "cap_mim_m3_1"
w = 46
l = 46
nets = ["a", "qfg"]

[[capacitor]]
name = "CC"
model = "cap_mim_m3_1"
w = 40
l = 40
nets = ["nc", "out"]

[[resistor]]
name = "RC"
model = "res_xhigh_po_0p35"
l = 70
nets = ["a", "nc", "vss"]
