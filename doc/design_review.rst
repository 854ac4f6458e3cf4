Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification and the plan. They worked concrete cases through the event
equations in small models of their own and ran no circuit. Each finding below
changed the plan, and each names the test or run that covers it. A second
reading of the plan against the specification added L1. W1 and W3 come from
a reading of the first modulator on transistors, and X2 from a review of the
changed plan.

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
       sndr row, which is not built yet (pending).
   * - R2
     - high
     - x1 peaks at 1.65 to 1.8 V differential at -6 dBFS, over the 1.2 V row,
       because a shared x1 and DAC capacitor in int2 pins a1 at 0.5.
     - a1 = 0.25 with Cf1 = 2 pF, and int2 has separate x1 and DAC
       capacitors (c = 0.5, b2 = 0.25).
     - A model test that bounds both states on the ideal loop
       (tests/test_model_loop.py) and the state_swing row, which is not built
       yet (pending). mod_dc prints the peak states of the transistor run at
       0.4 FS (x1_peak_v, x2_peak_v).
   * - R3
     - high
     - The offset margin was counted as (1 - k) VREF. Every virtual-ground
       capacitor carries the offset, so opposite offsets of 25 mV at k = 7/8
       give 41 dB and states of 6.6 V.
     - A 3-sigma OTA offset budget of 4 mV from input devices of about
       100 um2, and k = 15/16.
     - mod_dc_mismatch (four fixed-seed mismatch samples of the whole
       modulator), and the k study with opposite 3-sigma offsets on both
       stages (doc/k_study.md). The model's offset samples from the OTA
       mismatch bench and the state_swing and sndr rows are not built yet
       (pending).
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
       decimator bench case is not built yet (pending).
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
     - Not built yet: the layout and its configuration are on the pending
       list. On the schematic at tt, ota_ac with 50 fF added to each folding
       node (about a fifth of its capacitance, estimated from the margin's
       shift) moved the worst margin from 84.5 to 83.3 degrees, and 200 fF
       moved it to 79.9 degrees. These were single runs on a patched copy of
       the OTA.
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
     - int1_step at every corner, and a test of the measurement with a decay
       that is still 0.07% short after 90 ns. On the drawn pair it is not
       built yet (pending).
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
     - All four OTAs are one cell at one current. The first stage's settling
       was met by the input pair's shape, with no current added.
     - int1_step and ota_ac at every corner, and power in mod_dc. On the
       extracted cells they are not built yet (pending).
