front end conversion gain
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
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Vth vth_src 0 {vref_nominal-0.05}
Rvth vth_src vth 10k
Cvth vth 0 100f

* DETECTOR
* Four 1 fC pulses 600 ns apart, each at another quarter of the clock period.
Cdet in 0 150f
Iq1 in 0 PULSE(0 200n 200.3n 1n 1n 4n 1)
Iq2 in 0 PULSE(0 200n 802.8n 1n 1n 4n 1)
Iq3 in 0 PULSE(0 200n 1405.3n 1n 1n 4n 1)
Iq4 in 0 PULSE(0 200n 2007.8n 1n 1n 4n 1)

xchannel in clk ib_csa ib_fb ib_sh vref vth hit vdd vdd vdd vdd vdd 0 channel

.save v(xchannel.shaper_out)
.control
tran 0.1n 2.6u

* PEAK BEFORE RISING EDGES
* The comparator kicks the shaper output at both clock edges, so the output is read 0.2 ns before each rising edge only.
* Sampling every 10 ns loses under 1 % of a 45 ns peak, and the best of four phases loses far less.
let gain = 0
let failures = 0
let pulse_index = 0
while pulse_index < 4
  let start = 200n + 600n*pulse_index
  let read_time = start - 0.2n
  let baseline = -1
  meas tran baseline find v(xchannel.shaper_out) at=$&read_time
  if baseline < 0
    let failures = failures + 1
  end
  let lowest = baseline
  let edge_index = 1
  while edge_index < 20
    let read_time = start + 10n*edge_index - 0.2n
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
  if baseline - lowest > gain
    let gain = baseline - lowest
  end
  let pulse_index = pulse_index + 1
end

* FIGURE
let gain_mv_fc = gain*1000
if failures = 0
  echo "gain_mv_fc = $&gain_mv_fc"
end

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
wrdata shaper_out.txt v(xchannel.shaper_out)
.endc
.end
