Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Runs named ``scratch`` were one-off ngspice decks at one corner and are not part of the project. Every figure here is from the schematic unless it says otherwise.

Charge-sensitive amplifier and shaper
-------------------------------------

Reset loop oscillating
   A low-pass in front of the reset pair gave a growing oscillation near 4 MHz in a scratch deck of the CSA. The nA cancel mirror adds a pole near 120 ns, which made a third pole in the reset loop. The low-pass was dropped and the mirror made minimum size, and the same deck then decayed cleanly.

Mirror ratios off by about two
   The operating point of an early CSA showed a reset tail and a folded-cascode source current far from their design values, the tail about ten times too large. Narrow and wide devices fall in different model bins, so ratios built from unlike widths do not hold. Every ratio is now built from identical unit devices. The deck that showed it is not kept, so no figure is given here.

No headroom for the reset pair at slow
   The common source of the reset pair sat within a few tens of mV of vdd at slow, because a pfet_01v8 at nA needs about 1 V of gate drive. A deep-subthreshold diode now sets the reset reference and with it a lower CSA output baseline, which leaves the pair in saturation. The deck that showed it is not kept, so no figure is given here.

Conversion gain near 55 mV/fC
   The body capacitance of res_high_po (0.106 fF/um2, about 23 fF at each end) added to the shaper's feedback capacitor, and the feedback resistor loaded the OTA output. The network was sized with the body capacitance counted and the OTA pair moved into weak inversion, and the gain bench read 75 mV/fC at typical.

4 fC pulses compressed by 10.5 %
   The output pulse coupled through the gate-to-well capacitance of the reset device into the pair's common source, and that charge drained into the input as extra reset current. A 1 by 1 um reset pair brought the 4 fC error to 2 %, and it is 0.7 % at typical now (recovery bench).

Small pulse lost after a large one
   With a 6.7 nA reset tail, the recovery bench gave no hit for a 1 fC pulse 500 ns after a 4 fC pulse, because the reset of the large pulse was still running and held the shaper output above its baseline. A 20 nA tail (2 uA into ifb, divided by 100 inside) clears a 4 fC pulse in about 250 ns, and the bench then gave 7 to 8 hits at every corner. The higher tail costs ENC, see below.

Baseline shift at fast transistors with high capacitors
   At the crossing of ff, 1.6 V and 70 C with high resistors and capacitors, the recovery bench read a baseline shift of 5.39 mV after twenty 1 fC pulses, over the 5 mV row (``make crossings``, runs/crossings.md). The small-signal reset conductance of the Krummenacher pair with its 3 to 1 cancel is the standing current into the input over n times the thermal voltage, so the CSA returns with a time constant near 95 ns there (Cf of about 12 fF at 70 C), and the shaper output was still 5.8 mV high 500 ns after a pulse. Nine diode units instead of ten in the tail mirror raise the tail from 20 to 22 nA. In scratch copies of the crossing decks the shift fell to 4.36 mV and the ENC at fast, 70 C rose from 131.7 to 135.4 e-. A 25 nA tail gave 3.29 mV but 139.6 e-, and was not taken, because the faster reset costs ENC in direct proportion.

Baseline shift of 14.7 mV
   After twenty 1 fC pulses the baseline moved 14.7 mV at typical and 9.3 mV at slow. The CSA's reset tail, about 100 ns, lay close to the shaper's time constant and was amplified by the shaper's undershoot. A faster small-signal reset and a 33 ns shaper time constant brought the shift to 0.7, 3.5 and 0.45 mV at typical, slow and fast.

ENC near 285 electrons
   The bias mirrors copied their diode noise, elevenfold, into the folding node. RC filters of 1 MOhm and 0.5 to 1 pF on the three bias lines, a 3 to 1 cancel mirror and a 40/0.18 um input device brought the ENC to 114 to 132 electrons. The stretch target of 100 was not reached then: at 70 C about 45 % of the noise power came from the reset pair and its cancel mirror, and lowering the tail alone to cut it lost the pile-up case at slow. The third recorded attempt (runs/enc_stretch.md) reached it by shrinking Cf to 4.2 fF together with a 12.5 nA tail and a 5 to 1 cancel, so the reset's current noise falls while the return time holds.

Stacked bias references running high
   Cutting the bias ports from 2 uA to 250 nA, each reference became a series stack of its mirror's own unit device, which keeps every ratio among like devices. Stacks of eight units at 250 nA set their output devices 8 to 17 % high, because stacked units are weaker than one long device (about 13 % for these nfets and 8 % for these pfets, scratch operating points at typical). The stack lengths were then chosen by measurement: seven nfet units, eight pfet units for the folded cascode's diode and seven for the cascode gate. A first seven-unit pfet stack had left the input branch 4 to 5 % low, which the eighth unit and ten instead of eleven folded-cascode units corrected. The bias references then drew 2.45 uW against 18.65 uW, with the input branch within -1.1 to +2.2 % and the reset tail within 1.5 to 3.5 % of their earlier values over the corners.

Shaper tail of 4 uA slewing
   A shaper tail of 4 uA in place of 8 uA made the 4 fC pulse slew, and the 4 fC linearity at slow transistors with low capacitors read 15.3 % against the 10 % row (``signoff sim runs/crossings.toml recovery --corner slow_low``). The tail is 6 uA, which read 9.21 % there.

Offset sigma up with an unchanged comparator
   After the bias cut the comparator's 40-sample offset sigma at slow read 2.41 and 2.63 mV at 0 and 70 C, against 1.92 and 2.15 mV before, although the comparator had not changed. The new reference stacks add devices to the CSA ahead of the comparator in the netlist, so every mismatch sample draws new values for the comparator too. In a scratch run, the old circuits with 18 unconnected nfets added ahead of the comparator gave each sample's offset within 0.01 mV of the new design's, so the change is the draw and not the circuit. The stretch row (at most 3 mV) holds, and the yield is 40 of 40 at both temperatures (CI run at d02343f).

Comparator
----------

Kickback of the plain preamplifier
   The first cut at slow (pair of 20/0.5 um, no input switches) moved inp by 74 mV and a stand-in for the shaper output by 68 mV at the evaluate edge, and decided a +5 mV input wrong. The pair draws 10 to 15 fC of channel and overlap charge from its gates, and the two unequal source impedances turn it into a differential error. Each input is now tracked onto its own 50 fF MIM capacitor while clk is low and held while the preamplifier evaluates, which brought the kick to about 3 mV with the right decision (scratch, slow).

Weak track switches at slow
   With minimum transmission gates the offset bench at slow flipped at +11.5 mV, and the held inputs lagged their sources by 6 to 7 mV. At 1.6 V and 0 C the NMOS is off near 0.9 V and a PMOS with its well on vdd shows about 380 kOhm. A PMOS switch with its well on its own input shows 28 kOhm at 2 um, and the offset came back to -0.1 mV (scratch, slow).

Common source creeping up during reset
   At typical, inp sat 4.5 mV above its source at the next edge. The pair's common source drifted up in subthreshold during reset, so the pair kept releasing gate charge through the closed switches. A PMOS that lifts the common source to vdd during reset fixed it (scratch, typical and slow).

Switch charge injection
   The PMOS switch lifted inp by 14 to 17 mV as it opened. Dummies on the input side at 0.75 of the switch width, clocked so that their edges line up with the switch's, brought the kick to 2.0 to 3.8 mV across corners. Dummies of 1.3 and 1.7 um were both worse (scratch, every corner).

Comparator power
   The first sizing drew 41 uW at typical, 17 uW of it in a clock buffer driving a 4/0.5 um tail. A 2/0.15 um tail, a smaller buffer and a 6.4 um2 pair brought the comparator and SR latch to 28.5 uW and cut the slow delay from 1.74 to 1.25 ns (scratch, typical and slow).

Kickback at the closing of the track switches
   A copy of the offset bench with its window at the falling edge read 9.5, 8.7 and 8.7 mV on inp at typical, slow and fast. In a scratch offset deck at typical, each held input sat about 0.1 V below its source when the switches closed, because the pair's common source and drains were still rising and pulling the gates with them. A NOR input that held the switches open until the common source was up removed that part, but a spike of about 9 mV for 100 ps stayed at every corner, because the dummy gate edges led or lagged the switch gate edges by 50 to 120 ps. A sharpened track edge, pass-gate delays of 0.15 to 0.4 um and a plain inverter for the dummies each moved the spike between the two edges without removing it, and slower gate edges let the pair evaluate before the switches were open (up to 58 mV). Each input now reaches its switch and dummy through 20 kOhm into a 50 fF MIM capacitor, and the same scratch deck then read 1.3, 0.9 and 1.4 mV over the whole period. The common-source interlock was left out, because it gave no further gain once the inputs were isolated.

Comparator at the 3 fC level
   The second threshold sits up to three 1 fC peaks under the baseline, about 0.67 V at slow and 0.59 V at fast. The landed comparator made no decision there at any corner (three_fc bench, extracted), because its PMOS track switches barely conduct below about 0.8 V at slow. CMOS switches fixed the tracking but not the pair: lifting the common source to vdd between decisions couples the whole source swing into the held inputs through the pair's overlap capacitance, which left the pair off at 0.67 V at slow, and a floating common source let the drains' Miller charge pull the 50 fF holds down by tens of mV. Cascodes with their gates on vdd brought the delay there to 2.2 to 2.4 ns on the schematic, but the redesign as a whole was not taken (runs/comparator_redesign.md).

Cascode gated by evaluate
   A cascode between the pair and the latch, gated by evaluate, gave 0.8 ns at the 3 fC level at slow, but at fast both drains fell from 1.95 to 0.12 V within 0.1 ns as they shared charge with the pair's discharged drains. The latch then fired on the common mode and kept its previous decision, so 5 mV of either sign was decided wrong after a run of the other. The cascode gates were tied to vdd instead (scratch deck of the comparator alone at fast, 0.86 V).

Comparator deciding 1 mV wrong
   The resolution bench decided 2, 5 and 2 of 29 decisions of 1 mV wrong at typical, slow and fast on the landed comparator, and the offset bench puts the nominal circuit's offset at +1.20 and +2.27 mV at typical and slow, with no mismatch at all. Each clock period disturbs each hold by a few fC (the switch's channel charge as it opens, and the pair's gate charge where it is not returned before the switches close), and the part of it that has not settled through the isolation resistor by the next rising edge depends on the source behind the pin, the threshold network on one side and the shaper output on the other. The redesign with a floating common source, which returns its gate charge through the closed switches, decided 15 of 29 wrong. The design review that followed put the cause into one number, the share of a step that a hold closes in one track window, about 0.32 at slow. The fourth attempt was built around it (below).

Second core drawing as much as the first
   The drawn clock cell and core of the redesign took 466 fJ a decision for one core with the clock and 395 fJ for a second core, against 250 and 170 fJ in the power budget and 446 fJ for the landed comparator. The preamplifier's drains discharge fully at every decision and the CMOS switches double the switch drive, so the energy stayed near the landed comparator's. The clock cell also turned the tails on 366 ps before trackb had opened the PMOS switches with two cores as its load, at slow (scratch configuration with the cells extracted).

Shaper OTA out of headroom at 1.1 V
   With vref moved from 0.9 to 1.1 V to give the track switches gate drive at the 3 fC level, the 4 fC linearity at ss, 1.6 V, 0 C with low passives read 11.27 % against the 10 % row (``signoff sim runs/crossings.toml recovery --corner slow_low``, schematic). At that crossing the 6 uA tail slews into the compensation capacitor on the 4 fC pulse. A wider output mirror read 12.16 % and a fourth tail unit 8.83 % for 3.6 uW more. The compensation capacitor went from 12 by 12 um (about 300 fF) to 8 by 8 um (about 130 fF), which read 7.48 % with the phase margin at least 88.7 deg. A 9 by 9 um capacitor read 8.46 %, too close to the line.

Floating common source in the fourth attempt
   With the interlock in place and no source reset, the common source floated up between decisions and the holds sat 80 to 120 mV below their pins when the switches closed, so each window started from that step, and the kick read 6.8 mV (scratch deck of the comparator alone). The source is now lifted between decisions by an NMOS follower gated by idle, to about vdd less a threshold, which keeps the pair off without the full swing of a PMOS to vdd and draws about 8 fJ less.

Tail too weak at the 3 fC level
   A narrower tail to save drain energy left the decision at the 3 fC level at slow at about 4 ns, or none (scratch deck). The tail is 0.6/0.15 um.

Kick without the dummies
   With the switch's channel charge no longer landing on the isolation node's own dummy, the kick on the pins read 9.8 mV, and 9.5 mV with the dummies on idle (scratch deck, worst corner). Dummies of 1.0, 1.25, 1.5, 1.75 and 2.0 um on track beside a 2.5 um switch read 6.6, 5.0, 3.4, 2.9 and 4.3 mV at worst. 0.6 of the switch was kept, and the dummies became 1.8 um with the 3 um switch below (4.07 mV at fast transistors, 0 C, scratch deck).

Step share at the 3 fC level at slow
   With 2.5 um switches the tracking bench read a step share of 0.577 at the 3 fC level at slow against the 0.55 row, too close for the hold wiring still to come (``signoff sim`` of the tracking bench at slow, schematic). 3 um switches read 0.600 for about 5 fJ more a decision.

Decision memory read at the clock edge
   The first tracking bench read the held difference at the rising edge and gave a decision memory of 0.305 mV at slow, over the 0.3 mV row. At slow the switches close less than 1 ns before the next edge, so the reading still contained the tail of the previous window's settling. The bench now reads the held difference where trackb rises through 0.75 vdd, when the switches open, which is what the pair sees, and reads 0.10 mV at slow (schematic).

First drawing of the fourth core
   The first drawing of the fourth attempt's core, before its circuit was final, read 401 fJ a decision for one core with its clock cell and 285 fJ for a second core, extracted, at typical, 2.66 ns for the 5 mV decision at slow, 0 C against 2.5 ns, and about +1 mV of systematic offset. Summing its extracted capacitors per net showed the cause of each: wiring on the switching nets (reset 4.4, restore 3.8, common source 4.3, each drain 2.8 and each output 3.2 fF, with 0.95 fF between outp and outn), 9.3 fF on each hold and 7.7 fF on each isolation node, and couplings that differed between the two sides (hold to drain 0.37 against 0.33 fF, hold to common source 0.67 against 0.62 fF). The core was drawn again for the final circuit with the switching nets kept short and every coupling mirrored.

Delay and kick at the 3 fC level after extraction
   With both cells drawn and extracted, the three_fc bench read 2.72 ns and 4.84 mV at slow against 1.94 ns and 2.72 mV on the schematic, and 5.08 mV at fast transistors, 0 C (``signoff sim signoff/channel.toml three_fc``). Copies of the slow run with one group of the core's extracted capacitors removed at a time charged 0.37 ns to the drains, 0.15 ns to the outputs, 0.15 ns to restore and idle, 0.06 ns to the common source and 0.28 mV of kick to the holds and isolation nodes. The core as its schematic beside the extracted clock cell read 2.14 ns and 3.50 mV, so the clock cell's own wiring cost 0.2 ns and 0.8 mV. Its track inverter of 0.42 um let the dummy edges lag the switch edges. At 0.84 um the kick read 3.50 mV at slow, 2.82 mV at fast and 3.60 mV at fast, 0 C with the same drawn core. A tail of 1.0 um in place of 0.6 um took 0.22 ns off at slow on the schematic and 0.17 ns at fast on the extraction (1.5 um gave 0.08 ns more). The core was drawn again with shorter drains, outputs and restore line.

Core drawn again for the final circuit
   The second drawing of the core, with every hold and drain coupling mirrored to within 0.005 fF, read 416.8 fJ for one core with its clock cell and 326.3 fJ for a second core (``signoff sim signoff/comparator.toml energy --corner typical``), and its switching nets summed to 36.2 fF of wiring. A third drawing moved the precharge devices up beside the latch inputs, the switches under the pair and reset onto a short bar along the top edge, which took the switching wiring to 29.6 fF and the energy to 399.3 and 310.9 fJ. The drains (3.2 fF each), the common source (4.0 fF) and the outputs (3.3 fF each, 0.96 fF between them) stayed over the 1.5 to 2 fF aimed at, because the latch, the pair and the phase lines lie in one column about 25 um tall.

Step share read after a metastable decision
   The tracking bench read a step share of 0.446 at the 3 fC level at slow on the drawn cells. Its step followed a decision on a zero difference at 60 ns, which stayed metastable for about 3 ns, so the switches closed 6.6 ns after the edge and left a window of 3.4 ns (5.8 ns on the schematic after the same decision). A hold 15 % smaller or a switch 17 % wider moved the share by only 0.02, which pointed at the window and not the time constant. The step now follows a clear miss, as in the channel's quiet state. The decision-memory search also stopped the first run at slow, where a decision within 0.04 mV of the flip point was still unresolved 4.5 ns after the edge; a search within 1 mV of the flip point now takes such a decision as the flip point itself.

Decision memory from the SR latch's state
   On the drawn cells the decision memory read 0.41 mV at fast against the 0.3 mV row (0.18 mV on the schematic). Lengthening the restore delay by two thirds, a precharge twice as wide, and resetting or equalising the latch's internal nodes each left it within 0.03 mV. Without the SR latch as load it read 0.013 mV, and with two inverters between each output and the SR latch 0.012 mV. The SR latch presents a different load on the output that sets it than on the one that resets it, depending on the state that the previous decisions left in it, so a run of hits helps the next hit. A cross-coupled pair twice as wide regenerates with less regard to that load and read 0.21 mV (extracted netlists with the device widths changed, fast, 70 C). The buffers would have cost about 0.2 ns at slow, which the delay at the 3 fC level could not spare.

Delay and window at slow with the drawn cells
   With the third drawing, a 1 um tail and the wider track inverter, the three_fc bench read 2.41 ns at slow against 2.5 ns, and the clock_track_window row 5.89 ns at slow, 0 C against 6 ns. The path from the clock edge to the tails runs through idle, restore and phase_2, all of minimum width, and idle is pulled down by two devices in series and pulled up by two in series against about 6 fF. Doubling the three idle pull-down devices, the phase_2 pull-down and the restore pull-up gave 1.96 ns, and doubling the idle pull-up stack as well gave a window of 6.58 ns, for 11 fJ more at slow and a gap from the switches opening to the tails of 202 ps at slow and 86 ps at fast (extracted netlists with the device widths changed). Both cells were drawn again with these widths.

Gain over its line at the low-capacitor crossing
   With the fourth comparator in place the gain bench read 111.7 mV/fC at ss, 1.6 V, 0 C with low passives against the 110 mV/fC line (``make crossings``), where the landed comparator at vref 1.1 V had read 105.9. The new comparator loads the shaper output with 33 fF behind 20 kOhm and a 62 fF hold instead of 50 and 100 fF. The CSA feedback capacitor went from 1.3 to 1.36 um square (about 4.2 to 4.5 fF), which read 105.7 mV/fC there and 75.0 mV/fC at slow, with the ENC at that crossing 96.05 against 95.78 e- at 70 C and the baseline shift at fast transistors with high passives and 1.6 V 4.47 against 3.98 mV (scratch ``signoff sim`` runs of the gain, noise and recovery benches).

Offset over the stretch line with the cells drawn
   The first CI run of the drawn cells read an offset sigma of 3.35 mV at slow, 0 C over 40 samples (3.36 mV at 70 C), over the 3 mV stretch row, where the schematic read 2.35 mV on its own draw of 40 samples. The two draws differ, because the extracted netlist orders its devices differently. The samples of the CI run were run again on their own extracted netlists with one device group changed at a time (same seeds, same draws): a pair of 4 um devices gave 2.96 mV, each sample's offset 0.86 times its earlier value, which is the square root of the area ratio, so the pair sets the offset. Latch inputs of 0.3 um length gave 3.60 mV and a cross-coupled pair of the earlier width 4.10 mV. The pair is now four devices of 5/1.07 um, 10.7 um2 a side, which costs about 0.2 ns at the 3 fC level at slow (2.21 against 1.99 ns in the same test).

Holds shrunk for the larger pair, and resolution at fast
   With the 5 um pair the step share at the 3 fC level at slow read 0.553 against its 0.55 line, and the holds went from 5 by 6 to 5 by 5.4 um (about 56 fF), which read 0.570 and put the delay there at 2.39 ns. The resolution row, met at fast with the 3 um pair on the drawn cells before the CSA feedback capacitor grew, read 1 of 29 wrong at fast in the first CI run and 2 with the 5 um pair. Each is the first miss after a run of hits: the threshold line reaches only about 0.8 mV of its step by that decision, and the drawn comparator leans 0.3 to 0.5 mV toward hits at fast. Splitting the decision-detect gate's PMOS stack into two mirrored halves took 0.16 mV of that lean away and one wrong decision, but was not drawn in the time left; the row stays pending (runs/comparator_redesign.md, "Resolution at fast").

The 3 fC level at the low-capacitor crossing
   At ss, 1.6 V, 0 C with low passives the gain is highest, so three 1 fC peaks under the baseline put both comparator inputs at 0.776 V. There one of the two 5 mV decisions of the three_fc bench went wrong and a window closed 0.244 of a step (``make crossings`` at 4f87051), because the PMOS track switch and the pair are both near threshold at that level and temperature. Not fixed; a CMOS track switch is the change to try with the second threshold (runs/crossings.md, "Misses left").

Counter
-------

Yosys netlist check
   ``check -assert`` reported count as driven by nothing after ``dfflibmap``, because the kit cells were unknown without their Liberty and the kit has no flip-flop with a synchronous reset or enable. Reading the Liberty as a library and legalising every flip-flop to a plain positive-edge one fixed it.

Counter power
   With the clock running and no hits the routed counter drew 58.7 uW at typical, against a 15 uW budget line. The clock pins of 15 flip-flops and a tree of three clkbuf_8 buffers switch at 100 MHz. A clock gate on the count register and a tree of clkbuf_2 buffers brought it to 28.4 uW (scratch ngspice runs of the routed netlist at typical). The rest is a two-level tree that the tree builder keeps for five sinks, the gate and four always-clocked flip-flops.

Gated counter counting one too many
   In co-simulation the gated counter read 6 for 5 pulses. rst_n and clk crossed at the same instant, so the gate passed one edge while the register already saw reset released. The count now clears from a sampled copy of rst_n, and the deck read 5.

Whole channel
-------------

d_cosim does not run twice
   The channel bench first set its threshold in one transient and counted in a second, and the second read a count of 0. d_cosim with Icarus does not start again in a second analysis of the same run. The bench now pauses its single transient after the calibration pulse (``stop``), alters vth, and resumes, and the co-simulated counter then read 4 of 4 pulses (scratch at typical, and ``signoff sim signoff/channel.toml channel --corner typical``).

Split of the supply by block
   The channel parent had one vdd pin, so the channel bench could give only the total. Each block now has its own supply pin in the channel parent, and the channel bench feeds each from a zero-volt source. At typical it read 135.12 uW in total: bias ports 11.39, csa_amp 47.38, csa_feedback 0.45, shaper 14.46, comparator 44.57 (445.7 fJ a decision), SR latch 0.002 and the routed counter 16.86 uW (``signoff sim signoff/channel.toml channel --corner typical``, comparator and SR latch extracted).

Leakage steps that still count
   In the first leakage runs, 15 and 20 nA sunk from the input still gave one count and an empty quiet window, although a DC sweep of the CSA alone pins its output between 12.75 and 14.4 nA over the corners. A current past the reset's reach pins the CSA only after microseconds, and within a 1 us step the output was still drifting (57 mV in 200 ns at 15 nA, typical). Each step now also fails when the CSA output moves by more than 10 mV in the 200 ns before the pulse, about 0.2 nA into the feedback capacitor, or when the input has left its rest level. Passing steps drift by at most 4.7 mV and failing ones by at least 17 mV (``signoff sim signoff/channel.toml leakage`` at every corner).

Layout
------

SR latch outputs coupled to each other
   The first drawn SR latch had 0.90 fF between q and qb and a set delay of 0.397 ns at slow, 0 C, on the extracted layout. The q riser ran 0.14 um from the qb gate strip, and the cross-coupling tracks were 0.4 um wide at 0.14 um spacing. Each riser now sits midway between two gate strips and the tracks are 0.2 um wide, which gave 0.63 fF and 0.382 ns (``signoff sim signoff/comparator.toml latch --corner slow``, extracted).

SR latch bench starting on the metastable point
   The latch bench found no set edge at slow, 0 C, on the extracted latch. Both inputs were low at the start, so the operating point was the latch's metastable point with both outputs near 0.79 V, and the extracted latch drifted high before the set pulse arrived. A reset pulse at 5 ns now puts the latch in a known state, and the row read 0.382 ns at slow, 0 C.

Comparator DRC while drawing
   Each of these stopped the comparator script's DRC count at a non-zero value, and each fix brought it back to zero:

   - Generator rings of different heights that shared a side made Magic refuse the overlap ("Can't abut or partially overlap between subcells"). Such shared sides are now drawn without contacts.
   - An mcon on the ring of a short PMOS broke li.6 minimum area. It got the li strap that the other short PMOS devices have.
   - Two metal1 pieces of one net at 0.13 um (met1.2), a metal2 jog 0.12 um from a via pad, two mcons 0.155 um apart and two metal1 notches near stub contacts. The pieces were merged, the jog and via moved, one mcon dropped and the stubs widened to the via pad.
   - Drain risers and via stacks within 0.4 um of the wide MIM bottom plates (met3.2, met3.3d). The capacitors moved outward.
   - The hold top-plate extension overlapped the plate by 0.06 um (met4.1). It was widened.
   - Gaps of 0.44 um between n-wells of neighbouring rows (nwell.2a). The wells were filled across.
   - Dropping the metal3 landings under the evaluate via3 broke metal3 minimum area and via3 enclosure. The landings stayed.

Comparator LVS while drawing
   The inputs were first labelled on the resistors' own contact strips, which are not top-cell metal, so LVS found no inp or inn port. The labels now sit on a top-cell metal1 copy of each strip. The precharge devices then reached vdd only through the n-well shared with the latch rings, which LVS reports as a device fed through a well, and a metal1 strap now joins the rings. Narrowing the outp and outn risers later moved them off their labels, and the labels were moved with them.

Comparator symmetry
   The first extraction had 0.041 fF more coupling from trackb into hold_n than into hold_p, drain_n 4.1 % heavier than drain_p because only it ran beside a source bar, and 0.047 fF of evaluate coupling into one drain through the latch's gate bar. A grounded metal2 line between the switch gate buses and the hold wiring, a matching source bar on the other side and a latch moved up by 0.5 um brought every clock-to-input coupling pair within 0.05 fF and the drain totals within 0.7 % (``signoff extract signoff/comparator.toml comparator``, extracted capacitors summed per net).

Comparator delay after extraction
   The first clean layout decided in 2.519 ns at slow, 0 C, against the 2.5 ns limit, where the schematic takes 1.468 ns (``signoff sim signoff/comparator.toml decision --corner slow``). Removing each net's extracted capacitors in turn charged 0.53 ns to the drains, 0.22 ns to evaluate and reset, 0.2 ns to the outputs and latch nodes and 0.16 ns to the common source. The evaluate riser moved to metal4, the drain risers start on the upper drain strips, the drain bars are spaced 0.3 um apart and the cross-coupled pair sits beside the reset driver, which gave 2.382 ns. Leaving the generator's metal1 off every source and drain strip, which roughly doubled each strip's capacitance, and contacting each strip only where its route lands gave 2.307 ns. The larger hold capacitors below brought it further down.

Comparator slow at the low-capacitor crossing
   At ss, 1.6 V, 0 C with low resistors and capacitors the extracted comparator decided in 2.73 ns against the 2.5 ns limit (``make crossings``), where the slow corner with high passives read about 2.2 ns. The higher gain at low capacitors puts the threshold level 12 mV lower, near 0.855 V, and the pair's gate capacitance pulls each 50 fF held input down as the pair evaluates, so the pair ran with almost no overdrive. On the schematic at that crossing, holds of about 100 fF gave 1.26 ns against 1.80 ns, a pair of 0.5 um length 1.38 ns, and leaving out the source reset 1.12 ns but a kick of 4.5 mV at fast. The hold capacitors are now 5 by 9.8 um, which fitted beside the pair without moving anything else, and the extracted comparator then decided in 2.01 ns at the crossing and 1.81 ns at slow, 0 C, with kicks of 1.4, 1.6 and 1.3 mV at typical, slow and fast (scratch runs of the crossing and channel configurations). The heavier comparator input, the isolation and the larger holds together, loads the shaper output, and the gain bench read 68.2, 58.9 and 78.1 mV/fC at typical, slow and fast in the clean-clone CI run at f745828, against 74.0, 63.3 and 85.1 before the isolation. The ENC estimate rose with it to 138.5 e- worst (typical at 70 C).

Channel power after extraction
   On the schematic the channel bench read 133.2 uW at typical. With the drawn comparator and SR latch it read 150.6 uW, over the 140 uW limit, and the comparator with its latch alone went from 27.8 to 45.4 uW in a scratch deck of the two blocks at typical. About 57 fF of wiring switches every clock cycle, most of it on evaluate, the common source, the drains and the switch gate buses. The counter's clock tree also held a bufinv_8 that the tree builder had added as a dummy load on an always-running leaf. ``-dont_use_dummy_load`` in the flow's tree settings removed it and brought the channel to 139.5 uW. Bare device strips and wider-spaced, narrower switch gate buses cut the comparator's switching wiring from 61.5 to 52.1 fF and its power to 43.0 uW, and the channel read 137.2 uW. clkbuf_1 in place of clkbuf_2 in the counter's tree took the counter from 19.2 to 16.9 uW in a scratch deck of the routed netlist, with the slack still positive at both flow corners. With that and the 100 fF holds above, the channel read 136.2 uW (``signoff sim signoff/channel.toml channel --corner typical``, comparator and SR latch extracted).

Core layout overlapping its switch columns
   The first draw of the redesigned core gave 50 Magic DRC errors (li.3, diff/tap.3, overlapping cells), because the pair was cleared against the tail only while its 8.7 um width covered the inner switch columns. It was moved 0.44 um above the switch rings. Further DRC and LVS misses on the way were metal3 landings within 1.34 um of the capacitor plates (capm.11), 0.08 um2 dummy gate pads (met1.6), a hold net split where the trunk stopped short of the switch via, and tail sources reaching their ring only through local interconnect, each mended in the script (runs/comparator_attempts/).

Model
-----

CSA fit off by 3.5 %
   The first CSA equation, a charge gain 1/Cf with a rise time and a return current of I tanh(v/Vlin), missed the CSA step responses at 1 and 4 fC by 3.5 % rms at typical (``signoff sim signoff/channel.toml model --corner typical``). The transistors hold the output flat for about 10 ns after the peak and then return faster than one exponential, because the reset pair's current reaches the input through the quiescent-cancel mirror and its pole near 40 ns. The return current now lags through a first-order return_lag, and the same fit leaves 1.7 % with return_lag at 35 ns, a 13 fF Cf and a 28 nA return current.

Shaper fit failing on a CR-RC
   A CR-RC with two real time constants left 55 % rms against the shaper's AC response (model bench at typical): the measured response peaks at 1.49 near 3.5 MHz, sharper than a CR-RC can. The OTA's unity-gain frequency, about 20 MHz, closes the integrator loop with a third pole. The model's shaper is now the CR-RC network closed around an OTA of finite unity-gain frequency, which fits 100 kHz to 15 MHz to 1 to 3 % with A of 3.2 and both time constants near 34 ns at typical, against the drawn 3.3 and 33 ns. Above 10 to 15 MHz the mirror pole and the comparator's input network add phase that the model leaves out. At fast the fit over 100 kHz to 30 MHz missed by 4.8 %, and with the front end of the stretch ENC the fit up to 15 MHz missed by 3.1 % at slow, so the band now ends at 10 MHz. The 1 fC pulse peaks near 4 MHz.

Held input tracked at the wrong level
   The first tracking deck stepped the comparator inputs at 0.8 V, where the PMOS track switches at slow, 1.6 V and 0 C closed only 18 % of the gap in each window (tau_track 23.6 ns). The model then put one of two yield samples at slow, 0 C at 0.97 sigma of hit margin (``signoff sim signoff/channel.toml yield --samples 2``). The decisions are made near the threshold, then about 0.87 V, where the same switches close 37 % a window (tau_track 10.3 ns), and the deck now steps there. With the higher gain of the stretch-ENC front end the threshold sits near 0.855 V, the deck followed it, and tau_track at slow is 11.7 ns. The single time constant is still an approximation, because the switches conduct less at the bottom of a pulse than at the threshold.

CSA fit test running for minutes
   Once the CSA equation had its return lag, the unit test that feeds the CSA fit a sine wave ran for over ten minutes instead of failing at once. The unbounded least-squares search drove the return lag towards zero, and the CSA's differential equations turned stiff. Each fitted parameter now stays within a factor of 20 of its start and the search within 200 evaluations, and the test fails in about 30 s. The same fit stalled on the CSA decks with a 1e-6 difference step, and converges with 1e-4.

Yield replay drawing another sample
   The first replay of yield sample 36 added ``.option seed=36`` after signoff's header, which already sets ``.option seed=1``. ngspice kept the first seed, so the channel drew sample 1: its quiet baseline read 898.64 mV, against 898.58 mV for sample 1 and 902.91 mV for sample 36 from the baseline deck. The replay now changes the header's own seed and mismatch lines in a copy, and read 902.96 mV (runs/yield_replay.md).

Planted fault no longer applying
   After the front end of the stretch ENC was taken, the CI run at e9d028a passed every row but failed its fault phase, because the csa_cf patch still named the old 2.09 um feedback capacitor. A patch doubling the new capacitor's area took the gain at slow only to 48.9 mV/fC, 1.1 mV/fC under the row, so the patch now leaves the earlier 2.09 um square in place of 1.3 um, about 2.4 times the capacitance. On a patched copy that gives 47.1, 40.5 and 53.5 mV/fC on the transistors at typical, slow and fast and 47.3, 40.1 and 54.2 mV/fC in the model (``signoff sim signoff/channel.toml model``), so it fails both the gain row and the model's own with room.
