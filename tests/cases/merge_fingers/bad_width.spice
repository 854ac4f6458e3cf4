* a width that is not a number
.subckt width a b c vss
X1 a b c vss sg13_hv_nmos w=1x l=1u
.ends width
