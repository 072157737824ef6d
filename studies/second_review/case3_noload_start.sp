LDO second review case 3, start-up at no load and at 360 Ohm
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

* BIAS
* 6 uA into the 2:1 mirror gives the 12 uA tail of the case.
.param ibias=6u
Vref vref 0 1.2
Ibias vin ibias {ibias}
Xdut vin vout vout vref ibias 0 ldo18

* LOAD
.param rload=360
Rload vout 0 {rload}

.control
let ramp_end = {vdd} * 20u
let stop = ramp_end + 60u
set labels = ( load_360ohm no_load )
set loads = ( 360 1e12 )

let index = 1
while index <= 2
    set i = "$&index"
    alterparam rload = $loads[$i]
    reset
    tran 10n $&stop 0 50n
    meas tran peak max v(vout)
    echo "peak_v_$labels[$i] = $&peak"

    * settling from the end of the ramp, 0 when VOUT never leaves 1.746 to 1.854 V after it
    let outside = (v(vout) gt 1.854) or (v(vout) lt 1.746)
    let last_outside = vecmax(outside * time)
    let settle_us = (last_outside - ramp_end) * 1e6
    if settle_us < 0
        let settle_us = 0
    end
    echo "settle_us_$labels[$i] = $&settle_us"
    let index = index + 1
end
.endc
.end
