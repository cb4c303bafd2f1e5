# Warm start of later runs on the schematic block

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::sizes
package require eldtrim::dft
package require eldtrim::lo
package require eldtrim::transient
package require eldtrim::network
package require eldtrim::rf

namespace eval ::eldtrim::warm {
    namespace export read_state solution driven_nodes start_values block_inductors ic_text check_start \
        saving_job warm_job cycle_figures change carry_change judge fewest plan main
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable freq 0.9e9
    variable state_file state.ic

    # Inductors of the stated network: the top plate they hang from, their far
    # end inside the network, their current's column in the data file, and the
    # sign of the transformer's current in them at the operating point
    variable inductors {
        lp {near out_p far xnet.tap_p column i_lp sign 1}
        ln {near out_n far xnet.tap_n column i_ln sign -1}
    }

    # Bounds on the change against 5 cycles from rest, as in the transient study
    variable bounds {h1_pct 0.05 h3_dbc -70.0 lsb 0.02}
    variable floor 3

    # Largest difference of a node at the operating point from its .ic value, V
    variable held_v 1e-4
}

# Read the state that ngspice's wrnodev wrote at a given time, as a dict of node to voltage
# wrnodev prints six significant digits, so the recorded time must match
# the wanted one within a few parts in a million.
proc ::eldtrim::warm::read_state {path time} {
    if {![file readable $path]} {
        error "the state file $path cannot be read"
    }
    set state [dict create]
    set recorded {}
    set count 0
    foreach line [split [::eldtrim::handcalc::slurp $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\*\s*Recorded at simulation time:\s*(\S+)$} $line -> value]} {
            set recorded [::eldtrim::handcalc::number $value "$path:$count: the recorded time"]
            continue
        }
        if {[string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value]} {
            error "$path:$count: not a '.ic v(node) = value' line: $line"
        }
        set node [string tolower $node]
        if {[dict exists $state $node]} {
            error "$path:$count: node $node is given twice"
        }
        dict set state $node [::eldtrim::handcalc::number $value "$path:$count: v($node)"]
    }
    if {$recorded eq ""} {
        error "$path does not say at what time it was recorded"
    }
    if {abs($recorded - $time) > 1e-5 * abs($time)} {
        error [format "%s was recorded at %.6g s, not at %.6g s" $path $recorded $time]
    }
    if {[dict size $state] == 0} {
        error "$path holds no node"
    }
    return $state
}

# Node voltages of a run's initial transient solution, as printed in its log
# Branch currents and device-internal nodes (names with #) are left out.
proc ::eldtrim::warm::solution {log} {
    set lines [split $log \n]
    set start [lsearch -regexp $lines {^\s*Initial Transient Solution\s*$}]
    if {$start < 0} {
        error "the log prints no initial transient solution"
    }
    set header [lsearch -start $start -regexp $lines {^\s*Node\s+Voltage\s*$}]
    if {$header < 0 || ![regexp {^\s*-+\s+-+\s*$} [lindex $lines $header+1]]} {
        error "the initial transient solution has no table header"
    }
    set values [dict create]
    foreach line [lrange $lines [expr {$header + 2}] end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            break
        }
        if {[llength $fields] != 2} {
            error "not a line of the initial transient solution: $line"
        }
        lassign $fields node value
        if {[string first # $node] >= 0} {
            continue
        }
        dict set values [string tolower $node] [::eldtrim::handcalc::number $value "v($node) in the initial solution"]
    }
    if {[dict size $values] == 0} {
        error "the initial transient solution lists no node"
    }
    return $values
}

# Lines of a netlist with continuations joined, comments dropped, in lower case
proc ::eldtrim::warm::netlist_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "a continuation line opens the netlist: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Nodes that the bench's voltage sources and controlled voltage sources hold
# Texts are netlists: the top level and the subcircuits it calls, which are
# walked through their instances. Subcircuits defined elsewhere, such as the
# block's, hold no such source and are not entered.
proc ::eldtrim::warm::driven_nodes {texts} {
    set cells [dict create]
    set top {}
    foreach text $texts {
        set inside {}
        foreach line [netlist_lines $text] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 0] eq ".subckt"} {
                if {$inside ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $inside"
                }
                set inside [lindex $words 1]
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                dict set cells $inside [dict create ports $ports lines {}]
                continue
            }
            if {[lindex $words 0] eq ".ends"} {
                if {$inside eq ""} {
                    error ".ends outside a subcircuit"
                }
                set inside {}
                continue
            }
            if {$inside ne ""} {
                dict with cells $inside {
                    lappend lines $line
                }
            } else {
                lappend top $line
            }
        }
        if {$inside ne ""} {
            error "subcircuit $inside is not closed"
        }
    }
    set found [walk $cells $top {} {} 0]
    if {[llength $found] == 0} {
        error "the bench holds no voltage source"
    }
    return [lsort -unique $found]
}

# Walk one level of a netlist for driven nodes, under a prefix and a port map
proc ::eldtrim::warm::walk {cells lines prefix ports depth} {
    if {$depth > 20} {
        error "subcircuits nest deeper than 20 levels"
    }
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string index [lindex $words 0] 0] {
            v - e {
                foreach node [lrange $words 1 2] {
                    set name [node_name $node $prefix $ports]
                    if {$name ne ""} {
                        lappend found $name
                    }
                }
            }
            x {
                set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
                set cell [lindex $nodes end]
                if {![dict exists $cells $cell]} {
                    continue
                }
                set formal [dict get $cells $cell ports]
                set actual [lrange $nodes 0 end-1]
                if {[llength $formal] != [llength $actual]} {
                    error "[lindex $words 0] gives [llength $actual] nodes to $cell of [llength $formal] ports"
                }
                set map [dict create]
                foreach port $formal node $actual {
                    dict set map $port [node_name $node $prefix $ports]
                }
                lappend found {*}[walk $cells [dict get $cells $cell lines] "$prefix[lindex $words 0]." $map [expr {$depth + 1}]]
            }
        }
    }
    return [lsearch -all -inline -not -exact $found {}]
}

# Full name of a node seen inside a subcircuit; ground is empty
proc ::eldtrim::warm::node_name {node prefix ports} {
    if {$node in {0 gnd}} {
        return {}
    }
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    return "$prefix$node"
}

# Nodes of the state to set by .ic: all but ground, the driven ones and the inductors' far ends
# An inductor is a short at the operating point, so an .ic on both its
# ends would drive a huge current through it.
proc ::eldtrim::warm::start_values {state driven inductors} {
    set left [concat $driven [lmap {name inductor} $inductors {dict get $inductor far}]]
    set values [dict create]
    dict for {node value} $state {
        if {$node ni $left && $node ni {0 gnd}} {
            dict set values $node $value
        }
    }
    foreach {name inductor} $inductors {
        if {![dict exists $values [dict get $inductor near]]} {
            error "the state holds no voltage of [dict get $inductor near], where $name hangs"
        }
    }
    return $values
}

# Inductors of the stated network with their currents and the transformer's share at the operating point
# The .ic holds the top plates apart at the operating point, so the
# transformer already draws (v_p - v_n) / 2 R_opt through each inductor there.
proc ::eldtrim::warm::block_inductors {state currents ropt} {
    variable inductors
    set ropt [::eldtrim::handcalc::positive $ropt "R_opt"]
    foreach node {out_p out_n} {
        if {![dict exists $state $node]} {
            error "the state holds no voltage of $node"
        }
    }
    set share [expr {([dict get $state out_p] - [dict get $state out_n]) / (2.0 * $ropt)}]
    set result [dict create]
    dict for {name inductor} $inductors {
        if {![dict exists $currents $name]} {
            error "no current of inductor $name"
        }
        dict set inductor current [::eldtrim::handcalc::number [dict get $currents $name] "the current of $name"]
        dict set inductor share [expr {[dict get $inductor sign] * $share}]
        dict set result $name $inductor
    }
    return $result
}

# Start lines of a later run: an .ic for every value, and a source across each inductor
# Each source carries the inductor's current less the transformer's share
# and lets go after 1 ps, so that the inductor starts at its own current.
proc ::eldtrim::warm::ic_text {values inductors} {
    set lines [list "* Warm start: every node from an earlier run at a whole LO period"]
    dict for {node value} $values {
        lappend lines [format ".ic v(%s)=%.10g" $node $value]
    }
    foreach {name inductor} $inductors {
        lappend lines [format "istart_%s %s %s pwl(0 %.10g 1p 0)" $name [dict get $inductor far] [dict get $inductor near] \
            [expr {[dict get $inductor current] - [dict get $inductor share]}]]
    }
    return "[join $lines \n]\n"
}

# Check that the operating point of a later run held every node at its .ic value
# Returns the largest difference and its node.
proc ::eldtrim::warm::check_start {log values {tolerance {}}} {
    variable held_v
    if {$tolerance eq ""} {
        set tolerance $held_v
    }
    set solved [solution $log]
    set worst 0.0
    set where {}
    dict for {node value} $values {
        if {![dict exists $solved $node]} {
            error "the initial solution has no node $node"
        }
        set difference [expr {abs([dict get $solved $node] - $value)}]
        if {$difference >= $worst} {
            set worst $difference
            set where $node
        }
    }
    if {$worst > $tolerance} {
        error [format "the operating point left %s at %.6g V from its .ic value" $where $worst]
    }
    return [list $worst $where]
}

# Make a run save every node voltage when it reaches the given time, then go on
proc ::eldtrim::warm::saving_job {job time} {
    variable state_file
    lassign $job folder deck files
    set lines [split [dict get $files $deck] \n]
    set index [lsearch -all -regexp $lines {^tran\s}]
    if {[llength $index] != 1} {
        error "the deck $deck holds [llength $index] tran lines, not one"
    }
    set lines [linsert $lines [expr {$index + 1}] "wrnodev $state_file" resume]
    set lines [linsert $lines $index [format "stop when time = %.10g" $time]]
    dict set files $deck [join $lines \n]
    return [list $folder $deck $files]
}

# Start a run from the given start lines
proc ::eldtrim::warm::warm_job {job text} {
    lassign $job folder deck files
    if {![dict exists $files code.spice]} {
        error "the run in $folder has no code.spice to start from"
    }
    dict append files code.spice $text
    return [list $folder $deck $files]
}

# Harmonics and settling of every cycle count of a run from 2 to its last
# Each count n gives H1 and H3 of cycle n, the change of H1 and H3 from
# cycle n - 1 against H1 (or the reference amplitude, if larger), and the
# settling check's verdict on the two.
proc ::eldtrim::warm::cycle_figures {times load period cycles {reference 0.0}} {
    set result [dict create]
    for {set count 2} {$count <= $cycles} {incr count} {
        set last [::eldtrim::dft::harmonics $times $load [expr {($count - 1) * $period}] $period]
        set before [::eldtrim::dft::harmonics $times $load [expr {($count - 2) * $period}] $period]
        set base [expr {max([::eldtrim::dft::magnitude [dict get $last h1]], $reference)}]
        if {$base <= 0} {
            error "cycle $count has no fundamental"
        }
        set figures [dict create h1 [dict get $last h1] h3 [dict get $last h3] \
            settle_h1 [expr {[difference [dict get $last h1] [dict get $before h1]] / $base}] \
            settle_h3_db [decibels [expr {[difference [dict get $last h3] [dict get $before h3]] / $base}]]]
        dict set figures settled [expr {![catch {::eldtrim::dft::settled $times $load $period $count $reference}]}]
        dict set result $count $figures
    }
    return $result
}

# Size of the difference of two phasors
proc ::eldtrim::warm::difference {first second} {
    lassign $first re0 im0
    lassign $second re1 im1
    return [expr {hypot($re0 - $re1, $im0 - $im1)}]
}

# Ratio in dB, with -400 dB for zero
proc ::eldtrim::warm::decibels {ratio} {
    return [expr {$ratio > 0 ? 20.0 * log10($ratio) : -400.0}]
}

# Change of a run's H1 and H3 against the reference run's, both against the reference's H1
proc ::eldtrim::warm::change {run reference} {
    set base [::eldtrim::dft::magnitude [dict get $reference h1]]
    if {$base <= 0} {
        error "the reference run has no fundamental"
    }
    return [dict create h1_change_pct [expr {100.0 * [difference [dict get $run h1] [dict get $reference h1]] / $base}] \
        h3_change_dbc [decibels [expr {[difference [dict get $run h3] [dict get $reference h3]] / $base}]]]
}

# Change of the carry's INL at codes 127 and 128 and DNL, from amplitudes of codes 0, 127, 128 and 255
# The worst is the largest change in size, with its sign.
proc ::eldtrim::warm::carry_change {amplitudes reference} {
    set run [::eldtrim::rf::carry_figures $amplitudes]
    set base [::eldtrim::rf::carry_figures $reference]
    set result [dict create]
    set worst 0.0
    foreach {name key} {inl_127 inl_127_lsb inl_128 inl_128_lsb dnl dnl_step_lsb} {
        set value [expr {[dict get $run $key] - [dict get $base $key]}]
        dict set result ${name}_change $value
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    dict set result lsb_change $worst
    return $result
}

# Whether changes lie within the bounds; a change that is not given is not judged
proc ::eldtrim::warm::judge {changes} {
    variable bounds
    if {![dict exists $changes h1_change_pct] && ![dict exists $changes lsb_change]} {
        error "no change to judge"
    }
    if {[dict exists $changes h1_change_pct] && [dict get $changes h1_change_pct] > [dict get $bounds h1_pct]} {
        return 0
    }
    if {[dict exists $changes h3_change_dbc] && [dict get $changes h3_change_dbc] >= [dict get $bounds h3_dbc]} {
        return 0
    }
    if {[dict exists $changes lsb_change] && abs([dict get $changes lsb_change]) > [dict get $bounds lsb]} {
        return 0
    }
    return 1
}

# Fewest cycles from the floor on whose verdicts all pass to the last, or 0
# Verdicts are a dict of cycle count to 1 or 0.
proc ::eldtrim::warm::fewest {verdicts floor} {
    set counts [lsort -integer [dict keys $verdicts]]
    if {[llength $counts] == 0} {
        error "no cycle count to judge"
    }
    set result 0
    foreach count [lsort -integer -decreasing $counts] {
        if {$count < $floor} {
            break
        }
        if {![dict get $verdicts $count]} {
            break
        }
        set result $count
    }
    return $result
}

# Runs of the study: the later runs as {code phase start_code start_phase}, and the runs from rest
# The rf bench's nominal run starts its neighbour, the aligned run and
# itself again; the carry codes start from full code and from code 127.
proc ::eldtrim::warm::plan {phase neighbour} {
    set later [list [list 255 $phase 255 $phase] [list 255 $neighbour 255 $phase] [list 255 0 255 $phase] \
        [list 127 $phase 255 $phase] [list 128 $phase 255 $phase] \
        [list 255 $phase 127 $phase] [list 128 $phase 127 $phase]]
    set rest {}
    foreach run $later {
        lassign $run code phase_code start_code start_phase
        foreach pair [list [list $code $phase_code] [list $start_code $start_phase]] {
            if {$pair ni $rest} {
                lappend rest $pair
            }
        }
    }
    lappend rest [list 0 $phase]
    return [dict create later $later rest $rest]
}

# Name of a run folder
proc ::eldtrim::warm::run_name {code phase {start {}}} {
    set name "c${code}_p$phase"
    if {[llength $start]} {
        append name "_from_c[lindex $start 0]_p[lindex $start 1]"
    }
    return $name
}

# Parse the study's command line
proc ::eldtrim::warm::options {arguments} {
    set options {dir build/eldtrim/warm-start output doc/warm_start.rst corners {tt slow_hot fast_cold} width 2
        cycles 5 reuse 0 table spice/scpa_sizes.spice netlist spice/scpa.spice network benches/eldtrim/network.spice
        spec signoff/scpa.limits.toml phase 85 neighbour 86 long slow_hot}
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as --width 2; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $options $key]} {
            error "unknown option '$flag', not one of --[join [dict keys $options] {, --}]"
        }
        dict set options $key $value
    }
    foreach {key least most} {width 1 8 cycles 3 10 reuse 0 1 phase 1 511 neighbour 1 511} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least || $value > $most} {
            error "--$key must be a whole number from $least to $most, not '$value'"
        }
    }
    foreach key {table netlist network spec} {
        if {![file readable [dict get $options $key]]} {
            error "--$key [dict get $options $key] cannot be read"
        }
    }
    return $options
}

# Read a run's log for its CPU minutes and the transient's share of its analysis time
proc ::eldtrim::warm::cost {log} {
    set minutes [::eldtrim::rf::core_minutes [list $log]]
    set effort [::eldtrim::lo::effort $log]
    if {[dict get $effort total] <= 0} {
        error "the run's analysis time is zero"
    }
    return [dict create minutes $minutes share [expr {min(1.0, [dict get $effort seconds] / [dict get $effort total])}]]
}

# CPU minutes of a run cut to fewer cycles, the transient pro rata
proc ::eldtrim::warm::projected {cost count cycles} {
    return [expr {[dict get $cost minutes] * (1.0 - [dict get $cost share] * (1.0 - double($count) / $cycles))}]
}

# CPU minutes of a run outside its transient: the operating point and the setup
proc ::eldtrim::warm::operating_point {cost} {
    return [expr {[dict get $cost minutes] * (1.0 - [dict get $cost share])}]
}

# Run the study at every corner and write its table
proc ::eldtrim::warm::main {arguments} {
    variable freq
    variable floor
    variable state_file
    variable inductors
    variable root
    set options [options $arguments]
    set period [expr {1.0 / $freq}]
    set dir [dict get $options dir]
    set width [dict get $options width]
    set reuse [dict get $options reuse]
    set cycles [dict get $options cycles]
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    set table [::eldtrim::sizes::read [dict get $options table]]
    set ropt [::eldtrim::sizes::value $table ropt]
    set turns [::eldtrim::sizes::value $table turns]
    set settings [::eldtrim::transient::settings]
    set rest_cycles [dict get $settings cycles]
    set later_settings [::eldtrim::transient::settings [dict create cycles $cycles]]
    set saved_at [expr {$rest_cycles * $period}]
    set plan [plan [dict get $options phase] [dict get $options neighbour]]
    set driven [driven_nodes [list [::eldtrim::handcalc::slurp [file join $root benches eldtrim block_bench.spice]] \
        [::eldtrim::handcalc::slurp [dict get $options network]]]]
    foreach name [dict get $options corners] {
        if {![dict exists $corners $name]} {
            error "[dict get $options spec] has no corner $name"
        }
    }

    # Bench files of each corner
    set files [dict create]
    foreach name [dict get $options corners] {
        file mkdir [file join $dir $name]
        set header [file join $dir $name header.spice]
        set channel [open $header w]
        puts -nonewline $channel [::eldtrim::kit::header [dict get $corners $name]]
        close $channel
        set bench [::eldtrim::rf::options [list --header $header --netlist [dict get $options netlist] \
            --dir [file join $dir $name] --table [dict get $options table] --network [dict get $options network] \
            --corner $name --spec [dict get $options spec]]]
        dict set files $name [::eldtrim::rf::files $bench $table]
    }

    # Run from rest, each saving its state at the end of its last cycle
    set jobs {}
    set keys {}
    foreach name [dict get $options corners] {
        foreach pair [dict get $plan rest] {
            lassign $pair code phase
            set job [::eldtrim::rf::job [file join $dir $name [run_name $code $phase]] [dict get $files $name] $settings $code $phase]
            lappend jobs [saving_job $job $saved_at]
            lappend keys [list $name $code $phase]
        }
    }
    puts "warm-start: [llength $jobs] runs of $rest_cycles cycles from rest at [join [dict get $options corners] {, }], $width at a time, one thread each"
    set logs [::eldtrim::transient::run_jobs $jobs $width $reuse]
    set rest [dict create]
    set carry_full [dict create]
    foreach key $keys job $jobs log $logs {
        lassign $key name code phase
        if {$code == 0} {
            continue
        }
        set run [::eldtrim::rf::figures [::eldtrim::rf::run_wave [lindex $job 0]] $rest_cycles]
        ::eldtrim::rf::alive $run $code [dict get $run supply_v] $turns
        dict set run cost [cost $log]
        dict set rest $name [list $code $phase] $run
    }
    foreach key $keys job $jobs log $logs {
        lassign $key name code phase
        if {$code != 0} {
            continue
        }
        set full [dict get $rest $name [list 255 $phase]]
        set run [::eldtrim::rf::figures [::eldtrim::rf::run_wave [lindex $job 0]] $rest_cycles \
            [expr {[::eldtrim::dft::magnitude [dict get $full h1]] / 255.0}]]
        dict set run cost [cost $log]
        dict set rest $name [list $code $phase] $run
    }
    foreach key $keys {
        lassign $key name code phase
        set run [dict get $rest $name [list $code $phase]]
        puts [format "warm-start: %-9s rest  code %3d phase code %3d  H1 %.6f V  %.2f core-minutes" $name $code $phase \
            [::eldtrim::dft::magnitude [dict get $run h1]] [dict get $run cost minutes]]
    }

    # Start each later run from its earlier run's state
    set jobs {}
    set keys {}
    set starts [dict create]
    foreach name [dict get $options corners] {
        foreach run [dict get $plan later] {
            lassign $run code phase start_code start_phase
            set earlier [file join $dir $name [run_name $start_code $start_phase]]
            set state [read_state [file join $earlier $state_file] $saved_at]
            set wave [::eldtrim::rf::run_wave $earlier]
            set currents [dict create]
            dict for {inductor about} $inductors {
                dict set currents $inductor [::eldtrim::lo::value_at [dict get $wave time] [dict get $wave [dict get $about column]] $saved_at]
            }
            set values [start_values $state $driven $inductors]
            set text [ic_text $values [block_inductors $state $currents $ropt]]
            set folder [file join $dir $name [run_name $code $phase [list $start_code $start_phase]]]
            lappend jobs [warm_job [::eldtrim::rf::job $folder [dict get $files $name] $later_settings $code $phase] $text]
            lappend keys [list $name $code $phase $start_code $start_phase]
            dict set starts $folder $values
        }
    }
    puts "warm-start: [llength $jobs] later runs of $cycles cycles, each from an earlier run's state at $rest_cycles periods"
    set logs [::eldtrim::transient::run_jobs $jobs $width $reuse]

    # Judge each later run at every cycle count against its run from rest
    set rows {}
    foreach key $keys job $jobs log $logs {
        lassign $key name code phase start_code start_phase
        set folder [lindex $job 0]
        lassign [check_start $log [dict get $starts $folder]] held held_node
        set wave [::eldtrim::rf::run_wave $folder]
        set reference [dict get $rest $name [list $code $phase]]
        set counts [cycle_figures [dict get $wave time] [dict get $wave load] $period $cycles]
        set verdicts [dict create]
        dict for {count figures} $counts {
            set changes [change $figures $reference]
            if {$phase == [dict get $options phase]} {
                set amplitudes [carry_amplitudes $rest $name $phase]
                dict set amplitudes $code [::eldtrim::dft::magnitude [dict get $figures h1]]
                set changes [dict merge $changes [carry_change $amplitudes [carry_amplitudes $rest $name $phase]]]
            }
            dict set counts $count [dict merge $figures $changes]
            dict set counts $count accepted [expr {[dict get $figures settled] && [judge $changes]}]
            dict set verdicts $count [dict get $counts $count accepted]
        }
        set row [dict create corner $name code $code phase $phase start [list $start_code $start_phase] counts $counts \
            fewest [fewest $verdicts $floor] two [dict get $counts 2 accepted] cost [cost $log] cycles $cycles \
            held $held held_node $held_node gmin [regexp -line {^Note: Starting dynamic gmin stepping} $log]]
        lappend rows $row
        set shown [expr {[dict get $row fewest] ? [dict get $row fewest] : $cycles}]
        set at [dict get $counts $shown]
        puts [format "warm-start: %-9s code %3d phase code %3d from %3d/%-3d  held %.1e V  fewest %s  H1 %.4f %%  H3 %.1f dBc%s" \
            $name $code $phase $start_code $start_phase $held \
            [expr {[dict get $row fewest] ? [dict get $row fewest] : "none"}] \
            [dict get $at h1_change_pct] [dict get $at h3_change_dbc] \
            [expr {[dict exists $at lsb_change] ? [format "  INL/DNL %+.4f LSB" [dict get $at lsb_change]] : ""}]]
    }

    # Carry sets: two codes from a later run each, the others from rest
    set sets {}
    foreach name [dict get $options corners] {
        foreach {source codes} {255 {127 128} 127 {128 255}} {
            set phase [dict get $options phase]
            set verdicts [dict create]
            set counts [dict create]
            for {set count 2} {$count <= $cycles} {incr count} {
                set amplitudes [carry_amplitudes $rest $name $phase]
                set settled 1
                foreach code $codes {
                    set row [find_row $rows $name $code $phase [list $source $phase]]
                    dict set amplitudes $code [::eldtrim::dft::magnitude [dict get $row counts $count h1]]
                    set settled [expr {$settled && [dict get $row counts $count settled]}]
                }
                set changes [carry_change $amplitudes [carry_amplitudes $rest $name $phase]]
                dict set changes settled $settled
                dict set changes accepted [expr {$settled && [judge [dict create lsb_change [dict get $changes lsb_change]]]}]
                dict set counts $count $changes
                dict set verdicts $count [dict get $changes accepted]
            }
            lappend sets [dict create corner $name source $source codes $codes counts $counts fewest [fewest $verdicts $floor]]
        }
    }

    # Run the nominal case from rest for twice the cycles at one corner, against the later run of it
    # Cycle n of the later run follows the earlier run's last cycle, so it
    # must match cycle n plus the earlier run's cycles of the longer run.
    set long {}
    set name [dict get $options long]
    if {$name ne ""} {
        if {$name ni [dict get $options corners]} {
            error "--long $name is not among the corners run"
        }
        set phase [dict get $options phase]
        set count [expr {2 * $rest_cycles}]
        set folder [file join $dir $name [run_name 255 $phase]_long]
        set job [::eldtrim::rf::job $folder [dict get $files $name] [::eldtrim::transient::settings [dict create cycles $count]] 255 $phase]
        puts "warm-start: $count cycles from rest at $name, code 255, phase code $phase"
        set log [lindex [::eldtrim::transient::run_jobs [list $job] 1 $reuse] 0]
        set wave [::eldtrim::rf::run_wave $folder]
        set cycles_long [cycle_figures [dict get $wave time] [dict get $wave load] $period $count]
        set row [find_row $rows $name 255 $phase [list 255 $phase]]
        set reference [dict get $rest $name [list 255 $phase]]
        set long [dict create corner $name cycles $count cost [cost $log] \
            residual [dict get [change [dict get $cycles_long $count] $reference] h1_change_pct] \
            residual_h3 [dict get [change [dict get $cycles_long $count] $reference] h3_change_dbc] tracking {} \
            nominal [dict get $row counts $floor h1_change_pct]]
        for {set later 2} {$later <= $cycles && $later + $rest_cycles <= $count} {incr later} {
            set changes [change [dict get $row counts $later] [dict get $cycles_long [expr {$later + $rest_cycles}]]]
            dict lappend long tracking [list $later [dict get $changes h1_change_pct] [dict get $changes h3_change_dbc]]
            puts [format "warm-start: %-9s later cycle %d against cycle %d from rest: H1 %.4f %%, H3 %.1f dBc" $name $later \
                [expr {$later + $rest_cycles}] [dict get $changes h1_change_pct] [dict get $changes h3_change_dbc]]
        }
        puts [format "warm-start: %-9s cycle %d from rest against cycle %d: H1 %.4f %%, H3 %.1f dBc" $name $count $rest_cycles \
            [dict get $long residual] [dict get $long residual_h3]]
    }

    if {[dict get $options output] ne ""} {
        write_doc [dict get $options output] $options $rest $rows $sets $rest_cycles $long
        puts "warm-start: wrote [dict get $options output]"
    }
    return ""
}

# Amplitudes of the carry codes from rest at a corner
proc ::eldtrim::warm::carry_amplitudes {rest name phase} {
    set amplitudes [dict create]
    foreach code $::eldtrim::rf::carry_codes {
        if {![dict exists $rest $name [list $code $phase]]} {
            error "no run from rest of code $code at phase code $phase at $name"
        }
        dict set amplitudes $code [::eldtrim::dft::magnitude [dict get $rest $name [list $code $phase] h1]]
    }
    return $amplitudes
}

# The later run of a corner, code, phase code and start
proc ::eldtrim::warm::find_row {rows name code phase start} {
    foreach row $rows {
        if {[dict get $row corner] eq $name && [dict get $row code] == $code && [dict get $row phase] == $phase
                && [dict get $row start] eq $start} {
            return $row
        }
    }
    error "no later run of code $code at phase code $phase from $start at $name"
}

# One row of a list table
proc ::eldtrim::warm::table_row {cells} {
    set lines {}
    set first 1
    foreach cell $cells {
        lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
    return $lines
}

# Cells of a later run's changes at a cycle count
proc ::eldtrim::warm::change_cells {figures} {
    set cells [list [format %.4f [dict get $figures h1_change_pct]] [format %.1f [dict get $figures h3_change_dbc]]]
    if {[dict exists $figures lsb_change]} {
        lappend cells [format %+.4f [dict get $figures lsb_change]]
    } else {
        lappend cells n/a
    }
    return $cells
}

# Settling cell: verdict, then the H1 and H3 change of the last two cycles
proc ::eldtrim::warm::settle_cell {figures} {
    return [format "%s (%.3f %%, %.0f dBc)" [expr {[dict get $figures settled] ? "yes" : "no"}] \
        [expr {100.0 * [dict get $figures settle_h1]}] [dict get $figures settle_h3_db]]
}

# Dates of the runs' logs under a folder, first and last
proc ::eldtrim::warm::run_dates {dir} {
    set dates [lsort -unique [lmap path [glob -nocomplain [file join $dir * * run.log]] {
        clock format [file mtime $path] -format %Y-%m-%d
    }]]
    if {[llength $dates] == 0} {
        error "no run log under $dir"
    }
    return [list [lindex $dates 0] [lindex $dates end]]
}

# Write the study's page as reStructuredText
proc ::eldtrim::warm::write_doc {path options rest rows sets rest_cycles long} {
    variable floor
    variable bounds
    variable held_v
    set cycles [dict get $options cycles]
    set phase [dict get $options phase]
    set plan [plan $phase [dict get $options neighbour]]
    lassign [run_dates [dict get $options dir]] first last
    set dates [expr {$first eq $last ? "on $first" : "from $first to $last"}]
    set lines [list ".. Generated by 'tclsh eldtrim/eldtrim.tcl warm-start' (eldtrim/warm.tcl): change the generator, not this file" ""]
    lappend lines "Warm start of later runs" "========================" ""
    lappend lines "A later run of a bench at the same corner can start from an earlier run's state instead of from rest. The earlier run saves every node voltage of the bench with \`\`wrnodev\`\` when it reaches the end of its last cycle, $rest_cycles LO periods in, and then goes on to its end. The later run sets each of those nodes by \`\`.ic\`\` without \`\`uic\`\`, so that the operating point is solved with the nodes held there. Its LO sines already run at their steady phase from t = 0, which is the phase they had at a whole period. Each series inductor of the stated network gets its current from a current source across it that lets go after 1 ps. The source carries the inductor's current less the transformer's share, (v_p - v_n) / 2 R_opt, which the held top plates already drive through the inductor at the operating point."
    lappend lines ""
    lappend lines "The nodes that the bench's own sources hold are left out: the supplies, the data lines, the LO inputs and the transformer's load side. The inductors' far ends inside the network are left out as well, because an inductor is a short at the operating point and an .ic on both its ends would drive a huge current through it. Every later run is checked to have started where it was set: its initial transient solution must hold every node within [format %.1f [expr {1e3 * $held_v}]] mV of the .ic value."
    lappend lines ""
    lappend lines "The first cycle of a later run holds the operating point's sample at t = 0, where the inductors are still shorts and the transformer reads the top plates instead of its taps. That one sample moves every harmonic of cycle 1 alike, so cycle 1 is compared with cycle 2 only in the settling check of two cycles."
    lappend lines ""
    lappend lines "Running the study" "-----------------" ""
    lappend lines "You run the study outside CI with \`\`make warm-start\`\` or \`\`tclsh eldtrim/eldtrim.tcl warm-start\`\`. It runs the schematic block (\`\`[dict get $options netlist]\`\`) with the rf and carry benches' files at [join [dict get $options corners] {, }], [dict get $options width] runs at a time and one thread a run, in \`\`[dict get $options dir]\`\`. Give \`\`--reuse 1\`\` to read back the runs already made. The figures on this page come from the runs made $dates."
    lappend lines ""
    lappend lines "Each corner has [llength [dict get $plan rest]] runs of $rest_cycles cycles from rest, as the benches run them, and [llength [dict get $plan later]] later runs of $cycles cycles. The later runs are the rf bench's nominal run (full code, phase code $phase) started again from itself, the phase codes [dict get $options neighbour] (as the calibration's argmin run or its move) and 0 (the aligned run) from the nominal run, and the carry codes 127 and 128 from full code and 128 and 255 from code 127, all at phase code $phase."
    lappend lines ""
    lappend lines [format "A later run passes at n cycles when the settling check passes on its cycles n - 1 and n (H1 within 0.1 %%, H3 within -50 dBc of H1) and the figures of cycle n differ from those of the run from rest of the same code by no more than the transient study's bounds: H1 within %s %%, the complex H3 within %s dBc of H1, and the carry's INL at codes 127 and 128 and its DNL within %s LSB. The INL change of a run at phase code %d puts that run's amplitude in place of the run from rest among codes 0, 127, 128 and 255. The cycles given are the fewest, from the floor of %d, from which every count up to %d passes. Every count is read from the one later run, not from a run of its own length." \
        [dict get $bounds h1_pct] [dict get $bounds h3_dbc] [dict get $bounds lsb] $phase $floor $cycles]
    lappend lines ""
    lappend lines "The core-minutes of a later run are its CPU time cut to that many cycles, pro rata in the transient's share of ngspice's analysis time, and the operating point's core-minutes are the rest of its CPU time, which holds the netlist's setup as well. The runs shared the machine with other work, and runs of equal solver effort (the same number of transient iterations) took up to a third more CPU time when it was busy."
    lappend lines ""
    lappend lines "Later runs" "----------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[table_row {corner code {phase code} start cycles settled {H1 change (%)} {H3 change (dBc)} {INL/DNL change (LSB)} core-minutes {operating point (core-minutes)}}]
    foreach row $rows {
        set count [expr {[dict get $row fewest] ? [dict get $row fewest] : $cycles}]
        set figures [dict get $row counts $count]
        lassign [dict get $row start] start_code start_phase
        lappend lines {*}[table_row [concat [list [dict get $row corner] [dict get $row code] [dict get $row phase] \
            "code $start_code, phase code $start_phase" [expr {[dict get $row fewest] ? $count : "over $cycles"}] \
            [settle_cell $figures]] [change_cells $figures] \
            [list [format %.2f [projected [dict get $row cost] $count $cycles]] [format %.2f [operating_point [dict get $row cost]]]]]]
    }
    lappend lines ""
    lappend lines "The settled column gives the verdict with the change of H1 and H3 from the cycle before. Where no count up to $cycles passes, the figures are those of cycle $cycles."
    lappend lines ""

    # Runs from rest
    lappend lines "Runs from rest" "--------------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[table_row {corner code {phase code} cycles settled core-minutes {operating point (core-minutes)}}]
    dict for {name runs} $rest {
        dict for {pair run} $runs {
            lassign $pair code phase_code
            lappend lines {*}[table_row [list $name $code $phase_code $rest_cycles \
                [format "yes (%.3f %%, %.0f dBc)" [expr {100.0 * [dict get $run h1_change]}] [dict get $run h3_change_db]] \
                [format %.2f [dict get $run cost minutes]] [format %.2f [operating_point [dict get $run cost]]]]]
        }
    }
    lappend lines ""
    lappend lines "Code 0 settles against a thousandth of an LSB of full code, as in the carry bench."
    lappend lines ""

    # Longer run
    if {[llength $long]} {
        set name [dict get $long corner]
        lappend lines "Check against a longer run" "--------------------------" ""
        lappend lines [format "At %s the nominal case (code 255, phase code %d) was run %d cycles from rest (%.2f core-minutes). Cycle n of the later run started from the %d-cycle run's state follows on cycle %d of that run, so it must match cycle n + %d of the longer run:" \
            $name $phase [dict get $long cycles] [dict get $long cost minutes] $rest_cycles $rest_cycles $rest_cycles]
        lappend lines "" ".. list-table::" "   :header-rows: 1" ""
        lappend lines {*}[table_row {{later cycle} {cycle from rest} {H1 change (%)} {H3 change (dBc)}}]
        foreach item [dict get $long tracking] {
            lassign $item count h1 h3
            lappend lines {*}[table_row [list $count [expr {$count + $rest_cycles}] [format %.4f $h1] [format %.1f $h3]]]
        }
        lappend lines ""
        lappend lines [format "Cycle %d from rest differs from cycle %d by %.4f %% in H1 and %.1f dBc in H3. This is how far the %d-cycle run from rest, the reference of every change above, still lies from the steady state in the nominal case. The later run of the nominal case differs from that reference by %.4f %% in H1 at %d cycles, so nearly all of its change is the reference's own." \
            [dict get $long cycles] $rest_cycles [dict get $long residual] [dict get $long residual_h3] $rest_cycles \
            [dict get $long nominal] $floor]
        lappend lines ""
    }

    # Verdict of each corner at the floor
    lappend lines "Verdict" "-------" ""
    foreach name [dict get $options corners] {
        set failed {}
        set passed {}
        set later_minutes {}
        set point {}
        set stepped 0
        foreach row $rows {
            if {[dict get $row corner] ne $name} {
                continue
            }
            lassign [dict get $row start] start_code start_phase
            set label "code [dict get $row code] at phase code [dict get $row phase] from code $start_code at phase code $start_phase"
            if {[dict get $row fewest] == 0} {
                lappend failed "$label (over $cycles cycles)"
            } elseif {[dict get $row fewest] > $floor} {
                lappend failed "$label ([dict get $row fewest] cycles)"
            } else {
                lappend passed $label
            }
            lappend later_minutes [projected [dict get $row cost] $floor $cycles]
            lappend point [operating_point [dict get $row cost]]
            incr stepped [dict get $row gmin]
        }
        set rest_minutes [lmap {pair run} [dict get $rest $name] {dict get $run cost minutes}]
        if {[llength $failed] == 0} {
            lappend lines "At $name every later run passes at $floor cycles."
        } else {
            lappend lines "At $name these later runs pass at $floor cycles: [join $passed {; }]. These need more: [join $failed {; }]."
        }
        set rest_point [lmap {pair run} [dict get $rest $name] {operating_point [dict get $run cost]}]
        lappend lines [format "A later run cut to %d cycles costs %.2f core-minutes on average, of which its operating point takes %.2f, against %.2f for a run of %d cycles from rest, whose operating point takes %.2f." \
            $floor [mean $later_minutes] [mean $point] [mean $rest_minutes] $rest_cycles [mean $rest_point]]
        if {$stepped} {
            lappend lines "The held operating point of $stepped of the [llength $point] later runs did not converge by Newton's method alone, and ngspice fell back to gmin stepping."
        } else {
            lappend lines "Every later run's held operating point converged by Newton's method alone."
        }
        lappend lines ""
    }

    # Carry sets
    lappend lines "Carry from later runs" "---------------------" ""
    lappend lines "The carry's INL and DNL are taken again with two codes from later runs at the same cycle count and the other two from rest, against all four from rest. Both later runs must be settled."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[table_row {corner {later codes} start cycles {INL 127 change (LSB)} {INL 128 change (LSB)} {DNL change (LSB)} passes}]
    foreach set $sets {
        set count [expr {[dict get $set fewest] ? [dict get $set fewest] : $cycles}]
        set figures [dict get $set counts $count]
        lappend lines {*}[table_row [list [dict get $set corner] [join [dict get $set codes] " and "] "code [dict get $set source]" \
            [expr {[dict get $set fewest] ? $count : "over $cycles"}] [format %+.4f [dict get $figures inl_127_change]] \
            [format %+.4f [dict get $figures inl_128_change]] [format %+.4f [dict get $figures dnl_change]] \
            [expr {[dict get $figures accepted] ? "yes" : "no"}]]]
    }
    lappend lines ""

    # Two cycles, reported apart from the floor
    lappend lines "Two cycles" "----------" ""
    lappend lines "Two cycles lie below the floor that eldtrim allows at Q = 1, and the table gives them apart: each later run's cycle 2 against the run from rest, the settling check on cycles 1 and 2, and whether the run would pass at 2 cycles with cycles 3 to $cycles passing as well."
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[table_row {corner code {phase code} start settled {H1 change (%)} {H3 change (dBc)} {INL/DNL change (LSB)} passes}]
    foreach row $rows {
        set figures [dict get $row counts 2]
        lassign [dict get $row start] start_code start_phase
        set passes [expr {[dict get $row two] && [dict get $row fewest] == $floor}]
        lappend lines {*}[table_row [concat [list [dict get $row corner] [dict get $row code] [dict get $row phase] \
            "code $start_code, phase code $start_phase" [settle_cell $figures]] [change_cells $figures] \
            [list [expr {$passes ? "yes" : "no"}]]]]
    }
    lappend lines ""
    set channel [open $path w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
}

# Mean of a list of numbers
proc ::eldtrim::warm::mean {values} {
    if {[llength $values] == 0} {
        error "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

package provide eldtrim::warm 0.1
