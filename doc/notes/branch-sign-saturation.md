# Saturation in the branch-sign bench

The first branch_sign held the decisions at va = +1 and vb = -1 between the test clocks, so each state drifted only by (1 - k) a1 per clock. With the cross DAC of int1 path B wired crossed, that drift became (1 + k) a1, or 0.48 V per clock, and x1B reached the OTA rails within a few clocks. The bench then reported all six int1b branches wrong instead of the one that was.

Every DAC branch sees a decision of magnitude one in every clock, so held decisions turn any sign error in a DAC branch into a runaway. The decisions now alternate every clock, which keeps the states bounded for either sign of every branch. Because the baseline change then alternates as well, each packet is taken against the clocks two before and two after the test clock, and the six test clocks (5, 6, 9, 12, 13 and 16) are placed so that no state is disturbed in those reference clocks. With the crossed cross DAC, branch_sign reports int1b_cross_v alone.
