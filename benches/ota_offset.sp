ota_offset input-referred differential offset of both ota cells in unity-gain feedback
.include ../spice/ota.spice
.include ../spice/ota2.spice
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
* differential input that nulls the ota's own differential output. The servo sources
* are bench-only and stand for the switched-capacitor common-mode feedback, which
* holds no dc level of its own.

* first stage
xota inp inn outp outn cm cm vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda 0 ota
vfbp outn inp 0
vfbn outp inn 0
bservo cm 0 v = v(vbn) + 0.5*tanh(200*((v(outp)+v(outn))/2 - v(vcm)))

* second stage
xota2 inp2 inn2 outp2 outn2 cm2 cm2 vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda 0 ota2
vfbp2 outn2 inp2 0
vfbn2 outp2 inn2 0
bservo2 cm2 0 v = v(vbn) + 0.5*tanh(200*((v(outp2)+v(outn2))/2 - v(vcm)))

.nodeset v(outp)=1.5 v(outn)=1.5 v(cm)=1
.nodeset v(outp2)=1.5 v(outn2)=1.5 v(cm2)=1

.control
op
let offset_mv = 1000*(v(inp) - v(inn))
let output_cm_v = (v(outp) + v(outn))/2
let offset2_mv = 1000*(v(inp2) - v(inn2))
let output2_cm_v = (v(outp2) + v(outn2))/2
print offset_mv output_cm_v offset2_mv output2_cm_v
.endc
.end
