# Pins driven above an unpowered supply

The first mod_dc run held VCM, both references and the input at their final values while VDDA ramped from 0 V. At the start of the ramp the references delivered about 22 mA each into VDDA through the drain junctions of the transmission gates' PMOS devices, and the operating point needed gmin stepping.

The bench now ramps VCM, the references, the input and IBIAS with VDDA over the same 1 us, as happens when they are derived from the same supply. A system that brings up its references before VDDA must limit their current, and the datasheet must say so.
