# Sizing check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::check
set cases [file join $root tests cases]
set work build/tests/check

# Return 1 when two numbers agree to a part in 1e9
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Judge one figure with no level and return its pass flag
proc verdict {name derived simulated} {
    set rows [eldtrim::check::judge [dict create $name $derived] [dict create $name $simulated] 1.2 {}]
    dict get [lindex $rows 0] pass
}

# Judge the levels of one k1 cell at 1.2 V and return their pass flags
proc level_verdicts {up down} {
    set rows [eldtrim::check::judge {} [dict create k1_bp_up_v $up k1_bp_down_v $down] 1.2 1]
    lmap row $rows {dict get $row pass}
}

# Read the logs of a whole run from the cases, leaving out any named one
proc case_logs {args} {
    global cases
    set logs [dict create]
    foreach {run name} {unit check_unit.out k1 check_switch_k1.out k16 check_switch_k16.out rise check_rise.out
            cml check_cml.out} {
        dict set logs $run [eldtrim::handcalc::slurp [file join $cases $name]]
    }
    foreach {run name} $args {
        if {$name eq ""} {
            dict unset logs $run
        } else {
            dict set logs $run [eldtrim::handcalc::slurp [file join $cases $name]]
        }
    }
    return $logs
}

# Run the command and return its exit code and output
proc run_command {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root eldtrim eldtrim.tcl] check-sizes {*}$args 2>@1} output]
    if {$code} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "the command could not be started: $output"
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Pick the printed rows of a run as a dict of name to pass or FAIL
proc printed_rows {output} {
    set rows [dict create]
    foreach {line name verdict} [regexp -all -inline -line {^check-sizes: (\S+)\s+derived .* (pass|FAIL)$} $output] {
        dict set rows $name $verdict
    }
    return $rows
}

# Verdicts of the printed rows whose names match a pattern
proc verdicts_of {pattern} {
    global real_rows
    set found [dict filter $real_rows key $pattern]
    if {[dict size $found] == 0} {
        error "the run printed no row matching $pattern"
    }
    return $found
}

set design {side 2.0 cml_itail 300e-6 cml_rppd_l 4.27 cells {
    1 {k 1 sw_wn 0.5 sw_nfn 1 sw_wp 1.0 sw_nfp 1 pre2_wn 0.25 pre2_nfn 1 pre2_wp 0.5 pre2_nfp 1
        pre1_wn 0.25 pre1_wp 0.25 nand_wn 0.25 nand_wp 0.25}
    16 {k 16 sw_wn 8.0 sw_nfn 1 sw_wp 16.0 sw_nfp 2 pre2_wn 4.0 pre2_nfn 1 pre2_wp 8.0 pre2_nfp 1
        pre1_wn 4.0 pre1_wp 4.0 nand_wn 4.0 nand_wp 4.0}}}
set devices {nmos_ron_ohm_um 600.0 pmos_ron_ohm_um 1800.0 nmos_drain_ff_um 1.0 pmos_drain_ff_um 0.8
    nmos_gate_ff_um 2.0 pmos_gate_ff_um 2.0 nmos_edge_ohm_um 1200.0 pmos_edge_ohm_um 3600.0
    rppd_ohm_um 256.0 rppd_ends_ohm 70.0}
set coefficients {area 1.5e-15 perimeter 40e-18}

puts "check: options and netlist reading"

test check-1.1 {the defaults} {
    eldtrim::check::options {}
} {table spice/scpa_sizes.spice spec signoff/scpa.limits.toml run build/eldtrim/check-sizes}

test check-1.2 {every option is taken} {
    eldtrim::check::options {--run a --spec b --table c}
} {table c spec b run a}

test check-1.3 {an unknown option fails} {
    failure {eldtrim::check::options {--tables a}}
} {unknown option '--tables'}

test check-1.4 {a last option without its value fails} {
    failure {eldtrim::check::options {--table a --run}}
} {option --run has no value}

test check-1.5 {an option followed by another fails} {
    failure {eldtrim::check::options {--table --run a}}
} {option --table has no value}

test check-1.6 {an empty value fails} {
    failure {eldtrim::check::options {--spec {}}}
} {option --spec has an empty value}

test check-1.7 {a bad option through the command line} {
    run_command --corner tt
} {1 {eldtrim check-sizes: unknown option '--corner'}}

test check-1.8 {the switch cells of the project's netlist} {
    eldtrim::check::switch_cells [eldtrim::handcalc::slurp spice/scpa_switch.spice]
} {1 2 4 8 16}

test check-1.9 {a netlist without the k1 cell fails} {
    failure {eldtrim::check::switch_cells [eldtrim::handcalc::slurp $cases/check_switch_no_k1.spice]}
} {the switch netlist defines no scpa_switch_k1}

test check-1.10 {a cell defined twice fails} {
    failure {eldtrim::check::switch_cells [eldtrim::handcalc::slurp $cases/check_switch_twice.spice]}
} {the switch netlist defines scpa_switch_k1 twice}

puts "check: hand figures on synthetic sizes"

# A unit of 2 um at 1.5 fF/um2 and 40 aF/um is 6.32 fF. The k1 edges run
# through loads of 1.65, 1.95, 3.65 and 8.45 fF (the unit, 1.3 fF of switch
# drains and 0.83 fF of plate wiring) with step edges of twice R C: rising
# 15.84, 28.08, 17.52 and 30.42 ps, falling 23.76, 9.36, 26.28 and 20.28 ps.
# From a 30 ps LO, each output is sqrt(step^2 + (input / 2)^2), so the
# bottom plate rises in 32.540 ps and falls in 24.531 ps. The CML load is
# 256 x 4.27 + 70 = 1163.12 ohm, so 300 uA swings it 0.348936 V.
test check-2.1 {hand figures of a known design} {
    set saved $eldtrim::size::lo_edge
    set eldtrim::size::lo_edge 30e-12
    set figures [eldtrim::check::hand $design $devices $coefficients {1 16}]
    set eldtrim::size::lo_edge $saved
    list [near [dict get $figures unit_c_ff] 6.32] [near [dict get $figures k1_ron_up_ohm] 1800.0] \
        [near [dict get $figures k1_ron_down_ohm] 1200.0] [near [dict get $figures k16_ron_up_ohm] 112.5] \
        [near [dict get $figures k16_ron_down_ohm] 75.0] [expr {abs([dict get $figures k1_rise_ps] - 32.5397) < 1e-3}] \
        [expr {abs([dict get $figures k1_fall_ps] - 24.5306) < 1e-3}] [near [dict get $figures cml_tail_ua] 300.0] \
        [near [dict get $figures cml_swing_op_v] 0.348936] [near [dict get $figures cml_swing_tran_v] 0.348936]
} {1 1 1 1 1 1 1 1 1 1}

test check-2.6 {a CML tail of zero fails} {
    set dead $design
    dict set dead cml_itail 0
    failure {eldtrim::check::hand $dead $devices $coefficients {1 16}}
} {cml_itail must be above zero: 0}

test check-2.2 {a cell the table lacks fails} {
    failure {eldtrim::check::hand $design $devices $coefficients {1 4}}
} {the sizing table has no switch cell of 4 units}

test check-2.3 {a switch width of zero fails} {
    set narrow $design
    dict set narrow cells 16 sw_wp 0
    failure {eldtrim::check::hand $narrow $devices $coefficients {1 16}}
} {k16_sw_wp must be above zero: 0}

test check-2.4 {the probe takes the larger resistance in either order} {
    list [near [eldtrim::check::probe_current 1000 2000] 5e-6] [near [eldtrim::check::probe_current 2000 1000] 5e-6]
} {1 1}

test check-2.5 {a probe on a resistance of zero fails} {
    failure {eldtrim::check::probe_current 0 1000}
} {pull-up resistance must be above zero: 0}

puts "check: figures out of ngspice logs"

test check-3.1 {every figure of a whole run} {
    set figures [eldtrim::check::measured [case_logs] {1 16}]
    list [dict size $figures] [near [dict get $figures unit_c_ff] 6.951] [near [dict get $figures k1_ron_down_ohm] 1789.78] \
        [near [dict get $figures k16_bp_down_v] 7.76796e-8] [near [dict get $figures k1_rise_ps] 47.2669] \
        [near [dict get $figures k1_fall_ps] 65.6538] [near [dict get $figures cml_tail_ua] 287.816] \
        [near [dict get $figures cml_swing_tran_v] 0.373871]
} {15 1 1 1 1 1 1 1}

test check-3.2 {a run that left no log fails} {
    failure {eldtrim::check::measured [case_logs rise {}] {1 16}}
} {the rise run left no log}

test check-3.3 {an empty log fails} {
    set logs [case_logs]
    dict set logs unit {}
    failure {eldtrim::check::measured $logs {1 16}}
} {the unit run: no line 'unit_c_ff = number' was printed}

test check-3.4 {a log that stops before its last figures fails} {
    failure {eldtrim::check::measured [case_logs k16 check_switch_missing.out] {1 16}}
} {the k16 run: no line 'ron_down_ohm = number' was printed}

test check-3.5 {a figure that ngspice left unsubstituted fails} {
    failure {eldtrim::check::measured [case_logs k1 check_switch_garbled.out] {1 16}}
} {the k1 run: ron_down_ohm is not a number: '$ron_down'}

test check-3.6 {a figure that is not finite fails} {
    failure {eldtrim::check::measured [case_logs rise check_rise_nan.out] {1 16}}
} {the rise run: rise_ps is not finite: 'nan'}

test check-3.8 {a CML log that stops before its transient fails} {
    failure {eldtrim::check::measured [case_logs cml check_cml_missing.out] {1 16}}
} {the cml run: no line 'swing_tran_v = number' was printed}

test check-3.7 {a missing case log fails} {
    string match "*check_absent.out cannot be read" [failure {case_logs unit check_absent.out}]
} 1

puts "check: tolerances, 0.5 % unit, 3 % on-resistance, 20 % edges, 1 % of the supply on levels, 10 % CML tail and swing, 15 % transient swing"

test check-4.1 {unit capacitance just inside its tolerance, both ways} {
    list [verdict unit_c_ff 10.0 10.049] [verdict unit_c_ff 10.0 9.951]
} {1 1}

test check-4.2 {unit capacitance just past its tolerance, both ways} {
    list [verdict unit_c_ff 10.0 10.051] [verdict unit_c_ff 10.0 9.949]
} {0 0}

test check-4.3 {on-resistance just inside its tolerance, both ways} {
    list [verdict k1_ron_up_ohm 100.0 102.99] [verdict k1_ron_up_ohm 100.0 97.01] \
        [verdict k16_ron_down_ohm 100.0 102.99] [verdict k16_ron_down_ohm 100.0 97.01]
} {1 1 1 1}

test check-4.4 {on-resistance just past its tolerance, both ways} {
    list [verdict k1_ron_up_ohm 100.0 103.01] [verdict k1_ron_up_ohm 100.0 96.99] \
        [verdict k16_ron_down_ohm 100.0 103.01] [verdict k16_ron_down_ohm 100.0 96.99]
} {0 0 0 0}

test check-4.5 {edges just inside their tolerance, both ways} {
    list [verdict k1_rise_ps 100.0 119.99] [verdict k1_rise_ps 100.0 80.01] \
        [verdict k1_fall_ps 100.0 119.99] [verdict k1_fall_ps 100.0 80.01]
} {1 1 1 1}

test check-4.6 {edges just past their tolerance, both ways} {
    list [verdict k1_rise_ps 100.0 120.01] [verdict k1_rise_ps 100.0 79.99] \
        [verdict k1_fall_ps 100.0 120.01] [verdict k1_fall_ps 100.0 79.99]
} {0 0 0 0}

test check-4.17 {CML tail and swing just inside their tolerances, both ways} {
    list [verdict cml_tail_ua 300.0 329.9] [verdict cml_tail_ua 300.0 270.1] \
        [verdict cml_swing_op_v 0.35 0.3849] [verdict cml_swing_op_v 0.35 0.3151] \
        [verdict cml_swing_tran_v 0.35 0.4024] [verdict cml_swing_tran_v 0.35 0.2976]
} {1 1 1 1 1 1}

test check-4.18 {CML tail and swing just past their tolerances, both ways} {
    list [verdict cml_tail_ua 300.0 330.1] [verdict cml_tail_ua 300.0 269.9] \
        [verdict cml_swing_op_v 0.35 0.3851] [verdict cml_swing_op_v 0.35 0.3149] \
        [verdict cml_swing_tran_v 0.35 0.4026] [verdict cml_swing_tran_v 0.35 0.2974]
} {0 0 0 0 0 0}

test check-4.16 {swapped rise and fall of the project's k1 fail} {
    list [verdict k1_rise_ps 43.04 65.65] [verdict k1_fall_ps 61.21 47.27]
} {0 0}

test check-4.7 {levels just inside their limits, both ways} {
    list {*}[level_verdicts 1.1881 0.0119] {*}[level_verdicts 1.2119 -0.0119]
} {1 1 1 1}

test check-4.8 {levels just past their limits, both ways} {
    list {*}[level_verdicts 1.1879 0.0121] {*}[level_verdicts 1.2121 -0.0121]
} {0 0 0 0}

test check-4.9 {a cell left in the wrong state fails} {
    level_verdicts 0.0 1.2
} {0 0}

test check-4.10 {a figure the simulation did not give fails} {
    failure {eldtrim::check::judge {k1_rise_ps 30.0} {k1_ron_up_ohm 1500.0} 1.2 {}}
} {the simulation gave no k1_rise_ps}

test check-4.11 {a missing level fails} {
    failure {eldtrim::check::judge {} {k1_bp_up_v 1.2} 1.2 1}
} {the simulation gave no k1_bp_down_v}

test check-4.12 {a figure without a tolerance fails} {
    failure {eldtrim::check::judge {k1_gate_fall_ps 50.0} {k1_gate_fall_ps 50.0} 1.2 {}}
} {no tolerance is set for k1_gate_fall_ps}

test check-4.13 {the worst row in either order} {
    set small {name small error 0.10 tolerance 0.15}
    set large {name large error -0.20 tolerance 0.25}
    list [dict get [eldtrim::check::worst [list $small $large]] name] \
        [dict get [eldtrim::check::worst [list $large $small]] name]
} {large large}

test check-4.14 {the worst row is the one nearest its own tolerance} {
    set wide {name wide error 0.30 tolerance 0.50}
    set tight {name tight error -0.004 tolerance 0.005}
    list [dict get [eldtrim::check::worst [list $wide $tight]] name] \
        [dict get [eldtrim::check::worst [list $tight $wide]] name]
} {tight tight}

test check-4.15 {no row to pick from fails} {
    failure {eldtrim::check::worst {}}
} {no compared figure}

puts "check: runs that cannot be made"

test check-5.1 {a missing table fails} {
    lassign [run_command --table $cases/check_absent.spice --run $work/absent] code output
    list $code [string match "*check_absent.spice cannot be read" $output]
} {1 1}

test check-5.2 {a limits file without tt fails} {
    lassign [run_command --spec $cases/check_spec_no_tt.toml --run $work/no_tt] code output
    list $code [string match "*check_spec_no_tt.toml has no corner tt" $output]
} {1 1}

test check-5.3 {a kit that is not there fails} {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root $work nokit]
    try {
        lassign [run_command --run $work/nokit_run] code output
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $code [string match "*the kit has no *nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $output]
} {1 1}

test check-5.4 {a missing ngspice fails} {
    file mkdir $work/empty_path
    set saved $env(PATH)
    set env(PATH) [file join $root $work empty_path]
    try {
        lassign [run_command --run $work/no_ngspice] code output
    } finally {
        set env(PATH) $saved
    }
    list $code [string match "*ngspice could not be started*" $output]
} {1 1}

puts "check: check-sizes on spice/scpa_sizes.spice at tt"
set started [clock milliseconds]
lassign [run_command --run $work/run] real_code real_output
set real_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts $real_output
puts "check: exit code $real_code after $real_seconds s"
set real_rows [printed_rows $real_output]

test check-6.1 {the run prints every figure} {
    lsort [dict keys $real_rows]
} {cml_swing_op_v cml_swing_tran_v cml_tail_ua k16_bp_down_v k16_bp_up_v k16_ron_down_ohm k16_ron_up_ohm k1_bp_down_v k1_bp_up_v k1_fall_ps k1_rise_ps k1_ron_down_ohm k1_ron_up_ohm k2_bp_down_v k2_bp_up_v k2_ron_down_ohm k2_ron_up_ohm k4_bp_down_v k4_bp_up_v k4_ron_down_ohm k4_ron_up_ohm k8_bp_down_v k8_bp_up_v k8_ron_down_ohm k8_ron_up_ohm unit_c_ff}

test check-6.2 {the unit capacitance passes} {
    verdicts_of unit_*
} {unit_c_ff pass}

test check-6.3 {the on-resistance of every switch cell passes} {
    verdicts_of *_ron_*
} {k1_ron_up_ohm pass k1_ron_down_ohm pass k2_ron_up_ohm pass k2_ron_down_ohm pass k4_ron_up_ohm pass k4_ron_down_ohm pass k8_ron_up_ohm pass k8_ron_down_ohm pass k16_ron_up_ohm pass k16_ron_down_ohm pass}

test check-6.4 {every cell sits at its rails} {
    verdicts_of *_bp_*
} {k1_bp_up_v pass k1_bp_down_v pass k2_bp_up_v pass k2_bp_down_v pass k4_bp_up_v pass k4_bp_down_v pass k8_bp_up_v pass k8_bp_down_v pass k16_bp_up_v pass k16_bp_down_v pass}

test check-6.9 {the CML tail and swing pass} {
    verdicts_of cml_*
} {cml_tail_ua pass cml_swing_op_v pass cml_swing_tran_v pass}

test check-6.5 {the k1 edges pass} {
    list [verdicts_of *_rise_*] [verdicts_of *_fall_*]
} {{k1_rise_ps pass} {k1_fall_ps pass}}

test check-6.6 {the exit code follows the rows} {
    expr {($real_code != 0) == ("FAIL" in [dict values $real_rows])}
} 1

test check-6.7 {the command passes on the project's table} {
    set real_code
} 0

cleanupTests
