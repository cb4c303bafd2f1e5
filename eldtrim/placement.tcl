# Placement check of the SCPA array floorplan

namespace eval ::eldtrim::placement {
    namespace export read parse centroids gradient check main

    # Grid of places with its ring, and the active grid inside it
    variable side 18
    variable active 16
    variable slots 4

    # Units of every cell, and the free place that no cell takes
    variable units {T0 16 T1 16 T2 16 T3 16 T4 16 T5 16 T6 16 T7 16 T8 16 T9 16 T10 16 T11 16 T12 16 T13 16 T14 16
        B3 8 B2 4 B1 2 B0 1 F 1}

    # A cell's centroid must lie within this many pitches of the centre
    variable bound 0.25

    # Gradient directions as weights of x and y
    variable directions {x {1 0} y {0 1} diagonal {1 1} antidiagonal {1 -1}}
}

# Read a plan file
proc ::eldtrim::placement::read {path} {
    if {![file readable $path]} {
        error "the plan $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse a plan's places, tracks and switches and check their shape
# Places are returned by active column and row from the lower left, the
# ring being column or row -1 and 16.
proc ::eldtrim::placement::parse {text {name plan}} {
    variable side
    variable active
    variable slots
    variable units

    # Split the text into its three sections
    set sections [dict create]
    set section ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq ""} {
            if {$line ni {places tracks switches}} {
                error "$name:$number: '$line' is not a section name (places, tracks or switches)"
            }
            if {[dict exists $sections $line]} {
                error "$name:$number: the section $line comes twice"
            }
            set section $line
            dict set sections $section {}
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        dict lappend sections $section [list $number $line]
    }
    if {$section ne ""} {
        error "$name: the section $section has no end"
    }
    foreach wanted {places tracks switches} {
        if {![dict exists $sections $wanted]} {
            error "$name: the section $wanted is missing"
        }
    }

    # Places, top row first in the file
    set lines [dict get $sections places]
    if {[llength $lines] != $side} {
        error "$name: places holds [llength $lines] rows, not $side"
    }
    set owners [dict create]
    set counts [dict create]
    set row [expr {$active}]
    foreach entry $lines {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != $side} {
            error "$name:$number: the row holds [llength $tokens] places, not $side"
        }
        set column -1
        foreach token $tokens {
            set ring [expr {$column < 0 || $column >= $active || $row < 0 || $row >= $active}]
            if {$ring && $token ne "D"} {
                error "$name:$number: the ring place $column $row holds '$token', not a dummy D"
            }
            if {!$ring} {
                if {![dict exists $units $token]} {
                    error "$name:$number: '$token' at $column $row is not a cell of the array"
                }
                dict set owners [list $column $row] $token
                dict incr counts $token
            }
            incr column
        }
        incr row -1
    }
    dict for {cell count} $units {
        set found [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$found != $count} {
            error "$name: $cell holds $found places, not $count"
        }
    }

    # Tracks, a line a column from the left
    set lines [dict get $sections tracks]
    if {[llength $lines] != $active} {
        error "$name: tracks holds [llength $lines] columns, not $active"
    }
    set tracks {}
    set column 0
    foreach entry $lines {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != $slots} {
            error "$name:$number: column $column has [llength $tokens] track slots, not $slots"
        }
        set here {}
        for {set row 0} {$row < $active} {incr row} {
            set cell [dict get $owners [list $column $row]]
            if {$cell ne "F" && $cell ni $here} {
                lappend here $cell
            }
        }
        foreach token $tokens {
            if {$token eq "vss"} {
                continue
            }
            if {$token ni $here} {
                error "$name:$number: column $column has a track of $token, which owns no place there"
            }
            if {[llength [lsearch -all -exact $tokens $token]] > 1} {
                error "$name:$number: column $column has two tracks of $token"
            }
        }
        foreach cell $here {
            if {$cell ni $tokens} {
                error "$name:$number: $cell owns places in column $column but has no track there"
            }
        }
        for {set row 0} {$row < $active} {incr row} {
            if {[dict get $owners [list $column $row]] eq "F" && "vss" ni $tokens} {
                error "$name:$number: the free place in column $column has no vss track for its bottom plate"
            }
        }
        lappend tracks $tokens
        incr column
    }

    # Switches, a cell a line with its side and place
    set switches [dict create]
    set taken [dict create]
    foreach entry [dict get $sections switches] {
        lassign $entry number line
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 3} {
            error "$name:$number: '$line' is not 'cell side place'"
        }
        lassign $tokens cell where place
        if {![dict exists $units $cell] || $cell eq "F"} {
            error "$name:$number: '$cell' is not a cell with a switch"
        }
        if {$where ni {bottom top}} {
            error "$name:$number: the side of $cell is '$where', not bottom or top"
        }
        if {![string is integer -strict $place]} {
            error "$name:$number: the place of $cell is '$place', not a whole number"
        }
        if {[dict exists $switches $cell]} {
            error "$name:$number: $cell has two switches"
        }
        if {[dict exists $taken [list $where $place]]} {
            error "$name:$number: $cell and [dict get $taken [list $where $place]] share place $place on the $where side"
        }
        dict set taken [list $where $place] $cell
        dict set switches $cell [dict create side $where place $place]
    }
    dict for {cell count} $units {
        if {$cell ne "F" && ![dict exists $switches $cell]} {
            error "$name: $cell has no switch"
        }
    }
    return [dict create owners $owners tracks $tracks switches $switches]
}

# Cells with their places, in the order of the units table
proc ::eldtrim::placement::cells {plan} {
    variable units
    set places [dict create]
    dict for {cell count} $units {
        if {$cell ne "F"} {
            dict set places $cell {}
        }
    }
    dict for {place cell} [dict get $plan owners] {
        if {$cell ne "F"} {
            dict lappend places $cell $place
        }
    }
    return $places
}

# Centroid offset of every cell from the active grid's centre, in pitches
proc ::eldtrim::placement::centroids {plan} {
    variable active
    set middle [expr {($active - 1) / 2.0}]
    set result [dict create]
    dict for {cell places} [cells $plan] {
        set x 0.0
        set y 0.0
        foreach place $places {
            lassign $place column row
            set x [expr {$x + $column}]
            set y [expr {$y + $row}]
        }
        set dx [expr {$x / [llength $places] - $middle}]
        set dy [expr {$y / [llength $places] - $middle}]
        dict set result $cell [dict create dx $dx dy $dy distance [expr {hypot($dx, $dy)}]]
    }
    return $result
}

# INL and DNL over all 256 codes from the cell weights alone
# Weights are given by cell name. The end-point line runs through code 0,
# which has no cell on, and code 255.
proc ::eldtrim::placement::linearity {weights} {
    set levels {}
    for {set code 0} {$code < 256} {incr code} {
        set sum 0.0
        for {set index 0} {$index < $code / 16} {incr index} {
            set sum [expr {$sum + [dict get $weights T$index]}]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            if {($code >> $bit) & 1} {
                set sum [expr {$sum + [dict get $weights B$bit]}]
            }
        }
        lappend levels $sum
    }
    set lsb [expr {([lindex $levels 255] - [lindex $levels 0]) / 255.0}]
    if {$lsb <= 0} {
        error "the full-code weight is not above code 0's"
    }
    set inl {}
    for {set code 0} {$code < 256} {incr code} {
        lappend inl [expr {([lindex $levels $code] - [lindex $levels 0]) / $lsb - $code}]
    }
    # A later code wins only by more than rounding, so ties go to the first
    set tie 1e-12
    set worst_inl 0
    set worst_dnl 1
    for {set code 1} {$code < 256} {incr code} {
        if {abs([lindex $inl $code]) > abs([lindex $inl $worst_inl]) + $tie} {
            set worst_inl $code
        }
        set step [expr {[lindex $inl $code] - [lindex $inl [expr {$code - 1}]]}]
        set worst_step [expr {[lindex $inl $worst_dnl] - [lindex $inl [expr {$worst_dnl - 1}]]}]
        if {abs($step) > abs($worst_step) + $tie} {
            set worst_dnl $code
        }
    }
    return [dict create inl [lindex $inl $worst_inl] inl_code $worst_inl \
        dnl [expr {[lindex $inl $worst_dnl] - [lindex $inl [expr {$worst_dnl - 1}]]}] dnl_code $worst_dnl levels $levels]
}

# Cell weights under a linear gradient of a fraction across the array
# The gradient runs from one edge of the active grid to the other along x
# or y, and from corner to corner along a diagonal.
proc ::eldtrim::placement::weights {plan direction {fraction 0.01}} {
    variable active
    variable directions
    if {![dict exists $directions $direction]} {
        error "'$direction' is not a gradient direction ([join [dict keys $directions] {, }])"
    }
    lassign [dict get $directions $direction] ax ay
    set middle [expr {($active - 1) / 2.0}]
    set span [expr {$active * (abs($ax) + abs($ay))}]
    set result [dict create]
    dict for {cell places} [cells $plan] {
        set sum 0.0
        foreach place $places {
            lassign $place column row
            set along [expr {($ax * ($column - $middle) + $ay * ($row - $middle)) / $span}]
            set sum [expr {$sum + 1.0 + $fraction * $along}]
        }
        dict set result $cell $sum
    }
    return $result
}

# Linearity under a 1 % gradient in one direction
proc ::eldtrim::placement::gradient {plan direction} {
    return [linearity [weights $plan $direction]]
}

# Check a plan: every centroid within the bound, the 1-unit cell next to the centre
# Returns the figures and a list of the failures found.
proc ::eldtrim::placement::check {plan} {
    variable bound
    variable active
    variable directions
    set offsets [centroids $plan]
    set failures {}
    set worst ""
    dict for {cell offset} $offsets {
        if {$cell eq "B0"} {
            continue
        }
        if {$worst eq "" || [dict get $offset distance] > [dict get $offsets $worst distance]} {
            set worst $cell
        }
        if {[dict get $offset distance] > $bound + 1e-9} {
            lappend failures [format "%s has its centroid %.4f pitch from the centre, over %.2f" $cell [dict get $offset distance] $bound]
        }
    }

    # The 1-unit cell takes one of the four places around the centre
    set place [lindex [dict get [cells $plan] B0] 0]
    set low [expr {$active / 2 - 1}]
    set high [expr {$active / 2}]
    lassign $place column row
    if {$column ni [list $low $high] || $row ni [list $low $high]} {
        lappend failures "B0 sits at column $column, row $row, not next to the centre"
    }

    set gradients [dict create]
    foreach direction [dict keys $directions] {
        dict set gradients $direction [gradient $plan $direction]
    }
    return [dict create offsets $offsets worst $worst gradients $gradients failures $failures]
}

# Write the floorplan as an SVG picture
proc ::eldtrim::placement::svg {plan path} {
    variable active
    variable side
    set size 24
    set row_height 44
    set channel_height 30
    set grid [expr {$side * $size}]

    # Leave room for switch places left and right of the grid
    set places [lmap cell [dict keys [dict get $plan switches]] {dict get $plan switches $cell place}]
    set first [tcl::mathfunc::min 0 {*}$places]
    set last [tcl::mathfunc::max 5 {*}$places]
    set margin [expr {20 + max(0, -($first * 3 + 0.82)) * $size}]
    set width [expr {$margin + max($grid, ($last * 3 + 0.82 + 2.67) * $size) + 20}]
    set top_y [expr {$row_height + $channel_height + 30}]
    set height [expr {$top_y + $grid + $channel_height + $row_height + 20}]

    # Colour each cell by its index, dummies grey and the free place white
    set colours [dict create D "#bbbbbb" F "#ffffff" vss "#555555"]
    set index 0
    foreach cell [dict keys [cells $plan]] {
        set hue [expr {($index * 137) % 360}]
        dict set colours $cell "hsl($hue,60%,[expr {$index < 15 ? 72 : 55}]%)"
        incr index
    }

    set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
        "<!-- Written by eldtrim placement from the array's plan; make floorplan writes it anew -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"8\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]

    # Places, ring included, top row at the top
    for {set row -1} {$row <= $active} {incr row} {
        for {set column -1} {$column <= $active} {incr column} {
            set cell [expr {[dict exists $plan owners [list $column $row]] ? [dict get $plan owners [list $column $row]] : "D"}]
            set x [expr {$margin + ($column + 1) * $size}]
            set y [expr {$top_y + ($active - $row) * $size}]
            lappend lines "<rect x=\"$x\" y=\"$y\" width=\"$size\" height=\"$size\" fill=\"[dict get $colours $cell]\" stroke=\"#333\" stroke-width=\"0.5\"/>"
            lappend lines "<text x=\"[expr {$x + 3}]\" y=\"[expr {$y + 15}]\">$cell</text>"
        }
    }

    # Tracks under each column, drawn toward their cell's switch row
    set column 0
    foreach slots [dict get $plan tracks] {
        set slot 0
        foreach owner $slots {
            set x [expr {$margin + ($column + 1) * $size + 4 + $slot * 5.3}]
            set y1 [expr {$top_y + $size}]
            set y2 [expr {$top_y + ($active + 1) * $size}]
            if {$owner ne "vss"} {
                if {[dict get $plan switches $owner side] eq "bottom"} {
                    set y2 [expr {$y2 + $size + $channel_height / 2}]
                } else {
                    set y1 [expr {$y1 - $size - $channel_height / 2}]
                }
            }
            lappend lines "<line x1=\"$x\" y1=\"$y1\" x2=\"$x\" y2=\"$y2\" stroke=\"[dict get $colours $owner]\" stroke-width=\"1.6\" stroke-opacity=\"0.8\"/>"
            incr slot
        }
        incr column
    }

    # Top-plate straps on the boundaries next to the grid's outer columns
    foreach boundary [list 2 $active] {
        set x [expr {$margin + $boundary * $size}]
        lappend lines "<line x1=\"$x\" y1=\"[expr {$top_y + $size}]\" x2=\"$x\" y2=\"[expr {$top_y + ($active + 1) * $size}]\" stroke=\"black\" stroke-width=\"3\" stroke-dasharray=\"6,3\"/>"
    }

    # Channels of bottom-plate buses between the ring and the switch rows
    foreach y [list [expr {$top_y - $channel_height + 4}] [expr {$top_y + $grid + 4}]] {
        lappend lines "<rect x=\"$margin\" y=\"$y\" width=\"$grid\" height=\"[expr {$channel_height - 8}]\" fill=\"#f3f3f3\" stroke=\"#999\" stroke-dasharray=\"3,3\"/>"
        lappend lines "<text x=\"[expr {$margin + 4}]\" y=\"[expr {$y + 14}]\" font-size=\"10\">channel: a Metal5 bus a cell joins its tracks to its switch</text>"
    }

    # Switch rows, three pitches a place from the grid's second column
    dict for {cell switch} [dict get $plan switches] {
        set place [dict get $switch place]
        set x [expr {$margin + ($place * 3 + 0.82) * $size}]
        if {[dict get $switch side] eq "bottom"} {
            set y [expr {$top_y + $grid + $channel_height}]
        } else {
            set y [expr {$top_y - $channel_height - $row_height}]
        }
        set box [expr {2.67 * $size}]
        lappend lines "<rect x=\"$x\" y=\"$y\" width=\"$box\" height=\"$row_height\" fill=\"[dict get $colours $cell]\" stroke=\"#333\"/>"
        lappend lines "<text x=\"[expr {$x + 4}]\" y=\"[expr {$y + 24}]\" font-size=\"11\">$cell</text>"
    }
    lappend lines "<text x=\"10\" y=\"14\" font-size=\"12\">SCPA array floorplan: places, bottom-plate tracks (4 a column, grey on vss), top-plate straps (dashed) and switch rows</text>"
    lappend lines "</svg>"

    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Command line: check the plan, print its figures and optionally draw it
proc ::eldtrim::placement::main {arguments} {
    variable bound
    set options [dict create plan layout/scpa_array.plan svg ""]
    foreach {name value} $arguments {
        switch -- $name {
            --plan { dict set options plan $value }
            --svg { dict set options svg $value }
            default { error "unknown option '$name'" }
        }
    }
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    set plan [read [dict get $options plan]]
    set result [check $plan]

    # Centroids of every cell
    dict for {cell offset} [dict get $result offsets] {
        puts [format "placement: %-4s centroid dx %+.4f dy %+.4f, %.4f pitch from the centre" $cell \
            [dict get $offset dx] [dict get $offset dy] [dict get $offset distance]]
    }
    set worst [dict get $result worst]
    puts [format "placement: worst centroid %s at %.4f pitch, bound %.2f" $worst \
        [dict get $result offsets $worst distance] $bound]

    # Linearity under a 1 % gradient
    dict for {direction figures} [dict get $result gradients] {
        puts [format "placement: 1 %% gradient along %-12s INL %+.5f LSB at code %d, DNL %+.5f LSB at code %d" $direction \
            [dict get $figures inl] [dict get $figures inl_code] [dict get $figures dnl] [dict get $figures dnl_code]]
    }
    if {[dict get $options svg] ne ""} {
        svg $plan [dict get $options svg]
        puts "placement: wrote [dict get $options svg]"
    }
    set failures [dict get $result failures]
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    puts "placement: pass"
    return ""
}

package provide eldtrim::placement 0.1
