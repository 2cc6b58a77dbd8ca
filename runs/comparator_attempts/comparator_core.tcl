load comparator_core

# DEVICE SIZES
# Widths and lengths in um, as in circuits/comparator_core.spice.
set switch_width 2.0
set switch_dummy_width 1.0
set switch_length 0.15
set tail_width 2.0              ;# drawn as two fingers
set pair_width 6.0              ;# each of the four devices, drawn as two fingers
set pair_length 0.3
set pair_dummy_width 3.0
set cascode_width 2.0
set cascode_length 0.15
set precharge_width 0.42
set input_width 2.0             ;# each side, drawn as two fingers in the cross-quad
set input_length 0.15
set cross_p_width 0.84
set cross_n_width 0.42
set reset_width 0.42
set isolate_cap_size {5 5}
set hold_cap_size {5 6}
set isolate_res_size {0.35 20}

# Coordinates are in um. The pair's axis is x = 0, and the trim side is the mirror image of the
# local_p side wherever the circuit allows it. The phase lines enter at the bottom edge.

# Source and drain strips without metal1, contacted only where a route lands. The metal1 that the
# generator lays over every strip roughly doubled the strip capacitance.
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

# Each via gets its own pads. The via1 pads reach 0.03 um past the via on every side, which also
# meets the rule that asks for more enclosure in one direction.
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
    draw metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal3 landing and via3 over a via2
proc via3_landing {x y} {
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

proc mcon {x y} {
    draw metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc mirrored_via {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] $y
}

proc half_width {l {fingers 1}} {
    expr {0.79 + ($l - 0.15) / 2 + ($fingers - 1) * max($l + 0.29, 0.47) / 2}
}

proc half_height {type w} {
    expr {$w / 2 + ($type eq "nfet" ? 0.63 : 0.655)}
}

# One device with its own guard ring, centred on (x, y), with the gate contacts on the given side.
# The ring sits on the cell's boundary, so cells one width apart share a ring side. Where two rings
# of different heights share a side, both leave that side without contacts, because Magic refuses
# a contact that only partly overlaps plain tap from another cell.
proc mos {name type x y w l contact {options {}} {fingers 1}} {
    set corner_x [expr {$x - [half_width $l $fingers]}]
    set corner_y [expr {$y - [half_height $type $w]}]
    box [format %.3fum $corner_x] [format %.3fum $corner_y] [format %.3fum $corner_x] [format %.3fum $corner_y]
    set generator sky130::sky130_fd_pr__${type}_01v8
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] \
        [list w $w l $l nf $fingers topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]] $options]
}

# The right-hand capacitors are flipped, so that both bottom plate contacts face the axis.
proc mim {name x y flipped size} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w [lindex $size 0] l [lindex $size 1]]]
    if {$flipped} {
        select cell $name
        sideways
    }
    select clear
}

# ROWS
# Devices with the gate contact at the bottom have their strips shifted up, and the reverse.
set bottom_ring 0
set trackb_bus 0.8
set track_bus 1.6
set shield_line 2.4
set switch_base 2.6
set tail_finger [expr {$tail_width / 2}]
set tail_y [expr {$switch_base + [half_height nfet $tail_finger]}]
set tail_top [expr {$switch_base + 2 * [half_height nfet $tail_finger]}]
set pair_finger [expr {$pair_width / 2}]
set pair_half [half_height nfet $pair_finger]
set switch_top [expr {$switch_base + 2 * [half_height nfet $switch_width]}]
set pair_bottom_y [expr {$switch_top + 0.44 + $pair_half}]
set pair_top_y [expr {$pair_bottom_y + 2 * $pair_half + 0.5}]
set gate_offset [expr {$pair_finger / 2 + 0.12}]
set pair_low_gates [expr {$pair_bottom_y - $gate_offset}]
set pair_high_gates [expr {$pair_top_y + $gate_offset}]
set bottom_strip_contact [expr {$pair_bottom_y + $pair_finger / 2}]
set top_strip_contact [expr {$pair_top_y - $pair_finger / 2}]

# PHASE LINE BUSES
# trackb drives the PMOS switches and the NMOS dummies, track the NMOS switches and the PMOS dummies.
# The buses keep 0.8 um from each other and from the shield, because at minimum spacing their
# coupling made up most of each line's load in the earlier comparator.
set switch_columns {
    nmos_dummy nfet 2.85 trackb
    nmos_switch nfet 4.43 track
    pmos_switch pfet 6.72 trackb
    pmos_dummy pfet 8.30 track
}
set bus_ends {trackb 6.72 track 8.30}
foreach {line y} [list trackb $trackb_bus track $track_bus] {
    set end [dict get $bus_ends $line]
    draw metal2 [expr {-$end - 0.16}] [expr {$y - 0.07}] [expr {$end + 0.16}] [expr {$y + 0.07}]
}
foreach {name type x line} $switch_columns {
    set y [expr {$line eq "track" ? $track_bus : $trackb_bus}]
    set gate [expr {$switch_base + ($type eq "nfet" ? 0.51 : 0.515)}]
    mirrored_via via1 $x $y
    mirrored metal1 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $gate
}

# Grounded metal2 line between the buses and the switches
draw metal2 -10.9 [expr {$shield_line - 0.15}] 10.9 [expr {$shield_line + 0.15}]
mirrored_via via1 10.9 $shield_line

# Port stubs down to the bottom edge, which is the ring's implant. track crosses the trackb bus on metal3.
set edge -0.21
draw metal2 1.93 $edge 2.07 $trackb_bus
via2 -2.0 $track_bus
draw metal3 -2.15 $edge -1.85 $track_bus

# TRACK SWITCHES AND DUMMIES
# From the axis out: NMOS dummy, NMOS switch, PMOS switch, PMOS dummy. The held input leaves from the
# two switch strips that face each other, and every other strip is the local node. The PMOS pair
# shares its n-well and ring, tied to the local node.
foreach side {-1 1} suffix {p n} outer {glc grc} inner {grc glc} {
    set options [dict merge [list $outer 0] $bare_strips]
    mos dummy_${suffix}n nfet [expr {$side * 2.85}] [expr {$switch_base + [half_height nfet $switch_dummy_width]}] \
        $switch_dummy_width $switch_length bottom $options
    mos dummy_${suffix}p pfet [expr {$side * 8.30}] [expr {$switch_base + [half_height pfet $switch_dummy_width]}] \
        $switch_dummy_width $switch_length bottom [dict merge [list $inner 0] $bare_strips]
    mos switch_${suffix}n nfet [expr {$side * 4.43}] [expr {$switch_base + [half_height nfet $switch_width]}] \
        $switch_width $switch_length bottom [dict merge [list $inner 0] $bare_strips]
    mos switch_${suffix}p pfet [expr {$side * 6.72}] [expr {$switch_base + [half_height pfet $switch_width]}] \
        $switch_width $switch_length bottom [dict merge [list $outer 0] $bare_strips]
}
set switch_contact [expr {$switch_base + $switch_width + 0.65}]
set dummy_contact [expr {$switch_base + $switch_dummy_width + 0.68}]
set local_bar [expr {$switch_base + 2 * [half_height pfet $switch_width]}]

# Held input between the switches, up to its trunk
foreach x {4.65 6.50} {
    mirrored_via mcon $x $switch_contact
}
mirrored metal1 6.645 [expr {$switch_contact - 0.115}] 4.505 [expr {$switch_contact + 0.115}]
mirrored_via via1 5.1 $switch_contact

# Local node: every dummy strip, the outer switch strips, the PMOS ring and the resistor
mirrored metal1 2.485 [expr {$local_bar - 0.115}] 9.725 [expr {$local_bar + 0.115}]
foreach x {2.63 3.07 8.08 8.52} {
    mirrored_via mcon $x $dummy_contact
    mirrored metal1 [expr {$x - 0.07}] $dummy_contact [expr {$x + 0.07}] $local_bar
}
foreach x {4.21 6.94} {
    mirrored_via mcon $x $switch_contact
    mirrored metal1 [expr {$x - 0.07}] $switch_contact [expr {$x + 0.07}] $local_bar
}
foreach x {6.3 7.2} {
    mirrored_via mcon $x $local_bar
}

# ISOLATION RESISTORS
# The resistors stand clear of the PMOS dummies, and the local bar rises to their lower contacts.
set resistor_base [expr {$switch_base + 2 * [half_height pfet $switch_dummy_width] + 0.69}]
mirrored metal1 9.475 $local_bar 9.725 [expr {$resistor_base + 1.0}]
foreach side {-1 1} suffix {p n} {
    set corner [list [expr {$side * 9.6 - 0.74}]um ${resistor_base}um]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 isolate_r$suffix \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w [lindex $isolate_res_size 0] l [lindex $isolate_res_size 1]]]
}

# TAIL
mos tail_left nfet -0.79 $tail_y $tail_finger 0.15 bottom $bare_strips
mos tail_right nfet 0.79 $tail_y $tail_finger 0.15 bottom $bare_strips
set tail_strip_top [expr {$switch_base + $tail_finger + 0.805}]
mirrored locali 1.665 [expr {$tail_strip_top - $tail_finger - 0.04}] 0.925 $tail_strip_top
mirrored_via mcon 0.57 [expr {$tail_strip_top - 0.115}]
draw metal1 -0.715 [expr {$tail_strip_top - 0.23}] 0.715 $tail_strip_top
draw metal1 -0.935 [expr {$switch_base + 0.395}] 0.935 [expr {$switch_base + 0.625}]

# Tail ring down to the shield
mirrored_via mcon 1.2 $switch_base
mirrored_via via1 1.2 [expr {$shield_line + 0.05}]

# Common source up the axis to the pair
set source_contact [expr {$pair_bottom_y - $pair_finger / 2 + 0.815}]
draw metal1 -0.07 [expr {$tail_strip_top - 0.23}] 0.07 $source_contact

# PREAMPLIFIER PAIR
# Cross-quad: hold_p drives the lower right and upper left devices, hold_n the other two. Each
# device has two fingers with the drain on the middle strip. Each row ends in a dummy tied off
# to vss.
set pair_x [expr {[half_width $pair_length 2]}]
set dummy_half [half_width $pair_length]
set dummy_x [expr {2 * $pair_x + $dummy_half}]
foreach {name x y contact fingers} [list \
    pair_dummy_bottom_left -$dummy_x $pair_bottom_y bottom 1 \
    pair_n1 -$pair_x $pair_bottom_y bottom 2 \
    pair_p1 $pair_x $pair_bottom_y bottom 2 \
    pair_dummy_bottom_right $dummy_x $pair_bottom_y bottom 1 \
    pair_dummy_top_left -$dummy_x $pair_top_y top 1 \
    pair_p2 -$pair_x $pair_top_y top 2 \
    pair_n2 $pair_x $pair_top_y top 2 \
    pair_dummy_top_right $dummy_x $pair_top_y top 1] {
    set width [expr {$fingers == 2 ? $pair_finger : $pair_dummy_width}]
    mos $name nfet $x $y $width $pair_length $contact $bare_strips $fingers
}

# Dummy terminals to their rings
set strip_pitch [expr {$pair_length + 0.29}]
set dummy_inner [expr {$dummy_x - $strip_pitch / 2}]
set dummy_outer [expr {$dummy_x + $strip_pitch / 2}]
foreach {y contact} [list $pair_bottom_y bottom $pair_top_y top] {
    if {$contact eq "bottom"} {
        set y1 [expr {$y - $pair_dummy_width / 2 + 0.135}]
        set y2 [expr {$y + $pair_dummy_width / 2 + 0.175}]
    } else {
        set y1 [expr {$y - $pair_dummy_width / 2 - 0.175}]
        set y2 [expr {$y + $pair_dummy_width / 2 - 0.135}]
    }
    mirrored locali [expr {$dummy_x + $dummy_half + 0.085}] $y1 [expr {$dummy_outer - 0.085}] $y2
    mirrored locali [expr {2 * $pair_x - 0.085}] $y1 [expr {$dummy_inner + 0.085}] $y2
    if {$contact eq "bottom"} {
        mirrored locali [expr {$dummy_x - 0.1}] [expr {$y - $pair_half}] [expr {$dummy_x + 0.1}] [expr {$pair_low_gates}]
    } else {
        mirrored locali [expr {$dummy_x - 0.1}] [expr {$pair_high_gates}] [expr {$dummy_x + 0.1}] [expr {$y + $pair_half}]
    }
}

# Gate pads of each device joined. The dummies' own pads are too small for metal1 alone.
foreach y [list $pair_low_gates $pair_high_gates] {
    mirrored metal1 [expr {$dummy_x - 0.18}] [expr {$y - 0.15}] [expr {$dummy_x + 0.18}] [expr {$y + 0.15}]
}
set pad_reach [expr {$strip_pitch / 2 + 0.18}]
foreach y [list $pair_low_gates $pair_high_gates] {
    mirrored metal1 [expr {$pair_x - $pad_reach}] [expr {$y - 0.115}] [expr {$pair_x + $pad_reach}] [expr {$y + 0.115}]
}

# Hold trunks, and the gates below the lower row crossing on two levels
set trunk_x 5.1
set hold_n_bar [expr {$pair_low_gates - 0.5}]
mirrored metal2 [expr {$trunk_x - 0.15}] $switch_contact [expr {$trunk_x + 0.15}] $pair_high_gates
draw metal2 -$trunk_x [expr {$pair_low_gates - 0.07}] [expr {$pair_x + 0.16}] [expr {$pair_low_gates + 0.07}]
via1 $pair_x $pair_low_gates
draw metal1 [expr {-$pair_x - 0.16}] $hold_n_bar [expr {-$pair_x + 0.16}] $pair_low_gates
via1 -$pair_x $hold_n_bar
draw metal2 [expr {-$pair_x - 0.16}] [expr {$hold_n_bar - 0.07}] $trunk_x [expr {$hold_n_bar + 0.07}]
# The upper gates are entered on the outer finger, clear of the mid node rising over the drain strip.
set upper_gate_via [expr {$pair_x + 0.315}]
mirrored metal2 $trunk_x [expr {$pair_high_gates - 0.07}] [expr {$upper_gate_via - 0.16}] [expr {$pair_high_gates + 0.07}]
mirrored_via via1 $upper_gate_via $pair_high_gates

# Sources and drains
# Every strip carries local interconnect only and joins its route through one contact. The lower
# source strips meet on a bar below the row, and each upper one joins the lower one below it.
# Each drain leaves its strip sideways, so the two drains can cross on two levels between the rows.
set source_strips [list [expr {$pair_x - $strip_pitch}] [expr {$pair_x + $strip_pitch}]]
set mid_n_bar [expr {$bottom_strip_contact + 0.6}]
set mid_p_bar [expr {$bottom_strip_contact + 1.2}]
foreach x $source_strips {
    foreach y [list $source_contact $bottom_strip_contact $top_strip_contact] {
        mirrored_via mcon $x $y
    }
    mirrored metal1 [expr {$x - 0.07}] $bottom_strip_contact [expr {$x + 0.07}] $top_strip_contact
}
draw metal1 [expr {-$pair_x - $strip_pitch - 0.145}] [expr {$source_contact - 0.115}] \
    [expr {$pair_x + $strip_pitch + 0.145}] [expr {$source_contact + 0.115}]
foreach y [list $bottom_strip_contact $top_strip_contact] {
    mirrored_via mcon $pair_x $y
}
set near [expr {$pair_x - 0.2}]
set far [expr {$pair_x + 0.2}]
foreach {side bar} [list -1 $mid_n_bar 1 $mid_p_bar] {
    # mid_n starts on the lower left strip, mid_p on the lower right one
    set from [expr {$side * $pair_x}]
    set low [expr {$side * $near}]
    set high [expr {-$side * $far}]
    draw metal1 $from [expr {$bottom_strip_contact - 0.115}] [expr {$low - $side * 0.07}] [expr {$bottom_strip_contact + 0.115}]
    draw metal1 [expr {$low - 0.07}] $bottom_strip_contact [expr {$low + 0.07}] $bar
    via1 $low $bar
    via1 $high $bar
    draw metal1 [expr {$high - 0.07}] $bar [expr {$high + 0.07}] $top_strip_contact
    draw metal1 [expr {-$from}] [expr {$top_strip_contact - 0.115}] [expr {$high - $side * 0.07}] [expr {$top_strip_contact + 0.115}]
    draw metal2 $high [expr {$bar - 0.07}] $low [expr {$bar + 0.07}]
}

# CASCODES
# Each cascode stands over the upper pair device of its own side, with the source on the inner strip.
# The mid node rises from that device's drain strip to the cascode source on metal3, across the gate
# contacts of the pair.
set cascode_x 1.58
set cascode_half [half_height nfet $cascode_width]
set cascode_y [expr {$pair_top_y + $pair_half + 0.44 + $cascode_half}]
mos cascode_p nfet -$cascode_x $cascode_y $cascode_width $cascode_length top $bare_strips
mos cascode_n nfet $cascode_x $cascode_y $cascode_width $cascode_length top $bare_strips
set cascode_inner [expr {$cascode_x - 0.22}]
set cascode_outer [expr {$cascode_x + 0.22}]
set cascode_source [expr {$cascode_y - $cascode_width / 2 - 0.07}]
set cascode_drain [expr {$cascode_y + 0.3}]
set mid_landing [expr {$pair_top_y + 1.0}]

# Mid nodes up to the cascode sources
mirrored_via mcon $pair_x $mid_landing
mirrored_via mcon $cascode_inner $cascode_source
foreach y [list $mid_landing $cascode_source] {
    mirrored_via via1 $pair_x $y
    mirrored_via via2 $pair_x $y
}
mirrored metal1 $cascode_inner [expr {$cascode_source - 0.115}] $pair_x [expr {$cascode_source + 0.115}]
mirrored metal3 [expr {$pair_x - 0.15}] $mid_landing [expr {$pair_x + 0.15}] $cascode_source

# Cascode rings down to the pair ring, gates up to the precharge ring
set precharge_y [expr {$cascode_y + $cascode_half + 1.61}]
set precharge_ring_bottom [expr {$precharge_y - [half_height pfet $precharge_width]}]
mirrored locali 2.115 [expr {$pair_top_y + $pair_half}] 2.285 [expr {$cascode_y - $cascode_half}]
# The gate ties keep to the inner half of the gate pads, out from under the drain risers.
mirrored metal1 [expr {$cascode_x - 0.145}] [expr {$cascode_y + $cascode_width / 2 + 0.005}] \
    [expr {$cascode_x - 0.005}] [expr {$precharge_ring_bottom + 0.115}]
mirrored_via mcon [expr {$cascode_x - 0.15}] $precharge_ring_bottom

# Drain risers, from the cascode drains up to the latch inputs
mirrored_via mcon $cascode_outer $cascode_drain
mirrored_via via1 $cascode_outer $cascode_drain
mirrored_via via2 $cascode_outer $cascode_drain
set latch_bottom_y [expr {$precharge_y + 2.99}]
set input_finger [expr {$input_width / 2}]
set input_half [half_height pfet $input_finger]
set latch_top_y [expr {$latch_bottom_y + 2 * $input_half + 0.44}]
set input_high_gates [expr {$latch_top_y + $input_finger / 2 + 0.14}]
mirrored metal3 1.635 [expr {$cascode_drain - 0.165}] 1.965 [expr {$input_high_gates + 0.165}]

# PRECHARGE
mos precharge_p pfet -1.58 $precharge_y $precharge_width 0.15 top $bare_strips
mos precharge_n pfet 1.58 $precharge_y $precharge_width 0.15 top $bare_strips
set precharge_strip_bottom [expr {$precharge_y - $precharge_width / 2 - 0.2}]
set precharge_strip_top [expr {$precharge_y + $precharge_width / 2 - 0.16}]
set precharge_drain [expr {($precharge_strip_bottom + $precharge_strip_top) / 2}]
mirrored_via mcon 1.8 $precharge_drain
mirrored_via via1 1.8 $precharge_drain
mirrored_via via2 1.8 $precharge_drain
mirrored locali 1.445 $precharge_strip_bottom 0.705 $precharge_strip_top
set precharge_gates [expr {$precharge_y + $precharge_width / 2 + 0.14}]
draw metal1 -1.725 [expr {$precharge_gates - 0.115}] 1.725 [expr {$precharge_gates + 0.115}]

# LATCH INPUTS
# Cross-quad of the two inputs, sources on the rings, drains crossing between the rows.
set input_x [half_width $input_length]
set input_pitch [expr {$input_length + 0.29}]
set input_inner [expr {$input_x - $input_pitch / 2}]
set input_outer [expr {$input_x + $input_pitch / 2}]
mos input_n_bottom pfet -$input_x $latch_bottom_y $input_finger $input_length bottom $bare_strips
mos input_p_bottom pfet $input_x $latch_bottom_y $input_finger $input_length bottom $bare_strips
mos input_p_top pfet -$input_x $latch_top_y $input_finger $input_length top $bare_strips
mos input_n_top pfet $input_x $latch_top_y $input_finger $input_length top $bare_strips
set low_strip_bottom [expr {$latch_bottom_y - $input_finger / 2 + 0.16}]
set low_strip_top [expr {$latch_bottom_y + $input_finger / 2 + 0.2}]
set high_strip_bottom [expr {$latch_top_y - $input_finger / 2 - 0.2}]
set high_strip_top [expr {$latch_top_y + $input_finger / 2 - 0.16}]
mirrored locali [expr {2 * $input_x + 0.085}] $low_strip_bottom [expr {$input_outer - 0.085}] $low_strip_top
draw locali [expr {-$input_inner - 0.085}] $high_strip_bottom [expr {$input_inner + 0.085}] $high_strip_top

# Rings of the precharge devices, the inputs and the cross-coupled pair joined to vdd on the axis
set precharge_ring_top [expr {$precharge_y + [half_height pfet $precharge_width]}]
set cross_p_y [expr {$latch_top_y + [half_height pfet $cross_p_width] + $input_half + 0.44}]
set cross_ring_bottom [expr {$cross_p_y - [half_height pfet $cross_p_width]}]
draw nwell -2.635 [expr {$precharge_y - [half_height pfet $precharge_width] - 0.265}] \
    2.635 [expr {$cross_p_y + [half_height pfet $cross_p_width] + 0.265}]
set low_ring_bottom [expr {$latch_bottom_y - $input_half}]
draw metal1 -1.245 [expr {$cross_ring_bottom - 0.115}] 1.245 [expr {$cross_ring_bottom + 0.115}]
mirrored_via mcon 1.1 $cross_ring_bottom
draw metal1 -0.115 $low_ring_bottom 0.115 $cross_ring_bottom
# The precharge rings rise to the input ring beside the gate stubs, clear of the evaluate bar.
mirrored_via mcon 1.3 $precharge_ring_top
mirrored_via mcon 1.3 $low_ring_bottom
mirrored metal1 1.23 $precharge_ring_top 1.37 $low_ring_bottom
set low_ring_top [expr {$latch_bottom_y + $input_half}]
set high_ring_bottom [expr {$latch_top_y - $input_half}]
set high_ring_top [expr {$latch_top_y + $input_half}]
foreach y [list $low_ring_bottom $latch_bottom_y $low_ring_top $high_ring_bottom $latch_top_y $high_ring_top] {
    mcon 0 $y
}

# Gates below the lower row cross on two levels. Both gates get the same stub, each crossed by the
# other bar, so that the two drains see the same wiring.
set input_low_gates [expr {$latch_bottom_y - $input_finger / 2 - 0.14}]
set drain_p_cross [expr {$input_low_gates - 0.065}]
set drain_n_cross [expr {$input_low_gates - 0.665}]
mirrored metal1 [expr {$input_x + 0.145}] [expr {$drain_n_cross - 0.16}] [expr {$input_x - 0.145}] [expr {$input_low_gates + 0.115}]
via1 $input_x $drain_p_cross
draw metal2 -1.8 [expr {$drain_p_cross - 0.07}] $input_x [expr {$drain_p_cross + 0.07}]
via2 -1.8 $drain_p_cross
via1 -$input_x $drain_n_cross
draw metal2 -$input_x [expr {$drain_n_cross - 0.07}] 1.8 [expr {$drain_n_cross + 0.07}]
via2 1.8 $drain_n_cross

# Upper gates straight to the risers
mirrored metal1 [expr {$input_x + 0.145}] [expr {$input_high_gates - 0.115}] [expr {$input_x - 0.145}] [expr {$input_high_gates + 0.16}]
mirrored_via via1 $input_x $input_high_gates
mirrored metal2 1.985 [expr {$input_high_gates - 0.16}] [expr {$input_x - 0.16}] [expr {$input_high_gates + 0.16}]
mirrored_via via2 1.8 $input_high_gates

# Drains between the rows
set gap_middle [expr {($low_ring_top + $high_ring_bottom) / 2}]
set latch_n_bar [expr {$gap_middle - 0.375}]
set latch_p_bar [expr {$gap_middle + 0.105}]
set low_contact [expr {$low_strip_top - 0.105}]
set high_contact [expr {$high_strip_bottom + 0.105}]
mirrored_via mcon $input_inner $low_contact
mirrored_via mcon $input_outer $high_contact
# latch_p: lower right inner strip, bar to the left, upper left outer strip
draw metal1 [expr {$input_inner - 0.115}] $low_contact [expr {$input_inner + 0.115}] [expr {$latch_p_bar + 0.16}]
via1 $input_inner $latch_p_bar
via1 -$input_outer $latch_p_bar
draw metal1 [expr {-$input_outer - 0.115}] [expr {$latch_p_bar - 0.16}] [expr {-$input_outer + 0.115}] $high_contact
draw metal2 -2.45 [expr {$latch_p_bar - 0.07}] $input_inner [expr {$latch_p_bar + 0.07}]
# latch_n: lower left inner strip, bar to the right, upper right outer strip
draw metal1 [expr {-$input_inner - 0.16}] [expr {$low_contact - 0.115}] [expr {-$input_inner + 0.16}] [expr {$latch_n_bar + 0.16}]
via1 -$input_inner $latch_n_bar
via1 $input_outer $latch_n_bar
draw metal1 [expr {$input_outer - 0.115}] [expr {$latch_n_bar - 0.16}] [expr {$input_outer + 0.115}] $high_contact
draw metal2 -$input_inner [expr {$latch_n_bar - 0.07}] 2.45 [expr {$latch_n_bar + 0.07}]

# CROSS-COUPLED PAIR AND RESET SWITCHES
# Coordinates below are those of the earlier comparator's latch, moved down by shift.
set cross_n_y [expr {$cross_p_y + 2.765}]
set shift [expr {$cross_p_y - 29.375}]
mos cross_pp pfet -1.58 $cross_p_y $cross_p_width 0.15 top $bare_strips
mos cross_np pfet 1.58 $cross_p_y $cross_p_width 0.15 top $bare_strips
mos reset_p nfet -3.16 $cross_n_y $reset_width 0.15 top $bare_strips
mos cross_pn nfet -1.58 $cross_n_y $cross_n_width 0.15 bottom $bare_strips
mos cross_nn nfet 1.58 $cross_n_y $cross_n_width 0.15 bottom $bare_strips
mos reset_n nfet 3.16 $cross_n_y $reset_width 0.15 top $bare_strips

proc shifted {layer x1 y1 x2 y2} {
    global shift
    mirrored $layer $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]
}
proc shifted_one {layer x1 y1 x2 y2} {
    global shift
    draw $layer $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]
}
proc shifted_via {kind x y} {
    global shift
    mirrored_via $kind $x [expr {$y + $shift}]
}
proc shifted_via_one {kind x y} {
    global shift
    $kind $x [expr {$y + $shift}]
}

shifted locali 3.95 31.775 3.295 32.195
shifted locali 1.445 32.085 0.79 32.505
shifted metal1 1.65 29.82 1.51 31.925
shifted metal2 1.95 29.295 1.81 32.405
foreach {x y} {1.8 29.455 1.8 32.245 2.94 31.935 1.36 28.935} {
    shifted_via mcon $x $y
}
shifted_via via1 1.8 29.455
shifted_via via1 1.8 32.245
shifted_via via1 2.94 31.935
shifted metal2 3.1 31.775 1.65 32.095

# Latch nodes up to the cross-coupled sources
mirrored metal2 2.45 [expr {$latch_n_bar - 0.07}] 2.15 [expr {28.16 + $shift}]
mirrored metal2 2.45 [expr {27.84 + $shift}] 1.2 [expr {28.16 + $shift}]
shifted metal2 1.52 27.84 1.2 29.095
shifted_via via1 1.36 28.935

# The two cross tracks have the same length and differ only in height.
shifted_one metal2 -1.95 30.3 1.1 30.44
shifted_one metal1 0.94 30.21 1.65 30.53
shifted_via_one via1 1.1 30.37
shifted_one metal2 -1.1 31.26 1.95 31.4
shifted_one metal1 -1.65 31.17 -0.94 31.49
shifted_via_one via1 -1.1 31.33

# Reset gates up to their bar on metal4, which keeps it away from the cross tracks
set reset_bar [expr {32.73 + $shift}]
shifted metal1 3.305 32.355 3.015 32.89
shifted_via via1 3.16 32.73
shifted_via via2 3.16 32.73
shifted_via via3_landing 3.16 32.73
draw metal4 -3.325 [expr {$reset_bar - 0.15}] 3.325 [expr {$reset_bar + 0.15}]

# EVALUATE AND RESET
# evaluate rises on metal3 along the axis to the precharge gates, and reset on metal4 above it
# to the reset switches. Both reach the bottom edge on metal3.
set tail_gates [expr {$switch_base + 0.51}]
draw metal3 -0.15 $edge 0.15 [expr {$precharge_gates + 0.165}]
foreach y [list $tail_gates $precharge_gates] {
    via1 0 $y
    via2 0 $y
}
via3_landing 0.8 0.5
draw metal3 0.65 $edge 0.95 0.5
draw metal4 -0.15 0.35 0.95 0.65
draw metal4 -0.15 0.35 0.15 $reset_bar

# CAPACITORS
# The vss bottom plates on metal3 shield the hold and isolation plates from the wiring below.
# Every metal3 landing keeps 1.34 um from the MIM plates (capm.11), so the isolation plates are
# reached from below them and the hold plates from the gap between the two capacitors.
set isolate_y [expr {$local_bar + 0.69}]
set hold_y [expr {$isolate_y + 8.3}]
mim isolate_cp -9.86 $isolate_y 0 $isolate_cap_size
mim hold_p -9.86 $hold_y 0 $hold_cap_size
mim isolate_cn 3.0 $isolate_y 1 $isolate_cap_size
mim hold_n 3.0 $hold_y 1 $hold_cap_size

# Isolation top plates down to the local nodes
set local_landing [expr {$local_bar - 0.91}]
mirrored metal1 7.67 $local_landing 7.53 $local_bar
mirrored_via via1 7.6 $local_landing
mirrored_via via2 7.6 $local_landing
mirrored_via via3_landing 7.6 $local_landing
mirrored metal4 7.765 $local_landing 7.435 [expr {$isolate_y + 0.5}]

# Hold top plates down to the trunks
set hold_landing [expr {$hold_y - 1.45}]
mirrored_via via2 $trunk_x $hold_landing
mirrored_via via3_landing $trunk_x $hold_landing
mirrored metal4 [expr {$trunk_x - 0.165}] $hold_landing [expr {$trunk_x + 0.165}] [expr {$hold_y + 0.5}]

# Bottom plates to the outer dummy strips of the pair
foreach y [list $pair_bottom_y $mid_landing] {
    mirrored_via mcon $dummy_outer $y
    mirrored_via via1 $dummy_outer $y
    mirrored_via via2 $dummy_outer $y
}
mirrored metal3 [expr {$dummy_outer - 0.165}] $mid_landing [expr {$dummy_outer + 0.165}] [expr {$hold_y + 0.2}]

# SUBSTRATE AND WELL TIES
# Ring around the cell
set top_ring [expr {$cross_n_y + [half_height nfet $cross_n_width] + 0.5}]
foreach x {10.9 -10.9} {
    draw psubdiff [expr {$x - 0.085}] [expr {$bottom_ring - 0.085}] [expr {$x + 0.085}] [expr {$top_ring + 0.085}]
    draw psubdiffcont [expr {$x - 0.085}] [expr {$bottom_ring + 0.3}] [expr {$x + 0.085}] [expr {$top_ring - 0.3}]
    draw locali [expr {$x - 0.085}] [expr {$bottom_ring - 0.085}] [expr {$x + 0.085}] [expr {$top_ring + 0.085}]
    draw mcon [expr {$x - 0.085}] [expr {$bottom_ring + 0.3}] [expr {$x + 0.085}] [expr {$top_ring - 0.3}]
    draw metal1 [expr {$x - 0.145}] [expr {$bottom_ring - 0.145}] [expr {$x + 0.145}] [expr {$top_ring + 0.145}]
}
foreach y [list $bottom_ring $top_ring] {
    draw psubdiff -10.985 [expr {$y - 0.085}] 10.985 [expr {$y + 0.085}]
    draw psubdiffcont -10.5 [expr {$y - 0.085}] 10.5 [expr {$y + 0.085}]
    draw locali -10.985 [expr {$y - 0.085}] 10.985 [expr {$y + 0.085}]
    draw mcon -10.5 [expr {$y - 0.085}] 10.5 [expr {$y + 0.085}]
    draw metal1 -10.985 [expr {$y - 0.145}] 10.985 [expr {$y + 0.145}]
}

# Pair and resistor rings out to the cell ring
set strap [expr {$pair_bottom_y + 1.3}]
mirrored metal1 10.9 [expr {$strap - 0.115}] [expr {$dummy_x + $dummy_half - 0.145}] [expr {$strap + 0.115}]
foreach x [list [expr {$dummy_x + $dummy_half}] 8.86 10.34] {
    mirrored_via mcon $x $strap
}

# Upper NMOS row to the cell ring
foreach x {-3.16 -1.58 1.58 3.16} {
    draw locali [expr {$x - 0.085}] [expr {$cross_n_y + 0.7}] [expr {$x + 0.085}] $top_ring
}

# PORTS
# The inputs are labelled on a copy of each resistor's upper contact strip, because a label must sit
# on metal of the top cell.
set resistor_top [expr {$resistor_base + 2 * 12.645 - 0.595}]
mirrored metal1 9.725 [expr {$resistor_top - 2.1}] 9.475 $resistor_top
set index 1
foreach {name layer x y} [list \
    inp metal1 -9.6 [expr {$resistor_top - 1.0}] \
    inn metal1 9.6 [expr {$resistor_top - 1.0}] \
    trim metal1 6.0 $local_bar \
    evaluate metal3 0 -0.15 \
    reset metal3 0.8 -0.15 \
    track metal3 -2.0 -0.15 \
    trackb metal2 2.0 -0.15 \
    outp metal2 -1.88 [expr {31.75 + $shift}] \
    outn metal2 1.88 [expr {31.75 + $shift}] \
    vdd metal1 0 $latch_top_y \
    vss metal1 0 $bottom_ring] {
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
