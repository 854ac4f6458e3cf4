# Decimator flow: routing time and hold repair

The first run of the decimator's flow, on a 200 um square die with the core from 20 um and the platform's own tracks, spent about 8 minutes in global routing, nearly all of it in pin access, and was stopped in detailed routing. The platform lays Metal2 tracks at 0.42 um and Metal1 tracks at 0.48 um, while the cells' pins sit on the technology's pitches, 0.48 um across the rows and 0.42 um along them. `flow/decimator/make_tracks.tcl` lays tracks at those pitches on Metal1 to Metal5. A second run with these tracks still had the core's corner at 20 um, 0.32 um off the 0.48 um grid, and its first detailed-route iteration took 2.6 minutes and left 605 violations (Metal2 shorts and spacing), so it was stopped too. The core now starts at 19.2 um by 18.9 um, on the grid, and the die was enlarged to 240 um at the same time (utilization 47% instead of about 70%). Global routing then takes 54 s and detailed routing reaches 0 violations in about 5 minutes, and the whole flow takes 8 to 9 minutes on two cores (`signoff sim signoff/beltim.toml decim_flow --corner tt`).

With 0.5 ns of clock uncertainty on hold as on setup and a hold margin of 0.2 ns, the hold repair after the clock tree inserted 266 buffers, stopped at the resizer's buffer limit (RSZ-0060) with -0.031 ns left, and the flow failed. Hold compares a clock edge with itself, so jitter does not enter it. The SDC gives hold 0.1 ns of uncertainty, and the repair then inserts 76 buffers.
