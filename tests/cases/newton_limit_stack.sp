newton_limit check: a three-high nmos stack discharging a precharged node
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vdd vdd 0 3
vpre pre 0 pulse(3 0 0.2n 10p 10p 0.2n 4n)
vg1 g1 0 pulse(0 3 1n 10p 10p 2n 4n)
vg2 g2 0 pulse(0 3 1.5n 10p 10p 2n 4n)
vg3 g3 0 pulse(0 3 0.5n 10p 10p 2n 4n)
xpre top pre vdd vdd sg13_hv_pmos w=4u l=0.45u
xn1 top g1 mid1 0 sg13_hv_nmos w=10u l=0.45u
xn2 mid1 g2 mid2 0 sg13_hv_nmos w=10u l=0.45u
xn3 mid2 g3 0 0 sg13_hv_nmos w=10u l=0.45u
ctop top 0 1p
.control
tran 50p 5n
wrdata out.txt v(top) v(mid1) v(mid2)
.endc
.end
