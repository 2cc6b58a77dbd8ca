Comparator at the level of 3 fC: delay at 5 mV, kickback and offset, inputs behind matched threshold networks
.include ../circuits/csa.spice
.include ../circuits/shaper.spice
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

.param ib_csa=250n ib_fb=250n ib_sh=250n
.param vref_nominal=1.1
.param level=0.8 step=0.005 ramp=0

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
* Gives the baseline and the 1 fC peak of this sample, with a comparator clocking as its load.
Vref vref_src 0 {vref_nominal}
Rvref vref_src vref 1k
Cvref vref 0 1p
Vth vth_src 0 {vref_nominal-0.04}
Rvth vth_src vth 10k
Cvth vth 0 100f
Cdet in 0 150f
Iq in 0 PULSE(0 200n 100.3n 1n 1n 4n 1)
xcsa in csa_out ib_csa ib_fb vdd 0 csa
xshaper csa_out shaper_out ib_sh vref vdd 0 shaper
xload clk vth shaper_out loadp loadn vdd 0 comparator
Cwire_shaper shaper_out 0 4f

* COMPARATOR AT THE 3 FC LEVEL
* Both inputs sit three 1 fC peaks under the baseline, each behind 10 kOhm and 100 fF like a threshold line.
* inp steps by step at 25 ns for the delay, or ramps by twice ramp over 800 ns from 20 ns for the offset.
Vp inp_src 0 PWL(0 {level-ramp} 20n {level-ramp} 25n {level-ramp} 25.2n {level-ramp+step} 820n {level+ramp+step})
Rp inp_src inp 10k
Cp inp 0 100f
Vn inn_src 0 {level}
Rn inn_src inn 10k
Cn inn 0 100f
xcomparator clk inp inn outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch
xflop clk hit 0 0 vdd vdd hit_sampled sky130_fd_sc_hd__dfxtp_1
Cwire_clk clk 0 6f
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f
Cwire_hit hit 0 3f

.save v(vdd) v(clk) v(shaper_out) v(inp) v(inn) v(inp_src) v(outp) v(outn) v(hit)

.control
* wrong_decisions is made before the first analysis, so it stays visible in every later plot.
let wrong_decisions = 0

* 3 FC LEVEL
* Baseline and peak read 0.2 ns before rising edges, as the channel reads them.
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
let level = baseline - 3*(baseline - lowest)
let level_mv = 1000*level
echo "level_mv = $&level_mv"
set reading_failures = "$&failures"
alterparam level = $&level

* DELAY AND KICKBACK
* A step of each sign at 25 ns, decided at the rising edge at 40 ns. The delay ends when the expected
* output is above half vdd and the other below it, both holding until clk falls. A wrong decision reads
* as the whole period, 10 ns, so that the delay rows fail on it while a mismatch sample whose offset
* exceeds the step still gives its offset. The kick is the largest excursion of inp or inn from its
* value at that edge over the whole period, both edges.
set steps = ( 0.005 -0.005 )
foreach step $steps
  alterparam step = $step
  reset
  tran 20p 51n
  let half = v(vdd)[0]/2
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
  if held > 0
    meas tran decision when margin=0 rise=last from=$&clock_rise to=$&clock_fall
    let delay_ns = (decision - clock_rise)*1e9
  else
    let wrong_decisions = wrong_decisions + 1
    let delay_ns = 10
  end
  let inp_error = v(inp) - v(inp_src)
  meas tran inp_start find inp_error at=40n
  meas tran inp_high max inp_error from=40n to=50n
  meas tran inp_low min inp_error from=40n to=50n
  meas tran inn_start find v(inn) at=40n
  meas tran inn_high max v(inn) from=40n to=50n
  meas tran inn_low min v(inn) from=40n to=50n
  let kick_p = (inp_high - inp_low + abs(inp_high + inp_low - 2*inp_start))/2
  let kick_n = (inn_high - inn_low + abs(inn_high + inn_low - 2*inn_start))/2
  let kick_mv = 500*(kick_p + kick_n + abs(kick_p - kick_n))
  if $reading_failures = 0
    print delay_ns
    print kick_mv
  end
end

* OFFSET
* inp ramps 24 mV over 800 ns, 0.3 mV a clock. With 0.6 of a step closed a window at slow, the holds
* trail the pins by about 0.2 mV there, and by about 0.1 mV or less at typical and fast. The offset is
* inp - inn midway between the edge that first decides hit and the one before it.
alterparam step = 0
alterparam ramp = 0.012
reset
tran 50p 822n
let half = v(vdd)[0]/2
meas tran hit_time when v(hit)=$&half rise=1 from=15n
let flip_edge = floor(hit_time/10n)*10n
let edge_before = flip_edge - 10n
let input = v(inp) - v(inn)
meas tran input_at_flip find input at=$&flip_edge
meas tran input_before find input at=$&edge_before
let offset_mv = 500*(input_at_flip + input_before)
if $reading_failures = 0
  print offset_mv
  print wrong_decisions
end
.endc
.end
