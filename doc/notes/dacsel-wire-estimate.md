# Wire estimates in the drawn cells' schematics

LVS of the drawn int1_pair refused its schematic, because spice/dacsel.spice and spice/int1_pair.spice carry wire estimates (cparasitic), which are ideal elements that no layout can match. The same cells are still simulated as schematics wherever a configuration does not name their layout, and there the estimates are wanted.

The schematics in spice/ keep their estimates. make writes a copy of each drawn cell's schematic, and of the selection gates it places, without the cparasitic lines into build/lvs/, and signoff/ota.toml and signoff/int1_pair.toml compare the layouts with those copies. The copies are build products and are not committed.
