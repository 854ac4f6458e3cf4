# beltim

beltim is a second-order switched-capacitor delta-sigma modulator for the precision ADC of a microcontroller, on IHP SG13G2 with sg13_hv devices (VDDA 3.0 to 3.6 V, -40 to 125 C). Two interleaved paths, A and B, run from one 5 MHz clock and sample the input on alternate clock edges. Together they form one 10 MS/s modulator with an oversampling ratio of 50 in a 100 kHz band, while no integrator is clocked faster than 5 MHz. The paths are derived by block digital filtering, and a cross-coupling coefficient k = 15/16 (15 of 16 unit capacitors) keeps the integrators' offsets from accumulating.

Every block is hand-written SPICE on the kit's devices, in `spice/`, one block a file, with the reason for each size beside the device. The OTA and the first-stage pair are drawn by short KLayout scripts in `layout/`. Benches are plain ngspice decks in `benches/`, and their measurements are Python scripts beside them. The behavioural model is a Python package in `model/`.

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
| ota | spice/ota.spice | NMOS-input folded cascode with a 100 um by 1 um input pair, switched-capacitor CMFB, 0.2 pF fixed load per side, four instances; drawn |
| bias | spice/bias.spice | four bias voltages from the 10 uA IBIAS |
| int1_pair | spice/int1_pair.spice | both first-stage integrators, Cs1 = 0.5 pF as 16 units of 4.51 um square, 15-unit cross capacitors, Cf1 = 2 pF; drawn |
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

## Layout

Two cells are drawn, each by a script that make runs into `build/layout/` (`make layout`), with the kit's PCells. Both join each device terminal to a horizontal metal-2 track of its net through an upright column of its own, in a channel between the rows of devices.

| cell | script | size | content |
| --- | --- | --- | --- |
| ota | layout/ota.py | 99.9 um by 63.8 um | a row of current sinks and the tail, a row of the input pair as a crossed quad with the nmos cascodes and CMFB switches, the channel, the pmos row, and the six capacitors |
| int1_pair | layout/int1_pair.py | 294.8 um by 305.3 um | two OTA copies mirrored about the pair's axis, the switches and selection gates of both paths in rows under and over the channel, each pmos over its nmos, and the capacitor array with Cf1 beside it |

The array holds the 184 first-stage units in 16 rows of 12 between a ring of dummy units, whose plates are tied to VSSA. Each row carries one top plate (path A or B, positive or negative side), in the row order Ap Bp Bn An An Bn Bp Ap twice, so that the rows of each plate have the array's centre as their centroid. Along each row the three branches alternate in the pattern s i d s i d d i s d i s (sample, cross input, cross DAC), which is symmetric about the upright axis. One cross input and one cross DAC unit of each plate stay empty, mirrored between the paths. The four Cf1 stand crossed about the array (A positive top left, A negative bottom right, B the other two), so that each path's pair of them has the array's centre. The top plates leave each row on a top-metal strip through a via slot to metal 4, on the side of their path, and both paths' wires are mirror images. In the extraction of the CI run of commit ae2c284 the wiring on the four top-plate nodes is 176 to 194 fF, on the four virtual grounds 116 to 135 fF and on the four outputs 163 to 182 fF. The virtual grounds pair up across the mirror with the sides exchanged (A positive with B negative, 116 fF, and A negative with B positive, 131 to 135 fF), since each OTA reaches one Cf1 beside it and one across the array.

![OTA layout](doc/ota_layout.png)

![int1_pair layout](doc/int1_pair_layout.png)

The pictures are made by `make plots` (layout/render.py). The drawn cells are compared by LVS with their schematics less the wire estimates, which make writes to `build/lvs/`.

## Results

The figures below come from the runs named in each table. "Extracted" figures simulate the cells that signoff extracts from the drawn layouts (capacitance only), "schematic" figures the hand-written netlists with their wire estimates.

### Drawn cells, extracted

From `signoff run signoff/ota.toml` and `signoff run signoff/int1_pair.toml` in the `.ci/run` of commit ae2c284 on a clean clone, on 2026-12-20. Both ended SIGNOFF PASS, with DRC and LVS passing on both cells and the planted layout fault caught.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| ota_phase_margin, worst of four configurations | at least 55 deg | 81.75 | 83.38 | 82.21 | 80.42 |
| ota_dc_gain (own row of ota.toml) | at least 50 dB | 75.38 | 73.03 | 75.45 | 77.16 |
| cmfb_phase_margin (own row of ota.toml) | at least 55 deg | 88.94 | 89.08 | 88.84 | 88.83 |
| int1_settling to 0.1% of the settled value | at most 80 ns | 56.06 | 79.02 | 60.79 | 44.17 |

The extraction adds 636 fF of wiring to the OTA and 7.5 pF to the pair. The first run of the pair, with the OTA's fixed load at 0.25 pF, read 81.14 ns at ss_hot. A 0.15 pF load read 77.20 ns but stopped a mismatch sample of mod_dc in the supply ramp (doc/notes/mod-dc-sample-ramp.md), so the OTA has 0.2 pF (doc/notes/int1-settling-extracted.md). The planted layout fault ota_quad_drain (a drain of the crossed input quad on the wrong folding node) was caught by LVS.

### Modulator and blocks, schematic

From `signoff run signoff/beltim.toml` in the same `.ci/run` of commit ae2c284, schematic, with the final OTA (1 um input pair, 0.2 pF fixed load).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| ota_dc_gain | at least 50 dB | 75.38 | 73.03 | 75.56 | 77.15 |
| ota_phase_margin, worst of four configurations | at least 55 deg | 80.87 | 82.56 | 81.27 | 79.42 |
| cmfb_phase_margin, worst of four configurations | at least 55 deg | 87.02 | 87.29 | 87.02 | 86.79 |
| int1_settling to 0.1% of the settled value | at most 80 ns | 46.92 | 66.13 | 51.71 | 35.93 |

ota_offset, a row of the project's own, read 3.33 mV (3 sigma about the mean of 30 fixed-seed samples at tt, limit 4 mV) with the 1 um input pair and the 0.25 pF load, whose size does not enter the DC offset (`signoff sim signoff/beltim.toml ota_offset --corner tt --samples 30`).

The whole modulator's rows (mod_dc) last finished, with the first-cut OTA, in the CI run of commit ada1b59: 0.0% FS at every corner, at most 0.5556% FS over the four mismatch samples, 3.0189 mW at tt and start-up within 0.7995 us. With the final OTA, the first 5 us of mod_dc ran through at all four corners and samples (`signoff sim signoff/beltim.toml mod_dc` with the stop time cut to 5.05 us), and the whole runs of the CI run of ae2c284 had not finished when this was written (see Run time). The blocks' short benches also ran at nine crossed corners outside CI (doc/crossed_corners.md).

### Behavioural model

The model's k study (doc/k_study.md, `python3 -m model.k_study --offsets 2 3 3.33 4 5`) runs the two-path event equations with 3-sigma OTA offsets of opposite sign on the two paths, on both stages, and a 3-sigma difference between the first-stage DAC weights of the paths. At k = 15/16, the measured 3.33 mV offset and the present 31.25 fF unit it gives 63.80 dB for a -6 dBFS 10 kHz tone and a largest state of 1.189 V, so the present sizes miss the 64 dB row. The study's choice, a 62.5 fF unit and a 2 mV offset, gives 65.17 dB and 1.010 V. A review of that change found that four OTAs at the current its settling needs would take 5.6 mW, and it waits for a second OTA cell for int2 (doc/design_review.rst, Y1 to Y4). The model has no finite gain, settling or noise yet, and its command bench and the model rows are not built.

### Run time

One mod_dc run covers 200 path clocks after a 1 us supply ramp. In the CI run of commit ada1b59, eight at once on eight cores, the runs took:

| run | tt | ss_hot | ss_cold | ff_cold | tt samples 1 to 4 |
| --- | --- | --- | --- | --- | --- |
| minutes | 75 | 71 | 76 | 80 | 75, 74, 74, 75 |

and the whole `.ci/run` took 104 minutes. In the `.ci/run` of commit ae2c284 (final OTA, the drawn cells' configurations running beside), started at 15:33, the four corner runs had reached 33 to 37 us of their 41 us after 71 to 72 minutes and the four samples 33 us after 65 minutes, all without a failure, at 16:49. The runs at tt, ss_hot and ss_cold then finished in 81, 78 and 81 minutes (schematic; error_pct_fs 0.0, 0.0 and 0.5556% FS against 1% and 2%, power 3.0188 mW at tt, start-up 0.7995 us at most), and at 16:59, when this was written, ff_cold and the four samples were at 39 to 40 us after 75 to 82 minutes, so the whole `.ci/run` time is not known. ff_cold, run afterwards on the same circuit with one to six ngspice runs on the machine (`signoff sim signoff/beltim.toml mod_dc --corner ff_cold --samples 0`), took 88 minutes and gave 0.0% FS, 3.3487 mW and start-up at 0.7995 us. At that pace each run takes 80 to 90 minutes, and the whole `.ci/run` about 100 minutes. The plan's budget is 40 minutes a run with eight at once (goal 25), and the specification aims at 30 minutes for CI. Looser solver tolerances end in a NaN in the Newton solution, where an iterate runs away from a node held only by its capacitance because the kit's PSP has no voltage limiting (doc/notes/mod-dc-timestep-nan.md), so none was relaxed, and mod_dc runs on the schematics because the extracted cells made it 1.48 times slower (doc/notes/mod-dc-extracted.md). Both stand on the pending list.

## Running it

The project needs ngspice 45 with the kit's OSDI models, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of `signoff/ota.toml`, `signoff/int1_pair.toml` and `signoff/beltim.toml` against the locked limits that each includes (`signoff/*.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
| --- | --- |
| `make run` | the 200-clock modulator at typical, with a line for each simulated microsecond and then its figures (over an hour on one core; see the run times above) |
| `make layout` | the drawn cells' GDS and their LVS schematics, in `build/` |
| `make test` | the layouts, the pytest cases, then `signoff run` on `signoff/beltim.toml` with `signoff/ota.toml` and `signoff/int1_pair.toml` beside it, whose logs follow; the last three lines are the verdicts. This is what CI runs (`.ci/run`) |
| `make plots` | the layout pictures in `doc/` |
| `make sim BENCH=ota_ac CORNER=ss_hot` | one bench at one corner while designing |
| `make crossed` | each block's short bench at the crossed corners of `benches/crossed_corners.toml`, outside CI |
| `tools/newton_watch.sh DECK` | ngspice on a deck that signoff wrote (its `run.sp` under `build/signoff/`), counting the Newton iterates that leave the supply range and naming the device of a NaN (doc/notes/mod-dc-timestep-nan.md) |
| `python3 -m model.k_study --offsets 2 3 3.33 4 5 > doc/k_study.md` | the behavioural model's k study (about 2 minutes on one core), which writes `doc/k_study.md` |

`make run` and `make test` install the Python packages they need. Each run leaves its decks, logs and data under `build/signoff/`.

## Status

Built: every analog block as transistors, the whole modulator, the benches for every transistor row, the drawn OTA and first-stage pair with their configurations of kind analog, the behavioural model's event equations with capacitor ratios, OTA offsets and path mismatch, its tone analysis and the k study, and two planted faults (cross_dac_crossed in a circuit, ota_quad_drain in the layout). Not built yet: the sizes that the k study asks for, the model's finite gain, settling and kT/C noise and its command bench, the sinc3 decimator, the datasheet and two planted faults. The modulator bench runs on the schematics. `signoff/pending` lists each of these and every row that is not met, with its reason. The design review of the plan and the cases that cover it are in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.
