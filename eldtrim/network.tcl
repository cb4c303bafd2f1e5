# Stated output network

package require eldtrim::handcalc

namespace eval ::eldtrim::network {
    namespace export read
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable file benches/eldtrim/network.spice
    variable ports {top_p top_n load_p load_n}
}

# Read the stated network: its Q and load, after checking what it holds
# The subcircuit must hold exactly two series inductors, the transformer's
# three controlled sources, and resistors. A capacitor, a
# third inductor or a coupling would filter the harmonics a second time.
proc ::eldtrim::network::read {{path {}}} {
    variable root
    variable ports
    variable file
    if {$path eq ""} {
        set path [file join $root $file]
    }
    if {![file readable $path]} {
        error "the network file $path cannot be read"
    }
    set parameters [dict create]
    set elements {}
    set inside 0
    set seen 0
    set count 0
    foreach line [split [::eldtrim::handcalc::slurp $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set lower [string tolower $line]
        if {[regexp {^\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(\S+)$} $lower -> name value]} {
            if {$inside} {
                error "$path:$count: a .param inside the subcircuit"
            }
            dict set parameters $name $value
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $lower -> name rest]} {
            if {$name ne "scpa_network" || $seen} {
                error "$path:$count: expected one subcircuit scpa_network, found $name"
            }
            if {[regexp -all -inline {\S+} $rest] ne $ports} {
                error "$path:$count: scpa_network must have the ports $ports, not $rest"
            }
            set inside 1
            set seen 1
            continue
        }
        if {$lower eq ".ends"} {
            if {!$inside} {
                error "$path:$count: .ends outside a subcircuit"
            }
            set inside 0
            continue
        }
        if {!$inside || [string index $lower 0] eq "+"} {
            error "$path:$count: not a line of the stated network: $line"
        }
        lappend elements [regexp -all -inline {\S+} $lower]
    }
    if {!$seen || $inside} {
        error "$path holds no whole subcircuit scpa_network"
    }

    # Q and load
    foreach name {network_q network_load} {
        if {![dict exists $parameters $name]} {
            error "$path gives no $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || [string match *n* $value] || $value <= 0} {
            error "$path: $name must be a number above zero, not '$value'"
        }
    }

    # Elements by kind
    set kinds [dict create]
    foreach element $elements {
        set kind [string index [lindex $element 0] 0]
        if {$kind ni {l e g r}} {
            error "$path: [lindex $element 0] is not an element of the stated network"
        }
        dict lappend kinds $kind $element
    }
    foreach {kind wanted} {l 2 e 2 g 1} {
        set found [expr {[dict exists $kinds $kind] ? [llength [dict get $kinds $kind]] : 0}]
        if {$found != $wanted} {
            error "$path: the stated network holds $found elements of kind $kind, not $wanted"
        }
    }
    set inductors [dict get $kinds l]
    if {[lsort [lmap element $inductors {lindex $element 1}]] ne {top_n top_p}} {
        error "$path: the inductors must hang from top_p and top_n"
    }
    foreach element $inductors {
        if {[lindex $element 3] ne "{l_series}"} {
            error "$path: [lindex $element 0] is not the sizing table's l_series"
        }
    }
    return [dict create q [expr {double([dict get $parameters network_q])}] \
        load [expr {double([dict get $parameters network_load])}] path $path]
}

package provide eldtrim::network 0.1
