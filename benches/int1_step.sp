int1_step: first integrator settling after a 0.5 V input step, loaded by both second stages

.include ../spice/tgate.spice
.include ../spice/dacsel.spice
.include ../spice/ota.spice
.include ../spice/ota2.spice
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/int1_pair.spice
.include ../spice/int2.spice

* every supply and reference ramps from 0 V over 1 us, so the run starts from a defined state
vsup vdda 0 pwl(0 0 1u {vdd})
vvcm vcm_src 0 pwl(0 0 1u 1.5)
rvcm vcm_src vcm 10
vrefp vrefp_src 0 pwl(0 0 1u 2.0)
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 pwl(0 0 1u 1.0)
rrefn vrefn_src vrefn 10
iibias 0 ibias pwl(0 0 1u 10u)
xbias ibias vbn vbnc vbpc vbp vdda 0 bias

* input through 1 kohm, 0.5 V differential step in the middle of phase 1 at 2050 ns
vinp inp_src 0 pwl(0 0 1u 1.5 2050n 1.5 2051n 1.75)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0 1u 1.5 2050n 1.5 2051n 1.25)
rinn inn_src inn 1k

* clk through 50 ohm with 1 ns edges, rising at 1 us and every 200 ns after it
* The phase 2 after the step is held for 1 us to the end of the run, because the
* value at the end of a 90 ns phase is itself up to 0.1% short of the settled one.
vclk clk_src 0 pwl(0 0
+ 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0
+ 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0
+ 1400n 0 1401n {vdd} 1500n {vdd} 1501n 0
+ 1600n 0 1601n {vdd} 1700n {vdd} 1701n 0
+ 1800n 0 1801n {vdd} 1900n {vdd} 1901n 0
+ 2000n 0 2001n {vdd} 2100n {vdd} 2101n 0)
rclk clk_src clk 50
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb vdda 0 clkgen

* decisions through 1 kohm, held by the bench
* va = +1 and vb = -1 keep both first stages near zero until the step, at (1 - k) a1 per clock.
* va turns to -1 just after the rising clock edge before the step, so the phase 2 that first sees
* u = +0.5 also integrates va = vb = -1. x1a then moves by (1 + k) a1 1.5 = 0.73 V, the largest
* change that a 0.5 V step makes in the loop.
vda da_src 0 pwl(0 0 1u {vdd} 2005n {vdd} 2006n 0)
vdab dab_src 0 pwl(0 0 2005n 0 2006n {vdd})
vdb db_src 0 0
vdbb dbb_src 0 pwl(0 0 1u {vdd})
rda da_src da 1k
rdab dab_src dab 1k
rdb db_src db 1k
rdbb dbb_src dbb 1k

xint1 inp inn vrefp vrefn vcm x1ap x1an x1bp x1bn x2ap x2an x2bp x2bn da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda 0 int1_pair
xint2a x1ap x1an x1bp x1bn vrefp vrefn vcm x2ap x2an da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda 0 int2
xint2b x1bp x1bn x1ap x1an vrefp vrefn vcm x2bp x2bn db dbb da dab
+ p2 p2b p2e p2eb p1 p1b p1e p1eb vbn vbnc vbpc vbp vdda 0 int2

* wire loads between blocks
xwinp inp 0 cparasitic c=10f
xwinn inn 0 cparasitic c=10f
xwrefp vrefp 0 cparasitic c=10f
xwrefn vrefn 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=10f
xwx1ap x1ap 0 cparasitic c=10f
xwx1an x1an 0 cparasitic c=10f
xwx1bp x1bp 0 cparasitic c=10f
xwx1bn x1bn 0 cparasitic c=10f
xwx2ap x2ap 0 cparasitic c=10f
xwx2an x2an 0 cparasitic c=10f
xwx2bp x2bp 0 cparasitic c=10f
xwx2bn x2bn 0 cparasitic c=10f
xwda da 0 cparasitic c=10f
xwdab dab 0 cparasitic c=10f
xwdb db 0 cparasitic c=10f
xwdbb dbb 0 cparasitic c=10f
xwp1 p1 0 cparasitic c=10f
xwp1b p1b 0 cparasitic c=10f
xwp1e p1e 0 cparasitic c=10f
xwp1eb p1eb 0 cparasitic c=10f
xwp2 p2 0 cparasitic c=10f
xwp2b p2b 0 cparasitic c=10f
xwp2e p2e 0 cparasitic c=10f
xwp2eb p2eb 0 cparasitic c=10f
xwsa sa 0 cparasitic c=10f
xwsb sb 0 cparasitic c=10f
xwclk clk 0 cparasitic c=10f
xwvbn vbn 0 cparasitic c=40f
xwvbnc vbnc 0 cparasitic c=40f
xwvbpc vbpc 0 cparasitic c=40f
xwvbp vbp 0 cparasitic c=40f

.save v(inp_src) v(inn_src) v(p2) v(p2e) v(x1ap) v(x1an)

* klu, and a 1 ns step cap in place of the 0.2 ns that the print step sets, cut the run
* at ss_cold from 28 to 3 minutes and moved settle_ns by 0.3 ns at tt and ss_cold
.option klu

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3.11u 0 1n
wrdata int1_step.txt v(inp_src) v(inn_src) v(p2) v(p2e) v(x1ap) v(x1an)
.endc

.end
