.subckt dacsel ph d db selp selpb seln selnb vdda vssa

* 1 um gates: each output drives two switches, about 25 fF, in well under 1 ns
* ph sits next to the output because it arrives after the decision
xpp1 selpb ph vdda vdda sg13_hv_pmos w=1u l=0.4u
xpp2 selpb d vdda vdda sg13_hv_pmos w=1u l=0.4u
xnp1 selpb ph stackp vssa sg13_hv_nmos w=1u l=0.45u
xnp2 stackp d vssa vssa sg13_hv_nmos w=1u l=0.45u
xpp3 selp selpb vdda vdda sg13_hv_pmos w=2u l=0.4u
xnp3 selp selpb vssa vssa sg13_hv_nmos w=1u l=0.45u

xpn1 selnb ph vdda vdda sg13_hv_pmos w=1u l=0.4u
xpn2 selnb db vdda vdda sg13_hv_pmos w=1u l=0.4u
xnn1 selnb ph stackn vssa sg13_hv_nmos w=1u l=0.45u
xnn2 stackn db vssa vssa sg13_hv_nmos w=1u l=0.45u
xpn3 seln selnb vdda vdda sg13_hv_pmos w=2u l=0.4u
xnn3 seln selnb vssa vssa sg13_hv_nmos w=1u l=0.45u

* wire load
xwstackp stackp vssa cparasitic c=2f
xwstackn stackn vssa cparasitic c=2f

.ends dacsel
