.subckt csa_feedback out fb ifb vdd vss
* FEEDBACK CAPACITOR
* About 4.5 fF. The reset current needed for a given return time scales with Cf, and so does its noise.
* 1.3 um (about 4.2 fF) gave 111.7 mV/fC at ss, 0 C with low passives, over the 110 mV/fC line, once the
* lighter comparator of the fourth attempt loaded the shaper.
xcf fb out sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36

* TAIL FROM IFB
* A 1:5 and a 1:4 mirror of unit devices bring the 250 nA at ifb down to a 12.5 nA tail. A nA port current would be swamped by its source resistance.
* The tail is the largest return current, so it must clear a 4 fC pulse well within 500 ns at slow for the pile-up case.
* Unit devices keep the ratios, because narrow and wide devices fall in different model bins.
xmnd0 ifb ifb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd1 ifb ifb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 ifb ifb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd3 ifb ifb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd4 ifb ifb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnm pmir ifb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd0 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd1 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd3 pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt common pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET REFERENCE
* A deep subthreshold diode puts the output baseline near 0.45 V, which leaves the reset pair and its tail headroom at 1.6 V.
xmpf ref pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf ref ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RESET PAIR
* Wells on the common source to avoid body effect at nA currents.
* Small gates, because the gate-to-well capacitance of the output side couples the pulse into the common source,
* and that charge then drains through the reference side into the input as an extra, nonlinear loss.
xmpo drain_out out common common sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr fb ref common common sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* QUIESCENT CANCEL
* The diode has five units and the output one, so at rest the reference side carries a sixth of the tail.
* That cuts the standing current into the input, and its shot noise, while a large pulse still gets the whole tail.
* Minimum units keep the mirror pole near 40 ns. A slower mirror leaves a long tail and an undershoot after each pulse.
xmcd0 drain_out drain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcd1 drain_out drain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcd2 drain_out drain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcd3 drain_out drain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcd4 drain_out drain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcm fb drain_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
