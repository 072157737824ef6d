Bin probe, one MOSFET instance at a DC operating point
.param vd=1.0 vg=1.8 vs=0

* the probe cell holds the instance under test, with its body on the source
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 {vs}
Xprobe d g s probe

.control
op
let id = abs(i(vd))
echo "id = $&id"
.endc
.end
