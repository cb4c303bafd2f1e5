# Sizing table reader tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root eldtrim]
package require eldtrim::sizes

# Return 1 when two numbers agree to a part in 1e9
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# Read a case table, or the error it raises
proc read_case {name} {
    global root
    if {[catch {eldtrim::sizes::read [file join $root tests cases $name]} result]} {
        return [list error $result]
    }
    return $result
}

set table [eldtrim::sizes::read [file join $root spice scpa_sizes.spice]]
puts "sizes: [dict size $table] sizes in spice/scpa_sizes.spice"
set fixed [read_case sizes_reader.spice]

test sizes-1.1 {a size in SI} {
    near [eldtrim::sizes::value $fixed k16_sw_wp] 64e-6
} 1

test sizes-1.2 {a size in um} {
    near [eldtrim::sizes::value $fixed k16_sw_wp 1e-6] 64.0
} 1

test sizes-1.3 {a count without suffix} {
    eldtrim::sizes::value $fixed k16_sw_nfp
} 8.0

test sizes-1.4 {every suffix scales} {
    set units [read_case sizes_units.spice]
    set found {}
    foreach {name expected} {side 1.7e-6 length 130e-9 cap 4.6e-15 load 2e-12 gain 2.5
            rate 0.9e9 ratio 3e6 step 2e-6 shift 5e-3 bias 1e3} {
        lappend found $name [near [eldtrim::sizes::value $units $name] $expected]
    }
    set found
} {side 1 length 1 cap 1 load 1 gain 1 rate 1 ratio 1 step 1 shift 1 bias 1}

test sizes-2.1 {a missing file fails} {
    lindex [read_case sizes_absent.spice] 0
} error

test sizes-2.2 {a garbled line fails with its line number} {
    set result [read_case sizes_garbled.spice]
    list [lindex $result 0] [string match "*sizes_garbled.spice:3: not a '.param name = value' line*" [lindex $result 1]]
} {error 1}

test sizes-2.3 {a name set twice fails} {
    set result [read_case sizes_twice.spice]
    list [lindex $result 0] [string match "*sw_wn is set twice*" [lindex $result 1]]
} {error 1}

test sizes-2.4 {a value that is no number fails} {
    set result [read_case sizes_text.spice]
    list [lindex $result 0] [string match "*sw_wp: not a number*" [lindex $result 1]]
} {error 1}

test sizes-2.5 {an empty table fails} {
    set result [read_case sizes_empty.spice]
    list [lindex $result 0] [string match "*holds no .param line*" [lindex $result 1]]
} {error 1}

test sizes-2.6 {an unknown name fails} {
    list [catch {eldtrim::sizes::value $table k32_sw_wn} message] $message
} {1 {the sizing table has no k32_sw_wn}}

# Collect the sizes that the netlists and layout generators name
proc used_sizes {} {
    global root
    set used {}
    foreach path [glob -nocomplain [file join $root spice *.spice] [file join $root layout *.tcl]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel

        if {[file extension $path] eq ".tcl"} {
            foreach {all name} [regexp -all -inline {sizes::value\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)\M} $text] {
                lappend used [string tolower $name]
            }
            continue
        }

        # Leave out a subcircuit's own parameters
        set text [string map [list "\n+" " "] $text]
        set own {}
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\s*\.subckt\s} $line]} {
                foreach {all name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $line] {
                    lappend own [string tolower $name]
                }
            }
        }
        foreach {all name} [regexp -all -inline {\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}} $text] {
            set name [string tolower $name]
            if {$name ni $own} {
                lappend used $name
            }
        }
    }
    return [lsort -unique $used]
}

test sizes-3.1 {every size the cells use is in the table} {
    set used [used_sizes]
    puts "sizes: the cells use [llength $used] sizes from the table"
    set missing {}
    foreach name $used {
        if {![dict exists $table $name]} {
            lappend missing $name
        }
    }
    list [expr {[llength $used] > 0}] $missing
} {1 {}}

cleanupTests
