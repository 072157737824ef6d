LDO start-up from a VIN ramp
.param rload=360 bias=1 bias_late=0
.param ramp_end={vdd*20u}
.param bias_time={bias_late > 0 ? ramp_end + bias_late : 1u}
.param bias_early={bias_late > 0 ? 0 : 1}
.csparam ramp_end={ramp_end}
.csparam bias_time={bias_time}

* SUPPLY RAMP AND BIAS
* VREF and IBIAS are present from the start, or arrive with a 1 us edge bias_late after the ramp ends.
* bias=0 leaves both off for the whole run.
Vin vin 0 pwl(0 0 {ramp_end} {vdd})
Vref vref 0 pwl(0 {1.2*bias*bias_early} {bias_time} {1.2*bias*bias_early} {bias_time+1u} {1.2*bias})
Ibias vin ibias pwl(0 {1u*bias*bias_early} {bias_time} {1u*bias*bias_early} {bias_time+1u} {1u*bias})
Xdut vin vout vout vref ibias 0 ldo18
Rload vout 0 {rload}

.control
* settling counts from the end of the ramp, or from a later bias
let start = ramp_end
if bias_time > ramp_end
  let start = bias_time
end
let stop = start + 60u
tran 1n $&stop 0 100n
meas tran vout_peak max v(vout)

* SETTLING
* The first point after VOUT last leaves the window, so the figure never reads early.
let outside = (v(vout) gt 1.854) or (v(vout) lt 1.746)
let last_outside = vecmax(outside * time)
let t_settle_us = 0
if last_outside ge start
  let t_settle_us = (vecmin(time + (time le last_outside)) - start) * 1e6
end
if outside[length(time) - 1]
  echo "startup: VOUT ends the run outside 1.746 to 1.854 V, so the whole 60 us is printed"
  let t_settle_us = (stop - start) * 1e6
end
echo "t_settle_us = $&t_settle_us"
.endc
.end
