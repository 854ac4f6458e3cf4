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

With these sizes, the bias lines carry about 5 pF (vbp) and 6 pF (vbn) of OTA gate, against 3.3 pF and 2.9 pF in the first cut, and they were charged from 10 uA and 20 uA branches. The first 5.05 us of mod_dc (the deck that `signoff sim signoff/beltim.toml mod_dc` writes, stop time cut, schematic, all four corners and the four mismatch samples) then stopped with "Timestep too small ... trouble with node vcm" at 0.828 us in mismatch sample 4, and before the reference selection was put back to its first sizes also at ff_cold and in sample 1 (0.824 to 0.829 us). tools/newton_watch.sh on the sample-4 deck showed a non-finite result in a reset switch of int2B, with its iterates at 1e5 V, at the moment the int2 outputs rose from 0.28 V to 0.66 V within 30 ns: the int2 OTAs woke only late in the ramp, when the lines caught up, and the abrupt start drove the capacitive switch nodes into the run-away of doc/notes/mod-dc-timestep-nan.md.

Every branch of the bias generator now carries twice its current at the same density (its output voltages unchanged, 50 uA more from the supply). The same eight decks, with only the bias cell changed and the stop time at 1.3 us, ran through the ramp at every corner and in every sample (ngspice outside signoff, schematic).
