# jorphotonchannel

jorphotonchannel is one pixel channel of a photon-counting X-ray readout chip for medical CT, in SKY130. A photon absorbed in the sensor delivers a short charge pulse to the channel input, and the channel adds one count per photon. A charge-sensitive amplifier (CSA) integrates the charge on a 4.5 fF MIM capacitor and returns it through a subthreshold Krummenacher reset, a CR-RC shaper turns the step into a pulse of about 45 ns peaking time, a clocked two-stage dynamic comparator compares the pulse with a global threshold at every 100 MHz clock edge, an SR latch holds each decision for one period, and a 12-bit counter counts re-armed rising edges of the held decision. A pulse that stays above threshold for several clocks is counted once.

```
 sensor --in--> csa --> shaper --> comparator --> sr_latch --hit--> hit_counter --> count[11:0]
 (150 fF)        ^ib_csa  ^ib_sh      ^vth  ^clk                      ^clk ^rst_n ^shutter
                 ^ib_fb   ^vref
```

The analog blocks are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, one block a file in `circuits/`. The counter is synthesisable SystemVerilog in `rtl/`, co-simulated in ngspice through d_cosim and also run on transistors as its routed kit-cell netlist. The comparator is a clock cell and a core. The core's preamplifier alone sets gain, noise and offset and a separate cross-coupled latch regenerates, sized for offset at 1.6 V, slow process and 0 C. Each core input reaches its 3 um PMOS track switch through 20 kOhm into 33 fF, which keeps the switch and dummy charge off the shared threshold line, and is held on about 56 fF of MIM (about 66 fF with its wiring) while the preamplifier evaluates. The clock cell ends each evaluation as soon as every core it drives has decided, and closes the track switches again only after the drains and the common source are restored, so the holds track their pins for 6.3 to 8.2 ns of every 10 ns period. One clock cell can drive two cores. The shaper's reference vref is 1.1 V, so that the PMOS switches keep their drive from the baseline down to three 1 fC peaks under it, where a second threshold will sit.

The comparator's clock cell and core and the SR latch are drawn in Magic, each by one script in `layout/` that places the kit's device generators and draws the wires. The core's preamplifier pair is a common-centroid quad with dummies at both row ends, and the two halves of the core mirror about the pair's axis, with the switch gate lines shielded from the held inputs by grounded metal. Every channel bench that uses these blocks simulates them as their extracted layouts (capacitance only), and the CSA and shaper as schematics.

| Comparator core | Comparator clock cell | SR latch |
|---|---|---|
| ![Comparator core layout](doc/comparator_core_layout.png) | ![Comparator clock cell layout](doc/comparator_clock_layout.png) | ![SR latch layout](doc/sr_latch_layout.png) |

The pictures are drawn by `doc/plot_layout.py` from the GDS that `make layout` builds.

## Results

The datasheet, with the pin table, the operating conditions, the comparator's energy by node, the model, the yield and their plots, is [doc/datasheet.md](doc/datasheet.md).

Every figure below comes from the sign-off run of the clean-clone CI run at 4f87051 on 2026-12-26 (`signoff run signoff/channel.toml` and `signoff run signoff/comparator.toml`, whole). Every row of the specification passed there. The channel's verdict was SIGNOFF OPEN and the comparator's too, because the comparator's energy rows, the power budget of the second phase and its resolution row at fast are not met and stand on the pending list (see Status). In the channel's rows the comparator's clock cell and core and the SR latch are simulated as their extracted layouts and the CSA and shaper as schematics, so the source column says which blocks were extracted. Signoff marks every row of such a mixed bench "on the schematic", because the CSA and shaper are not drawn yet. The counts, quiet window and power also run the counter's routed kit-cell netlist. The model rows come from the Python model fed by block simulations of the same corner.

| Row | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| Pulse counts, four 1 fC pulses | 4 | 4 | 4 | 4 | comparator and latch extracted | channel |
| Counts in a 400 ns quiet window | 0 | 0 | 0 | 0 | comparator and latch extracted | channel |
| Count readings off 1, 2, 3, 4 after each pulse | 0 | 0 | 0 | 0 | comparator and latch extracted | channel |
| Power at 1.8 V, 27 C, 100 MHz | at most 140 uW | 120.75 | | | comparator and latch extracted | channel |
| Conversion gain | 50 to 110 mV/fC | 88.6 | 75.0 | 100.9 | comparator and latch extracted as load | gain |
| ENC at 0 C / 70 C, .noise estimate | at most 150 e- (stretch 100) | 86.5 / 94.4 | 87.7 / 97.2 | 86.9 / 91.4 | comparator and latch extracted as load | noise |
| CSA phase margin | at least 45 deg | 98.8 | 89.2 | 121.3 | comparator extracted as load | stability |
| Shaper phase margin | at least 45 deg | 98.1 | 100.2 | 95.4 | comparator extracted as load | stability |
| Comparator offset sigma at the threshold level, 40 samples, 0 C / 70 C | at most 5 mV (stretch 3) | | 2.66 / 2.81 | | comparator and latch extracted | offset |
| Comparator delay at 5 mV at the threshold level, 0 C / 70 C, worse polarity | at most 2.5 ns | | 1.55 / 1.49 | | comparator and latch extracted | delay |
| Wrong comparator decisions at +5 and -5 mV | 0 | 0 | 0 | 0 | comparator and latch extracted | delay |
| Kickback on inn and inp over the decision period, both edges | at most 5 mV | 1.82 | 1.96 | 1.88 | comparator and latch extracted | offset |
| Shaper baseline sigma, 40 samples, 0 C / 70 C | at most 4 mV | | 2.88 / 2.84 | | comparator and latch extracted as load | baseline |
| Baseline shift after twenty 1 fC pulses | at most 5 mV | 0.01 | 3.09 | 0.71 | comparator and latch extracted as load | recovery |
| 4 fC gain against 1 fC gain | at most 10 % | 4.67 | 1.75 | 6.32 | comparator and latch extracted as load | recovery |
| Hits of a 1 fC pulse 500 ns after 4 fC | at least 1 | 7 | 5 | 6 | comparator and latch extracted | recovery |
| Model conversion gain | 50 to 110 mV/fC | 85.59 | 72.85 | 97.38 | model | model |
| Model gain against the transistors' gain bench | at most 10 % | 3.34 | 2.80 | 3.53 | model, and comparator and latch extracted | model |
| S-curve 50 % point / width, threshold at half the nominal 1 fC peak | | 3168 / 95 e- | 3165 / 94 e- | 3176 / 98 e- | model | model |
| Yield: samples that count every 1 fC pulse once, below 1e-6 false hits per quiet clock, 0 C / 70 C | at least 39 of 40 | | 40 / 40 of 40 | | model, each sample's offset extracted and baseline on the schematic | yield |
| Counter bench failures | 0 | 0 | | | RTL, Icarus | counter |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus | reset |
| Routing and antenna violations | 0 | 0 | | | stock flow | flow |
| Setup / hold slack, slow Liberty, 5 % derate | at least 0 ns | | 2.53 / 0.42 | | stock flow | flow |
| Setup / hold slack, fast Liberty, 5 % derate | at least 0 ns | | | 4.99 / 0.18 | stock flow | flow |
| Largest DC current sunk from in with one count per 1 fC pulse and an empty quiet window | at least 10 nA | 10 | 10 | 10 | comparator and latch extracted | leakage |

The rows of the second phase for the comparator, from the same run:

| Row | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| Held share of a 1 fC peak, threshold level | at least 0.95 | 1.004 | 0.996 | 0.989 | comparator and latch extracted | tracking |
| Share of a 10 mV step closed in one track window, threshold level / 3 fC level | at least 0.55 | 0.815 / 0.740 | 0.732 / 0.570 | 0.868 / 0.835 | comparator and latch extracted | tracking |
| Decision memory, flip point after five hits less after five misses | at most 0.3 mV | 0.035 | 0.118 | 0.169 | comparator and latch extracted | tracking |
| Decisions of 1 mV decided wrong, runs of five after runs of the opposite decision, of 29 (not met at fast, pending) | 0 | 0 | 0 | 2 | comparator and latch extracted | resolution |
| Comparator delay at 5 mV, inputs three 1 fC peaks under the baseline (slow at 0 C / 70 C) | at most 2.5 ns | 2.15 | 2.39 / 2.07 | 2.03 | comparator and latch extracted | three_fc |
| Kickback at the same level (slow at 0 C / 70 C) | at most 5 mV | 2.12 | 2.78 / 2.23 | 1.98 | comparator and latch extracted | three_fc |
| Comparator offset sigma at the 3 fC level, 40 samples, 0 C | at most 5 mV | | 2.36 | | comparator and latch extracted | three_fc |
| Power against the second phase's budget for one threshold, 1.8 V, 27 C (not met, pending) | at most 100 uW | 120.75 | | | comparator and latch extracted | channel |

The drawn blocks on their own, from `signoff/comparator.toml` (DRC zero errors and LVS matched for all three):

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Comparator delay at 5 mV, inputs behind matched 10 kOhm and 100 fF, 0 C / 70 C | at most 2.5 ns | 1.12 / 1.12 | 1.55 / 1.49 | 0.91 / 0.92 | extracted |
| SR latch set or reset delay into a kit flip-flop, 0 C / 70 C | at most 0.5 ns | 0.25 / 0.24 | 0.38 / 0.36 | 0.19 / 0.19 | extracted |
| Gap from the switches opening to the tails turning on, two cores, 0 C / 70 C | at least 0 ps | 130 / 118 | 210 / 178 | 94 / 90 | extracted |
| Track window, two cores, 0 C / 70 C | at least 6 ns | 7.61 / 7.64 | 6.33 / 6.54 | 8.19 / 8.18 | extracted |
| Energy a decision, one core with its clock cell (not met, pending) | at most 250 fJ | 492.9 | | | extracted |
| Energy a decision added by a second core (not met, pending) | at most 170 fJ | 377.8 | | | extracted |
| Comparator core area | | 906.6 um2 (29.54 by 30.69 um) | | | layout |
| Comparator clock cell area | | 55.8 um2 (7.38 by 7.56 um) | | | layout |
| SR latch area | | 33.1 um2 (6.85 by 4.83 um) | | | layout |

The channel bench feeds each block from its own supply source. At typical it reads 1.43 uW in the three bias ports, 41.55 uW in csa_amp, 0.15 uW in csa_feedback, 11.18 uW in the shaper, 49.60 uW in the comparator (496.0 fJ a decision), 0.003 uW in the SR latch and 16.84 uW in the routed counter (same CI run). The crossing runs of `runs/crossings.toml` are recorded in runs/crossings.md.

![Whole channel at typical](doc/channel_typical.png)

The whole channel at typical with the comparator and SR latch extracted (the channel bench at typical in the sign-off run of the CI run at 4f87051, plotted by `doc/plot_channel.py` from the waveforms that the bench writes into its run folder). The first pulse, while the shutter is closed, calibrates the threshold; the four 1 fC pulses that follow each give one count, and the 400 ns quiet window after them, from 2.5 to 2.9 us of the bench (the plan's 2.1 to 2.5 us, moved 400 ns later by the calibration pulse), gives none. The faint traces are the raw waveforms with the comparator's kickback on each clock edge; the solid ones are read 0.2 ns before each rising edge, as the bench reads them.

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.6 V, 0 C, resistors and capacitors high) and fast (ff, 1.95 V, 70 C, resistors and capacitors low). ENC is the rms output noise from .noise over 1 kHz to 1 GHz divided by the peak output for one electron. ngspice has no periodic noise analysis, so it is an estimate. The logic figures come from Icarus on the RTL and from the stock OpenROAD flow, not from a schematic.

## Quick start

On a machine with the tools below, from the project root:

```
make all && signoff sim signoff/channel.toml channel --corner typical
make test
```

The first command builds the layouts of the comparator's clock cell and core and of the SR latch, the counter's co-simulation library and its synthesised and routed netlists, and runs the whole channel at typical with the three drawn cells extracted. It prints the calibration peak, the threshold, pulse_counts, quiet_counts, count_steps_wrong, the count of the kit-cell copy of the counter, power_uw, each block's power and the comparator's energy a decision. The bench takes about 16 minutes at typical on the machine of the latest CI run, after about a minute of building. The second runs the counter's self-checking bench, its reset test and the unit tests. `make crossings` runs every bench once at the crossing corners of `runs/crossings.toml`, recorded in `runs/crossings.md`. `signoff sim signoff/channel.toml model --corner typical` fits the model to the block simulations of one corner and prints its gain against the transistors' and its S-curve, in under a minute. `make replay SEED=N TEMP=T THRESHOLD_MV=V` runs one yield sample on the whole channel bench (runs/yield_replay.md).

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with XSPICE and Icarus's ivlng library | every bench, and the counter in d_cosim |
| Icarus Verilog 13 | the counter's co-simulation, bench and reset test |
| Yosys with read_slang | synthesis of the counter to sky130_fd_sc_hd |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | the stock flow of the counter, platform sky130hd |
| OpenROAD | `write_cdl` of the synthesised and the routed counter, with the kit cells as masters |
| Magic | the comparator clock cell, comparator core and SR latch layouts, from `layout/*.tcl` |
| KLayout's Python module (`$PYTHON_EXE`) | the layout pictures, outside CI |
| SKY130A PDK (`$PDK_ROOT`) | device models and standard cells |
| Python 3.11 with NumPy, SciPy and pytest | the model, the model and yield benches, the SPEF capacitance step and their tests |
| matplotlib | the datasheet and channel plots, outside CI |

`.ci/run` checks for these, installs the system packages and the Python packages it uses, builds everything from source, runs `make test`, then `signoff run` on each configuration in `signoff/`, whole, and prints `signoff/pending`.

## Bench conditions

| Input | Value |
|---|---|
| ib_csa, ib_fb, ib_sh | 250 nA each into the port, drawn from vdd, with 80 MOhm in parallel |
| vref | 1.1 V behind 1 kOhm and 1 pF |
| vth | behind 10 kOhm with 100 fF of line capacitance |
| clk | 100 MHz, 200 ps edges, behind 500 Ohm |
| Detector | 150 fF, the charge as a current pulse of 5 ns that sinks from the input |
| rst_n, shutter | 200 ps edges behind 500 Ohm |

The channel bench measures its own threshold. A first 1 fC pulse, while the shutter is still closed, gives the baseline and the peak of the nominal circuit, read 0.2 ns before rising clock edges where the comparator's kickback has settled. The transient then pauses, vth is set to the baseline less half the peak, and the same transient resumes. Four 1 fC pulses 500 ns apart follow, each 2.5 ns further into the clock period. The count is read after each of them (1.1, 1.6, 2.1 and 2.5 us), where it must step 1, 2, 3 and 4, and again at 2.9 us, after the quiet window. Power is vdd times the mean supply current from 2.5 to 2.9 us, with the clock running and the routed counter, its clock tree and its wire loads on the same supply. Each block's supply pin of the channel parent, the bias sources and the counter are fed from their own zero-volt sources, so the bench also prints each block's power over the same window.

The leakage bench steps a DC current into the input through 0, then 1, 2, 3.5 and 5 nA sourced, then 5, 10, 15 and 20 nA sunk, with one 1 fC pulse and a 300 ns quiet window at each step. A step passes when the pulse counts once, the window stays empty, and the CSA output has stopped drifting. The resolution bench holds the shaper output at the threshold level and moves vth 1 mV above and below it in runs of five clock periods. The three_fc bench drives both comparator inputs through threshold networks three 1 fC peaks under the baseline, and ramps inp there by 0.3 mV a clock for the offset. The tracking bench reads the held share of a 1 fC peak on the comparator that the shaper drives, and steps a second comparator's inputs, each behind 10 kOhm and 100 fF: the share of a 10 mV step that the holds close in one track window at the threshold level and at the 3 fC level, and the decision memory, the flip point of the held difference after five hits less the flip point after five misses, found by a bisection of twelve steps.

The offset and delay benches first measure the shaper's baseline and 1 fC peak of the same sample, then lower vref by half the peak, so that both comparator inputs sit at the threshold level where real decisions are made. The offset bench then ramps vth by 0.3 mV a clock, slow enough that the holds trail their pins by about 0.1 mV at slow, where a window closes 0.73 of a step, and less elsewhere, so its figure is the offset and not the lag. The sample's own peak stands in for the nominal one, because a mismatch sample cannot switch its mismatch off. The baseline bench reads the quiet shaper output of one mismatch sample, with the comparator clocking as its load.

## Folders

| Folder | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a file, and the parents csa, shaper and channel |
| layout/ | the Magic scripts that draw the comparator clock cell, the comparator core and the SR latch |
| benches/ | plain ngspice decks, one figure group a deck, and the scripts of the model, yield and replay command benches |
| model/ | the Python model of the channel, its fits to the block simulations and the deck runner of the command benches |
| rtl/ | the counter, its d_cosim wrapper, the synthesis script, the CDL writer and the SPEF capacitance step |
| flow/ | the stock flow's configuration, constraints, run and report scripts |
| signoff/ | the channel's sign-off configuration, the copy of the locked limits, the drawn blocks' configuration and the pending list |
| runs/ | the crossing and replay configurations, their recorded runs, the ENC stretch attempts and the comparator redesign attempts with the sources of the drawn one |
| tests/ | the counter's bench and reset test, unit tests, tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design notes, the design review table, and the plots with the scripts that draw them |

## Status

Every row of the specification, both stretch rows included, is met, and every planted fault is caught. The first step of the second phase is built: the bias references draw 2.45 uW instead of 18.65 uW, the channel bench splits the supply by block, a leakage row holds the detector current at 10 nA sunk, and the comparator is split into a self-timed clock cell and a core whose holds follow their pins, with the trim port for the next step. Its rows for tracking, decision memory and the 3 fC level are met at every corner on the drawn cells, and 1 mV is resolved at typical and slow but not at fast, where 2 of 29 decisions go wrong. Its energy is not met either: the schematic alone takes 360.7 fJ a decision for one core with its clock cell, and the drawn cells 492.9 fJ, against 250 fJ, so the comparator's two energy rows, the channel's power budget and the resolution row stand on `signoff/pending` with their recorded attempts (runs/comparator_redesign.md). The pending list also holds the cells not built (the trim DAC, the configuration chain, the second threshold) and two review findings still open, each with its reason, and both verdicts are SIGNOFF OPEN. The CSA and shaper are not drawn yet, so the channel's rows run them as schematics.

CI time: 1721 s, for one run of `.ci/run` on a clean clone of main at 4f87051 on 2026-12-26 with an empty HOME (channel and comparator SIGNOFF OPEN, each with every failing row on the pending list, exit 0), with `nproc` reporting 8 and nothing else running. That is over the 25 minutes aimed at. The channel's rows took 1400 s and its planted faults 94 s, and the three channel transients, about 18 minutes each under full load, set the critical path.
