.subckt comparator inp inn clk q qb vdda vssa

* tail
* 4u keeps the tail drop small once clk is high
xm0 tail clk vssa vssa sg13_hv_nmos w=4u l=0.45u

* input pair
* 2u/0.45u halves the kickback of a 4u pair and still decides in under 2 ns at ss_hot
xm1 dip inp tail vssa sg13_hv_nmos w=2u l=0.45u
xm2 din inn tail vssa sg13_hv_nmos w=2u l=0.45u

* regenerative pair
* 2u devices on both sides, so regeneration is fast against the latch and wire load
xm3 on op dip vssa sg13_hv_nmos w=2u l=0.45u
xm4 op on din vssa sg13_hv_nmos w=2u l=0.45u
xm5 on op vdda vdda sg13_hv_pmos w=2u l=0.45u
xm6 op on vdda vdda sg13_hv_pmos w=2u l=0.45u

* reset
* every node returns to vdda in a few ns with 1u devices, which leaves no memory of the last decision
xm7 on clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xm8 op clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xm9 dip clk vdda vdda sg13_hv_pmos w=1u l=0.45u
xm10 din clk vdda vdda sg13_hv_pmos w=1u l=0.45u

* nand sr latch
* on and op drive the nmos next to vssa, whose channel sits at vssa in both latch states,
* so their load does not depend on the last decision
xm11 lq on vdda vdda sg13_hv_pmos w=1u l=0.45u
xm12 lq lqb vdda vdda sg13_hv_pmos w=1u l=0.45u
xm13 lq lqb ls1 vssa sg13_hv_nmos w=1u l=0.45u
xm14 ls1 on vssa vssa sg13_hv_nmos w=1u l=0.45u
xm15 lqb op vdda vdda sg13_hv_pmos w=1u l=0.45u
xm16 lqb lq vdda vdda sg13_hv_pmos w=1u l=0.45u
xm17 lqb lq ls2 vssa sg13_hv_nmos w=1u l=0.45u
xm18 ls2 op vssa vssa sg13_hv_nmos w=1u l=0.45u

* output buffers
* two stages with a fanout of about 4 drive four nand2 inputs, the pin and 30 fF of wire
xm19 qi lq vssa vssa sg13_hv_nmos w=1u l=0.45u
xm20 qi lq vdda vdda sg13_hv_pmos w=2u l=0.45u
xm21 q qi vssa vssa sg13_hv_nmos w=3u l=0.45u
xm22 q qi vdda vdda sg13_hv_pmos w=7u l=0.45u
xm23 qbi lqb vssa vssa sg13_hv_nmos w=1u l=0.45u
xm24 qbi lqb vdda vdda sg13_hv_pmos w=2u l=0.45u
xm25 qb qbi vssa vssa sg13_hv_nmos w=3u l=0.45u
xm26 qb qbi vdda vdda sg13_hv_pmos w=7u l=0.45u

* wire load
xw1 tail vssa cparasitic c=2f
xw2 dip vssa cparasitic c=2f
xw3 din vssa cparasitic c=2f
xw4 on vssa cparasitic c=2f
xw5 op vssa cparasitic c=2f
xw6 lq vssa cparasitic c=2f
xw7 lqb vssa cparasitic c=2f
xw8 ls1 vssa cparasitic c=2f
xw9 ls2 vssa cparasitic c=2f
xw10 qi vssa cparasitic c=2f
xw11 qbi vssa cparasitic c=2f

.ends comparator
