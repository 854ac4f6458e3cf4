* two ota cells of unequal sizes, to check that each is read from its own subcircuit
.subckt ota inp inn outp outn cmsense cmgate vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda vssa
xinp foldn inp tail vssa sg13_hv_nmos w=100u l=1u ng=10
xinn foldp inn tail vssa sg13_hv_nmos w=100u l=1u ng=10
xtail tail vbn vssa vssa sg13_hv_nmos w=40u l=4u ng=8
xsrcp foldp vbp vdda vdda sg13_hv_pmos w=72u l=2.5u ng=8
xholdop1 outp ph1 refoutp vssa sg13_hv_nmos w=0.6u l=0.45u
.ends ota

.subckt ota2 inp inn outp outn cmsense cmgate vcm vbn vbnc vbpc vbp ph1 ph1b ph2 ph2b vdda vssa
xinp foldn inp tail vssa sg13_hv_nmos w=200u l=2u ng=20
xinn foldp inn tail vssa sg13_hv_nmos w=200u l=2u ng=20
xtail tail vbn vssa vssa sg13_hv_nmos w=20u l=4u ng=4
xsrcp foldp vbp vdda vdda sg13_hv_pmos w=36u l=2.5u ng=4
xintop2 vcm ph2b refoutp vdda sg13_hv_pmos w=1.2u l=0.4u
.ends ota2
