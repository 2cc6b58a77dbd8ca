Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the specification and the plan. Each finding below was worked as a concrete failing case. The table keeps the case, its severity, what was changed and the bench or run that covers it. A case whose cover is not built yet is on the pending list in ``signoff/pending`` and is marked so here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A single subthreshold PMOS from out to in cannot be biased at the CSA input level, and its reset current grows about ninefold per 100 mV of output, so 4 fC is compressed by about 40 % and the output walks up at nA rates.
     - high
     - Krummenacher reset: a subthreshold PMOS pair with its tail from ifb and its well on the common source, one gate on out and one on a reference made inside the CSA. The return current is bounded by the tail.
     - ``recovery`` bench at every corner: rows ``baseline_shift`` (at most 5 mV) and ``linearity_4fc`` (at most 10 %). The recovery bench was also run at slow transistors with low passives and at fast ones with high passives, at 1.6 and 1.95 V (runs/crossings.md).
   * - Noise on the slow falling tail makes the held decision chatter near the threshold, about 2e-4 double counts per event at slow with correlated noise.
     - high
     - hit_counter counts a rising edge of the sampled hit only after three consecutive low samples.
     - The counter bench (chattering tails must count once), and the yield row: the model runs 10,000 1 fC events with correlated shaper noise through the counter's re-armed edge detector for every mismatch sample, and any event that counts other than once fails the sample. No event of the 80 samples at slow, 0 and 70 C counted twice or not at all in the CI runs at bb4128d and e9d028a.
   * - Comparator kickback of 3 to 5 fC from each input moves inn by 15 to 58 mV at the decision, which benches driven from ideal sources never see.
     - high
     - inn is driven from the real shaper and inp through the vth network (10 kOhm and line capacitance) in the offset, delay and channel benches. The threshold is read from the shaper output just before rising edges.
     - Row ``kick`` (kick_mv at most 5 mV) from the ``offset`` bench at every corner, and the ``yield`` row, whose model takes each sample's offset from the same bench.
   * - The gain budget left out the MIM corner and the CSA's load, so a 500 fF shaper input capacitor misses 50 mV/fC at slow.
     - medium
     - Gain budget of 75, 60 and 92 mV/fC at typical, slow and fast, the shaper input capacitor held to 50 to 150 fF.
     - Locked row ``gain`` at every corner, and ``enc``.
   * - The shaper OTA has no headroom with vref at 1.0 V at ss, 1.6 V, 0 C.
     - medium
     - vref at 0.9 V, mirror in weak inversion, pair drain-source voltage of at least 0.1 V at slow.
     - Locked rows ``gain`` and ``shaper_stability`` at slow.
   * - The CSA and shaper loops cannot be opened in a deck while the feedback sits inside one subcircuit.
     - medium
     - Each feedback amplifier is an amplifier leaf and a feedback leaf, joined in a parent.
     - ``stability`` bench, which opens each loop between its two leaves.
   * - The offset budget ignored the latch, whose minimum-size PMOS inputs add 6.3 mV at the input.
     - medium
     - A latch line of 3 mV in the budget, PMOS latch inputs of at least 0.3 um2 and a preamplifier gain above 5.
     - Locked row ``offset`` at slow, 0 C, 40 samples with the comparator extracted: 2.11 mV in the clean-clone CI run at f745828.
   * - The power row left out the counter, which draws nothing from vdd inside d_cosim.
     - medium
     - The channel bench runs the counter's kit-cell netlist on transistors beside the co-simulated copy, from the same supply.
     - Locked row ``power`` from the ``channel`` bench.
   * - The CI time was undercounted once the yield runs and the fault phase are added.
     - medium
     - The CPU budget counts the fault phase and the second configuration. A yield run keeps to one ngspice process for each header.
     - The CI time of each run of ``.ci/run``, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a 4 fC photon the reset current holds the shaper output above its baseline for about 1 us, so a 1 fC photon 500 ns later peaks near the threshold and can be lost. No row counted a small pulse after a large one.
     - high
     - The case held: with a 6.7 nA reset tail the recovery bench saw no hit. A 20 nA tail (later 22 nA) then cleared a 4 fC pulse in about 250 ns, while the 4 fC linearity error stayed at 0.71, 3.42 and 0.07 % at typical, slow and fast (recovery bench, schematic). The front end of the stretch ENC returns a 4.2 fF Cf with a 12.5 nA tail, and the row reads 7, 5 and 6 hits in the CI run at e9d028a. The suggested replica current into the shaper's summing node was not needed and is not built.
     - Row ``pileup`` from the ``recovery`` bench at every corner: the comparator must decide hit at one edge or more during a 1 fC pulse 500 ns after a 4 fC pulse, with the channel's own threshold.
   * - The power row left out the counter's clock tree and the charge of its clock pins, which the bench's clock source supplied, about 9 uW plus the tree.
     - medium
     - The channel bench runs the counter's routed netlist from the flow, with its clock tree and the routed wire capacitance of every net, from the measured supply. The clock source drives only the root buffer. The counter then drew 58.7 uW alone, against its 15 uW line. A clock gate on the count register and clkbuf_2 tree buffers brought it to 28.4 uW (scratch runs of the routed netlist at typical, see the design notes), still over its line; the channel as a whole meets the 140 uW limit.
     - Locked row ``power`` from the ``channel`` bench.
   * - The delay ended when the first comparator output crossed 50 %, so the common rise of both outputs, or a wrong decision, could pass as a delay.
     - medium
     - The delay ends when the expected output is above vdd/2 and the other below it, and both stay so until clk falls. A wrong or missing decision leaves the measure without a window, which voids the run.
     - ``delay`` bench, rows ``delay`` and ``delay_decision`` (wrong_decisions at most 0).

Later change
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator now tracks each input onto a 50 fF capacitor while clk is low and holds it while the preamplifier evaluates, to keep the kickback under 5 mV. The held input lags the shaper by a time constant of about 5 ns at slow, and the switches add kT/C noise of about 0.3 mV rms on each input, which no transient shows. The holds are now about 100 fF behind 20 kOhm of input isolation, and the lag that follows is in the last two rows of the review of the first whole channel.
     - medium
     - The lag and the kT/C term are both in the model. The tracking time constant comes from a deck that steps the extracted comparator's input at the threshold level (11.7 ns at slow, 3.4 ns at fast), and the kT/C of the two holds (0.29 mV rms at slow) is added to every decision.
     - Rows ``offset``, ``kick``, ``delay`` and the ``channel`` counts, and the ``yield`` row.
   * - The channel bench read its calibration, count and supply measurements without checking them. A failed ngspice measurement keeps its previous value, so a failed reading of one count bit would have taken the level of the bit before it, and a lost calibration sample the value of the sample before it, and still printed a plausible count or threshold.
     - low
     - Each reading starts from an impossible value and is checked. The bench prints its counts and power only when no reading failed, so a failed reading leaves the rows without a figure, and they fail.
     - ``channel`` bench, rows ``counts``, ``quiet``, ``counts_typical``, ``quiet_typical`` and ``power``.

Review of the first whole channel
---------------------------------

The landed channel was reviewed by reading its netlists, benches and plots, and each suspected fault was run once on the schematic before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The channel bench read the count only after the last pulse and after the quiet window, so a pulse counted twice and another missed would still give four counts.
     - medium
     - The count is read after each of the four pulses and must step 1, 2, 3 and 4. The bench prints count_steps_wrong, the readings that differ.
     - Row ``count_steps`` (at most 0) from the ``channel`` bench at every corner: 0 at typical, slow and fast in the clean-clone CI run at f745828, comparator and SR latch extracted.
   * - Power was 133.1 uW against 140 uW on the schematic, and the drawn comparator adds wiring capacitance on its clock nets.
     - medium
     - The power row is judged with the extracted comparator and SR latch in the channel. Extraction first took the channel from 133.2 to 150.6 uW. A counter clock tree without dummy loads and with clkbuf_1 buffers, bare device strips in the comparator and spaced switch gate buses brought it to 136.2 uW (design notes, "Channel power after extraction").
     - Locked row ``power`` from the ``channel`` bench: 136.2 uW in the CI run at f745828.
   * - The yield is stated at 0 and 70 C, but the offset row ran at 0 C only.
     - medium
     - The same offset bench runs at 70 C too.
     - Row ``offset_both_temps`` (sigma at most 5 mV, 40 samples, slow, 0 and 70 C): 2.11 and 2.34 mV in the CI run at f745828, comparator extracted.
   * - Nothing measured the shaper baseline spread, on which the yield depends (4 mV in the budget).
     - medium
     - A ``baseline`` bench prints the shaper output baseline of one mismatch sample, schematic CSA and shaper with the comparator clocking as load, read 0.2 ns before five rising edges and averaged.
     - Row ``baseline_spread`` (sigma at most 4 mV, 40 samples, slow, 0 and 70 C): 3.36 and 3.31 mV in the CI run at f745828.
   * - The kick row looked only at the 1 ns after a rising edge. At the closing of the track switches, after the falling edge, a copy of the offset bench read 9.5, 8.7 and 8.7 mV on inp at typical, slow and fast.
     - medium
     - Two causes were found in scratch runs of the offset deck. The switches closed while the pair's common source and drains were still rising, with each held input still about 0.1 V below its source. Delaying the closing until the common source was up removed that part, but the switch and dummy gate edges still missed each other by 50 to 120 ps and left a 100 ps spike of about 9 mV at every corner, whatever delay element drove the dummies. Each input now reaches its switch and dummy through 20 kOhm into a 50 fF MIM capacitor, which keeps both parts off the pins.
     - Row ``kick``, now the largest excursion of inn or inp over the whole clock period of the decision, both edges, at the threshold level, every corner: 1.37, 1.58 and 1.27 mV at typical, slow and fast in the CI run at f745828, comparator extracted.
   * - Offset and delay were measured with both inputs at the quiet baseline, while every real decision is made at the threshold, half a 1 fC peak lower, where the PMOS track switches and the pair run at less current.
     - medium
     - Both benches first measure the sample's own baseline and 1 fC peak, then lower vref by half the peak, so that both inputs sit at the threshold level. The sample's peak stands in for the nominal one, because a mismatch sample cannot switch its mismatch off: ``alterparam MC_MM_SWITCH=0`` moved the shaper baseline 1.3 mV from the sample but left it 2.4 mV away from the nominal circuit (scratch operating points at slow).
     - Rows ``offset``, ``offset_both_temps``, ``delay``, ``delay_decision`` and ``kick``. At slow the delay reads 1.81 ns at 0 C and 1.65 ns at 70 C in the CI run at f745828, comparator extracted.
   * - The shaper output overshoots by about 30 mV after each 1 fC pulse, 40 % of the 74 mV peak at typical, because the reset (a 22 nA tail) discharges Cf within the shaper's peaking time. The fast reset also costs peak height against an ideal CR-RC.
     - low
     - No change to the overshoot. It stays above the baseline, away from the threshold, so it cannot make a hit. The front end of the third ENC stretch attempt (4.2 fF Cf, 12.5 nA tail) overshoots by about 43 mV against an 87 mV peak at typical (the shaper pulse plot of the datasheet).
     - Row ``pileup`` at every corner and at the crossings, and the three recorded ENC stretch attempts (runs/enc_stretch.md).
   * - Two design-note entries gave operating-point figures without the deck that made them.
     - low
     - Those figures are dropped, because the decks are not kept.
     - The design notes.
   * - Layout asymmetry of the switch and dummy gate lines could use up the kick margin: about 0.07 fF of unbalanced coupling from trackb into one held input moves it by the margin left at fast.
     - medium
     - The comparator is drawn with the pair as a common-centroid quad with dummies, the switch and dummy gate lines as a symmetric pair shielded from the held inputs, and matched nets mirrored about the pair's axis. The input isolation also keeps clock coupling into the switch side off the pins.
     - Rows ``kick``, ``offset``, ``offset_both_temps`` and ``delay`` on the extracted comparator, and DRC and LVS in ``signoff/comparator.toml``.
   * - At ss, 1.6 V, 0 C with low resistors and capacitors, a crossing that the specification's ranges allow, the extracted comparator decided in 2.73 ns against the 2.5 ns limit. The higher gain puts the threshold level lower, and the pair's gate capacitance pulled the 50 fF held inputs down as it evaluated, leaving it almost no overdrive.
     - high
     - Hold capacitors of about 100 fF (5 by 9.8 um). The extracted comparator then decided in 2.01 ns at the crossing and 1.81 ns at slow, 0 C. Signoff's corners cannot set low passives with ss, so the case stays a recorded crossing run.
     - ``make crossings`` (runs/crossings.md), and the locked row ``delay`` at slow.
   * - The larger hold capacitors track the input more slowly. In a scratch run of the offset deck's 1 fC pulse at slow, the held input read just before each rising edge peaked at 51.0 mV against 57.8 mV on the shaper output (88 %), where 50 fF held 96 % on the schematic. The threshold margin at slow falls from about 27 to 22 mV.
     - medium
     - Kept, because the delay limit binds at the crossing. A 10 kOhm isolation resistor recovered only 2 % of the peak on the schematic, since the PMOS switch dominates the tracking resistance at slow. The margin left is about five times the combined sigma of offset and baseline.
     - Rows ``counts``, ``count_steps`` and ``quiet`` at every corner, and the ``yield`` row: 40 of 40 samples at slow, 0 C and 40 of 40 at 70 C, the smallest margin 14.2 sigmas of noise (sample 34 at 0 C), in the CI run at e9d028a with the front end of the stretch ENC. The model's S-curve at slow puts its 50 % point at 3691 e- against 3121 e- for half of 1 fC, so the held peak is 85 % of the shaper peak. The sample with the smallest margin was run again on the whole channel bench on transistors and counted four of four with none in the quiet window (``make replay``, runs/yield_replay.md).

Review of the model and the yield
---------------------------------

The model, its block decks and the yield bench were reviewed by reading them against the transistors' own benches, and each suspected gap was run once before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A model fitted to the channel's own pulse would match the gain bench by construction, and the row would judge nothing.
     - high
     - The model takes no figure from the channel. The CSA is fitted to its own step responses (with the shaper's input network as load), the shaper to its own AC response (with the comparator and SR latch as load), and the conversion gain is the peak of the two in series. Only then is the gain deck run on the transistors.
     - Locked row ``model_gain``: the model within 3.0 to 3.3 % of the transistors at every corner in the CI run at e9d028a (0.2 to 0.6 % with the earlier front end at bb4128d). The planted fault ``csa_cf_model``, which leaves the earlier 2.09 um feedback capacitor in place (about 2.4 times Cf), takes the model's gain to 40.1 mV/fC at slow (0.9 % from the transistors' 40.5) and fails the project row ``model_gain_range``.
   * - The yield takes gain, tracking and noise from the nominal circuit, so a sample whose own gain or tracking is low could pass in the model and miss on the transistors.
     - medium
     - The gain is set by capacitor and resistor ratios and moves far less between samples than the offset and baseline that the yield does take per sample. The sample with the smallest margin is run again on the whole channel on transistors, with its own mismatch throughout.
     - ``make replay`` (runs/yield_replay.md).
   * - The tracking time constant depends on the level, because the PMOS switches conduct less lower down, and a deck at the wrong level gave a yield sample under 1 sigma of margin.
     - medium
     - The tracking deck steps the inputs at the threshold level, where the held input crosses the threshold and the decision is made (design notes, "Held input tracked at the wrong level").
     - The ``yield`` row, and the whole channel's counts at every corner on the extracted comparator.
   * - The offset of each yield sample is measured with the threshold level set from that sample's own peak, while the yield holds every sample to the nominal threshold, a few mV apart.
     - low
     - None. The sample's own peak is used because a mismatch sample cannot switch its mismatch off for the nominal level. How far the offset moves over those few mV was not measured.
     - Not covered by a row. The nearest check is the replay of the sample with the smallest margin on the whole channel, held to the nominal threshold (runs/yield_replay.md).

Review of the second phase plan
-------------------------------

The plan for power headroom, threshold trim and a second threshold was reviewed before design work against the specification, the plan, the locked limits, the built circuits and the datasheet. The first step, a comparator and a bias that make room, is built: the bias, the split of the supply by block, the detector-current bench and, at the fourth attempt, the comparator split into a clock cell and a core (the review that follows below). Its energy rows and the power budget stay on the pending list with the recorded attempts (runs/comparator_redesign.md). The trim, the configuration chain and the second threshold come in the later steps.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 14. The comparator spends about 445 fJ a decision, so two thresholds would draw about 171 uW against the 140 uW limit.
     - high
     - The channel bench feeds each block from its own supply source and prints each block's power and the comparator's energy a decision. The third attempt at a split comparator drew 466 fJ for one core with the clock and 395 fJ for a second core and was not taken. The bias references were cut (finding 19 below). The fourth attempt was taken for its tracking, delay and resolution, but it draws 492.9 fJ for one core with its clock cell and 377.8 fJ for a second core, extracted (360.7 and 287.4 fJ as a schematic), so two thresholds do not fit yet (finding 26 below).
     - Locked row ``power`` and project row ``power_budget`` (at most 100 uW at typical, pending) from the ``channel`` bench; ``comparator_energy`` and ``second_core_energy`` in the comparator configuration, pending.
   * - Finding 15. A trim current into one comparator would move the other threshold through the shaper's output impedance.
     - high
     - Not built yet. The trim DAC comes with the next step.
     - ``trim_dac`` on the pending list.
   * - Finding 16. The trim range and LSB were budgeted on a nominal isolation resistor.
     - medium
     - Not built yet, as above.
     - ``trim_dac`` on the pending list.
   * - Finding 17. The PMOS track switch stops conducting at the second threshold's level, so the comparator loses its drive there.
     - high
     - The shaper baseline moved to 1.1 V, so the 3 um PMOS switches of the fourth attempt keep a source-gate voltage of at least 0.79 V down to the 3 fC level at the corners (0.796 V at fast, tracking bench, CI run at 4f87051) (finding 24 below).
     - Project rows ``delay_3fc``, ``delay_3fc_temps``, ``kick_3fc``, ``kick_3fc_temps`` and ``offset_3fc`` from the ``three_fc`` bench, met (finding 24 below).
   * - Finding 18. A configuration chain reset by rst_n would lose the trim at every frame.
     - medium
     - Not built yet. The chain comes with the next step.
     - ``pixel_config`` on the pending list.
   * - Finding 19. Cutting the bias current could shrink the reset tail and with it the range of detector current.
     - medium
     - The reset tail keeps its 12.5 nA (within 1.5 to 3.5 % at every corner) while the three bias ports went from 2 uA to 250 nA and the CSA's reference branches became series stacks of their mirror units, which took the bias references from 18.65 to 2.45 uW at typical (scratch operating points of the schematic). The shaper tail went from 8 to 6 uA. A leakage bench steps a DC current into the input in both directions, with one 1 fC pulse and a quiet window at each step, and fails a step whose CSA output is still drifting or pinned.
     - Project row ``leakage_sunk`` (at least 10 nA) from the ``leakage`` bench at every corner: 10 nA sunk and 2 nA sourced at typical, slow and fast in the CI run at d02343f. The sourced figure is recorded in the datasheet. Rows ``baseline_shift``, ``linearity_4fc`` and ``pileup`` hold at every corner in the same run.

Review of the drawn comparator, the model and the yield
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 20. Near the threshold the slow corner decided erratically, and in a held-out run the count fell as the charge rose.
     - high
     - Corrected by finding 27: the falling count came from the 0.5 ns maximum time step of the held-out decks, and with 50 ps the noise-free counts rise monotonically with the charge, so the comparator was never erratic. What was left is the lag of finding 23. The landed comparator's holds closed only about a third of each step in a window, so it read a nominal offset of +1.20 and +2.27 mV at typical and slow in a bench that ramped 1 mV a clock, and decided 2, 5 and 2 of 29 decisions of 1 mV wrong at typical, slow and fast, each the first decision after a step. The fourth attempt designs the lag out (finding 23 below).
     - Project row ``resolution`` from the ``resolution`` bench at every corner, met at typical and slow and pending at fast (finding 23 below).
   * - Finding 21. The model's S-curve has not been checked against the transistors.
     - medium
     - Not built yet. It comes with the trim step.
     - ``s_curve_transistors`` on the pending list.
   * - Finding 22. The datasheet gives no count rate.
     - medium
     - Not built yet, as above.
     - ``count_rate`` on the pending list.

Review after the bias cut and three comparator attempts
-------------------------------------------------------

The review found one cause under every unmet comparator row: the holds followed their pins too slowly. The fourth attempt, split into comparator_clock and comparator_core, is built around that cause and replaces the comparator (runs/comparator_redesign.md, "Attempt 4").

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 23. A track window of about 4.4 ns closed only about 32 % of a step at slow, 0.86 V, which decided the first 1 mV decision after a step wrong, read as about 2 mV of nominal offset in a ramped offset bench, and put the effective threshold 14 % above the one set at slow.
     - high
     - The clock cell ends each evaluation when every core has decided and closes the switches once the cores are restored, so the window is at least 6.33 ns at slow (extracted). 3 um PMOS switches at the raised baseline feed 56 fF holds behind 20 kOhm and 33 fF. The offset benches ramp 0.3 mV a clock instead of 1 mV.
     - Project rows ``track_share``, ``step_share`` and ``step_share_3fc`` (at least 0.95, 0.55 and 0.55) from the ``tracking`` bench at every corner: 1.004, 0.996 and 0.989; 0.815, 0.732 and 0.868; and 0.740, 0.570 and 0.835 at typical, slow and fast in the CI run at 4f87051. Row ``resolution``: 0, 0 and 2 wrong decisions of 29 at typical, slow and fast in the same run, pending at fast with four recorded attempts (runs/comparator_redesign.md, "Resolution at fast"). Row ``clock_track_window`` in the comparator configuration: 7.61, 6.33 and 8.18 ns at worst at typical, slow and fast. The transistor S-curve of finding 21 comes with the trim step (``s_curve_transistors`` on the pending list).
   * - Finding 24. With vref at 1.1 V the landed comparator reached the 3 fC level, but the 4 fC linearity at slow transistors with low passives read 11.03 % against 10 %.
     - high
     - vref is 1.1 V in every bench, the README's bench conditions and the datasheet's pin table. The shaper OTA's compensation capacitor went from about 300 to 130 fF, which took that linearity to 7.48 % with the landed comparator (design notes, "Shaper OTA out of headroom at 1.1 V").
     - Rows ``delay_3fc``, ``delay_3fc_temps``, ``kick_3fc``, ``kick_3fc_temps`` and ``offset_3fc`` from the ``three_fc`` bench: delay 2.15, 2.39 and 2.03 ns and kick 2.12, 2.78 and 1.98 mV at typical, slow and fast, 2.07 ns and 2.23 mV at slow, 70 C, and an offset sigma of 2.36 mV over 40 samples at slow, 0 C, in the CI run at 4f87051. Rows ``linearity_4fc``, ``gain`` and ``stability`` at every corner in the same run, and at the crossings (runs/crossings.md): met at the three crossings in the run at 4f87051, the gain at slow_low at 105.5 mV/fC after the CSA feedback capacitor grew to 1.36 um (design notes, "Gain over its line at the low-capacitor crossing"). At slow_low, where the 3 fC level falls to 0.776 V, the rows at that level miss (a wrong 5 mV decision at 0 C, step share 0.244); the crossings are recorded in runs/crossings.md, not held by rows.
   * - Finding 25. The switches reconnected while the pair still returned its charge, so 0.5 to 1.5 fC passed through each switch every period.
     - medium
     - The interlock: the switches close only when phase_2 rises, about 0.5 ns after restore has turned the precharge on and the follower has lifted the common source, and the tails turn on only after the switches have opened.
     - Row ``clock_gap`` (at least 0 ps, two cores as load) in the comparator configuration: 118, 178 and 90 ps at worst at typical, slow and fast. Row ``decision_memory`` (at most 0.3 mV) from the ``tracking`` bench: 0.035, 0.118 and 0.169 mV at typical, slow and fast. The planted fault ``comparator_clock`` ties the evaluate gate's second input to idle and fails ``clock_gap``.
   * - Finding 26. The energy sat in switching wiring: 446 fJ extracted against 302 fJ on the schematic for the landed comparator.
     - high
     - Not met. The schematic of the fourth attempt alone takes 360.7 fJ a decision at typical, over the 250 fJ of the budget before any wiring, and five drawings of its cells took 399.3 to 492.9 fJ for one core with its clock cell (runs/comparator_redesign.md). The energy is given by node for the schematic and the extraction in the datasheet.
     - Rows ``comparator_energy`` and ``second_core_energy`` in the comparator configuration and ``power_budget`` in the channel's, pending with the five drawings and their figures (runs/comparator_redesign.md).
   * - Finding 27. The erratic counts of finding 20 came from a maximum time step of 0.5 ns.
     - high
     - Every bench that judges a decision within a few mV of the threshold runs with a maximum step of 50 ps or less: resolution (20 ps), tracking (50 ps), three_fc and offset (50 ps over the ramp), delay and comparator_decision (20 ps). The channel and leakage benches judge 1 fC pulses at twice the threshold and keep 0.5 ns.
     - The ``resolution`` and ``tracking`` rows above. The S-curve bench of finding 21 comes with the trim step.
   * - Finding 28. A second core smaller than the first would save nothing, because both carry the same baseline spread and trim range.
     - medium
     - The second threshold will use a second instance of comparator_core. The energy bench runs two identical cores on one clock cell.
     - Row ``second_core_energy`` (pending, above), and the offset rows, which hold for every instance of the core.

Review of the fourth comparator
-------------------------------

Cases met while settling and drawing the fourth attempt, each run before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The SR latch loads the output that sets it differently from the one that resets it, depending on its state, so a run of hits helped the next hit: 0.41 mV of decision memory at fast on the drawn cells.
     - medium
     - The latch's cross-coupled pair is twice as wide, which regenerates with less regard to that load (0.21 mV). Two inverters between each output and the SR latch removed it (0.012 mV) but cost about 0.2 ns at slow.
     - Row ``decision_memory`` at every corner (above), and at the crossings (runs/crossings.md).
   * - With the cells drawn, the 40-sample offset sigma at slow, 0 C read 3.35 mV, over the 3 mV stretch row, where the schematic's own draw read 2.35 mV.
     - high
     - The CI run's samples were run again with one device group changed at a time, same seeds: the pair sets the offset (each sample's offset scaled by the square root of the area ratio). The pair is four 5/1.07 um devices, 10.7 um2 a side, and the holds shrank to about 56 fF to keep the step share (design notes, "Offset over the stretch line with the cells drawn").
     - Locked rows ``offset`` and ``offset_stretch`` and project row ``offset_both_temps``: 2.66 and 2.81 mV at slow, 0 and 70 C, in the CI run at 4f87051.
   * - A bench step that follows a decision on a zero difference sees a window shortened by metastability, and the first step-share bench read 0.446 at slow for that reason.
     - low
     - The step follows a clear miss. A near-threshold input in the channel can still leave one short window after a metastable decision.
     - Row ``step_share_3fc``; not covered for the metastable case.
   * - At fast and at the fast crossings the comparator decides 1 or 2 of 29 decisions of 1 mV wrong, each the first miss after a run of hits: the threshold line reaches only about 0.8 mV of its step by that decision, and the drawn comparator leans 0.3 to 0.5 mV toward hits.
     - high
     - Not fixed. A decision-detect gate split into two mirrored PMOS stacks took 0.16 mV of the lean away and one wrong decision in an edited netlist, and is the next change to draw. The larger pair that the stretch offset needed made the row worse by one decision.
     - Row ``resolution`` at fast, pending with four recorded attempts (runs/comparator_redesign.md, "Resolution at fast"), and runs/crossings.md, "Misses left".
   * - At slow_low the 3 fC level falls to 0.776 V at 0 C, where the PMOS switch and the pair are both near threshold: one of the two 5 mV decisions goes wrong and a window closes 0.244 of a step.
     - medium
     - None yet. A CMOS track switch is the fix to try with the second threshold.
     - runs/crossings.md, "Misses left".

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The vth range reached 0.79 V at every corner, below the slow 3 fC level; the wait after power-up was unstated.
     - low
     - Pin table: vth range as characterised; shutter opened after the front end settles.
     - Not covered by a bench.
