# Merged fingers in the extracted netlists

Magic's netlist of a drawn cell lists every finger of a transistor as a device of its own, and each PSP instance brings its own evaluation and about seven inner nodes. tools/merge_fingers.py joins each group of parallel fingers (the same model, gate, bulk and length, and the same drain and source in either order) into one device with w, ng and the junction areas and perimeters summed, the areas of a flipped finger going to the other side, and copies every other line, every capacitance included. make writes the merged netlists to build/merged/ after `signoff extract`. signoff/ota.toml and signoff/int1_pair.toml keep Magic's own netlist. signoff/beltim.toml named the merged netlists (`extracted`) in the `.ci/run` of commit 6791eac, where two of the project's own rows failed (README), so it simulates the schematics again.

| cell | transistors in Magic's netlist | merged | schematic |
| --- | --- | --- | --- |
| ota | 180 | 29 | 29 |
| int1_pair | 520 | 218 | 218 |

The sums of w per model and the total capacitance outside the transistors are the same in both netlists (tests/test_merge_fingers.py checks both on the OTA).

The OTA alone at tt, at its operating point in unity feedback with 1 pF loads (a deck outside signoff), gave the same operating point within 2 uV and the same supply current on both netlists, 78.997 and 78.994 dB of gain, and 153.46 and 153.01 MHz of unity-gain frequency. The phase margin moved from 60.16 to 59.10 degrees. Nearly all of that difference comes from the input pair: with its fingers kept apart and everything else merged, the deck read 60.11 degrees. One PSP device of ng = 40 couples its source to its drain by more than forty devices of one finger with the same summed sizes (297 against 245 fF on one half of the pair with the junction areas set to zero), so the merged netlist is not exactly Magic's at high frequency. The schematic draws the pair as ng = 40 too. In ota_ac's configurations at tt the merged OTA read 97.41 and 80.80 degrees where Magic's read 97.62 and 80.74 degrees (int1 integrating and holding, the ota_ac deck with only the OTA's netlist swapped), within the 0.5 degrees allowed between the two. The README gives both netlists' figures at every corner from the CI run.

In the CI run the two netlists agreed within 0.31 degrees and 0.01 dB in ota_ac and cmfb_ac at every corner, and int1_step within 0.07 ns at ss_hot, ss_cold and ff_cold. At tt the merged pair settled to 0.1% in 49.38 ns against 49.98 ns on Magic's netlist, 0.60 ns apart where 0.5 ns is allowed. Near the 0.1% band the error falls by about 0.017% of the step a nanosecond, so a tail 0.01% of the step smaller crosses it 0.6 ns sooner. The likely cause is the same input-pair coupling. A cap on the fingers a merged device may hold, which brings the pair's coupling back within 1% of the separate fingers at two fingers a device, was not tried, and the miss stands.

## Two rows failed on the merged cells

With signoff/beltim.toml on the merged netlists (`.ci/run` of commit 6791eac, extracted), branch_signs found path A's resonator packet (int1a_own_x2) at -0.0006 against -0.003, outside the 30% it allows, while path B's was within it, and ota_offset read -2.235 mV at 3 sigma of 30 samples against 2 mV. Both rows pass on the schematics. LVS matches the pair, so the resonator's small packet comes from the extracted wiring around its single 12 fF plate, and the offset may be the 30-sample estimate's scatter (about 13% at one sigma) about the 1.84 mV that the model's match analysis gives on the same OTA. signoff/beltim.toml therefore simulates the schematics again and modulator_extracted stays pending. The branch_signs failure was later traced to the bench (branch-sign-decision-edges.md): a reference clock of the resonator test lacked a decision edge, which couples about 5 mV into path A's first state on the drawn pair. With the v tests moved after the other tests the merged pair meets the row at tt (outside CI). A reading of the merged netlist's capacitances (not a simulation) finds one asymmetry near the resonators: the plates between path A's resonator capacitors and their switches couple about 34 fF each to the four phase lines p1, p1b, p2 and p2b, and path B's about 17 fF, against 11.5 fF of resonator capacitance. Whether that moves the packet that branch_sign reads was not simulated.

`signoff sim` of ota_offset with 200 samples at tt (outside CI, the merged OTA in a configuration like benches/beltim_merged.toml, and signoff/beltim.toml for the schematic) gave a standard deviation of 0.666 mV on the extracted OTA (-2.01 to +1.81 mV at 3 sigma about the mean) and 0.595 mV on the schematic (-1.81 to +1.76 mV). The two netlists have the same device sizes, so the draws differ by the devices' names alone, and the two estimates lie about 1.7 standard errors apart. Either way the OTA's 3-sigma offset sits at about 1.8 to 2.0 mV against the 2 mV row, and the 30 samples of CI decide whether a netlist meets it. Meeting the row on the drawn cell with margin needs a larger input pair or current sources, which is not done.
