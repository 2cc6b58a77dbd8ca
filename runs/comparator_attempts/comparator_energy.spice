Comparator energy per decision: one clock cell with one core, and the same with a second core
.include ../circuits/comparator_clock.spice
.include ../circuits/comparator_core.spice
.include ../circuits/sr_latch.spice

* SUPPLY AND CLOCK
* Each comparator has its own zero-volt source, so its charge is read alone.
Vdd vdd 0 {vdd}
Vsupply_one vdd vdd_one 0
Vsupply_two vdd vdd_two 0
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* INPUTS
* The channel's quiet state: inp on the threshold half a 1 fC peak under the baseline, inn on the baseline,
* so every decision is a miss. Each input is behind 10 kOhm and 100 fF.
Vp inp_src 0 0.855
Rp inp_src inp 10k
Cp inp 0 100f
Vn inn_src 0 0.9
Rn inn_src inn 10k
Cn inn 0 100f

* ONE CORE
xclock_one clk evaluate_one reset_one track_one trackb_one vdd_one 0 comparator_clock
xcore_one inp inn trim_one evaluate_one reset_one track_one trackb_one outp_one outn_one vdd_one 0 comparator_core
xlatch_one outp_one outn_one hit_one hitb_one vdd 0 sr_latch

* TWO CORES ON ONE CLOCK
xclock_two clk evaluate_two reset_two track_two trackb_two vdd_two 0 comparator_clock
xcore_low inp inn trim_low evaluate_two reset_two track_two trackb_two outp_low outn_low vdd_two 0 comparator_core
xcore_high inp inn trim_high evaluate_two reset_two track_two trackb_two outp_high outn_high vdd_two 0 comparator_core
xlatch_low outp_low outn_low hit_low hitb_low vdd 0 sr_latch
xlatch_high outp_high outn_high hit_high hitb_high vdd 0 sr_latch

.save v(vdd) i(vsupply_one) i(vsupply_two)

.control
* Twenty periods after two to settle.
tran 20p 221n
let charge_one = -1
let charge_two = -1
meas tran charge_one integ i(vsupply_one) from=20n to=220n
meas tran charge_two integ i(vsupply_two) from=20n to=220n
let supply = v(vdd)[0]
if charge_one > 0 and charge_two > charge_one
  let energy_fj = charge_one*supply/20*1e15
  let second_core_fj = (charge_two - charge_one)*supply/20*1e15
  print energy_fj
  print second_core_fj
end
.endc
.end
