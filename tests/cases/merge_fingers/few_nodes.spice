* a transistor with three nodes
.subckt few a b c vss
X1 a b vss sg13_hv_nmos w=1u l=1u
.ends few
