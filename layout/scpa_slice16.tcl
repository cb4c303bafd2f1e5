# SCPA slice of 16 units

if {![info exists ::env(CELL)] || $::env(CELL) ne "scpa_slice16"} {
    puts stderr "scpa_slice16: CELL must be scpa_slice16"
    exit 1
}
source layout/scpa_unit.tcl

namespace eval ::scpa_slice {
    namespace import ::layout::paint_box ::layout::port_label ::layout::via_stack ::layout::port_shape ::layout::outline ::layout::place

    variable switch_cell scpa_switch_k16
    variable columns 4
    variable rows 4
    variable bus_height 2.0
    variable drop_width 1.0
    variable ports {lo d bp top vdd vdd_pa vss}
}

# Draw the switch, the array and their wiring into the edit cell
proc ::scpa_slice::draw {geometry} {
    variable switch_cell
    variable columns
    variable rows
    variable bus_height
    variable drop_width
    variable ports

    set pitch [dict get $geometry pitch]
    set middle [dict get $geometry middle]
    set rail [dict get $geometry rail]
    set tab [dict get $geometry tab]
    set arm [dict get $geometry arm]

    # Read the switch cell's outline and ports
    lassign [outline $switch_cell] switch_x1 switch_y1 switch_x2 switch_y2
    set shapes [dict create]
    foreach name {lo d bp vdd vdd_pa vss} {
        dict set shapes $name [port_shape $switch_cell $name]
    }
    lassign [dict get $shapes bp] pad_layer pad
    lassign $pad pad_x1 pad_y1 pad_x2 pad_y2
    if {$pad_layer ne "metal5"} {
        error "$switch_cell has bp on $pad_layer, not on metal5"
    }
    lassign [dict get $shapes vss] vss_layer vss_rect
    lassign $vss_rect vss_x1 vss_y1 vss_x2 vss_y2

    load scpa_slice16
    select top cell
    erase *
    select clear

    # Place the switch in its own coordinates with the array above it, left edges aligned
    box values 0 0 0 0
    getcell $switch_cell child 0 0 parent 0 0
    identify XSW
    select clear
    set array_x $switch_x1
    set array_y [expr {max($switch_y2, $pad_y2) + $bus_height}]

    # Place the units, a dummy column each side and a dummy row on top
    set unit 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $pitch}]
        for {set column 1} {$column <= $columns} {incr column} {
            place scpa_unit XU[incr unit] 0 [expr {$array_x + $column * $pitch}] $y $pitch $pitch
        }
    }
    set dummy 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $pitch}]
        place scpa_unit_dummy XD[incr dummy] 0 $array_x $y $pitch $pitch
        place scpa_unit_dummy XD[incr dummy] h [expr {$array_x + ($columns + 1) * $pitch}] $y $pitch $pitch
    }
    set top_y [expr {$array_y + $rows * $pitch}]
    for {set column 1} {$column <= $columns} {incr column} {
        place scpa_unit_dummy XD[incr dummy] 90 [expr {$array_x + $column * $pitch}] $top_y $pitch $pitch
    }

    # Close the dummy rails round the empty top corners
    set right_x [expr {$array_x + ($columns + 2) * $pitch}]
    set ring_top [expr {$top_y + $pitch}]
    paint_box m5 $array_x $top_y [expr {$array_x + $rail}] $ring_top
    paint_box m5 $array_x [expr {$ring_top - $rail}] [expr {$array_x + $pitch}] $ring_top
    paint_box m5 [expr {$right_x - $rail}] $top_y $right_x $ring_top
    paint_box m5 [expr {$right_x - $pitch}] [expr {$ring_top - $rail}] $right_x $ring_top

    # Drop the left dummy rail onto the switch's vss rail
    if {![regexp {^metal([1-4])$} $vss_layer -> vss_level]} {
        error "$switch_cell has vss on $vss_layer, not on Metal1 to Metal4"
    }
    set drop_x2 [expr {$array_x + max($rail, $drop_width)}]
    if {$vss_x1 > $array_x || $vss_x2 < $drop_x2} {
        error "the vss rail of $switch_cell does not reach under the dummy rail"
    }
    set via_y1 [expr {$vss_y1 + 0.15}]
    set via_y2 [expr {$vss_y2 - 0.15}]
    paint_box m5 $array_x $via_y1 $drop_x2 $array_y
    via_stack [expr {$array_x + 0.2}] $via_y1 [expr {$drop_x2 - 0.2}] $via_y2 $vss_level 5

    # Join the unit columns' bottom-plate tabs in a bus over the bp pad
    set first_tab [expr {$array_x + $pitch + $middle - $tab / 2.0}]
    set last_tab [expr {$array_x + $columns * $pitch + $middle + $tab / 2.0}]
    set bus_x1 [expr {min($first_tab, $pad_x1)}]
    set bus_x2 [expr {max($last_tab, $pad_x2)}]
    set bus_y1 [expr {$array_y - $bus_height}]
    paint_box m5 $bus_x1 $bus_y1 $bus_x2 $array_y
    paint_box m5 $pad_x1 $pad_y1 $pad_x2 $bus_y1

    # Label the ports on metal of this cell
    set index 0
    foreach name $ports {
        incr index
        switch $name {
            bp {
                port_label bp m5 $index $bus_x1 $bus_y1 $bus_x2 $array_y
            }
            top {
                # Label the arm between the first two units of the bottom row
                set boundary [expr {$array_x + 2 * $pitch}]
                set y [expr {$array_y + $middle}]
                paint_box m6 [expr {$boundary - 0.5}] [expr {$y - $arm / 2.0}] [expr {$boundary + 0.5}] [expr {$y + $arm / 2.0}]
                port_label top m6 $index [expr {$boundary - 0.5}] [expr {$y - $arm / 2.0}] \
                    [expr {$boundary + 0.5}] [expr {$y + $arm / 2.0}]
            }
            default {
                lassign [dict get $shapes $name] layer rect
                paint_box $layer {*}$rect
                port_label $name $layer $index {*}$rect
            }
        }
    }

    # Fix the outline
    box values ${switch_x1}um ${switch_y1}um ${right_x}um ${ring_top}um
    property FIXED_BBOX [box values]
    box values 0 0 0 0
    return [list [expr {$right_x - $switch_x1}] [expr {$ring_top - $switch_y1}]]
}

if {[catch {
    set cell scpa_slice16
    foreach part [list $::scpa_slice::switch_cell scpa_unit scpa_unit_dummy] {
        if {![file exists build/mag/$part.mag]} {
            error "build/mag/$part.mag is missing, so make build/gds/$part.gds first"
        }
    }
    file delete build/mag/$cell.mag build/gds/$cell.gds
    random seed 1

    # Read the switch and unit cells as built
    addpath build/mag
    foreach part [list $::scpa_slice::switch_cell scpa_unit scpa_unit_dummy] {
        load $part
    }
    set geometry [::scpa_unit::geometry [::eldtrim::sizes::read spice/scpa_sizes.spice]]

    cellname create $cell
    lassign [::scpa_slice::draw $geometry] width height
    puts "$cell: pitch [dict get $geometry pitch] um, [::layout::snap $width] x [::layout::snap $height] um"
    ::layout::write_cell $cell build/mag build/gds
    puts "$cell: wrote build/mag/$cell.mag and build/gds/$cell.gds"
} problem]} {
    puts stderr "scpa_slice16: $problem"
    exit 1
}
quit -noprompt
