front end equivalent noise charge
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
* Iq1 is also the input of the noise analysis. Four 1 fC pulses 500 ns apart, each at another quarter of the clock period.
Cdet in 0 150f
Iq1 in 0 DC 0 AC 1 PULSE(0 200n 200.3n 1n 1n 4n 1)
Iq2 in 0 PULSE(0 200n 702.8n 1n 1n 4n 1)
Iq3 in 0 PULSE(0 200n 1205.3n 1n 1n 4n 1)
Iq4 in 0 PULSE(0 200n 1707.8n 1n 1n 4n 1)

xchannel in clk ib_csa ib_fb ib_sh vref vth hit vdd vdd vdd vdd vdd 0 channel

.control
* OUTPUT NOISE
* ngspice has no periodic noise analysis, so the comparator only loads the shaper as it does at the operating point
* (clk low, track switches closed). The result is an estimate of the ENC.
* The res_high_po bodies of the shaper network appear among the noise generators of this analysis.
noise v(xchannel.shaper_out) Iq1 dec 20 1k 1G
setplot noise2
let output_noise = onoise_total
set output_noise_value = "$&output_noise"

* PEAK PER ELECTRON
* Read 0.2 ns before rising clock edges, where the comparator kickback has settled, and the best of four phases is kept.
save v(xchannel.shaper_out)
tran 0.1n 2.2u
let output_noise = $output_noise_value
let height = 0
let failures = 0
let pulse_index = 0
while pulse_index < 4
  let start = 200n + 500n*pulse_index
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
  if baseline - lowest > height
    let height = baseline - lowest
  end
  let pulse_index = pulse_index + 1
end

* FIGURE
let electrons_per_fc = 1e-15/1.602176634e-19
let height_per_electron = height/electrons_per_fc
let enc_e = output_noise/height_per_electron
echo "output noise $&output_noise V rms, peak $&height V for 1 fC"
if failures = 0
  echo "enc_e = $&enc_e"
end
.endc
.end
