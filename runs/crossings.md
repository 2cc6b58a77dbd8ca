# Crossing runs

Each bench was run once, nominal, at the crossings that the specification's ranges allow, outside CI. The crossing corners are in runs/crossings.toml, which includes signoff/channel.toml and adds three corners of its own:

| Corner | Process | vdd | temp | Resistors and capacitors |
|---|---|---|---|---|
| slow_low | ss | 1.6 V | 0 C | low |
| fast_high_low_supply | ff | 1.6 V | 70 C | high |
| fast_high | ff | 1.95 V | 70 C | high |

`make crossings` runs every bench (gain, noise, stability, recovery, offset, delay, baseline, resolution, leakage, channel) at each of them with `signoff sim runs/crossings.toml BENCHES --corner C --samples 0 -j 2 --out build/crossings/C`, and the logs stay in build/crossings/. The comparator and SR latch are simulated as their extracted layouts, the CSA and shaper as schematics, as in signoff/channel.toml. The noise and delay benches run at 0 and 70 C at every corner, because their rows state both temperatures.

## Final run

On main at 4f87051 (the fourth comparator, split into comparator_clock and comparator_core, both extracted, with its pair of 5/1.07 um devices and holds of about 56 fF; vref 1.1 V; shaper compensation of about 130 fF; CSA feedback capacitor of 1.36 um square), 2026-12-26, with the tracking and three_fc benches added to the list. Every row of the specification is met at the three crossings except the power row at fast_high (141.8 against 140 uW), which the specification states at 1.8 V and 27 C only, so it is not a miss of the specification. Of the project rows, the resolution row misses at both fast crossings and the rows at the 3 fC level miss at slow_low, as listed under "Misses left" below. The closest rows of the specification are the gain at slow_low (105.5 against 110 mV/fC), the ENC stretch row (96.1 against 100 e- at slow_low, 70 C) and the baseline shift at fast_high_low_supply (4.46 against 5 mV).

| Figure | slow_low | fast_high_low_supply | fast_high |
|---|---|---|---|
| Conversion gain (mV/fC) | 105.5 | 70.8 | 71.2 |
| ENC at 0 C / 70 C, .noise estimate (e-) | 86.6 / 96.1 | 88.8 / 95.1 | 89.8 / 96.0 |
| CSA / shaper phase margin (deg) | 110.4 / 95.0 | 99.7 / 100.4 | 97.5 / 100.3 |
| Baseline shift after twenty 1 fC pulses (mV) | 0.75 | 4.46 | 3.74 |
| 4 fC gain against 1 fC gain (%) | 7.74 | 0.26 | 0.43 |
| Hits of a 1 fC pulse 500 ns after 4 fC | 6 | 4 | 2 |
| Comparator offset, nominal, at the threshold level (mV) | -0.21 | -0.37 | -0.29 |
| Kick over the decision period (mV) | 3.67 | 1.53 | 1.22 |
| Comparator delay at 5 mV, 0 C / 70 C (ns) | 1.65 / 1.58 | 1.07 / 1.05 | 0.85 / 0.87 |
| Wrong decisions at 5 mV | 0 | 0 | 0 |
| Held share of a 1 fC peak | 0.988 | 1.000 | 1.002 |
| Step share, threshold level / 3 fC level | 0.832 / 0.244 | 0.753 / 0.738 | 0.758 / 0.745 |
| Decision memory (mV) | 0.106 | 0.066 | 0.175 |
| Decisions of 1 mV decided wrong, of 29 | 0 | 3 | 2 |
| Delay at 5 mV at the 3 fC level, 0 C / 70 C (ns) | one wrong / 3.32 | 1.56 / 1.40 | 1.36 / 1.22 |
| Kick at the 3 fC level, 0 C / 70 C (mV) | 4.57 / 3.55 | 1.57 / 1.34 | 2.07 / 1.34 |
| Detector current sunk (nA) | 10 | 10 | 10 |
| Pulse counts, quiet counts, count steps wrong | 4, 0, 0 | 4, 0, 0 | 4, 0, 0 |
| Channel power, of which the comparator (uW) | 97.5, 38.9 | 103.3, 42.0 | 141.8, 60.6 |

## Misses left

- Resolution at fast_high and fast_high_low_supply: 2 and 3 of 29 decisions wrong, as at the fast corner (2), where the row is pending. Each is the first miss after a run of hits. The isolation resistors and holds are at their largest at these crossings, a window closes only about 0.75 of a step at the threshold level, and the drawn comparator leans 0.3 to 0.5 mV toward hits (runs/comparator_redesign.md, "Resolution at fast").
- The 3 fC level at slow_low: one of the two 5 mV decisions at 0 C goes wrong, 3.32 ns at 70 C against 2.5 ns, and a step share of 0.244 against 0.55. The high gain there puts the level at 0.776 V at 0 C, where the PMOS track switch and the pair at ss, 0 C are both near threshold. A CMOS track switch, which the plan allows, is the fix to try at the second threshold's step; it would change the kick balance and the drawn core.
- An earlier run of this list on eb22188, with the pair of 3 um devices and 62 fF holds, read 2 and 2 wrong decisions at the fast crossings and 3.58 ns, a step share of 0.347 and a kick of 5.00 mV at the 3 fC level at slow_low. The CSA feedback capacitor had grown from 1.3 to 1.36 um square before it, because a run before that read a gain of 111.7 mV/fC at slow_low (design notes, "Gain over its line at the low-capacitor crossing").

## Run before the comparator redesign

On main at 1ae1dc9 (bias references at 250 nA a port, 6 uA shaper tail, the channel's supply split by block), 2026-12-26. Every row of the specification and every project row met at the three corners is met at the crossings too. The resolution row misses here as it does at the corners, and the power_budget row is judged at these corners as well, although both power rows are stated at 1.8 V and 27 C only, so the 135.1 uW at fast_high is a miss of neither. The closest rows are still the gain (103.5 mV/fC against 110) and the 4 fC linearity (9.21 % against 10 %) at slow_low.

| Figure | slow_low | fast_high_low_supply | fast_high |
|---|---|---|---|
| Conversion gain (mV/fC) | 103.5 | 69.1 | 69.3 |
| ENC at 0 C / 70 C, .noise estimate (e-) | 86.3 / 95.9 | 87.8 / 92.9 | 89.4 / 94.1 |
| CSA / shaper phase margin (deg) | 112.7 / 89.8 | 101.3 / 95.1 | 99.0 / 95.0 |
| Baseline shift after twenty 1 fC pulses (mV) | 1.10 | 4.44 | 3.63 |
| 4 fC gain against 1 fC gain (%) | 9.21 | 1.17 | 1.85 |
| Hits of a 1 fC pulse 500 ns after 4 fC | 7 | 7 | 7 |
| Comparator offset, nominal, at the threshold level (mV) | 2.29 | 1.20 | 1.17 |
| Kick over the decision period (mV) | 2.49 | 0.95 | 0.86 |
| Comparator delay at 5 mV, 0 C / 70 C, worse polarity (ns) | 2.10 / 1.83 | 1.23 / 1.13 | 1.02 / 0.95 |
| Wrong decisions at 5 mV | 0 | 0 | 0 |
| Decisions of 1 mV decided wrong, of 29 (row at most 0, pending) | 3 | 2 | 2 |
| Detector current sunk / sourced (nA) | 10 / 2 | 10 / 2 | 10 / 2 |
| Shaper baseline, nominal (mV) | 896.6 | 898.4 | 902.5 |
| Pulse counts, quiet counts, count steps wrong | 4, 0, 0 | 4, 0, 0 | 4, 0, 0 |
| Channel power, of which the comparator (uW) | 93.1, 34.7 | 97.7, 36.6 | 135.1, 54.2 |

## Run before the bias cut

On main at e9d028a (the CSA and shaper of the stretch ENC: 4.2 fF Cf, 12.5 nA reset tail, shaper gain of 1.5), 2026-12-25. Every row is met. The power row is judged at these corners too, although the specification states power at 1.8 V and 27 C only, so the 157.5 uW at fast_high is not a miss of the specification. The closest rows are the gain (108.3 mV/fC against 110) and the 4 fC linearity (9.15 % against 10 %) at slow_low, where the low capacitor corner shrinks Cf and so raises both the gain and the swing of a 4 fC step.

| Figure | slow_low | fast_high_low_supply | fast_high |
|---|---|---|---|
| Conversion gain (mV/fC) | 108.3 | 72.2 | 72.4 |
| ENC at 0 C / 70 C, .noise estimate (e-) | 85.8 / 96.5 | 87.7 / 92.5 | 88.4 / 93.5 |
| CSA / shaper phase margin (deg) | 114.0 / 90.1 | 101.4 / 94.5 | 99.1 / 94.3 |
| Baseline shift after twenty 1 fC pulses (mV) | 1.03 | 4.41 | 3.72 |
| 4 fC gain against 1 fC gain (%) | 9.15 | 1.02 | 0.59 |
| Hits of a 1 fC pulse 500 ns after 4 fC | 6 | 4 | 6 |
| Comparator offset, nominal, at the threshold level (mV) | 2.29 | 1.20 | 1.17 |
| Kick over the decision period (mV) | 2.49 | 0.95 | 0.86 |
| Comparator delay at 5 mV, 0 C / 70 C (ns) | 2.13 / 1.84 | 1.24 / 1.14 | 1.02 / 0.96 |
| Wrong decisions | 0 | 0 | 0 |
| Shaper baseline, nominal (mV) | 896.4 | 898.2 | 902.3 |
| Pulse counts, quiet counts, count steps wrong | 4, 0, 0 | 4, 0, 0 | 4, 0, 0 |
| Channel power (uW) | 108.7 | 114.0 | 157.5 |

The run before it, at 2036b03 with the earlier front end (10 fF Cf, 22 nA tail, shaper gain of 3.3), also met every row. Its figures at slow_low, fast_high_low_supply and fast_high were a gain of 81.4, 57.3 and 57.1 mV/fC, an ENC of 135, 140 and 142 e- at 70 C, a baseline shift of 0.37, 4.56 and 3.88 mV and a comparator delay of 2.01, 1.21 and 0.99 ns at 0 C.

## Misses found and mended

- First run, with the comparator still a schematic (isolated inputs, 50 fF holds) and a 20 nA reset tail: at fast_high_low_supply the baseline shift read 5.39 mV against the project's 5 mV row, and 4.69 mV at fast_high. The reset tail is now 22 nA (design notes, "Baseline shift at fast transistors with high capacitors").
- Second run, with the drawn comparator extracted and 50 fF holds: at slow_low the comparator delay read 2.73 ns at 0 C against the specification's 2.5 ns. The hold capacitors are now about 100 fF (design notes, "Comparator slow at the low-capacitor crossing").

Neither case can be kept as a row of signoff/channel.toml, because a row's `at` sets parameters and temperatures but not the resistor and capacitor corners, and signoff refused `--at res=low,cap=low` on the delay bench. Both stay covered by this run.

## Earlier runs

Before the passive corners could be crossed, the short benches were run at the fast corner with vdd at 1.6 V (ff, 70 C, resistors and capacitors low), on the schematic of an earlier comparator, with `signoff sim signoff/channel.toml BENCH --corner fast --at vdd=1.6`.

| Bench | Figure | Row |
|---|---|---|
| gain | gain_mv_fc = 84.4 | met |
| stability | csa 103.1 deg, shaper 98.6 deg | met |
| recovery | baseline shift 0.45 mV, 4 fC error 0.41 %, pile-up hits 6 | met |
| offset | kick_mv = 2.51 (1 ns after the rising edge only) | met |
| delay | delay_ns 0.86 to 0.96 at 0 and 70 C, no wrong decision | met |
