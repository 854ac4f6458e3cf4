# Device bypass in the Newton limiter

Device evaluation is about 75% of a mod_dc run (a `perf` profile of the first 3.05 us at tt with the limiter: PSP's eval and the maths library it calls; ngspice counted 86% of the time in its load phase and 9% in the matrix factor and solve). Counting in the limiter how far each device's voltages had moved since its previous evaluation, on the first 2.55 us at tt, showed that 32% of the evaluations saw no change above 1 nV, 54% none above 1 uV and 78% none above 0.1 mV: between the clock edges most of the 581 devices sit still.

The limiter therefore skips the evaluation of a device whose node voltages all lie within the bypass (`NEWTON_BYPASS_VOLTS`, `mod_dc --bypass`) of the voltages of its last evaluation, as SPICE's own models do. The stored currents, charges and derivatives stand, and the load is made to linearize around the voltages they were computed at, in the same way as after a limited evaluation. The error of that linearization is second order in the distance, about (0.1 mV / n Vt)^2 / 2 = 4e-6 of a weak-inversion transistor's current at a 0.1 mV bypass. A device is always evaluated at its first transient iterate, at an iterate the limiter holds, and in every operating point.

## Design failure: charge lost at each bypassed step

ngspice's OSDI load stores the device's charge from the instance into its state vector and integrates it for the next step. The first version left the charge of the last evaluation, q(e), in place, while the Newton system had used q(e) + C (v - e) at the converged voltages v. Each bypassed step then lost C (v - e) from every floating node, and the loss adds up over the steps. On the first 2.55 us at tt, against the run without bypass, the eight integrator output nodes moved by up to 0.15, 1.19 and 11.3 mV at bypasses of 1 uV, 10 uV and 0.1 mV at the fifteen clock edges, and by 0.09, 0.89, 5.06 and 47.9 mV at 1 uV to 1 mV when the bypass acted only between the iterates of one step.

The fix carries the charge to the present iterate. The limiter finds C (v - e) for each charge row by calling the device's own transient load with alpha 1 and its static load, both with v - e as the solution, and taking the difference. It stores q(e) + C (v - e) in the instance, where ngspice reads it, and adds alpha C (v - e) to the right-hand side, so that the device's equation is the first-order expansion about e with the stored charge that of the converged point. Where several charge rows of a device share one circuit node (nodes collapsed onto a terminal), the whole sum goes to the first of them, because only their sum enters the node's equation and the integration is linear. A device moved by less than 1 nV keeps q(e).

With the fix the integrator nodes stayed within 0.07 to 0.22 mV of the run without bypass at every bypass from 1 uV to 1 mV, with the same decisions, and the supply power over 1.55 to 2.55 us within 0.0023%. The case tests/cases/newton_limit_switched_cap.sp (a switched-capacitor low-pass whose 1 pF output floats between transfers, 50 cycles) shows the same: its output stays within 1 uV of stock ngspice at bypasses of 0.1 and 1 mV with the charge carried, where the first version was 0.26 and 2.77 mV off. tests/test_newton_limit.py holds it to 20 uV.

## Choice of the bypass

Processor time of the first 2.55 us at tt, schematic, with four to seven such runs on the eight cores, against 172.8 s with the limiter alone (21,895 Newton iterations):

| bypass | evaluations bypassed | processor seconds | largest node difference at the edges, mV | power |
| --- | --- | --- | --- | --- |
| 0.1 mV | 77.7% | 84.1 | 0.067 | -0.0023% |
| 1 mV | 88.0% | 71.9 | 0.149 | -0.0013% |

The Newton iterations stay within 2% of the run without bypass, so the saving is the evaluation time. The remaining time is about one third evaluation, and the rest loading, the matrix and the extra loads of the charge carry. mod_dc uses 0.1 mV, whose linearization error is a hundred times below the one at 1 mV, for 17% more time.

## Whole runs

mod_dc with the bypass at 0.1 mV was run over the whole 200 clocks at every corner and mismatch sample (`make study NAME=bypass STUDY_BENCH=whole OPTIONS="reltol=2e-4" LOOSE=none BYPASS=1e-4`, schematic, eight runs at once beside one run on the merged cells, nine processes on the eight cores). Each cell gives the figure of the `.ci/run` of commit 4190e97 (the same deck and options without the bypass, eight runs at once beside CI's other benches), then the one with the bypass.

| figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| error_pct_fs, % FS | 0.5556, 0.5556 | 0, 0 | 0, 0 | 0, 0 |
| mean_a, mean_b | 0.3889 0.4222, the same | 0.4 0.4, the same | 0.4111 0.3889, the same | 0.4111 0.3889, the same |
| power_mw | 3.9882, 3.9882 | 3.5858, 3.5858 | 3.5793, 3.5792 | 4.4135, 4.4135 |
| startup_us | 1.0995, 1.0995 | 0.9995, 0.9995 | 0.7995, 0.7995 | 1.0995, 1.0995 |
| x1_peak_v, x2_peak_v | 0.8941 0.4957, the same | 0.8130 0.4166, the same | 0.8249 0.4893, 0.8249 0.4895 | 0.9478 0.4530, 0.9476 0.4529 |
| largest state difference, first 20 clocks and all 200, mV | 0.020, 0.171 | 0.006, 0.072 | 0.033, 0.333 | 0.078, 0.337 |
| model_error_pct | 1.411, 1.409 | 2.438, 2.439 | 2.909, 2.019 | 2.960, 1.787 |
| Newton iterations | 499,010, 493,890 | 477,836, 475,067 | 504,245, 500,554 | 532,463, 527,044 |
| processor minutes | 68.0, 27.5 | 64.8, 26.1 | 69.9, 27.7 | 72.4, 29.6 |
| wall minutes | 76.5, 32.9 | 73.1, 31.2 | 78.6, 33.0 | 80.9, 34.9 |

In the four mismatch samples the DC error (0.5556, 0, 0.5556 and 0% FS), both means, the start-up (1.6995, 1.0995, 1.4995 and 0.9995 us) and the power (4.0581, 4.0237, 4.0120 and 3.9494 mW, sample 1 4.0582 with the bypass) are those of the CI run, the peak states within 0.4 mV, and the model's error within 0.002 points. The largest state differences were 0.036, 0.011, 0.035 and 0.010 mV over the first 20 clocks and 0.215, 0.273, 0.083 and 0.174 mV over all 200. The runs took 27.5 to 28.0 processor minutes against 67.8 to 69.6.

Every one of the 400 decisions of each run is the same as in the CI run, at all eight cases. The states agree within 0.078 mV over the first 20 clocks, as the limiter's validation asked of it (0.1 mV). Over the 200 clocks the difference grows to 0.07 to 0.34 mV and then stays there (its RMS over each hundred edges is 0.005 to 0.06 mV in the first and 0.02 to 0.13 mV in the last), with either sign from case to case, which is the size of the node tolerance (reltol 2e-4 of 1.65 V is 0.33 mV) and shows no drift of charge. model_error_pct moved by 0.9 and 1.2 points at ss_cold and ff_cold, where the model starts from the transistors' states at clock 20 and, as a loop of its own, turns a start 0.03 to 0.08 mV away into another bit pattern; the row judges tt alone, where it moved by 0.002 points.

The bypass saves 59 to 60% of the processor time at the same Newton iterations (1% fewer). mod_dc runs with it in signoff/beltim.toml (`--bypass 1e-4`).

On the merged extractions of the OTA and int1_pair (`make extracted-run CORNER=tt`, in the same batch, alone on its core for its last 6 us) the run at tt took 37.2 processor minutes and 42.7 wall minutes with 521,738 Newton iterations, 75% of its evaluations bypassed, against 72.0 processor minutes without the bypass in the .ci/run of commit 6791eac. It read 0.5556% FS, 4.1061 mW and a start-up of 1.2995 us. That batch also started the four mismatch samples of that configuration, which were stopped after five minutes because only the corner was to be timed; `make extracted-run` now runs the corner alone.
