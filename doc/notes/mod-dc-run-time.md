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
