load comparator_core

# Coordinates are in um. The pair's axis is x = 0, with the local_p side on the left and the trim side
# its mirror image on the right. The pair's phase lines enter at the bottom edge, restore and reset
# at the right-hand side of the latch, and the outputs leave at the top.

# Source and drain strips without metal1, contacted only where a route lands
set bare_strips {viasrc 0 viadrn 0}

proc draw {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc mirrored {layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    draw $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via1 {x y} {
    foreach layer {metal1 metal2} {
        draw $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    draw metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    draw metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc mirrored_via {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] $y
}

# Metal1 and contacts along a source or drain strip
proc strip {x y1 y2} {
    draw metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    draw mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
}

proc mirrored_strip {x y1 y2} {
    strip $x $y1 $y2
    strip [expr {-$x}] $y1 $y2
}

proc half_width {l} {
    expr {0.79 + ($l - 0.15) / 2}
}

proc half_height {type w} {
    expr {$w / 2.0 + ($type eq "nfet" ? 0.63 : 0.655)}
}

# One device with its own guard ring, centred on (x, y), with the gate contact on the given side.
# Where two rings of different heights share a side, both leave that side without contacts,
# because Magic refuses a contact that only partly overlaps plain tap from another cell.
proc mos {name type x y w l contact {options {}}} {
    set corner_x [expr {$x - [half_width $l]}]
    set corner_y [expr {$y - [half_height $type $w]}]
    box [format %.3fum $corner_x] [format %.3fum $corner_y] [format %.3fum $corner_x] [format %.3fum $corner_y]
    set generator sky130::sky130_fd_pr__${type}_01v8
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] \
        [list w $w l $l nf 1 topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]] \
        $::bare_strips $options]
}

proc mirrored_mos {name type x y w l contact {options {}} {mirror_options {}}} {
    mos ${name}_p $type -$x $y $w $l $contact $options
    mos ${name}_n $type $x $y $w $l $contact $mirror_options
}

# The left-hand capacitors are flipped, so that each top plate faces the axis and each
# bottom plate contact column faces the outer edge.
proc mim {name x y flipped w l} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    if {$flipped} {
        select cell $name
        sideways
    }
    select clear
}

# FLOOR PLAN
set edge 0.0
set trackb_y 0.62
set device_base 0.9
set tail_y [expr {$device_base + [half_height nfet 1.0]}]
set idle_row [expr {$device_base + 2 * [half_height nfet 1.0]}]
set source_reset_y [expr {$idle_row + [half_height nfet 0.42]}]
set source_reset_top [expr {$idle_row + 2 * [half_height nfet 0.42]}]
set switch_x 2.4
set dummy_x 3.98
set switch_y [expr {$device_base + [half_height pfet 3]}]
set dummy_y [expr {$device_base + [half_height pfet 1.8]}]
set switch_top [expr {$device_base + 2 * [half_height pfet 3]}]
set hold_strip [expr {$switch_x - 0.22}]
set hold_trunk 2.75
set local_strip [expr {$switch_x + 0.22}]
set vss_x 5.0
set vdd_x 5.45
set pair_base [expr {$switch_top + 0.56}] ;# keeps the pair's tap implant off the switch n-well
set supply_link [expr {$pair_base - 0.25}]
set pair_width 5
set pair_half [half_height nfet $pair_width]
set lower_y [expr {$pair_base + $pair_half}]
set pair_middle [expr {$pair_base + 2 * $pair_half}]
set upper_y [expr {$pair_middle + $pair_half}]
set pair_top [expr {$pair_middle + 2 * $pair_half}]
set phase_pads [expr {$device_base + 0.515}]

# Pair strips: sources outside, drains inside
set source_strip 1.93
set drain_strip 0.57
set riser_x 0.9
set upper_contacts [list [expr {$upper_y - 1.595}] [expr {$upper_y + 1.285}]]
set lower_gates [expr {$pair_base + 0.51}]
set upper_gates [expr {$pair_top - 0.51}]

# Hold crossing band above the pair
set shield_low [expr {$pair_top + 0.44}]
set hold_p_y [expr {$shield_low + 0.55}]
set hold_n_y [expr {$hold_p_y + 0.55}]
set shield_high [expr {$hold_n_y + 0.55}]

# Latch rows
set input_base [expr {$shield_high + 0.5}]
set input_y [expr {$input_base + [half_height pfet 2]}]
set input_gates [expr {$input_base + 0.515}]
set precharge_x 2.37
set precharge_y [expr {$input_base + [half_height pfet 0.42]}]
set restore_y [expr {$input_base + 1.4}]
# The wider cross-coupled rings stretch away from the gap between the rows: the PMOS row is aligned
# at its top and the NMOS row at its bottom, so every gate pad of a row sits at one height.
set cross_p_y [expr {$input_y + [half_height pfet 2] + 0.44 + [half_height pfet 1.68]}]
set detect_p_y [expr {$cross_p_y + [half_height pfet 1.68] - [half_height pfet 0.84]}]
set detect_n_y [expr {$detect_p_y + [half_height pfet 0.84] + 0.55 + [half_height nfet 0.42]}] ;# as close as the n-well and p-well allow
set cross_n_y [expr {$detect_n_y - [half_height nfet 0.42] + [half_height nfet 0.84]}]
set reset_y [expr {$cross_n_y + [half_height nfet 0.84] - [half_height nfet 0.42]}]

# PHASE LINES
# track along the bottom edge, trackb above it
draw metal2 [expr {-$dummy_x - 0.16}] $edge [expr {$dummy_x + 0.16}] [expr {$edge + 0.14}]
mirrored_via via1 $dummy_x [expr {$edge + 0.16}]
mirrored metal1 [expr {$dummy_x - 0.07}] [expr {$edge + 0.16}] [expr {$dummy_x + 0.07}] $phase_pads
draw metal2 [expr {-$switch_x - 0.16}] [expr {$trackb_y - 0.07}] [expr {$switch_x + 0.16}] [expr {$trackb_y + 0.07}]
mirrored_via via1 $switch_x $trackb_y
mirrored metal1 [expr {$switch_x - 0.07}] $trackb_y [expr {$switch_x + 0.07}] $phase_pads
mirrored_via via1 1.2 $trackb_y
mirrored metal1 1.13 $edge 1.27 $trackb_y

# evaluate on metal1 and idle on metal3 straight up the axis
draw metal1 -0.07 $edge 0.07 [expr {$phase_pads - 0.1}]
set idle_pad [expr {$idle_row + 0.51}]
via1 0 $idle_pad
via2 0 $idle_pad
draw metal3 -0.15 $edge 0.15 $idle_pad

# TAIL AND SOURCE RESET
mos tail nfet 0 $tail_y 1.0 0.15 bottom
mos source_reset nfet 0 $source_reset_y 0.42 0.15 bottom
set tail_contact [expr {$device_base + 1.285}]
set reset_contact [expr {$idle_row + 0.995}]
draw locali -0.875 [expr {$tail_contact - 0.2}] -0.135 [expr {$tail_contact + 0.2}]
mirrored locali 0.515 $source_reset_top 0.685 $pair_base
strip 0.22 [expr {$device_base + 0.815}] [expr {$device_base + 1.755}]
strip 0.22 [expr {$idle_row + 0.815}] [expr {$idle_row + 1.175}]
strip -0.22 [expr {$idle_row + 0.815}] [expr {$idle_row + 1.175}]

# Common source: the outer pair strips, a bar across the lower row and one leg down the axis to the
# source reset. A short leg on the right reaches the tail, and a metal2 stub on the left mirrors it.
set source_bar [expr {$lower_y - 0.6}]
set source_top [expr {[lindex $upper_contacts 0] + 0.3}]
mirrored metal1 [expr {$source_strip - 0.115}] [expr {$source_bar - 0.16}] [expr {$source_strip + 0.115}] [expr {$source_top + 0.115}]
mirrored_via mcon $source_strip $source_bar
mirrored_via mcon $source_strip $source_top
mirrored_via via1 $source_strip $source_bar
draw metal2 -$source_strip [expr {$source_bar - 0.07}] $source_strip [expr {$source_bar + 0.07}]
via1 0.4 $tail_contact
via1 0.4 $reset_contact
foreach y [list $tail_contact $reset_contact] {
    draw metal2 -0.56 [expr {$y - 0.16}] -0.24 [expr {$y + 0.16}]
}
mirrored metal2 0.33 $tail_contact 0.47 $reset_contact
draw metal2 -0.4 [expr {$reset_contact - 0.07}] 0.4 [expr {$reset_contact + 0.07}]
draw metal2 -0.07 $reset_contact 0.07 $source_bar

# Source reset drain to vdd, which comes down beside the pair and under it on metal2. The right-hand
# stub only mirrors the left one.
draw metal1 -0.335 [expr {$reset_contact - 0.115}] -1.3 [expr {$reset_contact + 0.115}]
draw metal1 0.7 [expr {$reset_contact - 0.115}] 1.3 [expr {$reset_contact + 0.115}]
mirrored metal1 1.185 [expr {$reset_contact - 0.115}] 1.415 $supply_link
mirrored_via via1 1.3 $supply_link
mirrored metal2 1.3 [expr {$supply_link - 0.07}] $vdd_x [expr {$supply_link + 0.07}]
mirrored_via via1 $vdd_x $supply_link

# Drains from the pair up to the latch inputs on metal3
set drain_jog [expr {$lower_y + 0.7}]
mirrored metal3 [expr {$riser_x - 0.15}] $drain_jog [expr {$riser_x + 0.15}] $input_gates
mirrored_via via2 $riser_x $input_gates
mirrored_via via1 $riser_x $input_gates

# SUPPLY LINES
# vss and vdd run on metal1 up both sides of the pair, so each side sees the same supplies.
mirrored metal1 [expr {$vdd_x - 0.115}] $supply_link [expr {$vdd_x + 0.115}] $input_base
mirrored metal1 [expr {$vss_x - 0.115}] $pair_base [expr {$vss_x + 0.115}] $reset_y
mirrored_via via1 $vdd_x $input_base
mirrored metal2 1.2 [expr {$input_base - 0.07}] $vdd_x [expr {$input_base + 0.07}]
mirrored_via via1 1.2 $input_base
mirrored_via mcon 1.2 $input_base
foreach y [list [expr {$pair_base + 0.3}] $pair_middle [expr {$pair_top - 0.3}]] {
    mirrored_via mcon $vss_x $y
}

# PREAMPLIFIER PAIR
# Cross-quad: hold_p drives the lower left and upper right devices, hold_n the other two. Each row
# ends in a dummy tied off to vss. The lower row has its gate contacts below, the upper row above.
foreach {name x y contact} [list \
    pair_dummy_lower_left -3.75 $lower_y bottom \
    pair_p1 -1.25 $lower_y bottom \
    pair_n1 1.25 $lower_y bottom \
    pair_dummy_lower_right 3.75 $lower_y bottom \
    pair_dummy_upper_left -3.75 $upper_y top \
    pair_n2 -1.25 $upper_y top \
    pair_p2 1.25 $upper_y top \
    pair_dummy_upper_right 3.75 $upper_y top] {
    mos $name nfet $x $y $pair_width 1.07 $contact
}

# Dummy terminals to their rings
foreach {y gate ring} [list $lower_y $lower_gates $pair_base $upper_y $upper_gates $pair_top] {
    mirrored locali 2.415 [expr {$y - 0.8}] 3.155 [expr {$y + 0.8}]
    mirrored locali 4.345 [expr {$y - 0.8}] 5.085 [expr {$y + 0.8}]
    mirrored locali 3.65 $gate 3.85 $ring
}

# Drains, contacted only at their jogs. The upper-row jogs cross the axis at two heights and are
# otherwise mirror images.
mirrored_via mcon $drain_strip $drain_jog
mirrored_via via1 $drain_strip $drain_jog
mirrored metal2 $drain_strip [expr {$drain_jog - 0.07}] $riser_x [expr {$drain_jog + 0.07}]
mirrored_via via2 $riser_x $drain_jog
set drain_p_jog [expr {$upper_y - 0.8}]
set drain_n_jog [expr {$upper_y + 0.2}]
foreach side {1 -1} y [list $drain_p_jog $drain_n_jog] {
    set from [expr {$side * $drain_strip}]
    set to [expr {-$side * $riser_x}]
    mcon $from $y
    via1 $from $y
    draw metal2 $from [expr {$y - 0.07}] $to [expr {$y + 0.07}]
    via2 $to $y
}

# Short vss lines above and below the crossing give each jog one drain neighbour and one vss
# neighbour. Without them the upper jog alone couples to the hold band shield.
foreach y [list [expr {$drain_p_jog - 1.2}] [expr {$drain_n_jog + 1.2}]] {
    mcon 0 $y
    via1 0 $y
    draw metal2 -1.1 [expr {$y - 0.07}] 1.1 [expr {$y + 0.07}]
}

# HOLDS
# Lower gates straight in from the switches on metal2
set hold_low $lower_gates
mirrored_via via1 1.25 $hold_low
mirrored metal2 1.25 [expr {$hold_low - 0.07}] $hold_trunk [expr {$hold_low + 0.07}]
mirrored_via via1 $hold_strip $hold_low
mirrored_via via2 $hold_trunk $hold_low

# Upper gates cross above the pair. Each gate riser reaches the upper track, so each hold passes once
# over and once under the other. Grounded metal2 lines on both sides make the two tracks see the same
# neighbours.
mirrored metal1 1.18 $upper_gates 1.32 [expr {$hold_n_y + 0.16}]
foreach side {-1 1} y [list $hold_p_y $hold_n_y] {
    via1 [expr {-$side * 1.25}] $y
    draw metal2 [expr {$side * $hold_trunk}] [expr {$y - 0.07}] [expr {-$side * 1.25}] [expr {$y + 0.07}]
    via2 [expr {$side * $hold_trunk}] $y
}
mirrored metal1 1.09 [expr {$hold_p_y + 0.16}] 1.41 [expr {$hold_n_y + 0.16}]
foreach y [list $shield_low $shield_high] {
    draw metal2 -$vdd_x [expr {$y - 0.07}] $vdd_x [expr {$y + 0.07}]
    mirrored_via via1 $vss_x $y
}

# Hold trunks over the inner ends of the dummies
mirrored metal3 [expr {$hold_trunk - 0.15}] $hold_low [expr {$hold_trunk + 0.15}] [expr {$hold_n_y + 0.165}]

# TRACK SWITCHES AND DUMMIES
# Each switch shares its n-well and ring with its dummy, tied to the local node. The held input
# leaves from the inner switch strip, and every other strip is the local node.
mirrored_mos switch pfet $switch_x $switch_y 3 0.15 bottom {glc 0} {grc 0}
mirrored_mos dummy pfet $dummy_x $dummy_y 1.8 0.15 bottom {grc 0} {glc 0}
set hold_contact [expr {$device_base + 3.605}]
mirrored_via mcon $hold_strip $hold_contact
mirrored metal1 [expr {$hold_strip - 0.07}] $hold_contact [expr {$hold_strip + 0.07}] $hold_low

# Local node bar across the switch and dummy, on to the ring and the resistor
set local_bar [expr {$device_base + 1.6}]
set local_ring [expr {$dummy_x + 0.79}]
set local_corner 8.86
mirrored metal1 [expr {$local_strip - 0.145}] [expr {$local_bar - 0.115}] [expr {$local_corner + 0.115}] [expr {$local_bar + 0.115}]
foreach x [list $local_strip [expr {$dummy_x - 0.22}] [expr {$dummy_x + 0.22}] $local_ring] {
    mirrored_via mcon $x $local_bar
}
set local_low 0.6
mirrored metal1 [expr {$local_corner - 0.115}] $local_low [expr {$local_corner + 0.115}] $local_bar

# ISOLATION RESISTORS
set resistor_x 13.82
foreach side {-1 1} suffix {p n} {
    set corner [list [expr {$side * $resistor_x - 0.74}]um 0um]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 isolate_r$suffix \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 20}]
}
mirrored metal1 [expr {$local_corner - 0.115}] [expr {$local_low - 0.115}] [expr {$resistor_x + 0.125}] [expr {$local_low + 0.115}]
mirrored metal1 [expr {$resistor_x - 0.125}] $local_low [expr {$resistor_x + 0.125}] 1.0

# CAPACITORS
# The bottom plates are vss. Their contact columns sit over the resistor rings and reach them
# through a via stack. Bottom plates keep 1.2 um apart (capm.2b), and every other metal3 keeps
# 1.34 um from the MIM plates (capm.11).
set iso_x 8.9
set hold_x 7.8
set iso_y $device_base
set hold_y [expr {$iso_y + 5.5}]
mim isolate_cp [expr {-$iso_x - 5.76}] $iso_y 1 3.9 3.9
mim isolate_cn $iso_x $iso_y 0 3.9 3.9
mim hold_p [expr {-$hold_x - 6.86}] $hold_y 1 5 5.4
mim hold_n $hold_x $hold_y 0 5 5.4

# Top plates to the local bar and the hold trunks on metal4
set local_landing $local_bar
mirrored_via via1 7.4 $local_landing
mirrored_via via2 7.4 $local_landing
mirrored_via via3 7.4 $local_landing
mirrored metal4 7.4 [expr {$local_landing - 0.2}] [expr {$iso_x + 1.0}] [expr {$local_landing + 0.2}]
set hold_landing [expr {$hold_y + 3.2}]
mirrored_via via3 $hold_trunk $hold_landing
mirrored metal4 $hold_trunk [expr {$hold_landing - 0.2}] [expr {$hold_x + 1.0}] [expr {$hold_landing + 0.2}]

# Bottom plates down to the resistor rings
set plate_x [expr {$resistor_x + 0.74}]
foreach y [list [expr {$iso_y + 2.15}] [expr {$hold_y + 3.2}]] {
    mirrored_via mcon $plate_x $y
    mirrored_via via1 $plate_x $y
    mirrored_via via2 $plate_x $y
}

# LATCH INPUTS AND PRECHARGE
# The precharge rings are shorter than the input rings, so the side they share has no contacts.
mos input_p pfet -0.79 $input_y 2 0.15 bottom {glc 0}
mos input_n pfet 0.79 $input_y 2 0.15 bottom {grc 0}
draw locali -0.655 [expr {$input_y - 0.3}] 0.655 [expr {$input_y + 0.7}]
mirrored_mos precharge pfet $precharge_x $precharge_y 0.42 0.15 bottom {grc 0} {glc 0}
mirrored locali [expr {$precharge_x + 0.135}] [expr {$precharge_y + 0.05}] [expr {$precharge_x + 0.875}] [expr {$precharge_y + 0.35}]

# Precharge drains to the input gates
set precharge_strip [expr {$precharge_x - 0.22}]
set precharge_jog [expr {$precharge_y + 0.18}]
mirrored_strip $precharge_strip $precharge_y [expr {$precharge_y + 0.36}]
mirrored metal1 [expr {$riser_x - 0.07}] [expr {$precharge_jog - 0.115}] $precharge_strip [expr {$precharge_jog + 0.115}]
mirrored metal1 [expr {$riser_x - 0.07}] $input_gates [expr {$riser_x + 0.07}] $precharge_jog

# restore on metal3 across the input row and out to the right-hand side. On metal2 it would couple
# more to outp than to outn, whose cross track is higher. The left end reaches over the hold_p trunk
# as the line passes over the hold_n trunk.
mirrored_via via1 $precharge_x $input_gates
mirrored metal2 [expr {$precharge_x - 0.07}] $input_gates [expr {$precharge_x + 0.07}] $restore_y
mirrored_via via2 $precharge_x $restore_y
set side_edge 12.4
draw metal3 [expr {-$hold_trunk - 0.3}] [expr {$restore_y - 0.15}] $side_edge [expr {$restore_y + 0.15}]

# Latch nodes out to the cross-coupled sources
set latch_jog [expr {$input_y + 0.8}]
set latch_contact [expr {$cross_p_y - 0.835}]
mirrored_via mcon 1.01 $latch_jog
mirrored metal1 1.01 [expr {$latch_jog - 0.115}] 2.22 [expr {$latch_jog + 0.115}]
mirrored metal1 2.08 $latch_jog 2.22 $latch_contact
mirrored_via mcon 2.15 $latch_contact

# The input and upper rings share one n-well, joined to vdd by metal1 on the axis.
set input_ring_top [expr {$input_y + [half_height pfet 2]}]
set detect_ring_bottom [expr {$detect_p_y - [half_height pfet 0.84]}]
set cross_ring_top [expr {$cross_p_y + [half_height pfet 1.68]}]
draw nwell -3.425 [expr {$input_base - 0.265}] 3.425 [expr {$cross_ring_top + 0.265}]
draw metal1 -0.115 [expr {$input_base - 0.115}] 0.115 [expr {$detect_ring_bottom + 0.115}]
foreach y [list $input_base $input_y $input_ring_top $detect_ring_bottom] {
    mcon 0 $y
}

# CROSS-COUPLED PAIR AND DECISION DETECT
# Each column joins a PMOS and an NMOS gate. The latch inverters stand outside, the NOR inside.
# The cross-coupled rings are taller than their neighbours, so every side they share has no contacts.
foreach {name type x y w contact options} [list \
    cross_pp pfet -2.37 $cross_p_y 1.68 top {grc 0} \
    done_p1 pfet -0.79 $detect_p_y 0.84 top {glc 0} \
    done_p2 pfet 0.79 $detect_p_y 0.84 top {grc 0} \
    cross_np pfet 2.37 $cross_p_y 1.68 top {glc 0} \
    reset_p nfet -3.95 $reset_y 0.42 top {grc 0} \
    cross_pn nfet -2.37 $cross_n_y 0.84 bottom {glc 0 grc 0} \
    done_n1 nfet -0.79 $detect_n_y 0.42 bottom {glc 0} \
    done_n2 nfet 0.79 $detect_n_y 0.42 bottom {grc 0} \
    cross_nn nfet 2.37 $cross_n_y 0.84 bottom {glc 0 grc 0} \
    reset_n nfet 3.95 $reset_y 0.42 top {glc 0}] {
    mos $name $type $x $y $w 0.15 $contact $options
}
set upper_gate_pads [expr {$detect_p_y + 0.56}]
set lower_gate_pads [expr {$detect_n_y - 0.33}]
foreach x {0.79 2.37} {
    mirrored metal1 [expr {$x - 0.07}] $upper_gate_pads [expr {$x + 0.07}] $lower_gate_pads
}

# Sources to the rings
set upper_strip [expr {$detect_p_y - 0.18}]
set lower_strip [expr {$detect_n_y + 0.155}]
draw locali -1.665 [expr {$upper_strip - 0.2}] -0.925 [expr {$upper_strip + 0.2}]
set reset_strip [expr {$reset_y - 0.155}]
mirrored locali 4.825 [expr {$reset_strip - 0.15}] 4.085 [expr {$reset_strip + 0.15}]
mirrored locali 2.235 [expr {$lower_strip - 0.15}] 0.925 [expr {$lower_strip + 0.15}]

# Outputs: the outer strips of the inverter columns and the inner strips of the reset switches. Each
# output rises outside its inverter column, away from the other output's gates.
set output_high [expr {$detect_p_y + 0.035}]
set output_low [expr {$detect_n_y + 0.17}]
set output_riser 3.15
mirrored_via mcon 2.59 $output_high
mirrored_via via1 2.59 $output_high
mirrored_via mcon 2.59 $output_low
mirrored_via via1 2.59 $output_low
mirrored_via mcon 3.73 $reset_strip
mirrored_via via1 3.73 $reset_strip
mirrored metal2 3.57 [expr {$reset_strip - 0.16}] 3.89 [expr {$output_low + 0.07}]
mirrored metal2 2.59 [expr {$output_high - 0.07}] [expr {$output_riser + 0.07}] [expr {$output_high + 0.07}]
mirrored metal2 2.59 [expr {$output_low - 0.07}] 3.8 [expr {$output_low + 0.07}]

# CROSS TRACKS
# Each output reaches its detect column on the high track, level with the NMOS gate pads, and goes on
# to the far inverter from there, outp on the middle track and outn on the low track, level with the
# PMOS gate pads. Both outputs then run about as far beside each row, so they see the same supplies.
set high_track $lower_gate_pads
set low_track $upper_gate_pads
set middle_track [expr {($low_track + $high_track) / 2}]
mirrored metal2 -$output_riser [expr {$high_track - 0.07}] -0.79 [expr {$high_track + 0.07}]
mirrored_via via1 0.79 $high_track
foreach {side y} [list -1 $middle_track 1 $low_track] {
    draw metal2 [expr {$side * 0.79}] [expr {$y - 0.07}] [expr {-$side * 2.37}] [expr {$y + 0.07}]
    via1 [expr {$side * 0.79}] $y
    via1 [expr {-$side * 2.37}] $y
}

# NOR stack node and output
set stack_contact [expr {$detect_p_y - 0.465}]
mirrored_via mcon 0.57 $stack_contact
draw metal1 -0.715 [expr {$stack_contact - 0.115}] 0.715 [expr {$stack_contact + 0.115}]
mcon 1.01 $output_high
via1 1.01 $output_high
via2 1.01 $output_high
# undecided climbs the axis on metal3, as far from one detect column as from the other.
draw metal3 0.86 [expr {$output_high - 0.15}] -0.15 [expr {$output_high + 0.15}]
draw metal3 -0.15 $output_high 0.15 $output_low
via2 0 $output_low
via1 0 $output_low
mirrored_via mcon 0.57 $output_low
draw metal1 -0.715 [expr {$output_low - 0.115}] 0.715 [expr {$output_low + 0.115}]

# NMOS row to the vss lines
mirrored metal1 4.74 [expr {$reset_y - 0.115}] [expr {$vss_x + 0.115}] [expr {$reset_y + 0.115}]
mirrored_via mcon 4.74 $reset_y

# RESET
# reset runs along the top edge from the right-hand side, over the tops of the cross-coupled rings.
set reset_bar [expr {$cross_n_y + [half_height nfet 0.84]}]
mirrored metal1 3.88 [expr {$reset_y + 0.33}] 4.02 [expr {$reset_bar + 0.07}]
draw metal1 -4.02 [expr {$reset_bar - 0.07}] $side_edge [expr {$reset_bar + 0.07}]

# PORTS
# The inputs are labelled on a copy of each resistor's upper contact, because a label must sit on
# metal of the top cell.
mirrored metal1 [expr {$resistor_x - 0.125}] 22.7 [expr {$resistor_x + 0.125}] 24.6
set top_edge [expr {$reset_bar + 0.135}]
mirrored metal2 [expr {$output_riser - 0.07}] [expr {$output_high - 0.07}] [expr {$output_riser + 0.07}] $top_edge
draw metal3 -0.15 $output_low 0.15 $top_edge
set index 1
foreach {name layer x y} [list \
    inp metal1 -$resistor_x 24.0 \
    inn metal1 $resistor_x 24.0 \
    trim metal1 $local_corner $local_bar \
    evaluate metal1 0 $edge \
    restore metal3 $side_edge $restore_y \
    idle metal3 0 $edge \
    reset metal1 $side_edge $reset_bar \
    track metal2 0 $edge \
    trackb metal1 1.2 $edge \
    undecided metal3 0 $top_edge \
    outp metal2 -$output_riser $top_edge \
    outn metal2 $output_riser $top_edge \
    vdd metal1 0 $input_y \
    vss metal1 -$vss_x $pair_middle] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
    incr index
}

# CHECK AND WRITE
select top cell
drc on
drc check
drc catchup
puts "drc errors [drc list count total]"
gds write comparator_core.gds
quit -noprompt
