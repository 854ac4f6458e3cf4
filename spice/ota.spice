.subckt ota inp inn outp outn cmsense cmgate vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda vssa

* input pair
* 400 um2 per device for the 2 mV offset budget of the k study, 80 uA each
* 1 um long for gm/id 20 (1.67 mS at tt, 1.31 mS at ss_hot), so the first integrator
* settles within 70 ns at ss_hot with the 62.5 fF unit
* forty 10 um fingers, twenty in each half of the crossed quad
xinp foldn inp tail vssa sg13_hv_nmos w=400u l=1u ng=40
xinn foldp inn tail vssa sg13_hv_nmos w=400u l=1u ng=40

* tail
* 160 uA, sixteen 10 uA units of the vbn reference
xtail tail vbn vssa vssa sg13_hv_nmos w=80u l=4u ng=16

* pmos current sources
* 160 uA each, sixteen units of the vbp reference, 288 um2 at gm/id 4 for a 0.23 mV offset share
xsrcp foldp vbp vdda vdda sg13_hv_pmos w=115.2u l=2.5u ng=16
xsrcn foldn vbp vdda vdda sg13_hv_pmos w=115.2u l=2.5u ng=16

* pmos cascodes
* 80 uA at the density of the vbpc reference, for a folding-node pole of 220 MHz at ss_hot
xcasp outp vbpc foldp vdda sg13_hv_pmos w=43.2u l=0.5u ng=8
xcasn outn vbpc foldn vdda sg13_hv_pmos w=43.2u l=0.5u ng=8

* nmos cascodes
* 80 uA at gm/id 9, leaves the sinks 0.45 V
xncasp outp vbnc sinkp vssa sg13_hv_nmos w=16u l=0.5u ng=2
xncasn outn vbnc sinkn vssa sg13_hv_nmos w=16u l=0.5u ng=2

* nmos sinks
* 40 uA on vbn, four units, 80 um2 for a 0.14 mV offset share
xsinkp sinkp vbn vssa vssa sg13_hv_nmos w=20u l=4u ng=4
xsinkn sinkn vbn vssa vssa sg13_hv_nmos w=20u l=4u ng=4
* 40 uA under common-mode control, four units (0.48 pF on cmgate, 0.13 mV share): at 20 uA the
* common-mode loop recovered in about 30 ns at ss_hot and its tail set the first integrator's settling
xcmp sinkp cmgate vssa vssa sg13_hv_nmos w=20u l=4u ng=4
xcmn sinkn cmgate vssa vssa sg13_hv_nmos w=20u l=4u ng=4

* fixed load
* 0.2 pF per side: the drawn pair adds about 0.18 pF of wiring on each output, and a
* lighter load stopped a mismatch sample of mod_dc in the supply ramp; with the doubled
* first-stage capacitors the load moves the settling by under 1 ns
xloadp outp vssa cap_cmim w=11.58u l=11.58u
xloadn outn vssa cap_cmim w=11.58u l=11.58u

* common-mode sense
* 300 fF each, twice the reference capacitor, so the loop keeps about half its gain against
* 0.48 pF of gate and the cell's wiring on cmgate
xsensep outp cmsense cap_cmim w=14.15u l=14.15u
xsensen outn cmsense cap_cmim w=14.15u l=14.15u

* common-mode reference
* 150 fF each, charged to vcm - vbn while integrating, shared with the sense capacitors while holding;
* the larger share brings the loop's charge to its steady state in fewer clocks after start-up
xrefp refoutp refsensep cap_cmim w=10u l=10u
xrefn refoutn refsensen cap_cmim w=10u l=10u

* reference switches, holding
* minimum gates, 150 fF settles within 2 ns
xholdop1 outp ph1 refoutp vssa sg13_hv_nmos w=0.6u l=0.45u
xholdop2 outp ph1b refoutp vdda sg13_hv_pmos w=1.2u l=0.4u
xholdon1 outn ph1 refoutn vssa sg13_hv_nmos w=0.6u l=0.45u
xholdon2 outn ph1b refoutn vdda sg13_hv_pmos w=1.2u l=0.4u
xholdsp1 cmsense ph1 refsensep vssa sg13_hv_nmos w=0.6u l=0.45u
xholdsp2 cmsense ph1b refsensep vdda sg13_hv_pmos w=1.2u l=0.4u
xholdsn1 cmsense ph1 refsensen vssa sg13_hv_nmos w=0.6u l=0.45u
xholdsn2 cmsense ph1b refsensen vdda sg13_hv_pmos w=1.2u l=0.4u

* reference switches, integrating
* minimum gates, as above
xintop1 vcm ph2 refoutp vssa sg13_hv_nmos w=0.6u l=0.45u
xintop2 vcm ph2b refoutp vdda sg13_hv_pmos w=1.2u l=0.4u
xinton1 vcm ph2 refoutn vssa sg13_hv_nmos w=0.6u l=0.45u
xinton2 vcm ph2b refoutn vdda sg13_hv_pmos w=1.2u l=0.4u
xintsp1 vbn ph2 refsensep vssa sg13_hv_nmos w=0.6u l=0.45u
xintsp2 vbn ph2b refsensep vdda sg13_hv_pmos w=1.2u l=0.4u
xintsn1 vbn ph2 refsensen vssa sg13_hv_nmos w=0.6u l=0.45u
xintsn2 vbn ph2b refsensen vdda sg13_hv_pmos w=1.2u l=0.4u

* wire estimates
xwtail tail vssa cparasitic c=2f
xwfoldp foldp vssa cparasitic c=2f
xwfoldn foldn vssa cparasitic c=2f
xwsinkp sinkp vssa cparasitic c=2f
xwsinkn sinkn vssa cparasitic c=2f
xwrefoutp refoutp vssa cparasitic c=2f
xwrefoutn refoutn vssa cparasitic c=2f
xwrefsensep refsensep vssa cparasitic c=2f
xwrefsensen refsensen vssa cparasitic c=2f

.ends ota
