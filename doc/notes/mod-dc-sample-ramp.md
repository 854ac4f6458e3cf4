# Fourth mismatch sample stopped in the supply ramp

With the OTA's fixed load at 0.15 pF, the fourth mismatch sample of mod_dc at tt (seed 4) stopped with "Timestep too small ... trouble with node vcm" at 0.65252 us, in the supply ramp, in a CI run on a clean clone (schematic). The run was repeated with ngspice on the deck that signoff wrote, with and without the deck's progress pauses, and stopped at the same instant both times, so the pauses are not the cause.

At that instant VDDA is 2.15 V and the clock has not started. CLK is low, so strobe sb is high, and comparator B evaluates its inputs (x2bp and x2bn near 0.64 V, 5 mV apart) through the whole ramp. Its regeneration speeds up to 6e7 V/s on its internal nodes at 0.65 us, and the Newton solution becomes NaN there, as in the other failures (mod-dc-timestep-nan.md).

The same deck with a fixed load of 0.2 pF or 0.25 pF ran through 1.55 us, and with 0.2 pF the first 5 us of mod_dc ran through at all four corners and all four samples (`signoff sim signoff/beltim.toml mod_dc` with the stop time cut to 5.05 us). The OTA keeps 0.2 pF. Neither load mends the cause: a comparator that regenerates slowly while the supply ramps can bring the failure back in any sample, and a defined state of both strobes during the ramp is still to be designed.
