# Run time of the 200-clock modulator

The first mod_dc deck ran with the project's global options (Gear, reltol 1e-4, the Sparse solver) and a 0.5 ns print step, which also capped the internal step at 0.5 ns. It took 58 minutes at tt on one core, with five runs sharing the machine. Device evaluation takes about 78% of the time, at about 3 Newton iterations for each of some 1,300 time points per clock.

Tried on the same 3 us window at tt (ramp and ten clocks, one core each, other runs sharing the machine):

| options | print step | time |
| --- | --- | --- |
| gear, reltol 1e-4 | 0.5 ns | 240 s |
| gear, reltol 1e-4, klu | 0.5 ns | 208 s |
| gear, reltol 1e-4 | 10 ns | 170 s |
| gear, reltol 1e-3 | 0.5 ns | 125 s |
| gear, reltol 1e-3, klu | 0.5 ns | 87 s |
| gear, reltol 1e-3 | 2 ns | 80 s |
| gear, reltol 1e-3, klu | 2 ns | 71 s |
| trapezoidal, reltol 1e-3, klu | 2 ns | 48 s |

The trapezoidal run stopped at 3.009 us with "timestep too small" on the VCM node. Gear with KLU at reltol 1e-3 ran the whole 41 us at tt in 18 minutes and gave the same figures as the first run (error 0% FS, 3.02 mW, start-up 0.80 us), but at ss_hot, ss_cold and ff_cold it lost the timestep on the VCM node within a few ns of a phase starting, at 13.0, 3.7 and 4.8 us.

None of these moved that failure past the end of the run, on a window at ff_cold: rshunt = 1e12, gmin = 1e-10 or 1e-11, itl4 = 100, abstol 1e-9 or 1e-14, vntol 1e-4, trtol 3 or 20, the Sparse solver, feeding VCM through 0.01 Ohm instead of 10 Ohm, and a 10 pF bench capacitor on VCM. Each of them only moved the failure, so the trouble is not the impedance of the VCM pin. Reltol 1e-4 and 2e-4 ran through every window, and reltol 1e-4 ran the whole run at ss_hot (58 minutes with ten runs sharing eight cores).

With Gear at reltol 1e-4 and KLU, `signoff sim signoff/beltim.toml mod_dc` ran at tt with four mismatch samples, at ss_cold and at ff_cold, eight runs on the eight cores at once. Each took 99 to 100 minutes and took about 187,000 time points and 940,000 Newton iterations, at every corner and sample alike. About 90% of the points lie in the first 15 ns after each clock edge, where the phases, switches, comparators and DAC selection move; the rest of each half period steps at the 2 ns print step.

Tried on the first 5 us at ss_cold (ramp and twenty clocks), five runs at once:

| options (all Gear, KLU) | time points | iterations | time |
| --- | --- | --- | --- |
| reltol 1e-4 | 19,662 | 98,309 | 673 s |
| reltol 2e-4 | 15,360 | 76,985 | 531 s |
| reltol 1e-4, trtol 20 | 13,504 | 69,117 | 487 s |
| reltol 3e-4 | 13,336 | 67,207 | 475 s |
| reltol 2e-4, trtol 20 | 10,430 | 54,068 | 390 s |

Reltol 2e-4 with trtol 20 then lost the timestep on the VCM node at 0.318 us in the fourth mismatch sample at tt, during the supply ramp, while comparator A's output latch and the clock generator's gap latch resolved at VDDA = 1.05 V. The failure moves or goes away with almost any change to the deck (another stop time, a saved node list, abstol 1e-10, the Sparse solver), while gmin 1e-15 and itl4 50 kept it. On the same sample's first 1.2 us, reltol 1e-4 with trtol 20 ran through (46 s against 65 s at trtol 7).

mod_dc therefore keeps the Newton tolerance at reltol 1e-4 and raises trtol from 7 to 20, which lets the step grow only where the truncation error allows it, with KLU and a 2 ns print step, and it writes the raw time points instead of a linearized copy. Its time-out is 180 minutes. The circuit is unchanged. Every run is still far over the 8 minutes that the plan budgeted; the README gives the times of the last runs.

The timestep failure that every looser option brought back was followed to a NaN in the Newton solution, which comes from Newton iterates that run away because the kit's PSP has no voltage limiting (mod-dc-timestep-nan.md). It is not mended, so the options above stay, and no run with new options was compared against them. A run still takes 71 to 80 minutes with eight at once, against a budget of 40 minutes (goal 25). chgtol 1e-13 halved the Newton iterations of the first 3 us, and device evaluation is 84% of the time, so if the rest of the run behaves like its first 3 us, chgtol alone would bring a run to about 45 minutes with eight at once. That is an estimate from the iteration count, not a measured run. A 10 ns step cap lets the quiet second half of each phase step at 10 ns instead of the 2 ns print step and saves a little more. Both wait for the failure to be mended, and the 25-minute goal needs more than these two options.

signoff sim prints nothing until a run has ended. The deck therefore stops its transient at each whole microsecond (`stop when time > N us`), prints `mod_dc at N of 41 us` into its log and resumes, and `make run` follows that log and shows these lines while the run goes on. The pauses leave the solution alone. On the clock generator's deck with the mod_dc options and the tried gap delay, 10 us at ff_cold, they added 37 to 18,046 time points. mod_dc at ff_cold with the tried gap delay of clkgen-gap-kick.md stopped at the same 1.20431 us with and without them.

With the pauses and the present options, the first 5.05 us of mod_dc ran through at every corner (ngspice on the deck and header that `signoff sim signoff/beltim.toml mod_dc --corner CORNER --samples 0` writes, stop time shortened, schematic, four at once with about six other runs on the eight cores):

| corner | time points | iterations | wall time (s) |
| --- | --- | --- | --- |
| tt | 13,578 | 68,440 | 689 |
| ss_hot | 12,948 | 65,516 | 662 |
| ss_cold | 13,754 | 70,145 | 696 |
| ff_cold | 14,007 | 71,385 | 701 |

The ss_cold window took 13,754 time points and 70,145 iterations, against 13,504 and 69,117 for the first 5 us in the trtol 20 row of the table above.

Whole runs with the pauses were then started at tt (through `make run`), ss_hot, ss_cold and ff_cold, four at once with three to five other runs on the eight cores. After 49 minutes they had reached 26, 27, 26 and 24 us without a failure and were stopped, so they gave no figures. At that pace a whole run takes about 80 minutes.

The NaN was later traced to Newton iterates that run away from nodes held only by their capacitance, which the kit's PSP does not limit (mod-dc-timestep-nan.md). No circuit change removes them, so no option was relaxed and no run with new options was compared against the present ones. Over the first 5.05 us at ss_hot, the one corner where chgtol 1e-13 ran through, it took 6,783 time points and 38,561 Newton iterations, against 64,090 iterations with the present options (`tools/newton_watch.sh` on the deck that `signoff sim signoff/beltim.toml mod_dc --corner ss_hot --samples 0` writes, stop time shortened, schematic). At tt, ss_cold and ff_cold it stopped.

The ff_cold run that the last CI run had not finished was run with the present options (`signoff sim signoff/beltim.toml mod_dc --corner ff_cold --samples 0`, schematic). It took 88 minutes (5,291 s), 134,894 time points and 692,333 Newton iterations, with one to six ngspice runs on the eight cores, mostly two to four. It gave 0.0% FS, means of 0.4 on both paths, 3.3487 mW, peak states of 0.9122 V (x1) and 0.4751 V (x2) and start-up at 0.7995 us.

The budget of 40 minutes a run with eight at once is not met. On the first 5.05 us, chgtol 1e-13 with the 1 V limiting experiment of mod-dc-timestep-nan.md took 37,047 to 40,531 Newton iterations at the four corners, against 64,090 to 72,999 with the present options, about 44% fewer. That would bring an 80-minute run to about 45 minutes with eight at once, an estimate from the iteration count and not a measured run. It needs the runaways gone first, which takes a PSP with voltage limiting between Newton iterates or a simulator that limits OSDI devices or restarts a rejected step from the last accepted point. With either, chgtol 1e-13 and the 10 ns step cap are the next options to try, each judged by its excursion count, and the 25-minute goal needs more than these two.
