.subckt comparator clk inp inn outp outn vdd vss
* CLOCK BUFFER
* Four inverters delay the evaluate phase behind the track switches, so the switches are open before the tail turns on and closed only after it is off.
* Minimum devices except where a stage drives the tail or the switch gates, to hold the buffer near 10 uW.
xbuf1p clkb_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1n clkb_early clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p clk_middle clkb_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2n clk_middle clkb_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3p clkb_middle clk_middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3n clkb_middle clk_middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Drives the tail and both precharge devices.
xbuf4p evaluate clkb_middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4n evaluate clkb_middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Drives the latch reset switches.
xbuf5p reset evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf5n reset evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRACK PHASE
* Track is a NOR of clk and evaluate, high only while both are low.
xtrack1p track_stack clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack2p track evaluate track_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack1n track clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack2n track evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack3p trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrack3n trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Always-on pass gate, long enough that the dummy gates fall as the switch gates rise.
xdelay_n track_dummy vdd track vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay_p track_dummy vss track vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT ISOLATION
* The switch and dummy edges never line up to better than about 50 ps, and each leaves a 100 ps spike of up to 10 mV on a bare input.
* 20 kOhm into 50 fF, 1 ns, keeps those spikes off the pins. The track is slower for it: at slow the held input reaches about 88 % of a 1 fC peak.
xisolate_rp inp local_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xisolate_rn inn local_n vss sky130_fd_pr__res_high_po w=0.35 l=20
xisolate_cp local_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xisolate_cn local_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* INPUT TRACK SWITCHES
* The pair draws several fC of channel charge as it turns on, far more than the 0.5 fC that 100 fF may take for 5 mV of kickback.
* The inputs are therefore held on their own capacitors while the pair evaluates.
* PMOS only, with the well on the local input node. At 1.6 V an NMOS or a PMOS with its well on vdd barely conducts at 0.9 V, and the held input then lags by tens of mV.
xswitch_p hold_p trackb local_p local_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_n hold_n trackb local_n local_n sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Dummies on the input side take back the charge that each switch releases there as it opens. Sized by simulation, 0.75 of the switch.
xdummy_p local_p track_dummy local_p local_p sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy_n local_n track_dummy local_n local_n sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* About 100 fF each besides the pair gate. The pair's gate capacitance pulls each held input down as it evaluates, and
* with 50 fF the pair kept so little overdrive at ss, 1.6 V, 0 C with low capacitors that the decision took 2.7 ns.
xhold_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=9.8
xhold_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=9.8

* PREAMPLIFIER
* 6.4 um2 each, which gave an offset sigma of 1.8 to 2.6 mV with the latch at slow. W/L of 10 keeps the gain near 20.
xpair_p drain_p hold_p source vss sky130_fd_pr__nfet_01v8 w=8 l=0.8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_n drain_n hold_n source vss sky130_fd_pr__nfet_01v8 w=8 l=0.8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Clocked tail. Short, because its gate is the largest load on the clock buffer, and still wide enough that the pair alone limits the current.
xtail source evaluate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Minimum precharge devices, which still restore the drains within 2 ns at slow.
xprecharge_p drain_p evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_n drain_n evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Lifts the common source to vdd in reset. The pair is then hard off in the same state every cycle, and has returned its channel charge to the hold capacitors before the switches close.
xsource_reset source evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH
* PMOS inputs of 0.45 um2, above the 0.3 um2 floor for latch offset, with W/L of 5 to keep the latch fast at slow.
xinput_p latch_p drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinput_n latch_n drain_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Cross-coupled pair and reset switches at minimum size, because each output drives one SR latch input.
xcross_pp outp outn latch_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_np outn outp latch_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcross_pn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p outp reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n outn reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
