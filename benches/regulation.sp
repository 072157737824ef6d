LDO regulation at 0 A and 5 mA
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vout vref ibias 0 ldo18

* LOAD
* The load is ramped in a slow transient and each point is read after it has settled.
* A DC sweep voided runs under mismatch in the res_xhigh_po model and landed on dead states.
Iload vout 0 pwl(0 0 50u 0 150u 5m 250u 5m)

.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
tran 0.1u 250u 0 0.5u
meas tran start find v(vout) at=0
meas tran low_0a min v(vout) from=40u to=50u
meas tran high_0a max v(vout) from=40u to=50u
meas tran low_5ma min v(vout) from=240u to=250u
meas tran high_5ma max v(vout) from=240u to=250u
let vout_min = min(low_0a, low_5ma)
let vout_max = max(high_0a, high_5ma)
let vout_op = start
echo "vout_op = $&vout_op"
echo "vout_0a = $&high_0a"
echo "vout_5ma = $&low_5ma"
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
