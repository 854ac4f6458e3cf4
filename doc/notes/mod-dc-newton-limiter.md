# Newton limiter for the modulator bench

mod_dc runs ngspice with `build/tools/newton_limit.so` (tools/newton_limit.c) preloaded. The library wraps the eval, load_spice_rhs_dc and load_spice_rhs_tran functions of every OSDI model that ngspice loads, which are the kit's psp103, psp103_nqs, r3_cmc and mosvar. In the transient, from the second Newton iterate of each time point on, it holds every node voltage of a device within 1 V of the voltage that the same device was evaluated at in its previous iterate. A device that had to be held is evaluated, and its right-hand side loaded, at the held voltages, which are written into ngspice's solution vector at that device's own unknowns for its own calls and restored after. The evaluation then returns OSDI's limited flag, which ngspice counts as not converged, so Newton goes on until no device is held. A converged time point is therefore a solution of the kit's unchanged equations. The operating point and the first iterate of each time point are never limited, and branch currents are never held.

The kit's PSP has no limiting of its own, and ngspice 45 starts the retry of a rejected step of an OSDI device from the failed iterate, so without the library a transistor that turns on into a node held only by its capacitance can throw the node tens of volts in one iterate and run away to NaN (mod-dc-timestep-nan.md). The plain-deck benches that signoff runs itself stay on stock ngspice. mod_dc fails when the library is missing, when ngspice does not print its closing line, or when it wrapped other than four models, and it prints the limited evaluations of each run.

## Waveforms against stock ngspice

The first 5.05 us of mod_dc (the 1 us ramp and twenty clocks) at the four corners and the four mismatch samples, with the deck's own options (Gear, reltol 1e-4, trtol 20, KLU), once on stock ngspice and once with the limiter. Runs of `signoff sim benches/mod_dc_study.toml window -j 8` with `MOD_DC_STEP=0` and `MOD_DC_STEP=1`, schematic, eight runs at once on the eight cores. `python3 -m model.solver_study` compares the four differential states and both bits 1 ns before every clock edge.

| case | edges | first differing decision | largest state difference, mV | Newton iterations against stock | limited evaluations | minutes, limited against stock |
|---|---|---|---|---|---|---|
| tt | 41 | none | 0.0229 | 99.6% | 2130 | 8.2 against 7.7 |
| ss_hot | 41 | none | 0.0083 | 99.5% | 1322 | 7.2 against 7.6 |
| ss_cold | 41 | none | 0.0458 | 99.6% | 4465 | 8.4 against 7.7 |
| ff_cold | 41 | none | 0.0112 | 99.2% | 3254 | 8.7 against 8.2 |
| tt, sample 1 | 41 | none | 0.0163 | 99.3% | 1752 | 8.3 against 7.8 |
| tt, sample 2 | 41 | none | 0.0304 | 99.8% | 2243 | 8.4 against 7.6 |
| tt, sample 3 | 41 | none | 0.0425 | 99.4% | 1447 | 8.1 against 7.7 |
| tt, sample 4 | 41 | none | 0.0147 | 99.5% | 2428 | 7.5 against 7.6 |

Every decision of these windows is the same with and without the limiter, and the states agree within 0.046 mV, inside the 0.1 mV allowed. The limiter held about 1,300 to 4,500 of some 40 million evaluations, and the Newton iterations fell by 0.2 to 0.8%.

## Figures of whole runs

The whole 200-clock runs with the limiter and the deck's own options (`make study NAME=... STEP=1 STUDY_BENCH=whole`, schematic) against the stock runs of the same deck in the `.ci/run` of commit 69ef514, whose figures the README and the datasheet of that commit give. The limited runs shared the eight cores with eight to eighteen other runs. Each cell gives the stock figure, then the limited one.

| figure | margin | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| error_pct_fs, % FS | 0.556 | 0.5556, 0.5556 | 0, 0 | 0, 0 | 0, 0 |
| power_mw | 0.1% | 3.9876, 3.9875 | 3.5854, 3.5854 | 3.5791, 3.5791 | 4.4126, 4.4126 |
| startup_us | one clock | 1.0995, 1.0995 | 0.9995, 0.9995 | 0.7995, 0.7995 | 1.0995, 1.0995 |
| x1_peak_v | 1 mV | 0.893, 0.8929 | 0.812, 0.8117 | 0.824, 0.8242 | 0.947, 0.9469 |
| x2_peak_v | 1 mV | 0.496, 0.4956 | 0.417, 0.4166 | 0.490, 0.4894 | 0.453, 0.4530 |
| mean_a and mean_b | 1 mV | not kept | not kept | not kept | not kept |
| Newton iterations, limited evaluations | | 651,124, 13,090 | 613,033, 9,997 | 659,317, 13,638 | 698,671, 22,855 |

Every figure lies within its margin, most of them to the last printed digit. The earlier run kept neither the paths' means nor the waveforms, so the means (0.3889 and 0.4222 at tt, 0.4 and 0.4 at ss_hot, 0.4111 and 0.3889 at ss_cold and ff_cold with the limiter) were not compared, and the waveforms were compared over the 5.05 us windows above only. The output delays of DA and DB agreed within 0.012 ns but for the longest delay of DA at tt, 3.540 ns with the limiter against 3.609 ns. The limited runs of the four mismatch samples were stopped at 27 of their 41 us to free the cores for the CI run, so the samples were compared over the windows only.

model_agreement is not among these figures, because it now starts the model from the transistors' states at clock 20 instead of from zero (design review, V3): with the limiter it read 1.404, 2.439, 2.023 and 1.785% at the four corners, where the earlier run, starting from zero, read 2.770, 0.768, 0.964 and 2.422%.
