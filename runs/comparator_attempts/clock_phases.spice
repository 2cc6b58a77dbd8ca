Comparator clock alone: phase gaps with two cores as its load
.include ../circuits/comparator_clock.spice
.include ../circuits/comparator_core.spice
.include ../circuits/sr_latch.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* TWO CORES
* Both on the same four phase lines, as for two thresholds, with their inputs behind threshold networks
* 5 mV apart near the threshold level.
Vp inp_src 0 0.86
Rp inp_src inp 10k
Cp inp 0 100f
Vn inn_src 0 0.855
Rn inn_src inn 10k
Cn inn 0 100f
xclock clk evaluate reset track trackb vdd 0 comparator_clock
xlow inp inn trim_low evaluate reset track trackb outp_low outn_low vdd 0 comparator_core
xhigh inp inn trim_high evaluate reset track trackb outp_high outn_high vdd 0 comparator_core
xlatch_low outp_low outn_low hit_low hitb_low vdd 0 sr_latch
xlatch_high outp_high outn_high hit_high hitb_high vdd 0 sr_latch

.save v(vdd) v(clk) v(evaluate) v(track) v(trackb)

.control
* Four clock periods from 20 ns. The switches are open once track is below 10 % and trackb above 90 %
* of vdd, and the tails are on once evaluate is above 10 %. The gaps are taken at the worst of the four.
tran 10p 61n
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply
let open_gap_ps = 1e6
let close_gap_ps = 1e6
let failures = 0
let period = 0
while period < 4
  let start = 20n + 10n*period - 1n
  let track_off = -1
  let trackb_off = -1
  let evaluate_on = -1
  meas tran track_off when v(track)=$&low fall=1 from=$&start
  meas tran trackb_off when v(trackb)=$&high rise=1 from=$&start
  meas tran evaluate_on when v(evaluate)=$&low rise=1 from=$&start
  let fall_start = start + 5n
  let evaluate_off = -1
  let track_on = -1
  let trackb_on = -1
  meas tran evaluate_off when v(evaluate)=$&low fall=1 from=$&fall_start
  meas tran track_on when v(track)=$&low rise=1 from=$&fall_start
  meas tran trackb_on when v(trackb)=$&high fall=1 from=$&fall_start
  if track_off < 0 or trackb_off < 0 or evaluate_on < 0 or evaluate_off < 0 or track_on < 0 or trackb_on < 0
    let failures = failures + 1
  end
  let switches_open = (track_off + trackb_off + abs(track_off - trackb_off))/2
  let switches_close = (track_on + trackb_on - abs(track_on - trackb_on))/2
  let open_gap = (evaluate_on - switches_open)*1e12
  let close_gap = (switches_close - evaluate_off)*1e12
  let open_gap_ps = (open_gap_ps + open_gap - abs(open_gap_ps - open_gap))/2
  let close_gap_ps = (close_gap_ps + close_gap - abs(close_gap_ps - close_gap))/2
  let period = period + 1
end
if failures = 0
  print open_gap_ps
  print close_gap_ps
end
.endc
.end
