# Phase sweep against the calibration
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::sweep
package require eldtrim::calibrate
set cases [file join $root tests cases]
set work [file join $root build tests phase_sweep]
file delete -force $work
file mkdir $work

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Write a text file into the work folder and return its path
proc written {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Count the codes of a corner's sweep that have a run
proc swept_count {data corner} {
    lassign [dict get $data $corner swept] first count
    set found 0
    for {set step 0} {$step < $count} {incr step} {
        if {[dict exists $data $corner runs [expr {($first + $step) % 512}]]} {
            incr found
        }
    }
    return $found
}

# Compare a corner's fitted code with the argmin of its swept ratios
proc compared {data corner} {
    lassign [dict get $data $corner swept] first count
    set swept [eldtrim::calibrate::argmin [dict get $data $corner runs] $first $count]
    set fitted [dict get $data $corner fitted]
    if {$swept == $fitted} {
        return agree
    }
    return "fitted $fitted, swept $swept"
}

set good [file join $cases phase_sweep_good.dat]
set text [eldtrim::handcalc::slurp $good]

puts "phase_sweep: the committed sweep in doc/phase_sweep.dat"

test phase_sweep-1.1 {the committed sweep reads, with tt and slow_hot in it} {
    set committed [eldtrim::sweep::read_phase [file join $root doc phase_sweep.dat]]
    list [dict exists $committed tt] [dict exists $committed slow_hot]
} {1 1}

test phase_sweep-1.2 {at least 41 codes were swept at tt} {
    expr {[swept_count $committed tt] >= 41}
} 1

test phase_sweep-1.3 {at tt the fitted code is the argmin of the swept ratios} {
    compared $committed tt
} agree

test phase_sweep-1.4 {at least 41 codes were swept at slow_hot} {
    expr {[swept_count $committed slow_hot] >= 41}
} 1

test phase_sweep-1.5 {at slow_hot the fitted code is the argmin of the swept ratios} {
    compared $committed slow_hot
} agree

puts "phase_sweep: the reader, on the case files"

test phase_sweep-2.1 {a good file gives each corner's fitted code, sweep and runs} {
    set data [eldtrim::sweep::read_phase $good]
    list [dict keys $data] [dict get $data tt fitted] [dict get $data tt swept] [dict size [dict get $data tt runs]] \
        [dict get $data slow_hot fitted] [dict get $data slow_hot swept] [dict get $data tt runs 97]
} {{tt slow_hot} 84 {64 41} 42 88 {68 41} 0.0055}

test phase_sweep-2.2 {a good file agrees at both corners, and slow_hot's tie goes to the lower code} {
    list [compared $data tt] [compared $data slow_hot] [eldtrim::sweep::swept_code $data slow_hot] \
        [expr {[dict get $data slow_hot runs 88] == [dict get $data slow_hot runs 89]}]
} {agree agree 88 1}

test phase_sweep-2.3 {a garbled number fails on its line} {
    failure {eldtrim::sweep::read_phase [file join $cases phase_sweep_garbled.dat]}
} "[file join $cases phase_sweep_garbled.dat]:38: the ratio at code 97 is not a number: '5.5OOOOOe-03'"

test phase_sweep-2.4 {a corner with fewer than 41 codes fails} {
    failure {eldtrim::sweep::read_phase [file join $cases phase_sweep_short.dat]}
} "[file join $cases phase_sweep_short.dat]: corner slow_hot sweeps 31 codes, fewer than 41"

test phase_sweep-2.5 {a corner without its fitted line fails} {
    failure {eldtrim::sweep::read_phase [file join $cases phase_sweep_no_fitted.dat]}
} "[file join $cases phase_sweep_no_fitted.dat]: corner slow_hot has no fitted line"

test phase_sweep-2.6 {a missing file fails} {
    failure {eldtrim::sweep::read_phase [file join $cases phase_sweep_absent.dat]}
} "[file join $cases phase_sweep_absent.dat] cannot be read"

test phase_sweep-2.7 {a hole in a sweep, a code given twice and a sweep off its fitted code fail} {
    list [failure {eldtrim::sweep::parse_phase [string map {"tt 70 5.910000e-03\n" ""} $text]}] \
        [failure {eldtrim::sweep::parse_phase [string map {"tt 70 5.910000e-03\n" "tt 70 5.910000e-03\ntt 70 5.6e-03\n"} $text]}] \
        [failure {eldtrim::sweep::parse_phase [string map {"fitted tt 84" "fitted tt 85"} $text]}]
} {{data: corner tt has no run at code 70 of its sweep} {data:12: code 70 of corner tt is given twice} {data: the sweep of corner tt from code 64 over 41 codes is not centred on its fitted code 85}}

test phase_sweep-2.8 {a code with a leading zero, a ratio of zero, a short line and a file with no run fail} {
    list [failure {eldtrim::sweep::parse_phase [string map {"fitted tt 84" "fitted tt 084"} $text]}] \
        [failure {eldtrim::sweep::parse_phase [string map {"tt 70 5.910000e-03" "tt 70 0"} $text]}] \
        [failure {eldtrim::sweep::parse_phase [string map {"tt 70 5.910000e-03" "tt 70"} $text]}] \
        [failure {eldtrim::sweep::parse_phase "# none\n"}]
} {{data:2: the fitted code must be a phase code from 0 to 511, not '084'} {data:11: the ratio at code 70 must be above zero, not 0.0} {data:11: not a 'corner code ratio' line: tt 70} {data: no run}}

puts "phase_sweep: fitted against swept code"

set differ [eldtrim::sweep::read_phase [file join $cases phase_sweep_differ.dat]]

test phase_sweep-3.1 {a fitted code above the swept code is reported} {
    set result [eldtrim::sweep::agreement $differ tt]
    list [compared $differ tt] [dict get $result agrees] [dict get $result report]
} {{fitted 90, swept 87} 0 {at tt the fitted code 90 is not the swept code 87 (HD3 -56.77 against -73.15 dBc)}}

test phase_sweep-3.2 {a fitted code below the swept code is reported} {
    set result [eldtrim::sweep::agreement $differ slow_hot]
    list [compared $differ slow_hot] [dict get $result agrees] [dict get $result report]
} {{fitted 80, swept 83} 0 {at slow_hot the fitted code 80 is not the swept code 83 (HD3 -55.97 against -68.87 dBc)}}

test phase_sweep-3.3 {codes that agree are reported as such} {
    dict get [eldtrim::sweep::agreement $data tt] report
} {at tt the fitted code 84 is the swept code (HD3 -75.39 dBc)}

puts "phase_sweep: the data file, table and plot, written into $work"

set context [dict create dir build/eldtrim/sweep netlist spice/scpa.spice \
    corners [eldtrim::kit::corners [file join $root signoff scpa.limits.toml]] nominal 85 cycles 5 \
    transients 86 plot [file join $work phase_sweep.svg]]

test phase_sweep-4.1 {the data file is generated and reads back the same} {
    set path [written phase_sweep.dat [eldtrim::sweep::phase_text $data build/eldtrim/sweep]]
    set lines [split [eldtrim::handcalc::slurp $path] \n]
    list [string match "# Generated by 'tclsh eldtrim/eldtrim.tcl sweep' (eldtrim/sweep.tcl)*" [lindex $lines 0]] \
        [expr {"# runs in build/eldtrim/sweep" in $lines}] [expr {[eldtrim::sweep::read_phase $path] eq $data}]
} {1 1 1}

test phase_sweep-4.2 {the table is generated, names its runs without their CPU time and sets the codes side by side} {
    set path [file join $work phase_sweep.rst]
    eldtrim::sweep::phase_table $path $data $context
    set table [eldtrim::handcalc::slurp $path]
    set lines [split $table \n]
    set first [lsearch -exact $lines "   * - offset from fitted"]
    list [string match ".. Generated by 'tclsh eldtrim/eldtrim.tcl sweep' (eldtrim/sweep.tcl)*" [lindex $lines 0]] \
        [string match "*The 86 runs are in ``build/eldtrim/sweep``.*" $table] [regexp -nocase {minute|second|cpu|took} $table] \
        [string match "*The fitted code is the swept code at every corner.*" $table] \
        [lrange $lines [expr {$first + 5}] [expr {$first + 9}]] [expr {".. figure:: phase_sweep.svg" in $lines}]
} {1 1 0 1 {{   * - -20} {     - 64} {     - -41.55} {     - 68} {     - -41.19}} 1}

test phase_sweep-4.3 {the table reports a corner whose codes differ} {
    set path [file join $work phase_sweep_differ.rst]
    eldtrim::sweep::phase_table $path $differ $context
    set table [eldtrim::handcalc::slurp $path]
    list [regexp {at tt the fitted code lies 3 codes above the swept code} $table] \
        [regexp {at slow_hot the fitted code lies 3 codes below the swept code} $table] \
        [llength [lsearch -all -exact [split $table \n] "     - no"]]
} {1 1 2}

test phase_sweep-4.4 {gnuplot renders both corners and their fitted codes} {
    set svg [file join $work phase_sweep.svg]
    eldtrim::sweep::phase_plot $differ $work $svg "Phase sweep of the test case"
    set image [eldtrim::handcalc::slurp $svg]
    set script [eldtrim::handcalc::slurp [file join $work phase_sweep.gp]]
    list [regexp {</svg>\s*$} $image] [regexp {<title>tt</title>} $image] [regexp {<title>slow_hot</title>} $image] \
        [regexp {<title>fitted code at slow_hot</title>} $image] [regexp -line {^set arrow from 90, graph 0 } $script] \
        [regexp -line {^set arrow from 80, graph 0 } $script]
} {1 1 1 1 1 1}

puts "phase_sweep: the command line"

test phase_sweep-5.1 {the defaults sweep 20 codes either side at tt and slow_hot} {
    set options [eldtrim::sweep::phase_options {}]
    list [dict get $options span] [dict get $options corners] [dict get $options width] [dict get $options dir] \
        [dict get $options output-data]
} {20 {tt slow_hot} 8 build/eldtrim/sweep doc/phase_sweep.dat}

test phase_sweep-5.2 {bad options fail} {
    list [failure {eldtrim::sweep::phase_options {--span 15}}] [failure {eldtrim::sweep::phase_options {--corners {tt tt}}}] \
        [failure {eldtrim::sweep::phase_options {--corners fitted}}] [failure {eldtrim::sweep::phase_options {--width 0}}] \
        [failure {eldtrim::sweep::phase_options {--codes 4}}] [failure {eldtrim::sweep::phase_options {--output-plot a.png}}]
} {{--span must be a whole number of codes from 20 to 255, not '15'} {--corners holds tt twice} {--corners holds 'fitted', which cannot name a corner in the data file} {--width must be a whole number of runs from 1 up, not '0'} {unknown option '--codes'} {--output-plot must name an .svg file, not 'a.png'}}

cleanupTests
