whole channel on transistors, four 1 fC pulses and a quiet window, counter co-simulated
.include ../circuits/channel.spice
.include ../build/hit_counter_final.spice

* SUPPLY
* One zero-volt source a block, each fed from vdd, so that power_uw counts everything and each block's
* share can be read alone.
Vdd vdd 0 {vdd}
Vsupply_bias vdd vdd_bias 0
Vsupply_amp vdd vdd_amp 0
Vsupply_reset vdd vdd_reset 0
Vsupply_shaper vdd vdd_shaper 0
Vsupply_comparator vdd vdd_comparator 0
Vsupply_latch vdd vdd_latch 0
Vsupply_logic vdd vdd_logic 0

* BIAS
Ibcsa vdd_bias ib_csa DC 250n
Rbcsa vdd_bias ib_csa 80Meg
Ibfb vdd_bias ib_fb DC 250n
Rbfb vdd_bias ib_fb 80Meg
Ibsh vdd_bias ib_sh DC 250n
Rbsh vdd_bias ib_sh 80Meg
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
Vshutter shutter_src 0 PWL(0 0 450n 0 450.2n {vdd})
Rshutter shutter_src shutter 500

* DETECTOR
* The first pulse calibrates the threshold while the shutter is closed. The four counted pulses
* are 500 ns apart and 2.5 ns further into the clock period each time.
Cdet in 0 150f
Iq0 in 0 PULSE(0 200n 100.3n 1n 1n 4n 1)
Iq1 in 0 PULSE(0 200n 600.3n 1n 1n 4n 1)
Iq2 in 0 PULSE(0 200n 1102.8n 1n 1n 4n 1)
Iq3 in 0 PULSE(0 200n 1605.3n 1n 1n 4n 1)
Iq4 in 0 PULSE(0 200n 2107.8n 1n 1n 4n 1)

* CHANNEL
xchannel in clk ib_csa ib_fb ib_sh vref vth hit vdd_amp vdd_reset vdd_shaper vdd_comparator vdd_latch 0 channel

* COUNTER ON KIT CELLS
* The routed netlist, clock tree included, runs from the same supply, so its power is counted.
xcells clk rst_n shutter hit cell_11 cell_10 cell_9 cell_8 cell_7 cell_6 cell_5 cell_4 cell_3 cell_2 cell_1 cell_0
+ vdd_logic 0 hit_counter_final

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

.save v(xchannel.shaper_out) v(vth) v(hit) v(vdd) i(vdd)
+ i(vsupply_bias) i(vsupply_amp) i(vsupply_reset) i(vsupply_shaper) i(vsupply_comparator) i(vsupply_latch) i(vsupply_logic)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5)
+ v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11)
+ v(cell_0) v(cell_1) v(cell_2) v(cell_3) v(cell_4) v(cell_5)
+ v(cell_6) v(cell_7) v(cell_8) v(cell_9) v(cell_10) v(cell_11)

.control
* CALIBRATION
* d_cosim does not start again in a second analysis, so the run pauses after the calibration
* pulse, vth is altered, and the same analysis resumes.
stop when time > 300n
tran 0.1n 2.95u 0 0.5n

* Read 0.2 ns before rising edges, where the comparator's kickback has settled.
* A failed measurement keeps its previous value, so each reading starts from an impossible one
* and is checked; the figures are printed only when no reading failed.
let failures = 0
let baseline = -1
meas tran baseline find v(xchannel.shaper_out) at=99.8n
if baseline < 0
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
delete all
alter vth = $&threshold
resume

* COUNTS
* Counts are read after each pulse (1.1, 1.6, 2.1 and 2.5 us), where they must step 1, 2, 3 and 4,
* and again at the end of the 400 ns quiet window.
let failures = $calibration_failures
let count_steps_wrong = 0
let step = 1
while step <= 3
  let step_time = 0.6u + 0.5u*step
  let step_counts = 0
  let bit = 0
  while bit < 12
    let step_level = -1
    meas tran step_level find v(count_{$&bit}) at=$&step_time
    if step_level < -0.5
      let failures = failures + 1
    end
    let step_counts = step_counts + (step_level gt 0.8)*2^bit
    let bit = bit + 1
  end
  if step_counts <> step
    let count_steps_wrong = count_steps_wrong + 1
  end
  let step = step + 1
end
let pulse_counts = 0
let later_counts = 0
let cell_counts = 0
let bit = 0
while bit < 12
  let pulse_level = -1
  meas tran pulse_level find v(count_{$&bit}) at=2.5u
  let later_level = -1
  meas tran later_level find v(count_{$&bit}) at=2.9u
  let cell_level = -1
  meas tran cell_level find v(cell_{$&bit}) at=2.9u
  if (pulse_level < -0.5) or (later_level < -0.5) or (cell_level < -0.5)
    let failures = failures + 1
  end
  let pulse_counts = pulse_counts + (pulse_level gt 0.8)*2^bit
  let later_counts = later_counts + (later_level gt 0.8)*2^bit
  let cell_counts = cell_counts + (cell_level gt 0.8)*2^bit
  let bit = bit + 1
end
let quiet_counts = later_counts - pulse_counts
if pulse_counts <> 4
  let count_steps_wrong = count_steps_wrong + 1
end

* POWER
let supply_current = 1
meas tran supply_current avg i(vdd) from=2.5u to=2.9u
let supply_voltage = -1
meas tran supply_voltage avg v(vdd) from=2.5u to=2.9u
if supply_current >= 0 or supply_voltage <= 0
  let failures = failures + 1
end
let power_uw = -supply_current*supply_voltage*1e6

* POWER OF EACH BLOCK
* The bias ports' own currents are counted under bias, so each block's figure is what it draws beyond them.
* The comparator decides once a clock period, so its energy per decision is its power over 100 MHz.
* The SR latch does not switch during quiet misses and averaged -66 pA at ss, 0 C with low passives, so
* only the impossible starting value marks a failed reading.
set blocks = ( bias amp reset shaper comparator latch logic )
foreach block $blocks
  let block_current = -1
  meas tran block_current avg i(vsupply_$block) from=2.5u to=2.9u
  if block_current < -0.5
    let failures = failures + 1
  end
  let power_{$block}_uw = block_current*supply_voltage*1e6
end
let comparator_energy_fj = power_comparator_uw*1e-6/100e6*1e15

* FIGURES
echo "failed readings: $&failures"
if failures = 0
  echo "pulse_counts = $&pulse_counts"
  echo "quiet_counts = $&quiet_counts"
  echo "count_steps_wrong = $&count_steps_wrong"
  echo "kit_cell_counts = $&cell_counts"
  echo "power_uw = $&power_uw"
  foreach block $blocks
    let block_power = power_{$block}_uw
    echo "power_{$block}_uw = $&block_power"
  end
  echo "comparator_energy_fj = $&comparator_energy_fj"
end

* WAVEFORMS
* Written into the run's own folder for the datasheet plot; never committed.
set wr_singlescale
wrdata channel_waves.txt v(xchannel.shaper_out) v(vth) v(hit) v(count_0) v(count_1) v(count_2)
.endc
.end
