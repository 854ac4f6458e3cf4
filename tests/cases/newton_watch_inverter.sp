newton_watch check: one inverter on the kit's psp devices
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vdd vdd 0 3
vin in 0 pulse(0 3 1n 100p 100p 2n 4n)
xn out in 0 0 sg13_hv_nmos w=1u l=0.45u
xp out in vdd vdd sg13_hv_pmos w=2u l=0.45u
cl out 0 10f
.control
pre_osdi PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
tran 10p 5n
.endc
.end
