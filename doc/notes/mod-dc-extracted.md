# The modulator bench on the extracted cells

The first modulator run with both drawn cells named in signoff/beltim.toml was a 5 us window of mod_dc at tt (the deck's stop time cut to 5.05 us, `signoff sim signoff/beltim.toml mod_dc --corner tt --samples 0`), run beside the same window on the schematics, with nine or ten ngspice runs sharing the eight cores. The window took 12.4 minutes on the extracted OTA and pair, against 8.4 minutes on the schematics, 1.48 times as long. The extracted pair adds 2,647 capacitors to the netlist (7.5 pF of wiring), most of them between neighbouring nets, and the OTA 238 each.

At that ratio a whole mod_dc run would take about 110 minutes with eight at once, and CI, which already took 104 of its 120 minutes with mod_dc on the schematics, could not finish. signoff/beltim.toml therefore simulates the schematics, with their wire estimates, and the extracted cells are judged in their own configurations (signoff/ota.toml, signoff/int1_pair.toml). The modulator on the extracted cells is on the pending list until mod_dc runs fast enough.
