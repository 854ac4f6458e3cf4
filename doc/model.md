# Behavioural model

The model in `model/` repeats the two-path event equations of the modulator, one update of each path per path clock, with the loop coefficients taken as capacitor ratios. Path A integrates in phase 2 and path B in phase 1. Each update adds the path's own event and, weighted by the cross capacitors, the other path's event. With every effect at its ideal value (infinite gain, no time constant, no offset, no skew, no noise) the loop is the ideal one of the k study, and at k = 1 it repeats the single-path prototype bit for bit.

## Effects

Each effect enters one update of a path as follows, with x the state held before the update, q the ideal increment (the sum of the charge packets over the feedback capacitor), Ct the sum of every capacitor on the virtual ground and Cf the feedback capacitor.

| effect | event equation | source of the figure |
| --- | --- | --- |
| finite OTA gain A | x' (1 + (1 + Ct/Cf)/A) = x (1 + 1/A) + q, so the held state leaks by about (Ct/Cf)/A | DC gain at 10 Hz of ota in the first integrator bench (int1) and of ota2 in the second integrator bench (int2) |
| incomplete settling | the output moves by the step (1 - exp(-T/tau)), with T the integrating window | tau from the tail of a small step in the integrator bench, T from the clock generator |
| slewing | a step larger than SR tau slews for step/SR - tau, then settles linearly | largest slope of the loop's largest step (0.73 V) in the integrator bench |
| OTA offset Vos | every capacitor on the virtual ground adds C Vos, so x1 gains (a1 (1 + 2k) + g (1 + k)) Vos1 and x2 (c + b2)(1 + k) Vos2 per update | 3-sigma input offset of ota (Vos1) and of ota2 (Vos2), each from a DC match analysis in its own integrator bench |
| path mismatch | Cs1, the cross DAC capacitors and Cf1 of both paths at the most likely values for a 3-sigma difference between the int1 DAC weights of events A and B | the kit's cap_cmim figure, 1% over the square root of the area in um2 |
| sampling skew | the input of every event B is taken skew seconds after half a clock from event A | p1e and p2e falling edges in the clock generator bench |
| sampled noise | a Gaussian draw added to x1 in every update, from a fixed seed | kT/C of every first-stage input capacitor plus a .noise run of the integrating phase |

The first integrator uses the ota cell and the second integrator its own ota2 cell, and each stage takes the gain and offset of its own cell. Settling and slewing act on the first integrator only. The second integrator works at a feedback factor near 0.6 into the comparator alone, and its errors are shaped by the first stage, so it keeps the leak of the finite gain of ota2 and settles fully. The settled residual is taken at the output at the end of the window, which is what a step bench sees. The charge left on Cf1 when the summing switch opens is smaller by the factor 1 - beta, so the model's settling error is pessimistic by about two.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate. The .noise run holds the first integrator in its integrating phase with the summing and input switches on and takes the output (x - vg on both sides, the charge that the opening switch leaves on Cf1) integrated from 1 MHz to 10 GHz. Below 1 MHz the bench's DC feedback through 1e15 H is open, and the in-band flicker noise of the OTA is therefore not in the estimate. The sampling phase adds 2 kT (Cs1 + cross input + cross DAC + resonators) / Cf1^2 on x1. The model prints the sum as `noise_uv` (rms on x1 per update) and its ratio to the kT/C part as `noise_factor`.

## Command bench

`python3 -m model.bench` is the command of the `model` bench in `signoff/beltim.toml`. It runs at each corner in `$SIGNOFF_DIR`, with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in every deck, in this order:

| deck | what it runs | figures |
| --- | --- | --- |
| capacitance | each cap_cmim size found in the `int1_path` subcircuit of `spice/int1_pair.spice` and in `spice/int2.spice`, at an operating point | capacitance of each size at the corner, summed per branch as the mean of both sides |
| amplifier | one first-stage ota with the pair's own capacitors, the summing, input and resonator switches held on, plates stepped through 10 Ohm (1 kOhm for the cross input), DC feedback through 1e15 H and a servo on cmgate | `ota_gain_db`, `noise_uv`, `tau_ns`, `slew_v_per_us` |
| clock | `benches/clk_phases.sp` cut to 640 ns (three clocks) | `skew_ps`, `window_ns` |
| match | the amplifier circuit at one operating point for each kit mismatch parameter of each ota transistor that carries DC current, shifted by one sigma | `offset_3sigma_mv` |
| match2 | one int2 with its own capacitors from `spice/int2.spice` and ota2, the summing and input-plate switches held on, every plate at vcm through 10 Ohm, DC feedback through 1e15 H and the servo on cmgate, an AC point at 10 Hz, then one operating point for each kit mismatch parameter of each ota2 transistor that carries DC current | `ota2_gain_db`, `offset2_3sigma_mv` |

The transistors of each match analysis are read from `$SIGNOFF_NETLIST`, subcircuit ota for match and ota2 for match2, so a netlist without either cell fails before any deck runs. The match analysis reads delvto, factuo and dl of sg13_hv nmos and pmos from the kit's `sg13g2_moshv_mismatch.lib` beside the corner file that the header loads, scales delvto and factuo by the square root of the gate area as the kit's mismatch models do, and adds the offset shares in quadrature. dw is left out, because 3 nm of the narrowest device kept (10 um) is 0.03% of its width. The common-mode feedback switches carry no DC current and are left out.

The loop then runs 100,000 path clocks (2e5 events, a 10 kHz tone at -6 dBFS, coherent with the record), in 18 cases side by side: the tone at three phases and idle, for both signs of the int2 offset against int1 and both signs of the path mismatch, with opposite offsets on the two paths (`offset_3sigma_mv` on each int1 and `offset2_3sigma_mv` on each int2), and a tone at 5 MHz - 10 kHz for both mismatch signs. No clock count is cut.

| figure | definition |
| --- | --- |
| `sndr_db` | worst of the four sign patterns, each from the noise averaged over the three tone phases |
| `state_max_v` | largest differential x1 or x2 of either path over the tone and idle cases |
| `fold_rejection_db` | power of the 10 kHz tone against the power that the 5 MHz - 10 kHz tone folds to 10 kHz, worse mismatch sign. It is a lower bound where the fold is under the noise in its bins |

A simulation that fails (an ngspice error, a fall-back to a transient operating point, a missing value) or a value that does not parse makes the command exit with status 1.

## Results

From the model bench in the `.ci/run` of commit 69ef514 on a clean clone (`signoff run signoff/beltim.toml`, schematic blocks), with the first stage on the 62.5 fF unit, ota for int1 and ota2 for int2. Every figure below the block figures is from the model.

| figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| ota DC gain, dB (`ota_gain_db`) | 78.99 | 76.60 | 79.20 | 80.73 |
| ota2 DC gain, dB (`ota2_gain_db`) | 80.31 | 77.61 | 80.86 | 82.32 |
| tau of the first integrator, ns | 4.29 | 7.02 | 4.86 | 3.00 |
| slew rate, V/us | 514 | 355 | 474 | 565 |
| integrating window, ns | 92.54 | 88.89 | 92.61 | 94.62 |
| sampling skew, ps | 12.8 | 73.3 | 3.9 | -18.5 |
| 3-sigma ota offset, mV (`offset_3sigma_mv`) | 1.84 | 1.86 | 1.81 | 1.86 |
| 3-sigma ota2 offset, mV (`offset2_3sigma_mv`) | 1.67 | 1.70 | 1.62 | 1.67 |
| noise on x1 per update, uV rms | 62.2 | 67.2 | 51.9 | 59.0 |
| noise over kT/C | 2.57 | 2.49 | 2.54 | 2.68 |
| sndr_db (row: at least 64) | 65.00 | 65.13 | 65.38 | 64.98 |
| state_max_v (row: at most 1.2) | 0.954 | 1.142 | 0.999 | 1.035 |
| fold_rejection_db (stretch: at least 40) | 65.58 | 56.49 | 67.11 | 65.22 |
| parameter decks, s | 58 | 58 | 71 | 78 |
| loop, s | 42 | 32 | 38 | 45 |

The match analysis gives 1.84 mV for ota at tt, against 1.70 mV from 30 fixed-seed mismatch samples of the offset bench in the same run, and 1.67 mV for ota2 against 1.42 mV.

With the first stage on the 31.25 fF unit (Cs1 = 0.5 pF, Cf1 = 2 pF) and one OTA for both stages, the same command on 2026-12-20 (three corners at once, ff_cold alone) gave tau = 4.82 ns, 87.6 uV of noise and 63.76 dB at tt, and SNDR from 63.59 to 63.86 dB over the four corners, so the row was missed by 0.14 to 0.41 dB (doc/notes/model-sndr.md). The figures move by about 0.1 dB and 0.02 V between runs whose parameters differ in the fourth digit, because every bit stream changes with them.

## Planted fault

The fault int2_cross_x1_size (`tests/faults/int2_cross_x1_size.patch`) draws the cross x1 capacitors of int2 at the size of the own x1 capacitors, 12.857 um square instead of 12.447 um. The second stage's cross weight is then 1 instead of k, the difference between the paths is no longer held by it, and the 3-sigma offsets run the states away. Its entry in `signoff/beltim.toml` fails the state_swing row. On a patched copy of the 31.25 fF first stage the model bench gave a largest state of 63.84 V at tt, 49.42 V at ss_hot, 64.67 V at ss_cold and 78.31 V at ff_cold, against 1.150 to 1.181 V without the fault, and an SNDR of 61.3 to 61.7 dB. On the 62.5 fF first stage with the resized cells, `signoff sim signoff/beltim.toml model --corner tt --samples 0` on a patched copy gave 47.65 V.

The faults check of signoff runs every row of the clean copy, the 200-clock mod_dc runs among them, before it compares, so `signoff run signoff/beltim.toml --only faults` with this fault takes as long as the whole modulator's runs. Its patched runs at tt, ss_hot and ff_cold gave the figures above. Its run at ss_cold stopped on a fault of the bench itself, a printed value split by an ngspice message that landed inside its line, which is mended (the bench now keeps ngspice's messages in a file of their own), and the ss_cold figure is from `signoff sim signoff/beltim.toml model --corner ss_cold` on the patched copy. The faults check itself has not finished with this fault.

## Agreement with the transistors

mod_dc is a command bench, `python3 -m model.mod_dc`, that lists the leaf cells in `signoff/beltim.toml`. It builds the mod_dc deck with the signoff header and netlist in place of its includes of listed cells, runs it, prints every figure of `benches/mod_dc_post.py`, runs the model's parameter decks at the same corner and sample, then the model over the same clocks with the same 0.4 FS input and no offset on either stage (the gains of ota and ota2 are kept), and prints `model_error_pct`: the RMS of x1A over clocks 21 to 200, model against transistors, in percent of the transistors' RMS. x1A of the transistor run is taken 1 ns before the rising clock edge that ends path A's integrating phase.

At tt, `signoff sim` on a copy of the configuration with this bench (schematic, run before the bench entered `signoff/beltim.toml`) gave a transistor x1A of 0.25730 V rms and a model x1A of 0.25416 V rms, so model_error_pct = 1.219% against the 10% row. The parameter decks took 52.7 s of the run. Over the first 30 clocks alone (`tests/cases/mod_dc_30clocks.sp`) the same command read 22.6%, because the transistor run's paths leave the supply ramp with unequal states while the model starts both from zero, and the first 20 clocks are dropped for that reason.

With the first stage on the 62.5 fF unit and the int2 parameters taken from ota2, the mod_dc runs of the `.ci/run` of commit 69ef514 (schematic) read model_error_pct = 2.77% at tt (model x1A 0.25918 V rms against 0.25219 V rms from the transistors), 0.768% at ss_hot, 0.964% at ss_cold and 2.422% at ff_cold, and 4.65% to 15.67% in the four mismatch samples, where the model keeps zero offsets. Over the first 30 clocks alone the same command read 8.33% at tt in a run before the OTAs were resized, for the reason above.
