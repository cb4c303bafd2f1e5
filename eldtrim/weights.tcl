# Cell weights of the extracted array

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::sizes
package require eldtrim::placement

namespace eval ::eldtrim::weights {
    namespace export cells read_netlist bench deck job measure judge models second compare worst main
    variable defaults {netlist build/extracted/scpa_array.spice spec signoff/scpa.limits.toml
        run build/eldtrim/weights corners {} width 2}

    # Gate on the linearity that the weights alone give, in LSB
    variable limits {inl 0.4 dnl 0.3}

    # Sum of the weights against the model's units and the wiring, in %
    variable sum_tolerance 0.5

    # Steps in s: first rise, one slot a cell, time high, data edge, the
    # guard before an edge at which a level is read, and the time before
    # that at which the charge is read again to see that it has settled
    variable timing {start 1e-9 slot 6e-9 high 3e-9 edge 50e-12 guard 100e-12 settled 1e-9 maxstep 20e-12}

    # The charge read early against the charge at the end of the high time
    variable settle 1e-4

    # The charge taken back on the falling step against the rising one
    variable returned 1e-3

    # Bottom-plate levels within this fraction of vdd of vss and vdd_pa
    variable level 0.01

    # Integrating capacitor of the top-plate current
    variable integrator 1e-12
}

# Cells in stepping order as {name port units plate}
proc ::eldtrim::weights::cells {} {
    set result {}
    for {set index 0} {$index < 15} {incr index} {
        lappend result [list T$index th\[$index\] 16 xt${index}_bp]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend result [list B$bit bin\[$bit\] [expr {1 << $bit}] xb${bit}_bp]
    }
    return $result
}

# Net of a piece of an extracted net
proc ::eldtrim::weights::net {node} {
    return [regsub {__.*$} $node ""]
}

# Read the array's ports, units and top-to-plate wiring from its netlist
proc ::eldtrim::weights::read_netlist {path} {
    set text [::eldtrim::handcalc::slurp $path]

    # Join continuation lines, keeping the first line number
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Plates of the cells by net
    set plates [dict create]
    set units [dict create]
    set wiring [dict create]
    set seen [dict create]
    foreach cell [cells] {
        lassign $cell name port count plate
        dict set plates $plate $name
        dict set units $name 0
        dict set wiring $name 0.0
        dict set seen $name 0
    }

    set state before
    set ports {}
    set sides {}
    set counts [dict create transistors 0 resistors 0 capacitors 0 cell_units 0 other_units 0 sources 0]
    foreach entry $lines {
        lassign $entry number line
        set where "$path:$number"
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]

        # Everything outside the one subcircuit
        if {$state ne "inside"} {
            if {$first eq ".subckt" && [string tolower [lindex $tokens 1]] eq "scpa_array" && $state eq "before"} {
                set ports [lrange $tokens 2 end]
                set state inside
                continue
            }
            if {$first eq ".end"} {
                continue
            }
            error "$where: '$line' lies outside the scpa_array subcircuit"
        }
        if {$first eq ".ends"} {
            set state after
            continue
        }

        # Elements of the subcircuit
        switch -- [string index $first 0] {
            x {
                set positional {}
                set parameters [dict create]
                foreach token [lrange $tokens 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } else {
                        lappend positional $token
                    }
                }
                if {[llength $positional] < 2} {
                    error "$where: '$line' is not an instance with nodes and a model"
                }
                set model [string tolower [lindex $positional end]]
                set nodes [lrange $positional 0 end-1]
                if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
                    dict incr counts transistors
                } elseif {$model eq "cap_cmim"} {
                    if {[llength $nodes] != 2 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
                        error "$where: '$line' is not a cap_cmim with two nodes, w and l"
                    }
                    if {[catch {list [::eldtrim::sizes::number [dict get $parameters w]] \
                            [::eldtrim::sizes::number [dict get $parameters l]]} size]} {
                        error "$where: $size"
                    }
                    set pair [lsort [lmap node $nodes {net $node}]]
                    set cell ""
                    foreach plate [dict keys $plates] {
                        if {$pair eq [lsort [list top $plate]]} {
                            set cell [dict get $plates $plate]
                        }
                    }
                    if {$cell eq ""} {
                        dict incr counts other_units
                    } else {
                        lassign $size width length
                        if {abs($width - $length) > 1e-12} {
                            error "$where: the unit of $cell is $width by $length m, not square"
                        }
                        lappend sides $width
                        dict incr units $cell
                        dict incr counts cell_units
                    }
                } else {
                    error "$where: '$line' instantiates $model, which the array does not hold"
                }
            }
            r - c {
                if {[llength $tokens] != 4} {
                    error "$where: '$line' is not 'name node node value'"
                }
                lassign $tokens name first_node second_node value
                if {[catch {::eldtrim::sizes::number $value} value]} {
                    error "$where: $value"
                }
                set nodes [list $first_node $second_node]
                if {[string index $first 0] eq "r"} {
                    dict incr counts resistors
                } else {
                    dict incr counts capacitors
                    set pair [lsort [lmap node $nodes {net $node}]]
                    foreach plate [dict keys $plates] {
                        if {$pair eq [lsort [list top $plate]]} {
                            dict set wiring [dict get $plates $plate] \
                                [expr {[dict get $wiring [dict get $plates $plate]] + $value}]
                        }
                    }
                }
            }
            e - b - v - f - g {
                # Ideal sources stand in for the switch chain in hand-made arrays
                if {[llength $tokens] < 4} {
                    error "$where: '$line' is not a source with two nodes"
                }
                set nodes [lrange $tokens 1 2]
                dict incr counts sources
            }
            default {
                error "$where: '$line' is not an element that the array holds"
            }
        }

        # Mark the plate nodes the bench reads the swing at
        foreach node $nodes {
            if {[dict exists $plates $node]} {
                dict set seen [dict get $plates $node] 1
            }
        }
    }
    if {$state eq "before"} {
        error "$path holds no scpa_array subcircuit"
    }
    if {$state eq "inside"} {
        error "$path: the scpa_array subcircuit has no .ends"
    }

    # Check the ports and every cell
    set wanted [list lo top vdd vdd_pa vss]
    foreach cell [cells] {
        lappend wanted [lindex $cell 1]
    }
    if {[lsort $ports] ne [lsort $wanted]} {
        error "$path: the ports of scpa_array are '$ports', not those of the array"
    }
    foreach cell [cells] {
        lassign $cell name port count plate
        if {[dict get $units $name] != $count} {
            error "$path: $name has [dict get $units $name] units on $plate, not $count"
        }
        if {![dict get $seen $name]} {
            error "$path: no element reaches the node $plate of $name"
        }
    }
    set side [lindex $sides 0]
    foreach other $sides {
        if {abs($other - $side) > 1e-12} {
            error "$path: the units are not all of one size ([expr {$side * 1e6}] and [expr {$other * 1e6}] um)"
        }
    }
    return [dict create ports $ports side [expr {round($side * 1e9) / 1e3}] units $units wiring $wiring counts $counts]
}

# Bench around the array: supplies, lo high, one pulse a data line, top at 0 V
# The top-plate current is integrated on a capacitor in the circuit, not by
# .meas integ, because the integral of the sampled current came out about
# 1 % high on a step with a bent edge, where the solver drops to first
# order after a breakpoint. The capacitor is stepped with the same formula
# as the array's, so its voltage follows the charge exactly.
proc ::eldtrim::weights::bench {ports} {
    variable timing
    variable integrator
    dict with timing {}
    set lines [list "* SCPA array weights bench, written by eldtrim/weights.tcl"]
    lappend lines "vdd_source vdd 0 {vdd}" "vpa_source vdd_pa 0 {vdd}" "vlo lo 0 {vdd}" "vtop top 0 0"

    # One pulse a data line, each cell in its own slot
    set index 0
    foreach cell [cells] {
        set node [string map {[ "" ] ""} [lindex $cell 1]]
        lappend lines [format "vd_%s %s 0 pulse(0 {vdd} %.10g %.10g %.10g %.10g 1)" $node $node \
            [expr {$start + $index * $slot}] $edge $edge [expr {$high - $edge}]]
        incr index
    }

    # Array and the top-plate charge
    set nodes [lmap port $ports {expr {$port eq "vss" ? "0" : [string map {[ "" ] ""} $port]}}]
    lappend lines "xarray [join $nodes] scpa_array"
    lappend lines "fcharge 0 charge vtop 1" [format "ccharge charge 0 %.10g" $integrator] "rcharge charge 0 1e15"
    return "[join $lines \n]\n"
}

# Deck of one corner: the bench, one transient and the levels of every cell
proc ::eldtrim::weights::deck {netlist} {
    variable timing
    variable integrator
    dict with timing {}
    set stop [expr {$start + [llength [cells]] * $slot}]
    set saves [list charge]
    foreach cell [cells] {
        lappend saves xarray.[lindex $cell 3]
    }
    set lines [list "Cell weights of the SCPA array, one step a cell" ".include header.spice" \
        ".include [file normalize $netlist]" ".include weights_bench.spice" ".options klu" "" \
        ".control" "set num_threads=1" "save [join $saves]" [format "tran 10p %.10g 0 %.10g" $stop $maxstep]]

    # Charge and plate levels before the rise, early and late in the high time, and before the next rise
    set index 0
    foreach cell [cells] {
        lassign $cell name port count plate
        set name [string tolower $name]
        set rise [expr {$start + $index * $slot}]
        set times [list before [expr {$rise - $guard}] early [expr {$rise + $high - $guard - $settled}] \
            up [expr {$rise + $high - $guard}] after [expr {$rise + $slot - $guard}]]
        foreach {label at} $times {
            lappend lines [format "meas tran at_%s_%s find v(charge) at=%.10g" $label $name $at]
        }
        foreach {label at} [list before [dict get $times before] up [dict get $times up]] {
            lappend lines [format "meas tran plate_%s_%s find v(xarray.%s) at=%.10g" $label $name $plate $at]
        }
        lappend lines [format "let rise_%s = (at_up_%s - at_before_%s) * %.10g" $name $name $name $integrator]
        lappend lines [format "let early_%s = (at_early_%s - at_before_%s) * %.10g" $name $name $name $integrator]
        lappend lines [format "let fall_%s = (at_after_%s - at_up_%s) * %.10g" $name $name $name $integrator]
        foreach figure {rise early fall} {
            lappend lines "echo \"${figure}_$name = \$&${figure}_$name\""
        }
        lappend lines "echo \"low_$name = \$&plate_before_$name\"" "echo \"high_$name = \$&plate_up_$name\""
        incr index
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# One corner's run: folder, deck and files
proc ::eldtrim::weights::job {folder header netlist ports} {
    return [list $folder weights.sp [list header.spice $header weights_bench.spice [bench $ports] \
        weights.sp [deck $netlist]]]
}

# Weights in F from a run's log, with checks that each step was clean
proc ::eldtrim::weights::measure {log vdd} {
    variable timing
    variable settle
    variable returned
    variable level
    set vdd [::eldtrim::handcalc::positive $vdd vdd]
    set result [dict create]
    foreach cell [cells] {
        set name [lindex $cell 0]
        set key [string tolower $name]
        set names [lmap figure {rise early fall low high} {string cat ${figure}_$key}]
        set figures [::eldtrim::kit::figures $log $names]
        lassign [lmap figure $names {dict get $figures $figure}] rise early fall low high
        if {abs($low) > $level * $vdd || abs($high - $vdd) > $level * $vdd} {
            error [format "the bottom plate of %s went from %.4g V to %.4g V, not from vss to vdd_pa at %.4g V" \
                $name $low $high $vdd]
        }
        if {$rise <= 0} {
            error [format "%s's rising step gave the top plate %.4g C, not a charge above zero" $name $rise]
        }
        if {abs($early - $rise) > $settle * $rise} {
            error [format "%s had not settled: %.6g C %.3g ns before the end of its step and %.6g C at its end" \
                $name $early [expr {1e9 * [dict get $timing settled]}] $rise]
        }
        if {abs($fall + $rise) > $returned * $rise} {
            error [format "%s took %.6g C on its rising step but %.6g C on its falling one" $name $rise $fall]
        }
        dict set result $name [expr {$rise / ($high - $low)}]
    }
    return $result
}

# Weights in units, their linearity and the gate
# Weights are given in F by cell. Units remove the common scale, so that
# the 255 units sum to 255.
proc ::eldtrim::weights::judge {weights} {
    variable limits
    set sum 0.0
    foreach cell [cells] {
        set name [lindex $cell 0]
        if {![dict exists $weights $name]} {
            error "no weight for $name"
        }
        set value [::eldtrim::handcalc::number [dict get $weights $name] "weight of $name"]
        if {$value <= 0} {
            error "the weight of $name is $value, not above zero"
        }
        set sum [expr {$sum + $value}]
    }
    set units [dict create]
    foreach cell [cells] {
        set name [lindex $cell 0]
        dict set units $name [expr {[dict get $weights $name] * 255.0 / $sum}]
    }
    set linearity [::eldtrim::placement::linearity $units]
    set failures {}
    foreach figure {inl dnl} {
        set value [dict get $linearity $figure]
        if {abs($value) > [dict get $limits $figure]} {
            lappend failures [format "%s %+.3f LSB at code %d is over %.2f LSB" [string toupper $figure] $value \
                [dict get $linearity ${figure}_code] [dict get $limits $figure]]
        }
    }
    return [dict create sum $sum units $units inl [dict get $linearity inl] inl_code [dict get $linearity inl_code] \
        dnl [dict get $linearity dnl] dnl_code [dict get $linearity dnl_code] failures $failures]
}

# Read the unit capacitance of cap_cmim at one corner from the kit, in F
# The model's TC1 and TC2 act on the temperature away from its TNOM.
proc ::eldtrim::weights::models {corner side {folder {}}} {
    global env
    if {$folder eq ""} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set folder [file join $env(PDK_ROOT) $::eldtrim::kit::kit libs.tech ngspice models]
    }
    set coefficients [::eldtrim::handcalc::cmim_coefficients [file join $folder cornerCAP.lib] \
        [file join $folder capacitors_mod.lib] cap_[dict get $corner cap]]
    set text [::eldtrim::handcalc::slurp [file join $folder capacitors_mod.lib]]
    regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $text -> model
    set values [dict create tc1 0.0 tc2 0.0 tnom 27.0]
    foreach key [dict keys $values] {
        if {[regexp -nocase "\\m${key}\\s*=\\s*(\\S+)" $model -> value]} {
            dict set values $key [::eldtrim::handcalc::number $value "$key of cmim_core"]
        }
    }
    set change [expr {[dict get $corner temp] - [dict get $values tnom]}]
    set factor [expr {1.0 + [dict get $values tc1] * $change + [dict get $values tc2] * $change * $change}]
    return [expr {[::eldtrim::handcalc::cmim $side $coefficients 1] * $factor}]
}

# Weights by hand: each cell's units of the model and its wiring to the top plate
proc ::eldtrim::weights::second {netlist unit} {
    set unit [::eldtrim::handcalc::positive $unit "unit capacitance"]
    set cells [dict create]
    set sum 0.0
    set wiring 0.0
    foreach cell [cells] {
        set name [lindex $cell 0]
        set wire [dict get $netlist wiring $name]
        set value [expr {[dict get $netlist units $name] * $unit + $wire}]
        dict set cells $name $value
        set sum [expr {$sum + $value}]
        set wiring [expr {$wiring + $wire}]
    }
    return [dict create unit $unit wiring $wiring sum $sum cells $cells]
}

# Compare the sum of the weights with the hand sum, in %
proc ::eldtrim::weights::compare {sum hand} {
    variable sum_tolerance
    set hand [::eldtrim::handcalc::positive $hand "hand sum"]
    set difference [expr {100.0 * ($sum - $hand) / $hand}]
    set failures {}
    if {abs($difference) > $sum_tolerance} {
        lappend failures [format "the weights sum to %+.3f %% off the model's units and the wiring, over %.1f %%" \
            $difference $sum_tolerance]
    }
    return [dict create difference $difference failures $failures]
}

# Corner with the largest size of a figure; ties go to the first
proc ::eldtrim::weights::worst {results figure} {
    set chosen ""
    dict for {name result} $results {
        if {$chosen eq "" || abs([dict get $result $figure]) > abs([dict get $results $chosen $figure]) + 1e-12} {
            set chosen $name
        }
    }
    if {$chosen eq ""} {
        error "no corner to pick the worst $figure from"
    }
    return $chosen
}

# Parse the command line
proc ::eldtrim::weights::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as --width 2; '[lindex $arguments end]' has no value\
            (options: [join [lmap key [dict keys $defaults] {string cat -- -- $key}] {, }])"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag' (options: [join [lmap key [dict keys $defaults] {string cat -- -- $key}] {, }])"
        }
        dict set options $key $value
    }
    if {![string is integer -strict [dict get $options width]] || [dict get $options width] < 1} {
        error "--width must be a whole number of runs above zero, not '[dict get $options width]'"
    }
    return $options
}

# Measure the weights at every corner, print them and gate on them
proc ::eldtrim::weights::main {arguments} {
    variable limits
    set options [options $arguments]
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    if {[llength [dict get $options corners]]} {
        set chosen [dict create]
        foreach name [dict get $options corners] {
            if {![dict exists $corners $name]} {
                error "the spec has no corner $name"
            }
            dict set chosen $name [dict get $corners $name]
        }
        set corners $chosen
    }

    # Netlist and the model's unit at each corner
    set path [dict get $options netlist]
    set netlist [read_netlist $path]
    dict with netlist counts {}
    puts [format "weights: %s holds %d cell units of %.3f um, %d other units, %d transistors, %d resistors, %d capacitors" \
        $path $cell_units [dict get $netlist side] $other_units $transistors $resistors $capacitors]
    set hand [dict create]
    dict for {name corner} $corners {
        dict set hand $name [second $netlist [models $corner [dict get $netlist side]]]
    }

    # One transient a corner
    puts "weights: each data line in turn steps its cell's bottom plate from vss to vdd_pa and back,"
    puts "weights: every other cell holds its bottom plate at vss, lo is held high (the P array of a phase"
    puts "weights: at its LO's high level), and the top plate is held at 0 V by a source whose charge is read"
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [job [file join [dict get $options run] $name] [::eldtrim::kit::header $corner] $path \
            [dict get $netlist ports]]
    }
    puts "weights: [llength $jobs] [expr {[llength $jobs] == 1 ? "transient" : "transients"}], at most [dict get $options width] at a time, in [dict get $options run]"
    set logs [::eldtrim::kit::run_all $jobs [dict get $options width]]

    # Figures of every corner
    set results [dict create]
    foreach name [dict keys $corners] log $logs {
        set corner [dict get $corners $name]
        if {![regexp -line {^CPU time of the run \(seconds\) = (\S+)$} $log -> seconds]} {
            error "the run at $name printed no CPU time"
        }
        set weights [measure $log [dict get $corner vdd]]
        set result [judge $weights]
        set second [dict get $hand $name]
        set compared [compare [dict get $result sum] [dict get $second sum]]
        set difference [dict get $compared difference]
        dict set result failures [concat [dict get $result failures] [dict get $compared failures]]
        dict set result difference $difference
        dict set results $name $result

        puts [format "weights: %s (%s, %g C, vdd %g V), CPU time %.1f s" $name [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vdd] $seconds]
        puts "weights: $name cell   weight fF   units   by hand fF   difference %"
        foreach cell [cells] {
            set cell [lindex $cell 0]
            set weight [dict get $weights $cell]
            set expected [dict get $second cells $cell]
            puts [format "weights: %s %-4s %10.4f %8.4f %12.4f %+12.4f" $name $cell [expr {1e15 * $weight}] \
                [dict get $result units $cell] [expr {1e15 * $expected}] [expr {100.0 * ($weight - $expected) / $expected}]]
        }
        puts [format "weights: %s INL %+.4f LSB at code %d, DNL %+.4f LSB at code %d" $name [dict get $result inl] \
            [dict get $result inl_code] [dict get $result dnl] [dict get $result dnl_code]]
        puts [format "weights: %s sum %.3f fF, by hand 255 x %.4f fF of cap_cmim and %.3f fF of wiring = %.3f fF, difference %+.4f %%" \
            $name [expr {1e15 * [dict get $result sum]}] [expr {1e15 * [dict get $second unit]}] \
            [expr {1e15 * [dict get $second wiring]}] [expr {1e15 * [dict get $second sum]}] $difference]
        puts "weights: $name [expr {[llength [dict get $result failures]] ? "FAIL: [join [dict get $result failures] {; }]" : "pass"}]"
    }

    # Units of every cell side by side
    puts "weights: units [join [dict keys $results] { }]"
    foreach cell [cells] {
        set cell [lindex $cell 0]
        puts "weights: [format %-4s $cell] [join [lmap name [dict keys $results] {format %8.4f [dict get $results $name units $cell]}] { }]"
    }
    foreach figure {inl dnl} {
        set name [worst $results $figure]
        puts [format "weights: worst %s %+.4f LSB at %s, limit %.2f LSB" [string toupper $figure] \
            [dict get $results $name $figure] $name [dict get $limits $figure]]
    }
    set failed {}
    dict for {name result} $results {
        if {[llength [dict get $result failures]]} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        puts "weights: FAIL at [join $failed {, }]"
        return 1
    }
    puts "weights: pass"
    return ""
}

package provide eldtrim::weights 0.1
