front end recovery and pile-up
.include ../circuits/channel.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibcsa vdd ib_csa DC 250n
Rbcsa vdd ib_csa 80Meg
Ibfb vdd ib_fb DC 250n
Rbfb vdd ib_fb 80Meg
Ibsh vdd ib_sh DC 250n
Rbsh vdd ib_sh 80Meg
.param vref_nominal=1.1
Vref vref_src 0 {vref_nominal}
Rvref vref_src vref 1k
Cvref vref 0 1p

* CLOCK AND THRESHOLD
* The threshold is set in the control section from the first run.
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Vth vth_src 0 {vref_nominal-0.05}
Rvth vth_src vth 10k
Cvth vth 0 100f

* DETECTOR
* Every pulse starts 2.8 ns after a rising clock edge. Twenty 1 fC pulses from 200 ns, 500 ns apart,
* then 4 fC at 10.2 us and 10.7 us, then 1 fC at 11.2 us.
Cdet in 0 150f
Itrain in 0 PULSE(0 200n 202.8n 1n 1n 4n 500n 20)
Ilarge in 0 PULSE(0 800n 10202.8n 1n 1n 4n 500n 2)
Ilate in 0 PULSE(0 200n 11202.8n 1n 1n 4n 1)

xchannel in clk ib_csa ib_fb ib_sh vref vth hit vdd vdd vdd vdd vdd 0 channel

.save v(xchannel.shaper_out) v(hit) v(vdd)
.control
* Readings are taken 0.2 ns before rising clock edges, where the comparator kickback has settled.

* BASELINE AND GAIN
* The first run stops after the first pulse and gives Vbl and G for the threshold, as the channel testbench sets it.
tran 0.2n 500n
let failures = 0
let read_time = 199.8n
let quiet = -1
meas tran quiet find v(xchannel.shaper_out) at=$&read_time
if quiet < 0
  let failures = failures + 1
end
let lowest = quiet
let edge_index = 1
while edge_index < 20
  let read_time = 199.8n + 10n*edge_index
  let sample = -1
  meas tran sample find v(xchannel.shaper_out) at=$&read_time
  if sample < 0
    let failures = failures + 1
  end
  if sample < lowest
    let lowest = sample
  end
  let edge_index = edge_index + 1
end
let gain_1fc = quiet - lowest
let threshold = quiet - 0.5*gain_1fc
set threshold_value = "$&threshold"
set quiet_value = "$&quiet"
set gain_value = "$&gain_1fc"
set first_failures = "$&failures"
echo "first run: baseline $quiet_value V, 1 fC height $gain_value V, threshold $threshold_value V"

* TRAIN, LARGE PAIR AND LATE PULSE
alter Vth dc = $threshold_value
tran 0.2n 11.45u

* BASELINE SHIFT OVER THE TRAIN
let failures = $first_failures
let supply = mean(v(vdd))
let quiet = $quiet_value
let worst_shift = 0
let pulse_index = 1
while pulse_index < 20
  let read_time = 199.8n + 500n*pulse_index
  let sample = -1
  meas tran sample find v(xchannel.shaper_out) at=$&read_time
  if sample < 0
    let failures = failures + 1
  end
  let shift = abs(sample - quiet)
  if shift > worst_shift
    let worst_shift = shift
  end
  let pulse_index = pulse_index + 1
end
let baseline_shift_mv = 1000*worst_shift

* 4 FC HEIGHT ON THE FIRST PULSE OF THE PAIR
let read_time = 10199.8n
let before_large = -1
meas tran before_large find v(xchannel.shaper_out) at=$&read_time
if before_large < 0
  let failures = failures + 1
end
let lowest = before_large
let edge_index = 1
while edge_index < 20
  let read_time = 10199.8n + 10n*edge_index
  let sample = -1
  meas tran sample find v(xchannel.shaper_out) at=$&read_time
  if sample < 0
    let failures = failures + 1
  end
  if sample < lowest
    let lowest = sample
  end
  let edge_index = edge_index + 1
end
let gain_1fc = $gain_value
let gain_4fc = (before_large - lowest)/4
let linearity_4fc_pct = 100*abs(gain_4fc - gain_1fc)/gain_1fc

* HITS ON THE LATE PULSE
* q is read just before the next rising edge, so it holds the decision of the edge before.
let pileup_hits = 0
let edge_index = 1
while edge_index < 16
  let read_time = 11199.8n + 10n*edge_index + 10n
  let sample = -10
  meas tran sample find v(hit) at=$&read_time
  if sample < -1
    let failures = failures + 1
  end
  if sample > 0.5*supply
    let pileup_hits = pileup_hits + 1
  end
  let edge_index = edge_index + 1
end

* FIGURES
* Every reading above is checked, so that a failed measurement cannot leave an old value in a figure.
echo "failed readings: $&failures"
if failures = 0
  echo "baseline_shift_mv = $&baseline_shift_mv"
  echo "linearity_4fc_pct = $&linearity_4fc_pct"
  echo "pileup_hits = $&pileup_hits"
end
.endc
.end
