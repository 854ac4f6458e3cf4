# Crossed corners

The locked corners are tt, ss_hot, ss_cold and ff_cold. Each block's shortest bench also ran once, outside CI, at the crossings that the specification's ranges (VDDA 3.0 to 3.6 V, -40 to 125 C) allow: slow transistors with fast passives cold and hot, slow and hot at high supply, fast and hot at low supply, fast transistors with slow passives cold, and each of the two mixed transistor corners (sf, fs) at both ends of temperature. The corners are in `benches/crossed_corners.toml`, and `make crossed` runs them all.

All figures are from the schematic, one `signoff sim benches/crossed_corners.toml BENCH --corner CORNER` run each, on 2026-12-20. The OTA rows and int1_settling are of the OTA with the 1 um input pair, with int1_step measured against the settled value of a held phase and the integrators' switches in the networks of ota_ac and cmfb_ac (doc/notes/int1-settling-ss-hot.md). The comparator, gap and skew rows are the plan's budgets, not rows of the specification, and are from the earlier runs, because those blocks and benches did not change.

| row | limit | ss_cold_bcs | ss_hot_bcs | ss_hot_hv | ff_hot_lv | ff_cold_wcs | sf_cold | fs_cold | sf_hot | fs_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ota_dc_gain (dB) | at least 50 | 75.56 | 73.03 | 73.91 | 73.96 | 76.65 | 76.02 | 76.24 | 73.41 | 73.6 |
| ota_phase_margin (deg) | at least 55 | 80.68 | 81.94 | 82.59 | 81.49 | 81.25 | 81.12 | 80.85 | 82.37 | 82.13 |
| cmfb_phase_margin (deg) | at least 55 | 87.31 | 87.59 | 87.77 | 87.35 | 87.31 | 87.35 | 87.26 | 87.59 | 87.41 |
| int1_settling (ns) | at most 80 | 43.6 | 56.21 | 60.81 | 50.11 | 47.17 | 45.83 | 44.74 | 58.71 | 57.59 |
| comparator_decision (ns) | at most 3 | 1.051 | 1.615 | 1.593 | 1.274 | 0.8256 | 0.9547 | 0.9018 | 1.488 | 1.419 |
| clock_gap (ns) | at least 4 | 6.191 | 9.162 | 7.86 | 8.312 | 5.662 | 5.865 | 5.957 | 8.811 | 8.884 |
| sampling_skew (ns) | at most 0.2 | 0.002046 | 0.07113 | 0.05627 | 0.04849 | 0.01971 | 0.0227 | 0.04257 | 0.09028 | 0.03038 |

No block stopped working and no row was missed at these crossings, so none of them became a row of `signoff/beltim.toml`. The whole modulator (mod_dc) did not run at the crossings: one run takes over an hour.
