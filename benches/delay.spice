Comparator delay at 5 mV of either sign at the threshold level, shaper output on inn and threshold network on inp
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

.param ib_csa=250n ib_fb=250n ib_sh=250n
* The control section reads the nominal reference through .csparam to place the threshold level.
.param vref_nominal=1.1
.csparam vref_nominal={vref_nominal}
.param vref_level={vref_nominal} charge_current=200n
.param vth={vref_nominal-0.04}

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

* THRESHOLD
Vth vth_src 0 {vth}
Rvth vth_src vth 10k
Cvth vth 0 100f

* DETECTOR
* One 1 fC pulse in the first run gives the peak. It is switched off for the decisions.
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

.save v(vdd) v(clk) v(shaper_out) v(outp) v(outn)

.control
* wrong_decisions is made before the first analysis, so it stays visible in every later plot.
let wrong_decisions = 0

* THRESHOLD LEVEL
* Baseline and 1 fC peak, read 0.2 ns before rising edges. vref then moves the quiet shaper
* output down by half the peak, where every real decision is made.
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
let level = vref_nominal - (baseline - lowest)/2
* Kept as shell variables, because vectors stay behind in the plot of the analysis that made them.
set calibration_failures = "$&failures"
alterparam vref_level = $&level
alterparam charge_current = 0
reset

* QUIET LEVEL
* Read just before a rising edge, where the kickback of the previous decision has settled.
tran 20p 31n
let quiet = -1
meas tran quiet find v(shaper_out) at=29.9n
* A failed reading voids the run: no figure is printed.
let reading_failures = $calibration_failures
if quiet < 0
  let reading_failures = reading_failures + 1
end
set reading_failures = "$&reading_failures"
let vth_hit = quiet + 0.005
let vth_miss = quiet - 0.005
set vth_hit_value = $&vth_hit
set vth_miss_value = $&vth_miss

* HIT, OUTP EXPECTED
alterparam vth = $vth_hit_value
reset
tran 20p 47n
* The margin is the smaller distance of the two outputs from half vdd, from min(a, b) = (a + b - |a - b|)/2.
* The decision stands while the margin is positive.
let half = v(vdd)[0]/2
let high_p = v(outp) - half
let low_n = half - v(outn)
let margin_hit = (high_p + low_n - abs(high_p - low_n))/2
meas tran clock_hit when v(clk)=$&half rise=1 from=39n
meas tran clock_fall_hit when v(clk)=$&half fall=1 from=41n
meas tran held_hit find margin_hit at=$&clock_fall_hit
* A wrong or missing decision leaves no window, so the decision measure fails and voids the run.
let end_hit = clock_fall_hit
if held_hit <= 0
  let wrong_decisions = wrong_decisions + 1
  let end_hit = clock_hit + 1p
end
meas tran decision_hit when margin_hit=0 rise=last from=$&clock_hit to=$&end_hit
let delay_ns = (decision_hit - clock_hit)*1e9
if $reading_failures = 0
  print delay_ns
end

* MISS, OUTN EXPECTED
alterparam vth = $vth_miss_value
reset
tran 20p 47n
let half = v(vdd)[0]/2
let high_n = v(outn) - half
let low_p = half - v(outp)
let margin_miss = (high_n + low_p - abs(high_n - low_p))/2
meas tran clock_miss when v(clk)=$&half rise=1 from=39n
meas tran clock_fall_miss when v(clk)=$&half fall=1 from=41n
meas tran held_miss find margin_miss at=$&clock_fall_miss
let end_miss = clock_fall_miss
if held_miss <= 0
  let wrong_decisions = wrong_decisions + 1
  let end_miss = clock_miss + 1p
end
meas tran decision_miss when margin_miss=0 rise=last from=$&clock_miss to=$&end_miss
let delay_ns = (decision_miss - clock_miss)*1e9
if $reading_failures = 0
  print delay_ns
end

if $reading_failures = 0
  print wrong_decisions
end
.endc
.end
