Comparator alone, delay at 5 mV of either sign with both inputs near the threshold level
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

.param level=1.06 step=0.005

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* INPUTS
* Matched 10 kOhm and 100 fF on both sides, as the threshold line sees it. inp steps at 25 ns.
Vp inp_src 0 PWL(0 {level} 25n {level} 25.2n {level+step})
Rp inp_src inp 10k
Cp inp 0 100f
Vn inn_src 0 {level}
Rn inn_src inn 10k
Cn inn 0 100f

xcomparator clk inp inn outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch
xflop clk hit 0 0 vdd vdd hit_sampled sky130_fd_sc_hd__dfxtp_1
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f
Cwire_hit hit 0 3f

.save v(vdd) v(clk) v(outp) v(outn)

.control
let wrong_decisions = 0
set steps = ( 0.005 -0.005 )
foreach step $steps
  alterparam step = $step
  reset
  tran 20p 47n
  let half = v(vdd)[0]/2
  * The margin is the smaller distance of the two outputs from half vdd, expected output high.
  if $step > 0
    let high = v(outp) - half
    let low = half - v(outn)
  else
    let high = v(outn) - half
    let low = half - v(outp)
  end
  let margin = (high + low - abs(high - low))/2
  meas tran clock_rise when v(clk)=$&half rise=1 from=39n
  meas tran clock_fall when v(clk)=$&half fall=1 from=41n
  meas tran held find margin at=$&clock_fall
  * A wrong or missing decision leaves no window, so the decision measure fails and voids the run.
  let window_end = clock_fall
  if held <= 0
    let wrong_decisions = wrong_decisions + 1
    let window_end = clock_rise + 1p
  end
  meas tran decision when margin=0 rise=last from=$&clock_rise to=$&window_end
  let delay_ns = (decision - clock_rise)*1e9
  print delay_ns
end
print wrong_decisions
.endc
.end
