# Hand calculation checks

namespace eval ::eldtrim::handcalc {
    namespace export cmim_coefficients cmim printed values compare judge levels format_row
}

# Accept one finite real number
proc ::eldtrim::handcalc::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not finite: '$value'"
    }
    return [expr {double($value)}]
}

# Accept a number above zero
proc ::eldtrim::handcalc::positive {value what} {
    set number [number $value $what]
    if {$number <= 0} {
        error "$what must be above zero: $value"
    }
    return $number
}

# Read a whole file
proc ::eldtrim::handcalc::slurp {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Find the MIM coefficients of one cap corner in the kit
# The model scales w and l by sf = 1e-6 and sets scale=1, so the lengths reach
# the C model in um: CJ is then in F/um2 and CJSW in F/um.
proc ::eldtrim::handcalc::cmim_coefficients {corner_lib model_lib section} {
    set text [slurp $corner_lib]
    set body {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".lib" && [lindex $words 1] eq [string tolower $section]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            set inside 2
            break
        } elseif {$inside} {
            append body $line "\n"
        }
    }
    if {$inside != 2} {
        error "$corner_lib has no whole section $section"
    }
    if {![regexp -nocase {\.param\s+cap_carea\s*=\s*([^\s*]+(?:\*[^\s*]+)*)} $body -> area_text]} {
        error "$corner_lib: section $section sets no cap_carea"
    }
    set area 1.0
    foreach factor [split $area_text *] {
        set area [expr {$area * [number $factor "cap_carea factor in $section"]}]
    }

    set text [slurp $model_lib]
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $text -> model]} {
        error "$model_lib has no cmim_core model"
    }
    if {![regexp -nocase {\mCJ\s*=\s*cap_carea\M} $model]} {
        error "$model_lib: cmim_core takes CJ from something other than cap_carea"
    }
    if {![regexp -nocase {\mCJSW\s*=\s*(\S+)} $model -> perimeter]} {
        error "$model_lib: cmim_core has no CJSW"
    }
    if {![regexp -nocase {cmim_core\s+l=l/sf\s+w=w/sf\s+scale=1} $text]} {
        error "$model_lib: cap_cmim no longer passes w and l in um with scale=1"
    }
    return [dict create area [positive $area cap_carea] perimeter [positive $perimeter CJSW]]
}

# Sum the capacitance of square MIM units, in F
proc ::eldtrim::handcalc::cmim {side_um coefficients count} {
    set side [positive $side_um "unit side"]
    set area [positive [dict get $coefficients area] "area coefficient"]
    set perimeter [positive [dict get $coefficients perimeter] "perimeter coefficient"]
    return [expr {$count * ($area * $side * $side + $perimeter * 4.0 * $side)}]
}

# Pick one 'name = number' line out of ngspice output
proc ::eldtrim::handcalc::printed {text name} {
    set found [regexp -all -inline -line "^\\s*[string tolower $name]\\s*=\\s*(\\S+)\\s*\$" [string tolower $text]]
    if {[llength $found] == 0} {
        error "no line '$name = number' was printed"
    }
    if {[llength $found] > 2} {
        error "$name was printed [expr {[llength $found] / 2}] times"
    }
    return [number [lindex $found 1] $name]
}

# Read one corner of a signoff values.csv into a dict of row to value
proc ::eldtrim::handcalc::values {path corner {netlist layout}} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the signoff values header"
    }
    set table [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "$path:$count: not five fields: $line"
        }
        lassign $fields row where value unit source
        if {$where ne $corner} {
            continue
        }
        if {$source ne $netlist} {
            error "$path:$count: $row was simulated on the $source, not the $netlist"
        }
        if {[dict exists $table $row]} {
            error "$path:$count: $row appears twice at $corner"
        }
        dict set table $row [number $value "$row at $corner"]
    }
    return $table
}

# Compare one simulated figure with its hand value
proc ::eldtrim::handcalc::compare {name derived simulated tolerance} {
    set derived [positive $derived "$name by hand"]
    set simulated [number $simulated "$name simulated"]
    set tolerance [positive $tolerance "tolerance of $name"]
    set error [expr {($simulated - $derived) / $derived}]
    return [dict create name $name derived $derived simulated $simulated \
        error $error pass [expr {abs($error) <= $tolerance}]]
}

# Compare every hand figure with the simulated one of its name
proc ::eldtrim::handcalc::judge {derived simulated tolerance} {
    if {[dict size $derived] == 0} {
        error "no hand figure to compare"
    }
    set rows {}
    dict for {name value} $derived {
        if {![dict exists $simulated $name]} {
            error "the simulation gave no $name"
        }
        lappend rows [compare $name $value [dict get $simulated $name] $tolerance]
    }
    return $rows
}

# Check that the static levels sit at their own rails
proc ::eldtrim::handcalc::levels {up down supply fraction} {
    set supply [positive $supply supply]
    set fraction [positive $fraction "level tolerance"]
    set rows {}
    foreach {name level rail} [list bp_up_v $up $supply bp_down_v $down 0.0] {
        set level [number $level $name]
        set error [expr {($level - $rail) / $supply}]
        lappend rows [dict create name $name derived $rail simulated $level \
            error $error pass [expr {abs($error) <= $fraction}]]
    }
    return $rows
}

# Format one compared figure as a line
proc ::eldtrim::handcalc::format_row {row} {
    return [format "%-12s derived %-10.5g simulated %-10.5g error %+7.2f %%  %s" \
        [dict get $row name] [dict get $row derived] [dict get $row simulated] \
        [expr {100.0 * [dict get $row error]}] [expr {[dict get $row pass] ? "pass" : "FAIL"}]]
}

package provide eldtrim::handcalc 0.1
