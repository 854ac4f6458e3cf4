# First-integrator settling on the extracted pair

The first run of int1_step on the extracted int1_pair (`signoff run signoff/int1_pair.toml`, OTA with the 1 um input pair and a fixed load of 0.25 pF per side) read 81.14 ns at ss_hot against the 80 ns row, 56.97 ns at tt and 61.36 ns at ss_cold. The schematic read 67.55 ns at ss_hot, so the layout added 13.6 ns. The extraction puts about 0.18 pF of wiring on each first-stage output and 0.12 to 0.14 pF on each virtual ground, against the 2 fF and 10 fF estimates of the schematic.

The three loads tried, each a `signoff run signoff/int1_pair.toml` on the extracted pair:

| fixed load per side | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| 0.25 pF | 56.97 | 81.14 | 61.36 | |
| 0.15 pF | 54.95 | 77.20 | 59.68 | 43.04 |
| 0.2 pF | 56.06 | 79.02 | 60.79 | 44.17 |

The 0.15 pF load stopped the fourth mismatch sample of mod_dc in the supply ramp (mod-dc-sample-ramp.md), so the OTA keeps 0.2 pF, which meets the row by about 1 ns at ss_hot.
