.include csa.spice
.include shaper.spice
.include comparator.spice
.include sr_latch.spice

.subckt channel in clk ib_csa ib_fb ib_sh vref vth hit vdd vss
xcsa in csa_out ib_csa ib_fb vdd vss csa
xshaper csa_out shaper_out ib_sh vref vdd vss shaper
xcomparator clk vth shaper_out outp outn vdd vss comparator
xlatch outp outn hit hitb vdd vss sr_latch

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
