# Cell weight tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::weights
set cases [file join $root tests cases]
set work build/tests/weights
file mkdir $work

# Return 1 when a number lies within a relative tolerance of a hand figure
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Ports of the extracted array in its order
set ports {lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
    bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss}

# Weights by cell from units, nominal unless changed
proc units {{changes {}}} {
    set result [dict create]
    foreach cell [eldtrim::weights::cells] {
        dict set result [lindex $cell 0] [expr {double([lindex $cell 2])}]
    }
    dict for {name value} $changes {
        dict set result $name $value
    }
    return $result
}

# Thermometer cells falling linearly from 16 + size to 16 - size
proc ramp {size} {
    set changes {}
    for {set index 0} {$index < 15} {incr index} {
        lappend changes T$index [expr {16.0 + $size * (1.0 - 2.0 * $index / 14.0)}]
    }
    return [units $changes]
}

# Hand weight of a cell of the generated arrays in F
proc hand_wiring {array name} {
    if {[string index $name 0] eq "B"} {
        return [expr {0.35e-15 * (1 << [string index $name 1])}]
    }
    set index [string range $name 1 end]
    if {$array eq "ramp"} {
        return [expr {(5.0 + 0.1 * (14 - $index)) * 1e-15}]
    }
    return [expr {($index in {1 2 13} ? 5.8 : 5.6) * 1e-15}]
}

# Run the command line and return its exit code and output
proc command {args} {
    set code [catch {exec tclsh eldtrim/eldtrim.tcl weights {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        set output [regsub {\nchild process exited abnormally$} $output ""]
        return [list [expr {$status eq "" ? "error" : $status}] $output]
    }
    return [list 0 $output]
}

set corners [eldtrim::kit::corners signoff/scpa.limits.toml]
set unit_tt [expr {1.5e-15 * 1.7 * 1.7 + 40e-18 * 4 * 1.7}]

puts "weights: netlist reading"

test weights-1.1 {a generated array's units, unit side and top-to-plate wiring} {
    set netlist [eldtrim::weights::read_netlist $cases/weights_units.spice]
    set wiring_ok 1
    set units_ok 1
    foreach cell [eldtrim::weights::cells] {
        lassign $cell name port count
        if {![near [dict get $netlist wiring $name] [hand_wiring units $name] 1e-9]} {
            set wiring_ok 0
        }
        if {[dict get $netlist units $name] != $count} {
            set units_ok 0
        }
    }
    list $units_ok $wiring_ok [dict get $netlist side] [dict get $netlist counts] [llength [dict get $netlist ports]]
} {1 1 1.7 {transistors 0 resistors 257 capacitors 41 cell_units 255 other_units 3 sources 19} 24}

test weights-1.2 {a missing netlist fails} {
    failure {eldtrim::weights::read_netlist $cases/weights_nothing.spice}
} "$cases/weights_nothing.spice cannot be read"

test weights-1.3 {a garbled wiring value fails with its line} {
    failure {eldtrim::weights::read_netlist $cases/weights_garbled.spice}
} "$cases/weights_garbled.spice:178: not a number: '3.36e-1s'"

test weights-1.4 {a cell a unit short fails} {
    failure {eldtrim::weights::read_netlist $cases/weights_short.spice}
} "$cases/weights_short.spice: T7 has 15 units on xt7_bp, not 16"

test weights-1.5 {an array of ideal capacitors has no cap_cmim units to check the sum with} {
    failure {eldtrim::weights::read_netlist $cases/weights_ideal.spice}
} "$cases/weights_ideal.spice: T0 has 0 units on xt0_bp, not 16"

test weights-1.6 {a netlist of another subcircuit fails} {
    failure {eldtrim::weights::read_netlist $cases/extracted_header.spice}
} "$cases/extracted_header.spice:3: '.subckt scpa out_p out_n' lies outside the scpa_array subcircuit"

puts "weights: ngspice runs of small arrays"

# Ideal capacitors with a 1.2 V swing: weights are the capacitors themselves
test weights-2.1 {the bench reads the ideal cells' capacitance} {
    set job [eldtrim::weights::job $work/ideal ".temp 27\n.param vdd = 1.2\n" $cases/weights_ideal.spice $ports]
    set log [lindex [eldtrim::kit::run_all [list $job] 1] 0]
    set weights [eldtrim::weights::measure $log 1.2]
    set expected [units]
    set expected [dict map {name value} $expected {expr {$value * 5e-15}}]
    dict set expected T3 81e-15
    dict set expected T9 79.2e-15
    dict set expected B2 20.4e-15
    set wrong {}
    dict for {name value} $expected {
        if {![near [dict get $weights $name] $value 1e-5]} {
            lappend wrong $name [dict get $weights $name]
        }
    }
    set result [eldtrim::weights::judge $weights]
    list $wrong [near [dict get $result sum] 1275.6e-15 1e-5] [near [dict get $result units T3] [expr {81.0 * 255 / 1275.6}] 1e-5]
} {{} 1 1}

# Units of the kit's cap_cmim at tt with their wiring: the measured weights
# and their sum must match the hand figures
test weights-2.2 {a cap_cmim array at tt against 255 model units and its wiring} {
    set netlist [eldtrim::weights::read_netlist $cases/weights_units.spice]
    set corner [dict get $corners tt]
    set job [eldtrim::weights::job $work/units [eldtrim::kit::header $corner] $cases/weights_units.spice [dict get $netlist ports]]
    set log [lindex [eldtrim::kit::run_all [list $job] 1] 0]
    set weights [eldtrim::weights::measure $log 1.2]
    set second [eldtrim::weights::second $netlist [eldtrim::weights::models $corner 1.7]]
    set wrong {}
    foreach cell [eldtrim::weights::cells] {
        lassign $cell name port count
        set hand [expr {$count * $unit_tt + [hand_wiring units $name]}]
        if {![near [dict get $weights $name] $hand 1e-4]} {
            lappend wrong $name [dict get $weights $name] $hand
        }
    }
    set result [eldtrim::weights::judge $weights]
    list $wrong [near [dict get $result sum] [dict get $second sum] 1e-4] \
        [near [dict get $second sum] [expr {255 * $unit_tt + 15 * 5.6e-15 + 3 * 0.2e-15 + 15 * 0.35e-15}] 1e-9] \
        [dict get $result failures]
} {{} 1 1 {}}

puts "weights: bench logs"

# The review's ramp: 16.2 to 15.8 units reads +0.8 LSB at codes 112 to 127
test weights-3.1 {the review's ramp read from a log fails the gate} {
    set log [eldtrim::handcalc::slurp $cases/weights_ramp_log.txt]
    set result [eldtrim::weights::judge [eldtrim::weights::measure $log 1.2]]
    list [near [dict get $result inl] 0.8 1e-4] [dict get $result inl_code] [near [dict get $result units T0] 16.2 1e-5] \
        [dict get $result failures]
} {1 112 1 {{INL +0.800 LSB at code 112 is over 0.40 LSB}}}

test weights-3.2 {a garbled log fails} {
    failure {eldtrim::weights::measure [eldtrim::handcalc::slurp $cases/weights_garbled_log.txt] 1.2}
} {high_t6 is not a number: '1.19998.1'}

test weights-3.3 {a log without a line fails} {
    failure {eldtrim::weights::measure [eldtrim::handcalc::slurp $cases/weights_short_log.txt] 1.2}
} {no line 'low_b2 = number' was printed}

test weights-3.4 {an empty log fails} {
    failure {eldtrim::weights::measure "" 1.2}
} {no line 'rise_t0 = number' was printed}

# Measure a changed copy of the ramp's log, returning its error or the changed cell's weight
proc changed {from to cell} {
    global cases
    set log [eldtrim::handcalc::slurp $cases/weights_ramp_log.txt]
    if {[string first $from $log] < 0} {
        error "the ramp's log holds no '$from'"
    }
    if {[catch {eldtrim::weights::measure [string map [list $from $to] $log] 1.2} result]} {
        return $result
    }
    return [format %.5g [dict get $result $cell]]
}

# Plates within 1 % of vdd of their rails, 12 mV. A weight is the charge
# over the swing: 16.0857 x 4.9 fF x 1.2 V / 1.18801 V on T4 and
# 2 x 4.9 fF x 1.2 V / 1.21197 V on B1.
test weights-3.5 {a bottom plate just short of vdd_pa fails} {
    changed "high_t4 = 1.19998" "high_t4 = 1.18799" T4
} {the bottom plate of T4 went from 2e-07 V to 1.188 V, not from vss to vdd_pa at 1.2 V}

test weights-3.6 {a bottom plate just within vdd_pa passes} {
    changed "high_t4 = 1.19998" "high_t4 = 1.18801" T4
} {7.9614e-14}

test weights-3.7 {a bottom plate just off vss fails} {
    changed "low_b1 = 2e-07" "low_b1 = 0.01201" B1
} {the bottom plate of B1 went from 0.01201 V to 1.2 V, not from vss to vdd_pa at 1.2 V}

test weights-3.8 {a bottom plate just within vss passes} {
    changed "low_b1 = 2e-07" "low_b1 = -0.01199" B1
} {9.703e-15}

# Early charge within 1e-4 of the whole: 9.49e-18 C on T2
test weights-3.9 {a step still moving 1 ns before its end fails} {
    changed "early_t2 = 9.49184e-14" "early_t2 = 9.49089e-14" T2
} {T2 had not settled: 9.49089e-14 C 1 ns before the end of its step and 9.49184e-14 C at its end}

test weights-3.10 {a step settled 1 ns before its end passes} {
    changed "early_t2 = 9.49184e-14" "early_t2 = 9.4909e-14" T2
} {7.91e-14}

# Charge taken back within 1e-3 of the rising one: 4.70e-17 C on B3
test weights-3.11 {a falling step that takes back too little fails} {
    changed "fall_b3 = -4.70392e-14" "fall_b3 = -4.69921e-14" B3
} {B3 took 4.70392e-14 C on its rising step but -4.69921e-14 C on its falling one}

test weights-3.12 {a falling step that takes back nearly all passes} {
    changed "fall_b3 = -4.70392e-14" "fall_b3 = -4.69922e-14" B3
} {3.92e-14}

test weights-3.13 {a step of the wrong sense fails} {
    set log [string map {"rise_t0 = 9.52544e-14" "rise_t0 = -9.52544e-14" "early_t0 = 9.52544e-14" "early_t0 = -9.52544e-14"
        "fall_t0 = -9.52544e-14" "fall_t0 = 9.52544e-14"} [eldtrim::handcalc::slurp $cases/weights_ramp_log.txt]]
    failure {eldtrim::weights::measure $log 1.2}
} {T0's rising step gave the top plate -9.525e-14 C, not a charge above zero}

puts "weights: gate"

test weights-4.1 {INL just past 0.4 LSB fails} {
    set result [eldtrim::weights::judge [ramp 0.10025]]
    list [near [dict get $result inl] 0.401 1e-6] [dict get $result failures]
} {1 {{INL +0.401 LSB at code 112 is over 0.40 LSB}}}

test weights-4.2 {INL just inside 0.4 LSB passes} {
    set result [eldtrim::weights::judge [ramp 0.09975]]
    list [near [dict get $result inl] 0.399 1e-6] [dict get $result failures]
} {1 {}}

test weights-4.3 {DNL just past 0.3 LSB fails} {
    set result [eldtrim::weights::judge [units {T5 15.699 T6 16.301}]]
    list [near [dict get $result dnl] -0.301 1e-6] [near [dict get $result inl] -0.301 1e-6] [dict get $result failures]
} {1 1 {{DNL -0.301 LSB at code 96 is over 0.30 LSB}}}

test weights-4.4 {DNL just inside 0.3 LSB passes} {
    set result [eldtrim::weights::judge [units {T5 15.701 T6 16.299}]]
    list [near [dict get $result dnl] -0.299 1e-6] [dict get $result failures]
} {1 {}}

# INL of +0.2 LSB at code 16 and -0.3 LSB at code 96, then -0.3 at 16 and +0.2 at 96
test weights-4.5 {a larger negative INL after a smaller positive one is the worst} {
    set result [eldtrim::weights::judge [units {T0 16.2 T1 15.8 T5 15.7 T6 16.3}]]
    list [near [dict get $result inl] -0.3 1e-6] [dict get $result inl_code]
} {1 96}

test weights-4.6 {a larger negative INL before a smaller positive one is the worst} {
    set result [eldtrim::weights::judge [units {T0 15.7 T1 16.3 T5 16.2 T6 15.8}]]
    list [near [dict get $result inl] -0.3 1e-6] [dict get $result inl_code]
} {1 16}

# DNL of +0.2 LSB at code 8 and -0.1 at 16, then +0.1 at 8 and -0.2 at 16
test weights-4.7 {a larger DNL at the binary carry than at the first thermometer step is the worst} {
    set result [eldtrim::weights::judge [units {B2 3.9 B3 8.1 T0 15.9 T1 16.1}]]
    list [near [dict get $result dnl] 0.2 1e-6] [dict get $result dnl_code]
} {1 8}

test weights-4.8 {a larger DNL at the first thermometer step than at the binary carry is the worst} {
    set result [eldtrim::weights::judge [units {B2 3.95 B3 8.05 T0 15.8 T1 16.15 T2 16.05}]]
    list [near [dict get $result dnl] -0.2 1e-6] [dict get $result dnl_code]
} {1 16}

test weights-4.9 {the worst corner, larger one second} {
    eldtrim::weights::worst {tt {inl 0.2} slow_hot {inl -0.35}} inl
} {slow_hot}

test weights-4.10 {the worst corner, larger one first} {
    eldtrim::weights::worst {tt {inl -0.35} slow_hot {inl 0.2}} inl
} {tt}

test weights-4.11 {a missing cell fails} {
    failure {eldtrim::weights::judge [dict remove [units] B2]}
} {no weight for B2}

test weights-4.12 {a weight of zero fails} {
    failure {eldtrim::weights::judge [units {T8 0}]}
} {the weight of T8 is 0.0, not above zero}

puts "weights: second calculation"

# CJ s^2 + 4 CJSW s with cap_carea scaled by the corner, times 1 + TC1 dT + TC2 dT^2
test weights-5.1 {the unit of cap_cmim at each corner} {
    set hand [dict create tt $unit_tt \
        slow_hot [expr {(1.1 * 1.5e-15 * 1.7 * 1.7 + 40e-18 * 4 * 1.7) * (1 + 3.6e-6 * 98 + 2e-9 * 98 * 98)}] \
        fast_cold [expr {(0.9 * 1.5e-15 * 1.7 * 1.7 + 40e-18 * 4 * 1.7) * (1 - 3.6e-6 * 67 + 2e-9 * 67 * 67)}]]
    lmap name {tt slow_hot fast_cold} {near [eldtrim::weights::models [dict get $corners $name] 1.7] [dict get $hand $name] 1e-9}
} {1 1 1}

test weights-5.2 {the hand sum is 255 units and the wiring} {
    set netlist [eldtrim::weights::read_netlist $cases/weights_ramp.spice]
    set second [eldtrim::weights::second $netlist 4.6e-15]
    list [near [dict get $second sum] [expr {255 * 4.6e-15 + 15 * 5.7e-15 + 15 * 0.35e-15}] 1e-9] \
        [near [dict get $second cells T0] [expr {16 * 4.6e-15 + 6.4e-15}] 1e-9] \
        [near [dict get $second cells B1] [expr {2 * 4.6e-15 + 0.7e-15}] 1e-9]
} {1 1 1}

test weights-5.3 {a kit folder without the models fails} {
    failure {eldtrim::weights::models [dict get $corners tt] 1.7 $cases/nokit}
} "$cases/nokit/cornerCAP.lib cannot be read"

# Sum within 0.5 % of the hand sum either way
test weights-5.4 {a sum just over 0.5 % above the hand sum fails} {
    set compared [eldtrim::weights::compare 100.501 100]
    list [near [dict get $compared difference] 0.501 1e-9] [dict get $compared failures]
} {1 {{the weights sum to +0.501 % off the model's units and the wiring, over 0.5 %}}}

test weights-5.5 {a sum just within 0.5 % below the hand sum passes} {
    dict get [eldtrim::weights::compare 99.501 100] failures
} {}

test weights-5.6 {a sum just over 0.5 % below the hand sum fails} {
    dict get [eldtrim::weights::compare 99.499 100] failures
} {{the weights sum to -0.501 % off the model's units and the wiring, over 0.5 %}}

test weights-5.7 {a sum half the hand sum fails} {
    llength [dict get [eldtrim::weights::compare 50 100] failures]
} {1}

puts "weights: command line"

test weights-6.1 {an unknown option fails} {
    lassign [command --corner tt] code output
    list $code [string match "*unknown option '--corner'*" $output]
} {1 1}

test weights-6.2 {a missing netlist fails} {
    lassign [command --netlist $cases/weights_nothing.spice --run $work/missing] code output
    list $code [string match "*weights_nothing.spice cannot be read*" $output]
} {1 1}

test weights-6.3 {an unknown corner fails} {
    lassign [command --netlist $cases/weights_units.spice --corners nokit --run $work/nokit] code output
    list $code [string match "*the spec has no corner nokit*" $output]
} {1 1}

test weights-6.4 {the generated array passes at tt} {
    lassign [command --netlist $cases/weights_units.spice --corners tt --run $work/main_units] code output
    set lines [split $output "\n"]
    set difference [lindex [regexp -inline -line {^weights: tt sum .* difference (\S+) %$} $output] 1]
    list $code [lindex $lines end] [llength [lsearch -all $lines "weights: tt T*"]] \
        [llength [lsearch -all $lines "weights: tt B*"]] [expr {abs($difference) < 0.001}]
} {0 {weights: pass} 15 4 1}

test weights-6.5 {a ramp of wiring prints every figure and then fails} {
    lassign [command --netlist $cases/weights_ramp.spice --corners tt --run $work/main_ramp] code output
    set lines [split $output "\n"]
    list $code [lindex $lines end] [llength [lsearch -all $lines "weights: tt INL +0.5*LSB at code 1*"]] \
        [llength [lsearch -all $lines "weights: worst INL*"]]
} {1 {weights: FAIL at tt} 1 1}

cleanupTests
