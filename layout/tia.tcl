# ==========================================================================
# tia.tcl   Common-gate transimpedance stage, hand-placed layout
# ==========================================================================

# box values reads display units, lambda by default, so the script sets
# internal units of 5 nm, which keeps every edge on the manufacturing grid.
drc off
units internal
cellname create tia
load tia

# --------------------------------------------------------------------------
# Drawing helpers, in um
# --------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack from metal1 to metal3, the two cuts side by side
proc via12 {x y} {
    via1 [expr {$x - 0.6}] $y
    via2 $x $y
    hwire metal2 [expr {$x - 0.6}] $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Device from the kit's generator, its cell centred on (x, y)
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $x] - ($x2 - $x1) / 2}] [expr {[grid $y] - ($y2 - $y1) / 2}]
}

# Device from the kit's generator, the lower-left corner of its cell at (x, y)
proc place_at {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [grid $x] [grid $y]
}

# Tap lines along a centre line
proc ptap {x1 y1 x2 y2 {strap 1}} {
    rect psubstratepdiff    [expr {$x1 - 0.3}]   [expr {$y1 - 0.3}]   [expr {$x2 + 0.3}]   [expr {$y2 + 0.3}]
    rect locali             [expr {$x1 - 0.2}]   [expr {$y1 - 0.2}]   [expr {$x2 + 0.2}]   [expr {$y2 + 0.2}]
    rect psubstratepcontact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$strap} { strap $x1 $y1 $x2 $y2 }
}

proc ntap {x1 y1 x2 y2 {strap 1}} {
    rect nwell              [expr {$x1 - 0.6}]   [expr {$y1 - 0.6}]   [expr {$x2 + 0.6}]   [expr {$y2 + 0.6}]
    rect nsubstratendiff    [expr {$x1 - 0.3}]   [expr {$y1 - 0.3}]   [expr {$x2 + 0.3}]   [expr {$y2 + 0.3}]
    rect locali             [expr {$x1 - 0.2}]   [expr {$y1 - 0.2}]   [expr {$x2 + 0.2}]   [expr {$y2 + 0.2}]
    rect nsubstratencontact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    if {$strap} { strap $x1 $y1 $x2 $y2 }
}

proc strap {x1 y1 x2 y2} {
    rect viali  [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect metal1 [expr {$x1 - 0.3}]   [expr {$y1 - 0.3}]   [expr {$x2 + 0.3}]   [expr {$y2 + 0.3}]
}

# --------------------------------------------------------------------------
# Device rows
# --------------------------------------------------------------------------

# Sources and drains go to metal2 tracks across the row, gates to a metal2
# bus over the top or bottom contact strips. A column on a bus's own net
# joins it at its end, and a device on neither bus is a dummy with its gate
# tied to its columns. bus(ROW.NET) keeps each span as y, left, right.
proc row {tag model w l y x0 pitch devices tracks top bottom} {
    global bus
    set pmos   [string match *pfet* $model]
    set strip  [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set column [expr {$l / 2.0 + 0.145}]
    set reach  [expr {$w / 2.0 - 0.16}]
    set spans  [dict create]
    set index  0
    foreach device $devices {
        lassign $device name gate left right
        set x [expr {$x0 + $index * $pitch}]
        place sky130_fd_pr__$model $name $x $y w $w l $l nf 1 guard 0

        if {$gate eq $top} {
            via1 $x [expr {$y + $strip}]
            dict lappend spans $top $x
        } elseif {$gate eq $bottom} {
            via1 $x [expr {$y - $strip}]
            dict lappend spans $bottom $x
        } else {
            foreach side {-1 1} {
                foreach end {-1 1} {
                    rect metal1 [expr {$x + $side * ($column + 0.115)}] [expr {$y + $end * ($w / 2.0 - 0.3)}] \
                                [expr {$x + $side * ($l / 2.0 - 0.3)}]  [expr {$y + $end * ($strip + 0.115)}]
                }
            }
        }

        foreach net [list $left $right] side {-1 1} {
            set cx [expr {$x + $side * $column}]
            if {$net eq $top} {
                via1 $cx [expr {$y + $reach}]
                vwire metal2 $cx [expr {$y + $reach}] [expr {$y + $strip}]
                dict lappend spans $top $cx
            } elseif {$net eq $bottom} {
                via1 $cx [expr {$y - $reach}]
                vwire metal2 $cx [expr {$y - $reach}] [expr {$y - $strip}]
                dict lappend spans $bottom $cx
            } else {
                via1 $cx [expr {$y + [dict get $tracks $net]}]
                dict lappend spans $net $cx
            }
        }
        incr index
    }

    dict for {net xs} $spans {
        if {$net eq $top} {
            set ny [expr {$y + $strip}]
        } elseif {$net eq $bottom} {
            set ny [expr {$y - $strip}]
        } else {
            set ny [expr {$y + [dict get $tracks $net]}]
        }
        set left  [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        hwire metal2 $left $right $ny
        set bus($tag.$net) [list $ny $left $right]
    }
}

# Track or bus of a row continued in metal2 to x
proc extend {key x} {
    global bus
    lassign $bus($key) y left right
    hwire metal2 [expr {min($left, $x)}] [expr {max($right, $x)}] $y
    return $y
}

# Switch-sized device centred on its diffusion, gate contact on one side
proc small {model name x y side} {
    if {$model eq "nfet_01v8"} {
        set dx 0.365
        set dy [expr {$side > 0 ? 0.34 : 0.65}]
    } else {
        set dx 0.545
        set dy [expr {$side > 0 ? 0.52 : 0.71}]
    }
    set contacts [expr {$side > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
    place_at sky130_fd_pr__$model $name [expr {$x - $dx}] [expr {$y - $dy}] \
        w 0.42 l 0.15 nf 1 guard 0 {*}$contacts
}

# --------------------------------------------------------------------------
# Floorplan, in um
# --------------------------------------------------------------------------

set edge_x       212.5
set vss_y        5.0
set vdd_y        211.5

# MIM units, 18 for DR and 24 for PBF
set mim_side     28.69
set mim_pitch_x  31.75
set mim_columns  6
set dr_array_y   3.0
set pb_array_y   94.37
set pb_array_top 215.53

# Filter segments
set segment_l    99.08
set segments     60
set pb_filter_x  2.0
set pb_filter_y  84.0
set dr_filter_x  54.0
set dr_filter_y  24.0

set row_a_y      204.0
set diode_y      13.0
set nb_y         45.0
set pair_y       68.0
set load_y       92.0
set cg_y         186.0
set rz_x         128.5
set rz_y         25.1

# Vertical runs
set x_lane       205.5
set xr_lane      206.5
set vdd_lane     208.0
set drd_lane     210.5
set d_lane       211.5
set vss_riser    188.0
set bst_riser    190.0
set n1_riser     134.3
set n2_riser     167.5
set nt_riser     124.0
set pon_x        30.0
set ponb_x       31.5

# ==========================================================================
# Filter capacitors, over the whole block
# ==========================================================================

place_at sky130_fd_pr__cap_mim_m3_1 xcf 0 $dr_array_y \
    w $mim_side l $mim_side nx $mim_columns ny 3
place_at sky130_fd_pr__cap_mim_m3_1 xcp 0 $pb_array_y \
    w $mim_side l $mim_side nx $mim_columns ny 4

# The generator joins the top plates of a column in metal4, and the bottom
# plates in metal4 straps between the columns. The columns are joined beyond
# the outer edge of each array, 0.3 um clear of the straps' ends.
set plate_right [expr {($mim_columns - 1) * $mim_pitch_x + $mim_side + 0.005}]
for {set i 0} {$i < $mim_columns} {incr i} {
    set x1 [expr {$i * $mim_pitch_x + 0.395}]
    set x2 [expr {$i * $mim_pitch_x + $mim_side + 0.005}]
    rect metal4 $x1 2.5 $x2 [expr {$dr_array_y + 0.05}]
    rect metal4 $x1 [expr {$pb_array_top - 0.05}] $x2 [expr {$pb_array_top + 0.5}]
}
rect metal4 0.395 0.5 $plate_right 2.6
rect metal4 0.395 [expr {$pb_array_top + 0.4}] $plate_right [expr {$pb_array_top + 2.5}]

foreach y [list 1.45 [expr {$pb_array_top + 1.5}]] {
    rect metal3 1.0 [expr {$y - 0.75}] 3.6 [expr {$y + 0.75}]
    via3 1.6 $y
    via2 3.0 $y
}

# Bottom plates to the rails
for {set i 0} {$i < $mim_columns} {incr i} {
    set x [expr {$i * $mim_pitch_x + $mim_side + 1.0}]
    via12 $x $vss_y
    via12 $x $vdd_y
}

# ==========================================================================
# Rails and wells
# ==========================================================================

hwire metal1 0 $edge_x $vss_y 0.6
ptap 0.6 $vss_y [expr {$edge_x - 0.6}] $vss_y

hwire metal1 0 $edge_x $vdd_y 0.6
ntap 1.6 $vdd_y 204.4 $vdd_y 0
rect viali 1.6 [expr {$vdd_y - 0.085}] 204.4 [expr {$vdd_y + 0.085}]
rect nwell 1.0 [expr {$row_a_y - 4.7}] 205.0 [expr {$vdd_y + 0.8}]

# VDD down the left edge to the power-on switches
vwire metal1 0.5 19.5 $vdd_y 0.6

# ==========================================================================
# Current sources: one row, X and XR units interdigitated
# ==========================================================================

# Five units a side cannot share one centroid in a row; A B B A A B B A A B
# puts the centroids a fifth of a pitch apart.
set row_a {
    {dsa   VDD VDD VDD}
    {xm1a  PBF VDD X}
    {xm1ra PBF VDD XR}
    {xm1rb PBF VDD XR}
    {xm1b  PBF VDD X}
    {xm1c  PBF VDD X}
    {xm1rc PBF VDD XR}
    {xm1rd PBF VDD XR}
    {xm1d  PBF VDD X}
    {xm1e  PBF VDD X}
    {xm1re PBF VDD XR}
    {dsb   VDD VDD VDD}
}
row a pfet_01v8 8 16 $row_a_y 9.5 17.0 $row_a {X -2.0 XR 0.0 VDD 2.0} "" PBF

# Sources to the rail
foreach x {1.355 204.645} {
    vwire metal2 $x [expr {$row_a_y + 2.0}] $vdd_y
    via1 $x $vdd_y
}

# PBF to its top plates
set pbf_y [extend a.PBF 0.3]
vwire metal2 0.3 $pbf_y [expr {$pb_array_top + 1.5}]
hwire metal2 0.3 3.0 [expr {$pb_array_top + 1.5}]
tag PBF metal2 100.0 $pbf_y

# X and XR to the common-gate devices
set xa_y  [extend a.X $x_lane]
set xra_y [extend a.XR $xr_lane]
vwire metal2 $x_lane [expr {$cg_y + 3.5}] $xa_y
vwire metal2 $xr_lane [expr {$cg_y + 1.5}] $xra_y
tag XR metal2 150.0 $xra_y

# ==========================================================================
# Common-gate device and its replica, side by side
# ==========================================================================

# Own n-well each, guard ring tied to the source
set cg_devices {
    {xmcg  193.0 X  D   3.5 -1.5}
    {xmcgr 201.0 XR DRD 1.5 -3.5}
}
foreach device $cg_devices {
    lassign $device name x source drain source_track drain_track
    place sky130_fd_pr__pfet_01v8_lvt $name $x $cg_y w 10 l 0.5 nf 6 guard 1
    foreach side {-1 1} {
        rect locali [expr {$x + $side * 2.94}] [expr {$cg_y - 0.5}] \
                    [expr {$x + $side * 2.37}] [expr {$cg_y + 0.5}]
    }
    for {set k 0} {$k < 7} {incr k} {
        set cx [expr {$x + ($k - 3) * 0.79}]
        set track [expr {$k % 2 == 0 ? $source_track : $drain_track}]
        via1 $cx [expr {$cg_y + $track}]
    }
    hwire metal2 [expr {$x - 2.37}] [expr {$x + 2.37}] [expr {$cg_y + $source_track}]
    hwire metal2 [expr {$x - 1.58}] [expr {$x + 1.58}] [expr {$cg_y + $drain_track}]
    rect metal1 [expr {$x - 2.205}] [expr {$cg_y + 5.205}] [expr {$x + 2.205}] [expr {$cg_y + 5.435}]
    via1 $x [expr {$cg_y + 5.32}]
}
hwire metal2 $x_lane 193.0 [expr {$cg_y + 3.5}]
hwire metal2 $xr_lane 201.0 [expr {$cg_y + 1.5}]

# CG out in metal3 over the X and XR runs
hwire metal2 193.0 201.0 [expr {$cg_y + 5.32}]
via2 197.0 [expr {$cg_y + 5.32}]
hwire metal3 197.0 $edge_x [expr {$cg_y + 5.32}]

# X port
via2 $x_lane 195.0
hwire metal3 $x_lane $edge_x 195.0

# D and DRD from the diode row below
hwire metal2 193.0 $d_lane [expr {$cg_y - 1.5}]
vwire metal2 $d_lane [expr {$cg_y - 1.5}] [expr {$diode_y - 4.275}]
hwire metal2 201.0 $drd_lane [expr {$cg_y - 3.5}]
vwire metal2 $drd_lane [expr {$cg_y - 3.5}] [expr {$diode_y + 4.275}]

# ==========================================================================
# Diode stacks, interdigitated A B B A with end dummies
# ==========================================================================

set diode_row {
    {dda   VSS VSS VSS}
    {xmd1  D   ND  D}
    {xmdr1 DRD DRD NDR}
    {xmdr2 DRD NDR VSS}
    {xmd2  D   VSS ND}
    {ddb   VSS VSS VSS}
}
row d nfet_01v8 8 20 $diode_y 67.2 21.5 $diode_row {ND 2.0 NDR 0.0 VSS -2.0} DRD D

set vss_d_y [extend d.VSS 55.5]
vwire metal2 55.5 $vss_d_y $vss_y
via1 55.5 $vss_y
extend d.D $edge_x
extend d.DRD 38.0
extend d.DRD $drd_lane
tag DRD metal2 60.0 [expr {$diode_y + 4.275}]

# ==========================================================================
# Filter resistors, straight segments joined in metal1
# ==========================================================================

# Segment joins, alternating between the ends
proc filter {name x y first_side} {
    global segment_l segments
    place_at sky130_fd_pr__res_high_po_0p35 $name $x $y w 0.35 l $segment_l nx $segments guard 0
    set low  [list [expr {$y + 0.6}] [expr {$y + 1.2}]]
    set high [list [expr {$y + $segment_l + 3.0}] [expr {$y + $segment_l + 3.6}]]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set ends [expr {($k % 2 == 0) == ($first_side > 0) ? $high : $low}]
        set x1 [expr {$x + 0.83 * $k + 0.05}]
        set x2 [expr {$x + 0.83 * ($k + 1) + 0.30}]
        rect metal1 $x1 [lindex $ends 0] $x2 [lindex $ends 1]
    }
}

# PB filter, both ends on top
filter xrp $pb_filter_x $pb_filter_y -1
set pb_head_y [expr {$pb_filter_y + $segment_l + 3.1}]
set pbf_head_x [expr {$pb_filter_x + 0.83 * ($segments - 1) + 0.175}]
via1 [expr {$pb_filter_x + 0.175}] $pb_head_y
via1 $pbf_head_x $pb_head_y
vwire metal2 $pbf_head_x $pb_head_y $pbf_y

# DR filter, both ends below
filter xrf $dr_filter_x $dr_filter_y 1
set dr_head_y [expr {$dr_filter_y + 1.0}]
set drd_head_x [expr {$dr_filter_x + 0.83 * ($segments - 1) + 0.175}]
via1 [expr {$dr_filter_x + 0.175}] $dr_head_y
via1 $drd_head_x $dr_head_y
vwire metal2 $drd_head_x $dr_head_y [expr {$diode_y + 4.275}]

# ==========================================================================
# Booster
# ==========================================================================

# Tail and output sinks, NB units
set nb_row {
    {dna  VSS VSS VSS}
    {xbt  NB  VSS NT}
    {xbsa NB  VSS BST}
    {xbsb NB  BST VSS}
    {xbt2 NB  NT  VSS}
    {dnb  VSS VSS VSS}
}
row n nfet_01v8 2 8 $nb_y 135.0 9.2 $nb_row {NT 0.6 VSS 0.0 BST -0.6} NB ""

# Input pair, A B B A
set pair_row {
    {dpa  VSS   VSS VSS}
    {xbp1 SENSE N1  NT}
    {xbn1 VCM   NT  N2}
    {xbn2 VCM   N2  NT}
    {xbp2 SENSE NT  N1}
    {dpb  VSS   VSS VSS}
}
row p nfet_01v8 20 4 $pair_y 137.75 5.3 $pair_row {N1 6.0 N2 3.0 NT -3.0 VSS -6.0} SENSE VCM

# Load mirror and output stage in load-sized units
set load_row {
    {dla  VDD VDD VDD}
    {xbo1 N2  BST VDD}
    {xbl1 N1  VDD N1}
    {xbl2 N1  N2  VDD}
    {xbo2 N2  VDD BST}
    {dlb  VDD VDD VDD}
}
row l pfet_01v8_lvt 8 1 $load_y 144.5 2.6 $load_row {VDD 2.0 BST -2.0} N1 N2
rect nwell 143.0 [expr {$load_y - 4.7}] 159.0 [expr {$load_y + 8.3}]
ntap 144.0 [expr {$load_y + 7.5}] 158.0 [expr {$load_y + 7.5}]
hwire metal1 158.0 $vdd_lane [expr {$load_y + 7.5}] 0.6
vwire metal1 $vdd_lane [expr {$load_y + 2.0}] $vdd_y 0.6
via1 $vdd_lane [extend l.VDD $vdd_lane]

# Substrate ties around the pair
ptap 130.0 54.0 175.0 54.0
hwire metal1 130.0 $vss_riser 54.0 0.6
ptap 130.0 81.5 175.0 81.5 0
vwire metal1 $vss_riser $vss_y 54.0 0.4

# NT between the sinks and the pair
set nt_low [extend n.NT $nt_riser]
set nt_high [extend p.NT $nt_riser]
vwire metal2 $nt_riser $nt_low $nt_high

# Pair dummies and sinks to VSS
set vss_p_y [extend p.VSS 133.0]
vwire metal2 133.0 $vss_p_y 54.0
via1 133.0 54.0
via1 $vss_riser [extend n.VSS $vss_riser]

# N1 and N2 risers in metal1
via1 $n1_riser [extend p.N1 $n1_riser]
via1 $n1_riser [extend l.N1 $n1_riser]
vwire metal1 $n1_riser [lindex $bus(p.N1) 0] [lindex $bus(l.N1) 0] 0.4
via1 $n2_riser [extend p.N2 $n2_riser]
via1 $n2_riser [extend l.N2 $n2_riser]
vwire metal1 $n2_riser [lindex $bus(p.N2) 0] [lindex $bus(l.N2) 0] 0.4

# BST riser
via1 $bst_riser [extend n.BST $bst_riser]
via1 $bst_riser [extend l.BST $bst_riser]
vwire metal1 $bst_riser 24.5 [lindex $bus(l.BST) 0] 0.4

# Inputs and NB out in metal3
foreach {key x} {p.SENSE 194.0 p.VCM 196.0 n.NB 194.0} {
    set y [extend $key $x]
    via2 $x $y
    hwire metal3 $x $edge_x $y
}

# Miller compensation
place_at sky130_fd_pr__res_high_po_0p35 xrz $rz_x $rz_y w 0.35 l 60 nx 1 guard 0
set rz_top_y [lindex $bus(l.N2) 0]
extend l.N2 [expr {$rz_x + 0.175}]
via1 [expr {$rz_x + 0.175}] $rz_top_y
via1 [expr {$rz_x + 0.175}] 26.55

place_at sky130_fd_pr__cap_mim_m3_1 xcc 190.6 3.0 w 20 l 20 nx 1 ny 1
rect metal3 190.6 23.3 191.6 25.0
via2 191.1 24.5
via1 $bst_riser 24.5
hwire metal2 $bst_riser 191.1 24.5
rect metal4 199.0 22.0 200.0 27.3
rect metal3 199.0 25.8 201.8 27.3
via3 199.5 26.55
via2 201.3 26.55
hwire metal2 [expr {$rz_x + 0.175}] 201.3 26.55

# ==========================================================================
# Power-on bypass switches and their inverter
# ==========================================================================

# Inverter
small nfet_01v8 xponn 20.0 12.0 1
small pfet_01v8 xponp 20.0 18.0 -1
vwire metal1 20.0 12.485 17.47 0.2
hwire metal1 0 $pon_x 15.0 0.3
via1 $pon_x 15.0
rect metal1 18.5 11.9 19.78 12.1
rect metal1 18.5 17.9 19.78 18.1
via1 18.5 12.0
via1 18.5 18.0
vwire metal2 18.5 9.0 18.0
rect metal1 20.22 11.9 22.0 12.1
vwire metal1 22.0 $vss_y 12.0 0.2
rect metal1 20.22 17.9 22.0 18.1
vwire metal1 22.0 18.0 19.5 0.2
hwire metal1 0.5 22.0 19.5 0.3
rect nwell 17.5 17.0 22.5 21.6
ntap 18.5 20.8 21.5 20.8
vwire metal1 18.5 19.5 20.8 0.2

# PON and PONB to both switches
hwire metal2 18.5 $ponb_x 9.0
vwire metal2 $ponb_x 9.0 195.47
vwire metal2 $pon_x 15.0 190.485

# DR switch
small nfet_01v8 xsdrn 40.0 21.0 1
small pfet_01v8 xsdrp 40.0 27.0 -1
via1 $pon_x 21.485
hwire metal1 $pon_x 40.0 21.485 0.23
via1 $ponb_x 26.47
hwire metal1 $ponb_x 40.0 26.47 0.23
foreach y {21.0 27.0} {
    rect metal1 38.0 [expr {$y - 0.1}] 39.78 [expr {$y + 0.1}]
    rect metal1 40.22 [expr {$y - 0.1}] 42.0 [expr {$y + 0.1}]
    via1 38.0 $y
    via1 42.0 $y
}
vwire metal2 38.0 [expr {$diode_y + 4.275}] 27.0
vwire metal2 42.0 21.0 29.0
hwire metal2 34.0 42.0 29.0
vwire metal2 34.0 1.45 29.0
hwire metal2 0 34.0 1.45
hwire metal2 42.0 [expr {$dr_filter_x + 0.175}] $dr_head_y
rect nwell 38.0 25.9 42.0 31.2
ntap 38.6 30.5 41.4 30.5
hwire metal1 0.5 38.6 30.5 0.3
vwire metal1 0.5 19.5 30.5 0.6
ptap 44.5 21.0 45.5 21.0 0

# PB switch
small nfet_01v8 xspbn 36.0 190.0 1
small pfet_01v8 xspbp 36.0 196.0 -1
via1 $pon_x 190.485
hwire metal1 $pon_x 36.0 190.485 0.23
via1 $ponb_x 195.47
hwire metal1 $ponb_x 36.0 195.47 0.23
foreach y {190.0 196.0} {
    rect metal1 34.0 [expr {$y - 0.1}] 35.78 [expr {$y + 0.1}]
    rect metal1 36.22 [expr {$y - 0.1}] 38.0 [expr {$y + 0.1}]
    via1 34.0 $y
    via1 38.0 $y
}
vwire metal2 34.0 190.0 196.5
hwire metal2 0 34.0 196.5
vwire metal2 [expr {$pb_filter_x + 0.175}] $pb_head_y 196.5
vwire metal2 38.0 190.0 196.0
hwire metal2 38.0 $pbf_head_x 193.0
rect nwell 34.5 195.0 37.5 [expr {$row_a_y - 4.5}]
ntap 35.2 198.5 36.8 198.5 0
ptap 40.5 190.0 41.5 190.0 0

# ==========================================================================
# Ports
# ==========================================================================

pin VDD   metal1 0 [expr {$vdd_y - 0.3}] 1.0 [expr {$vdd_y + 0.3}]
pin VSS   metal1 0 [expr {$vss_y - 0.3}] 1.0 [expr {$vss_y + 0.3}]
pin PB    metal2 0 196.34 0.5 196.66
pin PON   metal1 0 14.85 0.5 15.15
pin DR    metal2 0 1.29 0.5 1.61
pin D     metal2 [expr {$edge_x - 0.5}] [expr {$diode_y - 4.435}] $edge_x [expr {$diode_y - 4.115}]
pin X     metal3 [expr {$edge_x - 0.5}] 194.81 $edge_x 195.19
pin CG    metal3 [expr {$edge_x - 0.5}] [expr {$cg_y + 5.13}] $edge_x [expr {$cg_y + 5.51}]
pin BST   metal3 [expr {$edge_x - 0.5}] 5.0 212.4 6.0
foreach {name key} {SENSE p.SENSE VCM p.VCM NB n.NB} {
    set y [lindex $bus($key) 0]
    pin $name metal3 [expr {$edge_x - 0.5}] [expr {$y - 0.19}] $edge_x [expr {$y + 0.19}]
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

select top cell
gds write build/layout/tia.gds
quit -noprompt
