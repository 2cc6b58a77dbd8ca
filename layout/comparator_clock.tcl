load comparator_clock

# Coordinates are in um. Two rows of gates share the vss rail in the middle. The lower row has its PMOS
# at the bottom and its gate contacts at y = 1.605. The upper row has its PMOS at the top and two contact
# tracks, idle at y = 4.775 and phase_2 at y = 5.12, so any gate reaches either net on one contact.
# The devices have no guard rings. The rails carry the taps, and each gate runs in poly from its NMOS
# to its PMOS with a single contact.

proc draw {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    foreach layer {metal1 metal2} {
        draw $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    draw metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc poly_contact {x y} {
    draw poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    draw pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc m1 {x1 y1 x2 y2} {
    draw metal1 [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

proc m2 {x1 y1 x2 y2} {
    draw metal2 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

proc li {x1 y1 x2 y2} {
    draw locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# Device without guard ring, centred on its gate. The source and drain strips are bare local
# interconnect l/2 + 0.145 um either side of each finger.
proc mos {name type x y w l nf} {
    box 0 0 0 0
    set generator sky130::sky130_fd_pr__${type}_01v8
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0]]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) * 0.0025}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) * 0.0025}]]
    select clear
}

# Lower row: PMOS tops at 1.28, NMOS bottoms at 1.93
proc lower {name x w_n w_p} {
    mos ${name}_n nfet $x [expr {1.93 + $w_n / 2}] $w_n 0.15 1
    mos ${name}_p pfet $x [expr {1.28 - $w_p / 2}] $w_p 0.15 1
    draw poly [expr {$x - 0.075}] 1.28 [expr {$x + 0.075}] 1.93
    poly_contact $x 1.605
}

# Upper row: NMOS tops at 4.49, PMOS bottoms at 5.44
proc upper {name x w_n w_p track} {
    mos ${name}_n nfet $x [expr {4.49 - $w_n / 2}] $w_n 0.15 1
    mos ${name}_p pfet $x [expr {5.44 + $w_p / 2}] $w_p 0.15 1
    draw poly [expr {$x - 0.075}] 4.49 [expr {$x + 0.075}] 5.44
    poly_contact $x $track
}

set idle_y 4.775
set phase_2_y 5.12

# LOWER ROW
# The pull-ups on undecided_1 and undecided_2 have two fingers each, and the pull-downs one finger
# each under the inner two. They are single-finger devices 0.44 um apart that share their strips,
# because the generator puts gate contacts on every finger shorter than 0.26 um. A poly bar under
# the gap joins each pair of fingers.
foreach {name x} {1_outer 0.28 1_inner 0.72 2_inner 1.16 2_outer 1.60} {
    mos phase_p$name pfet $x 0.86 0.84 0.15 1
}
mos phase_n1 nfet 0.72 2.35 0.84 0.15 1
mos phase_n2 nfet 1.16 2.35 0.84 0.15 1
foreach {outer inner} {0.28 0.72  1.60 1.16} {
    draw poly [expr {$outer - 0.075}] 1.28 [expr {$outer + 0.075}] 1.395
    draw poly [expr {$inner - 0.075}] 1.28 [expr {$inner + 0.075}] 1.93
    draw poly [expr {min($outer, $inner) - 0.075}] 1.395 [expr {max($outer, $inner) + 0.075}] 1.77
    poly_contact [expr {($outer + $inner) / 2}] 1.605
}

# The clk contact sits right of the gate to leave room for the idle strap.
mos phase_c_n nfet 2.6 2.35 0.84 0.15 1
mos phase_c_p pfet 2.6 1.07 0.42 0.15 1
draw poly 2.525 1.28 2.675 1.93
poly_contact 2.82 1.605

lower reset 3.6 0.42 0.42

# The three stacked pull-ups are one device of three fingers, and its inner strips are the stack
# nodes. A poly bar under the gap joins its fingers to delay_n, with the restore contact at its end.
mos delay_p pfet 5.265 1.07 0.42 0.3 3
mos delay_n nfet 5.265 2.35 0.84 0.15 1
draw poly 4.525 1.395 6.005 1.77
draw poly 5.19 1.77 5.34 1.93
poly_contact 5.82 1.605

# UPPER ROW
upper track_3 0.6 0.84 0.84 $phase_2_y
upper track_1 1.6 0.84 0.84 $idle_y
upper track_2 2.6 0.84 0.84 $phase_2_y
upper eval_1 3.6 0.42 0.84 $idle_y
upper eval_2 4.6 0.42 0.84 $phase_2_y
upper restore 5.6 0.42 0.84 $idle_y

# GATE TRACKS
li 2.82 1.605 3.6 1.605
li 0.6 $phase_2_y 1.0 $phase_2_y
li 1.6 $idle_y 5.6 $idle_y
li 2.6 $phase_2_y 4.6 $phase_2_y

# SUPPLY RAILS
# Taps under each rail, tied through local interconnect to the source strips
set left -0.42
set right 6.6
draw nsubdiff $left -0.17 $right 0.17
draw psubdiff $left 3.04 $right 3.38
draw nsubdiff $left 6.55 $right 6.89
draw nwell [expr {$left - 0.18}] -0.35 [expr {$right + 0.18}] 1.46
draw nwell [expr {$left - 0.18}] 5.26 [expr {$right + 0.18}] 7.07
foreach y {0 3.21 6.72} {
    li [expr {$left + 0.085}] $y [expr {$right - 0.085}] $y
    draw metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    set contact [expr {$y == 3.21 ? "psc" : "nsc"}]
    for {set x [expr {$left + 0.3}]} {$x < $right - 0.2} {set x [expr {$x + 0.5}]} {
        draw $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# The two vdd rails meet on metal2 along the right edge, over the vss rail.
via1 [expr {$right - 0.16}] 0
via1 [expr {$right - 0.16}] 6.72
m2 [expr {$right - 0.16}] 0 [expr {$right - 0.16}] 6.72

foreach x {0.50 2.82 3.38 6.15} {
    li $x 0 $x 1.0
}
foreach x {0.94 3.38 5.485} {
    li $x 2.35 $x 3.21
}
foreach x {0.82 2.82 3.38 4.82 5.38} {
    li $x 3.21 $x 4.07
}
foreach x {0.82 1.38 2.82 3.38 5.38} {
    li $x 5.67 $x 6.72
}

# DECISION GATE
# phase_stack and phase_or
foreach x {0.06 0.94 1.82} {
    mcon $x 0.53
}
m1 0.06 0.53 1.82 0.53
foreach x {0.50 1.38 2.82} {
    mcon $x 2.62
}
m1 0.50 2.62 2.82 2.62

# idle
li 2.38 1.07 2.38 2.35
mcon 1.38 1.17
mcon 2.38 1.17
m1 1.38 1.17 2.38 1.17
mcon 2.38 2.08
via1 2.38 2.08
via1 2.38 $idle_y
mcon 2.38 $idle_y

# LATCH RESET
mcon 3.82 1.07
mcon 3.82 2.14
m1 3.82 1.07 3.82 2.14
via1 3.82 2.14

# RESTORE DELAY
mcon 4.38 1.07
mcon 5.045 2.35
m1 4.38 1.07 4.38 2.35
m1 4.38 2.35 5.045 2.35
via1 4.38 2.35
via1 4.38 $phase_2_y
mcon 4.38 $phase_2_y
m2 4.38 2.35 4.38 $phase_2_y

# RESTORE
mcon 5.82 4.28
mcon 5.82 5.65
m1 5.82 4.28 5.82 5.65
via1 5.82 5.65
via1 5.82 1.605
mcon 5.82 1.605

# EVALUATE
li 3.82 4.28 4.38 4.28
li 3.82 6.07 4.38 6.07
mcon 4.38 4.28
mcon 4.82 5.67
m1 4.38 4.28 4.82 4.28
m1 4.82 4.28 4.82 5.67
via1 4.82 5.67

# TRACK
li 1.82 3.87 2.38 3.87
li 1.82 6.07 2.38 6.07
mcon 1.38 4.07
mcon 1.0 $phase_2_y
mcon 1.82 5.67
m1 1.38 4.07 1.38 $phase_2_y
m1 1.0 $phase_2_y 1.82 $phase_2_y
m1 1.82 $phase_2_y 1.82 5.67
via1 1.82 5.67
mcon 0.38 4.28
mcon 0.38 5.65
m1 0.38 4.28 0.38 5.65
via1 0.38 5.65

# INPUTS
foreach x {0.50 1.38 3.32} {
    via1 $x 1.605
    mcon $x 1.605
    m2 $x -0.35 $x 1.605
}

# OUTPUTS
foreach {x y} {0.38 5.65  1.82 5.67  2.38 2.08  3.82 2.14  4.82 5.67  5.82 1.605} {
    m2 $x $y $x 7.07
}

# PORTS
set index 1
foreach {name layer x y} {
    clk metal2 3.32 -0.3  undecided_1 metal2 0.50 -0.3  undecided_2 metal2 1.38 -0.3
    evaluate metal2 4.82 7.02  restore metal2 5.82 7.02  idle metal2 2.38 7.02  reset metal2 3.82 7.02
    track metal2 0.38 7.02  trackb metal2 1.82 7.02  vdd metal1 3.0 0  vss metal1 3.0 3.21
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
gds write comparator_clock.gds
quit -noprompt
