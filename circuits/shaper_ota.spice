.subckt shaper_ota inp inm out ib vdd vss
* TAIL
* Seven units in series at 250 nA give the gate voltage of one unit at about 2 uA, because stacked units run weaker than one long device.
xmbias_0 ib ib tref1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbias_1 tref1 ib tref2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbias_2 tref2 ib tref3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbias_3 tref3 ib tref4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbias_4 tref4 ib tref5 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbias_5 tref5 ib tref6 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbias_6 tref6 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Three units give 6 uA. With two, a 4 fC pulse slews out of the 10 % linearity row at slow transistors with low capacitors.
xmtail_0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* Weak inversion for the most gm at 3 uA, because the 720 kOhm feedback resistor loads the output directly.
xmpair_p mirror inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpair_m out inm tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
* Wide and short for weak inversion, so the diode drops little and the pair keeps its drain-source voltage at 1.6 V.
xmmirror_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmmirror_o out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COMPENSATION
* About 130 fF, because the tail slews into this capacitor on a 4 fC pulse. At 300 fF with vref at 1.1 V the 4 fC linearity
* read 11 % at slow transistors with low capacitors. The phase margin stays near 90 deg, at the cost of about 2.5 e- of ENC.
xccomp out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
