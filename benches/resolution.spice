Comparator decisions of 1 mV at the threshold level after runs of the opposite decision, shaper output on inn
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

.param ib_csa=250n ib_fb=250n ib_sh=250n
* The control section reads the nominal reference through .csparam to place the threshold level.
.param vref_nominal=1.1
.csparam vref_nominal={vref_nominal}
.param vref_level={vref_nominal} charge_current=200n
.param vth_center={vref_nominal-0.04} step=0.001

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
* 1 mV under the quiet shaper output for eight periods, then runs of five periods at 1 mV above and
* below it. Each step falls in the middle of an evaluation, so the next track window sees it whole.
Vth vth_src 0 PWL(0 {vth_center-step}
+ 72.5n {vth_center-step} 72.7n {vth_center+step}
+ 122.5n {vth_center+step} 122.7n {vth_center-step}
+ 172.5n {vth_center-step} 172.7n {vth_center+step}
+ 222.5n {vth_center+step} 222.7n {vth_center-step}
+ 272.5n {vth_center-step} 272.7n {vth_center+step})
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

.save v(vdd) v(shaper_out) v(vth) v(outp) v(outn)

.control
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
set calibration_failures = "$&failures"
alterparam vref_level = $&level
alterparam charge_current = 0
reset

* QUIET LEVEL
* Averaged over five rising edges from 60 ns, where the comparator's load on the shaper has settled.
tran 20p 101n
let reading_failures = $calibration_failures
let quiet = 0
let edge_index = 6
while edge_index <= 10
  let edge = 10n*edge_index - 0.2n
  let sample = -1
  meas tran sample find v(shaper_out) at=$&edge
  if sample < 0
    let reading_failures = reading_failures + 1
  end
  let quiet = quiet + sample/5
  let edge_index = edge_index + 1
end
set reading_failures = "$&reading_failures"
set quiet_value = $&quiet

* RUNS
* The runs are simulated twice. The first pass centres the threshold on the shaper's mean level at the
* decision edges, because every decision draws charge through the isolation resistors and moves the
* shaper output by a fraction of a mV. The second pass is judged. Every decision is read 4.5 ns after
* its rising edge, before clk falls, including the first of each run, which follows a 2 mV step that
* the holds must track in one window.
set center_value = $quiet_value
set passes = ( centre judge )
foreach pass $passes
  alterparam vth_center = $center_value
  reset
  tran 20p 335n
  let reading_failures = $reading_failures
  let wrong_decisions = 0
  let level_sum = 0
  let smallest_difference_mv = 1e3
  let edge_index = 4
  while edge_index <= 32
    let run_index = floor((edge_index - 3)/5)
    let expect_hit = run_index - 2*floor(run_index/2)
    let before_edge = 10n*edge_index - 0.2n
    let level = -1
    let threshold = -1
    meas tran level find v(shaper_out) at=$&before_edge
    meas tran threshold find v(vth) at=$&before_edge
    let level_sum = level_sum + level
    let difference_mv = 1000*abs(threshold - level)
    let smallest_difference_mv = (smallest_difference_mv + difference_mv - abs(smallest_difference_mv - difference_mv))/2
    let read_time = 10n*edge_index + 4.5n
    let high_p = -1
    let high_n = -1
    meas tran high_p find v(outp) at=$&read_time
    meas tran high_n find v(outn) at=$&read_time
    if high_p < -0.5 or high_n < -0.5 or level < 0 or threshold < 0
      let reading_failures = reading_failures + 1
    end
    let decided_hit = high_p gt high_n
    if decided_hit <> expect_hit
      let wrong_decisions = wrong_decisions + 1
    end
    let edge_index = edge_index + 1
  end
  let center = level_sum/29
  set center_value = $&center
  set reading_failures = "$&reading_failures"
end
if reading_failures = 0
  print wrong_decisions
  print smallest_difference_mv
end
.endc
.end
