LDO output noise at 5 mA
Vin vin 0 dc {vdd} ac 0
Vref vref 0 1.2
Ibias vin ibias 1u
Xdut vin vout vout vref ibias 0 ldo18
Iload vout 0 5m

.nodeset v(vout)=1.8 v(xdut.gate)={vdd-1.2} v(xdut.vfb)=1.2

.control
op
let vout_op = v(vout)
echo "vout_op = $&vout_op"

* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and MEN of the bias pull-up is
* fully on. Powers are kept squared and a negative total prints no figure, so the row fails instead
* of reading low. Each generator's power stays in plot noise2.
set sqrnoise
noise v(vout) vin dec 40 10 100k 1
setplot noise2
if onoise_total < 0
  echo "noise: the integrated output noise power is negative"
else
  let vn_uvrms = sqrt(onoise_total) * 1e6
  echo "vn_uvrms = $&vn_uvrms"
end
.endc
.end
