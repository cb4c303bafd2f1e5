# Placement check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::placement
set cases [file join $root tests cases]

# Load the committed plan as text
set plan_path [file join $root layout scpa_array.plan]
set channel [open $plan_path r]
set committed [read $channel]
close $channel

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return 1 when two numbers agree within a tolerance
proc near {first second {tolerance 1e-12}} {
    expr {abs($first - $second) <= $tolerance}
}

# Index in a list of lines of a section's first content line
proc section_start {lines section} {
    set index [lsearch -exact [lmap line $lines {string trim $line}] $section]
    if {$index < 0} {
        error "the plan text has no section $section"
    }
    return [expr {$index + 1}]
}

# File line number of a section's content line, counted from 0
proc line_number {text section line} {
    expr {[section_start [split $text "\n"] $section] + $line + 1}
}

# Replace one token of a section's content line, or drop it when new is empty
# The old token must be found there, so that a change to the committed plan
# stops the test instead of quietly testing another layout.
proc token_edit {text section line position old new} {
    set lines [split $text "\n"]
    set index [expr {[section_start $lines $section] + $line}]
    set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[lindex $tokens $position] ne $old} {
        error "$section line $line token $position holds '[lindex $tokens $position]', not '$old'"
    }
    if {$new eq ""} {
        set tokens [lreplace $tokens $position $position]
    } else {
        lset tokens $position $new
    }
    lset lines $index [string trimright [join [lmap token $tokens {format "%-3s " $token}] ""]]
    return [join $lines "\n"]
}

# Drop one content line of a section
proc line_drop {text section line} {
    set lines [split $text "\n"]
    set index [expr {[section_start $lines $section] + $line}]
    return [join [lreplace $lines $index $index] "\n"]
}

# Committed plan with places swapped and track slots replaced
# A swap is {cell column row cell column row} and a track edit
# {column slot old new}. Rows count from 0 at the bottom of the inner grid.
proc variant {swaps {edits {}}} {
    global committed
    set text $committed
    foreach swap $swaps {
        lassign $swap first column row second other_column other_row
        set text [token_edit $text places [expr {16 - $row}] [expr {$column + 1}] $first $second]
        set text [token_edit $text places [expr {16 - $other_row}] [expr {$other_column + 1}] $second $first]
    }
    foreach edit $edits {
        lassign $edit column slot old new
        set text [token_edit $text tracks $column $slot $old $new]
    }
    return $text
}

# Check a plan text and return its result
proc checked {text} {
    eldtrim::placement::check [eldtrim::placement::parse $text]
}

# Centroid of a cell as dx, dy and distance to four decimals
proc centroid {result cell} {
    set offset [dict get $result offsets $cell]
    format "%+.4f %+.4f %.4f" [dict get $offset dx] [dict get $offset dy] [dict get $offset distance]
}

# Run the command line and return its exit code and output
proc run_command {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root eldtrim eldtrim.tcl] placement {*}$args 2>@1} output]
    if {$code} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "the command could not be started: $output"
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Weights of an ideal array with some cells changed
proc ideal_weights {args} {
    set weights [dict create]
    for {set index 0} {$index < 15} {incr index} {
        dict set weights T$index 16.0
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set weights B$bit [expr {double(1 << $bit)}]
    }
    foreach {cell weight} $args {
        dict set weights $cell $weight
    }
    return $weights
}

# Swaps and track edits that move T0 +0.25 and T2 -0.25 pitch in x
set at_bound [lmap row {8 9 10 11} {list T0 0 $row T2 1 $row}]
set at_bound_tracks {{0 1 vss T2} {1 1 vss T0}}

puts "placement: the committed plan"

test placement-1.1 {the committed plan reads in and passes} {
    set result [eldtrim::placement::check [eldtrim::placement::read $plan_path]]
    list [dict get $result failures] [dict size [dict get $result offsets]]
} {{} 19}

test placement-1.2 {every cell but B0 sits on the centre, and B0 half a pitch left and up} {
    set result [eldtrim::placement::check [eldtrim::placement::read $plan_path]]
    set off {}
    dict for {cell offset} [dict get $result offsets] {
        if {abs([dict get $offset dx]) > 1e-12 || abs([dict get $offset dy]) > 1e-12} {
            lappend off $cell
        }
    }
    list $off [dict get $result offsets B0 dx] [dict get $result offsets B0 dy] [centroid $result B0]
} {B0 -0.5 0.5 {-0.5000 +0.5000 0.7071}}

test placement-1.3 {the command line passes the committed plan and prints every centroid} {
    lassign [run_command] code output
    set lines [split $output "\n"]
    list $code [lindex $lines end] [llength [lsearch -all -regexp $lines {^placement: \S+\s+centroid dx }]] \
        [lsearch -inline -regexp $lines {^placement: worst centroid}]
} {0 {placement: pass} 19 {placement: worst centroid T0 at 0.0000 pitch, bound 0.25}}

puts "placement: the centroid bound"

test placement-2.1 {a centroid exactly at the bound passes} {
    set result [checked [variant $at_bound $at_bound_tracks]]
    list [dict get $result failures] [centroid $result T0] [centroid $result T2]
} {{} {+0.2500 +0.0000 0.2500} {-0.2500 +0.0000 0.2500}}

test placement-2.2 {a centroid just past the bound fails and names its cell} {
    set result [checked [variant [concat $at_bound {{T0 15 7 T1 15 8}}] $at_bound_tracks]]
    list [dict get $result failures] [centroid $result T0] [centroid $result T1] \
        [near [dict get $result offsets T0 distance] [expr {hypot(0.25, 0.0625)}]]
} {{{T0 has its centroid 0.2577 pitch from the centre, over 0.25}} {+0.2500 +0.0625 0.2577} {+0.0000 -0.0625 0.0625} 1}

test placement-2.3 {the command line fails the plan past the bound with exit 1} {
    lassign [run_command --plan [file join $cases placement_over_bound.plan]] code output
    list $code [lindex [split $output "\n"] end]
} {1 {eldtrim placement: T0 has its centroid 0.2577 pitch from the centre, over 0.25}}

test placement-2.4 {the kept plan past the bound is the committed plan with the same swaps} {
    set kept [eldtrim::placement::read [file join $cases placement_over_bound.plan]]
    set built [eldtrim::placement::parse [variant [concat $at_bound {{T0 15 7 T1 15 8}}] $at_bound_tracks]]
    list [expr {[dict get $kept owners] eq [dict get $built owners]}] [expr {[dict get $kept tracks] eq [dict get $built tracks]}]
} {1 1}

puts "placement: the worst centroid, INL and DNL"

test placement-3.1 {T0 worse than T2 is reported as the worst} {
    set result [checked [variant [concat $at_bound {{T0 15 7 T1 15 8}}] $at_bound_tracks]]
    list [dict get $result worst] [llength [dict get $result failures]] [string match "T0 *" [lindex [dict get $result failures] 0]]
} {T0 1 1}

test placement-3.2 {T2 worse than T0 is reported as the worst} {
    set result [checked [variant [concat $at_bound {{T2 14 7 T3 14 8}}] $at_bound_tracks]]
    list [dict get $result worst] [dict get $result failures] [centroid $result T0] [centroid $result T2]
} {T2 {{T2 has its centroid 0.2577 pitch from the centre, over 0.25}} {+0.2500 +0.0000 0.2500} {-0.2500 +0.0625 0.2577}}

test placement-3.3 {two cells equally far off give the first in the table as the worst} {
    dict get [checked [variant $at_bound $at_bound_tracks]] worst
} T0

test placement-3.4 {the worst INL and DNL follow an error on an early or a late thermometer cell} {
    # T0 or T14 at 16.5 units, by hand with S = 255.5
    set early [eldtrim::placement::linearity [ideal_weights T0 16.5]]
    set late [eldtrim::placement::linearity [ideal_weights T14 16.5]]
    set total 255.5
    list [dict get $early inl_code] [near [dict get $early inl] [expr {239 * 0.5 / $total}]] \
        [dict get $early dnl_code] [near [dict get $early dnl] [expr {254 * 0.5 / $total}]] \
        [dict get $late inl_code] [near [dict get $late inl] [expr {-239 * 0.5 / $total}]] \
        [dict get $late dnl_code] [near [dict get $late dnl] [expr {254 * 0.5 / $total}]]
} {16 1 16 1 239 1 240 1}

test placement-3.5 {two unequal errors in both orders give the larger one's codes} {
    # T0 and T14 at 16.5 and 16.25 units in turn, by hand with S = 255.75
    set first [eldtrim::placement::linearity [ideal_weights T0 16.5 T14 16.25]]
    set second [eldtrim::placement::linearity [ideal_weights T0 16.25 T14 16.5]]
    set total 255.75
    list [dict get $first inl_code] [near [dict get $first inl] [expr {115.5 / $total}]] \
        [dict get $first dnl_code] [near [dict get $first dnl] [expr {126.75 / $total}]] \
        [dict get $second inl_code] [near [dict get $second inl] [expr {-115.5 / $total}]] \
        [dict get $second dnl_code] [near [dict get $second dnl] [expr {126.75 / $total}]]
} {16 1 16 1 239 1 240 1}

test placement-3.6 {an error on B0 gives the same INL at codes 1 and 254, and either may be reported} {
    # B0 at 1.25 units gives INL(1) = -INL(254) = 254 * 0.25 / 255.25, a tie
    # that rounding can break either way.
    set result [eldtrim::placement::linearity [ideal_weights B0 1.25]]
    set code [dict get $result inl_code]
    set sign [expr {$code == 254 ? -1 : 1}]
    list [expr {$code in {1 254}}] [near [dict get $result inl] [expr {$sign * 254 * 0.25 / 255.25}]] \
        [near [dict get $result dnl] [expr {-256 * 0.25 / 255.25}]]
} {1 1 1}

test placement-3.7 {weights that do not rise to code 255 fail} {
    set zero [dict create]
    dict for {cell weight} [ideal_weights] {
        dict set zero $cell 0.0
    }
    failure {eldtrim::placement::linearity $zero}
} {the full-code weight is not above code 0's}

test placement-3.8 {a tie in INL or DNL goes to the first code} {
    # T0 and T1 half a unit apart keep the LSB at exactly 1, so INL is
    # exactly 0.5 from code 16 to 31 and DNL 0.5 at codes 16 and 32.
    set up [eldtrim::placement::linearity [ideal_weights T0 16.5 T1 15.5]]
    set down [eldtrim::placement::linearity [ideal_weights T0 15.5 T1 16.5]]
    lmap result [list $up $down] {
        dict with result {list $inl $inl_code $dnl $dnl_code}
    }
} {{0.5 16 0.5 16} {-0.5 16 -0.5 16}}

puts "placement: a gradient on the committed plan by hand"

test placement-4.1 {a 1 % gradient weights B0 by its column alone and every other cell by its units} {
    set plan [eldtrim::placement::read $plan_path]
    set weights [eldtrim::placement::weights $plan x]
    set unit_error 0.0
    dict for {cell weight} $weights {
        if {$cell ne "B0"} {
            set units [dict get $eldtrim::placement::units $cell]
            set unit_error [expr {max($unit_error, abs($weight - $units))}]
        }
    }
    list [near [dict get $weights B0] [expr {1 + 0.01 * (7 - 7.5) / 16}]] [expr {$unit_error < 1e-12}]
} {1 1}

test placement-4.2 {INL along x, y and the antidiagonal at code 1 against a hand calculation} {
    set plan [eldtrim::placement::read $plan_path]
    set outcome {}
    # B0 at column 7, row 8 along each direction, as a fraction of its span
    foreach {direction along} [list x [expr {(7 - 7.5) / 16}] y [expr {(8 - 7.5) / 16}] \
            antidiagonal [expr {((7 - 7.5) - (8 - 7.5)) / 32}]] {
        set weight [expr {1 + 0.01 * $along}]
        set lsb [expr {(255 - 1 + $weight) / 255}]
        set figures [eldtrim::placement::gradient $plan $direction]
        lappend outcome $direction [dict get $figures inl_code] [near [dict get $figures inl] [expr {$weight / $lsb - 1}] 1e-9] \
            [near [dict get $figures dnl] [expr {(1 - ($weight - 1)) / $lsb - 1}] 1e-9]
    }
    set outcome
} {x 1 1 1 y 1 1 1 antidiagonal 1 1 1}

test placement-4.3 {B0 on the diagonal through the centre leaves no INL or DNL along it} {
    set figures [eldtrim::placement::gradient [eldtrim::placement::read $plan_path] diagonal]
    list [expr {abs([dict get $figures inl]) < 1e-12}] [expr {abs([dict get $figures dnl]) < 1e-12}] \
        [expr {abs([dict get [eldtrim::placement::gradient [eldtrim::placement::read $plan_path] x] inl]) > 1e-4}]
} {1 1 1}

test placement-4.4 {an unknown gradient direction fails} {
    failure {eldtrim::placement::weights [eldtrim::placement::read $plan_path] radial}
} {'radial' is not a gradient direction (x, y, diagonal, antidiagonal)}

puts "placement: the 1-unit cell at the centre"

test placement-5.1 {B0 four rows below the centre fails on its place alone} {
    set result [checked [variant {{B0 7 8 T12 7 4}}]]
    list [dict get $result failures] [centroid $result T12]
} {{{B0 sits at column 7, row 4, not next to the centre}} {+0.0000 +0.2500 0.2500}}

test placement-5.2 {B0 at the bottom row fails, and so does the T12 it changed places with} {
    dict get [checked [variant {{B0 7 8 T12 7 0}}]] failures
} {{T12 has its centroid 0.5000 pitch from the centre, over 0.25} {B0 sits at column 7, row 0, not next to the centre}}

test placement-5.3 {B0 at each of the other three places around the centre passes} {
    list [dict get [checked [variant {{B0 7 8 T12 7 7}}]] failures] \
        [dict get [checked [variant {{B0 7 8 F 8 7}} {{7 1 B0 vss} {8 2 vss B0}}]] failures] \
        [dict get [checked [variant {{B0 7 8 T12 8 8} {F 8 7 T12 7 7}} {{7 1 B0 vss} {8 2 vss B0}}]] failures] \
        [centroid [checked [variant {{B0 7 8 F 8 7}} {{7 1 B0 vss} {8 2 vss B0}}]] B0]
} {{} {} {} {+0.5000 -0.5000 0.7071}}

test placement-5.4 {B0 one row above or two columns left of the centre places fails} {
    list [dict get [checked [variant {{B0 7 8 B2 7 9}}]] failures] \
        [dict get [checked [variant {{B0 7 8 T10 5 8}} {{7 1 B0 T10} {5 1 vss B0}}]] failures]
} {{{B0 sits at column 7, row 9, not next to the centre}} {{B0 sits at column 5, row 8, not next to the centre}}}

test placement-5.5 {the free place in a column without a vss track fails} {
    failure {checked [variant {{B0 7 8 T12 8 8}} {{7 1 B0 vss} {8 2 vss B0}}]}
} {plan:42: the free place in column 8 has no vss track for its bottom plate}

puts "placement: missing, short and garbled plans"

test placement-6.1 {a missing plan file fails} {
    failure {eldtrim::placement::read [file join $cases placement_absent.plan]}
} "the plan [file join $cases placement_absent.plan] cannot be read"

test placement-6.2 {a places section with 17 rows fails} {
    failure {eldtrim::placement::parse [line_drop $committed places 17]}
} {plan: places holds 17 rows, not 18}

test placement-6.3 {a row with 17 places fails} {
    failure {eldtrim::placement::parse [token_edit $committed places 5 17 D ""]}
} "plan:[line_number $committed places 5]: the row holds 17 places, not 18"

test placement-6.4 {an unknown owner fails} {
    failure {eldtrim::placement::parse [token_edit $committed places 1 1 T0 Q7]}
} "plan:[line_number $committed places 1]: 'Q7' at 0 15 is not a cell of the array"

test placement-6.5 {a ring place that is not a dummy fails} {
    list [failure {eldtrim::placement::parse [token_edit $committed places 0 4 D T0]}] \
        [failure {eldtrim::placement::parse [token_edit $committed places 9 17 D T1]}]
} [list "plan:[line_number $committed places 0]: the ring place 3 16 holds 'T0', not a dummy D" \
    "plan:[line_number $committed places 9]: the ring place 16 7 holds 'T1', not a dummy D"]

test placement-6.6 {a cell with the wrong count of places fails} {
    list [failure {eldtrim::placement::parse [token_edit $committed places 1 1 T0 T2]}] \
        [failure {eldtrim::placement::parse [token_edit $committed places 8 8 B0 F]}]
} {{plan: T0 holds 15 places, not 16} {plan: B0 holds 0 places, not 1}}

test placement-6.7 {a missing section fails} {
    set lines [split $committed "\n"]
    set first [expr {[section_start $lines switches] - 1}]
    set last [lsearch -exact -start $first $lines end]
    list [failure {eldtrim::placement::parse [join [lreplace $lines $first $last] "\n"]}] \
        [failure {eldtrim::placement::parse ""}]
} {{plan: the section switches is missing} {plan: the section places is missing}}

test placement-6.8 {a section without its end fails} {
    set lines [split $committed "\n"]
    set last [lindex [lsearch -all -exact $lines end] end]
    failure {eldtrim::placement::parse [join [lreplace $lines $last $last] "\n"]}
} {plan: the section switches has no end}

test placement-6.9 {a section twice or an unknown section fails} {
    list [failure {eldtrim::placement::parse "tracks\nend\n$committed"}] [failure {eldtrim::placement::parse "wires\nend\n$committed"}]
} [list "plan:[expr {[line_number $committed tracks 0] + 1}]: the section tracks comes twice" \
    "plan:1: 'wires' is not a section name (places, tracks or switches)"]

test placement-6.10 {a track of a cell that owns no place in its column fails} {
    failure {eldtrim::placement::parse [variant {} {{0 1 vss T2}}]}
} "plan:[line_number $committed tracks 0]: column 0 has a track of T2, which owns no place there"

test placement-6.11 {a cell without a track in a column where it owns places fails} {
    list [failure {eldtrim::placement::parse [variant {} {{0 3 T1 vss}}]}] \
        [failure {eldtrim::placement::parse [variant {{T0 0 8 T2 1 8}}]}]
} [list "plan:[line_number $committed tracks 0]: T1 owns places in column 0 but has no track there" \
    "plan:[line_number $committed tracks 0]: T2 owns places in column 0 but has no track there"]

test placement-6.12 {two tracks of one cell or a short column of tracks fails} {
    list [failure {eldtrim::placement::parse [variant {} {{0 1 vss T0}}]}] \
        [failure {eldtrim::placement::parse [token_edit $committed tracks 0 1 vss ""]}] \
        [failure {eldtrim::placement::parse [line_drop $committed tracks 15]}]
} [list "plan:[line_number $committed tracks 0]: column 0 has two tracks of T0" \
    "plan:[line_number $committed tracks 0]: column 0 has 3 track slots, not 4" "plan: tracks holds 15 columns, not 16"]

test placement-6.13 {a switch line with a bad side, place or cell fails} {
    list [failure {eldtrim::placement::parse [token_edit $committed switches 0 1 bottom left]}] \
        [failure {eldtrim::placement::parse [token_edit $committed switches 0 2 -2 two]}] \
        [failure {eldtrim::placement::parse [token_edit $committed switches 0 0 T0 F]}] \
        [failure {eldtrim::placement::parse [token_edit $committed switches 0 2 -2 ""]}]
} [list "plan:[line_number $committed switches 0]: the side of T0 is 'left', not bottom or top" \
    "plan:[line_number $committed switches 0]: the place of T0 is 'two', not a whole number" \
    "plan:[line_number $committed switches 0]: 'F' is not a cell with a switch" \
    "plan:[line_number $committed switches 0]: 'T0  bottom' is not 'cell side place'"]

test placement-6.14 {two switches on one place fails} {
    failure {eldtrim::placement::parse [token_edit $committed switches 1 2 -1 -2]}
} "plan:[line_number $committed switches 1]: T1 and T0 share place -2 on the bottom side"

test placement-6.15 {a cell with two switches or none fails} {
    list [failure {eldtrim::placement::parse [token_edit $committed switches 18 0 B0 T0]}] \
        [failure {eldtrim::placement::parse [line_drop $committed switches 18]}]
} [list "plan:[line_number $committed switches 18]: T0 has two switches" "plan: B0 has no switch"]

test placement-6.16 {the command line exits 1 on a missing plan} {
    run_command --plan [file join $cases placement_absent.plan]
} [list 1 "eldtrim placement: the plan [file join $cases placement_absent.plan] cannot be read"]

test placement-6.17 {the command line exits 1 on an unknown option or an option without a value} {
    list [run_command --bogus 1] [run_command --plan]
} {{1 {eldtrim placement: unknown option '--bogus'}} {1 {eldtrim placement: option '--plan' has no value}}}

cleanupTests
