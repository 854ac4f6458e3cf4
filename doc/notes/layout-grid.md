# Capacitor sizes off the drawing grid

The first drawn int1_pair failed DRC with off-grid shapes on every MIM, metal and via layer of the capacitors. The schematic sized the first-stage unit at 4.511 um, Cf1 at 36.462 um and the resonator capacitors at 1.947 um and 1.884 um, and the kit's cmim PCell draws the MIM at exactly the size it is given, so every edge and every centre derived from it left the 5 nm grid.

The sizes were rounded to the grid in spice/int1_pair.spice and layout/int1_pair.py (4.51 um, 36.46 um, 1.945 um, 1.885 um), which moves each capacitance by less than 0.15%, and every coordinate the layout scripts compute is snapped to 5 nm. After the change `signoff run signoff/int1_pair.toml --only drc,lvs` passed both checks.
