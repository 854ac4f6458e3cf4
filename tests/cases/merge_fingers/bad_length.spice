* a length that is an expression
.subckt length a b c vss
X1 a b c vss sg13_hv_nmos w=1u l={2*lmin}
.ends length
