Comparator input tracking, a 20 mV step on inn at the start of a track window
.include ../circuits/comparator.spice
.include ../circuits/sr_latch.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* INPUTS
* Both inputs sit at the threshold level, half a 1 fC peak under the 1.1 V baseline (1.05 to 1.06 V). The
* step falls 1 ns after the rising edge at 40 ns, while the switches are open, so the isolation RC has
* settled before the next track window. The held input is read at the next six rising edges.
Vinp inp 0 1.055
Vinn inn 0 PWL(0 1.065 41n 1.065 41.1n 1.045)

* COMPARATOR AND LATCH
xcomparator clk inp inn outp outn vdd 0 comparator
xlatch outp outn hit hitb vdd 0 sr_latch

* WIRE LOADS
Cwire_clk clk 0 6f
Cwire_outp outp 0 1f
Cwire_outn outn 0 1f

.save v(xcomparator.xcore.hold_n) v(clk)

.control
tran 10p 101n
let failures = 0
meas tran held_before find v(xcomparator.xcore.hold_n) at=39.95n
let edge_index = 1
while edge_index <= 6
  let edge = 39.95n + 10n*edge_index
  let held = -1
  meas tran held find v(xcomparator.xcore.hold_n) at=$&edge
  if held < 0
    let failures = failures + 1
  end
  let fraction = (held_before - held)/0.02
  echo "fraction_$&edge_index = $&fraction"
  let edge_index = edge_index + 1
end
if failures > 0
  echo "track_failures = $&failures"
end
.endc
.end
