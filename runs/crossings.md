# Crossing runs

Each bench was run once, nominal, at the crossings that the specification's ranges allow, outside CI. The crossing corners are in runs/crossings.toml, which includes signoff/channel.toml and adds three corners of its own:

| Corner | Process | vdd | temp | Resistors and capacitors |
|---|---|---|---|---|
| slow_low | ss | 1.6 V | 0 C | low |
| fast_high_low_supply | ff | 1.6 V | 70 C | high |
| fast_high | ff | 1.95 V | 70 C | high |

`make crossings` runs every bench (gain, noise, stability, recovery, offset, delay, baseline, channel) at each of them with `signoff sim runs/crossings.toml BENCHES --corner C --samples 0 -j 2 --out build/crossings/C`, and the logs stay in build/crossings/. The comparator and SR latch are simulated as their extracted layouts, the CSA and shaper as schematics, as in signoff/channel.toml. The noise and delay benches run at 0 and 70 C at every corner, because their rows state both temperatures.

## Final run

On main at 2036b03 (the hold capacitors of 100 fF and the clkbuf_1 clock tree), 2026-12-25. Every row is met. The power row is judged at these corners too, although the specification states power at 1.8 V and 27 C only, so the 158.9 uW at fast_high is not a miss of the specification.

| Figure | slow_low | fast_high_low_supply | fast_high |
|---|---|---|---|
| Conversion gain (mV/fC) | 81.4 | 57.3 | 57.1 |
| ENC at 0 C / 70 C, .noise estimate (e-) | 116 / 135 | 126 / 140 | 129 / 142 |
| CSA / shaper phase margin (deg) | 98.4 / 100.6 | 82.3 / 104.4 | 80.7 / 104.0 |
| Baseline shift after twenty 1 fC pulses (mV) | 0.37 | 4.56 | 3.88 |
| 4 fC gain against 1 fC gain (%) | 2.34 | 4.30 | 3.95 |
| Hits of a 1 fC pulse 500 ns after 4 fC | 7 | 9 | 10 |
| Comparator offset, nominal, at the threshold level (mV) | 1.28 | 1.19 | 1.16 |
| Kick over the decision period (mV) | 2.47 | 0.96 | 0.86 |
| Comparator delay at 5 mV, 0 C / 70 C (ns) | 2.01 / 1.78 | 1.21 / 1.12 | 0.99 / 0.94 |
| Wrong decisions | 0 | 0 | 0 |
| Shaper baseline, nominal (mV) | 896.4 | 898.1 | 902.3 |
| Pulse counts, quiet counts, count steps wrong | 4, 0, 0 | 4, 0, 0 | 4, 0, 0 |
| Channel power (uW) | 111.0 | 115.5 | 158.9 |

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
