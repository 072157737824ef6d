# The high corner of the ranges that the optimiser searches, for the drawer's tests and sign-off

[pass_device]
kind = "pfet_g5v0d10v5"
w = 1000
l = 0.5
nf = 20
mult = 8

[ota.input_pair]
kind = "nfet_g5v0d10v5"
w = 320
l = 2
nf = 16

[ota.mirror]
kind = "pfet_g5v0d10v5"
w = 80
l = 2
nf = 8

[ota.tail]
kind = "nfet_g5v0d10v5"
w = 80
l = 2
nf = 8

[ota.bias]
kind = "nfet_g5v0d10v5"
w = 2.5
l = 2
nf = 1

# BIAS PULL-UP
[ota.pullup]
stack = 4

[ota.pullup.sense]
kind = "nfet_g5v0d10v5"
w = 5
l = 2
nf = 1

[ota.pullup.load]
kind = "pfet_g5v0d10v5"
w = 0.42
l = 20
nf = 1

[ota.pullup.inverter_p]
kind = "pfet_g5v0d10v5"
w = 1
l = 1
nf = 1

[ota.pullup.inverter_n]
kind = "nfet_g5v0d10v5"
w = 1
l = 1
nf = 1

[ota.pullup.switch]
kind = "pfet_g5v0d10v5"
w = 2
l = 0.5
nf = 1

# DIVIDER
[divider.upper]
kind = "res_xhigh_po"
w = 1.41
l = 9
units = 4

[divider.lower]
kind = "res_xhigh_po"
w = 1.41
l = 9
units = 8

# MIM ARRAY
[cc]
w = 30
l = 30
units = 40

[c_vrm]
w = 30
l = 30
units = 120

[cff]
w = 30
l = 30
units = 10
