# ==========================================================================
# mixer.tcl   Switching quad and common-centroid poly loads
# ==========================================================================

# Coordinates in um, origin at the centre of the quad. The generator places
# a device with the lower-left corner of its FIXED_BBOX at the box.

load mixer
drc off
box 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ==========================================================================
# Floorplan
# ==========================================================================

# Eighteen strips of 43.3 um: eight per load in A B B A order, one dummy at
# each end. A chain of eight has seven strip heads more than one long strip,
# 1.9 kOhm, so 8 x 43.3 um gives the 82.0 kOhm of one 354.8 um strip.
set seg_l    43.3
set pitch    1.89
set y_res    34.0
set pad_y    [expr {$seg_l / 2 + 1.0}]
set ring_y   [expr {$seg_l / 2 + 2.645}]
set rail_y   [expr {$y_res + $ring_y + 0.6}]
set low_y    [expr {$y_res - $pad_y}]

# Quad strips, gate pads and ring centres of the W = 4 um devices
set strip_y  2.475
set gate_y   4.635
set tie_y    5.26
set out_y    8.0
set bottom_y -8.5

# ==========================================================================
# Loads
# ==========================================================================

place -17.335 [expr {$y_res - $ring_y}]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 loads w 1.41 l $seg_l nx 18

proc seg_x {column} {
    global pitch
    return [expr {($column - 8.5) * $pitch}]
}

proc pad {column side} {
    global y_res pad_y
    return [list [seg_x $column] [expr {$y_res + $side * $pad_y}]]
}

# Two strip ends joined: metal1 between neighbours, else a metal2 strap over
# the strips between them
proc join_ends {first second side} {
    lassign [pad $first $side] x1 y
    lassign [pad $second $side] x2 y
    if {abs($first - $second) == 1} {
        rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.5}] [expr {max($x1, $x2)}] [expr {$y + 0.5}]
    } else {
        via1 $x1 $y
        via1 $x2 $y
        rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.19}] [expr {max($x1, $x2)}] [expr {$y + 0.19}]
    }
}

# Series chains from the VDD end, first joint on top
set chain_a {1 4 5 8 9 12 13 16}
set chain_b {15 14 11 10 7 6 3 2}
foreach chain [list $chain_a $chain_b] {
    for {set k 0} {$k < 7} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        join_ends [lindex $chain $k] [lindex $chain [expr {$k + 1}]] $side
    }
}

# VDD rail and frame, dummies tied at both ends
rect metal1 -18.6 $rail_y 18.6 [expr {$rail_y + 0.8}]
rect metal1 -18.6 [expr {$low_y - 0.3}] -18.0 $rail_y
rect metal1 18.0 [expr {$low_y - 0.3}] 18.6 $rail_y
foreach column {0 17} {
    set x [seg_x $column]
    rect metal1 [expr {$x - 0.3}] [expr {$y_res + $pad_y}] [expr {$x + 0.3}] $rail_y
}
join_ends 0 1 -1
join_ends 15 17 -1
rect metal1 -18.0 [expr {$low_y - 0.3}] [seg_x 0] [expr {$low_y + 0.3}]
rect metal1 [seg_x 17] [expr {$low_y - 0.3}] 18.0 [expr {$low_y + 0.3}]

# Substrate tie of the guard ring, straight down to the quad's ring
mcon 0 [expr {$y_res - $ring_y}]
rect metal1 -0.2 $tie_y 0.2 [expr {$y_res - $ring_y}]
mcon 0 $tie_y

# ==========================================================================
# Switching quad
# ==========================================================================

# Four abutted devices share their guard rings. LO and LOB sit on the
# diagonals, OUTN on the left column, OUTP on the right, IS on top, IR below.
# Each device has its gate contact on the outer side only, because a spare
# contact pad is under the metal1 minimum area.
foreach {name x y contact} {xsn -1.58 0  botc  xsp 0 0  botc  xrn -1.58 -5.26  topc  xrp 0 -5.26  topc} {
    place $x $y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 4 l 0.15 nf 1 $contact 0
}

# Inner strips: IS and IR
foreach side {1 -1} {
    set y [expr {$side * $strip_y}]
    rect metal1 -0.685 [expr {$y - 0.2}] 0.685 [expr {$y + 0.2}]
}

# Outer strips: OUTN and OUTP, up to the load outputs
foreach side {-1 1} column {2 16} {
    set inner [expr {$side * 0.895}]
    set outer [expr {$side * 2.2}]
    set rise  [expr {$side * 1.9}]
    foreach y [list $strip_y -$strip_y] {
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.2}] [expr {max($inner, $outer)}] [expr {$y + 0.2}]
    }
    rect metal1 [expr {min($rise, $outer)}] [expr {-$strip_y - 0.2}] [expr {max($rise, $outer)}] [expr {$out_y + 0.2}]
    set x [seg_x $column]
    rect metal1 [expr {min($x, $rise)}] [expr {$out_y - 0.2}] [expr {max($x, $rise)}] [expr {$out_y + 0.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$out_y - 0.2}] [expr {$x + 0.2}] $low_y
}

# Gates: LO from the top right round the left side, LOB from the top left
# round the right side
foreach {x y_track side} {0.79 6.3 -1  -0.79 7.1 1} {
    rect metal1 [expr {$x - 0.145}] $gate_y [expr {$x + 0.145}] $y_track
    via1 $x $y_track
    set edge [expr {$side * 3.05}]
    rect metal2 [expr {min($x, $edge)}] [expr {$y_track - 0.19}] [expr {max($x, $edge)}] [expr {$y_track + 0.19}]
    rect metal2 [expr {$edge - 0.15}] $bottom_y [expr {$edge + 0.15}] $y_track
    set x [expr {-$x}]
    rect metal1 [expr {$x - 0.145}] -6.3 [expr {$x + 0.145}] -$gate_y
    via1 $x -6.3
    rect metal2 [expr {min($x, $edge)}] -6.49 [expr {max($x, $edge)}] -6.11
}

# IS up to metal3, IR on metal2, both down to the lower edge
via1 -0.4 $strip_y
via2 -0.4 $strip_y
rect metal3 -0.6 $bottom_y -0.2 $strip_y
via1 0 -$strip_y
rect metal2 -0.15 $bottom_y 0.15 -$strip_y

# Substrate tie of the quad
mcon 0 -$tie_y
rect metal1 -0.2 -7.4 0.2 -$tie_y

# ==========================================================================
# Ports
# ==========================================================================

pin VDD  metal1 -2.0 $rail_y 2.0 [expr {$rail_y + 0.8}]
pin OUTP metal1 5.0 [expr {$out_y - 0.2}] 6.0 [expr {$out_y + 0.2}]
pin OUTN metal1 -6.0 [expr {$out_y - 0.2}] -5.0 [expr {$out_y + 0.2}]
pin LO   metal2 -3.2 $bottom_y -2.9 [expr {$bottom_y + 0.3}]
pin LOB  metal2 2.9 $bottom_y 3.2 [expr {$bottom_y + 0.3}]
pin IS   metal3 -0.6 $bottom_y -0.2 [expr {$bottom_y + 0.4}]
pin IR   metal2 -0.15 $bottom_y 0.15 [expr {$bottom_y + 0.3}]
pin VSS  metal1 -2.0 -7.8 2.0 -7.4

gds write build/layout/mixer.gds
quit -noprompt
