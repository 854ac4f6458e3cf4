ota_ac differential loop gain of the ota in its four integrator configurations
.include ../spice/ota.spice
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
* and are open above 10 Hz. Switch resistance is left out of the networks.

* 1: int1 integrating
vinjp1 b1p a1p dc 0 ac 0
vinjn1 b1n a1n dc 0 ac 0 180
iinjp1 0 a1p dc 0 ac 0
iinjn1 0 a1n dc 0 ac 0 180
xota1 b1p b1n o1p o1n cm1 cm1 vcm vbn vbnc vbpc vbp intph1 intph1b intph2 intph2b vdda 0 ota
xcf1p o1n a1p cap_cmim w=36.45u l=36.45u
xcf1n o1p a1n cap_cmim w=36.45u l=36.45u
xcin1p a1p vcm cap_cmim w=18.2u l=18.2u
xcin1n a1n vcm cap_cmim w=18.2u l=18.2u
xcinx1p a1p vcm cap_cmim w=17.63u l=17.63u
xcinx1n a1n vcm cap_cmim w=17.63u l=17.63u
xcdacx1p a1p vcm cap_cmim w=17.63u l=17.63u
xcdacx1n a1n vcm cap_cmim w=17.63u l=17.63u
xcres1p a1p vcm cap_cmim w=1.95u l=1.95u
xcres1n a1n vcm cap_cmim w=1.95u l=1.95u
xcresx1p a1p vcm cap_cmim w=1.95u l=1.95u
xcresx1n a1n vcm cap_cmim w=1.95u l=1.95u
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
xcf2p o2n a2p cap_cmim w=36.45u l=36.45u
xcf2n o2p a2n cap_cmim w=36.45u l=36.45u
xcx1own2p o2p vcm cap_cmim w=12.85u l=12.85u
xcx1own2n o2n vcm cap_cmim w=12.85u l=12.85u
xcx1cross2p o2p vcm cap_cmim w=12.44u l=12.44u
xcx1cross2n o2n vcm cap_cmim w=12.44u l=12.44u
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
xota3 b3p b3n o3p o3n cm3 cm3 vcm vbn vbnc vbpc vbp intph1 intph1b intph2 intph2b vdda 0 ota
xcf3p o3n a3p cap_cmim w=18.2u l=18.2u
xcf3n o3p a3n cap_cmim w=18.2u l=18.2u
xcx1own3p a3p vcm cap_cmim w=12.85u l=12.85u
xcx1own3n a3n vcm cap_cmim w=12.85u l=12.85u
xcdac3p a3p vcm cap_cmim w=9.07u l=9.07u
xcdac3n a3n vcm cap_cmim w=9.07u l=9.07u
xcx1cross3p a3p vcm cap_cmim w=12.44u l=12.44u
xcx1cross3n a3n vcm cap_cmim w=12.44u l=12.44u
xcdacx3p a3p vcm cap_cmim w=8.78u l=8.78u
xcdacx3n a3n vcm cap_cmim w=8.78u l=8.78u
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
xota4 b4p b4n o4p o4n cm4 cm4 vcm vbn vbnc vbpc vbp holdph1 holdph1b holdph2 holdph2b vdda 0 ota
xcf4p o4n a4p cap_cmim w=18.2u l=18.2u
xcf4n o4p a4n cap_cmim w=18.2u l=18.2u
xcomp4 o4p o4n clk q4 qb4 vdda 0 comparator
xcres4p o4p vcm cap_cmim w=1.95u l=1.95u
xcres4n o4n vcm cap_cmim w=1.95u l=1.95u
xcresx4p o4p vcm cap_cmim w=1.95u l=1.95u
xcresx4n o4n vcm cap_cmim w=1.95u l=1.95u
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
