# Operating point of the model's parameter decks at ss_cold

The model bench first took the OTA offset from a match deck built like ota_offset: the OTA alone in unity-gain feedback through 0 V sources, with the bench servo on cmgate. At ss_cold the first operating point of that deck failed (dynamic and true gmin stepping and source stepping, then "Transient op failed, timestep too small", with ibias and vcm at NaN), although every later operating point, with one device's delvto or factuo shifted, converged. The bench exited with status 1 (`signoff sim signoff/beltim.toml model --corner ss_cold`), as it must.

The integrator deck of the same bench converged at ss_cold only through ngspice's fall-back to a transient operating point. Its 1e15 H feedback inductors are not shorts in that transient, and it left x1 at 1.605 V against 1.049 V on the virtual ground, which is not the DC state. Its gain, noise and step figures still looked plausible, so the fall-back had to be caught by the log.

Both are mended. The integrator deck sets a `.nodeset` on the five bias lines (ibias 1.07 V, vbn 1.08 V, vbnc 1.4 V, vbpc 1.48 V, vbp 1.78 V, the solution at ss_cold) besides its 1.5 V guesses on the switch nodes, and its operating point then converges by gmin stepping at every corner, with x1 and the virtual ground both at 1.4999 V at ss_cold. The match analysis runs on the integrator deck, whose DC feedback holds the OTA in unity gain as well, so vgn - vgp is its input-referred offset. A log line "Transient op started" now fails the bench like an error.
