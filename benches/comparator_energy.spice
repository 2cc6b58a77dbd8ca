Comparator energy a decision and clock phases, one clock cell with one core and one with two cores
.include ../circuits/comparator_clock.spice
.include ../circuits/comparator_core.spice
.include ../circuits/sr_latch.spice

.param level=1.06

* SUPPLY AND CLOCK
* Each cell has its own zero-volt source, so its charge is read alone. The lines between the cells carry
* the same estimated stubs as the comparator parent.
Vdd vdd 0 {vdd}
Vclock_one vdd vdd_clock_one 0
Vcore_one vdd vdd_core_one 0
Vclock_two vdd vdd_clock_two 0
Vcore_low vdd vdd_core_low 0
Vcore_high vdd vdd_core_high 0
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Cwire_clk clk 0 6f

* INPUTS
* The channel's quiet state: inp on the threshold, half a 1 fC peak under the baseline, and inn on the
* baseline, so every decision is a miss. Each input is behind 10 kOhm and 100 fF.
Vp inp_src 0 {level}
Rp inp_src inp 10k
Cp inp 0 100f
Vn inn_src 0 {level+0.035}
Rn inn_src inn 10k
Cn inn 0 100f

* ONE CORE
xclock_one clk undecided_one 0 evaluate_one restore_one idle_one reset_one track_one trackb_one vdd_clock_one 0 comparator_clock
xcore_one inp inn trim_one evaluate_one restore_one idle_one reset_one track_one trackb_one undecided_one outp_one outn_one vdd_core_one 0 comparator_core
xlatch_one outp_one outn_one hit_one hitb_one vdd 0 sr_latch
Cwire_one_evaluate evaluate_one 0 0.5f
Cwire_one_restore restore_one 0 0.5f
Cwire_one_idle idle_one 0 0.5f
Cwire_one_reset reset_one 0 0.5f
Cwire_one_track track_one 0 0.5f
Cwire_one_trackb trackb_one 0 0.5f
Cwire_one_undecided undecided_one 0 0.5f

* TWO CORES ON ONE CLOCK
* The second core sees inp above inn, so the two cores decide differently every period.
Vp_high inp_high_src 0 {level+0.07}
Rp_high inp_high_src inp_high 10k
Cp_high inp_high 0 100f
xclock_two clk undecided_low undecided_high evaluate_two restore_two idle_two reset_two track_two trackb_two vdd_clock_two 0 comparator_clock
xcore_low inp inn trim_low evaluate_two restore_two idle_two reset_two track_two trackb_two undecided_low outp_low outn_low vdd_core_low 0 comparator_core
xcore_high inp_high inn trim_high evaluate_two restore_two idle_two reset_two track_two trackb_two undecided_high outp_high outn_high vdd_core_high 0 comparator_core
xlatch_low outp_low outn_low hit_low hitb_low vdd 0 sr_latch
xlatch_high outp_high outn_high hit_high hitb_high vdd 0 sr_latch
* The second core sits on the clock cell's other side, and its lines pass the cell, about 10 um of metal 2 each.
Cwire_two_evaluate evaluate_two 0 1.5f
Cwire_two_restore restore_two 0 1.5f
Cwire_two_idle idle_two 0 1.5f
Cwire_two_reset reset_two 0 1.5f
Cwire_two_track track_two 0 1.5f
Cwire_two_trackb trackb_two 0 1.5f
Cwire_two_undecided_low undecided_low 0 0.5f
Cwire_two_undecided_high undecided_high 0 1.5f

.save v(vdd) v(clk) v(trackb_two) v(evaluate_two) v(outn_low) v(outp_high)
+ i(vclock_one) i(vcore_one) i(vclock_two) i(vcore_low) i(vcore_high)

.control
* Twenty periods after two to settle.
tran 10p 221n 0 50p
let failures = 0
let supply = v(vdd)[0]
let half = supply/2
set cells = ( clock_one core_one clock_two core_low core_high )
foreach cell $cells
  let charge_$cell = -1
  meas tran charge_$cell integ i(v$cell) from=20n to=220n
  if charge_$cell <= 0
    let failures = failures + 1
  end
end
let clock_fj = charge_clock_one*supply/20*1e15
let core_fj = charge_core_one*supply/20*1e15
let energy_fj = clock_fj + core_fj
let second_core_fj = (charge_clock_two + charge_core_low + charge_core_high - charge_clock_one - charge_core_one)*supply/20*1e15

* CLOCK PHASES
* gap_ps is the time from the switches opening (trackb at half vdd) to the tails turning on (evaluate at
* half vdd), with two cores as load. track_window_ns runs from trackb falling through half vdd to the next
* rising clock edge, the decisions being a miss on the low core and a hit on the high one.
meas tran clock_rise when v(clk)=$&half rise=20
meas tran open when v(trackb_two)=$&half rise=1 from=$&clock_rise
meas tran tail_on when v(evaluate_two)=$&half rise=1 from=$&clock_rise
meas tran close when v(trackb_two)=$&half fall=1 from=$&open
let gap_ps = (tail_on - open)*1e12
let track_window_ns = (clock_rise + 10n - close)*1e9
meas tran low_decided find v(outn_low) at=214.5n
meas tran high_decided find v(outp_high) at=214.5n
if low_decided < half or high_decided < half or open < clock_rise or close < open
  let failures = failures + 1
end
if failures = 0
  print energy_fj
  print clock_fj
  print core_fj
  print second_core_fj
  print gap_ps
  print track_window_ns
end
.endc
.end
