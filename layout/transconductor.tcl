# Input transconductor in common-centroid, drawn with the kit's device generators.
# Run from the build folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc transconductor.tcl

# device sizes, as in the transconductor netlist (w is the whole device's, both halves of a switch)
set pair_w 40
set pair_l 1
set pair_nf 4
set dummy_w 10
set dummy_l 1
set tail_w 40
set tail_l 4
set tail_nf 20
set tail_rows 4
set switch_w 14
set switch_l 0.15
set switch_halves 2
set switch_nf 2
set hold_w 16
set hold_l 16

# wiring
set track_w 0.3
set track_pitch 0.8
set column_w 0.5
set column_pitch 1.0

# geometry helpers, in um
proc fmt {value} {
    return [format "%.3f" [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    paint $layer
}

proc via1_at {x y} {
    paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    paint_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    paint_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    paint_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    paint_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc paint_track {x0 x1 y} {
    global track_w
    paint_rect metal2 $x0 [expr {$y - $track_w / 2}] $x1 [expr {$y + $track_w / 2}]
}

# M1 from a gate pad to a track, with its via
proc gate_stub {x pad_y y} {
    if {$y > $pad_y} {
        paint_rect metal1 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] [expr {$y + 0.19}]
    } else {
        paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] $pad_y
    }
    via1_at $x $y
}

# substrate tap strip from x0 to x1, 0.5 um high from y, with M1 on top
proc paint_tap {x0 x1 y} {
    paint_rect psubdiff $x0 $y $x1 [expr {$y + 0.5}]
    paint_rect psubdiffcont [expr {$x0 + 0.12}] [expr {$y + 0.165}] [expr {$x1 - 0.12}] [expr {$y + 0.335}]
    paint_rect locali [expr {$x0 + 0.04}] [expr {$y + 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.415}]
    paint_rect mcon [expr {$x0 + 0.2}] [expr {$y + 0.165}] [expr {$x1 - 0.2}] [expr {$y + 0.335}]
    paint_rect metal1 [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.4}]
}

# one generator device in a cell of its own, w being one finger's width; returns its geometry in um, about the cell origin
proc draw_device {cell kind w l nf top bottom} {
    set params [sky130::${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc $top
    dict set params botc $bottom
    load $cell -quiet
    box values 0 0 0 0
    sky130::${kind}_draw $params
    save $cell
    return [read_shape $cell]
}

# one MIM capacitor in a cell of its own, its bottom plate only in M3
proc draw_cap {cell w l} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params bconnect 0
    load $cell -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    save $cell
    return [read_shape $cell]
}

# bounding box, contact stripes, gate pads and capacitor plate, read back from the saved cell
proc read_shape {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set stripes {}
    set pads {}
    set plate {}
    set xs {}
    set ys {}
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> mult div]} {
            set scale [expr {0.01 * $mult / $div}]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            set frame [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        } elseif {[regexp {^<< (\w+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer eq "checkpaint"} {
                continue
            }
            set box [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            lappend xs [lindex $box 0] [lindex $box 2]
            lappend ys [lindex $box 1] [lindex $box 3]
            if {$layer eq "ndiffc" || $layer eq "pdiffc"} {
                lappend stripes $box
            } elseif {$layer eq "polycont"} {
                lappend pads $box
            } elseif {$layer eq "mimcapcontact"} {
                set plate $box
            }
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    if {![info exists frame]} {
        set frame [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
    }
    set stripes [lsort -real -index 0 $stripes]
    set pads [lsort -real -index 0 $pads]
    set first [lindex $stripes 0]
    return [dict create \
        plate $plate \
        frame $frame \
        bbox [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]] \
        stripes [lmap s $stripes {expr {([lindex $s 0] + [lindex $s 2]) / 2}}] \
        diff [list [lindex $first 1] [lindex $first 3]] \
        pads $pads]
}

# an instance with its cell origin at x y, mirrored left to right when asked
# Magic places a cell by its frame, which is the fixed bounding box where the cell has one.
proc place_cell {cell shape x y {mirror 0}} {
    set frame [dict get $shape frame]
    set llx [expr {$x + [lindex $frame 0]}]
    if {$mirror} {
        set llx [expr {$x - [lindex $frame 2]}]
    }
    set lly [expr {$y + [lindex $frame 1]}]
    box values [fmt $llx]um [fmt $lly]um [fmt $llx]um [fmt $lly]um
    if {$mirror} {
        getcell $cell h
    } else {
        getcell $cell
    }
    load transconductor
}

proc shape_width {shape} {
    set bbox [dict get $shape bbox]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

proc add_port {name layer x0 y0 x1 y1 index} {
    box values [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    label $name c $layer
    port make $index
}

# devices
snap internal
set pair_finger [draw_device pair_finger sky130_fd_pr__nfet_01v8_lvt [expr {double($pair_w) / $pair_nf}] $pair_l 1 1 0]
set dummy_finger [draw_device dummy_finger sky130_fd_pr__nfet_01v8_lvt $dummy_w $dummy_l 1 1 0]
set tail_row_nf [expr {$tail_nf / $tail_rows}]
set tail_row [draw_device tail_row sky130_fd_pr__nfet_01v8 [expr {double($tail_w) / $tail_nf}] $tail_l $tail_row_nf 1 0]
set switch_finger_w [expr {double($switch_w) / $switch_halves / $switch_nf}]
set switch_n [draw_device switch_n sky130_fd_pr__nfet_01v8_lvt $switch_finger_w $switch_l $switch_nf 0 1]
set switch_dummy [draw_device switch_dummy sky130_fd_pr__nfet_01v8_lvt $switch_finger_w $switch_l 1 0 1]
set hold_cap [draw_cap hold_cap $hold_w $hold_l]

load transconductor -quiet
snap internal

# floor plan: columns of M3 at both sides, core between x 0 and core_w
set pair_per_row [expr {$pair_nf / 2}]
set pair_pattern [list [string repeat ABBA [expr {$pair_per_row / 2}]] [string repeat BAAB [expr {$pair_per_row / 2}]]]
set pair_pitch [expr {[shape_width $pair_finger] + 0.27}]
set pair_row_w [expr {(2 * $pair_per_row + 2) * $pair_pitch}]
set tail_row_w [shape_width $tail_row]
set switch_gap 0.6
set core_w [expr {max($pair_row_w, $tail_row_w) + 1.0}]
set middle [expr {$core_w / 2}]

proc column_at {side index} {
    global core_w column_pitch
    if {$side eq "left"} {
        return [expr {-$index * $column_pitch}]
    }
    return [expr {$core_w + $index * $column_pitch}]
}

# column nets, each with its mirror image: 1 gate, 2 output, 3 tail, 4 nbias, 5 input, 6 vss, 7 clock
set columns {
    left 1 gate_a right 1 gate_b
    left 2 outp right 2 outn
    left 3 tail right 3 tail
    left 4 nbias right 4 nbias
    left 5 inp right 5 inn
    left 6 vss right 6 vss
    left 7 c1 right 7 c2
}
array set column_x {}
foreach {side index net} $columns {
    lappend column_x($net) [column_at $side $index]
}

# a via onto a column, which then reaches down or up to it
array set span {}
proc join_column {x y} {
    global span
    via2_at $x $y
    lappend span($x) $y
}

# a track that ends on its columns, with a via on each
proc track_to {net y} {
    global column_x core_w
    set xs $column_x($net)
    set x0 [tcl::mathfunc::min {*}$xs 0]
    set x1 [tcl::mathfunc::max {*}$xs $core_w]
    paint_track [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] $y
    foreach x $xs {
        join_column $x $y
    }
}

# substrate tap across the core, joined to both vss columns
# Its M2 track shields each row's tracks from the next row's, the clocks above all.
proc vss_tap {y} {
    global column_x core_w
    set xs $column_x(vss)
    set x0 [lindex $xs 0]
    set x1 [lindex $xs 1]
    paint_tap -0.3 [expr {$core_w + 0.3}] $y
    paint_rect metal1 [expr {$x0 - 0.25}] [expr {$y + 0.1}] [expr {$x1 + 0.25}] [expr {$y + 0.4}]
    paint_track [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
    foreach x $xs {
        via1_at $x [expr {$y + 0.25}]
        join_column $x [expr {$y + 0.25}]
    }
}

# tracks over a device row: one per net, at even spacing inside the diffusion
proc row_tracks {diff_y0 diff_y1 nets} {
    set count [llength $nets]
    set step [expr {($diff_y1 - $diff_y0) / ($count + 1)}]
    set result {}
    set i 1
    foreach net $nets {
        dict set result $net [expr {$diff_y0 + $i * $step}]
        incr i
    }
    return $result
}

set y 0.0

# tail rows, each with its tap below
set tail_x [expr {$middle - ([lindex [dict get $tail_row bbox] 0] + [lindex [dict get $tail_row bbox] 2]) / 2}]
for {set row 0} {$row < $tail_rows} {incr row} {
    vss_tap $y
    set origin_y [expr {$y + 0.5 + 0.4 - [lindex [dict get $tail_row bbox] 1]}]
    place_cell tail_row $tail_row $tail_x $origin_y
    set diff [dict get $tail_row diff]
    set tracks [row_tracks [expr {$origin_y + [lindex $diff 0]}] [expr {$origin_y + [lindex $diff 1]}] {vss tail}]
    set i 0
    foreach stripe [dict get $tail_row stripes] {
        set net [expr {$i % 2 == 0 ? "vss" : "tail"}]
        via1_at [expr {$tail_x + $stripe}] [dict get $tracks $net]
        incr i
    }
    foreach net {vss tail} {
        track_to $net [dict get $tracks $net]
    }
    set pad_top [expr {$origin_y + [lindex [lindex [dict get $tail_row pads] 0] 3]}]
    set gate_y [expr {$pad_top + 0.5}]
    foreach pad [dict get $tail_row pads] {
        gate_stub [expr {$tail_x + ([lindex $pad 0] + [lindex $pad 2]) / 2}] $pad_top $gate_y
    }
    track_to nbias $gate_y
    set y [expr {$gate_y + 0.6}]
}

# pair rows: dummies at both ends, ABBA above BAAB
# The second row takes its tracks in the other order, so that each side sees the same neighbours.
set track_orders {
    {tail outp vss outn} {gate_a gate_b}
    {tail outn vss outp} {gate_b gate_a}
}
foreach pattern $pair_pattern {row_order gate_order} $track_orders {
    vss_tap $y
    set origin_y [expr {$y + 0.5 + 0.4 - [lindex [dict get $pair_finger bbox] 1]}]
    set diff [dict get $pair_finger diff]
    set tracks [row_tracks [expr {$origin_y + [lindex $diff 0]}] [expr {$origin_y + [lindex $diff 1]}] $row_order]
    set pad_top [expr {$origin_y + [lindex [lindex [dict get $pair_finger pads] 0] 3]}]
    set gate_tracks [dict create [lindex $gate_order 0] [expr {$pad_top + 0.5}] [lindex $gate_order 1] [expr {$pad_top + 0.5 + $track_pitch}]]
    set x0 [expr {$middle - $pair_row_w / 2 + $pair_pitch / 2}]
    set fingers [split "D${pattern}D" ""]
    set i 0
    foreach finger $fingers {
        set x [expr {$x0 + $i * $pair_pitch}]
        set stripes [dict get $pair_finger stripes]
        set left [expr {$x + [lindex $stripes 0]}]
        set right [expr {$x + [lindex $stripes 1]}]
        set pad [lindex [dict get $pair_finger pads] 0]
        if {$finger eq "D"} {
            place_cell dummy_finger $dummy_finger $x $origin_y
            # gate, source and drain joined in M1 above the diffusion
            paint_rect metal1 [expr {$left - 0.115}] [expr {$origin_y + [lindex $diff 1] - 0.3}] [expr {$right + 0.115}] [expr {$origin_y + [lindex $pad 3] + 0.06}]
            via1_at $left [dict get $tracks vss]
            via1_at $right [dict get $tracks vss]
        } else {
            place_cell pair_finger $pair_finger $x $origin_y
            set side [expr {$finger eq "A" ? "a" : "b"}]
            set drain [expr {$finger eq "A" ? "outp" : "outn"}]
            via1_at $left [dict get $tracks tail]
            via1_at $right [dict get $tracks $drain]
            gate_stub $x $pad_top [dict get $gate_tracks gate_$side]
        }
        incr i
    }
    foreach net {tail outp vss outn} {
        track_to $net [dict get $tracks $net]
    }
    foreach net {gate_a gate_b} {
        track_to $net [dict get $gate_tracks $net]
    }
    set y [expr {$pad_top + 0.5 + $track_pitch + 0.6}]
}

# switches: two rows of halves, dummies at both ends, each switch's halves at mirror places
# in the two rows, so that each phase, and each side of it, has its centroid at the middle
set switch_nets {
    straight_a {inp c1 gate_a}
    cross_a {inn c2 gate_a}
    cross_b {inp c2 gate_b}
    straight_b {inn c1 gate_b}
}
set switch_rows {
    {straight_a cross_a cross_b straight_b}
    {straight_b cross_b cross_a straight_a}
}
# The second row takes its tracks in the other order, so that each side sees the same neighbours.
set switch_track_orders {
    {inp gate_a vss gate_b inn}
    {inn gate_b vss gate_a inp}
}

# Under L = 0.26 um the generator puts the gate contacts alternately at the top and the bottom,
# so each clock has a pair of tracks below and above each row. c1 lies below c2 in every pair,
# so that each clock is the nearer one to a row edge twice.
proc clock_pair {y} {
    global track_pitch
    return [dict create c1 $y c2 [expr {$y + $track_pitch}]]
}

set switch_diff [dict get $switch_n diff]
set switch_pads [dict get $switch_n pads]
set pad_low [tcl::mathfunc::min {*}[lmap pad $switch_pads {lindex $pad 1}]]
set pad_high [tcl::mathfunc::max {*}[lmap pad $switch_pads {lindex $pad 3}]]
set half_w [shape_width $switch_n]
set dummy_half_w [expr {[shape_width $switch_dummy] / 2}]
set switch_pitch [expr {$half_w + $switch_gap}]
set x0 [expr {$middle - 1.5 * $switch_pitch}]
set dummy_x [expr {$x0 - $half_w / 2 - $switch_gap - $dummy_half_w}]

vss_tap $y
set clock_bands [list [clock_pair [expr {$y + 1.0}]]]
set switch_ys {}
foreach row $switch_rows {
    set below [lindex $clock_bands end]
    set row_y [expr {[dict get $below c2] + 0.5 - $pad_low}]
    lappend switch_ys $row_y
    lappend clock_bands [clock_pair [expr {$row_y + $pad_high + 0.5}]]
}

# a dummy with its diffusion in line with the row's, its gate, source and drain joined in M1
# between its diffusion and its gate contact, then to vss
proc switch_dummy_at {x row_y tracks} {
    global switch_dummy switch_diff
    set diff [dict get $switch_dummy diff]
    set row_y [expr {$row_y + [lindex $switch_diff 0] - [lindex $diff 0]}]
    place_cell switch_dummy $switch_dummy $x $row_y
    set stripes [dict get $switch_dummy stripes]
    set pad [lindex [dict get $switch_dummy pads] 0]
    set left [expr {$x + [lindex $stripes 0]}]
    set right [expr {$x + [lindex $stripes end]}]
    if {[lindex $pad 1] > [lindex $diff 1]} {
        paint_rect metal1 [expr {$left - 0.115}] [expr {$row_y + [lindex $diff 1] - 0.3}] [expr {$right + 0.115}] [expr {$row_y + [lindex $pad 3] + 0.06}]
    } else {
        paint_rect metal1 [expr {$left - 0.115}] [expr {$row_y + [lindex $pad 1] - 0.06}] [expr {$right + 0.115}] [expr {$row_y + [lindex $diff 0] + 0.3}]
    }
    foreach stripe $stripes {
        via1_at [expr {$x + $stripe}] [dict get $tracks vss]
    }
}

foreach row $switch_rows order $switch_track_orders row_y $switch_ys below [lrange $clock_bands 0 end-1] above [lrange $clock_bands 1 end] {
    set tracks [row_tracks [expr {$row_y + [lindex $switch_diff 0]}] [expr {$row_y + [lindex $switch_diff 1]}] $order]
    set diff_middle [expr {$row_y + ([lindex $switch_diff 0] + [lindex $switch_diff 1]) / 2}]
    switch_dummy_at $dummy_x $row_y $tracks
    switch_dummy_at [expr {2 * $middle - $dummy_x}] $row_y $tracks
    set i 0
    foreach name $row {
        lassign [dict get $switch_nets $name] input on gate
        set x [expr {$x0 + $i * $switch_pitch}]
        set mirror [expr {$i >= 2}]
        place_cell switch_n $switch_n $x $row_y $mirror
        set stripes [dict get $switch_n stripes]
        set pads $switch_pads
        if {$mirror} {
            set stripes [lmap stripe $stripes {expr {-$stripe}}]
            set pads [lmap pad $pads {list [expr {-[lindex $pad 2]}] [lindex $pad 1] [expr {-[lindex $pad 0]}] [lindex $pad 3]}]
        }
        set j 0
        foreach stripe $stripes {
            set net [expr {$j % 2 == 0 ? $input : $gate}]
            via1_at [expr {$x + $stripe}] [dict get $tracks $net]
            incr j
        }
        foreach pad $pads {
            set pad_x [expr {$x + ([lindex $pad 0] + [lindex $pad 2]) / 2}]
            if {$row_y + [lindex $pad 1] > $diff_middle} {
                gate_stub $pad_x [expr {$row_y + [lindex $pad 1]}] [dict get $above $on]
            } else {
                gate_stub $pad_x [expr {$row_y + [lindex $pad 3]}] [dict get $below $on]
            }
        }
        incr i
    }
    foreach net $order {
        track_to $net [dict get $tracks $net]
    }
}

# Both clocks' tracks run between the two clock columns, so that they cross the same columns.
foreach band $clock_bands {
    foreach net {c1 c2} {
        set y [dict get $band $net]
        paint_track [expr {[column_at left 7] - 0.25}] [expr {[column_at right 7] + 0.25}] $y
        join_column [lindex $column_x($net) 0] $y
    }
}

# a tap above as below, so that the outermost clock tracks see the same vss track
set y [expr {[dict get [lindex $clock_bands end] c2] + 0.5}]
vss_tap $y
set y [expr {$y + 0.5}]

# gate hold capacitors above the switches, mirror images about the middle with their plate
# contacts outside, bottom plates on the vss columns, top plates to the gates
set cap_y [expr {$y + 1.5}]
set cap_bbox [dict get $hold_cap bbox]
set plate [dict get $hold_cap plate]
set origin_y [expr {$cap_y - [lindex $cap_bbox 1]}]
set gap 1.2
set cap_x [expr {$middle + $gap / 2 - [lindex $cap_bbox 0]}]
foreach {net x mirror} [list gate_a [expr {2 * $middle - $cap_x}] 1 gate_b $cap_x 0] {
    place_cell hold_cap $hold_cap $x $origin_y $mirror
    set plate_x [list [expr {$x + [lindex $plate 0]}] [expr {$x + [lindex $plate 2]}]]
    if {$mirror} {
        set plate_x [list [expr {$x - [lindex $plate 2]}] [expr {$x - [lindex $plate 0]}]]
    }
    set column [lindex $column_x($net) 0]
    if {$column < [lindex $plate_x 0] + 0.5 || $column > [lindex $plate_x 1] - 0.5} {
        error "$net column misses its capacitor's top plate"
    }
    # M3 other than the bottom plate keeps 1.34 um from the MIM layer
    set via_y [expr {$cap_y - 1.6}]
    via3_at $column $via_y
    lappend span($column) $via_y
    paint_rect metal4 [expr {$column - 0.3}] [expr {$via_y - 0.3}] [expr {$column + 0.3}] [expr {$origin_y + [lindex $plate 1] + 0.5}]
}
foreach x $column_x(vss) {
    lappend span($x) [expr {$cap_y + 1.0}]
}

# M3 columns over the heights their vias need, a column and its mirror image alike
array set column_top {}
foreach {side index net} $columns {
    set x [column_at $side $index]
    set ys $span($x)
    set mirror [column_at [expr {$side eq "left" ? "right" : "left"}] $index]
    if {[info exists span($mirror)]} {
        lappend ys {*}$span($mirror)
    }
    set ys [lsort -real $ys]
    set column_top($x) [lindex $ys end]
    paint_rect metal3 [expr {$x - $column_w / 2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $column_w / 2}] [expr {[lindex $ys end] + 0.3}]
}

# ports at the columns' tops, each with its mirror image; vss and nbias on both sides
proc column_label {name side index} {
    set x [column_at $side $index]
    set y $::column_top($x)
    box values [fmt [expr {$x - 0.25}]]um [fmt [expr {$y - 0.2}]]um [fmt [expr {$x + 0.25}]]um [fmt [expr {$y + 0.2}]]um
    label $name c metal3
}
set port_index 1
foreach name {inp inn outp outn c1 c2 nbias vss} {
    foreach {side index net} $columns {
        if {$net eq $name} {
            column_label $name $side $index
            port make $port_index
        }
    }
    incr port_index
}

# inner nets named for the matching bench
column_label gate_a left 1
column_label gate_b right 1
column_label tail left 3

save transconductor
select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
gds write transconductor.gds
quit -noprompt
