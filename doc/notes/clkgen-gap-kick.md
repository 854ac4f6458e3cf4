# Gap-delay outputs driven beyond the supply

The gap delay of each phase is one inverter of l = 9u (nmos 0.5u wide, pmos 1.2u wide), driven by the phase itself and loaded only by the fast inverter behind it and 2 fF of wire. When the phase switches, the channel charge of the long devices, about ten times the load, is pushed into or pulled from the output. In the first 5 us of mod_dc at ss_cold, run with ngspice on the deck that `signoff sim signoff/beltim.toml mod_dc --corner ss_cold --samples 0` writes, with chgtol 1e-13 added and every node saved (schematic), gap1_n and gap2_n fell to -2.55 V at every falling phase edge. At ff_cold gap1_n rose to +6.2 V on the 3.6 V supply. The drain junctions of the long devices are then forward biased by more than 2 V, and the kit's bulk resistors (rbulk and rwell, 4 and 2 kOhm at w = 0.5u) carry the bulk node inside the device to -1.6 V. The output recovers through the long device, so part of the gap delay is this recovery. The late-copy inverters (l = 3u) kick late1_n and late2_n the same way, to +4.4 V and -1.04 V at ff_cold.

A gap delay with its long devices held on (nmos gate at VDDA, pmos gate at VSSA) and a short switch of l = 0.45u in series at the supply side of each, driven by the phase, was tried. Its pmos was shortened to 5u to keep the gap. `signoff sim signoff/beltim.toml clk_phases` (schematic) gave:

| corner | gap now (ns) | gap tried (ns) |
| --- | --- | --- |
| tt | 6.404 | 6.282 |
| ss_hot | 9.463 | 8.733 |
| ss_cold | 6.393 | 5.717 |
| ff_cold | 4.614 | 4.79 |

The "now" column is the README's. The tt and ss_cold figures of the tried cell come from the same deck run with ngspice on the same corner headers. The kicks shrank to -0.49 V at ss_cold and -0.74 V at ff_cold, but mod_dc at ff_cold with the bench's own options (Gear, reltol 1e-4, trtol 20, KLU) then stopped at 1.20431 us with the timestep failure of mod-dc-timestep-nan.md, where the CI run with the present clock generator passes. The tried cell was therefore not kept, and the clock generator is unchanged. The kicks stay open.
