.subckt comparator_core inp inn trim evaluate restore idle reset track trackb undecided outp outn vdd vss
* INPUT ISOLATION
* 20 kOhm into about 33 fF keeps the switch and dummy edges off the pins. trim is the shaper side's
* local node, where a current through the resistor moves the held input.
xisolate_rp inp local_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xisolate_rn inn trim vss sky130_fd_pr__res_high_po w=0.35 l=20
xisolate_cp local_p vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xisolate_cn trim vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* TRACK SWITCHES
* PMOS only, with the well on the local node. The shaper baseline sits near 1.1 V, so down to the 3 fC level
* the switch keeps a source-gate voltage of at least 0.8 V and one switch phase is enough.
xswitch_p hold_p trackb local_p local_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xswitch_n hold_n trackb trim trim sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Dummies on the local side take back the charge that each switch releases there as it opens. At 0.6 of
* the switch the kick on the pins stays near 4 mV from the baseline to the 3 fC level. Half size left
* 5 mV at fast, 0 C, and 0.7 of the switch overshot on the closing edge.
xdummy_p local_p track local_p local_p sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.04 ps=4.04
xdummy_n trim track trim trim sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.04 ps=4.04

* HOLDS
* About 56 fF each, and about 66 fF with the wiring of the drawn core. The pair's channel pulls each hold
* down by up to 0.2 V as it evaluates, and gives the charge back before the switches close. With 5 by 6 um
* and the larger pair the step share at the 3 fC level at slow read 0.553 against its 0.55 line.
xhold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5.4
xhold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5.4

* PREAMPLIFIER
* Two devices a side for the common-centroid quad, 10.7 um2 a side for the stretch offset at slow. The pair
* sets most of the offset, and 6.4 um2 a side read 3.35 mV sigma over 40 samples at slow, 0 C with the cells
* drawn, over the 3 mV stretch line. A W/L of 4.7 a device keeps the delay at the 3 fC level at slow under
* 2.5 ns with the pair in weak inversion. A 1 um tail took 0.2 ns off that delay against 0.6 um.
xpair_p1 drain_p hold_p source vss sky130_fd_pr__nfet_01v8 w=5 l=1.07 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_p2 drain_p hold_p source vss sky130_fd_pr__nfet_01v8 w=5 l=1.07 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_n1 drain_n hold_n source vss sky130_fd_pr__nfet_01v8 w=5 l=1.07 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpair_n2 drain_n hold_n source vss sky130_fd_pr__nfet_01v8 w=5 l=1.07 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail source evaluate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_p drain_p restore vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_n drain_n restore vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* An NMOS follower lifts the common source to about vdd less a threshold between decisions, above every
* held input, so the pair is off and has given its channel charge back before the switches close. A PMOS
* to vdd cost about 10 fJ more a decision and coupled a larger source step into the holds.
xsource_reset vdd idle source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH
* PMOS inputs of 0.3 um2, the floor for latch offset, at minimum length so that they fire early in the drains' fall.
* The cross-coupled pair is twice the minimum, so the SR latch's load, which depends on its state, moves the
* flip point by about 0.2 mV and not 0.4 mV from one run of decisions to the other.
xinput_p latch_p drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_n latch_n drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pp outp outn latch_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcross_np outn outp latch_n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcross_pn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_p outp reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n outn reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION DETECT
* undecided falls when either output rises, which ends the evaluation in the clock cell. The winning output
* then holds on its own capacitance until the latch resets.
xdone_p1 done_stack outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdone_p2 undecided outn done_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdone_n1 undecided outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_n2 undecided outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
