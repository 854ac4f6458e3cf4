* fingers in both orientations beside devices that must stay apart
.subckt fingers d1 d2 g1 g2 s vdd vss
* three nmos fingers, the second one flipped and the third of two gates
XA d1 g1 s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
XB s g1 d1 vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.5u pre_layout=0
XC d1 g1 s vss sg13_hv_nmos ad=5p pd=12u as=6p ps=14u w=2u l=0.5u ng=2 pre_layout=0

* not parallel to them
XD d1 g2 s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
XE d2 g1 s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
XF d1 g1 s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
XG d1 g1 s vdd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
XH d1 g1 s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
XI d1 g1 s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=1

* two pmos fingers, the first one continued
XP1 d2 g2 vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u
+ w=5u l=0.4u pre_layout=0
XP2 vdd g2 d2 vdd sg13_hv_pmos ad=2p pd=6u as=1p ps=4u w=5u l=0.4u pre_layout=0

* capacitors and other devices
C1 d1 vss 1.5f
Cw2 d1 d2 2.25e-16
X9 d1 d2 cap_cmim l=6.4u w=6.4u
X10 d2 vss cap_cmim
+ l=10u w=10u
R1 d2 vss 1k
X11 g1 g2 vdd vss other_cell wn=2u
.ends fingers

* the same nodes in another subcircuit
.subckt other d1 g1 s vss
XA d1 g1 s vss sg13_hv_nmos w=1u l=1u
XB s g1 d1 vss sg13_hv_nmos w=1.5u l=1u
.ends other
