Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification and the plan. They worked concrete cases through the event
equations in small models of their own and ran no circuit. Each finding below
changed the plan, and each names the test or run that covers it. A second
reading of the plan against the specification added L1. W1 to W5 come from
a reading of the first modulator on transistors, X1 to X5 from a review of the
plan changed after it, and Y1 to Y4 from a review, by one reviewer who had only
the specification and the changed plan, of the first-stage sizes that the k
study asks for (doc/k_study.md). The change of Y1 to Y4 is built, with a
second OTA cell for int2. Z1 to Z9 come from a reading of the drawn cells,
the model and the modulator's run time, and V1 to V5 from a review of the
Newton limiter and the merged extraction by one reviewer who had no part in
the plan and read the specification, the plan as changed by Z1 to Z9, the
locked limits, the tool notes and the project. Z1, Z2, Z9 and V1 to V5 are
built; Z3 to Z8 are not yet, and their rows say so. T1 to T6 come from a
review of the modulator run in two tolerances (doc/notes/mod-dc-two-tolerances.md)
by one reviewer who had only the specification and the plan with that change,
and who worked cases through the ideal event equations in a small model of
their own. The change is built as an option of mod_dc, but
signoff/beltim.toml keeps one tolerance, because the looser part lost its
time step at ff_cold and moved the states at ss_cold. B1 to B4 come from a
review of the device bypass in the Newton limiter (doc/notes/mod-dc-bypass.md)
by one reviewer who had only the specification and the plan with that change,
read ngspice's OSDI load, and ran nothing. The bypass is built and mod_dc runs
with it in signoff/beltim.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - With a1 = 0.5 and k = 7/8 the ideal loop gives 61.5 to 62 dB for a
       -6 dBFS tone. Quantization noise alone (about 290 uV rms) exceeds the
       223 uV that the 64 dB row allows.
     - A resonator (g = 0.003, about 6 fF on Cf1, with its cross copy at k)
       moves the noise-transfer zeros into the band, and k = 15/16. The ideal
       loop then gives 66.5 dB.
     - The model's k study (doc/k_study.md, ideal SNDR against k) and the
       sndr row of the model bench, 65.00, 65.13, 65.38 and 64.98 dB at the four corners in the
       .ci/run of commit 69ef514 (model on schematic block figures).
   * - R2
     - high
     - x1 peaks at 1.65 to 1.8 V differential at -6 dBFS, over the 1.2 V row,
       because a shared x1 and DAC capacitor in int2 pins a1 at 0.5.
     - a1 = 0.25 with Cf1 = 2 pF, and int2 has separate x1 and DAC
       capacitors (c = 0.5, b2 = 0.25).
     - A model test that bounds both states on the ideal loop
       (tests/test_model_loop.py) and the state_swing row of the model bench,
       met at every corner (doc/model.md). mod_dc prints the peak states of the transistor run at
       0.4 FS (x1_peak_v, x2_peak_v).
   * - R3
     - high
     - The offset margin was counted as (1 - k) VREF. Every virtual-ground
       capacitor carries the offset, so opposite offsets of 25 mV at k = 7/8
       give 41 dB and states of 6.6 V.
     - A 3-sigma OTA offset budget of 4 mV from input devices of about
       100 um2, and k = 15/16. The k study later tightened it to 2 mV (X1).
     - mod_dc_mismatch (four fixed-seed mismatch samples of the whole
       modulator), and the k study with opposite 3-sigma offsets on both
       stages (doc/k_study.md). The model bench takes the 3-sigma offset of
       each OTA cell from a DC match analysis with the kit's mismatch
       figures, and its state_swing and sndr rows are met (doc/model.md).
   * - R4
     - high
     - Phase margin was budgeted in the slowest configuration. The holding
       configurations cross over 3 to 6 times higher and leave 16 to 39
       degrees.
     - A fixed output load of about 0.5 pF per side and a folding-node pole
       above about 120 MHz.
     - ota_ac and cmfb_ac report the worst of the four configurations at
       every corner. The load was built as 0.25 pF per side once the
       folding-node pole was found near 400 MHz
       (doc/notes/int1-settling-ss-hot.md).
   * - R5
     - medium
     - Crossing the whole cross branch also crosses the nondelayed DAC. At
       0.4 FS both streams stick at +1 and the mean reads 1.0.
     - A sign table for every capacitor, with the cross DAC capacitors
       straight.
     - branch_sign fires each capacitor alone and checks sign and size, and
       the fault cross_dac_crossed shows that it catches a crossed cross DAC
       capacitor. mod_dc checks the whole loop.
   * - R6
     - medium
     - The decimator sampled DA on the edge on which DA changes. A late clock
       takes the next decision and the swapped pairing drops SNDR from 62 to
       38 dB.
     - DA is captured on the falling edge and DB on the rising edge.
     - mod_dc reads the streams on those edges, and a model test shows a
       one-event slip in pairing in SNDR (tests/test_model_loop.py). The
       late_clock case of decim_bench moves both bits to 0.5 ns after their
       edges and the decimator's clock 1 ns late, and fails a decimator that
       takes DA on the rising edge (tests/test_decim_bench.py).
   * - R7
     - medium
     - The 200-clock transistor run was budgeted at 8 minutes, but about 600
       PSP devices may take 10 to 30 minutes.
     - Start-up and model agreement are figures of the same 200-clock run.
     - The measured time of mod_dc at each corner, in the README.
   * - L1
     - high
     - OTA gain, phase margin and first-integrator settling bind on extracted
       netlists, but the plan judges them on schematics in a configuration of
       kind models. A quarter more capacitance on the folding node from
       routing would move the margin by several degrees while the row still
       reads the schematic.
     - The drawn int1_pair holds both first-stage OTAs, and a configuration
       of kind analog runs ota_ac, cmfb_ac and int1_step on its extracted
       netlist at every corner, and mod_dc with the extracted pair.
     - signoff/ota.toml runs ota_ac and cmfb_ac on the extracted OTA and
       signoff/int1_pair.toml runs int1_step on the extracted pair, each at
       every corner with DRC and LVS. mod_dc still runs the schematics, because
       the extracted cells made a 5 us window of it 1.48 times slower
       (doc/notes/mod-dc-extracted.md); that is on the pending list.
   * - W1
     - high
     - int1_step took the value at the end of the 90 ns integrating window as
       the final value, but at ss_hot that value is itself up to 0.1% short
       of the settled one. Against the settled value the first cut reads
       86.08 ns at ss_hot, over the row.
     - int1_step holds the phase after the step for 1 us and measures
       against its end, after checking that x1A no longer moves. A 1 um long
       input pair raises the OTA's transconductance at the same current
       (doc/notes/int1-settling-ss-hot.md).
     - int1_step at every corner, on the schematic in signoff/beltim.toml
       and on the extracted pair in signoff/int1_pair.toml, and a test of the
       measurement with a decay that is still 0.07% short after 90 ns.
   * - W3
     - medium
     - ota_ac and cmfb_ac left switch resistance out of the feedback
       networks, although the switches in series with 1.45 pF put a pole
       and zero near 140 MHz, within three times the crossovers.
     - The integrators' transmission gates, held on, sit in every network
       and load of both benches, at the integrators' widths.
     - ota_ac and cmfb_ac at every corner.
   * - X2
     - high
     - A drawn OTA has one sizing, so a first-stage current set by a
       parameter of the cell would fail LVS in int1_pair or fall back to the
       first cut's settling.
     - One cell at one current for each stage: ota for both first-stage
       integrators (drawn), and ota2 for both int2 (Y1). The first stage's
       settling comes from its own cell's current and input pair.
     - int1_step on the extracted pair and ota_ac on the extracted OTA at
       every corner, and power in mod_dc on the schematic. ota2 is not drawn
       (pending), so its two configurations in ota_ac and cmfb_ac run its
       schematic.
   * - W2
     - high
     - One 200-clock mod_dc run takes 71 to 80 minutes with eight at once, and
       looser tolerances stop it with "timestep too small" on the VCM node.
     - The failure is a NaN in the Newton solution, which ngspice reports
       against the VCM node only because it is the first node it tests
       (doc/notes/mod-dc-timestep-nan.md). Its cause is not found, so no
       tolerance was relaxed and the bench keeps Gear, reltol 1e-4, trtol 20.
     - The run time of every mod_dc run of the last CI run, in the README.
       The 40 minute budget is not met (pending). The same failure stopped a
       mismatch sample in the supply ramp while a comparator regenerated with
       its strobe held (doc/notes/mod-dc-sample-ramp.md, pending).
   * - W4
     - medium
     - The OTA rows bind on extracted netlists, but only int1_pair was to be
       drawn, so no loop could be broken in an extracted OTA.
     - The OTA is a drawn cell of its own (layout/ota.py), placed twice in the
       drawn int1_pair (layout/int1_pair.py).
     - signoff/ota.toml (ota_ac, cmfb_ac, DRC, LVS) and signoff/int1_pair.toml
       (int1_step, DRC, LVS), every corner, extracted.
   * - W5
     - low
     - Latches start in whatever state the numerics give, so bit streams can't
       compare two solver settings.
     - Settings are compared on the error, the peak states and the power over
       clocks 21 to 200.
     - The options study compares each setting with the deck's own options
       on the states up to the first differing decision and on the figures
       over clocks 21 to 200 (doc/notes/mod-dc-solver-options.md).
   * - X1
     - high
     - The kit's cap_cmim figure gives 0.18% between the paths' first-stage
       gains at 3 sigma, more than the budget's 0.1%.
     - The k study sweeps k with 3-sigma offsets of opposite sign on both
       stages and 3-sigma path mismatch.
     - doc/k_study.md. At the first sizes (3.33 mV OTA offset, 31.25 fF
       unit) k = 15/16 gave 63.80 dB and 1.189 V in the model. The study's
       choice, k = 15/16 with a 2 mV offset and a 62.5 fF unit, is reviewed
       in Y1 to Y4 and built, and the model bench reads 65.00, 65.13, 65.38 and 64.98 dB and
       0.954 to 1.142 V in the .ci/run of commit 69ef514.
   * - X3
     - medium
     - cmfb_ac could not break the common-mode loop inside an extracted OTA.
     - The drawn OTA keeps cmsense and cmgate as separate pins, joined in
       int1_pair's channel and by the benches.
     - cmfb_ac on the extracted OTA at every corner (signoff/ota.toml).
   * - X4
     - medium
     - The 25 minute budget for mod_dc was read on an idle core.
     - 40 minutes a run with eight at once, goal 25.
     - The README's run times. Not met (pending).
   * - X5
     - medium
     - mod_dc's post script gets no signoff header or netlist, so it can't
       simulate the model's parameters on the cells that mod_dc runs.
     - mod_dc becomes a command bench once the agreement figure is built.
     - mod_dc is the command bench ``python3 -m model.mod_dc`` (model/mod_dc.py),
       which lists its cells, runs the 200-clock deck and the model's
       parameter decks through the signoff header and netlist, and prints
       every mod_dc figure with model_error_pct. The model_agreement row
       read 2.77% at tt in the .ci/run of commit 69ef514 (doc/model.md).
   * - Y1
     - high
     - With a 62.5 fF unit and 400 um2 input devices, the first integrator's
       feedback factor is 0.508 and its load 2.67 pF at ss_hot, so 70 ns needs
       1.16 mS, 76 uA in each input device and 380 uA an OTA. Four such OTAs
       bring the modulator to 5.6 mW at 3.3 V, over the 5 mW row.
     - A second OTA cell for int2 at the present current, with its own 400 um2
       pair, for about 4.4 mW.
     - mod_dc power at tt, 3.99 mW (schematic), and int1_step on the
       extracted pair, 49.98, 71.01, 55.14 and 38.71 ns at tt, ss_hot,
       ss_cold and ff_cold, both in the .ci/run of commit 69ef514. The first OTA runs at 80 uA a device, and its
       common-mode loop had to be sped up to meet the row on the extracted
       pair (doc/notes/int1-settling-62fF-unit.md).
   * - Y2
     - medium
     - With 0.93 pF of input gate capacitance the fastest configuration is the
       first integrator holding, whose crossover moves to 72 MHz at ff_cold.
       With the folding pole near 120 MHz the margin falls to about 53
       degrees.
     - A folding pole of at least about 150 MHz, budgeted before layout.
     - ota_ac and cmfb_ac at every corner. The first-stage folding pole is
       220 MHz at ss_hot (ota, schematic, the -45 degree point of its
       transconductance with the outputs shorted, a run outside signoff),
       and the worst margin is 77.66 degrees at ff_cold in
       signoff/beltim.toml (schematic) and 78.01 degrees in signoff/ota.toml
       (extracted OTA, ota2 schematic), both in the .ci/run of commit
       69ef514.
   * - Y3
     - medium
     - The state row asks for 3-sigma offsets alone, and the k study's table
       of offsets alone gives 1.135 V at k = 15/16 and 2 mV, over the 1.1 V
       target. The chosen point's 1.010 V comes from the corner with path
       mismatch.
     - state_swing is judged at both corners over more tone phases, and the
       states are rescaled through int2 if it stays over 1.1 V.
     - The state_swing row of the model bench, which runs the offsets and
       path mismatch together over three tone phases: 0.954 to 1.142 V in the
       .ci/run of commit 69ef514. The 1.142 V at ss_hot is over the 1.1 V
       target of this fix and under the 1.2 V row, and the states were not
       rescaled through int2. The table of offsets alone in the k study is
       unchanged.
   * - Y4
     - low
     - 2 mV at 3 sigma leaves 0.447 mV sigma for every device but the input
       pair (0.495 mV at 400 um2), which is tighter than "each share below the
       pair's".
     - The current devices together stay within 0.447 mV sigma.
     - The ota_offset and ota2_offset rows, 30 samples at tt (schematic):
       1.70 mV for ota and 1.42 mV for ota2 in the .ci/run of commit 69ef514. The current devices
       together come to about 0.3 mV sigma in both cells (doc/notes/ota-offset.md).
   * - Z1
     - high
     - CI took 104.9 and 117.3 of its 120 minutes, set by eight mod_dc runs of
       78 to 89 minutes with eight at once.
     - The Newton limiter of Z9 in mod_dc, then the solver options that the
       runaways had blocked, each judged by the figures over clocks 21 to 200
       at every corner and sample. CI at most 90 minutes on eight cores and
       240 core-minutes.
     - The options study (doc/notes/mod-dc-solver-options.md) and the run
       times of the last CI run in the README. mod_dc runs at reltol 2e-4
       on the limited ngspice, the loosest setting that kept the supply
       power within 0.1%, with the limiter's device bypass at 0.1 mV
       (doc/notes/mod-dc-bypass.md), which took a schematic run from 65 to
       72 processor minutes to 26 to 30 with every decision the same. The
       budget is still missed (mod_dc_run_time).
   * - Z2
     - high
     - The modulator on the extracted pair ran 1.48 times as long as on the
       schematics, because Magic's netlist lists every finger as a
       transistor (180 in the OTA against 29, 520 in the pair against 218).
     - signoff/beltim.toml simulates Magic's netlists with the parallel
       fingers merged (tools/merge_fingers.py into build/merged/), and the
       analog configurations keep Magic's own.
     - tests/test_merge_fingers.py, doc/notes/merged-fingers.md, and
       int1_step and ota_ac on both netlists at every corner in the
       .ci/run of commit 6791eac (README): within 0.31 degrees and 0.01 dB,
       and within 0.07 ns but at tt, where the settling differs by 0.60 ns.
       In the same run branch_signs and ota_offset failed on the merged
       cells, so signoff/beltim.toml simulates the schematics again and
       modulator_extracted is pending. The branch_signs miss was the
       bench's (doc/notes/branch-sign-decision-edges.md), and the merged
       pair meets the row at tt since the bench's repair, outside CI.
       ota_offset has no margin on the extracted OTA (200 samples, sigma
       0.666 mV, doc/notes/merged-fingers.md).
   * - Z3
     - high
     - The clock generator's gap delays and late copies swing from -3.41 V
       to +6.22 V at ff_cold at every phase edge.
     - A delay whose long devices never switch their own output, with
       clk_phases printing the largest excursion beyond the rails.
     - Not covered yet. The clock generator is unchanged and
       clkgen_overshoot is pending.
   * - Z4
     - medium
     - The comparator remembers its last decision: after a +1, inputs from
       +0.2 to +2.0 mV are decided -1, and comp_decision, which flips its
       input at every strobe, can't see it.
     - Inverters between the StrongARM's outputs and the SR latch, and a
       comp_decision that decides each small input after decisions of both
       signs.
     - Not covered yet. The comparator and its bench are unchanged.
   * - Z5
     - medium
     - ota_phase_margin in signoff/ota.toml is worst in a configuration that
       runs the schematic of ota2.
     - ota2 is drawn and listed in ota.toml.
     - Not covered yet. ota2_layout is pending, and the README names the
       cell of each configuration.
   * - Z6
     - medium
     - The model leaves out the first OTA's flicker noise, because its
       .noise starts at 1 MHz.
     - The noise deck starts at 10 Hz and the model adds the in-band
       flicker noise.
     - Not covered yet.
   * - Z7
     - medium
     - fold_rejection takes path mismatch from the schematic's capacitor
       sizes.
     - The model reads the pair's capacitances from the extracted netlist.
     - Not covered yet. The model bench simulates the merged extracted OTA
       but still reads the pair's capacitors from spice/int1_pair.spice.
   * - Z8
     - low
     - doc/k_study.md is older than the model, the datasheet lacks a
       summary, ratings, a timing diagram, application notes and a dynamic
       range figure, and the decimator's first words depend on the edge of
       reset's release.
     - Generated documents checked against their command, the datasheet's
       sections, and the decimator's latency stated and checked.
     - Not covered yet.
   * - Z9
     - high
     - Any change of the logic moves a Newton runaway into some run: a
       repaired clock generator with a buffered comparator stopped mod_dc
       6.7 ns after the first clock edge at tt.
     - mod_dc runs ngspice with the project's Newton limiter for OSDI
       devices (tools/newton_limit.c), declared in the README and printed as
       the tool: row mod_dc_newton_limiter of signoff/pending.
     - tests/test_newton_limit.py (a held iterate is flagged and loaded at
       the held voltages, one within the step passes unchanged, a library
       without the OSDI 0.4 descriptor stops the run), and the stock and
       limited windows at every corner and sample
       (doc/notes/mod-dc-newton-limiter.md), and whole limited runs at the
       four corners that repeat the stock figures.
   * - V1
     - high
     - After the logic repairs no stock reference is left for the design
       that is signed off.
     - A converged point has no device limited in its last iterate, because
       ngspice counts OSDI's limited flag as not converged; clk_phases and
       comp_decision run both ways after the repairs.
     - tests/test_newton_limit.py shows that every held iterate is flagged.
       The runs both ways belong to the clock generator's repair, not built
       yet.
   * - V2
     - high
     - mod_dc's figures depend on how the latches settle in the supply
       ramp, so figures alone either fail with nothing wrong or, widened,
       see nothing.
     - Stock and limited runs are compared as waveforms first, then by
       figures, and a figure outside the margins is traced to its first
       differing decision.
     - ``python3 -m model.solver_study`` and its tests
       (tests/test_mod_dc_command.py), and the tables of
       doc/notes/mod-dc-newton-limiter.md and
       doc/notes/mod-dc-solver-options.md.
   * - V3
     - high
     - model_agreement starts the model from zero while the transistors
       start from the ramp's states, so a flipped latch can move the row.
     - The model starts from the transistor run's four states at clock 20.
     - model/mod_dc.py (transistor_start, tested in
       tests/test_mod_dc_command.py) and the model_agreement row at tt:
       1.404% on the schematics with the limiter, 5.949% on the merged
       cells in the .ci/run of commit 6791eac.
   * - V4
     - medium
     - Merging fingers was said to cut the gate fringe capacitance to 1/ng.
     - None needed: Magic's netlist sets pre_layout = 0 on every device,
       which the merge keeps.
     - int1_step and ota_ac on both netlists (README).
   * - V5
     - medium
     - chgtol 1e-13 with the limiter and the merged cells was estimated at
       50 to 61 minutes a run with eight at once.
     - One whole merged, limited run timed before the options were settled,
       and reltol 2e-4 judged next.
     - The options study (doc/notes/mod-dc-solver-options.md), which judged
       reltol 2e-4 and 1e-3 and a 10 ns step cap on 5.05 us windows and
       timed one whole merged run at tt (1.07 times the schematic's).
   * - T1
     - high
     - The margin of one flipped bit straddles the limit: at tt the run reads
       0.556% FS, one bit from 1.111%, so a flip in the loose part can pass
       a run that fails or fail one that passes.
     - The loose runs are to be compared with whole runs at reltol 2e-4
       decision by decision, every differing decision listed with its
       comparator input, and a figure that moves stated against its limit,
       not accepted by the margin alone.
     - Not covered: the whole runs in two tolerances moved the peak states
       far outside every margin at ss_cold and stopped at ff_cold, so the
       change was not kept. The comparison against the CI run at one
       tolerance found the first differing decision 33 to 53 clocks after
       the ramp at tt, ss_hot and ss_cold, at ss_cold on a 61 mV input
       (doc/notes/mod-dc-two-tolerances.md).
       ``python3 -m model.solver_study`` and its tests in
       tests/test_mod_dc_command.py are the tool for it.
   * - T2
     - high
     - A decision on a small comparator input after 7.05 us can turn with the
       tolerance, and CI would not see it.
     - mod_dc prints near_loose_decisions (decisions after the change with
       less than 1 mV at the comparator's input) and
       closest_loose_decision_mv at every corner and sample. They gate
       nothing, because a decision on a sub-millivolt input is settled by the
       numerics at any tolerance.
     - tests/test_mod_dc_command.py (the change's time from the log, each
       path's inputs at its own edges), and 0 to 2 such decisions in the
       seven whole runs in two tolerances that ran through. CI keeps one
       tolerance and prints loose_decisions = 0.
   * - T3
     - medium
     - The validation ran on another netlist than CI, against a reference
       made before the clock generator and comparator repairs.
     - signoff/beltim.toml simulates the schematics, as the validation did,
       and the reference is a fresh whole run at reltol 2e-4 with the
       limiter (`make study NAME=tight LOOSE=none`).
     - Not covered: the change was not kept. Any later setting must be
       judged again with the repaired logic (Z3, Z4), which is not built
       yet.
   * - T4
     - medium
     - start-up is read over the whole run, so an excursion in the loose
       part could be read as late start-up.
     - Kept as it is: an excursion after 7.05 us can only make the figure
       later, never earlier, so it can fail a good run but never pass a bad
       one.
     - startup_us of the two-tolerance runs, the same as at reltol 1e-4 at
       tt, ss_hot and ss_cold (doc/notes/mod-dc-two-tolerances.md).
   * - T5
     - low
     - A ten-clock power window weights a slowly settling supply current
       more than the 180-clock mean did.
     - mod_dc prints power_drift_pct, the change of the mean power from
       clocks 21 to 25 to clocks 26 to 30.
     - tests/test_mod_dc_post.py (a supply current 3% low at 5 us settling
       with 2 us reads more than 0.5%), power_drift_pct of -0.0001 to
       +0.086% in the seven whole runs, and the window's power within 0.02%
       of the 180-clock power at reltol 1e-4 at tt, ss_hot and ss_cold. The
       figure gates nothing, and power_mw is read over clocks 21 to 30 at
       one tolerance too.
   * - T6
     - medium
     - On two cores the whole CI still runs past 120 minutes.
     - None yet. mod_dc_run_time stays pending with the processor minutes
       of the last CI run, which keeps one tolerance.
     - The run-time table of the README.
   * - B1
     - high
     - The bypass's own window figures (0.49 of the time) put a run at 32 to
       35 processor minutes, and eight runs past the 240 minutes of the whole
       CI before any other bench.
     - None for the budget, which stays missed. Whole runs and a merged run
       are timed, and the README states the CI's processor minutes.
     - The whole runs of doc/notes/mod-dc-bypass.md: 26.1 to 29.6 processor
       minutes on the schematics with nine processes on eight cores, 40% of
       the runs without bypass. mod_dc_run_time stays pending.
   * - B2
     - medium
     - With the linearized charge in the state vector but the load still
       linearized around the evaluation, the term C (v - e) is counted twice
       and 0.5 alpha C of charge is made at each step.
     - The limiter adds alpha C (v - e) to the right-hand side beside the
       load made around e, so the device's equation is the first-order
       expansion about e, and it keeps q(e) in its own record, never adding
       to the charge it wrote into the instance before.
     - tests/test_newton_limit.py (a switched-capacitor low-pass whose output
       floats between transfers stays within 20 uV of stock ngspice at 0.1
       and 1 mV of bypass; the first version, which stored q(e), was 0.26
       and 2.77 mV off). A unit test that the charge implied by the matrix,
       the right-hand side and the integrator equals the stored charge to
       rounding was not written.
   * - B3
     - medium
     - Where two charge rows of a device collapse onto one circuit node, the
       difference of the loads holds their sum, and adding it to each row
       counts it twice.
     - The sum goes to the first charge row of each circuit node and the
       others keep their charge, because only the sum enters the node's
       equation and the integration is linear.
     - The switched-capacitor case on the kit's PSP and the whole runs.
       Whether the kit's PSP collapses charge rows in these cases was not
       checked, and the unit test on a collapsed instance was not written.
   * - B4
     - medium
     - States within 0.1 mV over 200 clocks is tighter than the node
       tolerance (0.33 mV at reltol 2e-4), and a margin of one flipped bit
       could pass a run whose reference fails.
     - The decisions are compared one by one over all 200 clocks, every
       differing decision to be listed with its comparator input, and the
       states judged against the node tolerance over 200 clocks and against
       0.1 mV over the first 20.
     - The whole runs of doc/notes/mod-dc-bypass.md: all 400 decisions the
       same at every corner and sample, the states within 0.078 mV over the
       first 20 clocks and 0.34 mV over 200, and every figure of the
       reference meeting its row. The comparison is not repeated
       automatically after a circuit change.
