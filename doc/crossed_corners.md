# Crossed corners

The locked corners are tt, ss_hot, ss_cold and ff_cold. Each block's shortest bench also ran once, outside CI, at the crossings that the specification's ranges (VDDA 3.0 to 3.6 V, -40 to 125 C) allow: slow transistors with fast passives cold and hot, slow and hot at high supply, fast and hot at low supply, fast transistors with slow passives cold, and each of the two mixed transistor corners (sf, fs) at both ends of temperature. The corners are in `benches/crossed_corners.toml`, and `make crossed` runs them all.

All figures are from the schematic, one `signoff sim benches/crossed_corners.toml BENCH --corner CORNER` run each, on 2026-12-20. The comparator, gap and skew rows are the plan's budgets, not rows of the specification.

| row | limit | ss_cold_bcs | ss_hot_bcs | ss_hot_hv | ff_hot_lv | ff_cold_wcs | sf_cold | fs_cold | sf_hot | fs_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ota_dc_gain (dB) | at least 50 | 72.59 | 70.31 | 71.03 | 71.48 | 73.95 | 73.15 | 73.45 | 70.76 | 71.05 |
| ota_phase_margin (deg) | at least 55 | 82.47 | 83.38 | 83.83 | 82.83 | 82.82 | 82.78 | 82.53 | 83.67 | 83.42 |
| cmfb_phase_margin (deg) | at least 55 | 87.47 | 88.06 | 88.23 | 87.53 | 87.39 | 87.48 | 87.35 | 87.95 | 87.63 |
| int1_settling (ns) | at most 80 | 55.43 | 70.35 | 76.41 | 64.24 | 60.59 | 58.62 | 57.26 | 73.32 | 72.21 |
| comparator_decision (ns) | at most 3 | 1.051 | 1.615 | 1.593 | 1.274 | 0.8256 | 0.9547 | 0.9018 | 1.488 | 1.419 |
| clock_gap (ns) | at least 4 | 6.191 | 9.162 | 7.86 | 8.312 | 5.662 | 5.865 | 5.957 | 8.811 | 8.884 |
| sampling_skew (ns) | at most 0.2 | 0.002046 | 0.07113 | 0.05627 | 0.04849 | 0.01971 | 0.0227 | 0.04257 | 0.09028 | 0.03038 |

No block stopped working and no row was missed at these crossings, so none of them became a row of `signoff/beltim.toml`. The tightest figure is still int1_settling at the locked ss_hot corner (79.68 ns). The whole modulator (mod_dc) did not run at the crossings: one run takes over an hour.
