LDO divider unit and divider current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
{passives}
.temp {temp}
.include views/ldo18_divider.spice

* ONE UNIT, 1 V ACROSS
Vunit unit 0 1
Xunit unit 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1.3

* DIVIDER AT VOUT 1.8 V
Vsense vsense 0 1.8
Xdivider vsense vfb 0 ldo18_divider

.control
op
let unit_kohm = -1 / i(vunit) / 1e3
let divider_kohm = -1.8 / i(vsense) / 1e3
let divider_ua = -i(vsense) * 1e6
print unit_kohm
print divider_kohm
print divider_ua
.endc
.end
