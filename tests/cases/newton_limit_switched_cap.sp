newton_limit check: a switched-capacitor low-pass whose output floats between transfers
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vin in 0 1.2
vp1 p1 0 pulse(0 3 1n 1n 1n 18n 40n)
vp2 p2 0 pulse(0 3 21n 1n 1n 18n 40n)
xs1 in p1 a 0 sg13_hv_nmos w=1u l=0.45u
xs2 a p2 out 0 sg13_hv_nmos w=1u l=0.45u
ca a 0 100f
cout out 0 1p
.control
tran 0.1n 2u
wrdata out.txt v(out) v(a)
.endc
.end
