# LO path measurements against ngspice on one run
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::lo
package require eldtrim::netlist
set cases [file join $root tests cases]
set work [file join $root build tests lo_run]

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run one phase's LO path at tt and read it back both ways
puts "lo_run: one phase's LO path at tt, read by eldtrim and by ngspice's measures"
set corners [eldtrim::kit::corners signoff/scpa.limits.toml]
set files [list header.spice [eldtrim::kit::header [dict get $corners tt]] \
    lo_path_run.sp [eldtrim::handcalc::slurp [file join $cases lo_path_run.sp]]]
foreach name {scpa_sizes.spice scpa_bias.spice cml_buffer.spice cml_to_cmos.spice} {
    lappend files $name [eldtrim::handcalc::slurp [file join $root spice $name]]
}
set log [eldtrim::kit::run $work lo_path_run.sp $files]
set wave [eldtrim::lo::read_wave [file join $work lo_path.txt] {lo lob i_lo}]
set period [expr {1.0 / 0.9e9}]
set duty [eldtrim::lo::duty [dict get $wave time] [dict get $wave lo] 0.6 [expr {4 * $period}] $period]
set current [expr {-[eldtrim::lo::mean [dict get $wave time] [dict get $wave i_lo] [expr {4 * $period}] [expr {5 * $period}]]}]
puts [format "lo_run: duty %.4f %% against %.4f %%, current %.5f mA against %.5f mA" $duty \
    [eldtrim::handcalc::printed $log duty_meas] [expr {1e3 * $current}] [expr {-1e3 * [eldtrim::handcalc::printed $log current_meas]}]]

# The last whole cycle must give the duty of ngspice's crossings in it
test lo_run-1.1 {the duty cycle agrees with ngspice's crossings within 0.05 %} {
    expr {abs($duty - [eldtrim::handcalc::printed $log duty_meas]) < 0.05}
} 1

test lo_run-1.2 {the supply current agrees with ngspice's average within 0.5 %, sign included} {
    set measured [expr {-[eldtrim::handcalc::printed $log current_meas]}]
    expr {$current > 0 && abs($current - $measured) < 0.005 * $measured}
} 1

puts "lo_run: the solver's effort and the netlist reader"

test lo_run-2.1 {the effort of a run from its rusage listing} {
    set text "Transient iterations = 3697\nAccepted timepoints = 1122\nRejected timepoints = 0\nTotal analysis time (seconds) = 30.28\nTransient analysis time = 28.9\n"
    set effort [eldtrim::lo::effort $text]
    list [dict get $effort timepoints] [dict get $effort rejected] [dict get $effort seconds] [dict get $effort total]
} {1122.0 0.0 28.9 30.28}

test lo_run-2.2 {a listing without its timepoints fails} {
    failure {eldtrim::lo::effort "Transient iterations = 3697\nTotal analysis time (seconds) = 30.28\n"}
} {the rusage listing has no 'Accepted timepoints'}

test lo_run-2.3 {a garbled count fails} {
    string match "*not a number*" [failure {eldtrim::lo::effort "Transient iterations = 3697\nAccepted timepoints = 11x2\nRejected timepoints = 0\nTotal analysis time (seconds) = 1\nTransient analysis time = 1\n"}]
} 1

test lo_run-2.4 {subcircuits with continued port lists and parameters} {
    set found [eldtrim::netlist::subcircuits ".subckt one a b c\n+ d w=1u\nX1 a b c d two\n.ends one\n.SUBCKT two p\[1\] p\[0\] q r\n.ends two\n"]
    list [dict keys $found] [join [dict get $found one]] [join [dict get $found two]]
} {{one two} {a b c d} {p[1] p[0] q r}}

test lo_run-2.5 {a subcircuit defined twice fails} {
    failure {eldtrim::netlist::subcircuits ".subckt one a\n.ends\n.subckt one b\n.ends\n"}
} {the netlist defines one twice}

test lo_run-2.6 {the project's top netlist has the ports of the plan} {
    join [dict get [eldtrim::netlist::subcircuits [eldtrim::handcalc::slurp spice/scpa.spice]] scpa]
} {lo_a_p lo_a_n lo_b_p lo_b_n th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] ibias out_p out_n vdd_pa vdd vdd_lo vss}

test lo_run-2.7 {the LO wiring from the table, in fF, and a bad value} {
    set table {lo_wiring 1e-13}
    list [eldtrim::lo::wiring {wiring table} $table] [eldtrim::lo::wiring {wiring 50} $table] \
        [failure {eldtrim::lo::wiring {wiring 5O} $table}] [failure {eldtrim::lo::wiring {wiring -1} $table}] \
        [failure {eldtrim::lo::wiring {wiring table} {}}]
} {1e-13 5e-14 {--wiring must be a capacitance in fF of zero or more, table or auto, not '5O'} {--wiring must be a capacitance in fF of zero or more, table or auto, not '-1'} {the sizing table has no lo_wiring}}

puts "lo_run: runs side by side"

# A deck that prints its own number after a transient of a given length
proc counting_deck {number nanoseconds} {
    return "count $number\nr1 a 0 1k\nv1 a 0 sin(0 1 1g)\n.control\ntran 1p ${nanoseconds}n\necho \"number = $number\"\n.endc\n.end\n"
}

# The first run lasts longest and a full pipe would once have held the others up
test lo_run-3.1 {logs come back in the order of the jobs, whichever ends first} {
    set jobs {}
    foreach {number length} {0 40 1 2 2 2 3 2} {
        lappend jobs [list [file join $work pool j$number] count.sp [list count.sp [counting_deck $number $length]]]
    }
    lmap log [eldtrim::kit::run_all $jobs 2] {expr {int([eldtrim::handcalc::printed $log number])}}
} {0 1 2 3}

test lo_run-3.2 {a broken run among good ones fails, naming its folder} {
    set jobs [list [list [file join $work pool good] count.sp [list count.sp [counting_deck 5 1]]] \
        [list [file join $work pool bad] count.sp [list count.sp "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"]]]
    string match "*pool/bad*" [failure {eldtrim::kit::run_all $jobs 2}]
} 1

test lo_run-3.3 {every run's log ends with its CPU time from the shell} {
    set log [eldtrim::kit::run [file join $work cpu] count.sp [list count.sp [counting_deck 7 2]]]
    list [regexp -line {^CPU time of the run \(seconds\) = [0-9.]+$} $log] [regexp {\d+m[\d.]+s} $log]
} {1 0}

test lo_run-3.4 {the CPU time is read after output that lacks a final newline, and output without it fails} {
    file mkdir [file join $work shell]
    set read [eldtrim::kit::finish [open |[list sh -c {printf 'x = 1'; echo; times}] r] [file join $work shell]]
    set missing [failure {eldtrim::kit::finish [open |[list sh -c {printf 'x = 1\n'; echo}] r] [file join $work shell]}]
    list [regexp {^x = 1\nCPU time of the run \(seconds\) = [0-9.]+\n$} $read] [string match "*CPU time was not printed" $missing]
} {1 1}

cleanupTests
