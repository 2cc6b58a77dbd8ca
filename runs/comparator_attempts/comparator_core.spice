.subckt comparator_core inp inn trim evaluate reset track trackb outp outn vdd vss
* INPUT ISOLATION
* 20 kOhm into 50 fF on each side keeps the switch and dummy edges off the pins. trim is the shaper side's
* local node, where a current through the resistor moves the held input.
xisolate_rp inp local_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xisolate_rn inn trim vss sky130_fd_pr__res_high_po w=0.35 l=20
xisolate_cp local_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xisolate_cn trim vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* TRACK SWITCHES
* CMOS, because at slow a PMOS alone stops conducting below about 0.8 V and an NMOS alone above it.
* The PMOS wells sit on the local nodes to keep their threshold down.
xswitch_pn hold_p track local_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_pp hold_p trackb local_p local_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_nn hold_n track trim vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_np hold_n trackb trim trim sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Half-size dummies on the local side, on the opposite phases, take back the charge that each switch releases there.
xdummy_pn local_p trackb local_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_pp local_p track local_p local_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_nn trim trackb trim vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_np trim track trim trim sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLDS
* About 60 fF. Larger holds slow the tracking at 0.8 to 0.85 V, where both switch devices are weak at slow.
xhold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=6
xhold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=6

* PREAMPLIFIER
* Two devices a side for the common-centroid quad. 3.6 um2 a side with W/L of 20 keeps the pair fast in
* weak inversion at the 3 fC level, where the gates sit near 0.6 V.
xpair_p1 mid_p hold_p source vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_p2 mid_p hold_p source vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_n1 mid_n hold_n source vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_n2 mid_n hold_n source vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The cascodes keep the falling drains off the pair's gates. Without them the Miller charge pulled the held
* inputs down by tens of mV and the pair nearly off at the 3 fC level.
xcascode_p drain_p vdd mid_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_n drain_n vdd mid_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The common source floats between decisions. Lifting it to vdd cost its charge every cycle and left the pair
* too little time to turn on again at the 3 fC level.
xtail source evaluate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprecharge_p drain_p evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_n drain_n evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH
* PMOS inputs of 0.3 um2, the floor for latch offset, at minimum length so that they fire early in the drains' fall.
xinput_p latch_p drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_n latch_n drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_pp outp outn latch_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_np outn outp latch_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_pn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p outp reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n outn reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
