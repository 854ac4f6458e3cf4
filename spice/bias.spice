.subckt bias ibias vbn vbnc vbpc vbp vdda vssa

* Every branch is a mirror of ibias with no loop among the branches, so the
* block has no zero-current state and needs no start-up path.

* input diode
* the 10 uA unit of every nmos current device
xin ibias ibias vssa vssa sg13_hv_nmos w=5u l=4u

* vbp
* 10 uA into a copy of the ota source and cascode at one tenth of their width
xsinkp vbp ibias vssa vssa sg13_hv_nmos w=5u l=4u
xrefp prefp vbp vdda vdda sg13_hv_pmos w=7.2u l=2.5u
xrefpc vbp vbpc prefp vdda sg13_hv_pmos w=5.4u l=0.5u

* vbpc
* 10 uA, long narrow diode for 0.45 V across the pmos sources
xsinkpc vbpc ibias vssa vssa sg13_hv_nmos w=5u l=4u
xdiodepc vbpc vbpc vdda vdda sg13_hv_pmos w=2u l=2u

* vbnc
* 10 uA, long narrow diode for 0.45 V across the nmos sinks
xsrcnc pnc vbp vdda vdda sg13_hv_pmos w=7.2u l=2.5u
xcasnc vbnc vbpc pnc vdda sg13_hv_pmos w=5.4u l=0.5u
xdiodenc vbnc vbnc vssa vssa sg13_hv_nmos w=1u l=3u

* vbn
* 20 uA from the pmos reference into two units and a cascode copy, so the ota
* sinks and sources balance with cmgate near vbn at every corner
xsrcn pn vbp vdda vdda sg13_hv_pmos w=14.4u l=2.5u ng=2
xcasn vbn vbpc pn vdda sg13_hv_pmos w=10.8u l=0.5u ng=2
xrefnc vbn vbnc nrefn vssa sg13_hv_nmos w=4u l=0.5u
xrefn nrefn vbn vssa vssa sg13_hv_nmos w=10u l=4u ng=2

* wire estimates
xwprefp prefp vssa cparasitic c=2f
xwpnc pnc vssa cparasitic c=2f
xwpn pn vssa cparasitic c=2f
xwnrefn nrefn vssa cparasitic c=2f

.ends bias
