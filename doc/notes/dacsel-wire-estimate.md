# Wire estimates of the reference selection

LVS of the drawn int1_pair refused its schematic because spice/dacsel.spice carried its own wire estimates (cparasitic on the two stack nodes), which are ideal elements that no layout can match. The same cell stays schematic inside int2, where the estimates are wanted.

The stack nodes are now pins of dacsel. int2, which is simulated as a schematic, puts the 2 fF estimates on them, and int1_path, which is drawn, leaves them bare. The first-stage OTA and int1_pair lost their own wire estimates in the same way, since both are simulated from their extracted layouts.
