# Timestep failure of the modulator bench under looser tolerances

With chgtol 1e-13 added to its options, mod_dc stops with "Timestep too small ... trouble with node vcm" in its first 5 us at ss_cold and ff_cold. Its cause is not found. What follows is what the failure is and what it is not, so that no tolerance is loosened on the strength of a guess.

The named node means nothing. With `set ngdebug` in the deck, ngspice prints "non-convergence, node vcm is nan" at the failure. The Newton solution has become NaN. The convergence test of ngspice 45 returns at a NaN without recording a trouble node, so the message repeats the node of the last ordinary failed test. VCM is the first node after the two source nodes of the bench, so it is the node that fails the test in almost every unconverged iteration. In a failing run the first NaN of the whole run appears at the failure, and every further attempt down to 2.5e-21 s is NaN again. The kit's PSP and JUNCAP devices are OSDI models, and ngspice evaluates them at the previous Newton iterate, while its built-in devices start a rejected step from their stored states. That a retry therefore starts from the NaN is read from the ngspice OSDI load code and was not measured, but it explains why no step size helps.

No device was found to evaluate to NaN on the trajectory. Every one of the 585 transistors of the failing run at ss_cold was set up alone, with ideal sources at its saved terminal voltages, at the last accepted point and at that point extrapolated 1, 2, 4 and 8 steps onward. The operating points, currents and capacitances of all 2,925 were finite. One sg13_hv_nmos at ss_cold, -40 C, with its drain from -200 V to +200 V or its gate from -500 V to +500 V, was finite as well. The NaN therefore comes from an iterate far from the trajectory, and the kit's PSP 103.6 has no voltage limiting for Newton.

The failures fall within 6 ns after a clock edge. In four of the five mod_dc failures below, the output of a gap delay (gap1_n or gap2_n) was rising through 1.1 V at about 5e8 V/s into the inverter behind it. The fifth stopped 0.46 ns into a clock edge while the input buffer switched. In the clock generator's own bench, comparator A was regenerating at 4e9 V/s while gap2_n recovered from -1.6 V. Those gap delay outputs are driven more than 2 V beyond the supply at every phase edge (clkgen-gap-kick.md). A gap delay that keeps them within 0.75 V of the rails did not remove the failure, and with it mod_dc stopped at ff_cold even at the bench's own options, so the fault is present at reltol 1e-4 and trtol 20 as well, only rarer. 24 fF cap_cmim on the floating middle nodes of the two phase NOR gates (gate1_mid, gate2_mid) did not move the ss_cold failure with the tried gap delay (1.10545 us).

Runs, each the first 5 us of mod_dc from the deck and header that `signoff sim signoff/beltim.toml mod_dc --corner CORNER --samples 0` writes, with `chgtol=1e-13` added, run by ngspice (schematic):

| corner | gap delay | solver | stopped at (us) |
| --- | --- | --- | --- |
| ss_cold | present | KLU | 2.10621 |
| ff_cold | present | KLU | 2.50046 |
| ss_cold | tried | KLU | 1.10546 |
| ss_cold | tried | Sparse | 1.10546 |
| ff_cold | tried | KLU | 1.60401 |
| ff_cold | tried, default chgtol | KLU | 1.20431 |

Saving every node or adding `set ngdebug` did not move any of these. The same options on the clk_phases deck (clock generator, two comparators and the phase loads) for 10 us:

| corner | gap delay | change | result |
| --- | --- | --- | --- |
| ss_cold | present | none | stopped at 6.42355 us |
| ss_cold | tried | none | stopped at 5.0203 us |
| ff_cold | present and tried | none | ran through |
| ss_cold | tried | comparators removed | ran through |
| ss_cold | present and tried | Sparse solver | ran through |

The Sparse solver ran the clock generator through but stopped the whole modulator at the same instant as KLU, so the linear solver is not the cause either. The clock generator is unchanged, and mod_dc keeps its tolerances (Gear, reltol 1e-4, trtol 20, default chgtol). The next step is to find the node whose Newton update leaves the supply range first, which needs the iterates of the failing step and not only the accepted points.
