# Model SNDR under the row with the 31.25 fF unit

The model bench (`signoff sim signoff/beltim.toml model --corner CORNER`, model on schematic block figures) gives 63.76 dB at tt, 63.86 dB at ss_hot, 63.82 dB at ss_cold and 63.59 dB at ff_cold for the -6 dBFS tone, against the 64 dB row. The state row is met at every corner (1.150 to 1.181 V).

The loss comes from the untrimmed OTA offsets. The bench's match analysis gives 3.50 to 3.57 mV at 3 sigma, and opposite offsets on the two paths part their means, so the bit streams carry a large 5 MHz component. With the parameters of one tt run, the loop with every effect gave 63.82 dB and 1.157 V, and the same loop with the offsets set to zero gave 64.58 dB and 0.862 V. Without the noise estimate it gave 63.75 dB, and with an ideal amplifier and no skew 63.74 dB, so finite gain, settling, slewing, skew and the noise estimate move the SNDR by less than the 0.1 dB by which runs with nearly equal parameters differ. These four runs used `model.bench.loop_figures` directly on saved parameters and are not in CI.

This is the case that the k study predicted (doc/notes/k-study-offset-budget.md, 63.80 dB at 3.33 mV in the ideal event equations). The fix is the k study's choice, a 62.5 fF unit and a 2 mV 3-sigma offset, which needs a second OTA cell for int2 to stay within the power row (doc/design_review.rst, Y1 to Y4).

The first stage is now on the 62.5 fF unit, int2 has its own cell, ota2, and both cells have larger input pairs (doc/notes/ota-offset.md). While ota2 was still a copy of the first-cut ota, at the same 3.50 to 3.57 mV offset on both stages, the model bench (`signoff sim signoff/beltim.toml model --corner CORNER --samples 0`, model on schematic block figures) gave 64.15 to 64.43 dB over the four corners. With the resized cells, at 1.81 to 1.86 mV (ota) and 1.62 to 1.70 mV (ota2), the model bench in the `.ci/run` of commit 69ef514 read 65.00, 65.13, 65.38 and 64.98 dB at tt, ss_hot, ss_cold and ff_cold, and the row is met.
