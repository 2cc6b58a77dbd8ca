load sr_latch

# Coordinates are in um. The Q gate takes the left half and the QB gate its mirror image about x = 3.16.
proc draw {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mirrored {layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    draw $layer [expr {6.32 - $x2}] $y1 [expr {6.32 - $x1}] $y2
}

proc via {x y} {
    draw metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc device {generator name x y options} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}[dict merge [sky130::${generator}_defaults] $options]
}

# DEVICES
# Columns are 1.58 um apart, so neighbouring guard rings overlap and merge. The rows are
# 0.36 um apart, where the pwell of the NMOS rings meets the nwell of the PMOS rings.
set nmos {w 0.42 l 0.15 nf 1 topc 1 botc 0}
set pmos {w 0.84 l 0.15 nf 1 topc 0 botc 1}
device sky130_fd_pr__nfet_01v8 q_rn 0 0 $nmos
device sky130_fd_pr__nfet_01v8 q_fn 1.58 0 $nmos
device sky130_fd_pr__nfet_01v8 qb_fn 3.16 0 $nmos
device sky130_fd_pr__nfet_01v8 qb_sn 4.74 0 $nmos
device sky130_fd_pr__pfet_01v8 q_rp 0 2.21 $pmos
device sky130_fd_pr__pfet_01v8 q_fp 1.58 2.21 $pmos
device sky130_fd_pr__pfet_01v8 qb_fp 3.16 2.21 $pmos
device sky130_fd_pr__pfet_01v8 qb_sp 4.74 2.21 $pmos

# SUPPLY RAILS
draw metal1 -0.085 -0.115 6.405 0.115
draw metal1 -0.085 4.245 6.405 4.475
foreach x {0.79 2.37 3.95 5.53} {
    draw mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
    draw mcon [expr {$x - 0.085}] 4.275 [expr {$x + 0.085}] 4.445
}

# SOURCES TO RINGS
mirrored locali 0.485 0.0 0.655 0.5
mirrored locali 2.505 0.0 2.675 0.5
mirrored locali 0.925 3.85 1.095 4.3

# GATES
mirrored metal1 0.645 1.055 0.935 2.84
mirrored metal1 2.225 1.055 2.515 2.84

# OUTPUTS
# Each output rises midway between two gate strips, which keeps its coupling to the other output low.
mirrored metal1 0.895 0.475 2.265 0.705
mirrored metal1 1.465 0.475 1.695 3.275
mirrored metal1 1.465 3.045 2.265 3.275

# PMOS STACKS
mirrored metal2 0.285 3.265 2.875 3.665
foreach x {0.485 2.675 3.645 5.835} {
    via $x 3.465
}

# CROSS COUPLING
# The two tracks have the same length and differ only in height.
draw metal2 1.38 1.55 4.15 1.75
via 1.58 1.65
via 3.95 1.65
draw metal2 2.17 2.09 4.94 2.29
via 2.37 2.19
via 4.74 2.19

# PORTS
set index 1
foreach {name x y} {s 5.53 2.0 r 0.79 2.0 q 1.58 2.7 qb 4.74 2.7 vdd 3.16 4.36 vss 3.16 0.0} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
    port make $index
    incr index
}

# CHECK AND WRITE
select top cell
drc on
drc check
drc catchup
puts "drc errors [drc list count total]"
gds write sr_latch.gds
quit -noprompt
