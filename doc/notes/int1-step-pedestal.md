# Switch pedestal read as slow settling

int1_step read 92.75 ns at ss_cold, the whole integrating window, while x1A had settled to within 0.1% after about 66 ns. The measurement took the final value at the 50% point of the falling early phase. By then the opening virtual-ground switch, whose complement leads by up to 0.3 ns, had already moved x1A by 1.1 mV, more than the 0.72 mV tolerance, so no sample met it.

The window was moved to end 1 ns before that 50% point, before either gate starts to move, and the same run read 66.15 ns. The pedestal is charge injection and belongs to the sampled value, not to settling.

The bench now holds the integrating phase to the end of the run (int1-settling-ss-hot.md), so no switch opens inside the measured window. The post script keeps the 1 ns guard for a held phase that ends inside the run, and a test with a 1.1 mV kick just before that edge keeps it out.
