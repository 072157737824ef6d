LDO second review, regulation and quiescent current of a fix
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
{passives}
.temp {temp}
.include views/ldo18_pass.spice
.include views/ldo18_ota.spice
.include views/ldo18_divider.spice
.include views/ldo18_decap.spice
.include views/ldo18.spice

.param vdd={vdd} ibias=1u
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias {ibias}
Xdut vin vout vout vref ibias 0 ldo18
Iload vout 0 0
.nodeset v(vout)=1.8

.control
* IBIAS of 1 uA is the nominal input, 6 and 10 uA give the 12 and 20 uA tails of the cases
set labels = ( ibias_1ua ibias_6ua ibias_10ua )
set currents = ( 1u 6u 10u )

let index = 1
while index <= 3
    set i = "$&index"
    alterparam ibias = $currents[$i]
    reset
    op
    let iq_ua = -i(vin) * 1e6
    echo "iq_ua_$labels[$i] = $&iq_ua"

    * load swept up from 0 A so that each point starts from the last
    dc iload 0 5m 50u
    let vout_min = vecmin(v(vout))
    let vout_max = vecmax(v(vout))
    echo "vout_min_v_$labels[$i] = $&vout_min"
    echo "vout_max_v_$labels[$i] = $&vout_max"
    let index = index + 1
end
.endc
.end
