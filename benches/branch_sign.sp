branch_sign: sign and size of the charge packet of every integrator branch

.include ../spice/tgate.spice
.include ../spice/dacsel.spice
.include ../spice/ota.spice
.include ../spice/ota2.spice
.include ../spice/bias.spice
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

* phases from bench sources through 100 ohm, with 1 ns edges and the timing of clkgen, because
* the clock generator would more than double the run time of this bench. clock k starts at
* 1 us + k 200 ns, phase 1 rises 8 ns later, and each early phase falls 1 ns before its main phase.
vp1 p1_src 0 pulse(0 {vdd} 1008n 1n 1n 92n 200n)
vp1b p1b_src 0 pulse({vdd} 0 1008n 1n 1n 92n 200n)
vp1e p1e_src 0 pulse(0 {vdd} 1008n 1n 1n 91n 200n)
vp1eb p1eb_src 0 pulse({vdd} 0 1008n 1n 1n 91n 200n)
vp2 p2_src 0 pulse(0 {vdd} 1108n 1n 1n 92n 200n)
vp2b p2b_src 0 pulse({vdd} 0 1108n 1n 1n 92n 200n)
vp2e p2e_src 0 pulse(0 {vdd} 1108n 1n 1n 91n 200n)
vp2eb p2eb_src 0 pulse({vdd} 0 1108n 1n 1n 91n 200n)
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp1e p1e_src p1e 100
rp1eb p1eb_src p1eb 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100
rp2e p2e_src p2e 100
rp2eb p2eb_src p2eb 100

* the decisions alternate every clock (va = +1 in even clocks, vb = -va), so a branch of either
* sign leaves the states bounded. each packet is the change of a state in its test clock less the
* mean change two clocks before and after. a pulse that covers only the sampling edge of path a
* (end of phase 1) or of path b (end of phase 2) reaches only the branches that sample there.

* input through 1 kohm: +0.5 V over the edge of path a in clock 5, -0.5 V over that of b in clock 12
vinp inp_src 0 pwl(0 0 1u 1.5 2050n 1.5 2051n 1.75 2150n 1.75 2151n 1.5
+ 3550n 1.5 3551n 1.25 3650n 1.25 3651n 1.5)
vinn inn_src 0 pwl(0 0 1u 1.5 2050n 1.5 2051n 1.25 2150n 1.25 2151n 1.5
+ 3550n 1.5 3551n 1.75 3650n 1.75 3651n 1.5)
rinp inp_src inp 1k
rinn inn_src inn 1k

* y1 stands in for x1 at the inputs of the second stages, through 1 kohm
* +0.5 V on y1a in clock 5, -0.5 V on y1b in clock 12, each over its own sampling edge
vy1ap y1ap_src 0 pwl(0 0 1u 1.5 2050n 1.5 2051n 1.75 2150n 1.75 2151n 1.5)
vy1an y1an_src 0 pwl(0 0 1u 1.5 2050n 1.5 2051n 1.25 2150n 1.25 2151n 1.5)
vy1bp y1bp_src 0 pwl(0 0 1u 1.5 3550n 1.5 3551n 1.25 3650n 1.25 3651n 1.5)
vy1bn y1bn_src 0 pwl(0 0 1u 1.5 3550n 1.5 3551n 1.75 3650n 1.75 3651n 1.5)
ry1ap y1ap_src y1ap 1k
ry1an y1an_src y1an 1k
ry1bp y1bp_src y1bp 1k
ry1bn y1bn_src y1bn 1k

* y2 stands in for x2 at the resonator inputs of the first stages, through 1 kohm
* +1 V on y2a in clock 6, -1 V on y2b in clock 13
vy2ap y2ap_src 0 pwl(0 0 1u 1.5 2250n 1.5 2251n 2.0 2350n 2.0 2351n 1.5)
vy2an y2an_src 0 pwl(0 0 1u 1.5 2250n 1.5 2251n 1.0 2350n 1.0 2351n 1.5)
vy2bp y2bp_src 0 pwl(0 0 1u 1.5 3750n 1.5 3751n 1.0 3850n 1.0 3851n 1.5)
vy2bn y2bn_src 0 pwl(0 0 1u 1.5 3750n 1.5 3751n 2.0 3850n 2.0 3851n 1.5)
ry2ap y2ap_src y2ap 1k
ry2an y2an_src y2an 1k
ry2bp y2bp_src y2bp 1k
ry2bn y2bn_src y2bn 1k

* decisions through 1 kohm, 5 ns after their clock edge, when the phase that used them has ended
* va is +1 in clock 21 instead of -1, and vb in clock 26. a decision held for a second clock
* leaves out the decision edges of two clocks, which couple a few mV into the drawn pair's
* integrators, so these tests come after every test whose reference clocks they would touch
vda da_src 0 pwl(0 0 1u {vdd} 1205n {vdd} 1206n 0 1405n 0 1406n {vdd} 1605n {vdd} 1606n 0
+ 1805n 0 1806n {vdd} 2005n {vdd} 2006n 0 2205n 0 2206n {vdd} 2405n {vdd} 2406n 0
+ 2605n 0 2606n {vdd} 2805n {vdd} 2806n 0 3005n 0 3006n {vdd} 3205n {vdd} 3206n 0
+ 3405n 0 3406n {vdd} 3605n {vdd} 3606n 0 3805n 0 3806n {vdd} 4005n {vdd} 4006n 0
+ 4205n 0 4206n {vdd} 4405n {vdd} 4406n 0 4605n 0 4606n {vdd} 4805n {vdd} 4806n 0
+ 5005n 0 5006n {vdd} 5605n {vdd} 5606n 0 5805n 0 5806n {vdd} 6005n {vdd} 6006n 0
+ 6205n 0 6206n {vdd} 6405n {vdd} 6406n 0 6605n 0 6606n {vdd} 6805n {vdd} 6806n 0
+ 7005n 0 7006n {vdd})
vdab dab_src 0 pwl(0 0 1u 0 1205n 0 1206n {vdd} 1405n {vdd} 1406n 0 1605n 0 1606n {vdd}
+ 1805n {vdd} 1806n 0 2005n 0 2006n {vdd} 2205n {vdd} 2206n 0 2405n 0 2406n {vdd}
+ 2605n {vdd} 2606n 0 2805n 0 2806n {vdd} 3005n {vdd} 3006n 0 3205n 0 3206n {vdd}
+ 3405n {vdd} 3406n 0 3605n 0 3606n {vdd} 3805n {vdd} 3806n 0 4005n 0 4006n {vdd}
+ 4205n {vdd} 4206n 0 4405n 0 4406n {vdd} 4605n {vdd} 4606n 0 4805n 0 4806n {vdd}
+ 5005n {vdd} 5006n 0 5605n 0 5606n {vdd} 5805n {vdd} 5806n 0 6005n 0 6006n {vdd}
+ 6205n {vdd} 6206n 0 6405n 0 6406n {vdd} 6605n {vdd} 6606n 0 6805n 0 6806n {vdd}
+ 7005n {vdd} 7006n 0)
vdb db_src 0 pwl(0 0 1u 0 1305n 0 1306n {vdd} 1505n {vdd} 1506n 0 1705n 0 1706n {vdd}
+ 1905n {vdd} 1906n 0 2105n 0 2106n {vdd} 2305n {vdd} 2306n 0 2505n 0 2506n {vdd}
+ 2705n {vdd} 2706n 0 2905n 0 2906n {vdd} 3105n {vdd} 3106n 0 3305n 0 3306n {vdd}
+ 3505n {vdd} 3506n 0 3705n 0 3706n {vdd} 3905n {vdd} 3906n 0 4105n 0 4106n {vdd}
+ 4305n {vdd} 4306n 0 4505n 0 4506n {vdd} 4705n {vdd} 4706n 0 4905n 0 4906n {vdd}
+ 5105n {vdd} 5106n 0 5305n 0 5306n {vdd} 5505n {vdd} 5506n 0 5705n 0 5706n {vdd}
+ 5905n {vdd} 5906n 0 6105n 0 6106n {vdd} 6705n {vdd} 6706n 0 6905n 0 6906n {vdd}
+ 7105n {vdd} 7106n 0)
vdbb dbb_src 0 pwl(0 0 1u {vdd} 1305n {vdd} 1306n 0 1505n 0 1506n {vdd} 1705n {vdd} 1706n 0
+ 1905n 0 1906n {vdd} 2105n {vdd} 2106n 0 2305n 0 2306n {vdd} 2505n {vdd} 2506n 0
+ 2705n 0 2706n {vdd} 2905n {vdd} 2906n 0 3105n 0 3106n {vdd} 3305n {vdd} 3306n 0
+ 3505n 0 3506n {vdd} 3705n {vdd} 3706n 0 3905n 0 3906n {vdd} 4105n {vdd} 4106n 0
+ 4305n 0 4306n {vdd} 4505n {vdd} 4506n 0 4705n 0 4706n {vdd} 4905n {vdd} 4906n 0
+ 5105n 0 5106n {vdd} 5305n {vdd} 5306n 0 5505n 0 5506n {vdd} 5705n {vdd} 5706n 0
+ 5905n 0 5906n {vdd} 6105n {vdd} 6106n 0 6705n 0 6706n {vdd} 6905n {vdd} 6906n 0
+ 7105n 0 7106n {vdd})
rda da_src da 1k
rdab dab_src dab 1k
rdb db_src db 1k
rdbb dbb_src dbb 1k

xint1 inp inn vrefp vrefn vcm x1ap x1an x1bp x1bn y2ap y2an y2bp y2bn da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda 0 int1_pair
xint2a y1ap y1an y1bp y1bn vrefp vrefn vcm x2ap x2an da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda 0 int2
xint2b y1bp y1bn y1ap y1an vrefp vrefn vcm x2bp x2bn db dbb da dab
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
xwy1ap y1ap 0 cparasitic c=10f
xwy1an y1an 0 cparasitic c=10f
xwy1bp y1bp 0 cparasitic c=10f
xwy1bn y1bn 0 cparasitic c=10f
xwy2ap y2ap 0 cparasitic c=10f
xwy2an y2an 0 cparasitic c=10f
xwy2bp y2bp 0 cparasitic c=10f
xwy2bn y2bn 0 cparasitic c=10f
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
xwvbn vbn 0 cparasitic c=40f
xwvbnc vbnc 0 cparasitic c=40f
xwvbpc vbpc 0 cparasitic c=40f
xwvbp vbp 0 cparasitic c=40f

.save v(x1ap) v(x1an) v(x1bp) v(x1bn) v(x2ap) v(x2an) v(x2bp) v(x2bn)

* klu, and a 2 ns step cap in place of the print step's 0.5 ns, cut the run by 40% and
* left every coefficient within 1e-5 of its value before
.option klu

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 7.1u 0 2n
linearize v(x1ap) v(x1an) v(x1bp) v(x1bn) v(x2ap) v(x2an) v(x2bp) v(x2bn)
let x1a = v(x1ap) - v(x1an)
let x1b = v(x1bp) - v(x1bn)
let x2a = v(x2ap) - v(x2an)
let x2b = v(x2bp) - v(x2bn)

* change of each state in clock k, from its held values 5 ns before each hold phase ends
* (path a holds in phase 1, path b in phase 2), on the 0.5 ns grid of the linearized run
let d1a = vector(30)
let d1b = vector(30)
let d2a = vector(30)
let d2b = vector(30)
let k = 3
while k < 30
  let holda = floor((1000n + 200n * k + 95n) / 0.5n + 0.5)
  let holdb = holda + 200
  let d1a[k] = x1a[holda + 400] - x1a[holda]
  let d2a[k] = x2a[holda + 400] - x2a[holda]
  let d1b[k] = x1b[holdb] - x1b[holdb - 400]
  let d2b[k] = x2b[holdb] - x2b[holdb - 400]
  let k = k + 1
end

* packet: the change in the test clock less the mean of the changes two clocks before and after
let coef_int1a_own_u = (d1a[5] - (d1a[3] + d1a[7]) / 2) / 0.5
let coef_int1b_cross_u = (d1b[5] - (d1b[3] + d1b[7]) / 2) / 0.5
let coef_int2a_own_x1 = (d2a[5] - (d2a[3] + d2a[7]) / 2) / 0.5
let coef_int2b_cross_x1 = (d2b[5] - (d2b[3] + d2b[7]) / 2) / 0.5
let coef_int1a_own_x2 = (d1a[6] - (d1a[4] + d1a[8]) / 2) / 1
let coef_int1b_cross_x2 = (d1b[6] - (d1b[4] + d1b[8]) / 2) / 1
let coef_int1a_own_v = (d1a[21] - (d1a[19] + d1a[23]) / 2) / 2
let coef_int1b_cross_v = (d1b[21] - (d1b[19] + d1b[23]) / 2) / 2
let coef_int2a_own_v = (d2a[21] - (d2a[19] + d2a[23]) / 2) / 2
let coef_int2b_cross_v = (d2b[21] - (d2b[19] + d2b[23]) / 2) / 2
let coef_int1a_cross_u = (d1a[12] - (d1a[10] + d1a[14]) / 2) / -0.5
let coef_int1b_own_u = (d1b[13] - (d1b[11] + d1b[15]) / 2) / -0.5
let coef_int2a_cross_x1 = (d2a[12] - (d2a[10] + d2a[14]) / 2) / -0.5
let coef_int2b_own_x1 = (d2b[13] - (d2b[11] + d2b[15]) / 2) / -0.5
let coef_int1a_cross_x2 = (d1a[13] - (d1a[11] + d1a[15]) / 2) / -1
let coef_int1b_own_x2 = (d1b[14] - (d1b[12] + d1b[16]) / 2) / -1
let coef_int1a_cross_v = (d1a[26] - (d1a[24] + d1a[28]) / 2) / 2
let coef_int1b_own_v = (d1b[27] - (d1b[25] + d1b[29]) / 2) / 2
let coef_int2a_cross_v = (d2a[26] - (d2a[24] + d2a[28]) / 2) / 2
let coef_int2b_own_v = (d2b[27] - (d2b[25] + d2b[29]) / 2) / 2

set branches = ( int1a_own_u int1a_cross_u int1a_own_v int1a_cross_v int1a_own_x2 int1a_cross_x2
+ int1b_own_u int1b_cross_u int1b_own_v int1b_cross_v int1b_own_x2 int1b_cross_x2
+ int2a_own_x1 int2a_cross_x1 int2a_own_v int2a_cross_v
+ int2b_own_x1 int2b_cross_x1 int2b_own_v int2b_cross_v )
set tranplot = $curplot
set names = ""
foreach branch $branches
  let value = coef_$branch
  echo "coef_$branch = $&value"
  set names = ( $names coef_$branch )
end

* one row of named figures for the post script
setplot new
let row = 0
setscale row
foreach branch $branches
  let coef_$branch = {$tranplot}.coef_$branch
end
wrdata branch_sign.txt $names
.endc

.end
