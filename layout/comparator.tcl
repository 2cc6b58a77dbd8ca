load comparator

# Coordinates are in um. The pair's axis is x = 0, and the hold_n side is the mirror image of the
# hold_p side wherever the circuit allows it. Everything above the switch gate buses is drawn in its
# own frame and raised by lift, which makes room for the buses.
set lift 0

# Source and drain strips without metal1, contacted only where a route lands. The metal1 that the
# generator lays over every strip roughly doubled the strip capacitance.
set bare_strips {viasrc 0 viadrn 0}

proc draw {layer x1 y1 x2 y2} {
    global lift
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2) + $lift}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2) + $lift}]]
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

# One finger with its own guard ring, centred on (x, y), with the gate contact on the given side.
# The ring sits on the cell's boundary, so cells one width apart share a ring side. Where two rings
# of different heights share a side, both leave that side without contacts, because Magic refuses
# a contact that only partly overlaps plain tap from another cell.
proc mos {name type x y w l contact {options {}}} {
    global lift
    set y [expr {$y + $lift}]
    set half_width [expr {0.79 + ($l - 0.15) / 2}]
    set half_height [expr {($type eq "nfet" ? 0.84 : 0.865) + ($w - 0.42) / 2}]
    box [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]] \
        [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
    set generator sky130::sky130_fd_pr__${type}_01v8
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] \
        [list w $w l $l nf 1 topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]] $options]
}

# The right-hand capacitors are flipped, so that both bottom plate contacts face the axis.
proc mim {name x y flipped {length 5}} {
    global lift
    set y [expr {$y + $lift}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w 5 l $length]]
    if {$flipped} {
        select cell $name
        sideways
    }
    select clear
}

# CLOCK BUFFER AND TRACK LOGIC
# One column per gate, NMOS below with the gate contact on top and PMOS above with it below.
# The evaluate driver ends on the axis, with the NOR and the switch drivers to its right.
set columns {
    buf1 0.42 -5.53 {}
    buf2 0.42 -3.95 {}
    buf3 0.42 -2.37 {grc 0}
    buf4 0.84 -0.79 {glc 0}
    track2 0.84 0.79 {}
    track1 0.84 2.37 {}
    track3 0.84 3.95 {grc 0}
}
foreach {name pmos_width x ring} $columns {
    mos ${name}n nfet $x 0.84 0.42 0.15 top $bare_strips
    mos ${name}p pfet $x [expr {2.21 + 0.865 + ($pmos_width - 0.42) / 2}] $pmos_width 0.15 bottom \
        [dict merge $ring $bare_strips]
    draw metal1 [expr {$x - 0.145}] 1.055 [expr {$x + 0.145}] 2.84
    if {$pmos_width < 0.8} {
        draw locali [expr {$x - 0.085}] 3.855 [expr {$x + 0.085}] 4.445
    }
    mcon $x 0
    mcon $x 4.36
}
mos delay_n nfet 5.655 0.84 0.42 0.4 top $bare_strips
mos delay_p pfet 5.655 3.075 0.42 0.4 bottom [dict merge {glc 0} $bare_strips]
draw locali 5.57 3.855 5.74 4.445
mcon 5.655 0
mcon 5.655 4.36

# Inverters: sources to the left ring, output up the right ring side and on to the next gate
foreach x {-5.53 -3.95 -2.37 -0.79 3.95} {
    draw locali [expr {$x - 0.79}] 0.475 [expr {$x - 0.135}] 0.895
    draw locali [expr {$x - 0.79}] 3.045 [expr {$x - 0.135}] 3.465
    draw metal1 [expr {$x + 0.105}] 0.665 [expr {$x + 0.905}] 0.895
    draw metal1 [expr {$x + 0.675}] 0.665 [expr {$x + 0.905}] 3.275
    draw metal1 [expr {$x + 0.105}] 3.045 [expr {$x + 0.905}] 3.275
    mcon [expr {$x + 0.22}] 0.78
    mcon [expr {$x + 0.22}] 3.16
    if {$x < 0} {
        draw metal1 [expr {$x + 0.675}] 1.8 [expr {$x + 1.725}] 2.03
    }
}

# NOR of clk and evaluate
draw locali 0 0.475 0.655 0.895
draw locali 2.505 0.475 3.16 0.895
draw locali 2.505 3.045 3.16 3.465
draw metal1 0.895 0.475 2.265 0.705
draw metal1 0.895 3.655 2.265 3.885
foreach x {1.01 2.15} {
    mcon $x 0.735
    mcon $x 3.6
}
mcon 0.57 3.255

# clk reaches the buffer and the NOR over the chain on metal3.
foreach x {-5.53 2.37} {
    via1 $x 2.2
    via2 $x 2.2
}
draw metal3 -5.78 2.05 2.62 2.35

# Track into the switch driver and the pass gate
via1 1.01 0.735
via1 0.57 3.255
draw metal2 0.94 0.735 1.08 1.43
draw metal2 0.5 1.29 0.64 3.255
draw metal2 0.5 1.29 5.38 1.43
via1 3.95 1.45
draw metal2 5.24 0.685 5.38 3.255
via1 5.31 0.685
via1 5.31 3.255
foreach x {5.31 6.0} {
    mcon $x 0.735
    mcon $x 3.16
}

# Pass gate: NMOS gate to vdd, PMOS gate to vss
draw metal1 5.135 1.055 5.835 1.285
draw metal1 5.135 1.055 5.275 2.30
mcon 5.205 2.21
draw metal1 5.475 2.61 6.175 2.84
draw metal1 6.035 1.59 6.175 2.84
mcon 6.105 1.68

# SUPPLY RAILS
draw metal1 -10.9 -0.115 10.9 0.115
draw metal1 -8.46 4.245 8.46 4.475
mirrored_via via1 8.3 4.36
mirrored metal2 8.14 4.2 8.46 30.46

# SWITCH GATE LINES
# Each line has one bus across the cell, so the drops to the left and right switches are mirror
# images. The buses keep 0.8 um from each other and from the shield, because at minimum spacing
# their coupling to each other and to the shield made up most of each line's load.
mcon 4.17 3.725
via1 4.17 3.725
draw metal2 4.1 3.725 4.24 5.12
draw metal2 -5.97 4.98 5.97 5.12
mirrored_via via1 5.81 5.05
draw metal2 5.93 0.685 6.07 3.255
foreach y {0.685 3.255} {
    via1 6.0 $y
}
draw metal2 6.0 3.185 6.44 3.325
draw metal2 6.3 3.185 6.44 6.06
draw metal2 -7.55 5.92 7.55 6.06
mirrored_via via1 7.39 5.99
mirrored metal1 5.74 5.05 5.88 7.615
mirrored metal1 7.32 5.99 7.46 7.615

# INPUT SWITCHES AND ISOLATION
set lift 0.9
# Each switch shares its n-well and ring with its dummy, tied to local_p or local_n.
foreach side {-1 1} suffix {p n} toward_dummy {glc grc} toward_switch {grc glc} {
    mos switch_$suffix pfet [expr {$side * 5.81}] 7.855 2 0.15 bottom \
        [dict merge [list $toward_dummy 0] $bare_strips]
    mos dummy_$suffix pfet [expr {$side * 7.39}] 7.605 1.5 0.15 bottom \
        [dict merge [list $toward_switch 0] $bare_strips]
    set corner [list [expr {$side * 9.6 - 0.74}]um [expr {6.0 + $lift}]um]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 isolate_r$suffix \
        {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 20}]
}
mirrored_via mcon 5.81 6.715
mirrored_via mcon 7.39 6.715

# Local input node and well tie
mirrored metal1 7.725 8.285 5.915 8.515
foreach x {6.03 7.17 7.61} {
    mirrored_via mcon $x 8.4
}
mirrored locali 8.18 7.035 7.525 8.535
mirrored metal1 9.725 7.25 7.495 7.6
mirrored_via mcon 7.61 7.425

# Held input over to its trunk
mirrored_via mcon 5.59 8.8
mirrored_via via1 5.59 8.8
mirrored metal2 5.75 8.64 4.35 8.96

# TAIL
mos tail_left nfet -0.79 7.37 1 0.15 bottom $bare_strips
mos tail_right nfet 0.79 7.37 1 0.15 bottom $bare_strips
mirrored locali 1.58 7.025 0.925 8.025
mirrored_via mcon 0.57 7.91
draw metal1 -0.685 7.795 0.685 8.025
draw metal1 -0.935 6.635 0.935 6.865
draw locali -0.085 8.415 0.085 9.055

# A grounded metal2 line over the switch gate buses keeps them off the hold wiring above the tail.
draw metal2 -5.3 6.05 5.3 6.35
mirrored_via mcon 1.2 6.24
mirrored_via via1 1.5 6.25
mirrored metal1 1.66 6.09 1.055 6.41

# PREAMPLIFIER PAIR
# Cross-quad: hold_p drives the upper left and lower right fingers, hold_n the other two.
# Each row ends in a dummy tied off to vss. The upper fingers have their drains on the outer
# strips and the lower ones on the inner strips, so the drain bars between the rows need no jog.
foreach {name x y contact} {
    dummy_bottom_left -3.345 11.6 bottom  pair_n_bottom -1.115 11.6 bottom
    pair_p_bottom 1.115 11.6 bottom  dummy_bottom_right 3.345 11.6 bottom
    dummy_top_left -3.345 17.36 top  pair_p_top -1.115 17.36 top
    pair_n_top 1.115 17.36 top  dummy_top_right 3.345 17.36 top
} {
    mos $name nfet $x $y 4 0.8 $contact $bare_strips
}
# Dummy terminals to their rings
foreach {y1 y2 gate1 gate2} {9.755 13.755 8.97 9.565 15.205 19.205 19.395 19.99} {
    mirrored locali 4.46 $y1 3.805 $y2
    mirrored locali 2.23 $y1 2.885 $y2
    mirrored locali 3.245 $gate1 3.445 $gate2
}

# Gates below the lower row cross on two levels.
draw metal1 0.735 9.275 1.495 9.595
via1 1.115 9.435
draw metal2 -4.65 9.275 1.275 9.595
draw metal1 -1.275 8.8 -0.955 9.595
via1 -1.115 8.96
draw metal2 -1.275 8.8 4.65 9.12

# Upper gates and the hold trunks
mirrored metal1 1.495 19.365 0.735 19.685
mirrored_via via1 1.115 19.525
mirrored metal2 4.65 19.365 0.955 19.685
mirrored metal2 4.65 8.64 4.35 19.685

# Drains and sources between the rows
# The strips carry local interconnect only, and each joins its bar through one contact. Each drain
# bar overlaps the nearer ring by the same amount.
mirrored_via mcon 1.66 13.44
mirrored_via mcon 0.57 13.6
mirrored_via mcon 1.66 15.8
mirrored_via mcon 0.57 15.3
mirrored_via via1 1.66 13.55
via1 0 13.55
draw metal2 -1.66 13.48 1.66 13.62
draw metal1 -0.64 13.6 -0.5 14.17
draw metal1 1.59 14.17 1.73 15.8
via1 -0.57 14.17
via1 1.66 14.17
draw metal2 -0.57 14.1 1.66 14.24
draw metal1 0.5 13.6 0.64 14.79
draw metal1 -1.73 14.79 -1.59 15.8
via1 0.57 14.79
via1 -1.66 14.79
draw metal2 -1.66 14.72 0.57 14.86
mirrored_via via1 0.57 15.41
via1 0 15.41
draw metal2 -1.66 15.34 1.66 15.48

# Common source up the axis, from the tail to the source reset
draw metal1 -0.07 7.795 0.07 20.4

# Drain risers start on the upper outer strips.
mirrored_via via1 1.66 15.8
mirrored_via via2 1.66 15.8

# PRECHARGE AND SOURCE RESET
mos precharge_p pfet -1.58 21.465 0.42 0.15 top $bare_strips
mos source_reset pfet 0 21.465 0.42 0.15 top $bare_strips
mos precharge_n pfet 1.58 21.465 0.42 0.15 top $bare_strips
mirrored_via mcon 1.8 21.285
mirrored_via via1 1.8 21.285
mirrored_via via2 1.8 21.285
mcon 0.22 21.285
mirrored locali 1.445 21.075 0.79 21.495
draw locali -0.79 21.075 -0.135 21.495
draw metal1 0.105 20.17 0.335 21.495
draw metal1 -0.115 20.17 0.335 20.4
draw metal1 -1.725 21.745 1.725 21.975

# LATCH INPUTS
# Cross-quad of the two inputs, sources on the rings, drains crossing between the rows.
mos input_n_bottom pfet -0.865 24.33 0.75 0.3 bottom $bare_strips
mos input_p_bottom pfet 0.865 24.33 0.75 0.3 bottom $bare_strips
mos input_p_top pfet -0.865 26.83 0.75 0.3 top $bare_strips
mos input_n_top pfet 0.865 26.83 0.75 0.3 top $bare_strips
mirrored locali 1.73 24.135 1.075 24.885
mirrored locali 0.655 26.275 0 27.025
draw locali -0.085 27.775 0.085 28.385

# The rows have separate rings, joined to each other and to vdd by metal1 on the axis, clear of
# the drain risers.
draw nwell -1.995 22.5 1.995 23.2
draw metal1 -0.115 22.215 0.115 28.415
foreach y {22.33 23.3 24.33 25.36 25.8 26.83 27.86 28.3} {
    mcon 0 $y
}

# Gates below the lower row cross on two levels, one bar either side of the ring. Both gates get
# the same stub, each crossed by the other bar, so that the two drains see the same wiring.
mirrored metal1 1.01 22.99 0.72 23.93
via1 0.865 23.75
draw metal2 -1.8 23.68 0.865 23.82
via2 -1.8 23.75
via1 -0.865 23.15
draw metal2 -0.865 23.08 1.8 23.22
via2 1.8 23.15
mirrored metal1 1.01 27.23 0.72 27.55
mirrored_via via1 0.865 27.39
mirrored metal2 1.985 27.23 0.705 27.55
mirrored_via via2 1.8 27.39
mirrored metal3 1.95 15.635 1.65 27.555

# Drains between the rows
mirrored_via mcon 0.57 24.8
mirrored_via mcon 1.16 26.37
draw metal1 -1.275 25.525 -1.045 26.275
via1 -1.16 25.685
draw metal1 0.455 24.885 0.685 25.845
via1 0.57 25.685
draw metal2 -2.45 25.615 0.57 25.755
draw metal1 1.045 25.045 1.275 26.275
via1 1.16 25.205
draw metal1 -0.73 24.685 -0.41 25.365
via1 -0.57 25.205
draw metal2 -0.57 25.135 2.45 25.275

# CROSS-COUPLED PAIR, RESET SWITCHES AND RESET DRIVER
mos cross_pp pfet -1.58 29.375 0.84 0.15 top
mos buf5p pfet 0 29.375 0.84 0.15 top
mos cross_np pfet 1.58 29.375 0.84 0.15 top
mos reset_p nfet -3.16 32.14 0.42 0.15 top
mos cross_pn nfet -1.58 32.14 0.42 0.15 bottom
mos buf5n nfet 0 32.14 0.42 0.15 bottom
mos cross_nn nfet 1.58 32.14 0.42 0.15 bottom
mos reset_n nfet 3.16 32.14 0.42 0.15 top
draw locali -0.79 28.775 -0.135 29.615
draw locali -0.79 32.085 -0.135 32.505
mirrored locali 3.95 31.775 3.295 32.195
mirrored locali 1.445 32.085 0.79 32.505
mirrored metal1 1.65 29.82 1.51 31.925
draw metal1 -0.145 29.82 0.145 31.925
mirrored metal2 1.95 29.295 1.81 32.405
mirrored_via via1 1.8 29.455
mirrored_via via1 1.8 32.245
mirrored_via via1 2.94 31.935
mirrored metal2 3.1 31.775 1.65 32.095

# Latch nodes up to the cross-coupled sources
mirrored metal2 2.45 25.045 2.15 28.16
mirrored metal2 2.45 27.84 1.2 28.16
mirrored metal2 1.52 27.84 1.2 29.095
mirrored_via via1 1.36 28.935

# The two cross tracks have the same length and differ only in height.
draw metal2 -1.95 30.3 1.1 30.44
draw metal1 0.94 30.21 1.65 30.53
via1 1.1 30.37
draw metal2 -1.1 31.26 1.95 31.4
draw metal1 -1.65 31.17 -0.94 31.49
via1 -1.1 31.33

# Reset driver output, up to the reset switches above the row
draw metal1 0.105 29.385 0.7 29.615
draw metal1 0.47 29.385 0.7 32.315
draw metal1 0.105 32.085 0.7 32.315
draw metal1 0.105 32.505 0.335 33.33
via1 0.22 33.27
draw metal2 -3.16 33.2 3.16 33.34
mirrored metal1 3.305 32.355 3.015 32.89
mirrored_via via1 3.16 32.73
mirrored metal2 3.09 32.73 3.23 33.34

# EVALUATE
# One riser on the axis feeds the tail, both precharge devices, the source reset and the reset driver.
# It runs on metal4, well above the drain risers and the hold wiring.
set lift 0
draw metal4 -0.15 1.235 0.15 31.915
foreach y {1.4 7.65 22.76 31.75} {
    via1 0 $y
    via2 0 $y
    via3_landing 0 $y
}

# CAPACITORS
set lift 0.9
# The vss bottom plates on metal3 shield the hold and isolation plates from the wiring below.
mim isolate_cp -9.86 9.0 0
mim hold_p -9.86 17.16 0 9.8
mim isolate_cn 3.0 9.0 1
mim hold_n 3.0 17.16 1 9.8

# Top plates down to local_p, local_n and the hold trunks
mirrored metal4 7.775 7.52 7.445 9.6
mirrored metal3 7.91 7.1 7.31 7.84
mirrored_via via3 7.61 7.68
mirrored_via via2 7.61 7.28
mirrored metal2 7.795 7.14 7.425 7.91
mirrored_via via1 7.61 7.425
mirrored metal4 5.0 15.595 3.985 18.0
mirrored metal3 4.75 15.56 3.95 15.96
mirrored_via via3 4.15 15.76
mirrored_via via2 4.55 15.76

# Bottom plates to the dummies' vss strips
foreach y {11.5 18.3} {
    mirrored_via mcon 2.8 $y
    mirrored_via via2 3.85 $y
    mirrored_via via1 2.8 $y
    mirrored metal2 4.035 [expr {$y - 0.16}] 2.64 [expr {$y + 0.16}]
}

# SUBSTRATE AND WELL TIES
# Ring around the cell
set lift 0
foreach x {10.9 -10.9} {
    draw psubdiff [expr {$x - 0.085}] -0.785 [expr {$x + 0.085}] 34.885
    draw psubdiffcont [expr {$x - 0.085}] -0.4 [expr {$x + 0.085}] 34.5
    draw locali [expr {$x - 0.085}] -0.785 [expr {$x + 0.085}] 34.885
    draw mcon [expr {$x - 0.085}] -0.4 [expr {$x + 0.085}] 34.5
    draw metal1 [expr {$x - 0.145}] -0.785 [expr {$x + 0.145}] 34.885
}
foreach y {-0.7 34.8} {
    draw psubdiff -10.985 [expr {$y - 0.085}] 10.985 [expr {$y + 0.085}]
    draw psubdiffcont -10.5 [expr {$y - 0.085}] 10.5 [expr {$y + 0.085}]
    draw locali -10.985 [expr {$y - 0.085}] 10.985 [expr {$y + 0.085}]
    draw mcon -10.5 [expr {$y - 0.085}] 10.5 [expr {$y + 0.085}]
    draw metal1 -10.985 [expr {$y - 0.145}] 10.985 [expr {$y + 0.145}]
}

# Pair, tail and resistor rings out to the cell ring
set lift 0.9
mirrored metal1 10.9 11.885 4.375 12.115
foreach x {4.46 8.86 10.34} {
    mirrored_via mcon $x 12
}

# Upper NMOS row to the cell ring
foreach x {-3.16 -1.58 0 1.58 3.16} {
    draw locali [expr {$x - 0.085}] 32.9 [expr {$x + 0.085}] 33.9
}

# vdd trunks into the cross-coupled pair's ring
mirrored metal2 8.46 29.24 2.21 29.56
mirrored_via via1 2.37 29.5
mirrored_via mcon 2.37 29.1
mirrored metal1 2.53 28.955 2.21 29.66

# PORTS
# The inputs are labelled on a copy of each resistor's upper contact strip, because a label must sit
# on metal of the top cell.
mirrored metal1 9.725 28.9 9.475 30.4
set lift 0
set index 1
foreach {name layer x y} {
    clk metal1 -5.53 1.5  inp metal1 -9.6 30.5  inn metal1 9.6 30.5  outp metal2 -1.88 31.75
    outn metal2 1.88 31.75  vdd metal1 0 4.36  vss metal1 0 0
} {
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
gds write comparator.gds
quit -noprompt
