.subckt beltim vdda vssa inp inn vrefp vrefn vcm ibias clk da db

xbias ibias vbn vbnc vbpc vbp vdda vssa bias
xclkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb vdda vssa clkgen

xint1 inp inn vrefp vrefn vcm x1ap x1an x1bp x1bn x2ap x2an x2bp x2bn da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda vssa int1_pair

* path a holds in phase 1 and integrates in phase 2, path b the reverse
xint2a x1ap x1an x1bp x1bn vrefp vrefn vcm x2ap x2an da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda vssa int2
xint2b x1bp x1bn x1ap x1an vrefp vrefn vcm x2bp x2bn db dbb da dab
+ p2 p2b p2e p2eb p1 p1b p1e p1eb vbn vbnc vbpc vbp vdda vssa int2

* comparator a strobes as phase 2 ends, b as phase 1 ends
xcmpa x2ap x2an sa da dab vdda vssa comparator
xcmpb x2bp x2bn sb db dbb vdda vssa comparator

* wire loads between blocks
xwinp inp vssa cparasitic c=10f
xwinn inn vssa cparasitic c=10f
xwrefp vrefp vssa cparasitic c=10f
xwrefn vrefn vssa cparasitic c=10f
xwvcm vcm vssa cparasitic c=10f
xwibias ibias vssa cparasitic c=10f
xwclk clk vssa cparasitic c=10f
xwx1ap x1ap vssa cparasitic c=10f
xwx1an x1an vssa cparasitic c=10f
xwx1bp x1bp vssa cparasitic c=10f
xwx1bn x1bn vssa cparasitic c=10f
xwx2ap x2ap vssa cparasitic c=10f
xwx2an x2an vssa cparasitic c=10f
xwx2bp x2bp vssa cparasitic c=10f
xwx2bn x2bn vssa cparasitic c=10f
xwda da vssa cparasitic c=10f
xwdab dab vssa cparasitic c=10f
xwdb db vssa cparasitic c=10f
xwdbb dbb vssa cparasitic c=10f
xwp1 p1 vssa cparasitic c=10f
xwp1b p1b vssa cparasitic c=10f
xwp1e p1e vssa cparasitic c=10f
xwp1eb p1eb vssa cparasitic c=10f
xwp2 p2 vssa cparasitic c=10f
xwp2b p2b vssa cparasitic c=10f
xwp2e p2e vssa cparasitic c=10f
xwp2eb p2eb vssa cparasitic c=10f
xwsa sa vssa cparasitic c=10f
xwsb sb vssa cparasitic c=10f

* bias lines reach four otas, 10 fF each
xwvbn vbn vssa cparasitic c=40f
xwvbnc vbnc vssa cparasitic c=40f
xwvbpc vbpc vssa cparasitic c=40f
xwvbp vbp vssa cparasitic c=40f

.ends beltim
