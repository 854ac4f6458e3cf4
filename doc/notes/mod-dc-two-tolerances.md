# The modulator bench in two tolerances

mod_dc can run one transient in two tolerances. The supply ramp and path clocks 1 to 30 run at reltol 2e-4 (Gear, trtol 20, KLU, the Newton limiter), and at 7.05 us, half way through the first phase of clock 31, the deck's control section sets reltol 1e-3 and chgtol 1e-13 and resumes to 41.05 us. ngspice applies an option changed while a run started by the deck's `.tran` is paused (a run started by the `tran` command ignores it, which a trial showed by its unchanged iteration count), and the log shows the change as `mod_dc: from here on reltol=1e-3 chgtol=1e-13 at 7.05e-06 s`. The supply power is read over clocks 21 to 30, at the first tolerance. The DC error, the paths' means, the peak states and the output delays are read over clocks 21 to 200 as before, and start-up over the whole run. `--loose none` keeps the first tolerance to the end, and signoff/beltim.toml runs mod_dc that way, because the looser part lost its time step at ff_cold (below).

The deck had started its transient with the `tran` command, which ignores an option changed in a pause, so the change needs the `.tran` line and `run`. That brought a trap with it. The progress loop resumed once more after the transient had ended, which did nothing after `tran`, but `resume` with no paused run is `run`, so the first whole runs started the transient again from zero at the looser tolerance, and would have written that second run. The loop now resumes only while the run is paused past the next stop, and a 41 us test deck of a diode and RC shows one analysis and forty resumes where the old loop showed a second analysis.

The looser setting takes about a quarter of the Newton iterations a microsecond (mod-dc-solver-options.md), and with the limiter it ran every whole run of that study through from the start. It was not kept for a whole run, because it reads the supply current wrongly: over five-clock windows it wanders by up to 3% from the run's mean, where at reltol 1e-4 and 2e-4 five-clock windows agree within 0.08%. It also lets a comparator that wakes in the ramp decide its first input the other way. Both stay out of the figures when the ramp and the power window run at the tight tolerance.

## Whole runs

The deck in two tolerances ran at every corner and sample in a `.ci/run` of commit e19bf23 on a clean clone (schematic), whose eight mod_dc runs shared the eight cores with eight or nine study runs and the other benches of CI, about sixteen to twenty processes in all. At ff_cold the run stopped at 36.6044 us with "Timestep too small" (time step 2.5e-21 s), 29.6 us into the looser part, after 123 million evaluations of which 2.1 million were limited, so mod_dc failed there and the CI run was stopped. The other seven ran through. Each cell gives the whole runs at reltol 1e-4 (the limited runs of mod-dc-newton-limiter.md, 180-clock power), then the two tolerances (power over clocks 21 to 30).

| figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| error_pct_fs, % FS | 0.5556, 0 | 0, 0 | 0, 0 |
| mean_a and mean_b | 0.3889 0.4222, 0.4 0.4 | 0.4 0.4, 0.4 0.4 | 0.4111 0.3889, 0.3889 0.4111 |
| power_mw | 3.9875, 3.9882 | 3.5854, 3.5858 | 3.5791, 3.5793 |
| startup_us | 1.0995, 1.0995 | 0.9995, 0.9995 | 0.7995, 0.7995 |
| x1_peak_v | 0.8929, 0.8066 | 0.8117, 0.7996 | 0.8242, 1.0108 |
| x2_peak_v | 0.4956, 0.4995 | 0.4166, 0.4788 | 0.4894, 0.8628 |
| model_error_pct | 1.404, 0.747 | 2.439, 2.811 | 2.023, 17.296 |

In the four mismatch samples the two tolerances read 0% FS, 3.9494 to 4.0581 mW, start-up from 0.9995 to 1.6995 us and model_error_pct from 0.599 to 12.133%.

The ten-clock power window at the first tolerance reads within 0.02% of the 180-clock power at reltol 1e-4 at the three corners, and power_drift_pct, the change from clocks 21 to 25 to clocks 26 to 30, read -0.0001 to +0.086% in the seven runs. Start-up was the same at every corner, as the ramp runs at the first tolerance.

The bit streams and the peak states differ, and with them the model's agreement. The `.ci/run` of commit 4190e97 then ran the same deck at one tolerance (reltol 2e-4) at every corner and sample, and `model.solver_study`'s comparison of the states before every clock edge against it gives, for the three corners: at tt the first differing decision 53 clocks after the ramp, with the states up to 2.43 mV apart before it and 2.78 mV at the comparator's input there; at ss_hot 45 clocks after the ramp, 1.65 mV apart, 1.46 mV at the input; at ss_cold 33 clocks after the ramp, only 0.15 mV apart, but on an input of 61 mV, which no difference of the numerics of that size can turn. In the same runs at one tolerance the power over clocks 21 to 30 read within 0.003% of the power over clocks 21 to 200 at the three corners, and the runs took 64.8 to 72.4 processor minutes and 477,836 to 532,463 Newton iterations with eight at once. What the states show is enough to reject the setting for whole runs. After 7.05 us the differential states sampled 1 ns before every clock edge stayed below 0.69 V (x1) and 0.58 V (x2) in every run but ss_cold, where from about 35 us on they rose to 0.85 and 0.86 V, and that run's peak states read 1.011 and 0.863 V against 0.824 and 0.489 V at reltol 1e-4. ff_cold lost its time step at 36.6 us. The looser part therefore drives the loop somewhere that the circuit does not go at the tight setting, and no figure of such a run is kept. The model's agreement, which the windows of mod-dc-solver-options.md could not judge, read 17.3% at ss_cold and 12.1% in sample 4, where the limited runs at reltol 1e-4 read 1.4 to 2.4% at the four corners.

## Decisions on small inputs

mod_dc prints the number of decisions after the change whose comparator had less than 1 mV of x2 at its input 1 ns before its edge (near_loose_decisions, about 2.5 times the 0.41 mV by which reltol 1e-3 with chgtol 1e-13 moved the states on the 5.05 us windows before their first differing decision) and the smallest such input. Over the 340 decisions after 7.05 us the seven runs had 0 to 2 of them, the smallest 0.055 mV in sample 3. These are the decisions that any change of the numerics can turn.

## Run time

With sixteen to twenty processes on the eight cores the runs in two tolerances took 25.7 to 28.1 processor minutes and 57 to 61 minutes of wall time, with 196,602 to 211,578 Newton iterations, against 495,292 to 554,118 iterations and 67 to 76 processor minutes for whole runs at reltol 2e-4 on the merged cells in the `.ci/run` of commit 6791eac. That is about 40% of the iterations and of the processor time, which would have met the plan's 20 minutes a run alone on a core only roughly, and with the failure at ff_cold it is not used. A setting for the rest of the run that holds the states and never loses the time step was not found in the time available: reltol 1e-3 alone and reltol 5e-4 were not tried over whole runs.
