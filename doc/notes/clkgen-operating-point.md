# Operating point of the clock bench

With vdda at its full value from the start, the operating point of clk_phases failed at ff_cold (gmin and source stepping failed, then the transient operating point stopped with "timestep too small" at clk), and the run produced no waveform. The non-overlap NOR pair and the two comparator latches on the strobes each have several DC solutions, and the solver converged to none of them.

Both benches now ramp vdda (and the comparator supply) from zero over 10 ns. At zero supply the operating point is trivial, the clock generator takes its state from clk during the ramp, and clk_phases skips the first two clocks. comp_decision starts its latch with a first strobe at -0.5 V and measures only the strobes after it.
