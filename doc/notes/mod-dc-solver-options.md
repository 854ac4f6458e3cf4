# Solver options of the modulator bench

With the Newton limiter (mod-dc-newton-limiter.md) the options that runaways had blocked were tried one at a time on the first 5.05 us of mod_dc (the 1 us ramp and twenty clocks) at the four corners and the four mismatch samples, each against the limited run with the deck's own options (Gear, reltol 1e-4, trtol 20, KLU, internal step at most the 2 ns print step). Each row is one `make study` case, eight runs at once on the eight cores with nothing else running, schematic. Minutes are the mean wall time of the eight runs, against 8.1 minutes with the deck's own options.

| options | Newton iterations against the deck's own | limited evaluations | minutes | first differing decision | largest state difference before it, mV |
|---|---|---|---|---|---|
| chgtol 1e-13 | 52.2 to 57.1% | 25,000 to 45,000 | 5.0 | none | 0.355 |
| reltol 2e-4 | 76.3 to 78.1% | 5,300 to 9,700 | 6.3 | none | 0.228 |
| reltol 1e-3 | 35.0 to 37.0% | 62,000 to 82,000 | 3.0 | at the first edge after the ramp at ss_cold and ff_cold, 12 clocks after it in sample 3 | 1.481 |
| 10 ns step cap | 95.0 to 96.8% | 5,500 to 38,700 | 7.3 | none | 1.258 |
| reltol 1e-3 and chgtol 1e-13 | 24.7 to 26.4% | 77,000 to 266,000 | 2.1 | within the first two edges after the ramp at tt, ss_hot, ss_cold and sample 4, 6 to 16 clocks after it elsewhere | 0.407 |
| reltol 2e-4 and chgtol 1e-13 | 44.8 to 47.9% | 66,000 to 79,000 | 10.4, with ten other runs on the cores | 12 clocks after the ramp in sample 3 | 1.904 |

The states are compared 1 ns before every clock edge up to the first decision that differs. Where a comparator decides its first input after the ramp the other way, the whole bit stream changes from there on (design review, W5 and V2), so those runs are judged by their figures over clocks 21 to 200 below. reltol 1e-3 moves the states by up to 1.5 mV where the decisions agree, about what a relative tolerance of 1e-3 on a 1 V state allows, and adding chgtol 1e-13 to it moved them by at most 0.21 mV more. The decisions that flip later in the window flip where the comparator's input is small (0.004 mV at ff_cold, 1.7 mV in sample 2), or, in samples 1 and 3, at inputs of 11.1 and 22.7 mV that the two runs decided opposite ways, so the trip points of those samples' comparators lie there. The comparators' mismatch offsets were not measured.

## Supply power

The decisions say nothing of the supply current between them, so the mean supply power of the windows from 2.0 to 5.0 us (clocks 6 to 20) was compared as well, from the energy column that mod_dc integrates from the supply's voltage and current. It moves with the tolerances even where every decision agrees.

| options | power against the deck's own options, tt, ss_hot, ss_cold, ff_cold, samples 1 to 4, % |
|---|---|
| chgtol 1e-13 | +0.090, +0.070, +0.064, +0.107, +0.089, +0.092, +0.117, +0.091 |
| reltol 2e-4 | +0.015, +0.014, +0.006, +0.018, +0.012, +0.015, +0.012, +0.013 |
| 10 ns step cap | +0.003, 0.000, 0.000, +0.002, 0.000, +0.002, 0.000, 0.000 |
| reltol 2e-4 and chgtol 1e-13 | +0.153, +0.126, +0.117, +0.193, +0.150, +0.152, +0.157, +0.162 |
| reltol 1e-3 | +0.773, +0.519, +0.492, +0.957, +0.651, +0.698, +0.730, +0.758 |
| reltol 1e-3 and chgtol 1e-13 | +0.346, +0.220, +1.848, +1.653, +0.971, +0.989, +1.620, +0.284 |

The stock and limited runs with the deck's own options gave the same power to 0.1 uW in every case. At tt with reltol 1e-3 every decision of the window agreed with the deck's own options and the power still read 0.77% higher, so the difference is the solution's and not the bit stream's. A charge meter in the bench (a current-controlled source copying the supply current into 1 F, integrated by ngspice itself) read the same: 3.9861 mW with the deck's own options and 4.0202 mW with reltol 1e-3 at tt, against 3.9850 and 4.0158 mW from the energy column. The meter was a trial deck and is not part of the bench.

## Choice

A setting is kept only where every figure stays within the margins of the limiter's validation (one flipped bit of the DC error, 1 mV on the paths' means and peak states, 0.1% of power, one clock of start-up), or where a figure outside them follows from a decision that the two runs took differently. reltol 1e-3, alone or with chgtol 1e-13, moves the power by 0.2 to 1.8% with the same decisions, and reltol 2e-4 with chgtol 1e-13 by up to 0.19%. chgtol 1e-13 alone stays within 0.1% at six of the eight cases and reads 0.107% at ff_cold and 0.117% in sample 3. reltol 2e-4 stays within 0.02% everywhere, so mod_dc runs at reltol 2e-4, with the limiter, in signoff/beltim.toml (`--options reltol=2e-4`). The 10 ns step cap is within 0.003% but saved only 4% of the iterations, because the step rarely grows past the 2 ns print step between the edges that the switches, comparators and clock generator set, and it was left out.

reltol 2e-4 was not run over whole runs on the schematics. Its only whole runs are those of the CI run on the merged extracted cells (README).

## Whole runs with reltol 1e-3 and chgtol 1e-13

Before the power comparison, reltol 1e-3 with chgtol 1e-13 was run over the whole 200 clocks at every corner and sample (`make study NAME=... STUDY_BENCH=whole`, schematic, with about eighteen other runs on the eight cores), and once on the merged extracted cells at tt.

Each cell gives the figure with the deck's own options and the limiter (the whole runs of mod-dc-newton-limiter.md), then with reltol 1e-3 and chgtol 1e-13.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| first differing decision | first decision after the ramp | first decision after the ramp | first decision after the ramp | 16 clocks after the ramp, at 0.004 mV |
| error_pct_fs, % FS | 0.5556, 0 | 0, 0 | 0, 0 | 0, 0.5556 |
| mean_a, mean_b | 0.3889 0.4222, 0.3889 0.4111 | 0.4 0.4, 0.4 0.4 | 0.4111 0.3889, 0.4 0.4 | 0.4111 0.3889, 0.4111 0.3778 |
| power_mw | 3.9875, 4.0368 | 3.5854, 3.6002 | 3.5791, 3.6844 | 4.4126, 4.5119 |
| startup_us | 1.0995, 1.0995 | 0.9995, 0.9995 | 0.7995, 0.7995 | 1.0995, 1.2995 |
| x1_peak_v, x2_peak_v | 0.8929 0.4956, 0.8445 0.5217 | 0.8117 0.4166, 0.7527 0.4528 | 0.8242 0.4894, 0.8954 0.5344 | 0.9469 0.4530, 0.9472 0.4702 |
| Newton iterations | 651,124, 158,724 | 613,033, 146,720 | 659,317, 157,648 | 698,671, 173,666 |
| minutes | 150.6, 48.4 | 143.7, 44.7 | 152.4, 47.8 | 159.9, 53.0 |

In the four mismatch samples reltol 1e-3 with chgtol 1e-13 read 0 to 0.5556% FS, 4.008 to 4.088 mW and start-up from 0.9995 to 1.8995 us, in 47.0 to 48.5 minutes. The DC error, the means and the peak states differ where the bit streams do, which they do from the first decision after the ramp at three corners, and every one of these runs meets the locked rows. The power does not follow the bits: it reads 0.4 to 2.9% higher throughout, as the windows showed with the decisions alike, so the setting was not kept. The same setting on the merged extracted cells at tt (`signoff sim signoff/beltim.toml mod_dc --corner tt` with the setting in the command) took 51.9 minutes against 48.4 minutes on the schematics in the same batch, 1.07 times as long, with 159,035 Newton iterations against 158,724.
