# Columns of the first-stage pair

Both layout scripts join every device terminal to a horizontal metal-2 track of its net in a channel, through an upright column on its own x. In int1_pair the first arrangement put all 80 switch and selection devices of each path in rows under the channel, and no free column could be found for most gates of the upper rows: every terminal of a lower row passes through every row above it, so next to the channel about 120 columns of one path competed for the 155 places that 0.45 um steps leave in its half of the cell.

The rows were split about the channel, nmos under it and pmos over it, with each switch's pmos straight above its nmos so that their shared nets take one column. The pmos columns run on metal 4 and leave only their via pads on metal 3, so that they cross the nmos columns and the capacitors' columns, and the buses of the capacitor array run out beyond the OTA pins, clear of the switch rows. The longest columns are placed first. With these changes every landing found a column, and DRC and LVS passed.
