# Netlist load check

package require eldtrim::handcalc
package require eldtrim::kit

namespace eval ::eldtrim::netlist {
    namespace export subcircuits main
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {spec signoff/scpa.limits.toml run build/netlists}
}

# Subcircuits that a netlist text defines, as name and port list pairs
# Continuation lines are joined and parameters after the ports are left out.
proc ::eldtrim::netlist::subcircuits {text} {
    set joined [regsub -all {\n\+} $text " "]
    set found [dict create]
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set ports [lmap field [regexp -all -inline {\S+} $rest] {
            if {[string first = $field] >= 0} break
            set field
        }]
        if {[dict exists $found $name]} {
            error "the netlist defines $name twice"
        }
        dict set found $name $ports
    }
    return $found
}

# Load every netlist named on the command line in ngspice at tt
# Each subcircuit of a file is placed once, every port on a node of its own
# with 1 Gohm to ground, and one operating point is run, so that a missing
# subcircuit, parameter or model fails the build.
proc ::eldtrim::netlist::main {arguments} {
    variable root
    variable defaults
    set options $defaults
    set paths {}
    foreach argument $arguments {
        if {[regexp {^--([a-z]+)=(.*)$} $argument -> key value] && [dict exists $defaults $key]} {
            dict set options $key $value
        } elseif {[string match --* $argument]} {
            error "unknown option '$argument'"
        } else {
            lappend paths $argument
        }
    }
    if {[llength $paths] == 0} {
        error "no netlist to load"
    }
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    set header [::eldtrim::kit::header [dict get $corners tt]]
    set jobs {}
    foreach path $paths {
        set text [::eldtrim::handcalc::slurp $path]
        set cells [subcircuits $text]
        if {[dict size $cells] == 0} {
            error "$path defines no subcircuit"
        }
        set lines [list "Load check of [file tail $path]" ".include header.spice" ".include [file normalize $path]"]
        set count 0
        dict for {name ports} $cells {
            incr count
            set nodes [lmap port $ports {format "n%d_%s" $count [regsub -all {[^A-Za-z0-9_]} $port _]}]
            lappend lines "x$count [join $nodes] $name"
            foreach node $nodes {
                lappend lines "r$node $node 0 1g"
            }
        }
        lappend lines ".control" "set num_threads=1" "op" "echo \"loaded = $count\"" ".endc" ".end"
        set name [file rootname [file tail $path]]
        lappend jobs [list [file join [dict get $options run] $name] load.sp \
            [list header.spice $header load.sp "[join $lines \n]\n"]]
    }
    puts "netlists: loading [llength $jobs] netlists at tt"
    foreach job $jobs log [::eldtrim::kit::run_all $jobs 2] {
        set count [::eldtrim::handcalc::printed $log loaded]
        puts [format "netlists: %-24s %d subcircuits" [file tail [lindex $job 0]] [expr {int($count)}]]
    }
    return ""
}

package provide eldtrim::netlist 0.1
