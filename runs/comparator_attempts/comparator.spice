.include comparator_clock.spice
.include comparator_core.spice

* One clock cell and one core. A second core for another threshold joins the same four phase lines.
.subckt comparator clk inp inn outp outn vdd vss
xclock clk evaluate reset track trackb vdd vss comparator_clock
xcore inp inn trim evaluate reset track trackb outp outn vdd vss comparator_core
.ends
