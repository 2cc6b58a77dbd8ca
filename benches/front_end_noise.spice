Output noise spectrum of the CSA and shaper, comparator and SR latch as load
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Icsa vdd ib_csa DC 250n
Rcsa vdd ib_csa 80Meg
Ifb vdd ib_fb DC 250n
Rfb vdd ib_fb 80Meg
Ish vdd ib_sh DC 250n
Rsh vdd ib_sh 80Meg
.param vref_nominal=1.1
Vref vref_src 0 {vref_nominal}
Rvref vref_src vref 1k
Cvref vref 0 1p

* CLOCK AND THRESHOLD
* Low, as at the operating point of the noise bench: the track switches are closed.
Vclk clk 0 0
Vth vth_src 0 {vref_nominal-0.04}
Rvth vth_src vth 10k
Cvth vth 0 100f

* DETECTOR
Cdet in 0 150f
Iq in 0 DC 0 AC 1

* CHANNEL BLOCKS
xcsa in csa_out ib_csa ib_fb vdd 0 csa
xshaper csa_out shaper_out ib_sh vref vdd 0 shaper
xcomparator clk vth shaper_out outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch

* WIRE LOADS
Cwire_in in 0 6f
Cwire_csa csa_out 0 4f
Cwire_shaper shaper_out 0 4f
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f

.control
set wr_singlescale
noise v(shaper_out) Iq dec 20 1k 1G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
