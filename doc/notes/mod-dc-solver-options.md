# Solver options of the modulator bench

With the Newton limiter (mod-dc-newton-limiter.md) the options that runaways had blocked were tried one at a time on the first 5.05 us of mod_dc (the 1 us ramp and twenty clocks) at the four corners and the four mismatch samples, each against the limited run with the deck's own options (Gear, reltol 1e-4, trtol 20, KLU, internal step at most the 2 ns print step). Each row is one `make study` case, eight runs at once on the eight cores with nothing else running, schematic. Minutes are the mean wall time of the eight runs, against 8.1 minutes with the deck's own options.

| options | Newton iterations against the deck's own | limited evaluations | minutes | first differing decision | largest state difference before it, mV |
|---|---|---|---|---|---|
| chgtol 1e-13 | 52.2 to 57.1% | 25,000 to 45,000 | 5.0 | none | 0.355 |
| reltol 2e-4 | 76.3 to 78.1% | 5,300 to 9,700 | 6.3 | none | 0.228 |
| reltol 1e-3 | 35.0 to 37.0% | 62,000 to 82,000 | 3.0 | at the first edge after the ramp at ss_cold and ff_cold, 12 clocks after it in sample 3 | 1.481 |
| 10 ns step cap | 95.0 to 96.8% | 5,500 to 38,700 | 7.3 | none | 1.258 |
| reltol 1e-3 and chgtol 1e-13 | 24.7 to 26.4% | 77,000 to 266,000 | 2.1 | within the first two edges after the ramp at tt, ss_hot, ss_cold and sample 4, 6 to 16 clocks after it elsewhere | 0.407 |

The states are compared 1 ns before every clock edge up to the first decision that differs. Where a comparator decides its first input after the ramp the other way, the whole bit stream changes from there on (design review, W5 and V2), so those runs are judged by their figures over clocks 21 to 200 below. reltol 1e-3 moves the states by up to 1.5 mV where the decisions agree, about what a relative tolerance of 1e-3 on a 1 V state allows, and adding chgtol 1e-13 to it moved them by at most 0.21 mV more. The decisions that flip later in the window flip where the comparator's input is small (0.004 mV at ff_cold, 1.7 mV in sample 2), or, in samples 1 and 3, at inputs of 11.1 and 22.7 mV that the two runs decided opposite ways, so the trip points of those samples' comparators lie there. The comparators' mismatch offsets were not measured.

The 10 ns step cap saved 4% of the iterations, because the step rarely grows past 2 ns between the edges that the switches, comparators and clock generator set. reltol 2e-4 saved 23%. Both were dropped. reltol 1e-3 with chgtol 1e-13 took a quarter of the iterations and of the time, so it was run over whole runs.
