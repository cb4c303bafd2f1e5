# SCPA array, one side of one phase

set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
if {![string match scpa_array* $cell]} {
    puts stderr "scpa_array: CELL must name the array, such as scpa_array"
    exit 1
}
source layout/scpa_unit.tcl
lappend auto_path eldtrim
package require eldtrim::placement

namespace eval ::scpa_array {
    namespace import ::layout::paint_box ::layout::port_label ::layout::via_stack ::layout::port_shape ::layout::outline ::layout::place

    # Bottom-plate tracks: left edges in a place and width, um
    variable slots {1.21 1.91 2.61 3.31}
    variable track 0.4

    # Tab below a plate, from this far above the place's lower edge, and the
    # vss shield's span about the boundary between two rows, um
    variable tab_low 0.40
    variable shield {-0.35 0.15}

    # Channel buses: width, pitch and gap to the ring, um
    variable bus 0.6
    variable bus_pitch 1.0
    variable bus_gap 0.5

    # Switch cell of each cell
    variable switches {B0 scpa_switch_k1 B1 scpa_switch_k2 B2 scpa_switch_k4 B3 scpa_switch_k8}

    # Depths below a row's inner edge: lo bus, first data track, data track pitch, um
    variable lo_depth 12.6
    variable data_depth 13.9
    variable data_pitch 0.55

    # Rail straps: TopMetal2 width over a row, how far the inner one reaches
    # over the channel and the outer one past the row, and the verticals, um
    variable strap 7.5
    variable overhang 12.5
    variable vertical 20.0
    variable wide_space 5.0

    # Via stacks of the rails in a switch cell: the inner one stops short of
    # the bottom-plate pad, the outer one runs the cell's width, um
    variable inner_stack {0.6 8.6}
    variable stack_margin 0.6
}

# Switch cell that drives a cell of the array
proc ::scpa_array::switch_of {owner} {
    variable switches
    if {[dict exists $switches $owner]} {
        return [dict get $switches $owner]
    }
    return scpa_switch_k16
}

# Data port of a cell
proc ::scpa_array::port_of {owner} {
    if {[regexp {^T(\d+)$} $owner -> index]} {
        return "th\[$index\]"
    }
    regexp {^B(\d+)$} $owner -> index
    return "bin\[$index\]"
}

# Paint a rectangle given in a row's depth below its inner edge
# A row lies below its inner edge (bottom) or above it (top).
proc ::scpa_array::paint_row {row layer x1 depth1 x2 depth2} {
    set inner [dict get $row inner]
    if {[dict get $row side] eq "bottom"} {
        paint_box $layer $x1 [expr {$inner - $depth2}] $x2 [expr {$inner - $depth1}]
    } else {
        paint_box $layer $x1 [expr {$inner + $depth1}] $x2 [expr {$inner + $depth2}]
    }
}

# Via stack in a row's depth coordinates
proc ::scpa_array::via_row {row x1 depth1 x2 depth2 bottom top} {
    set inner [dict get $row inner]
    if {[dict get $row side] eq "bottom"} {
        via_stack $x1 [expr {$inner - $depth2}] $x2 [expr {$inner - $depth1}] $bottom $top
    } else {
        via_stack $x1 [expr {$inner + $depth1}] $x2 [expr {$inner + $depth2}] $bottom $top
    }
}

# Label a port on a rectangle in a row's depth coordinates
proc ::scpa_array::label_row {row name layer index x1 depth1 x2 depth2} {
    set inner [dict get $row inner]
    if {[dict get $row side] eq "bottom"} {
        port_label $name $layer $index $x1 [expr {$inner - $depth2}] $x2 [expr {$inner - $depth1}]
    } else {
        port_label $name $layer $index $x1 [expr {$inner + $depth1}] $x2 [expr {$inner + $depth2}]
    }
}

# Join a switch's Metal1 rail to TopMetal2 through one via array
# The rail lies at the row's inner edge or at its outer depth, and is
# widened by 1.6 um of Metal1 outside the cell, so that the array has rows of
# cuts and the rail spreads the current along the cell. At the inner edge the
# lower vias stay clear of the channel's tracks and buses. The TopVia1 area
# has TopMetal1 0.32 um around it, and the TopVia2 area is at least 1.9 um
# deep in TopMetal1 and TopMetal2.
proc ::scpa_array::rail_stack {row x0 width x1 x2 where} {
    set depth [dict get $row depth]
    if {$where eq "inner"} {
        paint_row $row m1 [expr {$x0 + 0.3}] -1.6 [expr {$x0 + $width - 0.3}] 0.4
        set vias {-0.25 0.65}
        set cut {-0.2 0.6}
        set upper {-0.52 1.38}
    } else {
        paint_row $row m1 [expr {$x0 + 0.3}] [expr {$depth - 0.4}] [expr {$x0 + $width - 0.3}] [expr {$depth + 1.6}]
        set vias [list [expr {$depth - 0.65}] [expr {$depth + 1.45}]]
        set cut [list [expr {$depth - 0.6}] [expr {$depth + 1.4}]]
        set upper [list [expr {$depth - 0.92}] [expr {$depth + 1.72}]]
    }
    via_row $row $x1 [lindex $vias 0] $x2 [lindex $vias 1] 1 5
    paint_row $row via5 $x1 [lindex $cut 0] $x2 [lindex $cut 1]
    lassign $upper depth1 depth2
    foreach layer {m6 via6 m7} {
        paint_row $row $layer [expr {$x1 - 0.32}] $depth1 [expr {$x2 + 0.32}] $depth2
    }
}

# Draw the array from its plan into the edit cell
proc ::scpa_array::draw {plan geometry unit} {
    variable slots
    variable track
    variable tab_low
    variable shield
    variable bus
    variable bus_pitch
    variable bus_gap
    variable lo_depth
    variable data_depth
    variable data_pitch
    variable strap
    variable overhang
    variable vertical
    variable wide_space
    variable inner_stack
    variable stack_margin

    set pitch [dict get $geometry pitch]
    set middle [dict get $geometry middle]
    set rail [dict get $geometry rail]
    set arm [dict get $geometry arm]
    set owners [dict get $plan owners]
    set tracks [dict get $plan tracks]
    set switches [dict get $plan switches]
    set active 16
    set grid_low $pitch
    set grid_high [expr {($active + 1) * $pitch}]
    set side_length [expr {($active + 2) * $pitch}]

    # Read the switch cells' outlines and ports
    set shapes [dict create]
    foreach switch_cell {scpa_switch_k1 scpa_switch_k2 scpa_switch_k4 scpa_switch_k8 scpa_switch_k16} {
        lassign [outline $switch_cell] x1 y1 x2 y2
        dict set shapes $switch_cell size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        foreach name {lo d bp} {
            lassign [port_shape $switch_cell $name] layer rect
            dict set shapes $switch_cell $name $rect
        }
    }
    lassign [dict get $shapes scpa_switch_k16 bp] pad_x1 pad_y1 pad_x2 pad_y2
    set place_step [expr {3 * $pitch}]
    set place_origin [expr {3 * $pitch - ($pad_x1 + $pad_x2) / 2.0}]

    load scpa_array_draft
    select top cell
    erase *
    select clear

    # Places of the grid and its ring
    for {set row -1} {$row <= $active} {incr row} {
        for {set column -1} {$column <= $active} {incr column} {
            set x [expr {($column + 1) * $pitch}]
            set y [expr {($row + 1) * $pitch}]
            if {[dict exists $owners [list $column $row]]} {
                set owner [dict get $owners [list $column $row]]
                place $unit X${owner}_${column}_$row 0 $x $y $pitch $pitch
                continue
            }
            if {$column < 0} {
                set orientation 0
            } elseif {$column >= $active} {
                set orientation h
            } elseif {$row < 0} {
                set orientation 270
            } else {
                set orientation 90
            }
            place scpa_unit_dummy XD_[expr {$column + 1}]_[expr {$row + 1}] $orientation $x $y $pitch $pitch
        }
    }

    # Close the ring's rail round its corners
    foreach {x1 y1 x2 y2} [list 0 0 $pitch $rail  0 [expr {$side_length - $rail}] $pitch $side_length \
        [expr {$side_length - $pitch}] 0 $side_length $rail \
        [expr {$side_length - $pitch}] [expr {$side_length - $rail}] $side_length $side_length] {
        paint_box m5 $x1 $y1 $x2 $y2
    }

    # Side of each cell's switch, and the order of the switches on each side
    set sides [dict create bottom {} top {}]
    foreach owner [lsort -command [list ::scpa_array::by_place $switches] [dict keys $switches]] {
        dict lappend sides [dict get $switches $owner side] $owner
    }

    # Channel bus of each cell, counted out from the ring
    set buses [dict create]
    dict for {side members} $sides {
        set level 0
        foreach owner $members {
            if {$side eq "bottom"} {
                set high [expr {-$bus_gap - $level * $bus_pitch}]
                set low [expr {$high - $bus}]
            } else {
                set low [expr {$side_length + $bus_gap + $level * $bus_pitch}]
                set high [expr {$low + $bus}]
            }
            dict set buses $owner [list $low $high]
            incr level
        }
    }
    set inner_bottom [expr {[tcl::mathfunc::min {*}[lmap owner [dict get $sides bottom] {lindex [dict get $buses $owner] 0}]] - 0.6}]
    set inner_top [expr {[tcl::mathfunc::max {*}[lmap owner [dict get $sides top] {lindex [dict get $buses $owner] 1}]] + 0.6}]

    # Shields on vss across every gap between two rows of plates, joined to the ring
    for {set row 0} {$row <= $active} {incr row} {
        set boundary [expr {($row + 1) * $pitch}]
        paint_box m5 0 [expr {$boundary + [lindex $shield 0]}] $side_length [expr {$boundary + [lindex $shield 1]}]
    }

    # Bottom-plate tracks, with a Via4 on a tab below each unit of their cell
    # The tab takes the via 0.86 um below the MIM, which a via must not touch.
    set spans [dict create]
    for {set column 0} {$column < $active} {incr column} {
        set left [expr {($column + 1) * $pitch}]
        set free_slot [lindex $slots [lsearch -exact [lindex $tracks $column] vss]]
        foreach owner [lindex $tracks $column] slot $slots {
            set x1 [expr {$left + $slot}]
            set x2 [expr {$x1 + $track}]
            if {$owner eq "vss"} {
                # End on the shield below the grid's first row
                paint_box m4 $x1 [expr {$grid_low + [lindex $shield 0]}] $x2 $grid_high
                via_stack [expr {$x1 + 0.1}] [expr {$grid_low + [lindex $shield 0] + 0.05}] [expr {$x2 - 0.1}] [expr {$grid_low + [lindex $shield 1] - 0.05}] 4 5

                # The free place's unit takes the column's first vss track
                if {$slot != $free_slot} {
                    continue
                }
                set owner F
            } else {
                lassign [dict get $buses $owner] low high
                if {[dict get $switches $owner side] eq "bottom"} {
                    paint_box m4 $x1 $low $x2 $grid_high
                } else {
                    paint_box m4 $x1 $grid_low $x2 $high
                }
                via_stack [expr {$x1 + 0.1}] [expr {$low + 0.1}] [expr {$x2 - 0.1}] [expr {$high - 0.1}] 4 5
                dict lappend spans $owner $x1 $x2
            }
            for {set row 0} {$row < $active} {incr row} {
                if {[dict get $owners [list $column $row]] ne $owner} {
                    continue
                }
                set bottom [expr {($row + 1) * $pitch}]
                paint_box m5 [expr {$x1 - 0.05}] [expr {$bottom + $tab_low}] [expr {$x2 + 0.05}] [expr {$bottom + $rail + 0.1}]
                via_stack [expr {$x1 + 0.1}] [expr {$bottom + $tab_low + 0.05}] [expr {$x2 - 0.1}] [expr {$bottom + $tab_low + 0.35}] 4 5
            }
        }
    }

    # Switch rows
    set rows [dict create]
    foreach side {bottom top} {
        set members [dict get $sides $side]
        set depth 0
        foreach owner $members {
            set depth [expr {max($depth, [lindex [dict get $shapes [switch_of $owner] size] 1])}]
        }
        set inner [expr {$side eq "bottom" ? $inner_bottom : $inner_top}]
        set row [dict create side $side inner $inner depth $depth]
        set first [tcl::mathfunc::min {*}[lmap owner $members {dict get $switches $owner place}]]
        set last [tcl::mathfunc::max {*}[lmap owner $members {dict get $switches $owner place}]]
        dict set row left [expr {$place_origin + $first * $place_step - 1.5}]
        set right 0
        set cells {}
        set data [expr {$data_depth}]
        foreach owner $members {
            set switch_cell [switch_of $owner]
            lassign [dict get $shapes $switch_cell size] width height
            set x0 [expr {$place_origin + [dict get $switches $owner place] * $place_step}]
            set right [expr {max($right, $x0 + $width)}]
            if {$side eq "bottom"} {
                place $switch_cell XS_$owner 0 $x0 [expr {$inner - $height}] $width $height
            } else {
                place $switch_cell XS_$owner v $x0 $inner $width $height
            }
            lappend cells [dict create owner $owner cell $switch_cell x0 $x0 width $width height $height data $data]
            set data [expr {$data + $data_pitch}]
        }
        dict set row right $right
        dict set row cells $cells
        if {$data - $data_pitch + 0.3 > $depth - 1.2} {
            error "the $side row has too many data tracks for its depth of $depth um"
        }
        dict set rows $side $row
    }

    # Rails, bridges and straps of each row
    dict for {side row} $rows {
        set depth [dict get $row depth]
        set left [dict get $row left]
        set right [dict get $row right]
        foreach item [dict get $row cells] {
            dict with item {}

            # Draw a short cell's vss rail out to the row's depth
            # Each cell meets its rails' straps through its own via arrays
            # alone, so that the rails are trees and extract in few pieces.
            if {$height < $depth - 1e-6} {
                paint_row $row m1 $x0 [expr {$depth - 0.8}] [expr {$x0 + $width}] $depth
                foreach {strip1 strip2} [list 1.0 2.0 [expr {$width - 2.0}] [expr {$width - 1.0}]] {
                    paint_row $row m1 [expr {$x0 + $strip1}] [expr {$height - 0.8}] [expr {$x0 + $strip2}] $depth
                }
            }

            # Join the rails to the straps
            lassign $inner_stack stack1 stack2
            rail_stack $row $x0 $width [expr {$x0 + $stack1}] [expr {$x0 + $stack2}] inner
            rail_stack $row $x0 $width [expr {$x0 + $stack_margin}] [expr {$x0 + $width - $stack_margin}] outer
            via_row $row [expr {$x0 + $stack1}] 1.3 [expr {$x0 + $stack2}] 1.9 2 3
        }
    }

    # Left side: vss and vdd_pa verticals, the vdd and lo lines, the data ports
    set left [expr {min([dict get $rows bottom left], [dict get $rows top left])}]
    set lo_x [list [expr {$left - 3.0}] [expr {$left - 2.4}]]
    set vdd_x [list [expr {$left - 6.0}] [expr {$left - 5.0}]]
    set pa_x [list [expr {$left - 2.0 - $vertical}] [expr {$left - 2.0}]]
    set vss_x [list [expr {[lindex $pa_x 0] - $wide_space - $vertical}] [expr {[lindex $pa_x 0] - $wide_space}]]
    set edge [expr {[lindex $vss_x 0] - 1.0}]

    # Right side: the same verticals mirrored, so that each row is fed from both ends
    set far [expr {max($side_length, [dict get $rows bottom right], [dict get $rows top right])}]
    set pa_right [list [expr {$far + 2.0}] [expr {$far + 2.0 + $vertical}]]
    set vss_right [list [expr {[lindex $pa_right 1] + $wide_space}] [expr {[lindex $pa_right 1] + $wide_space + $vertical}]]

    set index 0
    dict for {side row} $rows {
        set depth [dict get $row depth]
        set right [dict get $row right]

        # TopMetal2 straps: vdd_pa at the inner edge over the channel and the
        # ring, 2 um short of the top plate's straps, vss at the outer edge
        if {$side eq "bottom"} {
            set reach [expr {[dict get $row inner] - ($grid_low - 2.0)}]
        } else {
            set reach [expr {($grid_high + 2.0) - [dict get $row inner]}]
        }
        paint_row $row m7 [lindex $pa_x 0] $reach [lindex $pa_right 1] $strap
        paint_row $row m7 [lindex $vss_x 0] [expr {$depth - $strap}] [lindex $vss_right 1] [expr {$depth + $overhang}]

        # vdd strap on Metal3 over the rail, out to the vdd line
        paint_row $row m3 [lindex $vdd_x 0] 1.2 $right 2.0
        via_row $row [expr {[lindex $vdd_x 0] + 0.3}] 1.3 [expr {[lindex $vdd_x 1] - 0.3}] 1.9 3 4

        # lo bus and the cells' lo and data jogs in their gaps
        set cells [dict get $row cells]
        set last_x0 [dict get [lindex $cells end] x0]
        paint_row $row m3 [lindex $lo_x 0] $lo_depth [expr {$last_x0 - 0.9}] [expr {$lo_depth + 0.3}]
        via_row $row [expr {[lindex $lo_x 0] + 0.05}] [expr {$lo_depth + 0.05}] [expr {[lindex $lo_x 1] - 0.05}] [expr {$lo_depth + 0.25}] 2 3
        foreach item $cells {
            dict with item {}
            lassign [dict get $shapes $cell lo] lx1 ly1 lx2 ly2
            lassign [dict get $shapes $cell d] dx1 dy1 dx2 dy2
            set lo1 [expr {$height - $ly2}]
            set lo2 [expr {$height - $ly1}]
            set d1 [expr {$height - $dy2}]
            set d2 [expr {$height - $dy1}]

            # lo turns left and outward to the bus
            paint_row $row m2 [expr {$x0 - 1.2}] $lo1 [expr {$x0 + $lx2}] $lo2
            paint_row $row m2 [expr {$x0 - 1.2}] $lo1 [expr {$x0 - 0.9}] [expr {$lo_depth + 0.3}]
            via_row $row [expr {$x0 - 1.15}] [expr {$lo_depth + 0.05}] [expr {$x0 - 0.95}] [expr {$lo_depth + 0.25}] 2 3

            # Data turns left and outward to its own track
            paint_row $row m2 [expr {$x0 - 0.6}] $d1 [expr {$x0 + $dx2}] $d2
            paint_row $row m2 [expr {$x0 - 0.6}] $d1 [expr {$x0 - 0.3}] [expr {$data + 0.3}]
            via_row $row [expr {$x0 - 0.55}] [expr {$data + 0.05}] [expr {$x0 - 0.35}] [expr {$data + 0.25}] 2 3
            paint_row $row m3 $edge $data [expr {$x0 - 0.3}] [expr {$data + 0.3}]
            incr index
            label_row $row [port_of $owner] m3 [expr {1 + $index}] $edge $data [expr {$edge + 0.5}] [expr {$data + 0.3}]

            # Stub from the bottom-plate pad to the cell's bus
            set boundary [expr {$x0 + ($pad_x1 + $pad_x2) / 2.0}]
            lassign [dict get $buses $owner] low high
            via_row $row [expr {$boundary - 0.15}] 0.2 [expr {$boundary + 0.15}] 0.6 4 5
            if {$side eq "bottom"} {
                paint_box m4 [expr {$boundary - 0.3}] [expr {[dict get $row inner] - 0.65}] [expr {$boundary + 0.3}] $high
            } else {
                paint_box m4 [expr {$boundary - 0.3}] $low [expr {$boundary + 0.3}] [expr {[dict get $row inner] + 0.65}]
            }
            via_stack [expr {$boundary - 0.15}] [expr {$low + 0.1}] [expr {$boundary + 0.15}] [expr {$high - 0.1}] 4 5
            dict lappend spans $owner [expr {$boundary - 0.3}] [expr {$boundary + 0.3}]
        }
    }

    # Channel buses from each cell's leftmost to its rightmost track or stub
    dict for {owner span} $spans {
        lassign [dict get $buses $owner] low high
        paint_box m5 [tcl::mathfunc::min {*}$span] $low [tcl::mathfunc::max {*}$span] $high
    }

    # Verticals joining the two rows
    set bottom [dict get $rows bottom]
    set top [dict get $rows top]
    set bottom_depth [dict get $bottom depth]
    set top_depth [dict get $top depth]
    lassign $pa_x pa1 pa2
    lassign $vss_x vss1 vss2
    lassign $vdd_x vdd1 vdd2
    lassign $lo_x lo1 lo2
    foreach {pa vss} [list $pa_x $vss_x $pa_right $vss_right] {
        paint_box m7 [lindex $pa 0] [expr {$inner_bottom - $strap}] [lindex $pa 1] [expr {$inner_top + $strap}]
        paint_box m7 [lindex $vss 0] [expr {$inner_bottom - $bottom_depth - $overhang}] [lindex $vss 1] \
            [expr {$inner_top + $top_depth + $overhang}]
    }
    paint_box m4 $vdd1 [expr {$inner_bottom - 2.0}] $vdd2 [expr {$inner_top + 2.0}]
    paint_box m2 $lo1 [expr {$inner_bottom - $lo_depth - 0.3}] $lo2 [expr {$inner_top + $lo_depth + 0.3}]

    # Tie the ring to the vss vertical through a TopMetal1 stub from a left ring dummy
    set ring_y [expr {($active / 2 + 1) * $pitch + $middle}]
    set arm_half [expr {$arm / 2.0}]
    paint_box m6 $vss1 [expr {$ring_y - $arm_half}] 0.5 [expr {$ring_y + $arm_half}]
    paint_box m6 $vss1 [expr {$ring_y - 0.95}] [expr {$vss1 + 3.0}] [expr {$ring_y + 0.95}]
    paint_box via6 $vss1 [expr {$ring_y - 0.95}] [expr {$vss1 + 3.0}] [expr {$ring_y + 0.95}]

    # Top-plate straps over the gaps next to the outer columns, a TopVia2 a row
    set top_straps [list [expr {2 * $pitch}] [expr {$active * $pitch}]]
    foreach boundary $top_straps {
        paint_box m7 [expr {$boundary - 1.0}] $grid_low [expr {$boundary + 1.0}] $grid_high
        for {set row 0} {$row < $active} {incr row} {
            set center [expr {($row + 1) * $pitch + $middle}]
            paint_box m6 [expr {$boundary - 0.95}] [expr {$center - 0.95}] [expr {$boundary + 0.95}] [expr {$center + 0.95}]
            paint_box via6 [expr {$boundary - 0.95}] [expr {$center - 0.95}] [expr {$boundary + 0.95}] [expr {$center + 0.95}]
        }
    }

    # Take the top plate out to the right, over a row gap across the ring and
    # on TopMetal1 under the right verticals
    set strap_x [lindex $top_straps end]
    set gap_y [expr {($active / 2 + 1) * $pitch}]
    set ring_edge [expr {$side_length + 1.64}]
    set exit [expr {[lindex $vss_right 1] + 5.0}]
    paint_box m7 [expr {$strap_x - 1.0}] [expr {$gap_y - 1.0}] [expr {$ring_edge + 2.0}] [expr {$gap_y + 1.0}]
    paint_box m6 $ring_edge [expr {$gap_y - 1.0}] [expr {$ring_edge + 2.0}] [expr {$gap_y + 1.0}]
    paint_box via6 [expr {$ring_edge + 0.05}] [expr {$gap_y - 0.95}] [expr {$ring_edge + 1.95}] [expr {$gap_y + 0.95}]
    paint_box m6 [expr {$ring_edge + 2.0}] [expr {$gap_y - 5.0}] $exit [expr {$gap_y + 5.0}]
    paint_box m7 [expr {$exit - 3.0}] [expr {$gap_y - 5.0}] $exit [expr {$gap_y + 5.0}]
    paint_box via6 [expr {$exit - 3.0}] [expr {$gap_y - 4.5}] $exit [expr {$gap_y + 4.5}]

    # Label the ports
    set half [expr {$side_length / 2.0}]
    port_label lo m2 1 $lo1 [expr {$half - 1.0}] $lo2 [expr {$half + 1.0}]
    port_label top m7 21 [expr {$exit - 3.0}] [expr {$gap_y - 5.0}] $exit [expr {$gap_y + 5.0}]
    port_label vdd m4 22 $vdd1 [expr {$half - 1.0}] $vdd2 [expr {$half + 1.0}]
    port_label vdd_pa m7 23 $pa1 [expr {$half - 1.0}] $pa2 [expr {$half + 1.0}]
    port_label vss m7 24 $vss1 [expr {$half - 1.0}] $vss2 [expr {$half + 1.0}]

    # Fix the outline
    set right $exit
    set low [expr {$inner_bottom - $bottom_depth - $overhang}]
    set high [expr {$inner_top + $top_depth + $overhang}]
    box values ${edge}um ${low}um ${right}um ${high}um
    property FIXED_BBOX [box values]
    box values 0 0 0 0
    return [list [expr {$right - $edge}] [expr {$high - $low}]]
}

# Order two cells by their switch's place
proc ::scpa_array::by_place {switches first second} {
    return [expr {[dict get $switches $first place] - [dict get $switches $second place]}]
}

if {[catch {
    set unit [expr {[info exists ::env(UNIT)] ? $::env(UNIT) : "scpa_array_unit"}]
    set plan_path [expr {[info exists ::env(PLAN)] ? $::env(PLAN) : "layout/scpa_array.plan"}]
    set parts {scpa_unit_dummy scpa_switch_k1 scpa_switch_k2 scpa_switch_k4 scpa_switch_k8 scpa_switch_k16}
    foreach part $parts {
        if {![file exists build/mag/$part.mag]} {
            error "build/mag/$part.mag is missing, so make build/gds/$part.gds first"
        }
    }
    file delete build/mag/$cell.mag build/gds/$cell.gds
    random seed 1

    # Read the parts as built, and draw the array's own unit
    addpath build/mag
    foreach part $parts {
        load $part
    }
    set geometry [::scpa_unit::geometry [::eldtrim::sizes::read spice/scpa_sizes.spice]]
    set plan [::eldtrim::placement::read $plan_path]
    ::scpa_unit::build $unit $geometry array_unit
    ::layout::write_cell $unit build/mag build/gds

    cellname create scpa_array_draft
    lassign [::scpa_array::draw $plan $geometry $unit] width height
    cellname rename scpa_array_draft $cell
    puts "$cell: unit $unit, pitch [dict get $geometry pitch] um, [::layout::snap $width] x [::layout::snap $height] um"
    ::layout::write_cell $cell build/mag build/gds
    puts "$cell: wrote build/mag/$cell.mag and build/gds/$cell.gds"
} problem]} {
    puts stderr "scpa_array: $problem"
    exit 1
}
quit -noprompt
