LDO second review case 2, VIN ramp before the bias current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
{passives}
.temp {temp}
.include views/ldo18_pass.spice
.include views/ldo18_ota.spice
.include views/ldo18_divider.spice
.include views/ldo18_decap.spice
.include views/ldo18.spice

* SUPPLY RAMP
.param vdd={vdd}
Vin vin 0 pwl(0 0 {vdd*20u} {vdd})

* LATE BIAS
* IBIAS, and VREF when vref_early is 0, arrive at bias_time with a 1 us edge.
* 6 uA into the 2:1 mirror gives a 12 uA tail.
.param bias_time=1 vref_early=0 ibias=6u
Vref vref 0 pwl(0 {vref_early} {bias_time} {vref_early} {bias_time+1u} 1.2)
Ibias vin ibias pwl(0 0 {bias_time} 0 {bias_time+1u} {ibias})
Xdut vin vout vout vref ibias 0 ldo18

* LOAD
.param rload=360
Rload vout 0 {rload}

.control
let ramp_end = {vdd} * 20u
let bias_time = ramp_end + 30u
set labels = ( vref_0v_360ohm vref_0v_no_load vref_1v2_360ohm vref_1v2_no_load late_bias_360ohm late_bias_no_load )
set loads = ( 360 1e12 360 1e12 360 1e12 )
set vrefs = ( 0 0 1.2 1.2 0 0 )
set arrivals = ( 1 1 1 1 $&bias_time $&bias_time )

let index = 1
while index <= 6
    set i = "$&index"
    alterparam rload = $loads[$i]
    alterparam vref_early = $vrefs[$i]
    alterparam bias_time = $arrivals[$i]
    reset
    tran 10n 200u 0 50n
    meas tran peak max v(vout)
    meas tran at_ramp_end find v(vout) at=$&ramp_end
    echo "peak_v_$labels[$i] = $&peak"
    echo "end_of_ramp_v_$labels[$i] = $&at_ramp_end"
    let index = index + 1
end

* settling after the late bias, last sample outside 1.746 to 1.854 V
let outside = (v(vout) gt 1.854) or (v(vout) lt 1.746)
let settle_us = (vecmax(outside * time) - bias_time) * 1e6
echo "settle_us_late_bias_no_load = $&settle_us"
.endc
.end
