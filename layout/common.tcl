# Layout helpers for Magic

namespace eval ::layout {
    namespace export {[a-z]*}
    variable grid 0.005
}

# Snap a length in um to the manufacturing grid
proc ::layout::snap {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}

# Set the box to a rectangle in um
proc ::layout::box_um {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty box $x1 $y1 $x2 $y2"
    }
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# Paint one layer over a rectangle in um
proc ::layout::paint_box {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Grow a rectangle by dx and dy on each side
proc ::layout::grow {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Cover a via region with metal on both sides of every cut
# The metal is 0.05 um longer than the region at the ends of its long
# axis, for the endcap enclosure, and 0.01 um wider at the sides.
proc ::layout::via_stack {x1 y1 x2 y2 bottom top} {
    if {$bottom < 1 || $top > 5 || $bottom >= $top} {
        error "via stack from metal $bottom to metal $top is not supported"
    }
    if {$x2 - $x1 < 0.2 - 1e-9 || $y2 - $y1 < 0.2 - 1e-9} {
        error "via region $x1 $y1 $x2 $y2 is under 0.2 um"
    }
    if {$x2 - $x1 >= $y2 - $y1} {
        set metal [grow [list $x1 $y1 $x2 $y2] 0.05 0.01]
    } else {
        set metal [grow [list $x1 $y1 $x2 $y2] 0.01 0.05]
    }
    for {set level $bottom} {$level <= $top} {incr level} {
        paint_box m$level {*}$metal
    }
    for {set level $bottom} {$level < $top} {incr level} {
        paint_box via$level $x1 $y1 $x2 $y2
    }
}

# Draw a tie contact with diffusion around it and Metal1 over it
proc ::layout::tie {diffusion contact x1 y1 x2 y2} {
    if {$x2 - $x1 < 0.16 - 1e-9 || $y2 - $y1 < 0.16 - 1e-9} {
        error "tie contact $x1 $y1 $x2 $y2 is under 0.16 um"
    }
    paint_box $diffusion {*}[grow [list $x1 $y1 $x2 $y2] 0.07 0.07]
    paint_box $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        paint_box m1 {*}[grow [list $x1 $y1 $x2 $y2] 0.05 0]
    } else {
        paint_box m1 {*}[grow [list $x1 $y1 $x2 $y2] 0 0.05]
    }
}

# Draw a substrate tie
proc ::layout::substrate_tie {x1 y1 x2 y2} {
    tie psd psc $x1 $y1 $x2 $y2
}

# Draw an NWell tie with its well
proc ::layout::well_tie {x1 y1 x2 y2} {
    paint_box nwell {*}[grow [list $x1 $y1 $x2 $y2] 0.31 0.31]
    tie nsd nsc $x1 $y1 $x2 $y2
}

# Label a port on a metal rectangle
proc ::layout::port_label {name layer index x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port $name make $index
}

# Overwrite the dates of a GDS file with a fixed one
# Magic stamps every library and structure with the time of writing,
# so the dates are replaced to keep the file byte for byte repeatable.
proc ::layout::fix_gds_dates {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set date [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set length [string length $data]
    set offset 0
    set parts {}
    while {$offset + 4 <= $length} {
        binary scan $data @${offset}SuSu size type
        if {$size < 4 || $offset + $size > $length} {
            error "$path: broken GDS record at byte $offset"
        }
        if {($type == 0x0102 || $type == 0x0502) && $size == 28} {
            lappend parts [string range $data $offset [expr {$offset + 3}]] $date
        } else {
            lappend parts [string range $data $offset [expr {$offset + $size - 1}]]
        }
        incr offset $size
        if {$type == 0x0400} {
            break
        }
    }
    lappend parts [string range $data $offset end]

    set channel [open $path wb]
    puts -nonewline $channel [join $parts ""]
    close $channel
}

# Save the edit cell as CELL.mag and CELL.gds in two folders
proc ::layout::write_cell {cell mag_folder gds_folder} {
    file mkdir $mag_folder $gds_folder
    set here [pwd]
    cd $mag_folder
    set failed [catch {save $cell} problem]
    cd $here
    if {$failed} {
        error "saving $cell failed: $problem"
    }
    set gds [file join $gds_folder $cell.gds]
    file delete $gds
    gds write $gds
    if {![file exists $gds]} {
        error "Magic wrote no $gds"
    }
    fix_gds_dates $gds
}

# Place a cell of width x height um with its outline's lower-left corner at x y
# The child point is the corner that the orientation moves to the lower left.
proc ::layout::place {cell name orientation x y width height} {
    set corner [dict get [dict create 0 {0 0} h [list $width 0] v [list 0 $height] \
        90 [list $width 0] 270 [list 0 $height]] $orientation]
    lassign $corner child_x child_y
    box values 0 0 0 0
    getcell $cell $orientation child ${child_x}um ${child_y}um parent ${x}um ${y}um
    identify $name
    select clear
}

# Return the layer and rectangle (um) of a port label in a cell
proc ::layout::port_shape {cell name} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $name
    select area label
    set rect [box values]
    set found [lindex [what -list] 1]
    select clear

    # Pick this label out of any others that lie inside its rectangle
    foreach label $found {
        lassign $label text layer
        if {$text eq $name} {
            return [list $layer $rect]
        }
    }
    error "$cell has no label $name"
}

# Return the outline of a cell in um
proc ::layout::outline {cell} {
    load $cell
    select top cell
    set rect [box values]
    select clear
    return $rect
}
