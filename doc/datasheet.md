# jorphotonchannel datasheet

jorphotonchannel is one pixel channel of a photon-counting X-ray readout chip, in SKY130. Each photon's charge from the sensor is integrated by a charge-sensitive amplifier (CSA), shaped by a CR-RC shaper into a pulse of about 45 ns peaking time, compared with a global threshold by a clocked two-stage dynamic comparator at every rising edge of a 100 MHz clock, held for one period in an SR latch, and counted once by a 12-bit counter of re-armed rising edges. The channel is untrimmed: one global threshold serves every pixel.

```
 sensor --in--> csa --> shaper --> comparator --> sr_latch --hit--> hit_counter --> count[11:0]
 (150 fF)        ^ib_csa  ^ib_sh      ^vth  ^clk                      ^clk ^rst_n ^shutter
                 ^ib_fb   ^vref
```

| Block | Implementation | Area |
|---|---|---|
| CSA | NMOS input device (40/0.15 um, 20 uA), folded cascode, 4.5 fF MIM feedback, Krummenacher reset with a 12.5 nA tail and a 5 to 1 quiescent cancel | not drawn |
| Shaper | CR-RC of gain 1.5, 71 fF and 470 kOhm into a five-transistor OTA with a 6 uA tail and 46 fF across 720 kOhm | not drawn |
| Comparator clock cell | self-timed phase generator for one or two cores: evaluation ends when every core has decided, the track switches close only after the cores are restored | 55.8 um2 (7.38 by 7.56 um), drawn |
| Comparator core | 20 kOhm and 33 fF input isolation with the port trim on the shaper side, 3 um PMOS track switches with dummies onto 56 fF holds, dynamic NMOS preamplifier, cross-coupled latch, decision detect | 906.6 um2 (29.54 by 30.69 um), drawn |
| SR latch | two NOR gates | 33.1 um2 (6.85 by 4.84 um), drawn |
| Counter | synthesisable SystemVerilog, re-armed after three low samples of hit, saturating at 4095 | routed in the stock OpenROAD flow |

| Comparator core | Comparator clock cell | SR latch |
|---|---|---|
| ![Comparator core layout](comparator_core_layout.png) | ![Comparator clock cell layout](comparator_clock_layout.png) | ![SR latch layout](sr_latch_layout.png) |

## Pins

| Pin | Type | Direction | Allowed range | Notes |
|---|---|---|---|---|
| in | analog | input | 0 to 4 fC a pulse, collected electrons drawn out of the pin | detector of 150 fF; linear within 10 % up to 4 fC |
| clk | digital | input | 100 MHz, 0 to vdd, 50 % duty | the comparator evaluates from each rising edge until it has decided, and no later than the falling edge; the counter samples hit at each rising edge |
| ib_csa | bias current | input | 250 nA into the pin | CSA input device (20 uA) and folded cascode |
| ib_fb | bias current | input | 250 nA into the pin | divided by 20 inside for the 12.5 nA reset tail |
| ib_sh | bias current | input | 250 nA into the pin | shaper OTA tail (6 uA) |
| vref | analog voltage | input | 1.1 V | shaper reference; the shaper output rests near it and falls by the pulse |
| vth | analog voltage | input | baseline less half a 1 fC peak (1.050 to 1.057 V) down to three 1 fC peaks under the baseline (0.871 V at slow, 0.796 V at fast) | threshold; a hit is a held shaper output below vth. The range's ends are the tracking bench's levels at the three corners in the CI run at 4f87051, extracted. Below the lower end at slow, vth is not characterised, and near 0.79 V it misses the 2.5 ns delay limit and decides late after a change of sign |
| hit | digital | output | 0 to vdd | the held decision, one clock period a decision |
| rst_n | digital | input | 0 to vdd | synchronous, active low, in the clk domain |
| shutter | digital | input | 0 to vdd | counting is enabled while high. Open it only after the front end has settled from power-up: counting started a few microseconds after the supply comes up loses pulses and can count without a photon |
| count[11:0] | digital | output | 0 to 4095 | clears in reset, holds at 4095 |
| vdd_amp, vdd_reset, vdd_shaper, vdd_comparator, vdd_latch | supply | | 1.6 to 1.95 V | one pin a block of the channel parent, tied to one supply with the counter's; the bench feeds each from its own zero-volt source to read its power |
| vss | ground | | 0 V | |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.6 | 1.8 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency | | 100 | | MHz |
| Detector capacitance | | 150 | | fF |
| Input charge, linear within 10 % | | | 4 | fC |
| DC detector current sunk from in (signal direction) | 0 | | 10 | nA |
| DC detector current sourced into in | 0 | | 2 | nA |

The three corners below are typical (tt, 1.8 V, 27 C), slow (ss, 1.6 V, 0 C, resistors and capacitors high) and fast (ff, 1.95 V, 70 C, resistors and capacitors low). The bias sources are 250 nA each behind 80 MOhm, vref behind 1 kOhm and 1 pF, vth behind 10 kOhm and 100 fF, and clk behind 500 Ohm with 200 ps edges.

## Electrical characteristics

Every figure comes from the sign-off run of the clean-clone CI run at 4f87051 on 2026-12-26 (`signoff run signoff/channel.toml` and `signoff run signoff/comparator.toml`, whole). The source column says what was simulated. "Extracted" means the comparator's clock cell and core and the SR latch as their extracted layouts with the CSA and shaper as schematics, because the CSA and shaper are not drawn yet. "Model" means the Python model of the channel, fed by block simulations of the same corner. The ENC is a .noise estimate, because ngspice has no periodic noise analysis.

| Parameter | Conditions | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|---|
| Counts of four 1 fC pulses | threshold at half the nominal peak | 4 | 4 | 4 | 4 | extracted, counter routed |
| Counts in a 400 ns quiet window | same | 0 | 0 | 0 | 0 | extracted, counter routed |
| Conversion gain | shaper output, read before rising clock edges | 88.6 | 75.0 | 100.9 | 50 to 110 mV/fC | extracted as load |
| ENC | 0 C / 70 C | 86.5 / 94.4 | 87.7 / 97.2 | 86.9 / 91.4 | at most 150 e- (stretch 100) | extracted as load, .noise estimate |
| Power | 1.8 V, 27 C, 100 MHz, counter running | 120.75 | | | at most 140 uW (second phase budget 100, not met) | extracted, counter routed |
| Comparator offset sigma | threshold level, 40 samples, 0 C / 70 C | | 2.66 / 2.81 | | at most 5 mV (stretch 3) | extracted |
| Comparator offset sigma | three 1 fC peaks under the baseline, 40 samples, 0 C | | 2.36 | | at most 5 mV | extracted |
| Comparator delay | 5 mV at the threshold level, worse polarity, 0 C / 70 C | | 1.55 / 1.49 | | at most 2.5 ns | extracted |
| Comparator delay | 5 mV three 1 fC peaks under the baseline, worse polarity (slow at 0 C / 70 C) | 2.15 | 2.39 / 2.07 | 2.03 | at most 2.5 ns | extracted |
| Kickback | inn and inp, whole decision period, threshold level | 1.82 | 1.96 | 1.88 | at most 5 mV | extracted |
| Kickback | same, three 1 fC peaks under the baseline | 2.12 | 2.78 | 1.98 | at most 5 mV | extracted |
| Held share of a 1 fC peak | threshold level | 1.004 | 0.996 | 0.989 | at least 0.95 | extracted |
| Share of a 10 mV step closed in one track window | threshold level / 3 fC level | 0.815 / 0.740 | 0.732 / 0.570 | 0.868 / 0.835 | at least 0.55 | extracted |
| Decision memory | flip point after five hits less after five misses | 0.035 | 0.118 | 0.169 | at most 0.3 mV | extracted |
| Decisions of 1 mV decided wrong | threshold level, runs of five after runs of the opposite decision, of 29 | 0 | 0 | 2 | 0 (not met at fast, pending) | extracted |
| Track window | two cores, from the switches closing to the next rising edge, 0 C | 7.61 | 6.33 | 8.19 | at least 6 ns | extracted, comparator alone |
| Shaper baseline sigma | 40 samples, 0 C / 70 C | | 2.88 / 2.84 | | at most 4 mV | extracted as load |
| Baseline shift | after twenty 1 fC pulses 500 ns apart | 0.01 | 3.09 | 0.71 | at most 5 mV | extracted as load |
| 4 fC linearity | gain at 4 fC against 1 fC | 4.67 | 1.75 | 6.32 | at most 10 % | extracted as load |
| Pile-up | hits of a 1 fC pulse 500 ns after 4 fC | 7 | 5 | 6 | at least 1 | extracted |
| CSA phase margin | 150 fF detector | 98.8 | 89.2 | 121.3 | at least 45 deg | comparator extracted as load |
| Shaper phase margin | | 98.1 | 100.2 | 95.4 | at least 45 deg | comparator extracted as load |
| Detector current, sunk | largest DC current with one count per 1 fC pulse and an empty quiet window | 10 | 10 | 10 | at least 10 nA | extracted |
| Detector current, sourced | same, current into in | 2 | 2 | 2 | | extracted |

## Power by block

The channel bench feeds each block's supply pin from its own zero-volt source and averages each current over the 400 ns quiet window, with the 100 MHz clock running and the routed counter on the same supply (CI run at 4f87051, typical, 1.8 V, 27 C, comparator cells and SR latch extracted, CSA and shaper as schematics).

| Block | Power (uW) | Share |
|---|---|---|
| Bias ports (three currents of 250 nA with their source resistance) | 1.43 | 1.2 % |
| csa_amp (input branch, folded cascode and its references) | 41.55 | 34.4 % |
| csa_feedback (reset tail and reference) | 0.15 | 0.1 % |
| Shaper | 11.18 | 9.3 % |
| Comparator, clock cell and core | 49.60 | 41.1 % |
| SR latch | 0.003 | 0.0 % |
| Counter, routed, on kit cells | 16.84 | 13.9 % |
| Total | 120.75 | |

The comparator decides once a clock period, so its power over 100 MHz is its energy a decision, 496.0 fJ here. The second phase budgets 100 uW for one threshold with its trim, and the comparator's 25 uW line in that budget is not met (runs/comparator_redesign.md).

## Comparator energy

The comparator decides once a clock period. Its energy a decision is the charge that the clock cell and the core draw from vdd over twenty periods, times vdd, over twenty, with quiet misses at the threshold level, an SR latch as load and 0.5 fF on each line between the cells (bench energy of signoff/comparator.toml). A second core on the same clock cell, deciding the other way every period, adds the second figure. By node, the same deck runs again with every device of the one-core instances that has a terminal on vdd fed from the zero-volt source of its group, named by the net on its other terminal (bench energy_nodes, benches/energy_by_node.py). The wiring line is the sum over the extracted capacitors of capacitance times vdd times swing, and is spread over the groups above it. Both at typical, 1.8 V, 27 C.

| Group (what the supply charges) | Schematic | Extracted |
|---|---|---|
| Drains (precharge PMOS) | 88.6 | 109.1 |
| Common source (source follower) | 68.7 | 81.9 |
| Latch (inputs and cross-coupled pair) | 37.3 | 56.6 |
| Decision detect (undecided) | 16.5 | 24.1 |
| Switch drive (track and trackb) | 49.3 | 71.4 |
| Clock cell logic | 99.8 | 148.9 |
| Total, one core with its clock cell (fJ) | 360.2 | 491.9 |
| Of which wiring (fJ) | 0 | 143.1 |

| Figure | Schematic | Extracted | Limit |
|---|---|---|---|
| One core with its clock cell | 360.7 fJ | 492.9 fJ | at most 250 fJ (not met, pending) |
| A second core on the same clock cell | 287.4 fJ | 377.8 fJ | at most 170 fJ (not met, pending) |

The groups leave out the charge of the n-wells tied to vdd, so their total lies about 1 fJ under the energy bench's. The schematic figures come from `signoff sim` of the two benches with `--schematic` on the final circuits. The extracted energy a decision comes from the CI run at 4f87051, and the extracted groups from `signoff sim signoff/comparator.toml energy_nodes --corner typical` on netlists equal to those of that commit, because signoff runs no bench that holds no row. The design's attempts at the energy rows are in runs/comparator_redesign.md.

## Model

The model is a set of equations in `model/channel.py`. The CSA is a charge gain 1/Cf with a rise time and a return current I tanh(v/Vlin) that reaches the input through the cancel mirror's pole. The shaper is the CR-RC network, gain A and two time constants, closed around an OTA of finite unity-gain frequency. The comparator input tracks the shaper output through a time constant during the track window of each clock period and holds it while the preamplifier evaluates. A hit is a held output, plus correlated shaper noise from the .noise spectrum and a kT/C term, below the threshold less the comparator offset. The counter is hit_counter's re-armed edge detector. Every parameter comes from block simulations at the same corner: the CSA's step responses at 1 and 4 fC, the shaper's AC response, the .noise spectrum of the CSA and shaper, and the extracted comparator's held input after a step at the threshold level.

| Parameter | Conditions | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|---|
| Model conversion gain | peak of the CSA and shaper fits in series | 85.59 | 72.85 | 97.38 | 50 to 110 mV/fC | model |
| Error against the transistors | the gain bench on the whole channel | 3.34 | 2.80 | 3.53 | at most 10 % | model and extracted |
| S-curve 50 % point | threshold half a nominal 1 fC peak below the baseline, 10,000 events a charge | 3168 | 3165 | 3176 | | model |
| S-curve width | sigma of an erf fit | 95.1 | 94.2 | 98.0 | | model |
| ENC | the .noise spectrum of the CSA and shaper over the model's peak, 27 C / 0 C / 70 C | 94.3 | 92.4 | 96.0 | | model |
| Tracking time constant | extracted comparator, step at the threshold level | 2.54 | 3.59 | 1.95 | | extracted |

All from the model bench of the CI run at 4f87051. The S-curve's 50 % point lies 1.4 to 1.8 % above the 3121 e- of half a 1 fC charge, because the held input reaches 98.2 to 98.6 % of the shaper's peak. Before the fourth comparator it reached 85 % at slow, and the 50 % point sat 17 % high there. The width follows the ENC scaled by the same share. The model's ENC is taken at each corner's own temperature. At slow, 0 C and fast, 70 C it lies 5 % above the noise bench's 87.7 and 91.4 e-, which divide the same kind of .noise output by the transistors' own sampled peak. The model's peak sits about 3 % under the transistors' at every corner, which accounts for part of the difference.

![S-curve](s_curve.png)

![Shaper pulse](shaper_pulse.png)

![Noise spectrum](noise_spectrum.png)

## Yield

The specification promises that at 1.6 V and the slow corner, at 0 and 70 C, at least 39 of 40 mismatch samples count every 1 fC pulse with an untrimmed threshold. Each sample's comparator offset is simulated at the threshold level on the extracted comparator, and its shaper baseline on the schematic CSA and shaper with the comparator clocking as load. Gain, tracking and noise come from the nominal blocks at the same corner. The threshold is the nominal baseline less half the nominal 1 fC peak, the same for every sample. A sample counts correctly when every one of 10,000 modelled 1 fC events, at random clock phases with noise, gives exactly one count, and the Gaussian estimate of false hits per quiet clock is below 1e-6.

| Condition | Samples counting correctly | Smallest margin | Offset sigma | Baseline sigma | Limit | Source |
|---|---|---|---|---|---|---|
| 1.6 V, slow, 0 C | 40 of 40 | 24.77 sigma (sample 34) | 2.66 mV | 2.88 mV | at least 39 of 40 | model, extracted comparator, schematic CSA and shaper |
| 1.6 V, slow, 70 C | 40 of 40 | 21.74 sigma (sample 34) | 2.81 mV | 2.84 mV | at least 39 of 40 | same |

From the yield bench of the CI run at 4f87051. No event of the 800,000 modelled counted other than once. The margin of a sample is the smaller of its quiet margin (baseline to threshold, less the offset) and its hit margin (the lowest held sample at the worst clock phase, past the threshold), in units of the shaper's .noise sigma and the holds' kT/C together. The margins grew from 14.4 and 18.5 sigma because the holds now keep 98 % of the peak instead of 85 % at slow. The split comparator orders its devices differently in the netlist, so its mismatch samples are a new draw. On an earlier draw, sample 34 at 0 C, then the one with the smallest margin, was run again on the whole channel bench on transistors with its own mismatch and the nominal threshold: it counted four of four 1 fC pulses and none in the quiet window (runs/yield_replay.md). Sample 34 of this draw has not been replayed (`make replay SEED=34 TEMP=0 THRESHOLD_MV=1057.2` would do it).

![Offset histogram](offset_histogram.png)

![Yield margin](yield_margin.png)

The plots are generated by `doc/plot_datasheet.py` from the sign-off run's own outputs, and the layout pictures by `doc/plot_layout.py` from the GDS that `make layout` builds.
