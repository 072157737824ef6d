LDO second review case 1, load returning after a release to 0 A
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
{passives}
.temp {temp}
.include views/ldo18_pass.spice
.include views/ldo18_ota.spice
.include views/ldo18_divider.spice
.include views/ldo18_decap.spice
.include views/ldo18.spice

* BIAS
* 10 uA into the 2:1 mirror gives the 20 uA tail of the case.
.param vdd={vdd} ibias=10u
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias {ibias}
Xdut vin vout vout vref ibias 0 ldo18

* LOAD
* The run starts at 0 A, because an operating point with a 5 mA current load
* can land with VOUT below ground, and ramps to 5 mA before the release at 12 us. The load returns after the
* delay. With iload and irelease equal the run is a plain step up from there.
.param iload=5m irelease=0 delay=100n
Iload vout 0 pwl(0 0 1u 0 2u {iload} 12u {iload} 12.005u {irelease} {12u+delay} {irelease} {12.005u+delay} 5m)
.nodeset v(vout)=1.8

.control
* Vectors made before the first analysis stay visible in every later plot.
let index = 1
let return = 0
let stop = 0

* STEPS FROM REST AT 0 A AND AT 0.5 MA
set labels = ( from_rest from_0p5ma )
set levels = ( 0 0.5m )
while index <= 2
    set i = "$&index"
    alterparam iload = $levels[$i]
    alterparam irelease = $levels[$i]
    alterparam delay = 100n
    reset
    tran 1n 24u 0 5n
    meas tran vout_rest find v(vout) at=11.99u
    meas tran vout_min min v(vout) from=12u to=24u
    let droop_mv = (vout_rest - vout_min) * 1e3
    echo "droop_mv_$labels[$i] = $&droop_mv"
    let index = index + 1
end

* RETURNS AFTER A RELEASE
alterparam iload = 5m
alterparam irelease = 0
foreach delay 100ns 300ns 1us 2us 3us 10us
    alterparam delay=$delay
    reset
    let return = 12u + $delay
    let stop = return + 12u
    tran 1n $&stop 0 5n
    meas tran vout_before find v(vout) at=11.99u
    meas tran vout_min min v(vout) from=$&return to=$&stop
    let droop_mv = (vout_before - vout_min) * 1e3
    echo "droop_mv_$delay = $&droop_mv"
end
meas tran release_peak_v max v(vout) from=12u to=22u
echo "release_peak_v = $&release_peak_v"
echo "vout_at_5ma_v = $&vout_before"
.endc
.end
