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

## Decimator

The decimator in `rtl/decimator.sv` is a third-order cascaded integrator-comb (sinc3) filter that decimates the interleaved 10 MS/s stream by 20 to 14-bit words at 500 kS/s. It runs on CLK, which the chip that instantiates beltim and the decimator level-shifts into its 1.2 V domain together with DA and DB. DA is registered on the falling edge, about half a clock after it changes, and at each rising edge the three integrators take that DA and the present DB as two consecutive events, A first. After every tenth clock the three combs run once, and the word is latched with valid high for one clock.

| port | direction | width | function |
| --- | --- | --- | --- |
| clk | input | 1 | CLK, 5 MHz |
| rst_n | input | 1 | asynchronous reset, active low, clears every register |
| da | input | 1 | DA, path A's bit, 1 for a decision of +1 |
| db | input | 1 | DB, path B's bit |
| word | output | 14 | two's complement, changes at the rising edge at which valid rises |
| valid | output | 1 | high for one clock with each new word |

Each bit counts as +1 for 1 and -1 for 0, so a DC input u (in units of VREF, full scale at 1) reads a word of 8000 u, the gain 20^3 of the filter, and one LSB is VREF/8000. The registers wrap in 14 bits, and the output range of -8000 to 8000 fits them. The sinc3 window spans 58 events, so the first two words after reset see a partly empty window (1540 and 6860 for a full-scale input), and the third is the first whole one. rst_n must be released while DA and DB carry bits, because the integrators take both on the first rising edge after it (doc/notes/decimator-reset-inputs.md).

The model's decimator, `model/decimator.py`, repeats the filter bit for bit from the path decisions of `model/loop.py`. Three command benches judge it, each at tt alone, because the RTL benches see no process corner and the flow times the slow and fast corners itself.

| bench | what it runs | figures |
| --- | --- | --- |
| decim_bench | `benches/decim_bench.py`: the Icarus testbench `benches/decimator_tb.sv` drives DA and DB from three streams of 1200 path clocks of the model's event equations at k = 15/16 with fixed-seed capacitor mismatch (0.4 FS DC, a 0.5 FS 25 kHz sine, and the same sine with both bits changing 0.5 ns after their edges and the decimator's clock 1 ns late), and compares every word with the model's | failures, compared |
| decim_reset | `benches/decim_reset.py`: the reset test `benches/decimator_reset_tb.sv` holds the inputs unknown through reset, then drives random bits and samples all 15 output bits around every clock edge for 100 clocks after release | unknown_outputs |
| decim_flow | `flow/decimator/flow.py`: the stock OpenROAD flow for ihp-sg13g2 (`flow/decimator/config.mk`, repaired at the slow and fast corners) into `build/flow/decimator/`, then OpenSTA on the routed design at each corner alone with its SPEF and a derate of 5% (`flow/decimator/constraint.sdc`) | setup and hold slack at each corner, the derate in force, detailed-route violations |

The third case of decim_bench covers a decimator that takes DA on the rising edge, which then pairs each DB with the next DA. The planted fault decim_pairs_swapped (`tests/faults/decim_pairs_swapped.patch`) adds DB ahead of DA in the integrators, and decim_bench must fail on it.

The SDC takes DA as launched by the rising edge and DB by the falling edge, each within 20 ns, and the words as read by the rising edge, with 20 ns of output delay. The clock has 0.5 ns of uncertainty on setup and 0.1 ns on hold (doc/notes/decimator-flow-routing.md).

## Results

The figures below come from the runs named in each table. "Extracted" figures simulate the cells that signoff extracts from the drawn layouts (capacitance only), "schematic" figures the hand-written netlists with their wire estimates.

### Drawn cells, extracted

From `signoff run signoff/ota.toml` and `signoff run signoff/int1_pair.toml` in the `.ci/run` of commit 34ebe9f on a clean clone, on 2026-12-20 (the same figures as in the run of commit ae2c284). Both ended SIGNOFF PASS, with DRC and LVS passing on both cells and the planted layout fault caught.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| ota_phase_margin, worst of four configurations | at least 55 deg | 81.75 | 83.38 | 82.21 | 80.42 |
| ota_dc_gain (own row of ota.toml) | at least 50 dB | 75.38 | 73.03 | 75.45 | 77.16 |
| cmfb_phase_margin (own row of ota.toml) | at least 55 deg | 88.94 | 89.08 | 88.84 | 88.83 |
| int1_settling to 0.1% of the settled value | at most 80 ns | 56.06 | 79.02 | 60.79 | 44.17 |

The extraction adds 636 fF of wiring to the OTA and 7.5 pF to the pair. The first run of the pair, with the OTA's fixed load at 0.25 pF, read 81.14 ns at ss_hot. A 0.15 pF load read 77.20 ns but stopped a mismatch sample of mod_dc in the supply ramp (doc/notes/mod-dc-sample-ramp.md), so the OTA has 0.2 pF (doc/notes/int1-settling-extracted.md). The planted layout fault ota_quad_drain (a drain of the crossed input quad on the wrong folding node) was caught by LVS.

### Modulator and blocks, schematic

From `signoff run signoff/beltim.toml` in the same `.ci/run` of commit 34ebe9f, schematic, with the final OTA (1 um input pair, 0.2 pF fixed load). mod_dc is the command bench `python3 -m model.mod_dc`, which runs the 200-clock deck and then the model (model_agreement).

| row | limit | tt | ss_hot | ss_cold | ff_cold | tt, four mismatch samples |
| --- | --- | --- | --- | --- | --- | --- |
| ota_dc_gain | at least 50 dB | 75.38 | 73.03 | 75.56 | 77.15 | |
| ota_phase_margin, worst of four configurations | at least 55 deg | 80.87 | 82.56 | 81.27 | 79.42 | |
| cmfb_phase_margin, worst of four configurations | at least 55 deg | 87.02 | 87.29 | 87.02 | 86.79 | |
| int1_settling to 0.1% of the settled value | at most 80 ns | 46.92 | 66.13 | 51.71 | 35.93 | |
| mod_dc_typical and mod_dc_corners, error of the mean | at most 1% FS at tt, 2% FS | 0.0 | 0.0 | 0.5556 | 0.0 | 0.5556 in each |
| power | at most 5 mW at tt | 3.0188 | 2.7095 | 2.7015 | 3.3487 | 2.985 to 3.066 |
| startup | at most 3 us | 0.7995 | 0.6995 | 0.5995 | 0.7995 | 0.7995 to 1.0995 |
| model_agreement, x1A RMS model against transistors | at most 10% at tt | 1.219 | 3.065 | 2.899 | 3.144 | 1.09 to 20.4 |
| x1 and x2 peak, differential (printed only) | | 0.869, 0.488 V | 0.800, 0.441 V | 0.806, 0.509 V | 0.912, 0.475 V | at most 0.920, 0.541 V |

model_agreement is judged at tt without mismatch, as the row says. The model runs without offsets, so in the mismatch samples, whose OTAs carry their own offsets, it reads up to 20.4% from the transistors. ota_offset, a row of the project's own, read 3.33 mV (3 sigma about the mean of 30 fixed-seed samples at tt, limit 4 mV), and the stretch rows comparator_decision (at most 1.672 ns), clock_gap (at least 4.614 ns) and sampling_skew (at most 0.0737 ns) were met in the same run. The blocks' short benches also ran at nine crossed corners outside CI (doc/crossed_corners.md). The datasheet (doc/datasheet.md) has every row of the run, with the output delays of DA and DB.

### Behavioural model

The model (doc/model.md) runs the two-path event equations with finite OTA gain, incomplete settling and slewing of the first integrator, 3-sigma OTA offsets on both stages, 3-sigma path mismatch, sampling skew and a sampled-noise estimate from kT/C and .noise. Its command bench, `model`, takes every parameter from ngspice runs of the blocks at the same corner, through the signoff header and netlist. From the `model` bench in the `.ci/run` of commit 34ebe9f (model, on schematic block figures):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| sndr | at least 64 dB | 63.76 | 63.86 | 63.81 | 63.59 |
| state_swing | at most 1.2 V | 1.172 | 1.181 | 1.180 | 1.150 |
| fold_rejection (stretch) | at least 40 dB | 67.10 | 55.89 | 68.95 | 62.92 |

The bench's match analysis gives a 3-sigma OTA offset of 3.50 to 3.57 mV, and with it and the present 31.25 fF unit the SNDR row is missed at every corner (doc/notes/model-sndr.md). The k study (doc/k_study.md, `python3 -m model.k_study --offsets 2 3 3.33 4 5`) chose a 62.5 fF unit and a 2 mV offset, for 65.17 dB and 1.010 V in the ideal event equations. A review of that change found that four OTAs at the current its settling needs would take 5.6 mW, and it waits for a second OTA cell for int2 (doc/design_review.rst, Y1 to Y4). mod_dc is a command bench, `python3 -m model.mod_dc`, that runs the 200-clock deck and the model's parameter decks at the same corner and sample and prints model_error_pct: 1.219% at tt against the 10% row in the same run (model against schematic). The planted circuit fault int2_cross_x1_size (doc/model.md), which moves the state_swing row, was caught by the faults check of that run, with cross_dac_crossed and decim_pairs_swapped.

### Decimator

From decim_bench, decim_reset and decim_flow in the `.ci/run` of commit 34ebe9f, which gave the same figures as `signoff sim signoff/beltim.toml BENCH --corner tt` before. The first two simulate the RTL in Icarus against the model's decimator, and the flow's figures are OpenSTA's on the routed netlist.

| row | limit | figure |
| --- | --- | --- |
| decimator_bench, words unlike the model's | at most 0 | 0 |
| decimator_bench_compared, words compared | at least 100 | 360 |
| decimator_reset, unknown output bits after release | at most 0 | 0 (401 samples of 15 bits) |
| decimator_setup_slow, setup slack at the slow corner | at least 0 ns | 70.61 |
| decimator_hold_slow, hold slack at the slow corner | at least 0 ns | 0.607 |
| decimator_setup_fast, setup slack at the fast corner | at least 0 ns | 75.80 |
| decimator_hold_fast, hold slack at the fast corner | at least 0 ns | 0.195 |
| decimator_derate, derate in force | at least 5% | 5 |
| decimator_route, detailed-route violations | at most 0 | 0 |

The slow corner is the kit's sg13g2_stdcell_slow_1p08V_125C and the fast one sg13g2_stdcell_fast_1p32V_m40C. The routed block has 1394 cells (19,020 um2, 47% of a 201.6 um square core), and the flow took 7.9 and 8.7 minutes in two runs on two cores. The planted fault decim_pairs_swapped was caught by decimator_bench with 355 failing words of 360 (`signoff run` on a configuration holding only the decimator's benches and this fault, `--only faults`).

### Run time

One mod_dc run covers 200 path clocks after a 1 us supply ramp, then the model's parameter decks (35 to 66 s) and the model. In the `.ci/run` of commit 34ebe9f on a clean clone, eight at once on eight cores while the other benches waited, each run took, from its deck to its last figure:

| run | tt | ss_hot | ss_cold | ff_cold | tt samples 1 to 4 |
| --- | --- | --- | --- | --- | --- |
| minutes | 82.6 | 78.1 | 83.4 | 86.4 | 80.1, 77.9, 78.4, 77.9 |

The whole `.ci/run` took 5990 s (99.8 minutes) of the 120 allowed, of which the spec check of signoff/beltim.toml took 91 minutes and its faults check 6.6 minutes. The plan's budget is 40 minutes a run with eight at once (goal 25), and the specification aims at 30 minutes for CI, so both are missed. Looser solver tolerances end in a NaN in the Newton solution: an iterate runs away from a node held only by its capacitance, because the kit's PSP has no voltage limiting between Newton iterates and ngspice restarts a rejected step from its last iterate (doc/notes/mod-dc-timestep-nan.md). With a limiter of 1 V per iterate loaded into ngspice for a trial, chgtol 1e-13 cut the Newton iterations of the first 5 us by about 44%, which would bring a run near 45 minutes; that needs a PSP build with limiting or a simulator that restarts from the last accepted point, so no tolerance was relaxed. mod_dc runs on the schematics, because the extracted cells made it 1.48 times slower (doc/notes/mod-dc-extracted.md). Both stand on the pending list.

## Running it

The project needs ngspice 45 with the kit's OSDI models, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of `signoff/ota.toml`, `signoff/int1_pair.toml` and `signoff/beltim.toml` against the locked limits that each includes (`signoff/*.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
| --- | --- |
| `make run` | the 200-clock modulator at typical, with a line for each simulated microsecond and then its figures (over an hour on one core; see the run times above) |
| `make layout` | the drawn cells' GDS and their LVS schematics, in `build/` |
| `make test` | the layouts, the pytest cases, then `signoff run` on `signoff/beltim.toml` with `signoff/ota.toml` and `signoff/int1_pair.toml` beside it, whose logs follow; the last three lines are the verdicts. This is what CI runs (`.ci/run`) |
| `make plots` | the layout pictures and the datasheet's curves in `doc/`, the circuit curves from the runs that `make test` leaves in `build/signoff/` |
| `python3 doc/characteristics.py --run "WORDS"` | rewrites the characteristics table of doc/datasheet.md from the values.csv of the last `signoff run` of each configuration |
| `make sim BENCH=ota_ac CORNER=ss_hot` | one bench at one corner while designing |
| `make decim-bench`, `make decim-reset`, `make decim-flow` | the decimator's bench, reset test and flow, each through `signoff sim` at tt |
| `make crossed` | each block's short bench at the crossed corners of `benches/crossed_corners.toml`, outside CI |
| `tools/newton_watch.sh DECK` | ngspice on a deck that signoff wrote (its `run.sp` under `build/signoff/`), counting the Newton iterates that leave the supply range and naming the device of a NaN (doc/notes/mod-dc-timestep-nan.md) |
| `python3 -m model.k_study --offsets 2 3 3.33 4 5 > doc/k_study.md` | the behavioural model's k study (about 2 minutes on one core), which writes `doc/k_study.md` |
| `make sim BENCH=model CORNER=ss_hot` | the model's parameter decks and loop at one corner (under 2 minutes on one core) |

`make run` and `make test` install the Python packages they need. Each run leaves its decks, logs and data under `build/signoff/`.

## Status

Built: every analog block as transistors, the whole modulator, the benches for every transistor row, the drawn OTA and first-stage pair with their configurations of kind analog, the behavioural model with every effect of the specification, its tone analysis, the k study and its command bench, the sinc3 decimator with its bench, reset test and flow, and four planted faults (cross_dac_crossed and int2_cross_x1_size in circuits, ota_quad_drain in the layout, decim_pairs_swapped in the logic). Not built yet: the sizes that the k study asks for. The datasheet is doc/datasheet.md. The modulator bench runs on the schematics. `signoff/pending` lists each of these and every row that is not met, with its reason. The design review of the plan and the cases that cover it are in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.
