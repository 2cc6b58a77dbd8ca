.include csa_amp.spice
.include csa_feedback.spice
.include shaper.spice
.include comparator.spice
.include sr_latch.spice

* Each block has its own supply pin, so that a bench can take its power alone. They are tied together
* at the pixel's supply grid.
.subckt channel in clk ib_csa ib_fb ib_sh vref vth hit vdd_amp vdd_reset vdd_shaper vdd_comparator vdd_latch vss
xamp in csa_out ib_csa vdd_amp vss csa_amp
xfeedback csa_out in ib_fb vdd_reset vss csa_feedback
xshaper csa_out shaper_out ib_sh vref vdd_shaper vss shaper
xcomparator clk vth shaper_out outp outn vdd_comparator vss comparator
xlatch outp outn hit hitb vdd_latch vss sr_latch

* ESTIMATED WIRE LOADS
* Routes between blocks, taken for a 55 um pixel: metal 2 and 3 runs of 20 to 60 um at about 0.1 fF/um, plus vias.
* The drawn comparator and SR latch carry their own wiring in their extracted netlists, which was never estimated here.
cw_in in vss 6f
cw_csa csa_out vss 4f
cw_shaper shaper_out vss 4f
cw_vth vth vss 6f
cw_clk clk vss 6f
cw_outp outp vss 1f
cw_outn outn vss 1f
cw_hit hit vss 3f
.ends
