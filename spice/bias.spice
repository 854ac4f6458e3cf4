.subckt bias ibias vbn vbnc vbpc vbp vdda vssa

* Every branch is a mirror of ibias with no loop among the branches, so the
* block has no zero-current state and needs no start-up path.

* Each branch carries twice its first-cut current at the same density, so the
* voltages stay and the lines keep up with the supply ramp under the gate load
* of the larger first-stage and int2 OTAs (doc/notes/bias-line-load.md).

* input diode
* the 10 uA unit of every nmos current device
xin ibias ibias vssa vssa sg13_hv_nmos w=5u l=4u

* vbp
* 20 uA into a copy of the ota source and cascode at their current density
xsinkp vbp ibias vssa vssa sg13_hv_nmos w=10u l=4u ng=2
xrefp prefp vbp vdda vdda sg13_hv_pmos w=14.4u l=2.5u ng=2
xrefpc vbp vbpc prefp vdda sg13_hv_pmos w=10.8u l=0.5u ng=2

* vbpc
* 20 uA, long narrow diode for 0.45 V across the pmos sources
xsinkpc vbpc ibias vssa vssa sg13_hv_nmos w=10u l=4u ng=2
xdiodepc vbpc vbpc vdda vdda sg13_hv_pmos w=4u l=2u ng=2

* vbnc
* 20 uA, long narrow diode for 0.45 V across the nmos sinks
xsrcnc pnc vbp vdda vdda sg13_hv_pmos w=14.4u l=2.5u ng=2
xcasnc vbnc vbpc pnc vdda sg13_hv_pmos w=10.8u l=0.5u ng=2
xdiodenc vbnc vbnc vssa vssa sg13_hv_nmos w=2u l=3u ng=2

* vbn
* 40 uA from the pmos reference into four units and a cascode copy, so the ota
* sinks and sources balance with cmgate near vbn at every corner
xsrcn pn vbp vdda vdda sg13_hv_pmos w=28.8u l=2.5u ng=4
xcasn vbn vbpc pn vdda sg13_hv_pmos w=21.6u l=0.5u ng=4
xrefnc vbn vbnc nrefn vssa sg13_hv_nmos w=8u l=0.5u ng=2
xrefn nrefn vbn vssa vssa sg13_hv_nmos w=20u l=4u ng=4

* wire estimates
xwprefp prefp vssa cparasitic c=2f
xwpnc pnc vssa cparasitic c=2f
xwpn pn vssa cparasitic c=2f
xwnrefn nrefn vssa cparasitic c=2f

.ends bias
