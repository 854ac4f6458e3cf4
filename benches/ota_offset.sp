ota_offset input-referred differential offset of the ota in unity-gain feedback
.include ../spice/ota.spice
.include ../spice/bias.spice

* supplies, bias and references
vdd vdda 0 {vdd}
ibias vdda ibias dc 10u
vcmsource vcmsource 0 1.5
rcm vcmsource vcm 10
xbias ibias vbn vbnc vbpc vbp vdda 0 bias

* integrating phase, held static
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* Each output feeds back to the input of opposite sign, so the outputs and inputs
* sit at vcm as in the integrator, and inp - inn is the input-referred offset: the
* differential input that nulls the ota's own differential output. The servo source
* is bench-only and stands for the switched-capacitor common-mode feedback, which
* holds no dc level of its own.
xota inp inn outp outn cm cm vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda 0 ota
vfbp outn inp 0
vfbn outp inn 0
bservo cm 0 v = v(vbn) + 0.5*tanh(200*((v(outp)+v(outn))/2 - v(vcm)))

.nodeset v(outp)=1.5 v(outn)=1.5 v(cm)=1

.control
op
let offset_mv = 1000*(v(inp) - v(inn))
let output_cm_v = (v(outp) + v(outn))/2
print offset_mv output_cm_v
.endc
.end
