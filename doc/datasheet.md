# jorphotonchannel datasheet

jorphotonchannel is one pixel channel of a photon-counting X-ray readout chip, in SKY130. Each photon's charge from the sensor is integrated by a charge-sensitive amplifier (CSA), shaped by a CR-RC shaper into a pulse of about 45 ns peaking time, compared with a global threshold by a clocked two-stage dynamic comparator at every rising edge of a 100 MHz clock, held for one period in an SR latch, and counted once by a 12-bit counter of re-armed rising edges. The channel is untrimmed: one global threshold serves every pixel.

```
 sensor --in--> csa --> shaper --> comparator --> sr_latch --hit--> hit_counter --> count[11:0]
 (150 fF)        ^ib_csa  ^ib_sh      ^vth  ^clk                      ^clk ^rst_n ^shutter
                 ^ib_fb   ^vref
```

| Block | Implementation | Area |
|---|---|---|
| CSA | NMOS input device (40/0.15 um, 20 uA), folded cascode, 4.2 fF MIM feedback, Krummenacher reset with a 12.5 nA tail and a 5 to 1 quiescent cancel | not drawn |
| Shaper | CR-RC of gain 1.5, 71 fF and 470 kOhm into a five-transistor OTA with a 6 uA tail and 46 fF across 720 kOhm | not drawn |
| Comparator | 20 kOhm and 50 fF input isolation, PMOS track switches onto 100 fF holds, dynamic NMOS preamplifier, cross-coupled latch | 798 um2 (22.22 by 35.92 um), drawn |
| SR latch | two NOR gates | 33.1 um2 (6.85 by 4.84 um), drawn |
| Counter | synthesisable SystemVerilog, re-armed after three low samples of hit, saturating at 4095 | routed in the stock OpenROAD flow |

| Comparator | SR latch |
|---|---|
| ![Comparator layout](comparator_layout.png) | ![SR latch layout](sr_latch_layout.png) |

## Pins

| Pin | Type | Direction | Allowed range | Notes |
|---|---|---|---|---|
| in | analog | input | 0 to 4 fC a pulse, collected electrons drawn out of the pin | detector of 150 fF; linear within 10 % up to 4 fC |
| clk | digital | input | 100 MHz, 0 to vdd | the comparator evaluates while clk is high; the counter samples hit at each rising edge |
| ib_csa | bias current | input | 250 nA into the pin | CSA input device (20 uA) and folded cascode |
| ib_fb | bias current | input | 250 nA into the pin | divided by 20 inside for the 12.5 nA reset tail |
| ib_sh | bias current | input | 250 nA into the pin | shaper OTA tail (6 uA) |
| vref | analog voltage | input | 0.9 V | shaper reference; the shaper output rests near it and falls by the pulse |
| vth | analog voltage | input | 0.84 to 0.90 V | threshold; a hit is a held shaper output below vth. Characterised at the baseline less half a 1 fC peak, 0.853 to 0.862 V |
| hit | digital | output | 0 to vdd | the held decision, one clock period a decision |
| rst_n | digital | input | 0 to vdd | synchronous, active low, in the clk domain |
| shutter | digital | input | 0 to vdd | counting is enabled while high |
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

Every figure comes from the sign-off run of the clean-clone CI run at d02343f on 2026-12-26 (`signoff run signoff/channel.toml` and `signoff run signoff/comparator.toml`, whole). The source column says what was simulated. "Extracted" means the comparator and SR latch as their extracted layouts with the CSA and shaper as schematics, because the CSA and shaper are not drawn yet. "Model" means the Python model of the channel, fed by block simulations of the same corner. The ENC is a .noise estimate, because ngspice has no periodic noise analysis.

| Parameter | Conditions | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|---|
| Counts of four 1 fC pulses | threshold at half the nominal peak | 4 | 4 | 4 | 4 | extracted, counter routed |
| Counts in a 400 ns quiet window | same | 0 | 0 | 0 | 0 | extracted, counter routed |
| Conversion gain | shaper output, read before rising clock edges | 85.9 | 73.9 | 96.8 | 50 to 110 mV/fC | extracted as load |
| ENC | 0 C / 70 C | 86.6 / 94.2 | 86.2 / 95.2 | 88.3 / 91.9 | at most 150 e- (stretch 100) | extracted as load, .noise estimate |
| Power | 1.8 V, 27 C, 100 MHz, counter running | 115.47 | | | at most 140 uW (second phase budget 100) | extracted, counter routed |
| Comparator offset sigma | threshold level, 40 samples, 0 C / 70 C | | 2.41 / 2.63 | | at most 5 mV (stretch 3) | extracted |
| Comparator delay | 5 mV at the threshold level, worse polarity, 0 C / 70 C | | 1.85 / 1.67 | | at most 2.5 ns | extracted |
| Kickback | inn and inp, whole decision period | 1.37 | 1.59 | 1.28 | at most 5 mV | extracted |
| Shaper baseline sigma | 40 samples, 0 C / 70 C | | 2.88 / 2.84 | | at most 4 mV | extracted as load |
| Baseline shift | after twenty 1 fC pulses 500 ns apart | 0.74 | 2.74 | 1.11 | at most 5 mV | extracted as load |
| 4 fC linearity | gain at 4 fC against 1 fC | 3.21 | 0.38 | 8.70 | at most 10 % | extracted as load |
| Pile-up | hits of a 1 fC pulse 500 ns after 4 fC | 8 | 5 | 8 | at least 1 | extracted |
| CSA phase margin | 150 fF detector | 100.6 | 90.5 | 123.5 | at least 45 deg | comparator extracted as load |
| Shaper phase margin | | 93.1 | 94.6 | 90.6 |
| Detector current, sunk | largest DC current with one count per 1 fC pulse and an empty quiet window | 10 | 10 | 10 | at least 10 nA | extracted |
| Detector current, sourced | same, current into in | 2 | 2 | 2 | | extracted |
| Decisions of 1 mV decided wrong | threshold level, runs of five after runs of the opposite decision, of 29 | 2 | 5 | 2 | 0 (not met, pending) | extracted |
| Comparator delay at the 3 fC level | 5 mV, inputs three 1 fC peaks under the baseline, 70 C at slow | no decision | 4.19 (0 C: no decision) | no decision | at most 2.5 ns (not met, pending) | extracted | at least 45 deg | comparator extracted as load |

## Power by block

The channel bench feeds each block's supply pin from its own zero-volt source and averages each current over the 400 ns quiet window, with the 100 MHz clock running and the routed counter on the same supply (CI run at d02343f, typical, 1.8 V, 27 C, comparator and SR latch extracted, CSA and shaper as schematics). The clean-clone CI run at ef1f099 read the same power of every block to the last printed digit.

| Block | Power (uW) | Share |
|---|---|---|
| Bias ports (three currents of 250 nA with their source resistance) | 1.43 | 1.2 % |
| csa_amp (input branch, folded cascode and its references) | 41.55 | 36.0 % |
| csa_feedback (reset tail and reference) | 0.15 | 0.1 % |
| Shaper | 10.92 | 9.5 % |
| Comparator with its clock buffer | 44.58 | 38.6 % |
| SR latch | 0.002 | 0.0 % |
| Counter, routed, on kit cells | 16.84 | 14.6 % |
| Total | 115.47 | |

The comparator decides once a clock period, so it spends 445.8 fJ a decision (its power over 100 MHz). The bias references, that is the three ports and the reference branches inside the CSA, draw 2.45 uW together, against 18.65 uW before they were cut (scratch operating points of the schematic at typical, not part of the CI run). The second phase budgets 100 uW for one threshold with its trim, and the comparator's 25 uW line in that budget is not met yet (runs/comparator_redesign.md).

## Model

The model is a set of equations in `model/channel.py`. The CSA is a charge gain 1/Cf with a rise time and a return current I tanh(v/Vlin) that reaches the input through the cancel mirror's pole. The shaper is the CR-RC network, gain A and two time constants, closed around an OTA of finite unity-gain frequency. The comparator input tracks the shaper output through a time constant during the track window of each clock period and holds it while the preamplifier evaluates. A hit is a held output, plus correlated shaper noise from the .noise spectrum and a kT/C term, below the threshold less the comparator offset. The counter is hit_counter's re-armed edge detector. Every parameter comes from block simulations at the same corner: the CSA's step responses at 1 and 4 fC, the shaper's AC response, the .noise spectrum of the CSA and shaper, and the extracted comparator's held input after a step at the threshold level.

| Parameter | Conditions | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|---|
| Model conversion gain | peak of the CSA and shaper fits in series | 83.16 | 71.29 | 93.13 | 50 to 110 mV/fC | model |
| Error against the transistors | the gain bench on the whole channel | 3.24 | 3.51 | 3.77 | at most 10 % | model and extracted |
| S-curve 50 % point | threshold half a nominal 1 fC peak below the baseline, 10,000 events a charge | 3326 | 3660 | 3269 | | model |
| S-curve width | sigma of an erf fit | 99.3 | 107.0 | 100.0 | | model |
| ENC | the .noise spectrum of the CSA and shaper over the model's peak, 27 C / 0 C / 70 C | 94.7 | 92.2 | 97.0 | | model |
| Tracking time constant | extracted comparator, step at the threshold level | 5.18 | 11.71 | 3.42 | | extracted |

The S-curve's 50 % point lies above the 3121 e- of half a 1 fC charge because the held input reaches only part of the shaper's peak: 94 % at typical, 85 % at slow and 95 % at fast. The width follows the ENC scaled by the same share. The model's ENC is taken at each corner's own temperature. At slow, 0 C and fast, 70 C it lies 7 % and 6 % above the noise bench's 86.2 and 91.9 e-, which divide the same kind of .noise output by the transistors' own sampled peak. The model's peak sits 3 to 4 % under the transistors' at every corner, which accounts for part of the difference.

![S-curve](s_curve.png)

![Shaper pulse](shaper_pulse.png)

![Noise spectrum](noise_spectrum.png)

## Yield

The specification promises that at 1.6 V and the slow corner, at 0 and 70 C, at least 39 of 40 mismatch samples count every 1 fC pulse with an untrimmed threshold. Each sample's comparator offset is simulated at the threshold level on the extracted comparator, and its shaper baseline on the schematic CSA and shaper with the comparator clocking as load. Gain, tracking and noise come from the nominal blocks at the same corner. The threshold is the nominal baseline less half the nominal 1 fC peak, the same for every sample. A sample counts correctly when every one of 10,000 modelled 1 fC events, at random clock phases with noise, gives exactly one count, and the Gaussian estimate of false hits per quiet clock is below 1e-6.

| Condition | Samples counting correctly | Smallest margin | Offset sigma | Baseline sigma | Limit | Source |
|---|---|---|---|---|---|---|
| 1.6 V, slow, 0 C | 40 of 40 | 14.42 sigma (sample 24) | 2.41 mV | 2.88 mV | at least 39 of 40 | model, extracted comparator, schematic CSA and shaper |
| 1.6 V, slow, 70 C | 40 of 40 | 18.48 sigma (sample 24) | 2.63 mV | 2.84 mV | at least 39 of 40 | same |

No event of the 800,000 modelled counted other than once. The margin of a sample is the smaller of its quiet margin (baseline to threshold, less the offset) and its hit margin (the lowest held sample at the worst clock phase, past the threshold), in units of the shaper's .noise sigma and the holds' kT/C together. The cut of the bias references added devices to the CSA ahead of the comparator in the netlist, so every mismatch sample is a new draw: the comparator is unchanged, but its offset sigma moved from 1.92 to 2.41 mV at 0 C. On the earlier draw, sample 34 at 0 C, then the one with the smallest margin, was run again on the whole channel bench on transistors with its own mismatch and the nominal threshold: it counted four of four 1 fC pulses and none in the quiet window (runs/yield_replay.md). Sample 24 of the new draw has not been replayed (`make replay SEED=24 TEMP=0 THRESHOLD_MV=860.74` would do it).

![Offset histogram](offset_histogram.png)

![Yield margin](yield_margin.png)

The plots are generated by `doc/plot_datasheet.py` from the sign-off run's own outputs, and the layout pictures by `doc/plot_layout.py` from the GDS that `make layout` builds.
