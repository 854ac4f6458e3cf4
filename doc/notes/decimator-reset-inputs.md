# Unknown decimator words after reset

The first reset test released rst_n while DB was still unknown, and every output bit after the first word read unknown (5334 unknown bits in 401 samples, `python3 benches/decim_reset.py`, Icarus). The integrators take DA and DB at the first rising edge after release, and an integrator never forgets a value, so one unknown input leaves the integrators and every later word unknown in simulation. In silicon a wrong first bit only disturbs the first three words, because the combs cancel what the integrators hold. The reset test now drives known bits from the release on, as the modulator does when it runs, and reads 0 unknown bits. rst_n must therefore be released while DA and DB carry bits.
