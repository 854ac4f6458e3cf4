.subckt tgate a b en enb vdda vssa wn=1u wp=2u

* minimum hv lengths, pmos twice as wide for about equal conductance at vcm
xn a en b vssa sg13_hv_nmos w={wn} l=0.45u
xp a enb b vdda sg13_hv_pmos w={wp} l=0.4u

.ends tgate
