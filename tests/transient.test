# Transient settings and stand-in study tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::transient

# Return 1 when a number lies within a relative tolerance of a hand figure
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set period [expr {1.0 / 0.9e9}]

puts "transient: settings and the deck lines they give"

test transient-1.1 {the chosen settings, and one changed} {
    list [eldtrim::transient::settings] [dict get [eldtrim::transient::settings {solver klu}] solver]
} [list $eldtrim::transient::chosen klu]

test transient-1.2 {bad settings fail} {
    list [failure {eldtrim::transient::settings {step 1e-12}}] [failure {eldtrim::transient::settings {maxstep -1e-12}}] \
        [failure {eldtrim::transient::settings {solver sparse}}] [failure {eldtrim::transient::settings {cycles 2}}] \
        [failure {eldtrim::transient::settings {reltol 1e-4x}}] [failure {eldtrim::transient::settings {start cold}}]
} {{unknown transient setting 'step'} {the maximum step must be a time above zero or empty, not '-1e-12'} {the solver must be default or klu, not 'sparse'} {a transient of 2 cycles is shorter than 2Q + 1 = 3 cycles} {reltol must be a number above zero or empty, not '1e-4x'} {the start must be rest or steady, not 'cold'}}

# A thousandth of the period is 1.111 ps; 5 cycles and two samples stop at 5.5578 ns
test transient-1.3 {options and the transient line} {
    eldtrim::transient::control_lines [eldtrim::transient::settings {maxstep 2e-12 solver klu reltol 1e-4}] $period
} {{{.options klu} {.options reltol=1e-4}} {tran 1.111111111e-12 5.557777778e-09 0 2e-12}}

test transient-1.4 {no maximum step leaves the fourth field out} {
    lindex [eldtrim::transient::control_lines [eldtrim::transient::settings {maxstep {}}] $period] 1
} {tran 1.111111111e-12 5.557777778e-09 0}

test transient-1.5 {named settings, and an unknown name} {
    list [dict get [eldtrim::transient::named k2] maxstep] [dict get [eldtrim::transient::named d5] solver] \
        [failure {eldtrim::transient::named k3}]
} {2e-12 default {unknown setting 'k3', not one of ref, fine, k1, k2, k5, d5, fine1, free, freed}}

puts "transient: the network and the bench"

# 2.8 pF at 0.9 GHz: R_opt 1 / (w C) = 63.157 ohm, L 1 / (w^2 C) = 11.169 nH,
# turns sqrt(100 / 126.31) = 0.88976
test transient-2.1 {the stated network at Q = 1} {
    set network [eldtrim::transient::network 2.8e-12]
    list [near [dict get $network ropt] 63.1567 1e-5] [near [dict get $network inductance] 11.16856e-9 1e-5] \
        [near [dict get $network turns] 0.889765 1e-5]
} {1 1 1}

set ports {lo_ap lo_an lo_bp lo_bn d_ap0 d_ap1 d_an0 d_an1 d_bp0 d_bp1 d_bn0 d_bn1 top_p top_n vdd vdd_pa vss}
set network [eldtrim::transient::network 2.8e-12]

test transient-2.2 {code 10 turns on the first ten slices of each group} {
    set bench [eldtrim::transient::standin_bench $ports $network 10 85 {}]
    list [regexp -all -line {^vd_\w+ \S+ 0 \{vdd\}$} $bench] [regexp -all -line {^vd_\w+ \S+ 0 0$} $bench] \
        [regexp -line {^vd_ap9 d_ap9 0 \{vdd\}$} $bench] [regexp -line {^vd_bn10 d_bn10 0 0$} $bench]
} {40 36 1 1}

test transient-2.3 {the block takes its ports in order, with vss on ground} {
    set bench [eldtrim::transient::standin_bench $ports $network 0 85 {}]
    regexp -line {^xdut .*$} $bench line
    set line
} {xdut lo_ap lo_an lo_bp lo_bn d_ap0 d_ap1 d_an0 d_an1 d_bp0 d_bp1 d_bn0 d_bn1 top_p top_n vdd vdd_pa 0 scpa_standin}

# Phase code 85 lags by 85 / 512 of 1.1111 ns, 184.46 ps, and the N sides start high
test transient-2.4 {the LOs: phase B lags by the code, the N sides are the complements} {
    set bench [eldtrim::transient::standin_bench $ports $network 0 85 {}]
    regexp -line {^vlo_bp lo_bp 0 pulse\(0 \{vdd\} (\S+) } $bench -> delay_b
    regexp -line {^vlo_an lo_an 0 pulse\(\{vdd\} 0 (\S+) } $bench -> delay_an
    list [near $delay_b 184.4618e-12 1e-5] $delay_an
} {1 0}

# Top plates at +0.1 and -0.1 V hold 0.2 / 126.31 = 1.5834 mA through the
# inductors at the operating point, so sources of 2 mA wanted give 0.4166 mA
# and -0.4166 mA.
test transient-2.5 {the near-steady start allows for the current of the .ic clamp} {
    set bench [eldtrim::transient::standin_bench $ports $network 19 85 {top_p 0.1 top_n -0.1 current_p 2e-3 current_n -2e-3}]
    regexp -line {^istart_p out_p top_p pwl\(0 (\S+) 1p 0\)$} $bench -> source_p
    regexp -line {^istart_n out_n top_n pwl\(0 (\S+) 1p 0\)$} $bench -> source_n
    list [regexp -line {^\.ic v\(top_p\)=0.1 v\(top_n\)=-0.1$} $bench] [near $source_p 0.41661e-3 1e-3] [near $source_n -0.41661e-3 1e-3]
} {1 1 1}

test transient-2.6 {a start from rest sets no state} {
    set bench [eldtrim::transient::standin_bench $ports $network 19 85 {}]
    list [string match *.ic* $bench] [string match *istart* $bench]
} {0 0}

puts "transient: comparison with the reference"

# Runs on a line of 1 mV a unit: 0, 144, 160 and 304 mV, with H3 at -50 dBc of H1
proc runs {{changes {}}} {
    set table [dict create]
    foreach {name amplitude} {c0 0.0 c9 0.144 c10 0.160 c19 0.304 hd3 0.300} {
        dict set table $name [dict create h1 [list $amplitude 0.0] h3 [list 0.0 [expr {$amplitude * 0.00316}]]]
    }
    dict for {key value} $changes {
        dict set table {*}$key $value
    }
    return $table
}

test transient-3.1 {the reference against itself is accepted with no change} {
    set result [eldtrim::transient::compare [runs] [runs]]
    list [dict get $result accepted] [dict get $result dnl_change] [dict get $result h1_change_pct]
} {1 0.0 0.0}

# 0.021 LSB at code 10 is 0.021 mV; 0.019 LSB passes
test transient-3.2 {INL at code 10 just past and just inside 0.02 LSB, both signs} {
    lmap amplitude {0.160021 0.159979 0.160019 0.159981} {
        dict get [eldtrim::transient::compare [runs [list {c10 h1} [list $amplitude 0.0]]] [runs]] accepted
    }
} {0 0 1 1}

# Full code 0.0501 % off turns INL too, so the change is put in the phase:
# 0.304 x 5.01e-4 = 1.523e-4 V in quadrature moves H1 by 0.0501 % and its size by 4 ppm
test transient-3.3 {H1 at full code just past and just inside 0.05 %} {
    list [dict get [eldtrim::transient::compare [runs [list {c19 h1} {0.304 1.523e-4}]] [runs]] accepted] \
        [dict get [eldtrim::transient::compare [runs [list {c19 h1} {0.304 1.5e-4}]] [runs]] accepted]
} {0 1}

# H3 moved by 3.2e-4 of H1 is -69.9 dBc; by 3.1e-4, -70.2 dBc
test transient-3.4 {complex H3 just past and just inside -70 dBc, in either full-code case} {
    list [dict get [eldtrim::transient::compare [runs [list {hd3 h3} [list [expr {0.3 * 3.2e-4}] [expr {0.3 * 0.00316}]]]] [runs]] accepted] \
        [dict get [eldtrim::transient::compare [runs [list {c19 h3} [list [expr {0.304 * 3.2e-4}] [expr {0.304 * 0.00316}]]]] [runs]] accepted] \
        [dict get [eldtrim::transient::compare [runs [list {hd3 h3} [list [expr {0.3 * 3.1e-4}] [expr {0.3 * 0.00316}]]]] [runs]] accepted]
} {0 0 1}

test transient-3.5 {a missing case fails} {
    set short [runs]
    dict unset short c9
    list [failure {eldtrim::transient::compare $short [runs]}] [failure {eldtrim::transient::compare [runs] $short}]
} {{no run of case c9} {no run of case c9}}

# H1 at full code moved by 1.523e-4 V in quadrature is 0.0501 %, and the HD3
# case's H3 moved by 3.2e-4 of its H1 is -69.9 dBc
test transient-3.6 {the full-code comparison takes c19 and hd3 alone and gives their changes} {
    set full [dict filter [runs] key c19 hd3]
    set same [eldtrim::transient::compare_full $full $full]
    set moved [eldtrim::transient::compare_full [runs [list {c19 h1} {0.304 1.523e-4} {hd3 h3} [list [expr {0.3 * 3.2e-4}] [expr {0.3 * 0.00316}]]]] [runs]]
    list [dict get $same partial] [dict get $same accepted] [dict get $same h1_change_pct] [dict get $same h3_change_dbc] \
        [near [dict get $moved h1_change_pct] 0.0500987 1e-5] [near [dict get $moved h3_change_dbc] [expr {20.0 * log10(3.2e-4)}] 1e-6]
} {1 0 0.0 -400.0 1 1}

test transient-3.7 {a full-code comparison without a full-code case fails} {
    set short [runs]
    dict unset short hd3
    list [failure {eldtrim::transient::compare_full $short [runs]}] [failure {eldtrim::transient::compare_full [runs] $short}]
} {{no run of case hd3} {no run of case hd3}}

puts "transient: fewest settled cycles"

# A 0.5 V fundamental that steps by 2 %, then 0.2 %, then 0.02 % and then
# holds: cycles 4 and 5 agree, and so do 5 and 6
proc settling {} {
    global period
    set times {}
    set values {}
    set step [expr {$period / 1000}]
    for {set index 0} {$index <= 6000} {incr index} {
        set t [expr {$index * $step}]
        set cycle [expr {min(5, $index / 1000)}]
        set scale [lindex {0.9 0.98 0.998 0.9998 1.0 1.0} $cycle]
        lappend times $t
        lappend values [expr {$scale * 0.5 * cos(2 * acos(-1) * 0.9e9 * $t)}]
    }
    list $times $values
}

test transient-4.1 {the first cycle from which the check keeps passing} {
    lassign [settling] times values
    list [eldtrim::transient::fewest_cycles $times $values $period 6] [eldtrim::transient::fewest_cycles $times $values $period 3]
} {5 0}

puts "transient: a run's figures from its wave and log"

set work [file join $root build tests transient]
set cases [file join $root tests cases]

# Copy a wave case into a run folder, less its first line, which marks it as generated
proc run_folder {name case} {
    global work cases
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set lines [split [eldtrim::handcalc::slurp [file join $cases $case]] \n]
    if {![string match "# Generated by *" [lindex $lines 0]]} {
        error "$case does not start with its generated mark"
    }
    set channel [open [file join $folder standin_wave.txt] w]
    puts -nonewline $channel [join [lrange $lines 1 end] \n]
    close $channel
    return $folder
}

# From 0.6 V the top plates ramp by +0.05 and -0.02 V a period and the
# inductor currents by 1 mA a period from 1 mA, so the last of 4 cycles starts
# at 0.75 V, 0.54 V and 4 mA. top_p reads 0.70 V at the start of cycle 3 and
# 0.85 V at the start of cycle 6.
test transient-5.1 {a run keeps the state at the start of its last cycle, with its harmonics and effort} {
    set folder [run_folder ramp transient_ramp.txt]
    set log [eldtrim::handcalc::slurp [file join $cases transient_ramp_rusage.txt]]
    set figures [eldtrim::transient::run_figures $folder $log $network 4]
    set turns [dict get $network turns]
    list [lmap {name value} [dict get $figures steady] {list $name [format %.6f $value]}] \
        [near [eldtrim::dft::magnitude [dict get $figures h1]] [expr {0.8 * $turns}] 1e-9] \
        [near [eldtrim::dft::magnitude [dict get $figures h3]] [expr {0.008 * $turns}] 1e-6] \
        [dict get $figures timepoints] [dict get $figures total]
} {{{top_p 0.750000} {top_n 0.540000} {current_p 0.004000} {current_n -0.004000}} 1 1 1241.0 498.3}

test transient-5.2 {a run without its rusage listing or its wave fails} {
    set folder [run_folder ramp transient_ramp.txt]
    list [failure {eldtrim::transient::run_figures $folder "Total analysis time (seconds) = 1.0\n" $network 4}] \
        [string match "waveform file * cannot be read" [failure {eldtrim::transient::run_figures [file join $work nothing] \
            [eldtrim::handcalc::slurp [file join $cases transient_ramp_rusage.txt]] $network 4}]]
} {{the rusage listing has no 'Accepted timepoints'} 1}

cleanupTests
