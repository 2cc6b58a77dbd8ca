.include comparator_clock.spice
.include comparator_core.spice

* One clock cell and one core. A second core joins the same phase lines and brings its own undecided.
.subckt comparator clk inp inn outp outn vdd vss
xclock clk undecided vss evaluate restore idle reset track trackb vdd vss comparator_clock
xcore inp inn trim evaluate restore idle reset track trackb undecided outp outn vdd vss comparator_core

* ESTIMATED WIRE LOADS
* The two cells abut, so each line between them is a stub of about 4 um on metal 2.
cw_evaluate evaluate vss 0.5f
cw_restore restore vss 0.5f
cw_idle idle vss 0.5f
cw_reset reset vss 0.5f
cw_track track vss 0.5f
cw_trackb trackb vss 0.5f
cw_undecided undecided vss 0.5f
.ends
