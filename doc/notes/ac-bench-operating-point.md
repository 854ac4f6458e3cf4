# Operating point of the AC benches

ota_ac and cmfb_ac hold four OTAs whose capacitive nodes get their DC level from bench-only elements: unity DC feedback through 1e15 H inductors, and a servo source on cmgate that puts the output common mode at VCM.

The first servo was linear with a gain of 1000. Its operating point failed (gmin and source stepping, then "timestep too small") or converged to a solution with cmgate near 600 V, which the off switches of the common-mode reference then carried onto vbn. A gain of 100 converged for one OTA but not for all four together.

The servo is now `vbn + 0.5 tanh(200 (outcm - vcm))`, so it stays within 0.5 V of vbn and keeps a gain of 100 at balance, and each bench sets a `.nodeset` of 1.5 V on the inputs and outputs and 1 V on cmgate. With both, every corner converges. The residual output common-mode error is below 0.1 mV.

Once the networks held the integrators' transmission gates, ota_ac at ss_cold failed the operating point of every voltage-injection run (dynamic and true gmin stepping and source stepping all failed), and ngspice fell back to a transient operating point in which the OTA had no gain. The post script stopped on a loop gain below one at the lowest frequency, so no figure was printed. A `.nodeset` of 1.5 V on every node between the switches and the capacitors, in both benches, makes every operating point converge by gmin stepping at every corner.
