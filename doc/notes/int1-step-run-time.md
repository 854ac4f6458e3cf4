# Run time of the settling bench

With its phase held for 1 us, int1_step ran for 3.11 us and took 8 minutes at tt and 28 minutes at ss_cold on the schematic, several times as long a simulated microsecond as mod_dc. Its print step of 0.2 ns also capped the internal step at 0.2 ns, so the 1 us hold, in which nothing moves, cost as many points as the edges. The extracted pair's copy of the run did not finish within signoff's 30 minute limit at ss_cold.

The deck now gives the transient a 1 ns step cap of its own and uses klu. `signoff sim signoff/beltim.toml int1_step` (schematic) then took 3.8 minutes at tt and 3.1 minutes at ss_cold, and read 47.09 ns and 52.75 ns against 47.45 ns and 52.44 ns before, a change of 0.36 ns at most, which the post script's interpolation between the wider points explains.
