LDO supply rejection at 5 mA
Vin vin 0 dc {vdd} ac 1
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vout vref ibias 0 ldo18
Iload vout 0 5m

.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

ac dec 40 1 100meg
let rejection_db = -db(v(vout))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_10meg_db find rejection_db at=10meg
.endc
.end
