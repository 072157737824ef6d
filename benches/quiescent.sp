LDO quiescent current
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vout vref ibias 0 ldo18

.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
op

* IBIAS is drawn from VIN, so the supply current holds it
let iq_ua = -i(vin) * 1e6
echo "iq_ua = $&iq_ua"
let vout_op = v(vout)
echo "vout_op = $&vout_op"
.endc
.end
