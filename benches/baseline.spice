Shaper output baseline of one mismatch sample, comparator clocking as load
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* BIAS CURRENTS
Icsa vdd ib_csa DC 250n
Rcsa vdd ib_csa 80Meg
Ifb vdd ib_fb DC 250n
Rfb vdd ib_fb 80Meg
Ish vdd ib_sh DC 250n
Rsh vdd ib_sh 80Meg

* REFERENCE AND THRESHOLD
.param vref_nominal=1.1
Vref vref_src 0 {vref_nominal}
Rvref vref_src vref 1k
Cvref vref 0 1p
Vth vth_src 0 {vref_nominal-0.04}
Rvth vth_src vth 10k
Cvth vth 0 100f

* QUIET DETECTOR
Cdet in 0 150f

* CHANNEL BLOCKS
xcsa in csa_out ib_csa ib_fb vdd 0 csa
xshaper csa_out shaper_out ib_sh vref vdd 0 shaper
xcomparator clk vth shaper_out outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch
xflop clk hit 0 0 vdd vdd hit_sampled sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS
Cwire_shaper shaper_out 0 4f
Cwire_clk clk 0 6f
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f
Cwire_hit hit 0 3f

.save v(shaper_out)

.control
* Read 0.2 ns before the rising edges at 40 to 80 ns, where the kickback has settled, and averaged.
tran 0.1n 81n
let failures = 0
let total = 0
let edge_index = 4
while edge_index <= 8
  let edge = 10n*edge_index - 0.2n
  let sample = -1
  meas tran sample find v(shaper_out) at=$&edge
  if sample < 0
    let failures = failures + 1
  end
  let total = total + sample
  let edge_index = edge_index + 1
end
let baseline_mv = 1000*total/5
if failures = 0
  print baseline_mv
end
.endc
.end
