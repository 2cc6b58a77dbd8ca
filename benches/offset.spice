Comparator offset and kickback at the threshold level, shaper output on inn and threshold network on inp
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

.param ib_csa=250n ib_fb=250n ib_sh=250n
* The control section reads the nominal reference through .csparam to place the threshold level.
.param vref_nominal=1.1
.csparam vref_nominal={vref_nominal}
.param vref_level={vref_nominal} charge_current=200n
.param vth_center={vref_nominal-0.04}
* The threshold ramps 0.3 mV a clock, so the flip is found to within 0.15 mV and the holds trail the
* pins by about 0.1 mV at slow and less elsewhere.
.param span=0.012 ramp_start=20n ramp_stop=820n

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* BIAS CURRENTS
Icsa vdd ib_csa DC {ib_csa}
Rcsa vdd ib_csa 80Meg
Ifb vdd ib_fb DC {ib_fb}
Rfb vdd ib_fb 80Meg
Ish vdd ib_sh DC {ib_sh}
Rsh vdd ib_sh 80Meg

* REFERENCE
Vref vref_src 0 {vref_level}
Rvref vref_src vref 1k
Cvref vref 0 1p

* THRESHOLD RAMP
Vth vth_src 0 PWL(0 {vth_center-span} {ramp_start} {vth_center-span} {ramp_stop} {vth_center+span})
Rvth vth_src vth 10k
Cvth vth 0 100f

* DETECTOR
* One 1 fC pulse in the first run gives the peak. It is switched off for the ramp.
Cdet in 0 150f
Iq in 0 PULSE(0 {charge_current} 100.3n 1n 1n 4n 1)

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

.save v(vdd) v(clk) v(vth) v(vth_src) v(shaper_out) v(hit)

.control
* THRESHOLD LEVEL
* Baseline and 1 fC peak of this sample, read 0.2 ns before rising edges. vref then moves the
* quiet shaper output down by half the peak, where every real decision is made.
tran 0.1n 300n
let failures = 0
let baseline = -1
meas tran baseline find v(shaper_out) at=99.8n
let lowest = baseline
let edge_index = 1
while edge_index <= 19
  let edge = 99.8n + 10n*edge_index
  let sample = -1
  meas tran sample find v(shaper_out) at=$&edge
  if sample < 0
    let failures = failures + 1
  end
  if sample < lowest
    let lowest = sample
  end
  let edge_index = edge_index + 1
end
if baseline < 0 or baseline - lowest < 0.01
  let failures = failures + 1
end
let half_peak_mv = 500*(baseline - lowest)
let level = vref_nominal - (baseline - lowest)/2
echo "half_peak_mv = $&half_peak_mv"
* Vectors stay behind in the plot of the analysis that made them, so the count is kept in a variable.
set calibration_failures = "$&failures"
alterparam vref_level = $&level
alterparam charge_current = 0
reset
op
let center = v(shaper_out)
alterparam vth_center = $&center
reset

* RAMP
tran 50p 822n
let failures = $calibration_failures
let half = v(vdd)[0]/2
meas tran hit_time when v(hit)=$&half rise=1 from=15n
let flip_edge = floor(hit_time/10n)*10n
let edge_before = flip_edge - 10n
let period_end = flip_edge + 10n
let input = v(vth) - v(shaper_out)
meas tran input_at_flip find input at=$&flip_edge
meas tran input_before find input at=$&edge_before
let offset_mv = 500*(input_at_flip + input_before)

* KICKBACK OVER THE FLIP PERIOD
* Both edges, the opening and the closing of the track switches. inp is taken against its source,
* which removes the ramp. Each excursion is the larger of the rise and the fall, from
* max(a, b) = (a + b + |a - b|)/2.
let inp_error = v(vth) - v(vth_src)
meas tran inp_start find inp_error at=$&flip_edge
meas tran inp_high max inp_error from=$&flip_edge to=$&period_end
meas tran inp_low min inp_error from=$&flip_edge to=$&period_end
meas tran inn_start find v(shaper_out) at=$&flip_edge
meas tran inn_high max v(shaper_out) from=$&flip_edge to=$&period_end
meas tran inn_low min v(shaper_out) from=$&flip_edge to=$&period_end
let kick_p = (inp_high - inp_low + abs(inp_high + inp_low - 2*inp_start))/2
let kick_n = (inn_high - inn_low + abs(inn_high + inn_low - 2*inn_start))/2
let kick_mv = 500*(kick_p + kick_n + abs(kick_p - kick_n))

if failures = 0
  print offset_mv
  print kick_mv
end
.endc
.end
