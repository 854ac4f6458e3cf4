ota_ac differential loop gain of the ota in its four integrator configurations
.include ../spice/tgate.spice
.include ../spice/ota.spice
.include ../spice/ota2.spice
.include ../spice/bias.spice
.include ../spice/comparator.spice

* supplies, bias and references
vdd vdda 0 {vdd}
ibias vdda ibias dc 10u
vcmsource vcmsource 0 1.5
rcm vcmsource vcm 10
xbias ibias vbn vbnc vbpc vbp vdda 0 bias

* bias wiring, 10 fF for each of the four otas
xwvbn vbn 0 cparasitic c=40f
xwvbnc vbnc 0 cparasitic c=40f
xwvbpc vbpc 0 cparasitic c=40f
xwvbp vbp 0 cparasitic c=40f

* phases, held static
vintph1 intph1 0 0
vintph1b intph1b 0 {vdd}
vintph2 intph2 0 {vdd}
vintph2b intph2b 0 0
vholdph1 holdph1 0 {vdd}
vholdph1b holdph1b 0 0
vholdph2 holdph2 0 0
vholdph2b holdph2b 0 {vdd}

* comparator held in reset
vclk clk 0 0

* Each configuration breaks both inputs between the feedback network (a) and the
* ota gate (b) for double injection. The 1e15 H inductors and the servo sources
* are bench-only. They give the capacitive nodes their dc operating point (unity
* dc feedback, outputs at vcm as the switched-capacitor steady state sets them)
* and are open above 10 Hz. Every switch of the networks is the integrators' own
* transmission gate, held on with its gates at the rails. Input plates return to vcm,
* which stands for the references and the other stages' outputs, and the cross input
* does so through the 1 kohm source as well.

* 1: int1 integrating
vinjp1 b1p a1p dc 0 ac 0
vinjn1 b1n a1n dc 0 ac 0 180
iinjp1 0 a1p dc 0 ac 0
iinjn1 0 a1n dc 0 ac 0 180
xota1 b1p b1n o1p o1n cm1 cm1 vcm vbn vbnc vbpc vbp intph1 intph1b intph2 intph2b vdda 0 ota
xcf1p o1n a1p cap_cmim w=51.57u l=51.57u
xcf1n o1p a1n cap_cmim w=51.57u l=51.57u
* switched input network
xssum1p a1p top1p vdda 0 vdda 0 tgate wn=8u wp=16u
xcin1p top1p sample1p cap_cmim w=25.76u l=25.76u
xsref1p sample1p vcm vdda 0 vdda 0 tgate wn=4u wp=8u
xcinx1p top1p crossin1p cap_cmim w=24.94u l=24.94u
xscrossin1p crossin1p in1p vdda 0 vdda 0 tgate wn=4u wp=8u
rin1p in1p vcm 1k
xcdacx1p top1p crossdac1p cap_cmim w=24.94u l=24.94u
xscrossdac1p crossdac1p vcm vdda 0 vdda 0 tgate wn=4u wp=8u
xcres1p top1p res1p cap_cmim w=2.775u l=2.775u
xsres1p res1p vcm vdda 0 vdda 0 tgate wn=0.5u wp=1u
xcresx1p top1p resx1p cap_cmim w=2.685u l=2.685u
xsresx1p resx1p vcm vdda 0 vdda 0 tgate wn=0.5u wp=1u
xssum1n a1n top1n vdda 0 vdda 0 tgate wn=8u wp=16u
xcin1n top1n sample1n cap_cmim w=25.76u l=25.76u
xsref1n sample1n vcm vdda 0 vdda 0 tgate wn=4u wp=8u
xcinx1n top1n crossin1n cap_cmim w=24.94u l=24.94u
xscrossin1n crossin1n in1n vdda 0 vdda 0 tgate wn=4u wp=8u
rin1n in1n vcm 1k
xcdacx1n top1n crossdac1n cap_cmim w=24.94u l=24.94u
xscrossdac1n crossdac1n vcm vdda 0 vdda 0 tgate wn=4u wp=8u
xcres1n top1n res1n cap_cmim w=2.775u l=2.775u
xsres1n res1n vcm vdda 0 vdda 0 tgate wn=0.5u wp=1u
xcresx1n top1n resx1n cap_cmim w=2.685u l=2.685u
xsresx1n resx1n vcm vdda 0 vdda 0 tgate wn=0.5u wp=1u
xwb1p b1p 0 cparasitic c=10f
xwb1n b1n 0 cparasitic c=10f
xwo1p o1p 0 cparasitic c=10f
xwo1n o1n 0 cparasitic c=10f
ldc1p o1n a1p 1e15
ldc1n o1p a1n 1e15
bservo1 servo1 0 v = v(vbn) + 0.5*tanh(200*((v(o1p)+v(o1n))/2 - v(vcm)))
lservo1 servo1 cm1 1e15

* 2: int1 holding, driving the own and the cross x1 capacitors of the second stage
vinjp2 b2p a2p dc 0 ac 0
vinjn2 b2n a2n dc 0 ac 0 180
iinjp2 0 a2p dc 0 ac 0
iinjn2 0 a2n dc 0 ac 0 180
xota2 b2p b2n o2p o2n cm2 cm2 vcm vbn vbnc vbpc vbp holdph1 holdph1b holdph2 holdph2b vdda 0 ota
xcf2p o2n a2p cap_cmim w=51.57u l=51.57u
xcf2n o2p a2n cap_cmim w=51.57u l=51.57u
* switched load
xsx1own2p o2p own2p vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1own2p topown2p own2p cap_cmim w=12.85u l=12.85u
xsresetown2p topown2p vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xsx1cross2p o2p cross2p vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1cross2p topcross2p cross2p cap_cmim w=12.44u l=12.44u
xssumcross2p topcross2p vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xsx1own2n o2n own2n vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1own2n topown2n own2n cap_cmim w=12.85u l=12.85u
xsresetown2n topown2n vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xsx1cross2n o2n cross2n vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1cross2n topcross2n cross2n cap_cmim w=12.44u l=12.44u
xssumcross2n topcross2n vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xwb2p b2p 0 cparasitic c=10f
xwb2n b2n 0 cparasitic c=10f
xwo2p o2p 0 cparasitic c=10f
xwo2n o2n 0 cparasitic c=10f
ldc2p o2n a2p 1e15
ldc2n o2p a2n 1e15
bservo2 servo2 0 v = v(vbn) + 0.5*tanh(200*((v(o2p)+v(o2n))/2 - v(vcm)))
lservo2 servo2 cm2 1e15

* 3: int2 integrating, comparator as load
vinjp3 b3p a3p dc 0 ac 0
vinjn3 b3n a3n dc 0 ac 0 180
iinjp3 0 a3p dc 0 ac 0
iinjn3 0 a3n dc 0 ac 0 180
xota3 b3p b3n o3p o3n cm3 cm3 vcm vbn vbnc vbpc vbp intph1 intph1b intph2 intph2b vdda 0 ota2
xcf3p o3n a3p cap_cmim w=18.2u l=18.2u
xcf3n o3p a3n cap_cmim w=18.2u l=18.2u
* switched input network
xssum3p a3p top3p vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1own3p top3p own3p cap_cmim w=12.85u l=12.85u
xsresetown3p own3p vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcdac3p top3p dac3p cap_cmim w=9.07u l=9.07u
xsdac3p dac3p vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1cross3p top3p cross3p cap_cmim w=12.44u l=12.44u
xsx1cross3p cross3p vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcdacx3p top3p dacx3p cap_cmim w=8.78u l=8.78u
xsdacx3p dacx3p vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xssum3n a3n top3n vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1own3n top3n own3n cap_cmim w=12.85u l=12.85u
xsresetown3n own3n vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcdac3n top3n dac3n cap_cmim w=9.07u l=9.07u
xsdac3n dac3n vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcx1cross3n top3n cross3n cap_cmim w=12.44u l=12.44u
xsx1cross3n cross3n vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcdacx3n top3n dacx3n cap_cmim w=8.78u l=8.78u
xsdacx3n dacx3n vcm vdda 0 vdda 0 tgate wn=2u wp=4u
xcomp3 o3p o3n clk q3 qb3 vdda 0 comparator
xwb3p b3p 0 cparasitic c=10f
xwb3n b3n 0 cparasitic c=10f
xwo3p o3p 0 cparasitic c=10f
xwo3n o3n 0 cparasitic c=10f
ldc3p o3n a3p 1e15
ldc3n o3p a3n 1e15
bservo3 servo3 0 v = v(vbn) + 0.5*tanh(200*((v(o3p)+v(o3n))/2 - v(vcm)))
lservo3 servo3 cm3 1e15

* 4: int2 holding, comparator and the two resonator capacitors of int1 as load
vinjp4 b4p a4p dc 0 ac 0
vinjn4 b4n a4n dc 0 ac 0 180
iinjp4 0 a4p dc 0 ac 0
iinjn4 0 a4n dc 0 ac 0 180
xota4 b4p b4n o4p o4n cm4 cm4 vcm vbn vbnc vbpc vbp holdph1 holdph1b holdph2 holdph2b vdda 0 ota2
xcf4p o4n a4p cap_cmim w=18.2u l=18.2u
xcf4n o4p a4n cap_cmim w=18.2u l=18.2u
xcomp4 o4p o4n clk q4 qb4 vdda 0 comparator
* switched load
xsres4p o4p res4p vdda 0 vdda 0 tgate wn=0.5u wp=1u
xcres4p topres4p res4p cap_cmim w=2.775u l=2.775u
xsresetres4p topres4p vcm vdda 0 vdda 0 tgate wn=4u wp=8u
xsresx4p o4p resx4p vdda 0 vdda 0 tgate wn=0.5u wp=1u
xcresx4p topresx4p resx4p cap_cmim w=2.685u l=2.685u
xssumresx4p topresx4p vcm vdda 0 vdda 0 tgate wn=8u wp=16u
xsres4n o4n res4n vdda 0 vdda 0 tgate wn=0.5u wp=1u
xcres4n topres4n res4n cap_cmim w=2.775u l=2.775u
xsresetres4n topres4n vcm vdda 0 vdda 0 tgate wn=4u wp=8u
xsresx4n o4n resx4n vdda 0 vdda 0 tgate wn=0.5u wp=1u
xcresx4n topresx4n resx4n cap_cmim w=2.685u l=2.685u
xssumresx4n topresx4n vcm vdda 0 vdda 0 tgate wn=8u wp=16u
xwb4p b4p 0 cparasitic c=10f
xwb4n b4n 0 cparasitic c=10f
xwo4p o4p 0 cparasitic c=10f
xwo4n o4n 0 cparasitic c=10f
ldc4p o4n a4p 1e15
ldc4n o4p a4n 1e15
bservo4 servo4 0 v = v(vbn) + 0.5*tanh(200*((v(o4p)+v(o4n))/2 - v(vcm)))
lservo4 servo4 cm4 1e15

* starting guess, the four servo loops do not converge from zero
.nodeset v(o1p)=1.5 v(o1n)=1.5 v(a1p)=1.5 v(a1n)=1.5 v(cm1)=1
.nodeset v(o2p)=1.5 v(o2n)=1.5 v(a2p)=1.5 v(a2n)=1.5 v(cm2)=1
.nodeset v(o3p)=1.5 v(o3n)=1.5 v(a3p)=1.5 v(a3n)=1.5 v(cm3)=1
.nodeset v(o4p)=1.5 v(o4n)=1.5 v(a4p)=1.5 v(a4n)=1.5 v(cm4)=1
* the switch nodes too, or the operating point at ss_cold falls back to a transient one
.nodeset v(top1p)=1.5 v(sample1p)=1.5 v(crossin1p)=1.5 v(in1p)=1.5 v(crossdac1p)=1.5 v(res1p)=1.5 v(resx1p)=1.5
.nodeset v(top1n)=1.5 v(sample1n)=1.5 v(crossin1n)=1.5 v(in1n)=1.5 v(crossdac1n)=1.5 v(res1n)=1.5 v(resx1n)=1.5
.nodeset v(own2p)=1.5 v(topown2p)=1.5 v(cross2p)=1.5 v(topcross2p)=1.5
.nodeset v(own2n)=1.5 v(topown2n)=1.5 v(cross2n)=1.5 v(topcross2n)=1.5
.nodeset v(top3p)=1.5 v(own3p)=1.5 v(dac3p)=1.5 v(cross3p)=1.5 v(dacx3p)=1.5
.nodeset v(top3n)=1.5 v(own3n)=1.5 v(dac3n)=1.5 v(cross3n)=1.5 v(dacx3n)=1.5
.nodeset v(res4p)=1.5 v(topres4p)=1.5 v(resx4p)=1.5 v(topresx4p)=1.5
.nodeset v(res4n)=1.5 v(topres4n)=1.5 v(resx4n)=1.5 v(topresx4n)=1.5

.save v(a1p) v(a1n) v(b1p) v(b1n) v(o1p) v(o1n) i(vinjp1) i(vinjn1)
.save v(a2p) v(a2n) v(b2p) v(b2n) v(o2p) v(o2n) i(vinjp2) i(vinjn2)
.save v(a3p) v(a3n) v(b3p) v(b3n) v(o3p) v(o3n) i(vinjp3) i(vinjn3)
.save v(a4p) v(a4n) v(b4p) v(b4n) v(o4p) v(o4n) i(vinjp4) i(vinjn4)

.control
set wr_singlescale
set wr_vecnames
set names = ( int1_integrate int1_hold int2_integrate int2_hold )

* per configuration: voltage injection, then current injection
foreach k 1 2 3 4
  alter @vinjp{$k}[acmag] = 1
  alter @vinjn{$k}[acmag] = 1
  ac dec 40 10 10g
  let va = v(a{$k}p) - v(a{$k}n)
  let vb = v(b{$k}p) - v(b{$k}n)
  let vo = v(o{$k}p) - v(o{$k}n)
  wrdata ota_{$names[$k]}_v.txt va vb vo
  alter @vinjp{$k}[acmag] = 0
  alter @vinjn{$k}[acmag] = 0

  alter @iinjp{$k}[acmag] = 1
  alter @iinjn{$k}[acmag] = 1
  ac dec 40 10 10g
  let ib = i(vinjn{$k}) - i(vinjp{$k})
  * 1 A into each side, 2 A differential
  let ia = 2 - ib
  wrdata ota_{$names[$k]}_i.txt ia ib
  alter @iinjp{$k}[acmag] = 0
  alter @iinjn{$k}[acmag] = 0
end
.endc
.end
