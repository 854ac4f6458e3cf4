.subckt int1_path inp inn vrefp vrefn vcm outp outn x2p x2n x2xp x2xn d db dx dxb
+ ps psb pse pseb pi pib pie pieb vbn vbnc vbpc vbp vdda vssa

* holds in ps, integrates in pi
xota vgn vgp outp outn cmfb cmfb vcm vbn vbnc vbpc vbp ps psb pi pib vdda vssa ota

* 4 pF integrating capacitors, 64 units of the 62.5 fF unit (doc/k_study.md), 51.6 um square with the fringe, on the 5 nm grid
xcfp vgp outp cap_cmim w=51.57u l=51.57u
xcfn vgn outn cap_cmim w=51.57u l=51.57u

* top plates of every input capacitor, reset while holding, summed while integrating
* 8 um into the virtual ground: 0.4 kohm against the 2.9 pF of the 62.5 fF units adds 1.2 ns,
* as 4 um did against 1.45 pF (int1-switches-62fF.md)
* 4 um reset: 0.8 kohm against 2.9 pF settles to 0.1% in 16 ns of the 95 ns phase
xsresetp topp vcm pse pseb vdda vssa tgate wn=4u wp=8u
xssump topp vgp pie pieb vdda vssa tgate wn=8u wp=16u
xsresetn topn vcm pse pseb vdda vssa tgate wn=4u wp=8u
xssumn topn vgn pie pieb vdda vssa tgate wn=8u wp=16u

* own input and own dac, 16 units of 62.5 fF, the unit that the k study chose for path matching (doc/k_study.md)
xcsp1 topp samplep cap_cmim w=6.4u l=6.4u
xcsp2 topp samplep cap_cmim w=6.4u l=6.4u
xcsp3 topp samplep cap_cmim w=6.4u l=6.4u
xcsp4 topp samplep cap_cmim w=6.4u l=6.4u
xcsp5 topp samplep cap_cmim w=6.4u l=6.4u
xcsp6 topp samplep cap_cmim w=6.4u l=6.4u
xcsp7 topp samplep cap_cmim w=6.4u l=6.4u
xcsp8 topp samplep cap_cmim w=6.4u l=6.4u
xcsp9 topp samplep cap_cmim w=6.4u l=6.4u
xcsp10 topp samplep cap_cmim w=6.4u l=6.4u
xcsp11 topp samplep cap_cmim w=6.4u l=6.4u
xcsp12 topp samplep cap_cmim w=6.4u l=6.4u
xcsp13 topp samplep cap_cmim w=6.4u l=6.4u
xcsp14 topp samplep cap_cmim w=6.4u l=6.4u
xcsp15 topp samplep cap_cmim w=6.4u l=6.4u
xcsp16 topp samplep cap_cmim w=6.4u l=6.4u
xcsn1 topn samplen cap_cmim w=6.4u l=6.4u
xcsn2 topn samplen cap_cmim w=6.4u l=6.4u
xcsn3 topn samplen cap_cmim w=6.4u l=6.4u
xcsn4 topn samplen cap_cmim w=6.4u l=6.4u
xcsn5 topn samplen cap_cmim w=6.4u l=6.4u
xcsn6 topn samplen cap_cmim w=6.4u l=6.4u
xcsn7 topn samplen cap_cmim w=6.4u l=6.4u
xcsn8 topn samplen cap_cmim w=6.4u l=6.4u
xcsn9 topn samplen cap_cmim w=6.4u l=6.4u
xcsn10 topn samplen cap_cmim w=6.4u l=6.4u
xcsn11 topn samplen cap_cmim w=6.4u l=6.4u
xcsn12 topn samplen cap_cmim w=6.4u l=6.4u
xcsn13 topn samplen cap_cmim w=6.4u l=6.4u
xcsn14 topn samplen cap_cmim w=6.4u l=6.4u
xcsn15 topn samplen cap_cmim w=6.4u l=6.4u
xcsn16 topn samplen cap_cmim w=6.4u l=6.4u

* 2 um input switches: with the 1 kohm source and the reset switch the input plate tracks
* with 3.4 ns, far inside the 95 ns holding phase
xsinp samplep inp ps psb vdda vssa tgate wn=2u wp=4u
xsinn samplen inn ps psb vdda vssa tgate wn=2u wp=4u
* 4 um reference switches: they carry the integrating charge of 1 pF, and at 2 um their
* 1.6 kohm set the slow part of the first integrator's step
xsrefpp samplep vrefp selp selpb vdda vssa tgate wn=4u wp=8u
xsrefnp samplep vrefn seln selnb vdda vssa tgate wn=4u wp=8u
xsrefnn samplen vrefn selp selpb vdda vssa tgate wn=4u wp=8u
xsrefpn samplen vrefp seln selnb vdda vssa tgate wn=4u wp=8u
xdac pi d db selp selpb seln selnb vdda vssa dacsel

* cross input, 15 units, crossed
xcip1 topp crossinp cap_cmim w=6.4u l=6.4u
xcip2 topp crossinp cap_cmim w=6.4u l=6.4u
xcip3 topp crossinp cap_cmim w=6.4u l=6.4u
xcip4 topp crossinp cap_cmim w=6.4u l=6.4u
xcip5 topp crossinp cap_cmim w=6.4u l=6.4u
xcip6 topp crossinp cap_cmim w=6.4u l=6.4u
xcip7 topp crossinp cap_cmim w=6.4u l=6.4u
xcip8 topp crossinp cap_cmim w=6.4u l=6.4u
xcip9 topp crossinp cap_cmim w=6.4u l=6.4u
xcip10 topp crossinp cap_cmim w=6.4u l=6.4u
xcip11 topp crossinp cap_cmim w=6.4u l=6.4u
xcip12 topp crossinp cap_cmim w=6.4u l=6.4u
xcip13 topp crossinp cap_cmim w=6.4u l=6.4u
xcip14 topp crossinp cap_cmim w=6.4u l=6.4u
xcip15 topp crossinp cap_cmim w=6.4u l=6.4u
xcin1 topn crossinn cap_cmim w=6.4u l=6.4u
xcin2 topn crossinn cap_cmim w=6.4u l=6.4u
xcin3 topn crossinn cap_cmim w=6.4u l=6.4u
xcin4 topn crossinn cap_cmim w=6.4u l=6.4u
xcin5 topn crossinn cap_cmim w=6.4u l=6.4u
xcin6 topn crossinn cap_cmim w=6.4u l=6.4u
xcin7 topn crossinn cap_cmim w=6.4u l=6.4u
xcin8 topn crossinn cap_cmim w=6.4u l=6.4u
xcin9 topn crossinn cap_cmim w=6.4u l=6.4u
xcin10 topn crossinn cap_cmim w=6.4u l=6.4u
xcin11 topn crossinn cap_cmim w=6.4u l=6.4u
xcin12 topn crossinn cap_cmim w=6.4u l=6.4u
xcin13 topn crossinn cap_cmim w=6.4u l=6.4u
xcin14 topn crossinn cap_cmim w=6.4u l=6.4u
xcin15 topn crossinn cap_cmim w=6.4u l=6.4u
* 4 um while integrating, for the same reason as the reference switches; 2 um resets
xscip crossinp inn pi pib vdda vssa tgate wn=4u wp=8u
xscin crossinn inp pi pib vdda vssa tgate wn=4u wp=8u
xscresetp crossinp vcm ps psb vdda vssa tgate wn=2u wp=4u
xscresetn crossinn vcm ps psb vdda vssa tgate wn=2u wp=4u

* cross dac, 15 units, straight, with the reference selection of the own dac
xcdp1 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp2 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp3 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp4 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp5 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp6 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp7 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp8 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp9 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp10 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp11 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp12 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp13 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp14 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdp15 topp crossdacp cap_cmim w=6.4u l=6.4u
xcdn1 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn2 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn3 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn4 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn5 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn6 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn7 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn8 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn9 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn10 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn11 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn12 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn13 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn14 topn crossdacn cap_cmim w=6.4u l=6.4u
xcdn15 topn crossdacn cap_cmim w=6.4u l=6.4u
xsdresetp crossdacp vcm ps psb vdda vssa tgate wn=2u wp=4u
xsdresetn crossdacn vcm ps psb vdda vssa tgate wn=2u wp=4u
* 4 um reference switches, as for the own dac; 2 um resets
xsdrefpp crossdacp vrefp crossselp crossselpb vdda vssa tgate wn=4u wp=8u
xsdrefnp crossdacp vrefn crossseln crossselnb vdda vssa tgate wn=4u wp=8u
xsdrefnn crossdacn vrefn crossselp crossselpb vdda vssa tgate wn=4u wp=8u
xsdrefpn crossdacn vrefp crossseln crossselnb vdda vssa tgate wn=4u wp=8u
xcrossdac pi dx dxb crossselp crossselpb crossseln crossselnb vdda vssa dacsel

* resonator, own copy crossed and cross copy straight
* 12.0 fF and 11.25 fF are g and k g of Cf1, above the 1.14 um minimum mim width
xcrp topp resonatorp cap_cmim w=2.775u l=2.775u
xcrn topn resonatorn cap_cmim w=2.775u l=2.775u
xcrxp topp crossresonatorp cap_cmim w=2.685u l=2.685u
xcrxn topn crossresonatorn cap_cmim w=2.685u l=2.685u

* 0.5 um switches: a few fF settle in picoseconds
xsrp resonatorp x2n ps psb vdda vssa tgate wn=0.5u wp=1u
xsrn resonatorn x2p ps psb vdda vssa tgate wn=0.5u wp=1u
xsrresetp resonatorp vcm pi pib vdda vssa tgate wn=0.5u wp=1u
xsrresetn resonatorn vcm pi pib vdda vssa tgate wn=0.5u wp=1u
xsrxp crossresonatorp x2xp pi pib vdda vssa tgate wn=0.5u wp=1u
xsrxn crossresonatorn x2xn pi pib vdda vssa tgate wn=0.5u wp=1u
xsrxresetp crossresonatorp vcm ps psb vdda vssa tgate wn=0.5u wp=1u
xsrxresetn crossresonatorn vcm ps psb vdda vssa tgate wn=0.5u wp=1u

* wire load
xwvgp vgp vssa cparasitic c=2f
xwvgn vgn vssa cparasitic c=2f
xwtopp topp vssa cparasitic c=2f
xwtopn topn vssa cparasitic c=2f
xwsamplep samplep vssa cparasitic c=2f
xwsamplen samplen vssa cparasitic c=2f
xwcrossinp crossinp vssa cparasitic c=2f
xwcrossinn crossinn vssa cparasitic c=2f
xwcrossdacp crossdacp vssa cparasitic c=2f
xwcrossdacn crossdacn vssa cparasitic c=2f
xwresonatorp resonatorp vssa cparasitic c=2f
xwresonatorn resonatorn vssa cparasitic c=2f
xwcrossresonatorp crossresonatorp vssa cparasitic c=2f
xwcrossresonatorn crossresonatorn vssa cparasitic c=2f
xwcmfb cmfb vssa cparasitic c=2f
xwselp selp vssa cparasitic c=2f
xwselpb selpb vssa cparasitic c=2f
xwseln seln vssa cparasitic c=2f
xwselnb selnb vssa cparasitic c=2f
xwcrossselp crossselp vssa cparasitic c=2f
xwcrossselpb crossselpb vssa cparasitic c=2f
xwcrossseln crossseln vssa cparasitic c=2f
xwcrossselnb crossselnb vssa cparasitic c=2f

.ends int1_path

.subckt int1_pair inp inn vrefp vrefn vcm x1ap x1an x1bp x1bn x2ap x2an x2bp x2bn da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda vssa

* path a holds in phase 1 and integrates in phase 2, path b the reverse
xa inp inn vrefp vrefn vcm x1ap x1an x2ap x2an x2bp x2bn da dab db dbb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbn vbnc vbpc vbp vdda vssa int1_path
xb inp inn vrefp vrefn vcm x1bp x1bn x2bp x2bn x2ap x2an db dbb da dab
+ p2 p2b p2e p2eb p1 p1b p1e p1eb vbn vbnc vbpc vbp vdda vssa int1_path

.ends int1_pair
