CSA step response at 1 fC and 4 fC, shaper input network as load
.include ../circuits/csa.spice
.include ../circuits/shaper_network.spice

.param vref_nominal=1.1 charge_current=200n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Icsa vdd ib_csa DC 250n
Rcsa vdd ib_csa 80Meg
Ifb vdd ib_fb DC 250n
Rfb vdd ib_fb 80Meg

* DETECTOR
* 200 nA for 4 ns plus two 1 ns edges is 1 fC, centred 2.5 ns after the start at 100 ns.
Cdet in 0 150f
Iq in 0 PULSE(0 {charge_current} 100n 1n 1n 4n 1)

* LOAD
* The shaper's own input network, with its summing node and output held at vref as the OTA holds them.
xload csa_out sum shaper_out shaper_network
Vsum sum 0 {vref_nominal}
Vout shaper_out 0 {vref_nominal}

* CSA
xcsa in csa_out ib_csa ib_fb vdd 0 csa

* WIRE LOADS
Cwire_in in 0 6f
Cwire_csa csa_out 0 4f

.save v(csa_out)

.control
set wr_singlescale
tran 0.05n 1.1u
linearize v(csa_out)
wrdata csa_1fc.txt v(csa_out)
alterparam charge_current=800n
reset
tran 0.05n 1.1u
linearize v(csa_out)
wrdata csa_4fc.txt v(csa_out)
.endc
.end
