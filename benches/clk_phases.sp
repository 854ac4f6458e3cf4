clock phases, non-overlap gap, sampling skew and supply current
.include ../spice/comparator.spice
.include ../spice/clkgen.spice

* transmission gate gates and wire on each phase
.subckt phase_load a vssa
xgates a vssa cap_cmim w=20u l=20u
xwire a vssa cparasitic c=10f
.ends phase_load

* supplies
* both ramp up from zero, so the operating point is trivial and the non-overlap loop
* takes its state from clk, and the comparators have their own supply to keep their
* current out of the clock generator figure
vdd vdda 0 pwl(0 0 10n {vdd})
vddc vddc 0 pwl(0 0 10n {vdd})
vss vssa 0 0

* clk pin
* 5 MHz, 1 ns edges and exactly 50% duty cycle at the 50% points, through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rclk clk_source clk 50

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb vdda vssa clkgen

xloadp1 p1 vssa phase_load
xloadp1b p1b vssa phase_load
xloadp1e p1e vssa phase_load
xloadp1eb p1eb vssa phase_load
xloadp2 p2 vssa phase_load
xloadp2b p2b vssa phase_load
xloadp2e p2e vssa phase_load
xloadp2eb p2eb vssa phase_load

* strobe loads
vinp inp 0 1.5005
vinn inn 0 1.4995
xcompa inp inn sa qa qab vddc vssa comparator
xcompb inp inn sb qb qbb vddc vssa comparator
xwirea sa vssa cparasitic c=10f
xwireb sb vssa cparasitic c=10f

.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(sa) v(sb) i(vdd)
.control
tran 0.1n 1020n
set wr_singlescale
set wr_vecnames
wrdata clk_phases.txt v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(sa) v(sb) i(vdd)
.endc
.end
