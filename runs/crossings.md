# Crossing runs

Each bench was run once, nominal, at the crossings that the specification's ranges allow, outside CI. The crossing corners are in runs/crossings.toml, which includes signoff/channel.toml and adds three corners of its own:

| Corner | Process | vdd | temp | Resistors and capacitors |
|---|---|---|---|---|
| slow_low | ss | 1.6 V | 0 C | low |
| fast_high_low_supply | ff | 1.6 V | 70 C | high |
| fast_high | ff | 1.95 V | 70 C | high |

`make crossings` runs every bench (gain, noise, stability, recovery, offset, delay, baseline, resolution, leakage, channel) at each of them with `signoff sim runs/crossings.toml BENCHES --corner C --samples 0 -j 2 --out build/crossings/C`, and the logs stay in build/crossings/. The comparator and SR latch are simulated as their extracted layouts, the CSA and shaper as schematics, as in signoff/channel.toml. The noise and delay benches run at 0 and 70 C at every corner, because their rows state both temperatures.

## Final run

On main at eb22188 (the fourth comparator, split into comparator_clock and comparator_core, both extracted; vref 1.1 V; shaper compensation of about 130 fF; CSA feedback capacitor of 1.36 um square), 2026-12-26, with the tracking and three_fc benches added to the list. Every row of the specification is met at the three crossings. Of the project rows, the resolution row misses at both fast crossings and the rows at the 3 fC level miss at slow_low, as listed under "Misses left" below. The power rows are judged at these corners too, although both are stated at 1.8 V and 27 C only. The closest rows of the specification are the gain at slow_low (105.7 against 110 mV/fC), the ENC stretch row (96.1 against 100 e- at slow_low, 70 C), the baseline shift at fast_high_low_supply (4.47 against 5 mV) and the kick at the 3 fC level at slow_low (5.00 against 5 mV).

| Figure | slow_low | fast_high_low_supply | fast_high |
|---|---|---|---|
| Conversion gain (mV/fC) | 105.7 | 70.8 | 71.2 |
| ENC at 0 C / 70 C, .noise estimate (e-) | 86.6 / 96.1 | 88.8 / 95.0 | 89.8 / 96.0 |
| CSA / shaper phase margin (deg) | 110.5 / 94.7 | 99.7 / 100.3 | 97.5 / 100.1 |
| Baseline shift after twenty 1 fC pulses (mV) | 0.73 | 4.47 | 3.78 |
| 4 fC gain against 1 fC gain (%) | 7.79 | 0.16 | 0.83 |
| Hits of a 1 fC pulse 500 ns after 4 fC | 6 | 5 | 3 |
| Comparator offset, nominal, at the threshold level (mV) | -0.12 | -0.30 | -0.24 |
| Kick over the decision period (mV) | 3.92 | 1.40 | 1.14 |
| Comparator delay at 5 mV, 0 C / 70 C (ns) | 1.44 / 1.37 | 0.95 / 0.93 | 0.74 / 0.76 |
| Wrong decisions at 5 mV | 0 | 0 | 0 |
| Held share of a 1 fC peak | 0.990 | 0.999 | 1.002 |
| Step share, threshold level / 3 fC level | 0.848 / 0.347 | 0.759 / 0.746 | 0.763 / 0.752 |
| Decision memory (mV) | 0.139 | 0.079 | 0.215 |
| Decisions of 1 mV decided wrong, of 29 | 0 | 2 | 2 |
| Delay at 5 mV at the 3 fC level, 0 C / 70 C (ns) | 3.58 / 2.45 | 1.26 / 1.16 | 1.06 / 0.99 |
| Kick at the 3 fC level, 0 C / 70 C (mV) | 5.00 / 3.91 | 1.65 / 1.33 | 2.34 / 1.60 |
| Detector current sunk (nA) | 10 | 10 | 10 |
| Pulse counts, quiet counts, count steps wrong | 4, 0, 0 | 4, 0, 0 | 4, 0, 0 |
| Channel power, of which the comparator (uW) | 93.5, 34.9 | 99.5, 38.1 | 137.4, 56.2 |

## Misses left

- Resolution at fast_high and fast_high_low_supply: 2 of 29 decisions wrong at each, as the landed comparator also read there. At these crossings the isolation resistors and holds are at their largest, and a window closes only 0.76 of a step at the threshold level, so the first decision after a 2 mV step from hits to misses sees a held difference of about -0.53 mV by that share, while the tracking bench at fast_high puts the flip point after a run of hits at -0.61 mV. The comparator's systematic offset of about -0.4 to -0.6 mV there (-0.25 mV on the schematic at fast) takes the rest of the margin. Not a row of signoff/channel.toml, for the reason below.
- The 3 fC level at slow_low: a delay of 3.58 ns at 0 C against 2.5 ns, a step share of 0.347 against 0.55 and a kick of 5.00 mV against 5 mV. The high gain there puts the level at 0.775 V at 0 C, where the PMOS track switch and the pair at ss, 0 C are both near threshold. A CMOS track switch, which the plan allows, is the fix to try at the second threshold's step; it would change the kick balance and the drawn core.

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
