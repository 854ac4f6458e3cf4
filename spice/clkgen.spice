.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb vdda vssa

* input buffer
* ckb is one stage and ck two, sized so that ckb rises after a falling clk as late
* as ck rises after a rising clk, because that difference is the sampling skew
xm1 ckb clk vssa vssa sg13_hv_nmos w=1.5u l=0.45u
xm2 ckb clk vdda vdda sg13_hv_pmos w=3.5u l=0.45u
* 1u/2.5u puts the clk threshold near mid-supply
xm3 ck_n clk vssa vssa sg13_hv_nmos w=1u l=0.45u
xm4 ck_n clk vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm5 ck ck_n vssa vssa sg13_hv_nmos w=2u l=0.45u
xm6 ck ck_n vdda vdda sg13_hv_pmos w=5u l=0.45u

* phase 1 non-overlap nor
* ckb ends the phase through a 1u nmos, while the 4u series pmos only start it
xm7 gate1 ckb vssa vssa sg13_hv_nmos w=1u l=0.45u
xm8 gate1 gap2 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm9 gate1_mid gap2 vdda vdda sg13_hv_pmos w=4u l=0.45u
xm10 gate1 ckb gate1_mid vdda sg13_hv_pmos w=4u l=0.45u

* phase 1 late copy
* l=3u gives about 1 ns at tt, and the fast second stage sharpens the edge for the drivers
xm11 late1_n gate1 vssa vssa sg13_hv_nmos w=0.5u l=3u
xm12 late1_n gate1 vdda vdda sg13_hv_pmos w=1.2u l=3u
xm13 late1 late1_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm14 late1 late1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u

* phase 1 early nand
* the early phase falls with gate1 and rises with late1
xm15 early1_n late1 early1_mid vssa sg13_hv_nmos w=2u l=0.45u
xm16 early1_mid gate1 vssa vssa sg13_hv_nmos w=2u l=0.45u
xm17 early1_n late1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm18 early1_n gate1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u

* phase 1 drivers
* 10u/25u output stages give edges under 1 ns into 0.61 pF at ss_hot, with a fanout of about 3 per stage
xm19 p1_pre late1 vssa vssa sg13_hv_nmos w=3u l=0.45u
xm20 p1_pre late1 vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm21 p1 p1_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm22 p1 p1_pre vdda vdda sg13_hv_pmos w=25u l=0.45u
xm23 p1b_in late1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm24 p1b_in late1 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm25 p1b_pre p1b_in vssa vssa sg13_hv_nmos w=3u l=0.45u
xm26 p1b_pre p1b_in vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm27 p1b p1b_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm28 p1b p1b_pre vdda vdda sg13_hv_pmos w=25u l=0.45u
xm29 p1e_in early1_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm30 p1e_in early1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm31 p1e_pre p1e_in vssa vssa sg13_hv_nmos w=3u l=0.45u
xm32 p1e_pre p1e_in vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm33 p1e p1e_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm34 p1e p1e_pre vdda vdda sg13_hv_pmos w=25u l=0.45u
xm35 p1eb_pre early1_n vssa vssa sg13_hv_nmos w=3u l=0.45u
xm36 p1eb_pre early1_n vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm37 p1eb p1eb_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm38 p1eb p1eb_pre vdda vdda sg13_hv_pmos w=25u l=0.45u

* phase 1 gap delay
* l=9u keeps the other phase off for 4 ns after this one falls, at ff_cold
xm39 gap1_n p1 vssa vssa sg13_hv_nmos w=0.5u l=9u
xm40 gap1_n p1 vdda vdda sg13_hv_pmos w=1.2u l=9u
xm41 gap1 gap1_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm42 gap1 gap1_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u

* phase 2 non-overlap nor
* ck ends the phase through a 1u nmos, while the 4u series pmos only start it
xm43 gate2 ck vssa vssa sg13_hv_nmos w=1u l=0.45u
xm44 gate2 gap1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm45 gate2_mid gap1 vdda vdda sg13_hv_pmos w=4u l=0.45u
xm46 gate2 ck gate2_mid vdda sg13_hv_pmos w=4u l=0.45u

* phase 2 late copy
* l=3u gives about 1 ns at tt, and the fast second stage sharpens the edge for the drivers
xm47 late2_n gate2 vssa vssa sg13_hv_nmos w=0.5u l=3u
xm48 late2_n gate2 vdda vdda sg13_hv_pmos w=1.2u l=3u
xm49 late2 late2_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm50 late2 late2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u

* phase 2 early nand
* the early phase falls with gate2 and rises with late2
xm51 early2_n late2 early2_mid vssa sg13_hv_nmos w=2u l=0.45u
xm52 early2_mid gate2 vssa vssa sg13_hv_nmos w=2u l=0.45u
xm53 early2_n late2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm54 early2_n gate2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u

* phase 2 drivers
* 10u/25u output stages give edges under 1 ns into 0.61 pF at ss_hot, with a fanout of about 3 per stage
xm55 p2_pre late2 vssa vssa sg13_hv_nmos w=3u l=0.45u
xm56 p2_pre late2 vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm57 p2 p2_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm58 p2 p2_pre vdda vdda sg13_hv_pmos w=25u l=0.45u
xm59 p2b_in late2 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm60 p2b_in late2 vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm61 p2b_pre p2b_in vssa vssa sg13_hv_nmos w=3u l=0.45u
xm62 p2b_pre p2b_in vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm63 p2b p2b_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm64 p2b p2b_pre vdda vdda sg13_hv_pmos w=25u l=0.45u
xm65 p2e_in early2_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm66 p2e_in early2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm67 p2e_pre p2e_in vssa vssa sg13_hv_nmos w=3u l=0.45u
xm68 p2e_pre p2e_in vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm69 p2e p2e_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm70 p2e p2e_pre vdda vdda sg13_hv_pmos w=25u l=0.45u
xm71 p2eb_pre early2_n vssa vssa sg13_hv_nmos w=3u l=0.45u
xm72 p2eb_pre early2_n vdda vdda sg13_hv_pmos w=7.5u l=0.45u
xm73 p2eb p2eb_pre vssa vssa sg13_hv_nmos w=10u l=0.45u
xm74 p2eb p2eb_pre vdda vdda sg13_hv_pmos w=25u l=0.45u

* phase 2 gap delay
* l=9u keeps the other phase off for 4 ns after this one falls, at ff_cold
xm75 gap2_n p2 vssa vssa sg13_hv_nmos w=0.5u l=9u
xm76 gap2_n p2 vdda vdda sg13_hv_pmos w=1.2u l=9u
xm77 gap2 gap2_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm78 gap2 gap2_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u

* strobe a
xm79 sa_n ckb vssa vssa sg13_hv_nmos w=1u l=0.45u
xm80 sa_n p2 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm81 sa_mid p2 vdda vdda sg13_hv_pmos w=4u l=0.45u
xm82 sa_n ckb sa_mid vdda sg13_hv_pmos w=4u l=0.45u
* 2u/5u drives one comparator clock input and its wire
xm83 sa_pre sa_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm84 sa_pre sa_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm85 sa sa_pre vssa vssa sg13_hv_nmos w=2u l=0.45u
xm86 sa sa_pre vdda vdda sg13_hv_pmos w=5u l=0.45u

* strobe b
xm87 sb_n ck vssa vssa sg13_hv_nmos w=1u l=0.45u
xm88 sb_n p1 vssa vssa sg13_hv_nmos w=1u l=0.45u
xm89 sb_mid p1 vdda vdda sg13_hv_pmos w=4u l=0.45u
xm90 sb_n ck sb_mid vdda sg13_hv_pmos w=4u l=0.45u
* 2u/5u drives one comparator clock input and its wire
xm91 sb_pre sb_n vssa vssa sg13_hv_nmos w=1u l=0.45u
xm92 sb_pre sb_n vdda vdda sg13_hv_pmos w=2.5u l=0.45u
xm93 sb sb_pre vssa vssa sg13_hv_nmos w=2u l=0.45u
xm94 sb sb_pre vdda vdda sg13_hv_pmos w=5u l=0.45u

* wire load
xw1 ckb vssa cparasitic c=2f
xw2 ck_n vssa cparasitic c=2f
xw3 ck vssa cparasitic c=2f
xw4 gate1 vssa cparasitic c=2f
xw5 gate1_mid vssa cparasitic c=2f
xw6 late1_n vssa cparasitic c=2f
xw7 late1 vssa cparasitic c=2f
xw8 early1_n vssa cparasitic c=2f
xw9 early1_mid vssa cparasitic c=2f
xw10 p1_pre vssa cparasitic c=2f
xw11 p1b_in vssa cparasitic c=2f
xw12 p1b_pre vssa cparasitic c=2f
xw13 p1e_in vssa cparasitic c=2f
xw14 p1e_pre vssa cparasitic c=2f
xw15 p1eb_pre vssa cparasitic c=2f
xw16 gap1_n vssa cparasitic c=2f
xw17 gap1 vssa cparasitic c=2f
xw18 gate2 vssa cparasitic c=2f
xw19 gate2_mid vssa cparasitic c=2f
xw20 late2_n vssa cparasitic c=2f
xw21 late2 vssa cparasitic c=2f
xw22 early2_n vssa cparasitic c=2f
xw23 early2_mid vssa cparasitic c=2f
xw24 p2_pre vssa cparasitic c=2f
xw25 p2b_in vssa cparasitic c=2f
xw26 p2b_pre vssa cparasitic c=2f
xw27 p2e_in vssa cparasitic c=2f
xw28 p2e_pre vssa cparasitic c=2f
xw29 p2eb_pre vssa cparasitic c=2f
xw30 gap2_n vssa cparasitic c=2f
xw31 gap2 vssa cparasitic c=2f
xw32 sa_n vssa cparasitic c=2f
xw33 sa_mid vssa cparasitic c=2f
xw34 sa_pre vssa cparasitic c=2f
xw35 sb_n vssa cparasitic c=2f
xw36 sb_mid vssa cparasitic c=2f
xw37 sb_pre vssa cparasitic c=2f

.ends clkgen
