whole channel on transistors, one 1 fC pulse at each step of a DC detector current, counter co-simulated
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
* vth starts near its final value and is set from the calibration pulse at 300 ns.
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Vth vth_src 0 {vref_nominal-0.04}
Rvth vth_src vth 10k
Cvth vth 0 100f

* RESET AND SHUTTER
Vrst rst_src 0 PWL(0 0 150n 0 150.2n {vdd})
Rrst rst_src rst_n 500
Vshutter shutter_src 0 PWL(0 0 350n 0 350.2n {vdd})
Rshutter shutter_src shutter 500

* DETECTOR
* The first pulse calibrates the threshold while the shutter is closed. At each later step the DC current
* ramps over 100 ns and settles, one 1 fC pulse follows 0.3 ns after a rising clock edge, and 460 ns
* without charge close the step. Positive currents are sunk from the input, like the charge.
* step      0     1     2     3     4     5     6     7     8
* current   0    -1    -2  -3.5    -5     5    10    15    20 nA
* pulse   640  1800  2960  4120  5280  6740  7700  8660  9620 ns, each plus 0.3
* The sourced limit lies between 2.5 and 3 nA across the corners, and a step only tenths of a nanoampere
* past it drifts too slowly to judge here, so the third sourced step is 3.5 nA rather than 3.
* Sourced steps come first, because a sourced current past the range pins the CSA slowly and the sunk
* current then recovers it. Near its limit the reset pair carries a fraction of a nanoampere and settles
* in about 300 ns, so sourced steps settle for 600 ns, the first sunk step for 900 ns and the others for 400 ns.
Cdet in 0 150f
Iq0 in 0 PULSE(0 200n 100.3n 1n 1n 4n 1)
Iq1 in 0 PULSE(0 200n 640.3n 1n 1n 4n 1)
Iq2 in 0 PULSE(0 200n 1800.3n 1n 1n 4n 1)
Iq3 in 0 PULSE(0 200n 2960.3n 1n 1n 4n 1)
Iq4 in 0 PULSE(0 200n 4120.3n 1n 1n 4n 1)
Iq5 in 0 PULSE(0 200n 5280.3n 1n 1n 4n 1)
Iq6 in 0 PULSE(0 200n 6740.3n 1n 1n 4n 1)
Iq7 in 0 PULSE(0 200n 7700.3n 1n 1n 4n 1)
Iq8 in 0 PULSE(0 200n 8660.3n 1n 1n 4n 1)
Iq9 in 0 PULSE(0 200n 9620.3n 1n 1n 4n 1)
Ileak in 0 PWL(0 0
+ 1100n 0 1200n -1n
+ 2260n -1n 2360n -2n
+ 3420n -2n 3520n -3.5n
+ 4580n -3.5n 4680n -5n
+ 5740n -5n 5840n 5n
+ 7200n 5n 7300n 10n
+ 8160n 10n 8260n 15n
+ 9120n 15n 9220n 20n)

* CHANNEL
xchannel in clk ib_csa ib_fb ib_sh vref vth hit vdd vdd vdd vdd vdd 0 channel

* COUNTER IN CO-SIMULATION
* XSPICE bridges and d_cosim default to 1 ns of delay, so each is given its own.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model counter_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/hit_counter.vvp"] delay=100p
abridge_in [clk rst_n shutter hit] [clk_d rst_n_d shutter_d hit_d] to_digital
acounter [clk_d rst_n_d shutter_d hit_d]
+ [count_d11 count_d10 count_d9 count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0]
+ counter_model
abridge_out [count_d11 count_d10 count_d9 count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0]
+ [count_11 count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0] to_analog

.save v(in) v(xchannel.csa_out) v(xchannel.shaper_out)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5)
+ v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)

.control
* CALIBRATION
* d_cosim does not start again in a second analysis, so the run pauses after the calibration
* pulse, vth is altered, and the same analysis resumes.
stop when time > 300n
tran 0.1n 10.08u 0 0.5n

* Shaper readings are taken 0.2 ns before rising edges, where the comparator's kickback has settled.
* A failed measurement keeps its previous value, so each reading starts from an impossible one
* and is checked; the figures are printed only when no reading failed.
let failures = 0
let baseline = -1
meas tran baseline find v(xchannel.shaper_out) at=99.8n
let input_rest = -1
meas tran input_rest find v(in) at=99.8n
if (baseline < 0) or (input_rest < 0)
  let failures = failures + 1
end
let lowest = baseline
let edge_index = 1
while edge_index <= 19
  let edge = 99.8n + 10n*edge_index
  let sample = -1
  meas tran sample find v(xchannel.shaper_out) at=$&edge
  if sample < 0
    let failures = failures + 1
  end
  if sample < lowest
    let lowest = sample
  end
  let edge_index = edge_index + 1
end
let peak_mv = (baseline - lowest)*1000
let threshold = baseline - 0.5*(baseline - lowest)
echo "calibration_peak_mv = $&peak_mv"
echo "threshold_v = $&threshold"
set calibration_failures = "$&failures"
set calibration_baseline = "$&baseline"
set calibration_input = "$&input_rest"
delete all
alter vth = $&threshold
resume

* STEPS
* A step passes when the pulse adds exactly one count, the quiet window adds none, the input still
* sits at its rest level and the CSA output has settled. An input more than 1 mV off rest means the
* CSA output is pinned at a rail. A current beyond the reset's reach pins the CSA only after
* microseconds, so a CSA output still moving by 10 mV in the last 200 ns before the pulse
* (about 0.2 nA into the 4.5 fF feedback capacitor) fails the step too.
let failures = $calibration_failures
let baseline = $calibration_baseline
let input_rest = $calibration_input
* Magnitudes only, steps 1 to 4 sourced, because compose reads "0 -1" as a subtraction.
compose grid_na values 0 1 2 3.5 5 5 10 15 20
compose pulse_ns values 640.3 1800.3 2960.3 4120.3 5280.3 6740.3 7700.3 8660.3 9620.3
let passed = 0*vector(9)
let step = 0
while step < 9
  let pulse_time = pulse_ns[step]*1n
  let read_times = vector(3)
  let read_times[0] = pulse_time - 5.3n
  let read_times[1] = pulse_time + 154.7n
  let read_times[2] = pulse_time + 454.7n
  let counts = 0*vector(3)
  let reading = 0
  while reading < 3
    let read_time = read_times[reading]
    let bit = 0
    while bit < 12
      let level = -1
      meas tran level find v(count_{$&bit}) at=$&read_time
      if level < -0.5
        let failures = failures + 1
      end
      let counts[reading] = counts[reading] + (level gt 0.8)*2^bit
      let bit = bit + 1
    end
    let reading = reading + 1
  end

  let early_time = pulse_time - 200.5n
  let late_time = pulse_time - 0.5n
  let csa_early = -1
  meas tran csa_early find v(xchannel.csa_out) at=$&early_time
  let csa_late = -1
  meas tran csa_late find v(xchannel.csa_out) at=$&late_time
  let input_level = -1
  meas tran input_level find v(in) at=$&late_time
  let shaper_level = -1
  meas tran shaper_level find v(xchannel.shaper_out) at=$&late_time
  if (csa_early < -0.5) or (csa_late < -0.5) or (input_level < -0.5) or (shaper_level < 0)
    let failures = failures + 1
  end

  let pulse_counts = counts[1] - counts[0]
  let quiet_counts = counts[2] - counts[1]
  let csa_drift_mv = (csa_late - csa_early)*1000
  let input_offset_mv = (input_level - input_rest)*1000
  let baseline_mv = (shaper_level - baseline)*1000
  let passed[step] = (pulse_counts eq 1) and (quiet_counts eq 0) and (abs(input_offset_mv) lt 1) and (abs(csa_drift_mv) lt 10)
  let current_na = grid_na[step]
  let csa_v = csa_late
  let step_passed = passed[step]
  if step = 0
    set direction = "at rest"
  else
    if step le 4
      set direction = "sourced"
    else
      set direction = "sunk"
    end
  end
  echo "step $&step, $&current_na nA $direction: csa_out $&csa_v V, drift $&csa_drift_mv mV, input $&input_offset_mv mV, baseline $&baseline_mv mV, pulse $&pulse_counts, quiet $&quiet_counts, passed $&step_passed"
  let step = step + 1
end

* RANGES
* Each direction runs from zero in rising order, and its range ends before the first step that fails.
* -1 means that even zero current failed.
let leakage_sourced_na = -1
let leakage_sunk_na = -1
if passed[0]
  let leakage_sourced_na = 0
  let leakage_sunk_na = 0
end
let unbroken = passed[0]
let step = 1
while step < 5
  let unbroken = unbroken*passed[step]
  if unbroken
    let leakage_sourced_na = grid_na[step]
  end
  let step = step + 1
end
let unbroken = passed[0]
while step < 9
  let unbroken = unbroken*passed[step]
  if unbroken
    let leakage_sunk_na = grid_na[step]
  end
  let step = step + 1
end

* FIGURES
echo "failed readings: $&failures"
if failures = 0
  echo "leakage_sunk_na = $&leakage_sunk_na"
  echo "leakage_sourced_na = $&leakage_sourced_na"
end
.endc
.end
