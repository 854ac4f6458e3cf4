# OTA offset of the first cut

ota_offset closes the OTA in unity-gain feedback, each output on the input of opposite sign, with a bench servo in place of the switched-capacitor common-mode feedback, and prints inp - inn at the operating point. That is the signed input-referred offset, so the row takes 3 sigma about the mean of 30 fixed-seed samples. With the first-cut OTA, `signoff sim signoff/beltim.toml ota_offset --corner tt --samples 30` read 4.01 mV on the schematic (samples from -2.32 to 3.88 mV, sigma 1.27 mV), just over the 4 mV budget, although each input device has the planned 100 um2.

The input pair is only part of it. Referred to the input, each matched pair of current devices adds its threshold mismatch times its own gm over the input pair's gm, and at the first cut's gm/Id of 10.4 the sources, sinks and common-mode devices together added three quarters of the variance of the pair. The 1 um long pair that the first integrator's settling needed (int1-settling-ss-hot.md) raises the input gm from 0.42 mS to 0.68 mS at tt at the same current, so every load share falls by that ratio, and the same run reads 3.33 mV.

| pair | sigma, first cut (mV) | sigma, 1 um pair (mV) |
| --- | --- | --- |
| input pair | 1.01 | 1.02 |
| pmos sources, 180 um2 | 0.60 | 0.38 |
| nmos sinks on vbn, 80 um2 | 0.52 | 0.33 |
| nmos sinks on cmgate, 40 um2 | 0.36 | 0.23 |
| all, root sum of squares | 1.34 | 1.16 |
| 30 samples, ota_offset | 1.27 | 1.06 |

The shares are estimates from the kit's mismatch coefficients (sg13g2_moshv_mismatch.lib: threshold 7 mV um for nmos and 4.5 mV um for pmos, current factor 0.5% um and 0.4% um, and 3 nm of width and length) and the gm and current of each device from an operating point of the same unity-gain bench at tt. The cascodes are left out, because the devices below them set their current. Threshold mismatch dominates every share. The 3 nm length term is the largest current-factor term of the 1 um pair (0.3% per device, 0.26 mV of its 1.02 mV).

The k study's budget of 2 mV at 3 sigma (k-study-offset-budget.md) brought both cells to large input pairs, and the bench now measures both, offset_mv for ota and offset2_mv for ota2, with the same sign convention. In ota the pair is 400 um by 1 um at 80 uA, whose gm/Id of 20 also lowers every load share. In ota2 the pair is 480 um by 1 um at the first cut's 40 uA, and its sources and nmos sinks are longer at the reference's w/l. The sources could not grow further, because their gate capacitance on vbp slowed the bias lines (bias-line-load.md). `signoff sim signoff/beltim.toml ota_offset --corner tt --samples 30` read, on the schematic:

| cell | 3 sigma (mV) | mean (mV) | samples from, to (mV) | row figure, mean plus 3 sigma (mV) |
| --- | --- | --- | --- | --- |
| ota | 1.674 | 0.058 | -1.252, 1.654 | 1.732 |
| ota2 | 1.605 | -0.187 | -1.429, 0.633 | 1.418 |

The shares below are one-sigma estimates from operating points of the same bench at tt, each device's threshold shifted by the kit's coefficient over the root of its area and its length by 3 nm, with the current factor left out. Length is now a large part of the pmos sources' share.

| pair | ota, sigma (mV) | ota2, sigma (mV) |
| --- | --- | --- |
| input pair, threshold | 0.50 | 0.46 |
| input pair, length | 0.20 | 0.15 |
| pmos sources | 0.23 | 0.21 |
| nmos sinks on vbn | 0.17 | 0.11 |
| nmos sinks on cmgate | 0.09 | 0.14 |
| current devices together | 0.30 | 0.28 |
| all, root sum of squares | 0.61 | 0.56 |

The share table above is for ota's first split of its sinks, 60 uA on vbn and 20 uA on cmgate. The common-mode loop of the first stage later needed half of each sink under cmgate (int1-settling-62fF-unit.md), so each half is now 20 um by 4 um. The same bench then read 1.703 mV at 3 sigma for ota (sigma 0.551 mV) and 1.418 mV for ota2, on the schematic with the first bias generator; the shares were not estimated again for that split.
