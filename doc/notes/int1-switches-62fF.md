# First-stage switches at the 62.5 fF unit

With the 62.5 fF unit every first-stage capacitor is twice its first-cut value, while the switches kept their first-cut widths. With the resized OTA (400 um2 input pair at 80 uA each, spice/ota.spice), int1_step then read 85.0 ns at ss_hot on the schematic (first row of the table below), over the 70 ns budget, although the OTA's transconductance at ss_hot had grown from 0.54 mS to 1.31 mS. Past the slewing, x1A settled with a time constant of 10 to 11 ns, several times the 3 ns that the loop's crossover gives. The switches that carry the integrating charge (the summing switch into the virtual ground, and on the input plates the reference switches of the own and cross DAC and the cross-input switch) each put their resistance in series with a capacitance that had doubled, and those RC products set the slow part of the step.

The switches were widened where the charge of the integrating phase passes, so each RC product is back at its first-cut value:

| switch | first cut | now |
| --- | --- | --- |
| summing, into the virtual ground | 4 um / 8 um | 8 um / 16 um |
| top-plate reset | 2 um / 4 um | 4 um / 8 um |
| own and cross DAC reference switches | 2 um / 4 um | 4 um / 8 um |
| cross-input switch | 2 um / 4 um | 4 um / 8 um |
| dacsel output stage (pmos / nmos) | 2 um / 1 um | 4 um / 2 um |

The input-sampling switches and the resets of the cross branches work in the holding phase, where 95 ns leave room, so they stay at 2 um. The dacsel output stages were doubled because each now drives two 4 um switches.

Each step was simulated with ngspice on benches/int1_step.sp at ss_hot, outside signoff with the same corner header (kit's ss corner, 3.0 V, 125 C), on the schematic, with the first-cut OTA in int2:

| change | settle_ns at ss_hot |
| --- | --- |
| first-cut switches | 85.0 |
| summing switch 8 um, reset 4 um | 72.0 |
| the same, fixed OTA load 0.1 pF in place of 0.2 pF | 71.7 |
| and the DAC reference switches 4 um, dacsel outputs doubled | 66.3 |
| and the cross-input switches 4 um (kept) | 63.0 |
| every input-plate switch 4 um, dacsel unchanged | 62.0 |
| kept sizes, input source 10 ohm in place of 1 kohm | 59.4 |
| kept sizes, OTA current 25% higher | 59.5 |

The last two rows show that neither the 1 kohm source nor the OTA current sets what is left. The residual tail has a time constant of about 7 ns. With the resized ota2 in int2, `signoff sim signoff/beltim.toml int1_step --corner ss_hot` reads 65.74 ns on the schematic (bias-line-load.md).
