front end loop stability
.include ../circuits/csa_amp.spice
.include ../circuits/csa_feedback.spice
.include ../circuits/shaper_ota.spice
.include ../circuits/shaper_network.spice
.include ../circuits/comparator.spice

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
Vclk clk_src 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
Rclk clk_src clk 500
Vth vth_src 0 {vref_nominal-0.05}
Rvth vth_src vth 10k
Cvth vth 0 100f

* CSA LOOP
* The probe opens the wire from the amplifier output to the feedback leaf. Its DC value is zero, so the operating point stays closed.
Cdet in 0 150f
xamp in csa_drive ib_csa vdd 0 csa_amp
Vcsa_probe csa_drive csa_out DC 0 AC 0
Icsa_probe 0 csa_drive DC 0 AC 0
xfeedback csa_out in ib_fb vdd 0 csa_feedback

* SHAPER LOOP
xota vref sum shaper_drive ib_sh vdd 0 shaper_ota
Vshaper_probe shaper_drive shaper_out DC 0 AC 0
Ishaper_probe 0 shaper_drive DC 0 AC 0
xnetwork csa_drive sum shaper_out shaper_network
xcomparator clk vth shaper_out outp outn vdd 0 comparator

.control
* Tian's double injection, one run with the voltage probe and one with the current probe for each loop.
* Each loop is measured in both clock phases, because the comparator track switches load the shaper output only while clk is low.
op
let supply = v(vdd)
set supply_value = "$&supply"
* Loop counters and worst margins are shell variables, because vectors stay behind in the plot of
* the analysis that made them. A loop whose crossing is not found keeps 1000 and prints nothing.
set csa_worst = 1000
set shaper_worst = 1000
foreach phase low high
  strcmp phase_order $phase high
  if $phase_order = 0
    alter @Vclk[pulse] = [ $supply_value $supply_value 0 200p 200p 4.8n 10n ]
  end
  foreach stage csa shaper
    strcmp stage_order $stage csa
    if $stage_order = 0
      set other = shaper
    else
      set other = csa
    end
    alter V{$other}_probe acmag = 0
    alter I{$other}_probe acmag = 0
    alter V{$stage}_probe acmag = 1
    alter I{$stage}_probe acmag = 0
    ac dec 20 1 10G
    set voltage_plot = $curplot
    alter V{$stage}_probe acmag = 0
    alter I{$stage}_probe acmag = 1
    ac dec 20 1 10G
    let v1 = {$voltage_plot}.v({$stage}_drive)
    let i1 = {$voltage_plot}.i(v{$stage}_probe)
    let v2 = v({$stage}_drive)
    let i2 = i(v{$stage}_probe)
    let loop = -1/(1-1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let crossing = -1
    meas ac crossing when loop_db=0 cross=last
    if crossing > 0
      meas ac margin find loop_phase at=crossing
      let margin = 180 + margin
      echo "clock $phase: $stage loop crosses 0 dB at $&crossing Hz with $&margin deg"
      if $stage_order = 0
        if margin < $csa_worst
          set csa_worst = "$&margin"
        end
      else
        if margin < $shaper_worst
          set shaper_worst = "$&margin"
        end
      end
    end
  end
end

* FIGURES
let csa_pm = $csa_worst
let shaper_pm = $shaper_worst
if csa_pm < 1000
  echo "csa_phase_margin_deg = $&csa_pm"
end
if shaper_pm < 1000
  echo "shaper_phase_margin_deg = $&shaper_pm"
end
.endc
.end
