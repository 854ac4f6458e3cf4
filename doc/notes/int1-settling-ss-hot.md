# First integrator settling at ss_hot

int1_step first took the value of x1A at the end of the 90 ns integrating window as its final value. At ss_hot that value is itself up to 0.1% short of the settled one, so the measurement read early. The bench now holds the phase 2 after the step for 1 us, to the end of the run, and measures against x1A at the end of that hold. The post script fails unless x1A moves by less than a tenth of the 0.1% band over the last 200 ns of the hold. With the first-cut OTA, `signoff sim signoff/beltim.toml int1_step --corner ss_hot` then read 86.08 ns on the schematic instead of 79.68 ns, which misses the 80 ns row and the 70 ns budget on the schematic.

The linear settling time constant of x1A follows the OTA transconductance. The first-cut input pair (56 um by 1.8 um, 40 uA each) works at a gm/Id of 10.4 at tt and 8.5 at ss_hot. At the same area and current, a 100 um by 1 um device reaches 16.5 at tt and 13.3 at ss_hot (0.54 mS against 0.34 mS at ss_hot, from an operating point of the OTA and bias in unity-gain feedback), and its gate capacitance falls from 0.25 pF to 0.20 pF. The pair was changed to that size, with no other device and no current changed, and the same run reads 67.55 ns at ss_hot on the schematic.

Earlier steps, with the end-of-phase measure:

| change | settle_ns at ss_hot, schematic |
| --- | --- |
| virtual-ground switch 2 um / 4 um | 85.5 |
| virtual-ground switch 4 um / 8 um, kept | 81.7 |
| virtual-ground switch 8 um / 16 um | 89.2 |
| fixed output load 0.5 pF to 0.25 pF per side | 76.3 |
| settling window moved off the switch pedestal (int1-step-pedestal.md) | 79.68 |

The folding-node pole lies near 400 MHz, far above the 120 MHz that the 0.5 pF load was chosen for, so halving the load cost little phase margin. A 0.1 pF load gave 76.48 ns, but 0.25 pF stays for the margin of the holding configurations.
