SR latch set and reset delay into the counter's first flip-flop
.include ../circuits/sr_latch.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500

* COMPARATOR OUTPUTS
* Both are low while the comparator resets, and one rises during evaluation: set at 20 ns, reset at 40 ns.
* A first reset at 5 ns takes the latch off the metastable point that its operating point finds.
Vs s_src 0 PULSE(0 {vdd} 20n 200p 200p 4.6n 100n)
Rs s_src s 1k
Vr r_src 0 PWL(0 0 5n 0 5.2n {vdd} 9.8n {vdd} 10n 0 40n 0 40.2n {vdd} 44.8n {vdd} 45n 0)
Rr r_src r 1k

xlatch s r hit hitb vdd 0 sr_latch
xflop clk hit 0 0 vdd vdd hit_sampled sky130_fd_sc_hd__dfxtp_1
Cwire_hit hit 0 3f

.save v(vdd) v(s) v(r) v(hit)

.control
tran 10p 50n
let half = v(vdd)[0]/2
let failures = 0

* SET
let set_start = -1
let set_end = -1
meas tran set_start when v(s)=$&half rise=1 from=19n
meas tran set_end when v(hit)=$&half rise=1 from=19n
if set_start < 0 or set_end < set_start
  let failures = failures + 1
end
let delay_ns = (set_end - set_start)*1e9
if failures = 0
  print delay_ns
end

* RESET
let reset_start = -1
let reset_end = -1
meas tran reset_start when v(r)=$&half rise=1 from=39n
meas tran reset_end when v(hit)=$&half fall=1 from=39n
if reset_start < 0 or reset_end < reset_start
  let failures = failures + 1
end
let delay_ns = (reset_end - reset_start)*1e9
if failures = 0
  print delay_ns
end
.endc
.end
