# Decision edges in the reference clocks of branch_sign

branch_sign reads each charge packet as the change of a state in its test clock less the mean change two clocks before and after. The decisions alternate every clock, so every reference clock carries one edge of each path's decision, just as the test clock does. The two v tests broke that: holding a decision for a second clock leaves out the edges of two clocks. Path A's decision was held in clock 9, which took the edge out of clock 8, the later reference of path A's resonator test (int1a_own_x2, clock 6), and path B's in clock 16, the later reference of path B's resonator test (int1b_own_x2, clock 14).

On the schematics the decision lines couple nothing into the integrators, so this went unseen. On the merged extraction of int1_pair (a configuration like benches/beltim_merged.toml with branch_sign added, `signoff sim ... branch_sign --corner tt`, outside CI) path A's first-stage state changed by -1.34 mV in clock 4, -4.39 mV in clock 6 with the resonator's 1 V step and -6.28 mV in clock 8, and by -1.22 and -1.20 mV in clocks 14 and 18, which carry their edges. A falling edge of path A's decision therefore moves path A's first state by about +4.9 mV on the drawn pair, and a rising edge of path B's decision by about -5.3 mV (clock 17 against the odd clocks around it), against about 1 mV into path B's state and 0.01 mV on the schematics (clocks 4 and 8 both -15.62 mV). With clock 8 as a reference the resonator packet read -0.00058 where -0.003 is expected, and the branch_signs row failed on the merged cells in the `.ci/run` of commit 6791eac. Against clocks 4, 14 and 18 the same run gives -3.05 mV for the 1 V step, the resonator's own size.

The v tests now come after every other test: path A's decision is held in clock 21 and path B's in clock 26, and the run is 2 us longer (7.1 us). No reference clock of any test lacks an edge. The same two runs then read the resonator packets at -0.0031131 and -0.0035187 on the merged pair (0 wrong branches) and at -0.0030049 and -0.0030043 on the schematics, as before the change.

The coupling of the decision lines into path A's integrator stays in the drawn pair. It adds to path A's feedback a charge in proportion to the change of the decision from one clock to the next, about 2% of the DAC packet. Being a first difference of the decisions, it carries little into the signal band. Its effect on the modulator was not simulated apart from the whole runs on the merged cells in the `.ci/run` of commit 6791eac, where every locked row held, and the wiring that carries it was not traced.
