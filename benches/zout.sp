LDO output impedance
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vout vref ibias 0 ldo18
Iload vout 0 {iload}
Iinject 0 vout dc 0 ac 1

.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

ac dec 40 1 500meg
let z11 = mag(v(vout))
meas ac z11_peak_ohm max z11
.endc
.end
