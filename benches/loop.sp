LDO loop gain by Middlebrook's double injection
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vsense vref ibias 0 ldo18
Iload vout 0 {iload}

* PROBE
* The loop is broken between VOUT and VSENSE, the divider's top, which is a pin of the block.
Vprobe vsense vout dc 0 ac 0
Iprobe 0 vout dc 0 ac 0

.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

* VOLTAGE INJECTION
alter vprobe acmag=1
ac dec 40 1 1g
let voltage_gain = -v(vout) / v(vsense)

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let divider_current = -i(vprobe)
let current_gain = (1 - divider_current) / divider_current

* LOOP GAIN
* Both gains are positive at low frequency for negative feedback, and they combine as
* (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side of the probe.
let loop_gain = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
set wr_vecnames
set wr_singlescale
wrdata loop_gain.txt loop_gain
.endc
.end
