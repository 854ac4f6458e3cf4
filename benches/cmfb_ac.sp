cmfb_ac common-mode loop gain of the ota in its four integrator configurations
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

* Each configuration breaks the common-mode loop between cmsense (a) and cmgate (b)
* for double injection, with the differential loop closed. The 1e15 H inductors
* and the servo sources are bench-only. They give the capacitive nodes their dc
* operating point (unity dc feedback, cmgate where the switched-capacitor steady
* state puts the outputs at vcm) and are open above 10 Hz. Switch resistance is
* left out of the networks.

* 1: int1 integrating
vinj1 g1 s1 dc 0 ac 0
iinj1 0 s1 dc 0 ac 0
xota1 i1p i1n o1p o1n s1 g1 vcm vbn vbnc vbpc vbp intph1 intph1b intph2 intph2b vdda 0 ota
xcf1p o1n i1p cap_cmim w=36.45u l=36.45u
xcf1n o1p i1n cap_cmim w=36.45u l=36.45u
xcin1p i1p vcm cap_cmim w=18.2u l=18.2u
xcin1n i1n vcm cap_cmim w=18.2u l=18.2u
xcinx1p i1p vcm cap_cmim w=17.63u l=17.63u
xcinx1n i1n vcm cap_cmim w=17.63u l=17.63u
xcdacx1p i1p vcm cap_cmim w=17.63u l=17.63u
xcdacx1n i1n vcm cap_cmim w=17.63u l=17.63u
xcres1p i1p vcm cap_cmim w=1.95u l=1.95u
xcres1n i1n vcm cap_cmim w=1.95u l=1.95u
xcresx1p i1p vcm cap_cmim w=1.95u l=1.95u
xcresx1n i1n vcm cap_cmim w=1.95u l=1.95u
xwi1p i1p 0 cparasitic c=10f
xwi1n i1n 0 cparasitic c=10f
xwo1p o1p 0 cparasitic c=10f
xwo1n o1n 0 cparasitic c=10f
ldc1p o1n i1p 1e15
ldc1n o1p i1n 1e15
bservo1 servo1 0 v = v(vbn) + 0.5*tanh(200*((v(o1p)+v(o1n))/2 - v(vcm)))
lservo1 servo1 g1 1e15

* 2: int1 holding, driving the own and the cross x1 capacitors of the second stage
vinj2 g2 s2 dc 0 ac 0
iinj2 0 s2 dc 0 ac 0
xota2 i2p i2n o2p o2n s2 g2 vcm vbn vbnc vbpc vbp holdph1 holdph1b holdph2 holdph2b vdda 0 ota
xcf2p o2n i2p cap_cmim w=36.45u l=36.45u
xcf2n o2p i2n cap_cmim w=36.45u l=36.45u
xcx1own2p o2p vcm cap_cmim w=12.85u l=12.85u
xcx1own2n o2n vcm cap_cmim w=12.85u l=12.85u
xcx1cross2p o2p vcm cap_cmim w=12.44u l=12.44u
xcx1cross2n o2n vcm cap_cmim w=12.44u l=12.44u
xwi2p i2p 0 cparasitic c=10f
xwi2n i2n 0 cparasitic c=10f
xwo2p o2p 0 cparasitic c=10f
xwo2n o2n 0 cparasitic c=10f
ldc2p o2n i2p 1e15
ldc2n o2p i2n 1e15
bservo2 servo2 0 v = v(vbn) + 0.5*tanh(200*((v(o2p)+v(o2n))/2 - v(vcm)))
lservo2 servo2 g2 1e15

* 3: int2 integrating, comparator as load
vinj3 g3 s3 dc 0 ac 0
iinj3 0 s3 dc 0 ac 0
xota3 i3p i3n o3p o3n s3 g3 vcm vbn vbnc vbpc vbp intph1 intph1b intph2 intph2b vdda 0 ota
xcf3p o3n i3p cap_cmim w=18.2u l=18.2u
xcf3n o3p i3n cap_cmim w=18.2u l=18.2u
xcx1own3p i3p vcm cap_cmim w=12.85u l=12.85u
xcx1own3n i3n vcm cap_cmim w=12.85u l=12.85u
xcdac3p i3p vcm cap_cmim w=9.07u l=9.07u
xcdac3n i3n vcm cap_cmim w=9.07u l=9.07u
xcx1cross3p i3p vcm cap_cmim w=12.44u l=12.44u
xcx1cross3n i3n vcm cap_cmim w=12.44u l=12.44u
xcdacx3p i3p vcm cap_cmim w=8.78u l=8.78u
xcdacx3n i3n vcm cap_cmim w=8.78u l=8.78u
xcomp3 o3p o3n clk q3 qb3 vdda 0 comparator
xwi3p i3p 0 cparasitic c=10f
xwi3n i3n 0 cparasitic c=10f
xwo3p o3p 0 cparasitic c=10f
xwo3n o3n 0 cparasitic c=10f
ldc3p o3n i3p 1e15
ldc3n o3p i3n 1e15
bservo3 servo3 0 v = v(vbn) + 0.5*tanh(200*((v(o3p)+v(o3n))/2 - v(vcm)))
lservo3 servo3 g3 1e15

* 4: int2 holding, comparator and the two resonator capacitors of int1 as load
vinj4 g4 s4 dc 0 ac 0
iinj4 0 s4 dc 0 ac 0
xota4 i4p i4n o4p o4n s4 g4 vcm vbn vbnc vbpc vbp holdph1 holdph1b holdph2 holdph2b vdda 0 ota
xcf4p o4n i4p cap_cmim w=18.2u l=18.2u
xcf4n o4p i4n cap_cmim w=18.2u l=18.2u
xcomp4 o4p o4n clk q4 qb4 vdda 0 comparator
xcres4p o4p vcm cap_cmim w=1.95u l=1.95u
xcres4n o4n vcm cap_cmim w=1.95u l=1.95u
xcresx4p o4p vcm cap_cmim w=1.95u l=1.95u
xcresx4n o4n vcm cap_cmim w=1.95u l=1.95u
xwi4p i4p 0 cparasitic c=10f
xwi4n i4n 0 cparasitic c=10f
xwo4p o4p 0 cparasitic c=10f
xwo4n o4n 0 cparasitic c=10f
ldc4p o4n i4p 1e15
ldc4n o4p i4n 1e15
bservo4 servo4 0 v = v(vbn) + 0.5*tanh(200*((v(o4p)+v(o4n))/2 - v(vcm)))
lservo4 servo4 g4 1e15

* starting guess, the four servo loops do not converge from zero
.nodeset v(o1p)=1.5 v(o1n)=1.5 v(i1p)=1.5 v(i1n)=1.5 v(g1)=1
.nodeset v(o2p)=1.5 v(o2n)=1.5 v(i2p)=1.5 v(i2n)=1.5 v(g2)=1
.nodeset v(o3p)=1.5 v(o3n)=1.5 v(i3p)=1.5 v(i3n)=1.5 v(g3)=1
.nodeset v(o4p)=1.5 v(o4n)=1.5 v(i4p)=1.5 v(i4n)=1.5 v(g4)=1

.save v(s1) v(g1) i(vinj1)
.save v(s2) v(g2) i(vinj2)
.save v(s3) v(g3) i(vinj3)
.save v(s4) v(g4) i(vinj4)

.control
set wr_singlescale
set wr_vecnames
set names = ( int1_integrate int1_hold int2_integrate int2_hold )

* per configuration: voltage injection, then current injection
foreach k 1 2 3 4
  alter @vinj{$k}[acmag] = 1
  ac dec 40 10 10g
  let va = v(s{$k})
  let vb = v(g{$k})
  wrdata cmfb_{$names[$k]}_v.txt va vb
  alter @vinj{$k}[acmag] = 0

  alter @iinj{$k}[acmag] = 1
  ac dec 40 10 10g
  let ib = -i(vinj{$k})
  let ia = 1 - ib
  wrdata cmfb_{$names[$k]}_i.txt ia ib
  alter @iinj{$k}[acmag] = 0
end
.endc
.end
