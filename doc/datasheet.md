# beltim datasheet

beltim is a second-order, single-bit, switched-capacitor delta-sigma modulator for the precision ADC of a microcontroller, on IHP SG13G2 with sg13_hv devices. Two interleaved paths, A and B, run from one 5 MHz clock and sample a fully differential input on alternate clock edges, so together they form one 10 MS/s modulator with an oversampling ratio of 50 in a 100 kHz band, while no integrator is clocked faster than 5 MHz. The paths come from block digital filtering of a two-integrator loop with an in-band resonator. A cross-coupling coefficient k = 15/16, set as a ratio of 15 to 16 unit capacitors, keeps the untrimmed OTA offsets from accumulating in the integrators. The two 1-bit outputs, DA and DB, go to a sinc3 decimator by 20 in SystemVerilog, which gives 14-bit words at 500 kS/s.

## Block diagram

```
            +------------------------------+        +---------+
INP, INN -->| int1_pair                    |--x1A-->| int2 A  |--x2A--> comparator A --> DA --+
VREFP/N  -->|  path A, path B: Cs1, cross  |--x1B-->| int2 B  |--x2B--> comparator B --> DB --+--> decimator --> word, valid
VCM      -->|  input, cross DAC, resonator,|<--x2---|         |            |                 |
            |  one OTA each                |<--DA, DB (DAC selection)------+                 |
            +------------------------------+        +---------+                              |
CLK   --> clkgen --> phases, early phases, strobes ------------------------------------------+
IBIAS --> bias   --> four OTAs
```

Phase 1 is CLK high and phase 2 is CLK low. Path A samples the input at the end of phase 1, integrates in phase 2 and is decided at the end of phase 2, and path B does the opposite. Each integrator adds its own event through noninverting delayed branches and the other path's event, weighted by k, through inverting nondelayed branches. The loop coefficients are a1 = 0.25, c = 0.5, b2 = 0.25 and g = 0.003.

| block | instances | content |
| --- | --- | --- |
| ota | 2 | first-stage OTA, NMOS-input folded cascode with switched-capacitor CMFB and a 0.2 pF fixed load per side, drawn |
| ota2 | 2 | int2's OTA, the same folded cascode at half the input current, not drawn |
| int1_pair | 1 | both first-stage integrators, Cs1 = 1 pF as 16 units of 62.5 fF, 15-unit cross capacitors, Cf1 = 4 pF, in one common-centroid array, drawn |
| int2 | 2 | second-stage integrator, Cf2 = 0.5 pF |
| comparator | 2 | StrongARM with a NAND SR latch |
| clkgen | 1 | non-overlapping phases, early phases for bottom-plate sampling, strobes and switch drivers |
| bias | 1 | four bias voltages from IBIAS |
| decimator | 1 | sinc3 by 20, polyphase, 14-bit words, in the digital domain of the chip |

## Pins

| pin | direction | function |
| --- | --- | --- |
| VDDA, VSSA | supply | analog supply and ground |
| INP, INN | input | differential input, about VCM |
| VREFP, VREFN | input | references, VREF = VREFP - VREFN is the full-scale differential peak |
| VCM | input | common-mode reference |
| IBIAS | input | bias current into the pin |
| CLK | input | path clock |
| DA, DB | output | path bits at VDDA levels, 1 for a decision of +1 |

The decimator's pins are clk, rst_n, da, db, word[13:0] and valid (README.md, Decimator).

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| VDDA | 3.0 | 3.3 | 3.6 | V |
| junction temperature | -40 | 27 | 125 | C |
| VCM | | 1.5 | | V |
| VREFP, VREFN | | VCM + 0.5, VCM - 0.5 | | V |
| differential input, full scale | -1 | | 1 | V |
| input source resistance, each side | | 1 | | kOhm |
| IBIAS | | 10 | | uA |
| CLK frequency | | 5 | | MHz |
| CLK duty cycle | 49.8 | 50 | 50.2 | % |
| CLK edges, 10% to 90% | | 1 | | ns |
| load on DA and DB | | 20 | | fF |

VCM, the references and the input must not rise ahead of VDDA, because the junctions of the switches conduct into an unpowered VDDA. The benches ramp all of them with VDDA over 1 us.

The clock's duty cycle sets the distance between the two paths' sampling instants. A duty-cycle error d moves the falling edge by d times the 200 ns period (1% is 2 ns), and that is a sampling skew between the paths. A skew t folds a tone at f near 5 MHz into the band at about 20 log10(pi f t) below the tone, so the 40 dB fold rejection of the stretch row needs t below 0.64 ns. The duty cycle must therefore stay within 50 +/- 0.2% (0.4 ns), which leaves 0.2 ns for the clock generator's own skew (the sampling_skew row). The in-band rows do not depend on it, because a skew folds an in-band tone to near 5 MHz, out of the band. The settling of the first integrator sets a wider limit: each phase must hold its settling time (71.01 ns at ss_hot on the extracted pair) plus the 4 ns gap, which a duty cycle of 38% to 62% still gives. Both limits are worked out from those figures and were not simulated at another duty cycle.

## Timing

DA changes after the rising CLK edge, when comparator A has decided at the end of phase 2, and DB after the falling edge. Each holds its decision for a whole clock. The delays below are the least and greatest over clocks 21 to 200 of mod_dc, from CLK at VDDA/2 to the output at VDDA/2 with 20 fF of load.

| corner | DA after the rising edge, ns | DB after the falling edge, ns |
| --- | --- | --- |
| tt | 3.088 to 3.609 | 3.058 to 3.453 |
| ss_hot | 4.621 to 5.231 | 4.540 to 5.067 |
| ss_cold | 3.187 to 3.480 | 3.164 to 3.591 |
| ff_cold | 2.260 to 2.590 | 2.267 to 2.584 |
| tt, four mismatch samples | 3.066 to 3.585 | 3.056 to 3.479 |

From mod_dc in the `.ci/run` of commit 69ef514 (schematic). DA is therefore valid from 5.3 ns after one rising edge to 2.2 ns after the next, and DB likewise about the falling edges. At a 50% duty cycle a receiver that takes DA on the falling edge sees at least 94.7 ns of setup and 102.2 ns of hold, and the same holds for DB on the rising edge, less the skew between CLK at the receiver and at beltim and the delay of the level shifter in the chip.

A receiver that takes DA on the falling edge and DB on the rising edge, as the decimator does, has about half a clock of setup and half a clock plus the least delay of hold on each bit. A receiver that takes DA on the rising edge instead pairs each DB with the next DA, which is the fault that the decimator bench's late-clock case is there to catch.

## Decimator

The decimator registers DA on the falling edge and adds it with DB at each rising edge, A first, as two consecutive events of the 10 MS/s stream. Every tenth clock its combs run and a word is latched with valid high for one clock. A bit counts as +1 for 1 and -1 for 0, so a DC input u (in units of VREF) reads a word of 8000 u in two's complement, and one LSB is VREF/8000. The first two words after reset see a partly empty window, and the third is the first whole one. rst_n must be released while DA and DB carry bits.

## Characteristics

Each figure names its source: the model, the schematic, the extracted layout, the RTL in Icarus or the routed netlist. Stretch rows are printed and gate nothing.

<!-- characteristics: written by doc/characteristics.py -->

From the .ci/run of commit 69ef514 on a clean clone, 2026-12-21.

| row | limit | tt | ss_hot | ss_cold | ff_cold | mismatch samples | source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ota_dc_gain (beltim) | at least 50 dB | 79 | 76.6 | 79.2 | 80.73 |  | schematic |
| ota_phase_margin (beltim) | at least 55 deg | 79.56 | 80.7 | 79.19 | 77.66 |  | schematic |
| cmfb_phase_margin (beltim) | at least 55 deg | 87.14 | 87.26 | 87.18 | 86.96 |  | schematic |
| int1_settling (beltim) | at most 80 ns | 43.4 | 62.42 | 49.04 | 33.22 |  | schematic |
| mod_dc_typical (beltim) | at most 1 % FS | 0.5556 |  |  |  |  | schematic |
| mod_dc_corners (beltim) | at most 2 % FS | 0.5556 | 0 | 0 | 0 |  | schematic |
| mod_dc_mismatch (beltim) | at most 2 % FS |  |  |  |  | 0 to 0.5556 | schematic |
| power (beltim) | at most 5 mW | 3.988 |  |  |  |  | schematic |
| startup (beltim) | at most 3 us | 1.099 | 0.9995 | 0.7995 | 1.099 |  | schematic |
| sndr (beltim) | at least 64 dB | 65 | 65.13 | 65.38 | 64.98 |  | model |
| state_swing (beltim) | at most 1.2 V | 0.9543 | 1.142 | 0.9987 | 1.035 |  | model |
| sndr_stretch (beltim) | at least 70 dB (stretch) | 65 | 65.13 | 65.38 | 64.98 |  | model |
| fold_rejection (beltim) | at least 40 dB (stretch) | 65.58 | 56.49 | 67.11 | 65.22 |  | model |
| model_agreement (beltim) | at most 10 % | 2.77 |  |  |  |  | model against schematic |
| decimator_bench (beltim) | at most 0 | 0 |  |  |  |  | RTL in Icarus |
| decimator_bench_compared (beltim) | at least 100 | 360 |  |  |  |  | RTL in Icarus |
| decimator_reset (beltim) | at most 0 | 0 |  |  |  |  | RTL in Icarus |
| decimator_setup_slow (beltim) | at least 0 ns | 70.61 |  |  |  |  | routed netlist |
| decimator_hold_slow (beltim) | at least 0 ns | 0.6071 |  |  |  |  | routed netlist |
| decimator_setup_fast (beltim) | at least 0 ns | 75.8 |  |  |  |  | routed netlist |
| decimator_hold_fast (beltim) | at least 0 ns | 0.1951 |  |  |  |  | routed netlist |
| decimator_derate (beltim) | at least 5 % | 5 |  |  |  |  | routed netlist |
| decimator_route (beltim) | at most 0 | 0 |  |  |  |  | routed netlist |
| comparator_decision (beltim) | at most 3 ns (stretch) | 1.081 | 1.672 | 1.091 | 0.7808 |  | schematic |
| clock_gap (beltim) | at least 4 ns (stretch) | 6.404 | 9.463 | 6.393 | 4.614 |  | schematic |
| sampling_skew (beltim) | at most 0.2 ns (stretch) | 0.01316 | 0.07366 | 0.004417 | 0.01841 |  | schematic |
| ota_offset (beltim) | at most 2 mV, 3sigma of 30 samples |  |  |  |  | -1.602 to 1.703 | schematic |
| ota2_offset (beltim) | at most 2 mV, 3sigma of 30 samples |  |  |  |  | -1.792 to 1.417 | schematic |
| branch_signs (beltim) | at most 0 | 0 |  |  |  |  | schematic |
| ota_phase_margin (ota) | at least 55 deg | 79.56 | 80.7 | 79.19 | 78.01 |  | extracted |
| ota_dc_gain (ota) | at least 50 dB | 79 | 76.6 | 79.2 | 80.74 |  | extracted |
| cmfb_phase_margin (ota) | at least 55 deg | 87.19 | 87.3 | 87.22 | 87.01 |  | extracted |
| int1_settling (int1_pair) | at most 80 ns | 49.98 | 71.01 | 55.14 | 38.71 |  | extracted |

<!-- end of characteristics -->

Every locked row is met. The model takes the 3-sigma offsets of its match analysis (1.81 to 1.86 mV for ota, 1.62 to 1.70 mV for ota2) and 3-sigma path mismatch of the 62.5 fF unit. The rows of ota in signoff/ota.toml are the worst of four configurations, of which the two of int1 run the extracted OTA and the two of int2 the schematic of ota2, which is not drawn. The whole modulator's rows in this table come from the schematics, with the wire estimates, at reltol 1e-4 on stock ngspice, with the power read over clocks 21 to 200. mod_dc now runs at reltol 2e-4 on ngspice with the project's Newton limiter for OSDI devices (README, Simulation), with which the whole runs at the four corners gave these figures again at reltol 1e-4 (doc/notes/mod-dc-newton-limiter.md), and reads the power over clocks 21 to 30, which at tt, ss_hot and ss_cold read within 0.02% of the 180-clock figures here (doc/notes/mod-dc-two-tolerances.md). model_agreement is judged at tt without mismatch, where the model and the transistors both run without offsets. In the four mismatch samples of the same run the model, which keeps zero offsets there, reads 4.65% to 15.67% from the transistors; it now starts from the transistors' states at clock 20.

## Curves

![Output spectrum, model](model_spectrum.png)

![SNDR against input level, model](model_sndr_level.png)

![OTA loop gain, extracted](ota_loop_gain.png)

![First integrator settling, extracted](int1_settling.png)

The model curves come from the ideal event equations at k = 15/16 over 32,768 path clocks, without offsets, mismatch or the circuit's parameters. The loop gain and settling curves come from the runs of the characteristics table, on the extracted OTA at ff_cold, its worst phase margin, and the extracted pair at every corner. `make plots` draws them with `doc/plots.py`.

## Layout

![int1_pair layout](int1_pair_layout.png)

The first-stage OTA (165.0 um by 64.6 um) and int1_pair (426.6 um by 358.3 um) are drawn. int1_pair holds two mirrored OTA copies, the switches and selection gates of both paths, and the 184 first-stage units of 62.5 fF in a common-centroid array with a dummy ring and Cf1 crossed about its centre. int2's OTA (ota2), the second stages, comparators, clock generator and bias are not drawn. The modulator's rows are simulated on the schematics with estimated wire loads. A run of the modulator's configuration on the drawn cells' merged extractions met every locked row but failed two of the project's own rows (README, Modulator and blocks, on the merged extracted cells).
