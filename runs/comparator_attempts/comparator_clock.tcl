load comparator_clock

# DEVICE SIZES
set length 0.15
set widths {
    inv1n 0.42  inv1p 0.42
    inv2n 0.42  inv2p 0.42
    inv3n 0.42  inv3p 0.84
    inv4n 0.84  inv4p 1.26
    nor2n 0.42  nor2p 0.84
    nor1n 0.42  nor1p 0.84
    inv5n 0.42  inv5p 0.84
}

# Coordinates are in um. One column per gate, 1.58 um apart so that neighbouring guard rings merge.
# The NMOS rings end at y = 1.68 and the PMOS rings start at y = 2.21, so every gate contact sits at
# the same height whatever the width. Each column names the strip of each device that goes to its rail.
set columns {
    inv1 0.79 left left
    inv2 2.37 left left
    inv3 3.95 left left
    inv4 5.53 left left
    nor2 7.11 left none
    nor1 8.69 right right
    inv5 10.27 right right
}
set names [lmap {name x nside pside} $columns {set name}]

# Source and drain strips without metal1, contacted only where a route lands
set bare_strips {viasrc 0 viadrn 0}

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

# One finger in its own guard ring, placed by the ring's lower-left corner
proc mos {name type x bottom w options} {
    global length bare_strips
    set half_width [expr {0.79 + ($length - 0.15) / 2}]
    box [format %.3fum [expr {$x - $half_width}]] [format %.3fum $bottom] \
        [format %.3fum [expr {$x - $half_width}]] [format %.3fum $bottom]
    set generator sky130::sky130_fd_pr__${type}_01v8
    magic::gencell $generator $name {*}[dict merge [${generator}_defaults] \
        [list w $w l $length nf 1] $bare_strips $options]
}

# DEVICES
# Rings of different heights share a side only without contacts, because Magic refuses a contact
# that partly overlaps plain tap from another cell.
foreach {name x nside pside} $columns {
    set index [lsearch $names $name]
    set left [lindex $names [expr {$index - 1}]]
    set right [lindex $names [expr {$index + 1}]]
    foreach type {n p} {
        set w [dict get $widths $name$type]
        set options [expr {$type eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        if {$left ne "" && [dict get $widths $left$type] != $w} {
            lappend options glc 0
        }
        if {$right ne "" && [dict get $widths $right$type] != $w} {
            lappend options grc 0
        }
        if {$type eq "n"} {
            mos ${name}n nfet $x [expr {0.42 - $w}] $w $options
        } else {
            mos ${name}p pfet $x 2.21 $w $options
        }
    }

    # Gate strip
    draw metal1 [expr {$x - 0.085}] 1.055 [expr {$x + 0.085}] 2.84

    # Sources down through the NMOS ring to the vss rail and up through the PMOS ring to the vdd rail
    set source [expr {$nside eq "left" ? $x - 0.22 : $x + 0.22}]
    set bottom [expr {0.42 - [dict get $widths ${name}n]}]
    draw locali [expr {$source - 0.085}] [expr {$bottom - 0.085}] [expr {$source + 0.085}] 0.915
    mcon $source 0
    if {$pside ne "none"} {
        set source [expr {$pside eq "left" ? $x - 0.22 : $x + 0.22}]
        set top [expr {2.21 + 2 * 0.865 + [dict get $widths ${name}p] - 0.42}]
        draw locali [expr {$source - 0.085}] 3.025 [expr {$source + 0.085}] [expr {max($top, 4.36) + 0.085}]
        mcon $source 4.36
    }
}

# SUPPLY RAILS
draw metal1 -0.085 -0.115 11.145 0.115
draw metal1 -0.085 4.245 11.145 4.475

# INVERTER OUTPUTS
# Drains to a riser over the ring side, which carries the output on to the next gate or the top edge.
foreach {x riser} {0.79 1.58  2.37 3.16  3.95 4.74  5.53 6.32  10.27 9.48} {
    set drain [expr {$riser > $x ? $x + 0.22 : $x - 0.22}]
    mcon $drain 0.7
    mcon $drain 3.16
    draw metal1 $drain 0.615 [expr {$riser + 0.085}] 0.785
    draw metal1 $drain 3.075 [expr {$riser + 0.085}] 3.245
    draw metal1 [expr {$riser - 0.085}] 0.615 [expr {$riser + 0.085}] 3.245
}
foreach riser {1.58 3.16 4.74 6.32} {
    draw metal1 [expr {$riser - 0.085}] 1.83 [expr {$riser + 0.875}] 2.0
}

# NOR OF CLK AND EVALUATE
# NMOS drains in parallel onto track, PMOS in series through track_stack
foreach x {7.33 8.47} {
    mcon $x 0.7
    mcon $x 3.77
}
draw metal1 7.33 0.615 8.47 0.785
draw metal1 7.33 3.685 8.47 3.855
mcon 6.89 3.16
draw metal1 6.89 3.075 7.985 3.245
draw metal1 7.815 0.615 7.985 3.245

# CLK
# clk enters at the bottom edge and runs on metal2 to the first inverter and the NOR. Its vias sit
# on the NMOS gate contacts, because a via just above them left a metal1 notch (met1.2).
via1 0.79 1.17
via1 8.69 1.17
draw metal2 0.79 1.1 8.69 1.24
draw metal2 0.72 -0.685 0.86 1.17

# TRACK INTO THE LAST INVERTER
via1 7.9 2.2
via1 10.27 2.2
draw metal2 7.9 2.13 10.27 2.27

# OUTPUTS
# reset, evaluate, track and trackb leave on metal2 at the top edge, 1.58 um apart. The edge is the
# top of the inv4p n-well, and clk starts at the bottom of the inv4n p-well.
foreach x {4.74 6.32 9.48} {
    via1 $x 3.16
}
foreach {x y} {4.74 3.16  6.32 3.16  7.9 2.2  9.48 3.16} {
    draw metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] 5.045
}

# PORTS
set index 1
foreach {name layer x y} {
    clk metal2 0.79 -0.6  evaluate metal2 6.32 4.96  reset metal2 4.74 4.96
    track metal2 7.9 4.96  trackb metal2 9.48 4.96  vdd metal1 5.53 4.36  vss metal1 5.53 0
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
