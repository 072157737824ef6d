# A divider standing on the IBIAS wire, CFF of one unit and no C_VRM, whose decap ends below the divider's wires
name = "ldo18"
floorplan = "packed"
vref = 1.2
ibias = 1e-06

[pass_device]
kind = "pfet_g5v0d10v5"
w = 950
l = 0.5
nf = 19
mult = 6

[ota.input_pair]
kind = "nfet_g5v0d10v5"
w = 87
l = 2
nf = 6
mult = 1

[ota.mirror]
kind = "pfet_g5v0d10v5"
w = 78
l = 2
nf = 6
mult = 1

[ota.tail]
kind = "nfet_g5v0d10v5"
w = 55
l = 2
nf = 8
mult = 1

[ota.bias]
kind = "nfet_g5v0d10v5"
w = 2.5
l = 2
nf = 1
mult = 1

[ota.pullup]
stack = 4

[ota.pullup.sense]
kind = "nfet_g5v0d10v5"
w = 5
l = 2
nf = 1
mult = 1

[ota.pullup.load]
kind = "pfet_g5v0d10v5"
w = 0.42
l = 20
nf = 1
mult = 1

[ota.pullup.inverter_p]
kind = "pfet_g5v0d10v5"
w = 1
l = 1
nf = 1
mult = 1

[ota.pullup.inverter_n]
kind = "nfet_g5v0d10v5"
w = 1
l = 1
nf = 1
mult = 1

[ota.pullup.switch]
kind = "pfet_g5v0d10v5"
w = 2
l = 0.5
nf = 1
mult = 1

[divider.upper]
kind = "res_xhigh_po"
w = 5.73
l = 27.4
units = 3

[divider.lower]
kind = "res_xhigh_po"
w = 5.73
l = 27.4
units = 6

[cc]
w = 30
l = 30
units = 14

[cff]
w = 30
l = 30
units = 1
