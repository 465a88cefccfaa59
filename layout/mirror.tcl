# ==========================================================================
# mirror.tcl   Cascoded mirror legs, hand-placed layout
# ==========================================================================

# box values reads display units, lambda by default, so the script sets
# internal units of 5 nm, which keeps every edge on the manufacturing grid.
drc off
units internal
cellname create mirror
load mirror

# --------------------------------------------------------------------------
# Floorplan, in um
# --------------------------------------------------------------------------

set long_pitch     21.5
set cascode_pitch  2.5
set long_column    10.145
set cascode_column 0.645

set row1_y         7.0
set row2_y         17.6
set row3_y         28.0
set dr_low_y       1.6
set d_bus_y        12.4
set dr_high_y      22.8
set ring_bottom_y  0.3
set ring_top_y     33.8
set tap_middle_y   12.3
set ring_x         66.7
set dr_link_x      65.2
set edge_x         68.0
set edge_y         35.0

# Tracks in metal3, one for each pair of mirrored nets
set track_y [dict create \
    mSI 12.0  mSQ 12.0  mRI 13.0  mRQ 13.0 \
    xSI 24.2  xSQ 24.2  xRI 25.2  xRQ 25.2]

# --------------------------------------------------------------------------
# Drawing helpers
# --------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Vertical metal2 from a device column at y1 to y2
proc strap {x y1 y2} {
    via1 $x $y1
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# nfet_01v8 from the kit's generator, centred on (x, y). Its cell reaches
# 0.29 um beyond the gate in x and 0.44 um in y.
proc nfet {name w l x y} {
    set left   [grid [expr {$x - $l / 2.0 - 0.29}]]
    set bottom [grid [expr {$y - $w / 2.0 - 0.44}]]
    box values $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0
}

# Gate contact strip joined to both source and drain columns
proc short_dummy {x y w l column} {
    set gate_y [expr {$w / 2.0 + 0.39}]
    foreach side {-1 1} {
        foreach end {-1 1} {
            rect metal1 [expr {$x + $side * ($column + 0.115)}] [expr {$y + $end * ($w / 2.0 - 0.3)}] \
                        [expr {$x + $side * ($l / 2.0 - 0.3)}]  [expr {$y + $end * $gate_y}]
        }
    }
}

# Tap line along the centre line from (x1, y1) to (x2, y2)
proc tap {x1 y1 x2 y2} {
    rect psubstratepdiff    [expr {$x1 - 0.3}]   [expr {$y1 - 0.3}]   [expr {$x2 + 0.3}]   [expr {$y2 + 0.3}]
    rect locali             [expr {$x1 - 0.2}]   [expr {$y1 - 0.2}]   [expr {$x2 + 0.2}]   [expr {$y2 + 0.2}]
    rect psubstratepcontact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# Gate contact strip on one end of a device to a bus at bus_y
proc gate_jog {x y w end bus_y} {
    rect metal1 [expr {$x - 1.0}] [expr {$y + $end * ($w / 2.0 + 0.16)}] \
                [expr {$x + 1.0}] $bus_y
}

# --------------------------------------------------------------------------
# Long devices: two rows, dummies at the ends, I and Q mirrored
# --------------------------------------------------------------------------

# Each leg has one device in each row, and the signal and replica legs of a
# mixer swap places between the rows, so both share one centroid.
# Entries: instance, gate, left column, right column.
set row1 {
    {dbl1  VSS VSS  VSS}
    {xbisi D   VSS  mSI}
    {xbiri DR  mRI  VSS}
    {xbirq DR  VSS  mRQ}
    {xbisq D   mSQ  VSS}
    {dbl2  VSS VSS  VSS}
}
set row2 {
    {dtl1  VSS VSS  VSS}
    {xtiri DR  mRI  xRI}
    {xtisi D   xSI  mSI}
    {xtisq D   mSQ  xSQ}
    {xtirq DR  xRQ  mRQ}
    {dtl2  VSS VSS  VSS}
}

set track_x [dict create]

foreach row [list $row1 $row2] y [list $row1_y $row2_y] level {1 2} {
    set index 0
    foreach device $row {
        lassign $device name gate left right
        set x [expr {($index - 2.5) * $long_pitch}]
        nfet $name 8 20 $x $y

        # Gates: D between the rows, DR outside them
        switch $gate {
            VSS { short_dummy $x $y 8 20 $long_column }
            D   { gate_jog $x $y 8 [expr {$level == 1 ? 1 : -1}] $d_bus_y }
            DR  {
                if {$level == 1} {
                    gate_jog $x $y 8 -1 $dr_low_y
                } else {
                    gate_jog $x $y 8 1 $dr_high_y
                }
            }
        }

        # Sources and drains: VSS down to the ring, others to their track
        foreach net [list $left $right] side {-1 1} {
            set column_x [expr {$x + $side * $long_column}]
            if {$net eq "VSS"} {
                if {$level == 1 || $gate eq "VSS"} {
                    strap $column_x $y $ring_bottom_y
                    via1 $column_x $ring_bottom_y
                    if {$level == 2} { via1 $column_x $row1_y }
                }
            } else {
                strap $column_x $y [dict get $track_y $net]
                dict lappend track_x $net $column_x
            }
        }
        incr index
    }
}

# --------------------------------------------------------------------------
# Cascodes: one matched row at the centre
# --------------------------------------------------------------------------

# Entries: instance, left column, right column (sources on the outer side)
set row3 {
    {dc1   VSS  VSS}
    {xcisi xSI  ISI}
    {xciri xRI  IRI}
    {xcirq IRQ  xRQ}
    {xcisq ISQ  xSQ}
    {dc2   VSS  VSS}
}

set index 0
foreach device $row3 {
    lassign $device name left right
    set x [expr {($index - 2.5) * $cascode_pitch}]
    nfet $name 8 1 $x $row3_y
    if {$left eq "VSS"} { short_dummy $x $row3_y 8 1 $cascode_column }

    foreach net [list $left $right] side {-1 1} {
        set column_x [expr {$x + $side * $cascode_column}]
        if {$net eq "VSS"} {
            strap $column_x $row3_y $ring_top_y
            via1 $column_x $ring_top_y
        } elseif {[dict exists $track_y $net]} {
            strap $column_x $row3_y [dict get $track_y $net]
            dict lappend track_x $net $column_x
        } else {
            strap $column_x $row3_y $edge_y
            pin $net metal2 [expr {$column_x - 0.16}] [expr {$edge_y - 0.4}] \
                            [expr {$column_x + 0.16}] $edge_y
        }
    }
    incr index
}

# --------------------------------------------------------------------------
# Tracks between the rows
# --------------------------------------------------------------------------

dict for {net columns} $track_x {
    set y [dict get $track_y $net]
    foreach x $columns { via2 $x $y }
    rect metal3 [expr {[tcl::mathfunc::min {*}$columns] - 0.19}] [expr {$y - 0.19}] \
                [expr {[tcl::mathfunc::max {*}$columns] + 0.19}] [expr {$y + 0.19}]
}

# --------------------------------------------------------------------------
# Gate buses and ports
# --------------------------------------------------------------------------

foreach y [list $dr_low_y $dr_high_y] {
    rect metal1 [expr {-$dr_link_x - 0.2}] [expr {$y - 0.2}] [expr {$dr_link_x + 0.2}] [expr {$y + 0.2}]
}
foreach x [list [expr {-$dr_link_x}] $dr_link_x] {
    via1 $x $dr_low_y
    via1 $x $dr_high_y
    rect metal2 [expr {$x - 0.2}] [expr {$dr_low_y - 0.2}] [expr {$x + 0.2}] [expr {$dr_high_y + 0.2}]
}
rect metal2 [expr {-$edge_x}] [expr {$dr_low_y - 0.2}] [expr {-$dr_link_x}] [expr {$dr_low_y + 0.2}]

rect metal1 [expr {-$edge_x}] [expr {$d_bus_y - 0.2}] [expr {$dr_link_x + 0.2}] [expr {$d_bus_y + 0.2}]

# VBC joins the cascodes' upper gate strips directly
set vbc_x [expr {1.5 * $cascode_pitch + 0.48}]
rect metal1 [expr {-$vbc_x}] [expr {$row3_y + 4.16}] $vbc_x [expr {$row3_y + 4.6}]
via1 0 [expr {$row3_y + 4.38}]
rect metal2 -0.16 [expr {$row3_y + 4.38}] 0.16 $edge_y

pin D   metal1 [expr {-$edge_x}] [expr {$d_bus_y - 0.2}]   [expr {0.4 - $edge_x}] [expr {$d_bus_y + 0.2}]
pin DR  metal2 [expr {-$edge_x}] [expr {$dr_low_y - 0.2}]  [expr {0.4 - $edge_x}] [expr {$dr_low_y + 0.2}]
pin VBC metal2 -0.16 [expr {$edge_y - 0.4}] 0.16 $edge_y

# --------------------------------------------------------------------------
# Substrate ties: ring, and a strip between the long rows
# --------------------------------------------------------------------------

# Only the bottom and top sides carry metal1, so D and the gate buses can
# leave in metal1. The middle strip keeps row 2 within the 15 um latch-up
# distance of a tap, and joins the ring in local interconnect.
foreach y [list $ring_bottom_y $tap_middle_y $ring_top_y] {
    tap [expr {-$ring_x}] $y $ring_x $y
}
foreach x [list [expr {-$ring_x}] $ring_x] {
    tap $x $ring_bottom_y $x $ring_top_y
}
foreach y [list $ring_bottom_y $ring_top_y] {
    rect viali  [expr {-$ring_x + 0.5}] [expr {$y - 0.085}] [expr {$ring_x - 0.5}] [expr {$y + 0.085}]
    rect metal1 [expr {-$ring_x - 0.3}] [expr {$y - 0.3}]   [expr {$ring_x + 0.3}] [expr {$y + 0.3}]
}
pin VSS metal1 -1.0 [expr {$ring_bottom_y - 0.3}] 1.0 [expr {$ring_bottom_y + 0.3}]

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

select top cell
gds write build/layout/mirror.gds
quit -noprompt
