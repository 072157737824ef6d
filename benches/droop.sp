LDO load step droop, release peak and return after a release
* At the default reltol of 1e-3 VOUT leaves the operating point by up to 2 mV in the first 60 ns.
.options reltol=1e-4
.param delay=10u
.csparam delay={delay}

* SUPPLIES
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vout vref ibias 0 ldo18

* LOAD
* 0.5 to 5 mA at 1 us, 5 mA to 0 A at 21 us once VOUT has settled, and 5 mA again after the delay
Iload vout 0 pwl(0 0.5m 1u 0.5m 1.005u 5m 21u 5m 21.005u 0 {21.005u+delay} 0 {21.01u+delay} 5m)

* An ideal current load also has a solution with VOUT below ground and the gate at VIN.
.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
* vectors made before the first analysis stay visible after it
let return = 21.005u + delay
let stop = return + 5u

op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

tran 1n $&stop 0 50n
meas tran settled find v(vout) at=1u
meas tran lowest min v(vout) from=1u to=21u
meas tran loaded find v(vout) at=21u
meas tran highest max v(vout) from=21u to=$&stop
meas tran lowest_return min v(vout) from=$&return to=$&stop

let droop_mv = (settled - lowest) * 1e3
let vout_peak = highest
let return_mv = (loaded - lowest_return) * 1e3
echo "droop_mv = $&droop_mv"
echo "vout_peak = $&vout_peak"
echo "return_mv = $&return_mv"
.endc
.end
