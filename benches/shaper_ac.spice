Shaper response from its input, comparator and SR latch as load
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ish vdd ib_sh DC 250n
Rsh vdd ib_sh 80Meg
.param vref_nominal=1.1
Vref vref_src 0 {vref_nominal}
Rvref vref_src vref 1k
Cvref vref 0 1p

* CLOCK AND THRESHOLD
* The clock is held low, so the comparator loads the shaper through its closed track switches.
Vclk clk 0 0
Vth vth_src 0 {vref_nominal-0.04}
Rvth vth_src vth 10k
Cvth vth 0 100f

* INPUT
* The CSA output sits near 0.45 V; the differentiator blocks it.
Vin csa_out 0 DC 0.45 AC 1

* SHAPER AND LOAD
xshaper csa_out shaper_out ib_sh vref vdd 0 shaper
xcomparator clk vth shaper_out outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch

* WIRE LOADS
Cwire_csa csa_out 0 4f
Cwire_shaper shaper_out 0 4f
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f

.control
set wr_singlescale
ac dec 20 10k 1G
wrdata shaper_ac.txt v(shaper_out)
.endc
.end
