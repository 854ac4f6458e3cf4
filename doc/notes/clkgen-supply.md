# Supply current of the clock generator

clk_phases draws 118 uA at tt against the budget of about 100 uA. The eight switch-gate loads of 0.61 pF alone take 80 uA at 3.3 V and 5 MHz, and the drivers add 26 uA. Their 10u/25u output stages cannot shrink, because p1 and p2 already rise in 0.88 ns at ss_hot against the 1 ns limit on edges. The rest (input buffer, NOR and NAND gates, delays and strobes) is about 12 uA.

The budget can be met only with smaller switch gates or slower edges. It is kept open until the integrators fix the real gate load.
