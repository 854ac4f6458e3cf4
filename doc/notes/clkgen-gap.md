# Non-overlap gap of the clock generator

The first clock generator delayed each main phase on its way back to the NOR by two inverters of l = 3u, and made the late copy with two long inverters as well. With l = 2u in the late copy, the early phases led their main phases by 2.1 ns at tt instead of about 1 ns. With l = 1u the early phases led by 0.7 ns at tt, but the gap between p1 and p2 fell to 3.4 ns at ff_cold, under the 4 ns budget. Both delays sit in the non-overlap loop, and the long second inverters loaded the drivers and the NOR with slow edges.

Each delay is now one long inverter followed by a fast one: l = 3u in the late copy and l = 9u in the gap delay. The gap is 4.6 ns at ff_cold and 9.5 ns at ss_hot, and the early phases lead by 0.75 to 1.6 ns.
