# SCPA stand-in of the whole block

if {![info exists ::env(CELL)] || $::env(CELL) ne "scpa_standin"} {
    puts stderr "scpa_standin: CELL must be scpa_standin"
    exit 1
}
source layout/common.tcl

namespace eval ::scpa_standin {
    namespace import ::layout::paint_box ::layout::port_label ::layout::via_stack ::layout::port_shape ::layout::outline

    variable slice scpa_slice16
    variable unit scpa_unit
    variable count 19

    # Groups from the bottom up, each a row of slices
    # A flipped row faces the row below it with its array, so that ap and bp
    # share one top-plate strap and an and bn another, and every gap between
    # rows has the vss rails of the rows on both sides.
    variable rows {ap 0 bp 1 an 0 bn 1}
    variable tops {top_p {0 1} top_n {2 3}}

    # Kit spacings, um
    variable tm1_space 1.64
    variable tm2_wide_space 5.0

    # Bands in um, y from the slice's vss edge
    # Metal5 and TopMetal1 stay clear of the switch's bottom-plate stack,
    # which rises from y 10.26 um, to keep the rails' load on the bottom
    # plates small. Only TopMetal2 crosses it.
    variable gap 20.0
    variable vss_m5_top 4.0
    variable vss_tm1_top 3.5
    variable vss_tm2_top 0.0
    variable vdd_tm1 {5.14 9.6}
    variable vdd_pa_tm1 {11.24 19.8}
    variable vdd_pa_tm2 {5.0 20.4}
    variable lo_m3 {8.2 9.8}

    # Stacks in the free corner beside each switch, um
    variable stub 0.95
    variable pad_bottom 10.5
    variable stack {11.0 17.0}
    variable vdd_pa_m5_top 19.5
    variable vdd_pa_tv1 {17.4 19.3}
    variable vdd_pa_tv2 {11.74 16.9}
    variable vdd_m5_bottom 4.6
    variable vdd_tv1 {5.5 9.2}

    # Top-plate straps over the units next to the facing edge, um
    variable strap 4.0
    variable landing 2.0
    variable links {0 9 18}

    # Columns beyond the rows, um
    variable lo_reach 4.0
    variable vss_spine {-67.0 -41.0}
    variable vdd_pa_spine {-36.0 -12.0}
    variable vdd_spine {6.0 30.0}
}

# Rails, sized for the IR drop of the full-code fundamental
# The ratio study allows 0.226 ohm in each of vdd_pa and vss from the ports
# to the slices. A row fed from one end, with its load spread along it, acts
# as a third of its end-to-end resistance.
#   Sheet resistance (Magic, typical): TopMetal2 11, TopMetal1 18, Metal5
#   88 mohm/sq. A row is 19 x 29.52 = 560.9 um long.
#   vdd_pa runs on TopMetal2 15.4 um wide, 36.4 sq or 0.40 ohm a row, which
#   gives 0.033 ohm for the four rows in parallel.
#   An outer vss gap carries one row on TopMetal2 20 um wide (28.0 sq),
#   TopMetal1 23.5 um (23.9 sq) and Metal5 24 um (23.4 sq), 0.165 ohm in all.
#   The middle gap carries two rows on 20, 27 and 28 um, 0.154 ohm. Weighted
#   by their current the gaps give 0.020 ohm.
#   The spines (TopMetal2 24 and 26 um wide, port at the middle), the bands
#   between spine and row and the via stacks of the 76 slices in parallel
#   (about 0.7 ohm each) add about 0.03 ohm, so each rail stays near 0.06 ohm.
#   vdd draws far less and has one TopMetal1 band of 4.46 um (126 sq, 2.3 ohm)
#   a row, about 0.2 ohm in all.

# Read the slice's outline and ports, and check what the floorplan relies on
proc ::scpa_standin::read_slice {} {
    variable slice
    variable unit

    lassign [outline $slice] x1 y1 x2 y2
    if {abs($x1) > 1e-6 || abs($y1) > 1e-6} {
        error "$slice does not start at 0 0"
    }
    set geometry [dict create width $x2 height $y2]
    set expected {lo metal2 d metal2 bp metal5 top metal6 vdd metal2 vdd_pa metal1 vss metal1}
    foreach {name layer} $expected {
        lassign [port_shape $slice $name] found rect
        if {$found ne $layer} {
            error "$slice has $name on $found, not on $layer"
        }
        dict set geometry $name $rect
    }

    # Rails run from the left edge over the switch's width
    set switch_width [lindex [dict get $geometry vss] 2]
    foreach name {vss vdd vdd_pa} {
        lassign [dict get $geometry $name] rail_x1 - rail_x2
        if {abs($rail_x1) > 1e-6 || abs($rail_x2 - $switch_width) > 1e-6} {
            error "$slice has its $name rail at x $rail_x1 to $rail_x2, not 0 to $switch_width"
        }
    }
    if {abs([lindex [dict get $geometry vss] 1]) > 1e-6} {
        error "$slice has no vss rail on its lower edge"
    }
    foreach name {lo d} {
        if {abs([lindex [dict get $geometry $name] 0]) > 1e-6} {
            error "$slice has $name away from its left edge"
        }
    }
    dict set geometry switch_width $switch_width

    # The units sit on the bottom-plate bus, one column in from the left edge
    dict set geometry array_y [lindex [dict get $geometry bp] 3]
    dict set geometry pitch [lindex [outline $unit] 2]
    return $geometry
}

# Map a height in a row to the cell
proc ::scpa_standin::row_y {row y} {
    variable layout
    set base [dict get $layout base $row]
    if {[dict get $layout flipped $row]} {
        return [expr {$base + [dict get $layout height] - $y}]
    }
    return [expr {$base + $y}]
}

# Map a rectangle in a row to the cell
proc ::scpa_standin::row_rect {row x1 y1 x2 y2} {
    set low [row_y $row $y1]
    set high [row_y $row $y2]
    return [list $x1 [expr {min($low, $high)}] $x2 [expr {max($low, $high)}]]
}

# Paint a rectangle given in a row's heights
proc ::scpa_standin::paint_row {row layer x1 y1 x2 y2} {
    paint_box $layer {*}[row_rect $row $x1 $y1 $x2 $y2]
}

# Paint a top via with the metal on both sides
proc ::scpa_standin::top_via {via x1 y1 x2 y2} {
    set metals [dict get {via5 {m5 m6} via6 {m6 m7}} $via]
    foreach metal $metals {
        paint_box $metal $x1 $y1 $x2 $y2
    }
    paint_box $via $x1 $y1 $x2 $y2
}

# Set out rows and gaps
proc ::scpa_standin::floorplan {geometry} {
    variable rows
    variable count
    variable gap
    variable layout

    set width [dict get $geometry width]
    set height [dict get $geometry height]
    set layout [dict create width $width height $height right [expr {$count * $width}]]

    # A gap below every unflipped row and above every flipped one
    set y 0.0
    set gaps {}
    set row 0
    set previous 0
    foreach {group flipped} $rows {
        if {!$flipped && !$previous} {
            lappend gaps [list $y [expr {$y + $gap}]]
            set y [expr {$y + $gap}]
        }
        dict set layout group $row $group
        dict set layout flipped $row $flipped
        dict set layout base $row $y
        set y [expr {$y + $height}]
        if {$flipped} {
            lappend gaps [list $y [expr {$y + $gap}]]
            set y [expr {$y + $gap}]
        }
        set previous $flipped
        incr row
    }
    dict set layout rows $row
    dict set layout top $y
    dict set layout gaps $gaps
}

# Place the slices, left to right in every row
proc ::scpa_standin::place_slices {} {
    variable slice
    variable count
    variable layout

    set width [dict get $layout width]
    set height [dict get $layout height]
    for {set row 0} {$row < [dict get $layout rows]} {incr row} {
        set group [dict get $layout group $row]
        set base [dict get $layout base $row]
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {$column * $width}]
            box values 0 0 0 0
            if {[dict get $layout flipped $row]} {
                getcell $slice v child 0 ${height}um parent ${x}um ${base}um
            } else {
                getcell $slice child 0 0 parent ${x}um ${base}um
            }
            identify X[string toupper $group]$column
            select clear
        }
    }
}

# Draw the rails, the LO bus and the data pins of one row
proc ::scpa_standin::draw_row {geometry row} {
    variable count
    variable layout
    variable gap
    variable vss_m5_top
    variable vss_tm1_top
    variable vss_tm2_top
    variable vdd_tm1
    variable vdd_pa_tm1
    variable vdd_pa_tm2
    variable lo_m3
    variable stub
    variable pad_bottom
    variable stack
    variable vdd_pa_m5_top
    variable vdd_pa_tv1
    variable vdd_pa_tv2
    variable vdd_m5_bottom
    variable vdd_tv1
    variable lo_reach
    variable tm1_space
    variable tm2_wide_space
    variable vdd_pa_spine
    variable vdd_spine
    variable labels

    set width [dict get $layout width]
    set right [dict get $layout right]
    set switch_width [dict get $geometry switch_width]
    set group [dict get $layout group $row]
    lassign [dict get $geometry vss] - - - vss_y2
    lassign [dict get $geometry vdd] - vdd_y1 - vdd_y2
    lassign [dict get $geometry vdd_pa] - vdd_pa_y1 - vdd_pa_y2
    lassign [dict get $geometry lo] - lo_y1 lo_x2 lo_y2
    lassign [dict get $geometry d] d_x1 d_y1 d_x2 d_y2
    lassign $stack stack_y1 stack_y2
    lassign $lo_m3 lo_bus_y1 lo_bus_y2

    # Join the rails of the row on their own layers
    paint_row $row m1 0 [expr {-$gap}] $right $vss_y2
    paint_row $row m2 0 $vdd_y1 $right $vdd_y2
    paint_row $row m1 0 $vdd_pa_y1 $right $vdd_pa_y2

    # Bands along the row
    paint_row $row m5 0 [expr {-$gap}] $right $vss_m5_top
    paint_row $row m6 [expr {-$tm1_space}] [expr {-$gap}] $right $vss_tm1_top
    paint_row $row m7 [expr {[lindex $vdd_pa_spine 1] + $tm2_wide_space}] [expr {-$gap}] $right $vss_tm2_top
    paint_row $row m6 0 [lindex $vdd_tm1 0] [expr {$right + [lindex $vdd_spine 1]}] [lindex $vdd_tm1 1]
    paint_row $row m7 [lindex $vdd_pa_spine 0] [lindex $vdd_pa_tm2 0] $right [lindex $vdd_pa_tm2 1]

    # LO bus on Metal3 over the switches, labelled at its left end
    paint_row $row m3 [expr {-$lo_reach}] $lo_bus_y1 [expr {$right - 1.0}] $lo_bus_y2
    dict set labels lo_$group [list m3 [row_rect $row [expr {-$lo_reach}] $lo_bus_y1 [expr {2.0 - $lo_reach}] $lo_bus_y2]]

    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$column * $width}]

        # Take the LO pin left into the free corner of the slice before
        paint_row $row m2 [expr {$x - $stub}] $lo_y1 [expr {$x + $lo_x2}] $lo_y2
        via_stack {*}[row_rect $row [expr {$x - $stub + 0.1}] [expr {$lo_y1 + 0.05}] \
            [expr {$x - $stub + 0.4}] [expr {$lo_y2 - 0.05}]] 2 3

        # Label the data pin where it is
        dict set labels d_$group$column [list m2 [row_rect $row [expr {$x + $d_x1}] $d_y1 [expr {$x + $d_x2}] $d_y2]]

        # Lift vdd_pa from Metal1 to TopMetal2 beside the switch
        set x1 [expr {$x + $switch_width + 0.48}]
        set x2 [expr {$x1 + 7.0}]
        paint_row $row m1 $x1 $pad_bottom $x2 $vdd_pa_y2
        via_stack {*}[row_rect $row [expr {$x1 + 0.4}] $stack_y1 [expr {$x2 - 0.4}] $stack_y2] 1 5
        paint_row $row m5 $x1 [expr {$pad_bottom + 0.1}] $x2 $vdd_pa_m5_top
        top_via via5 {*}[row_rect $row [expr {$x1 + 0.4}] [lindex $vdd_pa_tv1 0] [expr {$x2 - 0.4}] [lindex $vdd_pa_tv1 1]]
        paint_row $row m6 [expr {$x1 - 0.3}] [lindex $vdd_pa_tm1 0] [expr {$x + $width - 1.12}] [lindex $vdd_pa_tm1 1]
        top_via via6 {*}[row_rect $row [expr {$x1 + 0.2}] [lindex $vdd_pa_tv2 0] \
            [expr {$x + $width - 1.62}] [lindex $vdd_pa_tv2 1]]

        # Lift vdd from Metal2 to TopMetal1 in the rest of the corner
        set x1 [expr {$x2 + 0.8}]
        set x2 [expr {$x + $width - 1.52}]
        paint_row $row m2 $x1 $pad_bottom $x2 $vdd_y2
        via_stack {*}[row_rect $row [expr {$x1 + 0.4}] $stack_y1 [expr {$x2 - 0.4}] $stack_y2] 2 5
        paint_row $row m5 $x1 $vdd_m5_bottom $x2 [expr {$stack_y2 + 0.4}]
        top_via via5 {*}[row_rect $row [expr {$x1 + 0.4}] [lindex $vdd_tv1 0] [expr {$x2 - 0.4}] [lindex $vdd_tv1 1]]
    }
}

# Draw the vss via farms of one gap, every slice width
proc ::scpa_standin::draw_gap {y1 y2} {
    variable count
    variable layout

    set width [dict get $layout width]
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$column * $width}]

        # Metal1 to Metal5 next to the rails on both sides
        via_stack [expr {$x + 2.0}] [expr {$y1 + 1.0}] [expr {$x + 10.0}] [expr {$y1 + 3.0}] 1 5
        via_stack [expr {$x + 2.0}] [expr {$y2 - 3.0}] [expr {$x + 10.0}] [expr {$y2 - 1.0}] 1 5

        # Metal5 to TopMetal1 in the middle, TopMetal1 to TopMetal2 at the sides
        top_via via5 [expr {$x + 2.0}] [expr {$y1 + 5.0}] [expr {$x + 12.0}] [expr {$y2 - 5.0}]
        top_via via6 [expr {$x + 1.0}] [expr {$y1 + 0.5}] [expr {$x + $width - 1.0}] [expr {$y1 + 4.5}]
        top_via via6 [expr {$x + 1.0}] [expr {$y2 - 4.5}] [expr {$x + $width - 1.0}] [expr {$y2 - 0.5}]
    }
}

# Draw the spines at both ends and label the rails at their middles
proc ::scpa_standin::draw_spines {geometry} {
    variable layout
    variable vss_spine
    variable vdd_pa_spine
    variable vdd_spine
    variable tm1_space
    variable labels

    set right [dict get $layout right]
    set top [dict get $layout top]
    set array_y [dict get $geometry array_y]
    set reach [expr {$array_y - $tm1_space - 0.07}]

    foreach spine [list $vss_spine $vdd_pa_spine] {
        paint_box m7 [lindex $spine 0] 0 [lindex $spine 1] $top
    }
    set vdd_x1 [expr {$right + [lindex $vdd_spine 0]}]
    set vdd_x2 [expr {$right + [lindex $vdd_spine 1]}]
    paint_box m7 $vdd_x1 0 $vdd_x2 $top

    # Widen vss and vdd on TopMetal1 over each gap and the switches beside it
    foreach span [dict get $layout gaps] {
        lassign $span y1 y2
        if {$y1 > 1e-6} {
            set y1 [expr {$y1 - $reach}]
        }
        if {$y2 < $top - 1e-6} {
            set y2 [expr {$y2 + $reach}]
        }
        paint_box m6 [lindex $vss_spine 0] $y1 [expr {-$tm1_space}] $y2
        top_via via6 [expr {[lindex $vss_spine 0] + 1.0}] [expr {$y1 + 1.0}] \
            [expr {[lindex $vss_spine 1] - 1.0}] [expr {$y2 - 1.0}]
        paint_box m6 [expr {$right + $tm1_space}] $y1 $vdd_x2 $y2
        top_via via6 [expr {$vdd_x1 + 1.0}] [expr {$y1 + 1.0}] [expr {$vdd_x2 - 1.0}] [expr {$y2 - 1.0}]
    }

    set middle [expr {$top / 2.0}]
    foreach {name x1 x2} [list vdd $vdd_x1 $vdd_x2 vdd_pa {*}$vdd_pa_spine vss {*}$vss_spine] {
        set x [expr {($x1 + $x2) / 2.0}]
        dict set labels $name [list m7 [list [expr {$x - 1.0}] [expr {$middle - 1.0}] [expr {$x + 1.0}] [expr {$middle + 1.0}]]]
    }
}

# Join the top plates of two facing rows on TopMetal2
# Each row has a strap over the units next to the facing edge, and links
# across the dummy rows join the two. Straps that covered the dummy rows
# too would load the top plates with about 0.1 pF more to vss.
proc ::scpa_standin::draw_top {geometry name lower upper} {
    variable count
    variable layout
    variable strap
    variable landing
    variable links
    variable labels

    set width [dict get $layout width]
    set right [dict get $layout right]
    set pitch [dict get $geometry pitch]
    set centre [expr {[dict get $geometry array_y] + 3.5 * $pitch}]
    set half [expr {$landing / 2.0}]

    foreach row [list $lower $upper] {
        set y [row_y $row $centre]
        paint_box m7 0 [expr {$y - $strap / 2.0}] $right [expr {$y + $strap / 2.0}]

        # Land on a TopMetal1 pad at the middle of each unit
        for {set column 0} {$column < $count} {incr column} {
            for {set unit 1} {$unit <= 4} {incr unit} {
                set x [expr {$column * $width + ($unit + 0.5) * $pitch}]
                top_via via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
        }
    }

    set y1 [row_y $lower $centre]
    set y2 [row_y $upper $centre]
    foreach column $links {
        set x [expr {($column + 0.5) * $width}]
        paint_box m7 [expr {$x - $strap / 2.0}] $y1 [expr {$x + $strap / 2.0}] $y2
    }

    # Label the link in the middle
    set x [expr {([lindex $links [expr {[llength $links] / 2}]] + 0.5) * $width}]
    set y [expr {($y1 + $y2) / 2.0}]
    dict set labels $name [list m7 [list [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]]
}

# Draw the stand-in into the edit cell and return its size
proc ::scpa_standin::draw {geometry} {
    variable count
    variable tops
    variable layout
    variable labels [dict create]

    floorplan $geometry
    load scpa_standin
    select top cell
    erase *
    select clear

    place_slices
    for {set row 0} {$row < [dict get $layout rows]} {incr row} {
        draw_row $geometry $row
    }
    foreach span [dict get $layout gaps] {
        draw_gap {*}$span
    }
    draw_spines $geometry
    foreach {name pair} $tops {
        draw_top $geometry $name {*}$pair
    }

    # Label the ports in the schematic's order
    set order {}
    foreach group {ap an bp bn} {
        for {set column 0} {$column < $count} {incr column} {
            lappend order d_$group$column
        }
    }
    lappend order lo_ap lo_an lo_bp lo_bn top_p top_n vdd vdd_pa vss
    set index 0
    foreach name $order {
        lassign [dict get $labels $name] layer rect
        paint_box $layer {*}$rect
        port_label $name $layer [incr index] {*}$rect
    }
    if {[dict size $labels] != $index} {
        error "drew [dict size $labels] labels for $index ports"
    }

    # Fix the outline
    select top cell
    lassign [box values] x1 y1 x2 y2
    property FIXED_BBOX [box values]
    box values 0 0 0 0
    return [list [expr {$count * [dict get $layout rows]}] [expr {$x2 - $x1}] [expr {$y2 - $y1}] $index]
}

if {[catch {
    set cell scpa_standin
    foreach part {scpa_slice16 scpa_switch_k16 scpa_unit scpa_unit_dummy} {
        if {![file exists build/mag/$part.mag]} {
            error "build/mag/$part.mag is missing, so make build/gds/scpa_slice16.gds first"
        }
    }
    file delete build/mag/$cell.mag build/gds/$cell.gds
    random seed 1

    # Read the slice as built
    addpath build/mag
    foreach part {scpa_unit scpa_unit_dummy scpa_switch_k16 scpa_slice16} {
        load $part
    }
    set geometry [::scpa_standin::read_slice]

    cellname create $cell
    lassign [::scpa_standin::draw $geometry] slices width height ports
    puts "$cell: $slices slices, $ports ports, [::layout::snap $width] x [::layout::snap $height] um"
    ::layout::write_cell $cell build/mag build/gds
    puts "$cell: wrote build/mag/$cell.mag and build/gds/$cell.gds"
} problem]} {
    puts stderr "scpa_standin: $problem"
    exit 1
}
quit -noprompt
