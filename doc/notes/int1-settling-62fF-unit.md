# First-integrator settling at the 62.5 fF unit

The pair was redrawn at the 62.5 fF unit (6.4 um square on an 8.1 um pitch, Cf1 51.57 um square), with the OTA of the 31.25 fF design still in place. `signoff sim signoff/int1_pair.toml int1_step --corner ss_hot` on the extracted pair then read 136.11 ns against the 80 ns row. The OTA was resized for the doubled load (400 um by 1 um input devices at 80 uA each, 160 uA sources) and redrawn, and the same run read 66.97, 106.82, 81.08 and 49.02 ns at tt, ss_hot, ss_cold and ff_cold. The drawn switches still had their first-cut widths at that point.

## Cause

With the layout's switches at the widths of spice/int1_pair.spice (int1-switches-62fF.md), the extracted pair read 85.05 ns at ss_hot, against 65.74 ns on the schematic. In the extracted runs below, past 60 ns the error of x1A decayed with a time constant of about 50 ns, much slower than the 10 to 12 ns of the differential loop, while the outputs' common mode was still falling. Two effects made that tail.

The common-mode loop was slow. At the doubled capacitors each output carries about 2.5 pF of common-mode load, mostly Cf1 in series with the input capacitors, and only 20 uA of each 80 uA sink was under cmgate. The sense capacitors (150 fF each) drove 0.24 pF of gate and about 0.2 pF of wiring, so the loop kept 0.4 of its gain and recovered with a time constant near 30 ns at ss_hot. The 75 fF reference capacitors moved the loop's stored charge by an estimated fifth of its error in each holding phase, so five clocks after the supply ramp the loop had not reached its steady state when the step came.

The extracted wiring turned that recovery into a differential error. In the pair the OTA's pins fan out to columns in the order of their height in the cell, which put the cmsense column between vcm and ph1b (15.7 fF from psb to cmfb) and the cmgate column beside the inp column (15.0 fF from cmfb to vgn, 0.2 fF to vgp). The clock kicked cmfb at every phase, and the one-sided coupling carried the common-mode recovery into one virtual ground. In trial runs of signoff's ss_hot deck with ngspice, with the extracted netlist edited, removing those couplings alone gave 79.30 ns, and moving 20 uA of each sink from vbn to cmgate alone gave 78.16 ns.

## Fix

The pair's fan-out now has its own order (FAN in layout/int1_pair.py), in which both inputs and the two cmfb columns have only supply or bias neighbours, vssa and vdda on either side of the input pair. The largest clock coupling left on cmfb is 3.2 fF from ps, partly cancelled by 2.5 fF from psb. With that layout alone the extracted pair read 82.78 ns at ss_hot, and the outputs' common mode fell by 0.24 V over the first 130 ns of the phase.

In the OTA (spice/ota.spice, layout/ota.py) half of each 80 uA sink is now under cmgate (four units on vbn and four on cmgate), the sense capacitors are 300 fF and the reference capacitors 150 fF, so the loop has twice the transconductance at about the same share of its gain, and the start-up charge reaches its steady state in fewer clocks. The sinks keep their total area and current, so their offset share and the supply current are unchanged. The fixed load stays at 0.2 pF. A trial with 0.05 pF gave 72.29 ns against 74.15 ns, but it was not taken, because a lighter load stopped a mismatch sample of mod_dc in the supply ramp before (int1-settling-extracted.md).

## Figures

Each extracted figure is from signoff's extraction of the cells drawn by `make layout`, each schematic figure from the hand-written netlists with their wire estimates.

| run | corner | figure |
| --- | --- | --- |
| `signoff sim signoff/int1_pair.toml int1_step`, extracted | tt | 50.73 ns |
| the same | ss_hot | 73.99 ns |
| the same | ss_cold | 57.29 ns |
| the same | ff_cold | 39.82 ns |
| `signoff sim signoff/beltim.toml int1_step --samples 0`, schematic | ss_hot | 64.38 ns |
| `signoff sim signoff/ota.toml ota_ac`, extracted, first-stage configurations | ss_hot | 76.6 dB, 105.09 deg integrating, 83.68 deg holding |
| the same | ff_cold | 80.74 dB, 91.73 deg integrating, 78.01 deg holding |
| `signoff sim signoff/ota.toml cmfb_ac`, extracted, worst of four configurations | ss_hot | 87.52 deg |
| the same | ff_cold | 87.24 deg |
| `signoff sim signoff/beltim.toml ota_offset --samples 30`, schematic, mean plus 3 sigma | tt | 1.703 mV (sigma 0.551 mV, samples from -1.272 to 1.614 mV) |

The schematic read 65.74 ns before the change. The outputs' common mode now falls by 0.12 V over the first 130 ns of the phase at ss_hot (extracted), against 0.24 V before. The extraction has 206 to 240 fF of wiring on the four virtual grounds, 206 to 281 fF on the outputs and 220 fF on each path's cmfb node (each figure with its coupling capacitance).

The power was not simulated. The supply current of every OTA is unchanged, so the estimate stays at about 3.83 mW at tt (the 3.02 mW of mod_dc at tt with the first-cut OTAs, plus 240 uA more for the two larger first-stage OTAs at 3.3 V). mod_dc was not run with these sizes.
