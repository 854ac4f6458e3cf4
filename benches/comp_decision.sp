comparator decision time, sign, kickback and supply current
.include ../spice/comparator.spice

* dac select inputs
.subckt nand2_load a vdda vssa
xm1 y a mid vssa sg13_hv_nmos w=2u l=0.45u
xm2 mid vdda vssa vssa sg13_hv_nmos w=2u l=0.45u
xm3 y a vdda vdda sg13_hv_pmos w=2u l=0.45u
xm4 y vdda vdda vdda sg13_hv_pmos w=2u l=0.45u
xw1 y vssa cparasitic c=2f
.ends nand2_load

* four nand2 inputs, the 20 fF pin and 30 fF of wire
.subckt decision_load a vdda vssa
x1 a vdda vssa nand2_load
x2 a vdda vssa nand2_load
x3 a vdda vssa nand2_load
x4 a vdda vssa nand2_load
xpin a vssa cap_cmim w=3.65u l=3.65u
xwire a vssa cparasitic c=30f
.ends decision_load

* supplies
* both ramp up from zero, so the operating point is trivial, and the dac select gates
* have their own supply to keep their current out of the comparator figure
vdd vdda 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vdd})
vss vssa 0 0

* strobe
* 1 ns edges, 97 ns high in each 200 ns clock
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 96n 200n)

* inputs at 1.5 V common mode
* the first strobe sees -0.5 V and starts the latch with q low, and the strobes after it
* see +1 mV, -1 mV, +10 uV, -10 uV, +0.5 V and -0.5 V, so q toggles at every strobe
vinp sinp 0 pwl(0 1.25 150n 1.25 151n 1.5005 350n 1.5005 351n 1.4995 550n 1.4995 551n 1.500005
+ 750n 1.500005 751n 1.499995 950n 1.499995 951n 1.75 1150n 1.75 1151n 1.25)
vinn sinn 0 pwl(0 1.75 150n 1.75 151n 1.4995 350n 1.4995 351n 1.5005 550n 1.5005 551n 1.499995
+ 750n 1.499995 751n 1.500005 950n 1.500005 951n 1.25 1150n 1.25 1151n 1.75)

* holding ota
* 10 kOhm and 0.5 pF stand in for the ota output, so the kickback shows on inp and inn
rinp sinp inp 10k
rinn sinn inn 10k
xcinp inp vssa cap_cmim w=18.26u l=18.26u
xcinn inn vssa cap_cmim w=18.26u l=18.26u

xdut inp inn clk q qb vdda vssa comparator
xloadq q vddl vssa decision_load
xloadqb qb vddl vssa decision_load

.save v(clk) v(q) v(qb) v(inp) v(inn) i(vdd)
.control
tran 0.1n 1450n
set wr_singlescale
set wr_vecnames
wrdata comp_decision.txt v(clk) v(q) v(qb) v(inp) v(inn) i(vdd)
.endc
.end
