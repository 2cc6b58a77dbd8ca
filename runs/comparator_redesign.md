# Comparator redesign attempts

The second threshold needs a comparator that decides from the quiet baseline down to three 1 fC peaks under it, about 0.67 V at slow and 0.59 V at fast, and resolves 1 mV there whatever it decided before. The power budget of the second phase also asks for at most 250 fJ a decision for one core with its clock, and 170 fJ for a second core on the same clock. The landed comparator meets every row of the specification but none of these. We made three attempts at a redesign, split into a clock cell and a core as the plan asks, and none was good enough to replace the comparator then landed. The sources of the third attempt, which was drawn, are kept in runs/comparator_attempts/. Its decks include the cells from circuits/ and its scripts write into build/layout/, so to run them again its three .spice cells go into circuits/ and its two .tcl scripts into layout/, in place of the fourth attempt's cells of the same names. The fourth attempt, built around the tracking of the holds, is the one taken, and it is now comparator_clock and comparator_core in circuits/ and layout/.

## The comparator before the redesign

Figures from `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0` on main, with the comparator and SR latch extracted and the CSA and shaper as schematics:

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Energy a decision, comparator with its clock buffer, quiet window | 445.7 fJ | | | channel |
| Offset of the nominal circuit at the threshold level, shaper on inn | +1.20 mV | +2.27 mV | | offset |
| Wrong decisions of 1 mV in runs of five after runs of the opposite decision, of 29 | 2 | 5 | 2 | resolution |
| Delay at 5 mV at the 3 fC level | no decision | no decision | no decision | three_fc |

The nominal circuit has no mismatch, so its offset comes from the two inputs' sources. Each evaluation pulls both held inputs down by the pair's gate charge, and the charge is restored through the isolation resistors from the threshold network on one side and the shaper output on the other, which recover differently. The held difference then differs from the difference at the pins by about 1 to 2 mV at the moment the switches open, in the direction of a miss, and the shaper output itself moves by about 0.5 mV with the pattern of decisions. Near the threshold this decides more than the comparator's mismatch does, and it explains why a 1 mV difference is decided wrong. At the 3 fC level the PMOS track switches barely conduct, and no decision is made within the period.

We also ran the held-out case of the review again, noise-free, in a scratch deck of the front end and the comparator at slow with the threshold at half the nominal 1 fC peak: eight pulses of 0.56, 0.59, 0.62 and 0.65 fC, 600 ns apart and 1.25 ns further into the clock period each time. With the comparator as its schematic and as its extracted layout, each of the 213 decisions around the eight pulses of every run followed the sign of the held difference 0.3 ns after the rising edge. The held input lagged the shaper output by about 20 ns and crossed the threshold by at most about 1 mV at 0.56 fC and 3.5 mV at 0.62 fC. The falling count of the held-out run was not reproduced: the schematic counted eight of eight pulses at every charge, and the extracted comparator none of eight at 0.56 fC and eight of eight at 0.62 fC. The comparator itself decided right in these runs, so the erratic counts come from what reaches the holds, as described above.

## Screening

Each candidate core was run in a scratch deck of the comparator alone, clock cell and core as schematics, inputs behind 10 kOhm and 100 fF at a fixed level, with a sequence of 1, 5 and 20 mV differences of both signs. Energy is the supply charge over twenty periods times vdd, over twenty, with an SR latch as load. What we learned:

- Lifting the common source to vdd between decisions couples the full source swing into the held inputs through the pair's overlap capacitance. At the 3 fC level that left the pair off, and no decision was made at slow, 0.67 V. A floating common source decided in 4.65 ns there, with 50 fF holds.
- The Miller charge of the falling drains pulled the holds down by tens of mV and slowed the pair at the 3 fC level. NMOS cascodes with their gates on vdd took 3.2 to 3.6 ns down to 2.4 ns.
- A cascode gated by evaluate charge-shares the pair's discharged drains into the precharged outputs. At fast both drains fell from 1.95 to 0.12 V in 0.1 ns, the latch fired on the common mode, and decisions followed the previous ones, a hysteresis of more than 5 mV.
- A CMOS track switch of 2 um devices reads 41 kOhm at worst, at 0.85 V at slow, where both devices are weak. Larger holds slow the tracking there, and smaller holds give more pull-down at evaluation.
- A latch input pair of 2/0.15 um fires earlier in the drains' fall than 1.5/0.3 um, at the floor of 0.3 um2 for latch offset.

## Attempt 1: CMOS switches and a floating common source

3 um CMOS track switches with half-size dummies, 100 fF holds, no source reset, a pair of two 8/0.4 um devices a side and 2/0.2 um latch inputs (scratch deck, schematic):

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| Delay at 5 mV at the 3 fC level | 3.60 ns (0.67 V) | 3.96 ns (0.62 V) | 2.78 ns (0.59 V) |
| Energy at 0.86 V | | 366 fJ | |

The landed comparator's schematic read 302 fJ in the same deck at typical. Every delay at the 3 fC level is over 2.5 ns.

## Attempt 2: cascodes gated by evaluate

Attempt 1 with 2 um NMOS cascodes between the pair and the latch, gated by evaluate, and 3/0.15 um latch inputs (scratch deck, schematic): 0.81 ns at slow, 0.67 V, but 15 wrong decisions of 21 at fast, 0.86 V, including every 5 mV decision after a run of the other sign, for the reason given under Screening. Energy at typical was 217 fJ, because the drains did not discharge through the pair.

## Attempt 3: static cascodes, drawn

Cascodes with their gates on vdd, a pair of two 6/0.3 um devices a side, 2/0.15 um latch inputs, 2 um CMOS switches with 1 um dummies and 60 fF holds. In the scratch deck (schematic) it decided in 2.19, 2.07 and 1.44 ns at the 3 fC level at slow, typical and fast and drew 318 fJ at typical. Both cells were drawn in Magic (runs/comparator_attempts/): the clock cell is 66.4 um2 with 10.5 fF of switching wiring, and the core 745.8 um2 with a common-centroid pair and symmetric wiring. Both passed DRC and LVS. Extracted, in a scratch configuration that put them in place of the landed comparator:

| Figure | Typical | Slow | Bench |
|---|---|---|---|
| Energy of one core with the clock cell | 466.3 fJ | | comparator_energy (runs/comparator_attempts/) |
| Energy added by a second core on the same clock | 394.9 fJ | | comparator_energy |
| Gap from the track switches opening to evaluate, two cores as load | | -366 ps | clock_phases (runs/comparator_attempts/) |
| Offset of the nominal circuit at the threshold level | | +1.88 mV | offset |
| Kickback | | 3.60 mV | offset |
| Wrong decisions of 1 mV, of 29 | 15 | | resolution |

With the same core as a schematic, the three_fc bench read 2.37 and 1.22 ns at slow, 0 and 70 C, 1.49 ns at fast, 70 C, 3.13 ns at typical transistors at 0 C, and no decision at fast transistors at 0 C.

So the third attempt reaches the 3 fC level at the corners, but it draws more energy than the landed comparator, its clock opens the PMOS switches after the tails turn on when it drives two cores, and with only 60 fF on each hold and no source reset its gate charge returns through the inputs while the switches are closed, which decides 1 mV worse than the landed comparator does.

## What the next attempt needs

Every clock period disturbs each hold by a few fC: the switch's channel charge as it opens, and the pair's gate charge wherever it is not returned before the switches close. During the next track window that charge is exchanged with the pin through the isolation resistor, and whatever has not settled by the rising edge depends on the source behind the pin, the threshold network on one side and the shaper output on the other. A disturbance of 10 to 100 mV on a hold, left 1 to 5 % unsettled, and differing by a fraction between the two sources, is the 1 to 2 mV seen above. With 20 kOhm of isolation and about 100 fF behind it, the window of about 4.5 ns settles to only a few percent. So:

- An input stage whose gate charge is returned to the holds before the switches close, without a full-swing common source, so that the held difference equals the difference at the pins.
- A smaller per-period disturbance of the holds, or an input network that settles to well under 1 % in one window, or one whose residual does not depend on the source.
- Less energy in the preamplifier's drains, which discharge fully at every decision, and in the switch drive, which doubles with CMOS switches. Both attempts with a full-swing latch input stayed near the landed comparator's energy.
- A clock cell whose evaluate phase waits for trackb with two cores as load.

The rows resolution, delay_3fc, kick_3fc and offset_3fc in signoff/channel.toml held the comparator to these targets, and stood on the pending list until the fourth attempt.

## Attempt 4: holds that follow their pins (taken)

The design review after attempt 3 found one cause under every unmet row: the holds followed their pins too slowly. A track window of about 4.4 ns closed only about 32 % of a step at slow, 0.86 V. The fourth attempt is built around that share, with vref raised from 0.9 to 1.1 V so that the PMOS switch keeps its gate drive down to the 3 fC level.

- comparator_clock: idle falls on the rising clock edge and rises when every core's undecided has fallen, or when clk falls if one has not, so the evaluation ends on the decision. restore follows idle through one inverter and turns off the precharge. phase_2 follows restore through an inverter whose pull-up is three stacked PMOS of 0.3 um length, so it rises about 0.5 ns late. evaluate is NOR(idle, phase_2) and trackb is NAND(idle, phase_2), so the tails turn on only after the switches have opened, and the switches close only after the drains and the common source have been restored and the holds have their charge back (the interlock).
- comparator_core, as first screened: 20 kOhm into 33 fF on each input, PMOS switches of 3/0.15 um with their wells on the local node, dummies of 1.8/0.15 um on track, holds of about 62 fF, a pair of four 3/1.07 um devices in a common-centroid quad, a 0.6/0.15 um tail on evaluate, a PMOS precharge on restore, an NMOS follower that lifts the common source to about vdd less a threshold while idle is high, a latch with 2/0.15 um PMOS inputs, and a NOR of the outputs for undecided. The shaper side's local node is the port trim. The drawn cells then asked for a 1 um tail, a 0.84 um track inverter, a cross-coupled pair and clock path twice as wide, a pair of 5/1.07 um devices for the stretch offset and holds of about 56 fF (below).

### Screening

In a scratch deck of the comparator alone (clock cell and core as schematics, 1.5 fF on each switching net, inputs behind 10 kOhm and 100 fF, SR latch as load), one step at a time:

| Step | Figure | Taken |
|---|---|---|
| Interlock and self-timed evaluation, PMOS source reset on evaluate | 336 fJ at typical | basis |
| Common source left floating | holds 80 to 120 mV under their pins when the switches close, kick 6.8 mV | no |
| Narrower tail | about 4 ns or no decision at the 3 fC level at slow | no |
| Late-rising phase_2 from stacked PMOS | holds back within their pedestal before the switches close | yes |
| NMOS follower source reset on idle | 8 fJ less, 0.15 ns faster | yes |
| Pair of 3/1.07 um in place of 2/1.6 um, same area | 0.4 ns faster at the 3 fC level, 14 fJ more | yes |
| No dummies / dummies on idle | kick 9.8 / 9.5 mV at worst | no |
| Dummies of 1.0, 1.25, 1.5, 1.75, 2.0 um on track, 2.5 um switch | kick 6.6, 5.0, 3.4, 2.9, 4.3 mV at worst | 1.5 um |
| Switch of 3 um with 1.8 um dummies | about 5 fJ more, kick 4.07 mV at fast transistors, 0 C | yes |

The last screening read 320 fJ at typical for one core with its clock cell, 2.05 ns at the 3 fC level at slow and a track window of at least 6.0 ns at every corner.

### Schematic, in the project's benches

With the CSA, shaper, clock cell and core as schematics and the SR latch extracted (`signoff sim` of each bench in a copy of signoff/channel.toml without the comparator cells' layout keys), before the changes that the drawn cells asked for (below):

| Figure | Typical | Slow | Fast | Bench |
|---|---|---|---|---|
| Held share of a 1 fC peak | 1.006 | 0.992 | 0.995 | tracking |
| Share of a 10 mV step closed in one window, threshold level | 0.861 | 0.776 | 0.909 | tracking |
| Same, 3 fC level | 0.800 | 0.600 | 0.888 | tracking |
| Decision memory | 0.040 mV | 0.098 mV | 0.152 mV | tracking |
| Delay at 5 mV at the 3 fC level, 0 C / 70 C | 1.73 / 1.48 ns | 1.94 / 1.78 ns | 1.93 / 1.43 ns | three_fc |
| Kick at the 3 fC level, 0 C / 70 C | 3.34 / 2.55 mV | 2.72 / 2.19 mV | 4.38 / 3.29 mV | three_fc |

With the 2.5 um switch the step share at the 3 fC level at slow read 0.577, and the 3 um switch was taken for margin against the hold wiring (design notes, "Step share at the 3 fC level at slow").

The energy by node of that schematic at typical (benches/energy_by_node.py, which feeds every device with a terminal on vdd from the zero-volt source of its group, named by the net on the device's other terminal; one core with its clock cell and 0.5 fF on each line between them):

| Group | Energy a decision |
|---|---|
| Drains (precharge) | 64.0 fJ |
| Common source (follower) | 45.8 fJ |
| Latch | 27.8 fJ |
| Decision detect (undecided) | 11.4 fJ |
| Switch drive (track and trackb) | 43.9 fJ |
| Clock cell logic | 82.8 fJ |
| Total | 275.8 fJ |

The schematic alone therefore takes more than the 250 fJ of the budget before any wiring. Against the review's estimate (design review, finding 26), the drains take 64 fJ instead of 28, the common source 46 instead of 13, and the clock cell with the switch drive 127 instead of 107.

### Drawn

The cells were drawn five times. Each drawing was extracted into the project's benches (`signoff sim signoff/channel.toml BENCH` and `signoff sim signoff/comparator.toml energy`), and what it missed went back into the circuit or the next drawing (design notes, from "First drawing of the fourth core" on).

| Drawing | One core with its clock cell / second core, typical | What it missed | Taken |
|---|---|---|---|
| 1: core before the circuit was final (2.5 um switch, 2/1.6 um pair, PMOS source reset) | 401 / 285 fJ | 2.66 ns at 5 mV at slow, 0 C; about +1 mV of systematic offset from unequal couplings | no |
| 2: final circuit, couplings mirrored | 416.8 / 326.3 fJ | 2.72 ns and 4.84 mV at the 3 fC level at slow; decision memory 0.34 mV at fast | no |
| 3: compact core, 1 um tail, 0.84 um track inverter | 421.7 / 324.4 fJ (399.3 / 310.9 fJ before the tail and inverter) | 2.41 ns at the 3 fC level at slow; track window 5.89 ns at slow, 0 C; decision memory 0.41 mV at fast | no |
| 4: latch cross pair, idle, restore and phase_2 drivers twice as wide | 452.0 / 330.4 fJ | offset sigma 3.35 mV at slow, 0 C over 40 samples against the 3 mV stretch line; 1 of 29 decisions of 1 mV wrong at fast (first CI run, at eb22188) | no |
| 5: pair of 5/1.07 um devices, holds of about 56 fF | 492.9 / 377.8 fJ | 2 of 29 decisions of 1 mV wrong at fast; 2.39 ns at the 3 fC level at slow, step share 0.570 there | yes |

The energy rows stay unmet. The final schematic alone reads 360.7 fJ for one core with its clock cell and 287.4 fJ for a second core at typical, so no drawing of this circuit reaches 250 and 170 fJ, and the lowest drawn figures, 399.3 and 310.9 fJ, belong to drawing 3 before the wider tail and track inverter, which the delay and kick rows needed. The drawing taken reads 492.9 and 377.8 fJ (`signoff sim signoff/comparator.toml energy --corner typical`); the datasheet gives it by node.

### Resolution at fast

The resolution row is not met at fast. Its first decision after a step from hits to misses goes wrong: the threshold line behind 10 kOhm and 100 fF, loaded by the comparator's input network, reaches only about 0.8 mV of its 1 mV step by that decision, the holds close part of the rest, and the drawn comparator leans about 0.3 to 0.5 mV toward hits at fast (about 0.25 mV on the schematic, where the decision-detect gate's PMOS stack puts only outn next to the falling undecided node). Four attempts are recorded:

| Attempt | Wrong of 29 at fast | Run |
|---|---|---|
| Drawing 4, pair of 3 um devices | 1 | CI run at eb22188 |
| Pair of 5 um devices, holds of about 62 fF | 2 | `signoff sim signoff/channel.toml resolution --corner fast` |
| The same, decision-detect stack split into two mirrored halves of 0.42 um | 1 | the extracted netlist of that run with the stack replaced, run again in `ngspice` (the bias toward hits fell by 0.16 mV) |
| Drawing 5, pair of 5 um devices, holds of about 56 fF | 2 | `signoff sim signoff/channel.toml resolution --corner fast` |

The larger pair was kept, because the offset stretch row is a row of the specification that was met before this step. Typical and slow decide every 1 mV difference right.

