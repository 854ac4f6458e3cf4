# Hysteresis of the comparator latch

The first comparator repeated its previous decision for inputs of ±1 mV and ±10 uV at tt, and only an input of 0.5 V turned it over. The StrongARM outputs on and op drove the top nmos of each NAND stack in the SR latch. On the side whose latch output was low, the device below was on, so the channel under on or op sat at vssa and loaded it with the full gate capacitance. On the other side the lower device was off and the channel floated near vdda less a threshold, which loads far less. The output that had to fall for the old decision was therefore the lighter one, an offset of more than 1 mV in favour of the last decision.

on and op now drive the nmos next to vssa in each stack, so their channel is at vssa in either latch state. The comparator then resolves ±10 uV in both orders at every corner.
