.subckt int2 x1p x1n x1xp x1xn vrefp vrefn vcm x2p x2n d db dx dxb
+ ps psb pse pseb pi pib pie pieb vbn vbnc vbpc vbp vdda vssa

* holds in ps, integrates in pi
xota vgn vgp x2p x2n cmfb cmfb vcm vbn vbnc vbpc vbp ps psb pi pib vdda vssa ota2

* 0.5 pF integrating capacitors
xcfp vgp x2p cap_cmim w=18.204u l=18.204u
xcfn vgn x2n cap_cmim w=18.204u l=18.204u

* top plates, reset while holding, summed while integrating
* 2 um switches: 1.6 kohm against 0.73 pF is 1.2 ns
xsresetp topp vcm pse pseb vdda vssa tgate wn=2u wp=4u
xsresetn topn vcm pse pseb vdda vssa tgate wn=2u wp=4u
xssump topp vgp pie pieb vdda vssa tgate wn=2u wp=4u
xssumn topn vgn pie pieb vdda vssa tgate wn=2u wp=4u

* own x1, 0.25 pF straight
* 2 um input-plate switches here and below: 1.6 kohm against at most 0.25 pF is 0.4 ns
xcxp topp ownp cap_cmim w=12.857u l=12.857u
xcxn topn ownn cap_cmim w=12.857u l=12.857u
xsxp ownp x1p ps psb vdda vssa tgate wn=2u wp=4u
xsxn ownn x1n ps psb vdda vssa tgate wn=2u wp=4u
xsxresetp ownp vcm pi pib vdda vssa tgate wn=2u wp=4u
xsxresetn ownn vcm pi pib vdda vssa tgate wn=2u wp=4u

* own dac, 0.125 pF, from vcm to the selected reference
xcdp topp dacp cap_cmim w=9.076u l=9.076u
xcdn topn dacn cap_cmim w=9.076u l=9.076u
xsdresetp dacp vcm ps psb vdda vssa tgate wn=2u wp=4u
xsdresetn dacn vcm ps psb vdda vssa tgate wn=2u wp=4u
xsdrefpp dacp vrefp selp selpb vdda vssa tgate wn=2u wp=4u
xsdrefnp dacp vrefn seln selnb vdda vssa tgate wn=2u wp=4u
xsdrefnn dacn vrefn selp selpb vdda vssa tgate wn=2u wp=4u
xsdrefpn dacn vrefp seln selnb vdda vssa tgate wn=2u wp=4u
xdac pi d db selp selpb seln selnb vdda vssa dacsel

* cross x1, 0.234 pF crossed
xcxxp topp crossp cap_cmim w=12.447u l=12.447u
xcxxn topn crossn cap_cmim w=12.447u l=12.447u
xsxxp crossp x1xn pi pib vdda vssa tgate wn=2u wp=4u
xsxxn crossn x1xp pi pib vdda vssa tgate wn=2u wp=4u
xsxxresetp crossp vcm ps psb vdda vssa tgate wn=2u wp=4u
xsxxresetn crossn vcm ps psb vdda vssa tgate wn=2u wp=4u

* cross dac, 0.117 pF straight
xcdxp topp crossdacp cap_cmim w=8.786u l=8.786u
xcdxn topn crossdacn cap_cmim w=8.786u l=8.786u
xsdxresetp crossdacp vcm ps psb vdda vssa tgate wn=2u wp=4u
xsdxresetn crossdacn vcm ps psb vdda vssa tgate wn=2u wp=4u
xsdxrefpp crossdacp vrefp crossselp crossselpb vdda vssa tgate wn=2u wp=4u
xsdxrefnp crossdacp vrefn crossseln crossselnb vdda vssa tgate wn=2u wp=4u
xsdxrefnn crossdacn vrefn crossselp crossselpb vdda vssa tgate wn=2u wp=4u
xsdxrefpn crossdacn vrefp crossseln crossselnb vdda vssa tgate wn=2u wp=4u
xcrossdac pi dx dxb crossselp crossselpb crossseln crossselnb vdda vssa dacsel

* wire load
xwvgp vgp vssa cparasitic c=2f
xwvgn vgn vssa cparasitic c=2f
xwtopp topp vssa cparasitic c=2f
xwtopn topn vssa cparasitic c=2f
xwownp ownp vssa cparasitic c=2f
xwownn ownn vssa cparasitic c=2f
xwdacp dacp vssa cparasitic c=2f
xwdacn dacn vssa cparasitic c=2f
xwcrossp crossp vssa cparasitic c=2f
xwcrossn crossn vssa cparasitic c=2f
xwcrossdacp crossdacp vssa cparasitic c=2f
xwcrossdacn crossdacn vssa cparasitic c=2f
xwcmfb cmfb vssa cparasitic c=2f
xwselp selp vssa cparasitic c=2f
xwselpb selpb vssa cparasitic c=2f
xwseln seln vssa cparasitic c=2f
xwselnb selnb vssa cparasitic c=2f
xwcrossselp crossselp vssa cparasitic c=2f
xwcrossselpb crossselpb vssa cparasitic c=2f
xwcrossseln crossseln vssa cparasitic c=2f
xwcrossselnb crossselnb vssa cparasitic c=2f

.ends int2
