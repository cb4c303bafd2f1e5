# Cost of a transient of the drawn array

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::sizes
package require eldtrim::netlist
package require eldtrim::dft
package require eldtrim::lo
package require eldtrim::transient
package require eldtrim::study

namespace eval ::eldtrim::cost {
    namespace export options effort cpu_seconds census classify short project bench deck main
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {netlist build/extracted/scpa_array.spice schematic spice/scpa_array.spice block spice/scpa.spice
        table spice/scpa_sizes.spice spec signoff/scpa.limits.toml network benches/eldtrim/network.spice
        dir build/eldtrim/array-cost output doc/array_cost.rst code 255 phase 85 target 1.5 full 48 short 6
        solver default klu_cycles 1 classes auto reuse 0}
    variable freq 0.9e9
    variable edge 30e-12
    variable reuse 0

    # Solver figures of a run's rusage listing, each printed exactly once
    variable effort_lines {
        equations {Circuit Equations}
        original {Circuit original non-zeroes}
        fill {Circuit fill-in non-zeroes}
        timepoints {Accepted timepoints}
        rejected {Rejected timepoints}
        iterations {Transient iterations}
        analysis {Transient analysis time}
        factor {Transient factor time}
        load {Transient load time}
        solve {Transient solve time}
        total {Total analysis time (seconds)}
    }

    # Net classes of the drawn array, and the groups that are shorted in turn
    variable classes {vss vdd_pa vdd top plates data lo switches}
    variable groups {rails {vss vdd_pa vdd} top top plates plates lines {data lo} switches switches}

    # Extracted and schematic fundamentals must agree this closely, so that
    # a run that was cheap because it was wired wrong is caught. The drawn
    # wiring's own capacitance takes several percent off the fundamental.
    variable agreement 0.25
}

# Parse the command line of array-cost
proc ::eldtrim::cost::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as --target 1.5; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z_]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag'; the options are [join [lmap key [dict keys $defaults] {string cat -- $key}] {, }]"
        }
        dict set options $key $value
    }
    set value [dict get $options target]
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        error "--target must be a number above zero, not '$value'"
    }
    foreach {key least} {full 0 short 0 code 0 phase 0 klu_cycles 0} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "--$key must be a whole number of at least $least, not '$value'"
        }
    }
    foreach {key top} {code 255 phase 511} {
        if {[dict get $options $key] > $top} {
            error "--$key must be a whole number from 0 to $top, not '[dict get $options $key]'"
        }
    }
    if {[dict get $options solver] ni {default klu}} {
        error "--solver must be default or klu, not '[dict get $options solver]'"
    }
    if {[dict get $options reuse] ni {0 1}} {
        error "--reuse must be 0 or 1, not '[dict get $options reuse]'"
    }
    if {[dict get $options classes] ni {auto 0 1}} {
        error "--classes must be auto, 0 or 1, not '[dict get $options classes]'"
    }
    return $options
}

# Read the solver's figures out of a run's log
proc ::eldtrim::cost::effort {log} {
    variable effort_lines
    set found [dict create]
    foreach {name label} $effort_lines {
        set pattern [regsub -all {[()]} $label {\\&}]
        set lines [regexp -all -inline -line "^\\s*$pattern\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $lines] == 0} {
            error "the log has no line '$label = number'"
        }
        if {[llength $lines] > 2} {
            error "the log has '$label' [expr {[llength $lines] / 2}] times"
        }
        # KLU counts its fill-in against the original non-zeroes, and on a
        # small matrix that count can come out below zero.
        set value [lindex $lines 1]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "'$label' is not a number: '$value'"
        }
        if {$value < 0 && $name ne "fill"} {
            error "'$label' is below zero: $value"
        }
        dict set found $name [expr {double($value)}]
    }
    dict set found seconds [cpu_seconds $log]

    # Hold the shell's CPU time to ngspice's own clock
    set ratio [expr {[dict get $found seconds] / max([dict get $found total], 1e-3)}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error [format "the run's CPU time of %.3f s is %.2f times ngspice's own analysis time" [dict get $found seconds] $ratio]
    }
    return $found
}

# CPU seconds of a one-thread run, from the line that the run's shell added
proc ::eldtrim::cost::cpu_seconds {log} {
    set lines [regexp -all -inline -line {^CPU time of the run \(seconds\) = (\S+)$} $log]
    if {[llength $lines] != 2} {
        error "the log has [expr {[llength $lines] / 2}] lines of the run's CPU time, not one"
    }
    set value [lindex $lines 1]
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
        error "the run's CPU time is not a number above zero: '$value'"
    }
    return [expr {double($value)}]
}

# Class of a node of the drawn array, from its net's name
# Magic names a net's pieces NET__labelNNxtMM or NET__a_..., so the net is
# the part before the first double underscore.
proc ::eldtrim::cost::classify {node} {
    set net [lindex [split [regsub {__} $node \x00] \x00] 0]
    switch -regexp -- $net {
        {^(vss|vdd_pa|vdd|top)$} {return $net}
        {^x[tb][0-9]+_bp$} {return plates}
        {^(th|bin)\[[0-9]+\]$} {return data}
        {^lo$} {return lo}
        {^x[tb][0-9]+_xsw_} {return switches}
    }
    return other
}

# Split a netlist into its elements, failing on a line it does not know
# Returns {resistors capacitors devices} with each element as {name nodes}.
proc ::eldtrim::cost::elements {text} {
    set resistors {}
    set capacitors {}
    set devices {}
    set inside 0
    set count 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {[lindex $fields 1] ne "scpa_array" || $inside} {
                error "line $count: expected one subcircuit scpa_array, found [lindex $fields 1]"
            }
            set inside 1
            continue
        }
        if {$head eq ".ends"} {
            set inside 2
            continue
        }
        if {$inside != 1} {
            error "line $count is outside scpa_array: $line"
        }
        switch -glob -- $head {
            r* - c* {
                if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                    error "line $count is not a wire element 'name node node value': $line"
                }
                if {[string match r* $head]} {
                    lappend resistors [list [lindex $fields 0] [lrange $fields 1 2]]
                } else {
                    lappend capacitors [list [lindex $fields 0] [lrange $fields 1 2]]
                }
            }
            x* {
                set nodes {}
                set model {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend nodes $field
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {$model ni {sg13_lv_pmos sg13_lv_nmos cap_cmim}} {
                    error "line $count places an unknown device $model: $line"
                }
                lappend devices [list [lindex $fields 0] $nodes $model]
            }
            default {
                error "line $count is not an element of the drawn array: $line"
            }
        }
    }
    if {$inside != 2} {
        error "the netlist holds no complete scpa_array"
    }
    if {[llength $resistors] == 0} {
        error "the netlist holds no wire resistor"
    }
    return [list $resistors $capacitors $devices]
}

# Count the nodes, wire resistors and wire capacitors of each net class
# A capacitor counts in the class of each of its two nodes, once if both are
# of one class. A resistor between two classes is an error.
proc ::eldtrim::cost::census {text} {
    variable classes
    lassign [elements $text] resistors capacitors devices
    set table [dict create]
    foreach class [concat $classes other] {
        dict set table $class [dict create nodes 0 resistors 0 capacitors 0]
    }
    set seen [dict create]
    set count_node {{table seen node} {
        upvar 1 $table counts $seen known
        if {![dict exists $known $node]} {
            dict set known $node 1
            dict update counts [::eldtrim::cost::classify $node] entry {dict incr entry nodes}
        }
    }}
    foreach resistor $resistors {
        lassign $resistor name nodes
        set kinds [lsort -unique [lmap node $nodes {classify $node}]]
        if {[llength $kinds] != 1} {
            error "wire resistor $name joins [join $kinds { and }]"
        }
        dict update table [lindex $kinds 0] entry {dict incr entry resistors}
        foreach node $nodes {
            apply $count_node table seen $node
        }
    }
    foreach capacitor $capacitors {
        lassign $capacitor name nodes
        foreach kind [lsort -unique [lmap node $nodes {classify $node}]] {
            dict update table $kind entry {dict incr entry capacitors}
        }
        foreach node $nodes {
            apply $count_node table seen $node
        }
    }
    set transistors 0
    set units 0
    foreach device $devices {
        lassign $device name nodes model
        if {$model eq "cap_cmim"} {
            incr units
        } else {
            incr transistors
        }
        foreach node $nodes {
            apply $count_node table seen $node
        }
    }
    if {[dict get $table other nodes] == 0} {
        dict unset table other
    }
    return [dict create classes $table resistors [llength $resistors] capacitors [llength $capacitors] \
        transistors $transistors units $units nodes [dict size $seen]]
}

# Short the wire resistors of some net classes in a netlist's text
# Every piece of a net of those classes becomes the net itself, its
# resistors are left out, and so is any capacitor that then sits across one node.
proc ::eldtrim::cost::short {text shorted} {
    variable classes
    foreach class $shorted {
        if {$class ni $classes} {
            error "unknown net class '$class'"
        }
    }
    elements $text
    set lines {}
    set removed 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {![regexp {^[rcx]} $head]} {
            lappend lines $line
            continue
        }
        set renamed [list [lindex $fields 0]]
        set done 0
        foreach field [lrange $fields 1 end] {
            if {$done || [string first = $field] >= 0 || [regexp {^(sg13_lv_pmos|sg13_lv_nmos|cap_cmim)$} $field]} {
                set done 1
                lappend renamed $field
                continue
            }
            if {[classify $field] in $shorted} {
                set field [lindex [split [regsub {__} $field \x00] \x00] 0]
            }
            lappend renamed $field
        }
        if {[regexp {^[rc]} $head] && [lindex $renamed 1] eq [lindex $renamed 2]} {
            incr removed
            continue
        }
        lappend lines [join $renamed]
    }
    if {$removed == 0} {
        error "no wire element of [join $shorted {, }] was shorted"
    }
    return [join $lines \n]
}

# Block cost and signed-off run from the measured runs, in core-minutes
# Costs are a dict of one transient each: extracted_four (four drawn arrays)
# or else extracted_one (one), schematic_four and schematic_one likewise, and
# block (the schematic block). The LO path and the block's other parts cost
# what the schematic block costs over its four schematic arrays. A short
# transient is counted as a full one.
proc ::eldtrim::cost::project {costs full short target} {
    foreach name {block} {
        if {![dict exists $costs $name]} {
            error "no measured cost of the $name"
        }
    }
    foreach kind {extracted schematic} {
        if {[dict exists $costs ${kind}_four]} {
            set four($kind) [dict get $costs ${kind}_four]
            set basis($kind) four
        } elseif {[dict exists $costs ${kind}_one]} {
            set four($kind) [expr {4.0 * [dict get $costs ${kind}_one]}]
            set basis($kind) one
        } else {
            error "no measured cost of a $kind array"
        }
        if {$four($kind) <= 0} {
            error "the $kind arrays' cost must be above zero"
        }
    }
    set rest [expr {max(0.0, [dict get $costs block] - $four(schematic))}]
    set transient [expr {$four(extracted) + $rest}]
    set count [expr {$full + $short}]
    return [dict create arrays $four(extracted) basis $basis(extracted) rest $rest transient $transient \
        transients $count run [expr {$count * $transient}] target $target budget [expr {$count * $target}] \
        over [expr {$transient > $target}]]
}

# Class group whose shorting saves the most CPU time
proc ::eldtrim::cost::dominant {shorted} {
    set best {}
    dict for {group figures} $shorted {
        if {$best eq "" || [dict get $figures seconds] < [dict get $shorted $best seconds]} {
            set best $group
        }
    }
    if {$best eq ""} {
        error "no class was shorted"
    }
    return $best
}

# Bench lines: supplies, data lines, ideal LO and one or four drawn arrays into the network
# One array is phase A's P array, with the N side of the network held at
# ground. Four are both phases and sides, phase B lagging by the phase code.
proc ::eldtrim::cost::bench {count code phase} {
    variable freq
    variable edge
    if {$count ni {1 4}} {
        error "the bench holds one or four arrays, not $count"
    }
    set period [expr {1.0 / $freq}]
    set high [expr {0.5 * $period - $edge}]
    set delay [expr {$phase * $period / 512.0}]
    set lines [list "* Drawn array bench, written by eldtrim/cost.tcl" "vdd_source vdd 0 {vdd}" "vpa_source vdd_pa 0 {vdd}"]

    # Data lines, static from the code
    set data {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [format "vbin%d bin%d 0 %s" $bit $bit [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]]
        lappend data bin$bit
    }
    for {set line 0} {$line < 15} {incr line} {
        lappend lines [format "vth%d th%d 0 %s" $line $line [expr {$code / 16 > $line ? "{vdd}" : "0"}]]
        lappend data th$line
    }

    # LO with 30 ps edges, at its steady phase from t = 0
    set sources [list la 0 0 lan 1 0 lb 0 $delay lbn 1 $delay]
    set placed [list xap la top_p xan lan top_n xbp lb top_p xbn lbn top_n]
    if {$count == 1} {
        set sources [lrange $sources 0 2]
        set placed [lrange $placed 0 2]
    }
    foreach {node inverted at} $sources {
        set levels [expr {$inverted ? "{vdd} 0" : "0 {vdd}"}]
        lappend lines [format "v%s %s 0 pulse(%s %.10g %.10g %.10g %.10g %.10g)" $node $node $levels $at $edge $edge $high $period]
    }
    foreach {name lo top} $placed {
        lappend lines "$name $lo $top vdd vdd_pa 0 [join $data] array"
    }
    if {$count == 1} {
        lappend lines "vtop_n top_n 0 0"
    }
    lappend lines "xnet top_p top_n load_p load_n scpa_network"
    return "[join $lines \n]\n"
}

# Build one cost run: its folder, deck and files
# The netlist is the drawn array's text, or empty to include the schematic
# by path. Settings are the transient's, with any cycle count.
proc ::eldtrim::cost::deck {folder header table network netlist schematic count code phase settings} {
    variable freq
    set period [expr {1.0 / $freq}]
    lassign [::eldtrim::transient::control_lines $settings $period] solver tran
    if {$netlist ne ""} {
        set ports [dict get [::eldtrim::netlist::subcircuits $netlist] scpa_array]
        set drawn "[::eldtrim::study::wrapper $ports].include scpa_array.spice\n"
        set files [list scpa_array.spice $netlist]
    } else {
        set ports [dict get [::eldtrim::netlist::subcircuits [::eldtrim::handcalc::slurp $schematic]] scpa_array]
        set drawn "[::eldtrim::study::wrapper $ports].include [file normalize $schematic]\n"
        set files {}
    }
    ::eldtrim::study::check_wrapper $drawn $ports
    set run [format ".param freq = %.10g\n.param l_series = %.10g\n.param turns = %.10g\n" $freq \
        [::eldtrim::sizes::value $table l_series] [::eldtrim::sizes::value $table turns]]
    set lines [list "Cost of one transient of the drawn array" ".include header.spice" ".include cost_run.spice" \
        ".include array_drawn.spice" ".include network.spice" ".include cost_bench.spice" {*}$solver "" \
        ".control" "set num_threads=1" "save load_p load_n" $tran "linearize load_p load_n" \
        "wrdata cost_wave.txt v(load_p) v(load_n)" "rusage everything" ".endc" ".end"]
    lappend files header.spice $header cost_run.spice $run array_drawn.spice $drawn network.spice $network \
        cost_bench.spice [bench $count $code $phase] cost.sp "[join $lines \n]\n"
    return [list $folder cost.sp $files]
}

# Fundamental of the load voltage over a run's last cycle
proc ::eldtrim::cost::fundamental {folder cycles} {
    variable freq
    set period [expr {1.0 / $freq}]
    set wave [::eldtrim::lo::read_wave [file join $folder cost_wave.txt] {load_p load_n}]
    set load [lmap p [dict get $wave load_p] n [dict get $wave load_n] {expr {$p - $n}}]
    set h1 [dict get [::eldtrim::dft::harmonics [dict get $wave time] $load [expr {($cycles - 1) * $period}] $period] h1]
    return [::eldtrim::dft::magnitude $h1]
}

# Run jobs and read each one's solver figures and load fundamental
# With --reuse 1, a run whose log reached its resource listing is read back.
proc ::eldtrim::cost::measure {jobs width cycles} {
    variable reuse
    set logs [::eldtrim::transient::run_jobs $jobs $width $reuse]
    set results {}
    foreach job $jobs log $logs {
        foreach pattern {{^.*\m[Ee]rror\M.*$} {^.*[Tt]imestep too small.*$} {^.*simulation(s)? aborted.*$}} {
            if {[regexp -line $pattern $log line]} {
                error "ngspice reported in [lindex $job 0]: [string trim $line]"
            }
        }
        set figures [effort $log]
        dict set figures h1 [fundamental [lindex $job 0] $cycles]
        lappend results $figures
    }
    return $results
}

# Figures of a run that stopped on a timestep too small, from its log
# Returns the solver figures up to the stop and the time of the stop, or
# raises the run's own error when it failed in any other way.
proc ::eldtrim::cost::stopped {folder message} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error $message
    }
    set log [::eldtrim::handcalc::slurp $path]
    if {![regexp -line {Timestep too small; time = (\S+),} $log -> time]} {
        error $message
    }
    set figures [effort $log]
    dict set figures stopped [::eldtrim::handcalc::number $time "the time of the stop"]
    dict set figures h1 0.0
    return $figures
}

# Refuse an extracted run whose fundamental strays from the schematic's
proc ::eldtrim::cost::agree {label extracted schematic} {
    variable agreement
    set change [expr {abs($extracted / $schematic - 1.0)}]
    if {$change > $agreement} {
        error [format "%s: the extracted run's fundamental %.4g V is %.1f %% off the schematic's %.4g V" \
            $label $extracted [expr {100.0 * $change}] $schematic]
    }
    return $change
}

# Time the drawn array's transient against the schematic's and project the block
proc ::eldtrim::cost::main {arguments} {
    variable root
    variable freq
    variable groups
    variable reuse
    set options [options $arguments]
    set reuse [dict get $options reuse]
    foreach key {netlist schematic block table spec network} {
        if {![file readable [dict get $options $key]]} {
            error "--$key [dict get $options $key] cannot be read[expr {$key eq "netlist" ? "; run make extract-array" : ""}]"
        }
    }
    set netlist [::eldtrim::handcalc::slurp [dict get $options netlist]]
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    if {![dict exists $corners tt]} {
        error "[dict get $options spec] has no corner tt"
    }
    set header [::eldtrim::kit::header [dict get $corners tt]]
    set table [::eldtrim::sizes::read [dict get $options table]]
    set network [::eldtrim::handcalc::slurp [dict get $options network]]
    set schematic [dict get $options schematic]
    set dir [dict get $options dir]
    set code [dict get $options code]
    set phase [dict get $options phase]
    set chosen [::eldtrim::transient::settings]
    set cycles [dict get $chosen cycles]
    set settings [dict replace $chosen solver [dict get $options solver]]
    set started [clock milliseconds]

    # Count the drawn array's elements by net class
    set census [census $netlist]
    puts [format "array-cost: %s holds %d nodes, %d wire resistors, %d wire capacitors, %d transistors and %d cap_cmim" \
        [dict get $options netlist] [dict get $census nodes] [dict get $census resistors] [dict get $census capacitors] \
        [dict get $census transistors] [dict get $census units]]
    dict for {class counts} [dict get $census classes] {
        puts [format "array-cost:   %-9s %5d nodes %5d resistors %5d capacitors" $class \
            [dict get $counts nodes] [dict get $counts resistors] [dict get $counts capacitors]]
    }

    # Time each run alone, one after another
    set runs [dict create]
    set alone [list \
        extracted_one [list $netlist 1 $settings $cycles] \
        schematic_one [list {} 1 $settings $cycles] \
        schematic_one_klu [list {} 1 [dict replace $chosen solver klu] $cycles] \
        extracted_four [list $netlist 4 $settings $cycles] \
        schematic_four [list {} 4 $settings $cycles] \
        schematic_four_klu [list {} 4 [dict replace $chosen solver klu] $cycles]]
    foreach {name run} $alone {
        lassign $run text count run_settings run_cycles
        puts [format "array-cost: %s alone, %d cycles, %s solver" $name $run_cycles [dict get $run_settings solver]]
        set job [deck [file join $dir $name] $header $table $network $text $schematic $count $code $phase $run_settings]
        lassign [run_load [file join $dir $name]] machine kept
        dict set runs $name [lindex [measure [list $job] 1 $run_cycles] 0]
        if {!$kept} {
            keep_load [file join $dir $name] $machine
        }
        dict set runs $name machine $machine
        dict set runs $name cycles $run_cycles
        dict set runs $name solver [dict get $run_settings solver]
        dict set runs $name arrays $count
        report $name [dict get $runs $name]
    }

    # Time the drawn array with KLU, the benches' solver, over the first cycles
    # A run that stops on a timestep too small is kept as a finding with
    # where it stopped. Any other failure stops the command.
    set klu_cycles [dict get $options klu_cycles]
    if {$klu_cycles > 0} {
        set folder [file join $dir extracted_one_klu]
        puts "array-cost: extracted_one_klu alone, $klu_cycles cycles, klu solver"
        set job [deck $folder $header $table $network $netlist $schematic 1 $code $phase \
            [dict replace $chosen solver klu cycles $klu_cycles]]
        lassign [run_load $folder] machine kept
        if {[catch {measure [list $job] 1 $klu_cycles} result]} {
            set figures [stopped $folder $result]
        } else {
            set figures [dict merge [lindex $result 0] {stopped {}}]
        }
        if {!$kept} {
            keep_load $folder $machine
        }
        dict set runs extracted_one_klu [dict merge $figures [dict create machine $machine cycles $klu_cycles solver klu arrays 1]]
        report extracted_one_klu [dict get $runs extracted_one_klu]
        if {[dict get $figures stopped] ne ""} {
            puts [format "array-cost:   extracted_one_klu stopped at %.4g s with a timestep too small" [dict get $figures stopped]]
        }
    }

    # Time the schematic block with the benches' own settings
    package require eldtrim::rf
    file mkdir $dir
    set header_path [file join $dir block_header.spice]
    set channel [open $header_path w]
    puts -nonewline $channel $header
    close $channel
    set block_options [dict create header $header_path netlist [dict get $options block] table [dict get $options table] \
        cycles $cycles phase $phase code $code wiring auto network [dict get $options network]]
    set job [::eldtrim::rf::job [file join $dir block] [::eldtrim::rf::files $block_options $table] $chosen $code $phase]
    puts "array-cost: schematic block alone, $cycles cycles, klu solver"
    lassign [run_load [file join $dir block]] machine kept
    set log [lindex [::eldtrim::transient::run_jobs [list $job] 1 $reuse] 0]
    if {!$kept} {
        keep_load [file join $dir block] $machine
    }
    dict set runs block [dict merge [effort $log] [dict create cycles $cycles solver klu arrays 4 h1 0.0 machine $machine]]
    report block [dict get $runs block]

    # Time four of each side by side
    # Only this measurement runs four at once, to see what sharing the cores costs.
    foreach {name text} [list extracted_side $netlist schematic_side {}] {
        set jobs {}
        for {set copy 1} {$copy <= 4} {incr copy} {
            lappend jobs [deck [file join $dir $name$copy] $header $table $network $text $schematic 1 $code $phase $settings]
        }
        puts "array-cost: four one-array runs side by side, [lindex [split $name _] 0]"
        set figures [measure $jobs 4 $cycles]
        set seconds [lmap figure $figures {dict get $figure seconds}]
        dict set runs $name [dict create seconds [expr {[tcl::mathop::+ {*}$seconds] / 4.0}] \
            least [tcl::mathfunc::min {*}$seconds] most [tcl::mathfunc::max {*}$seconds] \
            timepoints [dict get [lindex $figures 0] timepoints] h1 [dict get [lindex $figures 0] h1]]
        puts [format "array-cost:   %-18s %.2f to %.2f core-minutes a run" $name [expr {[dict get $runs $name least] / 60.0}] \
            [expr {[dict get $runs $name most] / 60.0}]]
    }

    # Check the extracted runs against the schematic's fundamental
    foreach {extracted schematic_run} {extracted_one schematic_one extracted_four schematic_four extracted_side schematic_side} {
        set change [agree $extracted [dict get $runs $extracted h1] [dict get $runs $schematic_run h1]]
        puts [format "array-cost: %s fundamental %.4f V, %.2f %% off the schematic's" $extracted [dict get $runs $extracted h1] \
            [expr {100.0 * $change}]]
    }

    # Project the block and the signed-off run
    # The schematic block runs with KLU, so its arrays are taken from the KLU run as well.
    set costs [dict create]
    foreach {name run} {extracted_one extracted_one extracted_four extracted_four schematic_four schematic_four_klu block block} {
        dict set costs $name [expr {[dict get $runs $run seconds] / 60.0}]
    }
    set projection [project $costs [dict get $options full] [dict get $options short] [dict get $options target]]
    puts [format "array-cost: block transient %.2f core-minutes (four drawn arrays %.2f, the rest %.2f), target %.2f" \
        [dict get $projection transient] [dict get $projection arrays] [dict get $projection rest] [dict get $projection target]]
    puts [format "array-cost: signed-off run of %d transients %.0f core-minutes, against %.0f at the target" \
        [dict get $projection transients] [dict get $projection run] [dict get $projection budget]]

    # Short one class of wires at a time where the block is over its target
    set shorted [dict create]
    set wanted [dict get $options classes]
    if {$wanted eq "1" || ($wanted eq "auto" && [dict get $projection over])} {
        # Run the unshorted array again beside them, so that all six share one load of the machine
        set jobs [list [deck [file join $dir short_none] $header $table $network $netlist $schematic 1 $code $phase $settings]]
        dict for {group members} $groups {
            lappend jobs [deck [file join $dir short_$group] $header $table $network [short $netlist $members] $schematic \
                1 $code $phase $settings]
        }
        puts "array-cost: one array with each class of wires shorted, and with none, two at a time"
        foreach group [concat none [dict keys $groups]] figures [measure $jobs 2 $cycles] {
            report short_$group $figures
            if {$group eq "none"} {
                dict set runs short_none $figures
            } else {
                dict set shorted $group $figures
            }
        }
    }
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    write_cost [dict get $options output] $options $census $runs $projection $shorted $minutes
    puts [format "array-cost: wrote %s in %.1f minutes" [dict get $options output] $minutes]
    if {[dict get $projection over]} {
        puts "array-cost: the block transient is over its target of [dict get $projection target] core-minutes"
        return 1
    }
    return ""
}

# Load average of the machine over the last minute
# Other work on the machine shares its cores and memory, so each run's
# table row says how busy it was.
proc ::eldtrim::cost::machine_load {} {
    set text [::eldtrim::handcalc::slurp /proc/loadavg]
    return [::eldtrim::handcalc::number [lindex $text 0] "the load average"]
}

# Machine load of a run: measured now, or kept in its folder by the run that made it
# A run read back with --reuse 1 that kept none shows -1. A fresh run keeps
# its load once its folder is made.
proc ::eldtrim::cost::run_load {folder} {
    variable reuse
    set path [file join $folder machine_load.txt]
    set log [file join $folder run.log]
    if {$reuse && [file readable $log] && [regexp -line {^Total analysis time} [::eldtrim::handcalc::slurp $log]]} {
        if {[file readable $path]} {
            return [list [::eldtrim::handcalc::number [string trim [::eldtrim::handcalc::slurp $path]] "the kept machine load"] 1]
        }
        return {-1.0 1}
    }
    return [list [machine_load] 0]
}

# Write a fresh run's machine load into its folder
proc ::eldtrim::cost::keep_load {folder load} {
    set channel [open [file join $folder machine_load.txt] w]
    puts $channel $load
    close $channel
}

# Print one run's figures
proc ::eldtrim::cost::report {name figures} {
    puts [format "array-cost:   %-18s %7d equations %8d fill-ins %6d timepoints %6d iterations %7.2f core-minutes (factor %.0f s, load %.0f s)" \
        $name [expr {int([dict get $figures equations])}] [expr {int([dict get $figures fill])}] \
        [expr {int([dict get $figures timepoints])}] [expr {int([dict get $figures iterations])}] \
        [expr {[dict get $figures seconds] / 60.0}] [dict get $figures factor] [dict get $figures load]]
}

# Write the cost study as reStructuredText
proc ::eldtrim::cost::write_cost {path options census runs projection shorted minutes} {
    variable groups
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set lines {}
    lappend lines ".. Generated by 'tclsh eldtrim/eldtrim.tcl array-cost' (eldtrim/cost.tcl): change the generator, not this file"
    lappend lines "" "Cost of an extracted transient" "==============================" ""
    lappend lines [format "The drawn array (\`\`%s\`\`, from \`\`make extract-array\`\`) holds %d nodes, %d wire resistors, %d wire capacitors, %d transistors and %d cap_cmim, and the schematic is \`\`%s\`\`. Each run is one transient at tt and code %d from rest, with a 5 ps maximum step, one thread, into the stated network (\`\`benches/eldtrim/network.spice\`\`). The LO is ideal with 30 ps edges. The one-array bench holds phase A's P array with the network's N side at ground, and the four-array bench both phases and sides with phase B at phase code %d. Core-minutes are the CPU time of the run, operating point included, and the machine load is the load average over the minute before the run, which other work on the machine shares. Every run went alone except where the text says otherwise. The runs of %s are in \`\`%s\`\`, a folder each, named as in the first column." \
        [dict get $options netlist] [dict get $census nodes] [dict get $census resistors] [dict get $census capacitors] \
        [dict get $census transistors] [dict get $census units] [dict get $options schematic] \
        [dict get $options code] [dict get $options phase] $date [dict get $options dir]]
    if {[dict get $options reuse]} {
        set last [lindex $lines end]
        lset lines end "$last This run read back the logs of runs that an earlier run of the same command had finished (\`\`--reuse 1\`\`), and a run read back that kept no machine load shows none."
    }
    lappend lines ""
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    set heads {run arrays netlist solver cycles equations fill-ins timepoints iterations "factor (s)" "load (s)" core-minutes
        "machine load"}
    lappend lines "   * - [lindex $heads 0]"
    foreach head [lrange $heads 1 end] {
        lappend lines "     - $head"
    }
    foreach name {extracted_one schematic_one schematic_one_klu extracted_one_klu extracted_four schematic_four schematic_four_klu block} {
        if {![dict exists $runs $name]} {
            continue
        }
        set run [dict get $runs $name]
        set kind [expr {[string match extracted* $name] ? "extracted" : ($name eq "block" ? "schematic block" : "schematic")}]
        lappend lines "   * - $name" "     - [dict get $run arrays]" "     - $kind" "     - [dict get $run solver]" \
            "     - [dict get $run cycles]" "     - [expr {int([dict get $run equations])}]" "     - [expr {int([dict get $run fill])}]" \
            "     - [expr {int([dict get $run timepoints])}]" "     - [expr {int([dict get $run iterations])}]" \
            [format "     - %.0f" [dict get $run factor]] [format "     - %.0f" [dict get $run load]] \
            [format "     - %.2f" [expr {[dict get $run seconds] / 60.0}]] [expr {[dict get $run machine] < 0 ? "     - not kept" : [format "     - %.1f" [dict get $run machine]]}]
    }
    if {[dict exists $runs extracted_one_klu]} {
        set klu [dict get $runs extracted_one_klu]
        set plain [dict get $runs extracted_one]
        if {[dict get $klu stopped] ne ""} {
            set outcome [format "stopped at %.3f ns, %.0f %% into its first cycle, with a timestep too small" \
                [expr {1e9 * [dict get $klu stopped]}] [expr {100.0 * [dict get $klu stopped] * $::eldtrim::cost::freq}]]
        } else {
            set outcome [format "ran %d cycles" [dict get $klu cycles]]
        }
        lappend lines "" [format "With KLU, the benches' solver, one drawn array %s, after %d accepted and %d rejected timepoints at %.1f Newton iterations a timepoint and %.2f core-minutes (extracted_one_klu). The %s solver ran %d cycles of the same array at %.1f iterations a timepoint in %.2f core-minutes (extracted_one), so the drawn arrays are timed with the %s solver." \
            $outcome [expr {int([dict get $klu timepoints])}] [expr {int([dict get $klu rejected])}] \
            [expr {[dict get $klu iterations] / max(1.0, [dict get $klu timepoints] + [dict get $klu rejected])}] \
            [expr {[dict get $klu seconds] / 60.0}] [dict get $plain solver] [dict get $plain cycles] \
            [expr {[dict get $plain iterations] / max(1.0, [dict get $plain timepoints] + [dict get $plain rejected])}] \
            [expr {[dict get $plain seconds] / 60.0}] [dict get $plain solver]]
    }
    lappend lines ""
    lappend lines [format "With four one-array runs side by side (the only measurement that runs four at once) a run took %.2f to %.2f core-minutes on the drawn array and %.2f to %.2f on the schematic, against %.2f and %.2f alone." \
        [expr {[dict get $runs extracted_side least] / 60.0}] [expr {[dict get $runs extracted_side most] / 60.0}] \
        [expr {[dict get $runs schematic_side least] / 60.0}] [expr {[dict get $runs schematic_side most] / 60.0}] \
        [expr {[dict get $runs extracted_one seconds] / 60.0}] [expr {[dict get $runs schematic_one seconds] / 60.0}]]
    lappend lines "" [format "The drawn array's fundamental at the load is %+.1f %% against the schematic's with one array and %+.1f %% with four. Runs more than %.0f %% apart are refused, so that a run that is cheap because it is wired wrong cannot pass." \
        [expr {100.0 * ([dict get $runs extracted_one h1] / [dict get $runs schematic_one h1] - 1.0)}] \
        [expr {100.0 * ([dict get $runs extracted_four h1] / [dict get $runs schematic_four h1] - 1.0)}] \
        [expr {100.0 * $::eldtrim::cost::agreement}]]
    lappend lines ""
    lappend lines "Projection" "----------" ""
    lappend lines [format "A transient of the extracted block is taken as the four drawn arrays' run plus what the schematic block costs over its four schematic arrays, both with KLU (the LO path, bias and network): %.2f + %.2f = %.2f core-minutes, against the target of %.2f. The signed-off run's worst count of %d full and %d short transients, each short one counted as full, comes to %.0f core-minutes, against %.0f at the target." \
        [dict get $projection arrays] [dict get $projection rest] [dict get $projection transient] [dict get $projection target] \
        [dict get $options full] [dict get $options short] [dict get $projection run] [dict get $projection budget]]
    lappend lines ""
    lappend lines "Net classes" "-----------" ""
    lappend lines "A capacitor counts in the class of each of its nodes. Where shorted, every piece of the class's nets is one node and its wire resistors are left out, in one array alone."
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - class" "     - nodes" "     - resistors" "     - capacitors" \
        "     - core-minutes shorted" "     - equations shorted"
    dict for {class counts} [dict get $census classes] {
        set group {}
        dict for {name members} $groups {
            if {$class in $members} {
                set group $name
            }
        }
        set cost ""
        set equations ""
        if {$group ne "" && [dict exists $shorted $group] && [lindex [dict get $groups $group] 0] eq $class} {
            set cost [format %.2f [expr {[dict get $shorted $group seconds] / 60.0}]]
            set equations [expr {int([dict get $shorted $group equations])}]
            if {[llength [dict get $groups $group]] > 1} {
                append cost " ([join [dict get $groups $group] { + }])"
            }
        }
        lappend lines "   * - $class" "     - [dict get $counts nodes]" "     - [dict get $counts resistors]" \
            "     - [dict get $counts capacitors]" "     - $cost" "     - $equations"
    }
    if {[dict size $shorted]} {
        set base [dict get $runs short_none]
        set best [dominant $shorted]
        lappend lines "" [format "The same run with no class shorted, two at a time with these, took %.2f core-minutes with %d equations. Shorting the wires of the %s saves the most, %.0f %% of the run's CPU time." \
            [expr {[dict get $base seconds] / 60.0}] [expr {int([dict get $base equations])}] \
            [dict get {rails rails top "top plate" plates "bottom plates" lines "data and LO lines" switches "switch chains"} $best] \
            [expr {100.0 * (1.0 - [dict get $shorted $best seconds] / [dict get $base seconds])}]]
    } else {
        lappend lines "" "No class was shorted, because the block is within its target."
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

package provide eldtrim::cost 0.1
