.subckt csa_amp in out ib vdd vss
* BIAS
* Each reference is a series stack of the unit of its mirror. Stacked units run weaker than one long device,
* by about 13 % for these nfets and 8 % for these pfets, so seven nfet units and eight pfet units at 250 nA
* set 2.1 uA in xm4 and 2.25 uA in each xm2 unit at typical.
xmbn_0 ib ib nref1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn_1 nref1 ib nref2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn_2 nref2 ib nref3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn_3 nref3 ib nref4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn_4 nref4 ib nref5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn_5 nref5 ib nref6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn_6 nref6 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmbp_0 pdiode ib psink1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp_1 psink1 ib psink2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp_2 psink2 ib psink3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp_3 psink3 ib psink4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp_4 psink4 ib psink5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp_5 psink5 ib psink6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp_6 psink6 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmpd_0 pref1 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_1 pref2 pdiode pref1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_2 pref3 pdiode pref2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_3 pref4 pdiode pref3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_4 pref5 pdiode pref4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_5 pref6 pdiode pref5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_6 pref7 pdiode pref6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd_7 pdiode pdiode pref7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmbc_0 cdiode ib csink1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc_1 csink1 ib csink2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc_2 csink2 ib csink3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc_3 csink3 ib csink4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc_4 csink4 ib csink5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc_5 csink5 ib csink6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbc_6 csink6 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Units 8 um long, so that the gate sits low enough to keep the folding node near vdd.
xmpc_0 cref1 cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc_1 cref2 cdiode cref1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc_2 cref3 cdiode cref2 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc_3 cref4 cdiode cref3 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc_4 cref5 cdiode cref4 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc_5 cref6 cdiode cref5 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc_6 cdiode cdiode cref6 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS FILTERS
* Each mirror copies its diode noise straight into the folding node or the output, which swamped the input device.
* 1 MOhm with 0.5 to 1 pF puts every line below 300 kHz, well under the shaper band.
xrp pdiode pbias vdd sky130_fd_pr__res_high_po w=0.35 l=1000
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xrc cdiode pcas vdd sky130_fd_pr__res_high_po w=0.35 l=1000
xcc pcas vdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xrn ib nbias vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* INPUT DEVICE
* Short and wide for weak inversion at 20 uA. At the minimum length the model gives a fifth to a third more gm
* and a quarter less gate capacitance than at 0.18 um, for lower series noise at the same width.
xm1 fold in vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* FOLDED CASCODE
* Ten units give 22.5 uA, of which 20.5 uA go to the input device.
* The 4 um length lowers their transconductance and so their share of the noise. At slow, 1.6 V they keep about
* 0.08 V of drain-source voltage above saturation.
xm2_0 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_1 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_2 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_3 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_4 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_5 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_6 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_7 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_8 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2_9 fold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 out pcas fold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Long like the xm2 units, because its current noise reaches the output as the input device's does.
xm4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
