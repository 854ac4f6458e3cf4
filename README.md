# beltim

beltim is a second-order switched-capacitor delta-sigma modulator for the precision ADC of a microcontroller, on IHP SG13G2 with sg13_hv devices (VDDA 3.0 to 3.6 V, -40 to 125 C). Two interleaved paths, A and B, run from one 5 MHz clock and sample the input on alternate clock edges. Together they form one 10 MS/s modulator with an oversampling ratio of 50 in a 100 kHz band, while no integrator is clocked faster than 5 MHz. The paths are derived by block digital filtering, and a cross-coupling coefficient k = 15/16 (15 of 16 unit capacitors) keeps the integrators' offsets from accumulating.

Every block is hand-written SPICE on the kit's devices, in `spice/`, one block a file, with the reason for each size beside the device. Benches are plain ngspice decks in `benches/`, and their measurements are Python scripts beside them.

## Block diagram

```
            +------------------------------+        +---------+
INP, INN -->| int1_pair                    |--x1A-->| int2 A  |--x2A--> comparator A --> DA
VREFP/N  -->|  path A, path B: Cs1, cross  |--x1B-->| int2 B  |--x2B--> comparator B --> DB
VCM      -->|  input, cross DAC, resonator,|<--x2---|         |            |
            |  one OTA each                |<--DA, DB (DAC selection)------+
            +------------------------------+        +---------+
CLK   --> clkgen --> p1, p2, early phases p1e, p2e, complements, strobes sa, sb
IBIAS --> bias   --> vbn, vbnc, vbpc, vbp to the four OTAs
```

Phase 1 is CLK high and phase 2 is CLK low. Path A holds in phase 1 and integrates in phase 2, and path B does the opposite. Each integrator adds its own event through noninverting delayed branches and the other path's event, weighted by k, through inverting nondelayed branches. The loop coefficients are a1 = 0.25, c = 0.5, b2 = 0.25 and a resonator g = 0.003.

| block | file | content |
| --- | --- | --- |
| ota | spice/ota.spice | NMOS-input folded cascode, switched-capacitor CMFB, 0.25 pF fixed load per side, four instances |
| bias | spice/bias.spice | four bias voltages from the 10 uA IBIAS |
| int1_pair | spice/int1_pair.spice | both first-stage integrators, Cs1 = 0.5 pF as 16 units, 15-unit cross capacitors, Cf1 = 2 pF |
| int2 | spice/int2.spice | second-stage integrator, Cf2 = 0.5 pF, two instances |
| comparator | spice/comparator.spice | StrongARM with a NAND SR latch, two instances |
| clkgen | spice/clkgen.spice | non-overlapping phases, early phases, strobes and drivers |
| tgate, dacsel | spice/tgate.spice, spice/dacsel.spice | transmission gate, and the gates that select VREFP or VREFN |
| beltim | spice/beltim.spice | the top level |

## Ports

| port | direction | value |
| --- | --- | --- |
| VDDA, VSSA | supply | 3.0 to 3.6 V, 0 V |
| INP, INN | input | VCM plus and minus half the differential input, 1 V differential peak at full scale, through 1 kOhm each |
| VREFP, VREFN | input | VCM + 0.5 V and VCM - 0.5 V |
| VCM | input | 1.5 V |
| IBIAS | input | 10 uA into the pin |
| CLK | input | 5 MHz, 0 to VDDA, 50% duty cycle |
| DA, DB | output | path bits at VDDA levels. DA changes just after the rising CLK edge and is taken on the falling edge, DB the reverse. The pair is read in the order A then B |

VCM, the references and the input must not rise ahead of VDDA, because the switches' junctions conduct into an unpowered VDDA.

## Results

Every figure below is from the schematic (no layout is drawn or extracted yet) and was printed by `signoff run signoff/beltim.toml` in one run of `.ci/run` on a clean clone of commit ada1b59, on 2026-12-20, with mod_dc at Gear, reltol 1e-4, trtol 20. The rows of OTA gain, phase margin and first-integrator settling bind on extracted netlists, so on the schematic they are not yet signed off (`signoff/pending`, int1_pair_layout). The behavioural model's rows and the decimator's rows are not built yet and stand on the pending list.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| ota_dc_gain | at least 50 dB | 72.55 | 70.31 | 72.59 | 74.33 |
| ota_phase_margin, worst of four configurations | at least 55 deg | 82.87 | 84.28 | 83.35 | 81.82 |
| cmfb_phase_margin, worst of four configurations | at least 55 deg | 87.56 | 88.13 | 87.57 | 87.26 |
| int1_settling to 0.1% of the value at the end of the phase | at most 80 ns | 61.17 | 79.68 | 66.15 | 48.35 |
| mod_dc_typical | at most 1% FS at tt | 0.0 | | | |
| mod_dc_corners | at most 2% FS | 0.0 | 0.0 | 0.0 | 0.0 |
| mod_dc_mismatch, four fixed-seed samples at tt | at most 2% FS | 0.5556, 0.0, 0.0, 0.0 | | | |
| power, VDDA | at most 5 mW at tt | 3.0189 | (2.7093) | (2.7015) | (3.3478) |
| startup | at most 3 us | 0.7995 | 0.6995 | 0.5995 | 0.7995 |
| comparator_decision (stretch, plan budget) | at most 3 ns | 1.081 | 1.672 | 1.091 | 0.7808 |
| clock_gap (stretch, plan budget) | at least 4 ns | 6.404 | 9.463 | 6.393 | 4.614 |
| sampling_skew (stretch, plan budget) | at most 0.2 ns | 0.01316 | 0.07366 | 0.004417 | 0.01841 |
| branch_signs (own row) | 0 wrong | 0 | | | |

Power in brackets is printed by the same runs but judged only at tt, as the specification states it. The mod_dc error is 0.0 where the mean of both streams over clocks 21 to 200 is exactly 0.4 (252 ones of 360 bits); one bit more or less is 0.56% FS. The largest differential states of these runs are 0.94 V (x1) and 0.53 V (x2), in the mismatch samples.

The blocks' short benches also ran at nine crossed corners outside CI, all within the same limits (doc/crossed_corners.md).

### OTA with the 1 um input pair

After the run above, the OTA's input pair was made 100 um by 1 um instead of 56 um by 1.8 um, at the same area and current (doc/notes/int1-settling-ss-hot.md). int1_step now measures against the settled value of a phase held for 1 us, ota_ac and cmfb_ac hold the integrators' transmission gates in their networks, and ota_offset is a row of the project's own. The figures below are from the schematic, one `signoff sim signoff/beltim.toml BENCH --corner CORNER` run each, on 2026-12-20. mod_dc was not rerun with this OTA.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| ota_dc_gain | at least 50 dB | 75.38 | 73.03 | 75.56 | 77.15 |
| ota_phase_margin, worst of four configurations | at least 55 deg | 81.35 | 82.98 | 81.74 | 80.0 |
| cmfb_phase_margin, worst of four configurations | at least 55 deg | 87.41 | 87.68 | 87.42 | 87.17 |
| int1_settling to 0.1% of the settled value | at most 80 ns | 47.45 | 67.55 | 52.44 | 37.18 |
| ota_offset, 3 sigma about the mean of 30 samples (own row) | at most 4 mV | 3.33 | | | |

With the first-cut OTA the same int1_step read 86.08 ns at ss_hot and ota_offset read 4.01 mV (doc/notes/ota-offset.md). The plan's budgets for the OTA are 56 dB, 60 degrees and 70 ns at ss_hot on the schematic. The supply current did not change. An operating point of one OTA with the bias in the unity-gain feedback of ota_offset draws 262.9 uA from VDDA at tt with either input pair, of which the bias takes 60.7 uA, so the four OTAs take 0.81 mA of the 1.1 mA budget and the modulator's power is expected to stay near 3.02 mW.

### Run time of the 200-clock modulator

The plan budgets 8 minutes for one mod_dc run. The runs of the CI run above, eight at once on eight cores, took:

| run | tt | ss_hot | ss_cold | ff_cold | tt samples 1 to 4 |
| --- | --- | --- | --- | --- | --- |
| minutes | 75 | 71 | 76 | 80 | 75, 74, 74, 75 |
| time points | 128,377 | 119,379 | 126,987 | 134,156 | about 128,000 each |

The whole `.ci/run` took 104 minutes, against the 30 that the specification aims at and near the 120 that a CI run may take. Before trtol was raised from 7 to 20, the runs at tt, its four samples, ss_cold and ff_cold, seven at once, took 99 to 100 minutes each and gave the same error, stream means and start-up at tt, and power within 0.01% (3.0186 mW against 3.0189 mW). doc/notes/mod-dc-run-time.md lists the options tried and why looser tolerances were not kept.

## Running it

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of `signoff/beltim.toml` against the locked limits in `signoff/beltim.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
| --- | --- |
| `make run` | the 200-clock modulator at typical, with a line for each simulated microsecond and then its figures (over an hour on one core; see the run times above) |
| `make test` | the pytest cases, then `signoff run signoff/beltim.toml`, which is what CI runs (`.ci/run`) |
| `make sim BENCH=ota_ac CORNER=ss_hot` | one bench at one corner while designing |
| `make crossed` | each block's short bench at the crossed corners of `benches/crossed_corners.toml`, outside CI |
| `python3 -m model.k_study --offsets 2 3 3.33 4 5 > doc/k_study.md` | the behavioural model's k study (about 2 minutes on one core), which writes `doc/k_study.md` |

`make run` and `make test` install the Python packages they need. Each run leaves its decks, logs and data under `build/signoff/`.

## Status

Built: every analog block as transistors, the whole modulator, and the benches for every transistor row. The behavioural model (`model/`) has its ideal event equations with capacitor ratios, path mismatch and OTA offsets, its tone analysis and the k study. Not built yet: the model's finite gain, settling and kT/C noise and its command bench, the sinc3 decimator, the drawn int1_pair with its extraction, the datasheet and three of the planted faults. `signoff/pending` lists each of them and every row that is not met, with its reason. The design review of the plan and the cases that cover it are in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.
