# SCPA unit capacitor

lappend auto_path eldtrim
package require eldtrim::sizes
source layout/common.tcl

namespace eval ::scpa_unit {
    namespace import ::layout::paint_box ::layout::port_label

    # Kit rules and drawing choices, um
    variable step 0.01
    variable mim_width 1.14
    variable mim_area 1.30
    variable mim_m5_enclosure 0.6
    variable mimcc_inset 0.2
    variable vmim_size 0.42
    variable vmim_space 0.84
    variable vmim_border 0.36
    variable tm1_width 1.64
    variable tm1_space 1.64
    variable m5_space 0.24
    variable tv1_size 0.42
    variable tv1_m5_enclosure 0.1
    variable tv1_tm1_enclosure 0.42
    variable mimcc_via5_space 1.17
    variable tab_width 1.0
}

# Round a length up to a multiple of a step
proc ::scpa_unit::round_up {value step} {
    return [format %.3f [expr {ceil($value / $step - 1e-6) * $step}]]
}

# Derive the unit geometry from the sizing table
proc ::scpa_unit::geometry {table} {
    variable step
    variable mim_width
    variable mim_area
    variable mim_m5_enclosure
    variable mimcc_inset
    variable vmim_size
    variable vmim_space
    variable vmim_border
    variable tm1_width
    variable tm1_space
    variable m5_space
    variable tv1_size
    variable tv1_m5_enclosure
    variable tv1_tm1_enclosure
    variable mimcc_via5_space
    variable tab_width

    # Keep every length on twice the grid so that the cell centres on the grid
    set side [::eldtrim::sizes::value $table unit_side 1e-6]
    if {abs($side - [round_up $side $step]) > 1e-6} {
        error "unit_side $side um is not a multiple of $step um"
    }
    set side [round_up $side $step]
    if {$side < $mim_width - 1e-6 || $side * $side < $mim_area - 1e-6} {
        error "unit_side $side um is below the MIM minimum ($mim_width um, $mim_area um2)"
    }
    set plate [expr {$side + 2 * $mim_m5_enclosure}]

    # Magic cuts Vmim squares 0.36 um inside the mimcc area. The area is cut
    # back to the squares that it holds, which keeps one square in a small
    # unit and keeps the area clear of the dummy's TopVia1.
    set room [expr {$side - 2 * $mimcc_inset - 2 * $vmim_border + $vmim_space}]
    set squares [expr {max(1, int(floor($room / ($vmim_size + $vmim_space) + 1e-6)))}]
    set contact [expr {2 * $vmim_border + $squares * $vmim_size + ($squares - 1) * $vmim_space}]
    set pad [expr {max($tm1_width, $contact)}]

    # The dummy ties its top plate down by one TopVia1 in its lower-left
    # corner. Magic's own rules keep that via 1.17 um from the mimcc area.
    set via1 $tv1_tm1_enclosure
    set via2 [expr {$via1 + $tv1_size}]
    set via_area [expr {$via2 + $tv1_m5_enclosure}]
    set bar [expr {max($tm1_width, $via2 + $tv1_tm1_enclosure)}]

    # A dummy's pad must stay a full TopMetal1 space away from the arms of a
    # neighbouring unit, which end on the shared edge, so the pad and two
    # spaces set the pitch, unless the plates or the dummy's tie need more.
    set pitch [round_up [expr {max($pad + 2 * $tm1_space, $plate + 2 * $m5_space,
        $contact + 2 * ($via_area + $mimcc_via5_space / sqrt(2)))}] $step]
    set middle [expr {$pitch / 2.0}]
    set rail [format %.3f [expr {($pitch - $plate) / 2.0}]]

    return [dict create side $side plate $plate contact $contact pad $pad pitch $pitch middle $middle \
        rail $rail arm $tm1_width tab $tab_width via1 $via1 via2 $via2 via_area $via_area bar $bar]
}

# Draw the capacitor that unit and dummy share
proc ::scpa_unit::draw_capacitor {geometry} {
    dict with geometry {}

    set half [expr {$side / 2.0}]
    set plate_half [expr {$plate / 2.0}]
    set pad_half [expr {$pad / 2.0}]
    set contact_half [expr {$contact / 2.0}]

    # Bottom plate, MIM and top-plate contact
    paint_box m5 [expr {$middle - $plate_half}] [expr {$middle - $plate_half}] \
        [expr {$middle + $plate_half}] [expr {$middle + $plate_half}]
    paint_box mimcap [expr {$middle - $half}] [expr {$middle - $half}] \
        [expr {$middle + $half}] [expr {$middle + $half}]
    paint_box mimcc [expr {$middle - $contact_half}] [expr {$middle - $contact_half}] \
        [expr {$middle + $contact_half}] [expr {$middle + $contact_half}]

    # Top-plate pad
    paint_box m6 [expr {$middle - $pad_half}] [expr {$middle - $pad_half}] \
        [expr {$middle + $pad_half}] [expr {$middle + $pad_half}]
}

# Draw the unit with bp through the cell on Metal5 and top on four TopMetal1 arms
proc ::scpa_unit::draw_unit {geometry} {
    draw_capacitor $geometry
    dict with geometry {}

    set tab_half [expr {$tab / 2.0}]
    set arm_half [expr {$arm / 2.0}]
    set plate_half [expr {$plate / 2.0}]
    set pad_half [expr {$pad / 2.0}]

    # Bottom-plate tab from edge to edge
    paint_box m5 [expr {$middle - $tab_half}] 0 [expr {$middle + $tab_half}] $pitch

    # Top-plate arms to every edge
    paint_box m6 0 [expr {$middle - $arm_half}] $pitch [expr {$middle + $arm_half}]
    paint_box m6 [expr {$middle - $arm_half}] 0 [expr {$middle + $arm_half}] $pitch

    port_label top m6 1 [expr {$middle + $pad_half}] [expr {$middle - $arm_half}] \
        $pitch [expr {$middle + $arm_half}]
    port_label bp m5 2 [expr {$middle - $tab_half}] 0 \
        [expr {$middle + $tab_half}] [expr {$middle - $plate_half}]
}

# Draw the dummy with both plates on a vss rail along its west edge
proc ::scpa_unit::draw_dummy {geometry} {
    variable tv1_m5_enclosure
    draw_capacitor $geometry
    dict with geometry {}

    set pad_low [expr {$middle - $pad / 2.0}]
    set pad_high [expr {$middle + $pad / 2.0}]

    # Rail, merged with the bottom plate
    paint_box m5 0 0 $rail $pitch

    # Tie the top plate down to the rail in the corner
    # Magic cuts TopVia1 squares with a 0.1 um border, so the via5 area is the
    # square grown by that border.
    paint_box m5 0 0 $via_area $via_area
    paint_box m6 0 $pad_low $pad_high $pad_high
    paint_box m6 0 0 $bar $pad_low
    paint_box via5 [expr {$via1 - $tv1_m5_enclosure}] [expr {$via1 - $tv1_m5_enclosure}] \
        [expr {$via2 + $tv1_m5_enclosure}] [expr {$via2 + $tv1_m5_enclosure}]

    port_label vss m5 1 0 $pad_high $rail $pitch
}

# Draw the array's unit with bp on its plate and top on a TopMetal1 arm through the place
# The arm runs only across the place, so that rows of units join into
# lines and nothing of the top plate passes between two rows.
proc ::scpa_unit::draw_array_unit {geometry} {
    draw_capacitor $geometry
    dict with geometry {}

    set arm_half [expr {$arm / 2.0}]
    set plate_half [expr {$plate / 2.0}]
    set pad_half [expr {$pad / 2.0}]
    paint_box m6 0 [expr {$middle - $arm_half}] $pitch [expr {$middle + $arm_half}]

    port_label top m6 1 [expr {$middle + $pad_half}] [expr {$middle - $arm_half}] \
        $pitch [expr {$middle + $arm_half}]
    port_label bp m5 2 [expr {$middle - $plate_half}] [expr {$middle - $plate_half}] \
        [expr {$middle + $plate_half}] [expr {$middle + $plate_half}]
}

# Draw a unit cell afresh, its outline fixed to the pitch
# Kind names the drawing when the cell has a name of its own.
proc ::scpa_unit::build {cell geometry {kind ""}} {
    if {$cell ni [cellname list allcells]} {
        cellname create $cell
    }
    load $cell
    select top cell
    erase *
    select clear

    if {$kind eq ""} {
        set kind $cell
    }
    switch $kind {
        scpa_unit       { draw_unit $geometry }
        scpa_unit_dummy { draw_dummy $geometry }
        array_unit      { draw_array_unit $geometry }
        default         { error "no drawing for cell $cell" }
    }

    set pitch [dict get $geometry pitch]
    box values 0um 0um ${pitch}um ${pitch}um
    property FIXED_BBOX [box values]
    box values 0 0 0 0
}

# Draw and write the cell that CELL names
# The slice and array scripts source this file for its procs only.
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
if {$cell eq "scpa_slice16" || [string match scpa_array* $cell]} {
    return
}
if {[catch {
    if {$cell ni {scpa_unit scpa_unit_dummy}} {
        error "CELL must be scpa_unit or scpa_unit_dummy, not '$cell'"
    }
    file delete build/mag/$cell.mag build/gds/$cell.gds
    random seed 1
    set geometry [::scpa_unit::geometry [::eldtrim::sizes::read spice/scpa_sizes.spice]]
    puts "$cell: side [dict get $geometry side] um, pitch [dict get $geometry pitch] um"
    ::scpa_unit::build $cell $geometry
    ::layout::write_cell $cell build/mag build/gds
    puts "$cell: wrote build/mag/$cell.mag and build/gds/$cell.gds"
} problem]} {
    puts stderr "scpa_unit: $problem"
    exit 1
}
quit -noprompt
