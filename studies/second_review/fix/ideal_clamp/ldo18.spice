* Copy of views/ldo18.spice (laddroopsizer.netlist) with an ideal clamp on GATE, edited for this study, not generated
.param clamp_vsg=0.617
.subckt ldo18 VIN VOUT VSENSE VREF IBIAS VSS
Xpass VIN GATE VOUT ldo18_pass
Xota VIN VSS VFB VREF GATE IBIAS ldo18_ota
Xdivider VSENSE VFB VSS ldo18_divider
Xdecap VOUT GATE VSS ldo18_decap

* GATE CLAMP
* Behavioural, so that it shows the best that any clamp can do. GATE is held
* below VIN - clamp_vsg, which is set to the no-load source-gate voltage.
Vclamp VIN CREF {clamp_vsg}
Bclamp GATE VSS i=1e-2*pow(max(v(GATE)-v(CREF), 0), 2)
.ends ldo18
