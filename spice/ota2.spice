.subckt ota2 inp inn outp outn cmsense cmgate vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda vssa

* input pair
* 480 um2 per device, so that the 2 mV offset budget holds with the sources below
* 40 uA each at gm/id 25 (1.02 mS at tt), which makes up for most of the gate's share
* of the virtual ground
xinp foldn inp tail vssa sg13_hv_nmos w=480u l=1u ng=48
xinn foldp inn tail vssa sg13_hv_nmos w=480u l=1u ng=48

* tail
* 80 uA, eight 10 uA units of the vbn reference: the first cut's current, enough for the
* capacitors of int2, a quarter of those of int1
xtail tail vbn vssa vssa sg13_hv_nmos w=40u l=4u ng=8

* pmos current sources
* 100 uA each, 3 um long at the reference's w/l, 259 um2 for a 0.21 mV offset share
* Larger sources are not used: 5 um long ones put 9.5 pF of gate on vbp, which then had
* not settled from the supply ramp when int1_step took its step (bias-line-load.md).
xsrcp foldp vbp vdda vdda sg13_hv_pmos w=86.4u l=3u ng=12
xsrcn foldn vbp vdda vdda sg13_hv_pmos w=86.4u l=3u ng=12

* pmos cascodes
* short and wide, 60 uA, for a folding-node pole of 160 MHz at ss_hot
xcasp outp vbpc foldp vdda sg13_hv_pmos w=32u l=0.5u ng=4
xcasn outn vbpc foldn vdda sg13_hv_pmos w=32u l=0.5u ng=4

* nmos cascodes
* 60 uA at gm/id 9, leaves the sinks 0.45 V
xncasp outp vbnc sinkp vssa sg13_hv_nmos w=12u l=0.5u ng=2
xncasn outn vbnc sinkn vssa sg13_hv_nmos w=12u l=0.5u ng=2

* nmos sinks
* 40 uA on vbn, 8 um long at the reference's w/l, 320 um2 for a 0.11 mV offset share
xsinkp sinkp vbn vssa vssa sg13_hv_nmos w=40u l=8u ng=8
xsinkn sinkn vbn vssa vssa sg13_hv_nmos w=40u l=8u ng=8
* about 20 uA under common-mode control, two units, so cmgate carries 0.24 pF of gate (0.14 mV share)
xcmp sinkp cmgate vssa vssa sg13_hv_nmos w=10u l=4u ng=2
xcmn sinkn cmgate vssa vssa sg13_hv_nmos w=10u l=4u ng=2

* fixed load
* 0.2 pF per side, as in the first stage, keeps int2 holding at 78 degrees at ff_cold
xloadp outp vssa cap_cmim w=11.58u l=11.58u
xloadn outn vssa cap_cmim w=11.58u l=11.58u

* common-mode sense
* 150 fF each, twice the reference capacitor, against 0.24 pF on cmgate
xsensep outp cmsense cap_cmim w=10u l=10u
xsensen outn cmsense cap_cmim w=10u l=10u

* common-mode reference
* 75 fF each, charged to vcm - vbn while integrating, shared with the sense capacitors while holding
xrefp refoutp refsensep cap_cmim w=7u l=7u
xrefn refoutn refsensen cap_cmim w=7u l=7u

* reference switches, holding
* minimum gates, 75 fF settles within 1 ns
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

.ends ota2
