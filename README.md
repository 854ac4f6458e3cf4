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
| ota | spice/ota.spice | first-stage OTA: NMOS-input folded cascode with a 400 um by 1 um input pair at 80 uA a device, switched-capacitor CMFB with half of each sink under its control, 0.2 pF fixed load per side, two instances; drawn |
| ota2 | spice/ota2.spice | int2's OTA: the same folded cascode with a 480 um by 1 um pair at 40 uA a device, two instances; not drawn (pending) |
| bias | spice/bias.spice | four bias voltages from the 10 uA IBIAS, in 20 uA and 40 uA branches |
| int1_pair | spice/int1_pair.spice | both first-stage integrators, Cs1 = 1 pF as 16 units of 62.5 fF (6.4 um square), 15-unit cross capacitors, Cf1 = 4 pF; drawn |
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
| ota | layout/ota.py | 165.0 um by 64.6 um | a row of current sinks and the tail, a row of the input pair as a crossed quad with the nmos cascodes and CMFB switches, the channel, the pmos row, and the six capacitors |
| int1_pair | layout/int1_pair.py | 426.6 um by 358.3 um | two OTA copies mirrored about the pair's axis, the switches and selection gates of both paths in rows under and over the channel, each pmos over its nmos, and the capacitor array with Cf1 beside it |

The array holds the 184 first-stage units in 16 rows of 12 between a ring of dummy units, whose plates are tied to VSSA. Each row carries one top plate (path A or B, positive or negative side), in the row order Ap Bp Bn An An Bn Bp Ap twice, so that the rows of each plate have the array's centre as their centroid. Along each row the three branches alternate in the pattern s i d s i d d i s d i s (sample, cross input, cross DAC), which is symmetric about the upright axis. One cross input and one cross DAC unit of each plate stay empty, mirrored between the paths. The four Cf1 stand crossed about the array (A positive top left, A negative bottom right, B the other two), so that each path's pair of them has the array's centre. The top plates leave each row on a top-metal strip through a via slot to metal 4, on the side of their path, and both paths' wires are mirror images. The array's units are 6.4 um square on an 8.1 um pitch and Cf1 is 51.57 um square. In the extraction of the `.ci/run` of commit 69ef514, counting each coupling capacitance on both of its nets, the wiring on the four top-plate nodes is 233 to 268 fF, on the four virtual grounds 206 to 240 fF and on the four outputs 206 to 281 fF. The OTA's pin fan-out keeps both inputs and both cmfb columns beside supply or bias columns only, because a clock line beside them coupled the common mode into the differential settling (doc/notes/int1-settling-62fF-unit.md).

![OTA layout](doc/ota_layout.png)

![int1_pair layout](doc/int1_pair_layout.png)

The pictures are made by `make plots` (layout/render.py). The drawn cells are compared by LVS with their schematics less the wire estimates, which make writes to `build/lvs/`.

## Simulation

The configurations of the drawn cells (signoff/ota.toml, signoff/int1_pair.toml) simulate Magic's extracted netlists. make also writes the same extractions with the parallel fingers of each transistor merged into one device to `build/merged/` after `signoff extract` (tools/merge_fingers.py, doc/notes/merged-fingers.md). Magic lists every finger as a transistor of its own (180 in the OTA and 520 in the pair, against 29 and 218 merged), and each PSP instance costs its evaluation and about seven inner nodes, while every capacitance of the extraction is kept. signoff/beltim.toml still simulates the schematics with estimated wire loads. In the `.ci/run` of commit 6791eac it simulated the OTA and int1_pair as their merged extractions, and every locked row held, but two of the project's own rows that the schematics meet failed there, so the modulator on the extracted cells stays on the pending list (modulator_extracted, results below).

mod_dc runs ngspice with the project's Newton limiter for OSDI devices, `build/tools/newton_limit.so` from tools/newton_limit.c, loaded ahead of ngspice (LD_PRELOAD). In the transient it holds every node voltage of a device within 1 V of the voltage that the device saw at its previous Newton iterate, evaluates it there, and returns OSDI's limited flag, which ngspice counts as not converged, so a converged time point still solves the kit's unchanged equations. The kit's PSP models have no limiting between iterates, and ngspice 45 starts the retry of a rejected step of an OSDI device from the failed iterate, so a transistor that turns on into a node held only by its capacitance can throw it tens of volts in one iterate and stop the run with a NaN (doc/notes/mod-dc-timestep-nan.md). With the limiter, mod_dc runs at reltol 2e-4 instead of 1e-4, which takes 77% of the Newton iterations and which stopped stock ngspice in the supply ramp of a mismatch sample (doc/notes/mod-dc-run-time.md). The limiter also bypasses a device whose node voltages all lie within 0.1 mV of those of its last evaluation (`--bypass 1e-4`): its stored evaluation stands, its load linearizes around the voltages it was made at, and the charge that ngspice stores is carried to the present iterate along the device's own capacitances, so that no charge is lost from a floating node. About 78% of the evaluations are skipped, and a run takes 40% of the processor time. In whole runs on the schematics at every corner and sample (`make study NAME=bypass STUDY_BENCH=whole`, against the `.ci/run` of commit 4190e97) every decision was the same as without the bypass, with the states within 0.34 mV and the power within 0.003% (doc/notes/mod-dc-bypass.md). power_mw is the mean VDDA power over clocks 21 to 30, and the DC error, the paths' means, the peak states and the output delays are read over clocks 21 to 200. The deck can also loosen the run to reltol 1e-3 with chgtol 1e-13 at 7.05 us, after the power window, which took about 40% of the iterations, but in whole runs that part stopped with a lost time step at ff_cold and drove the states at ss_cold to 0.86 V, so signoff/beltim.toml keeps one tolerance (`--loose none`, doc/notes/mod-dc-two-tolerances.md). The limiter was validated against stock ngspice and the options against the earlier ones at every corner and mismatch sample (doc/notes/mod-dc-newton-limiter.md, doc/notes/mod-dc-solver-options.md). The plain-deck benches that signoff runs itself use stock ngspice. signoff/pending lists the limiter as the `tool:` row mod_dc_newton_limiter, so that every CI run prints it.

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

From `signoff run signoff/ota.toml` and `signoff run signoff/int1_pair.toml` in the `.ci/run` of commit 6791eac on a clean clone, on 2026-12-21, on Magic's extracted netlists. Both ended SIGNOFF PASS, with DRC and LVS passing on both cells and the planted layout fault caught.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| ota_phase_margin, worst of four configurations | at least 55 deg | 79.56 | 80.7 | 79.19 | 78.01 |
| ota_dc_gain (own row of ota.toml), worst of four | at least 50 dB | 79.0 | 76.6 | 79.2 | 80.74 |
| cmfb_phase_margin (own row of ota.toml), worst of four | at least 55 deg | 87.19 | 87.3 | 87.22 | 87.01 |
| int1_settling to 0.1% of the settled value | at most 80 ns | 49.98 | 71.01 | 55.14 | 38.71 |

In signoff/ota.toml the two int1 configurations run the extracted OTA and the two int2 configurations the schematic of ota2, which is not drawn (pending), so the worst phase margin at tt, ss_hot and ss_cold (int2 holding) and the worst gain are ota2's schematic figures. The extracted OTA alone reads, at the four corners, 97.62, 105.09, 102.24 and 91.73 degrees integrating and 80.74, 83.68, 81.48 and 78.01 degrees holding in int1, with 79.0, 76.6, 79.2 and 80.74 dB. The extracted netlists hold 1.12 pF of wiring capacitance in the OTA and 10.6 pF in the pair, both OTA copies included. The first redraw at the 62.5 fF unit read 85 ns at ss_hot on the extracted pair, because the common-mode loop was slow at the doubled load and the fan-out coupled clock lines into one side of it. Half of each sink now sits under cmgate, the sense and reference capacitors are twice as large, and the fan-out keeps the inputs and cmfb columns clear of clocks (doc/notes/int1-settling-62fF-unit.md). The planted layout fault ota_quad_drain (a drain of the crossed input quad on the wrong folding node) was caught by LVS.

The same benches ran on the merged netlists (build/merged/) in signoff/beltim.toml of the same CI run. Each cell below gives Magic's figure, then the merged one:

| figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| ota_ac, int1 integrating, phase margin, deg | 97.62, 97.41 | 105.09, 105.01 | 102.24, 101.94 | 91.73, 91.42 |
| ota_ac, int1 holding, phase margin, deg | 80.74, 80.80 | 83.68, 83.86 | 81.48, 81.40 | 78.01, 77.97 |
| ota_ac, int1, gain, dB | 79.00, 79.00 | 76.60, 76.60 | 79.20, 79.20 | 80.74, 80.73 |
| cmfb_ac, worst of four, phase margin, deg | 87.19, 87.19 | 87.30, 87.30 | 87.22, 87.22 | 87.01, 87.01 |
| int1_step, settling to 0.1%, ns | 49.98, 49.38 | 71.01, 71.03 | 55.14, 55.19 | 38.71, 38.64 |

The phase margins agree within 0.31 degrees and the gains within 0.01 dB, inside the 0.5 degrees and 0.2 dB allowed between the two netlists. The settling agrees within 0.07 ns at ss_hot, ss_cold and ff_cold, but at tt the merged pair settles 0.60 ns sooner, over the 0.5 ns allowed. Near 0.1% the error falls by only about 0.017% of the step a nanosecond, so a difference of about 0.01% of the step in the tail (0.07 mV) moves the crossing by this much, and the merged input pair (one device of ng = 40 a side) couples source to drain more than forty separate fingers (doc/notes/merged-fingers.md). Merging the pair's fingers into fewer than forty a device was not tried.

### Modulator and blocks, on the merged extracted cells

From `signoff run signoff/beltim.toml` in the `.ci/run` of commit 6791eac on a clean clone, in which signoff/beltim.toml named the OTA and int1_pair with `extracted` pointing at their merged netlists. The OTA and int1_pair ran as merged extractions in every bench, and ota2, int2, the comparators, the clock generator and the bias as schematics. mod_dc is the command bench `python3 -m model.mod_dc --options reltol=2e-4` on the limited ngspice, which runs the 200-clock deck and then the model from the transistors' states at clock 20 (model_agreement). The landed configuration returns to the schematics, because this run ended SIGNOFF FAIL on two of the project's own rows:

| row | limit | figure | on the schematics, commit 69ef514 |
| --- | --- | --- | --- |
| branch_signs, capacitors whose charge packet has the wrong sign or size | at most 0 | 1: path A's resonator packet (int1a_own_x2) reads -0.0006 against -0.003, outside the 30% allowed; path B's is within it | 0 |
| ota_offset, 3 sigma about the mean of 30 samples | at most 2 mV | -2.235 mV on the extracted OTA | -1.602 to 1.703 mV |

The branch_signs miss came from the bench. A reference clock of the resonator test lacked a decision edge, and on the drawn pair each edge of the decision lines moves path A's first state by about 5 mV. With the v tests moved after the other tests, the merged pair meets the row at tt (0 wrong branches, path A's resonator packet -0.0031) in `signoff sim` outside CI, and the schematics read as before (doc/notes/branch-sign-decision-edges.md). ota_offset stays open. 200 samples outside CI give a standard deviation of 0.666 mV on the extracted OTA and 0.595 mV on the schematic, so the OTA's 3-sigma offset sits at about 1.8 to 2.0 mV against the 2 mV row (doc/notes/merged-fingers.md). The other rows of the run:

| row | limit | tt | ss_hot | ss_cold | ff_cold | tt, four mismatch samples |
| --- | --- | --- | --- | --- | --- | --- |
| ota_dc_gain, worst of four configurations | at least 50 dB | 79.0 | 76.6 | 79.2 | 80.73 | |
| ota_phase_margin, worst of four configurations | at least 55 deg | 79.56 | 80.7 | 79.19 | 77.97 | |
| cmfb_phase_margin, worst of four configurations | at least 55 deg | 87.19 | 87.3 | 87.22 | 87.01 | |
| int1_settling to 0.1% of the settled value | at most 80 ns | 49.38 | 71.03 | 55.19 | 38.64 | |
| mod_dc_typical and mod_dc_corners, error of the mean | at most 1% FS at tt, 2% FS | 0.5556 | 0.5556 | 0.5556 | 0.5556 | 0 in each |
| power | at most 5 mW at tt | 4.1112 | 3.6876 | 3.6803 | 4.5587 | 4.0721 to 4.1809 |
| startup | at most 3 us | 1.2995 | 1.6995 | 0.8995 | 1.0995 | 1.0995, 1.4995, not reached in samples 1 and 3 (printed only) |
| model_agreement, x1A RMS model against transistors | at most 10% at tt | 5.949 | 7.851 | 0.676 | 7.771 | 1.963 to 9.446 |
| x1 and x2 peak, differential (printed only) | | 0.772, 0.472 V | 0.696, 0.435 V | 0.713, 0.438 V | 0.809, 0.468 V | at most 0.827, 0.550 V |

model_agreement is judged at tt without mismatch, as the row says. The model runs without offsets, so in the mismatch samples, whose OTAs carry their own offsets, it reads further from the transistors. The startup row is judged at the four corners. In mismatch samples 1 and 3 the outputs of int2 kept a common mode 51.5 and 52.6 mV from VCM to the end of the run, just outside the 50 mV window of the start-up figure, so the printed figure never settled there (doc/notes/mod-dc-sample-startup.md). The stretch rows comparator_decision (at most 1.672 ns), clock_gap (at least 4.614 ns) and sampling_skew (at most 0.0737 ns) were met in the same run, and ota2_offset read -1.792 to 1.417 mV. The blocks' short benches ran at nine crossed corners outside CI with the first-cut sizes (doc/crossed_corners.md), and were not run again on the present sizes. The datasheet (doc/datasheet.md) has every row of the run, with the output delays of DA and DB.

### Behavioural model

The model (doc/model.md) runs the two-path event equations with finite OTA gain, incomplete settling and slewing of the first integrator, the 3-sigma offsets of ota and ota2, 3-sigma path mismatch, sampling skew and a sampled-noise estimate from kT/C and .noise. Its command bench, `model`, takes every parameter from ngspice runs of the blocks at the same corner, through the signoff header and netlist, so the first stage's figures come from the merged extracted OTA and the second stage's from the schematic of ota2. The pair's capacitors are still read from its schematic (design review, Z7). From the `model` bench in the `.ci/run` of commit 6791eac (model, with the merged extracted OTA):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- | --- |
| sndr | at least 64 dB | 64.98 | 65.00 | 65.24 | 64.90 |
| state_swing | at most 1.2 V | 1.014 | 1.096 | 0.966 | 1.091 |
| sndr_stretch | at least 70 dB | 64.98 | 65.00 | 65.24 | 64.90 (missed, stretch) |
| fold_rejection (stretch) | at least 40 dB | 67.12 | 56.20 | 67.58 | 65.63 |

The bench's match analysis gives 3-sigma offsets of 1.81 to 1.86 mV for ota and 1.62 to 1.70 mV for ota2. On the schematics, in the `.ci/run` of commit 69ef514, sndr read 64.98 to 65.38 dB and state_swing 0.954 to 1.142 V. The sizes come from the k study (doc/k_study.md, `python3 -m model.k_study --offsets 2 3 3.33 4 5`), which chose k = 15/16, a 62.5 fF unit and a 2 mV offset, for 65.17 dB and 1.010 V in the ideal event equations. With the 31.25 fF unit and 3.5 mV offsets the same bench had read 63.59 to 63.86 dB in the `.ci/run` of commit 34ebe9f (model, on schematic block figures; doc/notes/model-sndr.md). A review of the change found that four OTAs at the current its settling needs would take 5.6 mW, so int2 has a cell of its own at the first current (doc/design_review.rst, Y1 to Y4). The planted circuit fault int2_cross_x1_size (doc/model.md), which moves the state_swing row, was caught by the faults check of the `.ci/run` of commit 69ef514, with cross_dac_crossed and decim_pairs_swapped. In the `.ci/run` of commit 6791eac, on the merged cells, all three faults of signoff/beltim.toml were caught again (537 s), with cross_dac_crossed now checked on the schematics by `make branch-sign`.

### Decimator

From decim_bench, decim_reset and decim_flow in the `.ci/run` of commit 6791eac, which gave the same figures as the runs of commits 69ef514 and 34ebe9f and `signoff sim signoff/beltim.toml BENCH --corner tt` before. The first two simulate the RTL in Icarus against the model's decimator, and the flow's figures are OpenSTA's on the routed netlist.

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

One mod_dc run covers 200 path clocks after a 1 us supply ramp, then the model's parameter decks and the model. mod_dc runs at reltol 2e-4 on the limited ngspice with the limiter's 0.1 mV bypass (doc/notes/mod-dc-bypass.md). In the last `.ci/run` (commit d4a4f1a, a clean clone with a copy of the shared folder beside it, CI=true, an empty HOME, nothing else running on this machine's eight cores) the eight runs on the schematics went beside the other benches, with these times:

| run | tt | ss_hot | ss_cold | ff_cold | tt samples 1 to 4 |
| --- | --- | --- | --- | --- | --- |
| wall minutes | 41.4 | 39.5 | 41.2 | 43.2 | 39.4, 38.3, 36.7, 37.8 |
| processor minutes | 35.6 | 33.6 | 35.4 | 37.6 | 37.0, 36.4, 35.1, 35.9 |
| Newton iterations | 493,890 | 475,067 | 500,554 | 527,044 | 495,102, 496,030, 493,377, 498,196 |
| limited evaluations | 71,896 | 47,918 | 57,790 | 99,413 | 72,514, 67,595, 67,576, 71,408 |
| bypassed evaluations | 78.2% | 78.5% | 78.9% | 77.8% | 78.1%, 78.3%, 78.2%, 78.2% |

The spec check of signoff/beltim.toml took 3296 s and its faults check 836 s. The whole `.ci/run` took 71.2 minutes and 424 processor minutes (the shell's user time), of which the eight mod_dc runs took 287. The `.ci/run` of commit 9983058, with the same mod_dc runs and a shorter branch_sign, took 50.8 minutes and 301 processor minutes, its mod_dc runs 22.6 to 26.5 processor minutes each with exactly the same Newton iterations and figures, and the spec checks of signoff/ota.toml and signoff/int1_pair.toml took 308 and 660 s there against 372 and 850 s in the last run. The machine ran slower in the later runs, and the processor minutes of a run moved with it by about 40%. Without the bypass the CI run of commit 4190e97 took 99.8 minutes and 676 processor minutes, with 64.8 to 72.4 processor minutes a mod_dc run. One run on the merged extracted cells at tt took 37.2 processor minutes with the bypass (`make extracted-run CORNER=tt`, with eight other runs on the cores), against 72.0 without it in the `.ci/run` of commit 6791eac.

The plan's budget is 20 processor minutes for one run on the merged cells alone on a core, at most 240 processor minutes for the whole `.ci/run` (goal 160) so that two cores finish it within 120 minutes, and at most 90 minutes on eight cores. The last is met. The first two are not, and mod_dc_run_time stays on the pending list. The deck in two tolerances (reltol 1e-3 with chgtol 1e-13 after clock 30, `--loose`) took about 40% of the Newton iterations of one tolerance, but it lost its time step at ff_cold and drove the states at ss_cold to 0.86 V, so it is not used (doc/notes/mod-dc-two-tolerances.md). Settings loosened over the whole run read the supply power 0.4 to 2.9% high (doc/notes/mod-dc-solver-options.md).

## Running it

The project needs ngspice 45 with the kit's OSDI models, KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the machine. signoff judges every row of `signoff/ota.toml`, `signoff/int1_pair.toml` and `signoff/beltim.toml` against the locked limits that each includes (`signoff/*.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
| --- | --- |
| `make run` | the 200-clock modulator at typical, with a line for each simulated microsecond and then its figures (see the run times above) |
| `make layout` | the drawn cells' GDS and their LVS schematics, in `build/` |
| `make merged` | Magic's extracted netlists of the drawn cells (`signoff extract`) in `build/extracted/`, and the same with their fingers merged in `build/merged/` |
| `make tools` | the Newton limiter, `build/tools/newton_limit.so` |
| `make test` | the layouts, the merged netlists, the limiter, the pytest cases, then `signoff run` on `signoff/beltim.toml` with `signoff/ota.toml` and `signoff/int1_pair.toml` beside it, whose logs follow; the last three lines are the verdicts. This is what CI runs (`.ci/run`) |
| `make plots` | the layout pictures and the datasheet's curves in `doc/`, the circuit curves from the runs that `make test` leaves in `build/signoff/` |
| `python3 doc/characteristics.py --run "WORDS"` | rewrites the characteristics table of doc/datasheet.md from the values.csv of the last `signoff run` of each configuration |
| `make sim BENCH=ota_ac CORNER=ss_hot` | one bench at one corner while designing |
| `make decim-bench`, `make decim-reset`, `make decim-flow` | the decimator's bench, reset test and flow, each through `signoff sim` at tt |
| `make crossed` | each block's short bench at the crossed corners of `benches/crossed_corners.toml`, outside CI |
| `tools/newton_watch.sh DECK` | ngspice on a deck that signoff wrote (its `run.sp` under `build/signoff/`), counting the Newton iterates that leave the supply range and naming the device of a NaN (doc/notes/mod-dc-timestep-nan.md) |
| `tools/newton_limit.sh DECK` | ngspice on such a deck with the Newton limiter; `NEWTON_LIMIT_VOLTS` sets its step (1 V, and 0 wraps the models but limits nothing), `NEWTON_BYPASS_VOLTS` its bypass (0, none) |
| `make study NAME=limited OPTIONS="reltol=1e-3"` | the first 5.05 us of mod_dc at every corner and mismatch sample with other solver settings (`STEP=0` for stock ngspice, `MAX_STEP` in ns, `LOOSE` for the settings after clock 30 or `none` for one tolerance, `STUDY_BENCH=whole` for whole runs), into `build/study/NAME`, outside CI |
| `make extracted-run CORNER=tt` | mod_dc at one corner on the merged extractions of the OTA and int1_pair (`benches/beltim_merged.toml`), into `build/extracted-run/CORNER`, outside CI |
| `python3 -m model.solver_study build/study/A build/study/B` | compares two such cases: the first differing decision, the states before it, the Newton iterations and limited evaluations, and with `--bench whole --figures` the figures over clocks 21 to 200 against their margins |
| `python3 -m model.k_study --offsets 2 3 3.33 4 5 > doc/k_study.md` | the behavioural model's k study (about 2 minutes on one core), which writes `doc/k_study.md` |
| `make sim BENCH=model CORNER=ss_hot` | the model's parameter decks and loop at one corner (under 2 minutes on one core) |

`make run` and `make test` install the Python packages they need. Each run leaves its decks, logs and data under `build/signoff/`.

## Status

Built: every analog block as transistors, the whole modulator, the benches for every transistor row, the drawn first-stage OTA and first-stage pair with their configurations of kind analog, the behavioural model with every effect of the specification, its tone analysis, the k study and its command bench, the sinc3 decimator with its bench, reset test and flow, and four planted faults (cross_dac_crossed and int2_cross_x1_size in circuits, ota_quad_drain in the layout, decim_pairs_swapped in the logic). mod_dc runs on the project's Newton limiter for OSDI devices, with its device bypass. The modulator's benches simulate the schematics, because on the merged extractions two of the project's own rows failed (modulator_extracted). Not built yet: the layout of ota2, the clock generator's repair of its overshoot, the comparator's repair of its memory, the model's flicker noise and its path mismatch from the extracted pair, and the datasheet's summary sections (design review, Z3 to Z8). The datasheet is doc/datasheet.md. `signoff/pending` lists each of these and every row that is not met, with its reason. The design review of the plan and the cases that cover it are in `doc/design_review.rst`, and design failures met on the way are in `doc/notes/`.
