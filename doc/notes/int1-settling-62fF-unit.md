# First-integrator settling at the 62.5 fF unit

The pair was redrawn at the 62.5 fF unit (6.4 um square on an 8.1 um pitch, Cf1 51.57 um square), with the OTA of the 31.25 fF design still in place. `signoff sim signoff/int1_pair.toml int1_step --corner ss_hot` on the extracted pair then read 136.11 ns against the 80 ns row. That extraction put 214 to 246 fF of wiring on the four top-plate nodes, 123 to 146 fF on the virtual grounds and 178 to 237 fF on the outputs.

The OTA was then resized for the doubled load (400 um by 1 um input devices at 80 uA each, 160 uA sources) and redrawn. The OTA cell grew to 165.0 um by 62.0 um, which widened the pair to 426.6 um. Each figure below is from `signoff sim signoff/int1_pair.toml int1_step --corner CORNER` on the extracted pair:

| corner | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| settle_ns, extracted | 66.97 | 106.82 | 81.08 | 49.02 |

The row is missed at ss_hot and ss_cold. Signoff's ss_hot deck was copied with the schematic pair (spice/int1_pair.spice with its wire estimates and spice/ota.spice) in place of the extracted one and run with `ngspice -b` outside signoff. It read 85.00 ns, so the row is missed on the schematic too, and the layout adds 21.8 ns. The same copy with the extracted pair read 106.82 ns, exactly as signoff did.

In both runs x1A slews for about 10 ns. From 20 to 60 ns after the phase starts it settles with a time constant of 10.5 ns on the schematic and 11.8 ns extracted, and after that a slower tail of 24 to 28 ns remains while the outputs' common mode is still falling. Over the first 130 ns the common mode of x1A falls by about 0.08 V on the schematic and 0.2 V extracted. The new extraction has 198 to 229 fF of wiring on the virtual grounds, 200 to 276 fF on the outputs and 199 fF on each path's joined common-mode node, and the OTA's own wiring is 106 to 111 fF on each input (each figure with its coupling capacitance).

No fix has been found yet, and the row stays open at ss_hot and ss_cold. The summing and input switches were sized for 1.45 pF of input capacitance per side and now drive twice that, which was not tried.
