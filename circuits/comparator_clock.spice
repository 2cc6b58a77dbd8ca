.subckt comparator_clock clk undecided_1 undecided_2 evaluate restore idle reset track trackb vdd vss
* DECISION PHASE
* idle is low from the rising clock edge until every core has decided, or until clk falls when one has not.
* idle, restore and phase_2 carry the whole path from the clock edge to the tails, and from the decision to
* the switches closing. At twice the minimum width, with the cells drawn, the decision at the 3 fC level at
* slow took 1.96 ns instead of 2.35 ns and the track window grew from 6.0 to 6.6 ns.
xphase_pc idle clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_p1 phase_stack undecided_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xphase_p2 idle undecided_2 phase_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xphase_nc idle clk phase_or vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase_n1 phase_or undecided_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase_n2 phase_or undecided_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESTORE
* Turns off the drain precharge of every core one gate after idle falls, and on again one gate after it
* rises. idle itself drives the source resets.
xrestore_p restore idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrestore_n restore idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESTORE DELAY
* Three stacked PMOS make phase_2 rise about 0.5 ns late and fall at full speed. The late rise holds the
* switches open until the drains and common source are back at vdd and the holds have their charge back.
xdelay_p1 delay_a restore vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_p2 delay_b restore delay_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_p3 phase_2 restore delay_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_n phase_2 restore vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* EVALUATE
* High only while idle and phase_2 are both low, so the tails turn on two gates after the switches open and
* off as soon as idle rises.
xeval_p1 eval_stack idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeval_p2 evaluate phase_2 eval_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xeval_n1 evaluate idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeval_n2 evaluate phase_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRACK
* trackb rises as soon as idle falls and falls only once the delayed phase_2 has risen. The pull-ups
* open the switches of two cores within about 0.3 ns at slow.
xtrack_p1 trackb idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_p2 trackb phase_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_n1 trackb idle track_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_n2 track_stack phase_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Dummy drive
* At 0.42 um the drawn dummy edges lagged the switch edges, and the kick at the 3 fC level read 4.8 mV at
* slow and 5.1 mV at fast, 0 C. At 0.84 um it read 3.5 and 3.6 mV.
xtrack_p3 track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack_n3 track trackb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LATCH RESET
* The latches reset while clk is low, so a decision holds until the falling edge.
xreset_p reset clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n reset clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
