# Offset and path-mismatch budget at k = 15/16

The model's k study (`python3 -m model.k_study > doc/k_study.md`, behavioural model, ideal event equations) shows that the first cut's budget misses both model rows. With a 3-sigma OTA offset of 4 mV on every OTA, opposite on the two paths, the 31.25 fF unit and 3-sigma path mismatch, k = 15/16 gives 63.40 dB against the 64 dB row and a largest state of 1.217 V against the 1.2 V row. No k of 7/8, 15/16, 31/32 or 1 reaches 65 dB at 4 mV, even with a unit of 4x.

There are two causes. Opposite offsets part the two paths' means by (1 + 2k)/(1 - k) times the offset difference, 46 times at k = 15/16, so the bit streams carry a large 5 MHz component and the states swing wider. An int2 offset of the other sign than int1's in the same path is the worse pattern, and it brings the states to 1.22 V at 4 mV. Path mismatch costs SNDR through one combination only, the difference between the int1 DAC weights of events A and B (Cs1 of one path against the cross DAC capacitor of the other), which folds the quantization noise near 5 MHz into the band. At 3 sigma of that difference with the 31.25 fF unit it takes 1.8 dB at k = 15/16, while a gain error common to a path costs almost nothing.

The study's choice is k = 15/16, a 3-sigma OTA offset of 2 mV (about 400 um2 per input device if the pair sets the offset) and a unit of 2x (62.5 fF, so Cs1 = 1 pF and Cf1 = 4 pF), for 65.17 dB and 1.010 V. That is 0.17 dB over the 65 dB target, well inside the 1.1 dB by which such a case moves between tone phases, and a unit of 4x gives 65.63 dB. The circuits are not changed yet. Twice the first-stage capacitance is twice the load that the OTA settles in the integrating phase, and a larger input pair adds to the virtual-ground capacitance, so the settling and current budgets must be redone first. The OTA mismatch bench then read 3.33 mV at 3 sigma (ota-offset.md), and doc/k_study.md was made again with that offset added (`python3 -m model.k_study --offsets 2 3 3.33 4 5`): at k = 15/16 and the present unit it gives 63.80 dB and 1.189 V. A review of the study's choice (doc/design_review.rst, Y1 to Y4) found that four OTAs at the current its settling needs would take 5.6 mW, so the change waits for a second OTA cell for int2.

The sizes are now in the schematics: int1 uses ota with 400 um2 input devices at 80 uA each, and int2 uses ota2 at the first cut's current with 480 um2 input devices. On the schematic, int1_step reads 65.74 ns at ss_hot and ota_offset 1.674 mV and 1.605 mV at 3 sigma for the two cells (ota-offset.md, int1-switches-62fF.md, bias-line-load.md).
