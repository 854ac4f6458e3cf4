* a subcircuit without its end
.subckt open a b c vss
X1 a b c vss sg13_hv_nmos w=1u l=1u
X2 c b a vss sg13_hv_nmos w=1u l=1u
