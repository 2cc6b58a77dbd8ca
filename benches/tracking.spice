Comparator tracking: held share of a 1 fC peak, share of a 10 mV step in one track window, decision memory
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

.param ib_csa=250n ib_fb=250n ib_sh=250n
.param vref_nominal=1.1
.csparam vref_nominal={vref_nominal}
.param vref_level={vref_nominal} charge_current=200n
.param level={vref_nominal-0.04} history=0 difference=0 step=0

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

* FRONT END
* The shaper drives inn of the comparator under test, as in the channel, and vth sits at the quiet level.
Vref vref_src 0 {vref_level}
Rvref vref_src vref 1k
Cvref vref 0 1p
Vth vth_src 0 {vref_level}
Rvth vth_src vth 10k
Cvth vth 0 100f
Cdet in 0 150f
Iq in 0 PULSE(0 {charge_current} 100.3n 1n 1n 4n 1)
xcsa in csa_out ib_csa ib_fb vdd 0 csa
xshaper csa_out shaper_out ib_sh vref vdd 0 shaper
xcomparator clk vth shaper_out outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch
Cwire_shaper shaper_out 0 4f
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f

* STEPPED INPUTS
* A second comparator with both inputs behind 10 kOhm and 100 fF at one level. inp holds history for six
* periods, then moves to history + difference + step 1 ns after the rising edge at 60 ns, while the
* switches are open, so the edge at 70 ns sees the new value after one track window.
Vp inp_src 0 PWL(0 {level+history} 61n {level+history} 61.2n {level+history+difference+step})
Rp inp_src inp 10k
Cp inp 0 100f
Vn inn_src 0 {level}
Rn inn_src inn 10k
Cn inn 0 100f
xstepped clk inp inn step_outp step_outn vdd 0 comparator
xstep_latch step_outp step_outn step_hit step_hitb vdd 0 sr_latch
Cwire_clk clk 0 12f
Cwire_step_outp step_outp 0 1f
Cwire_step_outn step_outn 0 1f

.save v(vdd) v(clk) v(shaper_out) v(xcomparator.xcore.hold_n) v(xstepped.xcore.hold_p) v(xstepped.xcore.hold_n) v(xstepped.trackb)
+ v(step_outp) v(step_outn)

.control
* Vectors that later plots read are made before the first analysis.
let failures = 0
let track_share = 0
let step_share = 0
let step_share_3fc = 0
let level_index = 1
let history_index = 1
let iteration = 0
let low = 0
let high = 0
let middle = 0
let held_low = -1
let held_high = 1
let flip_after_hits_mv = 0
let flip_after_misses_mv = 0

* LEVELS
* Baseline and 1 fC peak of the shaper, read 0.2 ns before rising edges, as the channel reads them.
tran 0.1n 300n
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
let peak = baseline - lowest
if baseline < 0 or peak < 0.01
  let failures = failures + 1
end
let threshold_level = baseline - peak/2
let three_fc_level = baseline - 3*peak
set threshold_value = $&threshold_level
set three_fc_value = $&three_fc_level
let threshold_mv = 1000*threshold_level
let three_fc_mv = 1000*three_fc_level
echo "threshold_level_mv = $&threshold_mv"
echo "three_fc_level_mv = $&three_fc_mv"

* HELD SHARE OF A 1 FC PEAK
* vref moves the quiet shaper output to the threshold level. The pin and hold_n are read at the same
* instants, 0.05 ns before each rising edge, from the quiet level to the lowest sample.
let vref_shift = vref_nominal - peak/2
alterparam vref_level = $&vref_shift
reset
tran 20p 300n 0 50p
let pin_quiet = -1
let hold_quiet = -1
meas tran pin_quiet find v(shaper_out) at=99.95n
meas tran hold_quiet find v(xcomparator.xcore.hold_n) at=99.95n
let pin_lowest = pin_quiet
let hold_lowest = hold_quiet
let edge_index = 1
while edge_index <= 19
  let edge = 99.95n + 10n*edge_index
  let pin_sample = -1
  let hold_sample = -1
  meas tran pin_sample find v(shaper_out) at=$&edge
  meas tran hold_sample find v(xcomparator.xcore.hold_n) at=$&edge
  if pin_sample < 0 or hold_sample < 0
    let failures = failures + 1
  end
  let pin_lowest = (pin_lowest + pin_sample - abs(pin_lowest - pin_sample))/2
  let hold_lowest = (hold_lowest + hold_sample - abs(hold_lowest - hold_sample))/2
  let edge_index = edge_index + 1
end
if pin_quiet - pin_lowest < 0.01
  let failures = failures + 1
end
let track_share = (hold_quiet - hold_lowest)/(pin_quiet - pin_lowest)
alterparam vref_level = $&vref_nominal
alterparam charge_current = 0

* STEP SHARE
* A 10 mV step on inp, from 5 mV under inn to 5 mV over it, at the threshold level and at the 3 fC
* level. The share is the change of hold_p - hold_n from the edge at 60 ns to the edge at 70 ns, over
* the step. The decision at 60 ns is a clear miss, because one on a zero difference can stay
* metastable for 3 ns at slow and shorten the window after it.
set levels = ( $threshold_value $three_fc_value )
set share_names = ( step_share step_share_3fc )
alterparam history = -0.005
foreach step_level $levels
  alterparam level = $step_level
  alterparam step = 0.01
  reset
  tran 20p 75n 0 50p
  let held_before = v(xstepped.xcore.hold_p) - v(xstepped.xcore.hold_n)
  meas tran before find held_before at=59.95n
  meas tran after find held_before at=69.95n
  let share = (after - before)/0.01
  if level_index = 1
    let step_share = share
  else
    let step_share_3fc = share
  end
  let level_index = level_index + 1
end
alterparam step = 0
alterparam history = 0

* DECISION MEMORY
* At the threshold level, five hits (history +5 mV) or five misses (-5 mV), then one decision at
* difference. A bisection on difference finds the held difference hold_p - hold_n where that decision
* flips. The held difference is read as trackb passes three quarters of vdd after the edge at 70 ns,
* where the switches have opened, because the holds go on tracking the pins until then. A reading at the
* clock edge put 0.3 mV of that late tracking into the figure at slow. A decision still unresolved at
* 74.5 ns, once the search is within 1 mV, is metastable, so its held difference is the flip point
* itself and the search stops there.
* decision_memory_mv is the flip point after hits less the flip point after misses, as a magnitude.
alterparam level = $threshold_value
set histories = ( 0.005 -0.005 )
foreach history $histories
  alterparam history = $history
  let low = -0.012 - $history
  let high = 0.012 - $history
  let held_low = -1
  let held_high = 1
  let iteration = 0
  while iteration < 12
    let middle = (low + high)/2
    alterparam difference = $&middle
    reset
    tran 20p 75n 0 50p
    let held = v(xstepped.xcore.hold_p) - v(xstepped.xcore.hold_n)
    let three_quarters = 0.75*v(vdd)[0]
    meas tran switch_open when v(xstepped.trackb)=$&three_quarters rise=1 from=69.9n
    meas tran held_at_edge find held at=$&switch_open
    meas tran decided_p find v(step_outp) at=74.5n
    meas tran decided_n find v(step_outn) at=74.5n
    let half = v(vdd)[0]/2
    if decided_p > half and decided_n < half
      let high = middle
      let held_high = held_at_edge
    else
      if decided_n > half and decided_p < half
        let low = middle
        let held_low = held_at_edge
      else
        if high - low < 0.001
          let held_low = held_at_edge
          let held_high = held_at_edge
        else
          let failures = failures + 1
        end
        let iteration = 12
      end
    end
    let iteration = iteration + 1
  end
  if held_low = -1 or held_high = 1
    let failures = failures + 1
  end
  if history_index = 1
    let flip_after_hits_mv = 500*(held_low + held_high)
  else
    let flip_after_misses_mv = 500*(held_low + held_high)
  end
  let history_index = history_index + 1
end
let decision_memory_mv = abs(flip_after_hits_mv - flip_after_misses_mv)

if failures = 0
  print track_share
  print step_share
  print step_share_3fc
  print flip_after_hits_mv
  print flip_after_misses_mv
  print decision_memory_mv
end
.endc
.end
