* a continuation line ahead of every device
+ w=1u l=1u
.subckt early a b c vss
X1 a b c vss sg13_hv_nmos w=1u l=1u
.ends early
