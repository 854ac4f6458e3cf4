# First integrator settling at ss_hot

int1_step meets the 80 ns row at tt with 65.4 ns but reads 81.7 ns at ss_hot. Both runs take the phases from clkgen, so the integrating window from the rising edge of p2 to the falling edge of p2e is 89.4 ns.

The linear settling time constant of x1A is 8.2 ns at tt and 9 to 12 ns at ss_hot, which follows the OTA transconductance. At the end of the phase x1A is still about 1 mV short of its final value at ss_hot, so the measured time is set by the OTA and not by the switches.

The width of the switch between the summed top plates and the virtual ground was checked at ss_hot:

| switch (nmos/pmos) | settle_ns at ss_hot |
|---|---|
| 2 um / 4 um | 85.5 |
| 4 um / 8 um | 81.7 |
| 8 um / 16 um | 89.2 |

The 4 um switch stays. Closing the remaining 2 ns needs more OTA transconductance at ss_hot or a longer integrating window from the clock generator.

The fixed output load of the OTA was then halved to 0.25 pF per side. The folding-node pole lies near 400 MHz, far above the 120 MHz that the 0.5 pF load was chosen for, so the worst phase margin at ff_cold only fell from 83.7 to 81.8 degrees (ota_ac, schematic), and int1_step at ss_hot went from 81.7 ns to 76.3 ns (schematic).

After the settling window was moved off the switch pedestal (int1-step-pedestal.md), `signoff sim signoff/beltim.toml int1_step --corner ss_hot` reads 79.68 ns on the schematic, 0.3 ns inside the 80 ns row. A 0.1 pF load gave 76.48 ns in the same run, but 0.25 pF stays for the margin of the holding configurations. The row binds on the extracted pair, which is not drawn yet, so this margin is not enough to call the row closed.
