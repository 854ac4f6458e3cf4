# Timestep failure of the modulator bench under looser tolerances

With chgtol 1e-13 added to its options, mod_dc stops with "Timestep too small ... trouble with node vcm" in its first 5 us at tt, ss_cold and ff_cold. The cause is a Newton iteration that runs away from a node held only by its own capacitance. A transistor turns on with its drain on such a node, the first iterate moves the node by tens of volts, and 6 to 34 iterates later the unknowns reach 1e10 V, where the kit's PSP returns NaN. ngspice then starts every shorter attempt from that NaN, so no step size helps. The circuit has no single faulty element. The runaways start at the inner nodes of stacked gates and at gate outputs all over the clock generator, the comparators and the DAC selection, so the circuit is unchanged and mod_dc keeps its options (Gear, reltol 1e-4, trtol 20, default chgtol).

A transistor that turns on into a node that nothing else holds carries its saturation current in the linearized equations, while the node's own conductance is only its capacitance over the step. The inner node early1_mid of the phase 1 early NAND (xm15 off, xm16 turning on) has about 5 fF (2 fF of wire and two junctions), so over a 1.36 ns step the first iterate moves it by about I·h/C, several tens of volts. The built-in MOS models of SPICE limit the change of their junction and channel voltages from one iterate to the next. The kit's PSP 103.6, compiled for OSDI, has no such limiting. Once a node is beyond the supply, the drain junctions around it are forward biased through the kit's bulk resistors, and the following iterates either come back or run away.

A rejected step makes it worse. ngspice 45 hands OSDI devices the previous iterate, and after a rejected attempt that is the last iterate of that attempt, not the last accepted point. In the ff_cold failure below, the first iterate of the retry equals the converged solution of the attempt that the truncation check had rejected. After a runaway, every retry starts from NaN.

These events fall where a gate switches a few nanoseconds after a clock edge (a gap delay output, a late copy, a latch), when the step has grown again after the edge. With chgtol 1e-13, excursions are two to six times as frequent as with the bench's own options (table below). At the first iterate of each excursion after the ramp at ss_cold, the step was 0.45 ns at the median and at most 1.40 ns with chgtol 1e-13, against 0.54 ns and at most 0.55 ns with the bench's own options, so chgtol 1e-13 brings both more of these steps and longer ones. The runaways are present at the bench's own options as well, only rarer.

`tools/newton_watch.sh DECK` runs ngspice on a deck with `tools/newton_watch.c` loaded (LD_PRELOAD). It wraps the eval function of every OSDI model, so it sees each Newton iterate and each device's residuals. It writes the unknown number of every device node (unknowns.txt), logs each iterate whose largest unknown exceeds 5 V (excursions.txt), and, when a device returns a non-finite residual from finite terminal voltages, writes the last 48 iterates and names the device. It needs the one-thread start-up file that signoff writes. No floating-point trap was needed. The decks were those that `signoff sim signoff/beltim.toml mod_dc --corner CORNER --samples 0` writes, with chgtol 1e-13 added and the stop time cut to 5.05 us, run on the schematics.

The two failures, traced iterate by iterate:

| corner | last accepted point (us) | step (ns) | first runaway | then | NaN from |
| --- | --- | --- | --- | --- | --- |
| ff_cold | 1.6003071 | 0.325, then 0.086 | xcmpb.ls2 1.42 to -18.1 V as op rose (xm17 off), back within 4 iterates, step rejected by the truncation check | retry from that solution: xcmpb.dip -39.1 V, op -14.2 V, sb +15.7 V, 8e10 V six iterates later | xint2b.xsdxrefpn.xn, drain at -8.1e6 V |
| ss_cold | 4.2055373 | 1.356 | xclkgen.gate1_mid 1.13 to 7.55 V as gap2 fell (xm10 barely on), then early1_mid 1.81 to -59.8 V as gate1 rose (xm15 off) | p1eb -16.5 V, p1_pre +30 V, the int2a top plates +35 V, 1.4e11 V after 34 iterates | xint2b.xsdxrefpn.xp |

ngspice reported the failures at 1.60031 us and 4.20554 us, 0.3 ns and 5.5 ns after a rising clock edge.

An excursion is a run of Newton iterates whose largest node voltage exceeds 5 V. Counted by `tools/newton_watch.sh` over the first 5.05 us (the ramp and twenty clocks) of the same decks:

| options | corner | excursions | iterates beyond 5 V | iterates beyond 100 V | Newton iterations | result |
| --- | --- | --- | --- | --- | --- | --- |
| mod_dc's own | tt | 85 | 5,926 | 4 | 68,083 | ran through |
| mod_dc's own | ss_hot | 136 | 1,617 | 33 | 64,090 | ran through |
| mod_dc's own | ss_cold | 73 | 202 | 0 | 68,985 | ran through |
| mod_dc's own | ff_cold | 87 | 7,623 | 76 | 72,999 | ran through |
| chgtol 1e-13 | tt | 159 | 3,465 | 1,343 | 23,691 | stopped at 3.10659 us |
| chgtol 1e-13 | ss_hot | 285 | 827 | 38 | 38,561 | ran through |
| chgtol 1e-13 | ss_cold | 309 | 1,987 | 1,332 | 33,570 | stopped at 4.20554 us |
| chgtol 1e-13 | ff_cold | 71 | 2,034 | 1,249 | 9,766 | stopped at 1.60031 us |

In a run that stopped, the counts include the last runaway and the retries that started from NaN. After the supply ramp, the bench's own options give 12 to 34 excursions a microsecond and chgtol 1e-13 between 60 and 115. Every excursion at the bench's own options came back in these windows, but the iterates beyond 100 V show how close some came. Each run is deterministic: the chgtol runs at tt, ss_cold and ff_cold stopped at the same instant when repeated.

The first node of each of the 1,205 excursions of these eight windows:

| first node | excursions |
| --- | --- |
| gap1_n, gap2_n (gap delay outputs) and the gates of the inverters behind them | 317 |
| early1_mid, early2_mid (inner nodes of the early NANDs) | 260 |
| gate1_mid, gate2_mid (inner nodes of the non-overlap NORs) | 182 |
| other clock generator nodes (gate1, gate2, early1_n, early2_n, sa_n, sb_n, ck, late1_n, late2_n and a few more) | 197 |
| phase and strobe outputs (p1e, p1eb, p2, p2e, p2eb, sa, sb) | 54 |
| comparator B (ls1, ls2, dip, din, on, op, lq, lqb, qi, qbi), comparator A and the comparator outputs | 139 |
| DAC selection (selp, selpb, crossselp, crossseln, crossselpb, crossselnb, stackp, stackn) | 56 |

The clock generator starts 79% of them, at the gap delay outputs that are kicked beyond the supply at every phase edge (clkgen-gap-kick.md) and at the inner nodes of its NOR and NAND gates, but every block with logic starts some.

A pull-down of 0.5u/1u on early1_mid, early2_mid, ls1 and ls2, gated by the complement of the gate of the device next to the output, removed those four nodes from the list. The excursions then started at the others, and ss_cold stopped at 1.20569 us. Holding every inner node of every stack would change most gates of the design to suit the simulator, so it was not done.

The named node means nothing. The convergence test of ngspice 45 returns at a NaN without recording a trouble node, so the message repeats the node of the last ordinary failed test, and VCM is the first node after the two source nodes of the bench.

Every one of the 585 transistors of a failing run at ss_cold was set up alone with ideal sources at its saved terminal voltages, at the last accepted point and extrapolated 1, 2, 4 and 8 steps onward, and all were finite, as was one sg13_hv_nmos at ss_cold with its drain from -200 V to +200 V or its gate from -500 V to +500 V. That agrees with the traces above, where PSP returned NaN only near 1e6 V.

Earlier runs of the same kind, before the deck paused at each microsecond to print its progress, stopped elsewhere. "Tried" is the gap delay of clkgen-gap-kick.md that keeps gap1_n and gap2_n within 0.75 V of the rails:

| corner | gap delay | solver | stopped at (us) |
| --- | --- | --- | --- |
| ss_cold | present | KLU | 2.10621 |
| ff_cold | present | KLU | 2.50046 |
| ss_cold | tried | KLU | 1.10546 |
| ss_cold | tried | Sparse | 1.10546 |
| ff_cold | tried | KLU | 1.60401 |
| ff_cold | tried, default chgtol | KLU | 1.20431 |

24 fF cap_cmim on gate1_mid and gate2_mid did not move the ss_cold failure with the tried gap delay (1.10545 us), and saving every node or adding `set ngdebug` moved none of these. The same options on the clk_phases deck (clock generator, two comparators and the phase loads) for 10 us:

| corner | gap delay | change | result |
| --- | --- | --- | --- |
| ss_cold | present | none | stopped at 6.42355 us |
| ss_cold | tried | none | stopped at 5.0203 us |
| ff_cold | present and tried | none | ran through |
| ss_cold | tried | comparators removed | ran through |
| ss_cold | present and tried | Sparse solver | ran through |

Each of these changes only which excursion runs away.

A looser chgtol or a longer step in mod_dc needs Newton to stay near the supply range. To see whether limiting alone is enough, a second preload of the same kind (an experiment, not kept) held every OSDI terminal and inner voltage within 1 V of the value the device saw at its previous iterate, in the transient only, evaluated and loaded the device there and flagged the evaluation as limited. With it, the chgtol 1e-13 decks of the table ran their 5.05 us through at every corner:

| corner | time points | Newton iterations | evaluations limited |
| --- | --- | --- | --- |
| tt | 7,067 | 38,528 | 25,638 |
| ss_hot | 6,780 | 37,047 | 21,180 |
| ss_cold | 6,906 | 37,396 | 18,533 |
| ff_cold | 7,384 | 40,531 | 34,058 |

signoff runs the kit's models in stock ngspice, so this is not a fix the project can use. It takes a PSP build with voltage limiting between Newton iterates, or a simulator that limits OSDI devices itself or restarts a rejected step from the last accepted point. Until then a change of mod_dc's options is judged by its excursion count from `tools/newton_watch.sh`, not by one run that happens to pass.
