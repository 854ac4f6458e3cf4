# Bias lines loaded by large current sources

The first sizing of ota2 met its offset budget with large load devices, among them pmos sources of 144 um by 5 um. Each has about 2.4 pF of gate capacitance, so the two int2 OTAs put 9.5 pF on vbp besides the 3.8 pF of the two first-stage OTAs. The bias generator charges its lines from 10 uA branches, and with that load int1_step at ss_hot (`signoff sim signoff/beltim.toml int1_step --corner ss_hot`, schematic) read 84.29 ns, and x1A still drifted by 7.3 uV over the last 200 ns of the hold. When the input step came, 1.1 us after the supply ramp, vbp stood 58 mV above its settled value and vbn 78 mV below it, so the first-stage tail carried less than its current and kept changing through the step. The same deck run with ngspice outside signoff, with the first-cut int2 OTA in place, read 62.99 ns.

The int2 sources were made 86.4 um by 3 um (0.86 pF of gate each), and the input pair was enlarged from 400 to 480 um2 to keep the offset budget. The same bench, run with ngspice at ss_hot outside signoff on identical decks, then read 65.74 ns, and the lines had settled before the step.

| int2 sources | gate on vbp from ota2 | settle_ns at ss_hot |
| --- | --- | --- |
| 144 um by 5 um | 9.5 pF | 84.29 |
| 86.4 um by 3 um, kept | 3.4 pF | 65.74 to 66.35 |
| 72 um by 2.5 um | 2.4 pF | 64.97 |
| first-cut ota2 (72 um by 2.5 um, 100 um2 pair) | 2.4 pF | 62.99 |

The 65.74 ns is with the 480 um2 pair and 66.35 ns with a 400 um2 pair. The start-up row of mod_dc depends on the same lines and was not rerun with these sizes.
