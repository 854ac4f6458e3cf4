# Run time of the 200-clock modulator

The first mod_dc deck ran with the project's global options (Gear, reltol 1e-4, the Sparse solver) and a 0.5 ns print step, which also capped the internal step at 0.5 ns. A 3 us window (ramp and ten clocks) took 240 s on one core, so the whole 41 us run would have taken near an hour. Device evaluation took 78% of the time, at about 3 Newton iterations for each of some 1,300 time points per clock.

Tried on the same 3 us window at tt:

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

The trapezoidal run stopped at 3.009 us with "timestep too small" on the VCM node, a node with 10 Ohm to its source and little capacitance, so mod_dc uses Gear with KLU at reltol 1e-3 and a 2 ns print step, and writes the raw time points instead of a linearized copy. The circuit is unchanged.
