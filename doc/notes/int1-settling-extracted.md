# First-integrator settling on the extracted pair

The first run of int1_step on the extracted int1_pair (`signoff run signoff/int1_pair.toml`, OTA with the 1 um input pair and a fixed load of 0.25 pF per side) read 81.14 ns at ss_hot against the 80 ns row, 56.97 ns at tt and 61.36 ns at ss_cold. The schematic read 67.55 ns at ss_hot, so the layout added 13.6 ns. The extraction puts about 0.18 pF of wiring on each first-stage output and 0.12 to 0.14 pF on each virtual ground, against the 2 fF and 10 fF estimates of the schematic.

The OTA's fixed load was reduced to 0.15 pF per side (10 um square), since the drawn wiring now supplies the rest of the load that holds the phase margin of the fast configurations. The next run read 77.20 ns at ss_hot, 54.95 ns at tt, 59.68 ns at ss_cold and 43.04 ns at ff_cold on the extracted pair, and 65.2 ns at ss_hot on the schematic. The worst phase margin of ota_ac fell from 80.8 to 79.87 degrees on the extracted OTA and from 80.0 to 78.71 degrees on the schematic, both at ff_cold.
