# Comparator redesign attempts

The second threshold needs a comparator that decides from the quiet baseline down to three 1 fC peaks under it, about 0.67 V at slow and 0.59 V at fast, and resolves 1 mV there whatever it decided before. The power budget of the second phase also asks for at most 250 fJ a decision for one core with its clock, and 170 fJ for a second core on the same clock. The landed comparator meets every row of the specification but none of these. We made three attempts at a redesign, split into a clock cell and a core as the plan asks. None was good enough to replace the landed comparator, which stays in circuits/ and layout/. The sources of the third attempt, which was drawn, are kept in runs/comparator_attempts/. Its decks include the cells from circuits/ and its scripts write into build/layout/, so to run them again the three .spice cells go into circuits/, the two .tcl scripts into layout/ with their names in LAYOUT_CELLS, and the cells take the comparator's place in signoff/channel.toml and signoff/comparator.toml.

## The landed comparator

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

The rows resolution, delay_3fc, kick_3fc and offset_3fc in signoff/channel.toml hold the landed comparator to these targets and stand on the pending list with it.
