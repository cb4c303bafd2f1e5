# Phase calibration tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::calibrate
package require eldtrim::dft
set cases [file join $root tests cases]

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return 1 when two phasors agree within a tolerance of the first's size
proc same {first second {tolerance 1e-9}} {
    lassign $first a b
    lassign $second c d
    expr {hypot($a - $c, $b - $d) <= $tolerance * max(hypot($a, $b), 1e-300)}
}

# Phasor of A + B e^(-j k phi(c)) at a code, by hand
proc phasor {a b k code} {
    set angle [expr {-2.0 * acos(-1) * $k * $code / 512.0}]
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re + $b_re * cos($angle) - $b_im * sin($angle)}] [expr {$a_im + $b_re * sin($angle) + $b_im * cos($angle)}]
}

puts "calibrate: the argmin over a table"

test calibrate-1.1 {unequal tables in both orders pick the least} {
    list [eldtrim::calibrate::argmin {10 0.5 20 0.2 30 0.7}] [eldtrim::calibrate::argmin {30 0.7 20 0.2 10 0.5}] \
        [eldtrim::calibrate::argmin {10 0.2 20 0.5}] [eldtrim::calibrate::argmin {20 0.5 10 0.2}] \
        [eldtrim::calibrate::argmin {10 0.5 20 0.2}] [eldtrim::calibrate::argmin {20 0.2 10 0.5}]
} {20 20 10 10 20 20}

test calibrate-1.2 {a tie goes to the lower code, whatever the table's order} {
    list [eldtrim::calibrate::argmin {40 0.1 50 0.1}] [eldtrim::calibrate::argmin {50 0.1 40 0.1}]
} {40 40}

test calibrate-1.3 {a deeper minimum on the mirror branch loses to the nominal branch's} {
    set table {}
    for {set code 0} {$code < 512} {incr code} {
        lappend table $code [expr {$code == 427 ? 0.001 : ($code == 84 ? 0.01 : 0.5)}]
    }
    list [eldtrim::calibrate::argmin $table] [eldtrim::calibrate::argmin $table 0 512]
} {84 427}

test calibrate-1.4 {codes 0 and 171 to 511 lie off the nominal branch} {
    list [failure {eldtrim::calibrate::argmin {0 0.1 171 0.1 511 0.1}}] [eldtrim::calibrate::argmin {0 0.01 170 0.1 1 0.2}]
} {{the table holds no code of the branch from 1 over 170 codes} 170}

test calibrate-1.5 {a branch wraps from 511 to 0, and a tie across the wrap goes to the code before it} {
    list [eldtrim::calibrate::argmin {509 0.3 510 0.2 511 0.1 0 0.1 1 0.05 2 0.4} 505 12] \
        [eldtrim::calibrate::argmin {509 0.3 510 0.2 511 0.1 0 0.1 2 0.4} 505 12] \
        [eldtrim::calibrate::argmin {0 0.1 511 0.1} 505 12]
} {1 511 511}

test calibrate-1.6 {a single-entry table gives its code} {
    list [eldtrim::calibrate::argmin {85 0.3}] [eldtrim::calibrate::argmin {3 0.3} 500 20]
} {85 3}

test calibrate-1.7 {an empty, odd or garbled table fails} {
    list [failure {eldtrim::calibrate::argmin {}}] [failure {eldtrim::calibrate::argmin {85 0.1 86}}] \
        [failure {eldtrim::calibrate::argmin {85 0.1 86 low}}] [failure {eldtrim::calibrate::argmin {85 0.1 512 0.2}}] \
        [failure {eldtrim::calibrate::argmin {85 0.1 85 0.2}}] [failure {eldtrim::calibrate::argmin {85 nan}}]
} {{the table is not a list of code and value pairs: ''} {the table is not a list of code and value pairs: '85 0.1 86'} {the table holds 'low' at code 86, which is not a number} {the table holds '512', which is not a phase code from 0 to 511} {the table holds code 85 twice} {the table holds 'nan' at code 85, which is not a number}}

test calibrate-1.8 {a bad branch fails} {
    list [failure {eldtrim::calibrate::argmin {85 0.1} 512 10}] [failure {eldtrim::calibrate::argmin {85 0.1} 1 0}]
} {{the branch's first must be a whole number in range, not '512'} {the branch's count must be a whole number in range, not '0'}}

test calibrate-1.9 {a table file reads in, and a garbled, empty or missing one fails} {
    list [eldtrim::calibrate::argmin [eldtrim::calibrate::read_table [file join $cases calibrate_table.txt]]] \
        [failure {eldtrim::calibrate::read_table [file join $cases calibrate_garbled.txt]}] \
        [string match "*holds no table" [failure {eldtrim::calibrate::read_table [file join $cases calibrate_empty.txt]}]] \
        [string match "*cannot be read" [failure {eldtrim::calibrate::read_table [file join $cases calibrate_absent.txt]}]]
} [list 85 "the table holds '0,0011' at code 85, which is not a number" 1 1]

puts "calibrate: the phasor fit"

test calibrate-2.1 {phase B's rotation matches the DFT of a delayed third harmonic} {
    set period [expr {1.0 / 0.9e9}]
    set code 85
    set delay [expr {$code * $period / 512.0}]
    set times {}
    set values {}
    for {set index 0} {$index < 1001} {incr index} {
        set t [expr {$index * $period / 1000.0}]
        lappend times $t
        lappend values [expr {cos(3.0 * 2.0 * acos(-1) / $period * ($t - $delay))}]
    }
    same [eldtrim::dft::harmonic $times $values 0.0 $period 3] [eldtrim::calibrate::rotation 3 $code] 1e-6
} 1

test calibrate-2.2 {two runs give A and B exactly} {
    set a {0.2 0.1}
    set b {-0.19 -0.12}
    lassign [eldtrim::calibrate::fit [list [list 85 [phasor $a $b 3 85]] [list 0 [phasor $a $b 3 0]]] 3] fit_a fit_b
    list [same $fit_a $a] [same $fit_b $b]
} {1 1}

test calibrate-2.3 {three runs on the model give the same fit, and a disturbed one the least-squares fit} {
    set a {0.2 0.1}
    set b {-0.19 -0.12}
    set runs [list [list 85 [phasor $a $b 3 85]] [list 0 [phasor $a $b 3 0]] [list 83 [phasor $a $b 3 83]]]
    lassign [eldtrim::calibrate::fit $runs 3] fit_a fit_b
    set moved [lreplace $runs 2 2 [list 83 [lmap part [phasor $a $b 3 83] {expr {$part + 0.003}}]]]
    lassign [eldtrim::calibrate::fit $moved 3] moved_a moved_b
    list [same $fit_a $a] [same $fit_b $b] [expr {![same $moved_a $a 1e-3]}]
} {1 1 1}

test calibrate-2.4 {runs that cannot tell the phases apart fail} {
    list [failure {eldtrim::calibrate::fit [list [list 85 {0.1 0.0}] [list 85 {0.1 0.0}]] 3}] \
        [failure {eldtrim::calibrate::fit [list [list 85 {0.1 0.0}]] 3}] \
        [string match "*not a number*" [failure {eldtrim::calibrate::fit [list [list 85 {0.1 x}] [list 0 {0.1 0.0}]] 3}]]
} {{the runs' codes do not turn harmonic 3 apart, so the phases cannot be fitted} {the fit needs at least two runs, not 1} 1}

test calibrate-2.5 {the fit's argmin lands on the null of a two-phase model, and not on its mirror} {
    set a1 {1.0 0.0}
    set b1 {0.9 0.1}
    set a3 {0.2 0.1}

    # B3 = -A3 e^(j 3 phi(80)), so that phase B cancels A's third harmonic at code 80
    set angle [expr {atan2(0.1, 0.2) + 3.0 * 2.0 * acos(-1) * 80 / 512.0}]
    set b3 [list [expr {-hypot(0.2, 0.1) * cos($angle)}] [expr {-hypot(0.2, 0.1) * sin($angle)}]]
    set runs [list [list 85 [phasor $a1 $b1 1 85] [phasor $a3 $b3 3 85]] [list 0 [phasor $a1 $b1 1 0] [phasor $a3 $b3 3 0]]]
    eldtrim::calibrate::argmin [eldtrim::calibrate::predict $runs]
} 80

puts "calibrate: the rf bench's runs, with the block stood in for by a two-phase model"
package require eldtrim::rf

# Phase B's null at code 80; the nominal run's H3 can be moved off the model by a given amount
set model_a1 {1.0 0.0}
set model_b1 {0.9 0.1}
set model_a3 {0.2 0.1}
set null_angle [expr {atan2(0.1, 0.2) + 3.0 * 2.0 * acos(-1) * 80 / 512.0}]
set model_b3 [list [expr {-hypot(0.2, 0.1) * cos($null_angle)}] [expr {-hypot(0.2, 0.1) * sin($null_angle)}]]
proc model_run {code {offset 0.0}} {
    global model_a1 model_b1 model_a3 model_b3
    lassign [phasor $model_a3 $model_b3 3 $code] re im
    dict create h1 [phasor $model_a1 $model_b1 1 $code] h3 [list [expr {$re + $offset}] [expr {$im + $offset}]]
}

# Stand in for the transients, and count the codes asked for
set asked {}
proc ::eldtrim::rf::more_runs {codes dir files settings turns} {
    lappend ::asked $codes
    set runs [dict create]
    foreach code $codes {
        dict set runs $code [model_run $code]
    }
    return [list $runs [lmap code $codes {format "CPU time of the run (seconds) = 1.0"}]]
}

test calibrate-3.1 {on the model the first fit lands on the null, and one more run confirms it} {
    set asked {}
    set calibration [eldtrim::rf::calibrate [dict create 85 [model_run 85] 0 [model_run 0]] {} {} {} 1.0]
    list [dict get $calibration code] [dict get $calibration first] [dict get $calibration moved] $asked
} {80 80 {} 80}

test calibrate-3.2 {a fit that the third run moves runs the new code, and moves only once} {
    set asked {}
    set calibration [eldtrim::rf::calibrate [dict create 85 [model_run 85 0.05] 0 [model_run 0]] {} {} {} 1.0]
    set again [eldtrim::calibrate::argmin [eldtrim::calibrate::predict [eldtrim::rf::phasors [dict get $calibration runs]]]]
    list [dict get $calibration first] [dict get $calibration code] [dict get $calibration moved] $asked $again
} {76 79 79 {76 79} 80}

test calibrate-3.3 {a first fit that lands on a code already run runs nothing more} {
    set asked {}
    set calibration [eldtrim::rf::calibrate [dict create 80 [model_run 80] 0 [model_run 0]] {} {} {} 1.0]
    list [dict get $calibration code] $asked [llength [dict get $calibration logs]]
} {80 {} 0}

test calibrate-3.4 {a nominal code must turn H3 at least 60 degrees from the aligned run} {
    lmap code {0 28 29 85 142 143 165 200} {eldtrim::calibrate::separated $code}
} {0 0 1 1 1 0 0 1}

puts "calibrate: replays on the block's own phasors from the phase sweep"

# Read the phasors of the phase sweep's runs, corner and code to {h1 h3}
set stored [dict create]
foreach line [split [eldtrim::handcalc::slurp [file join $cases calibrate_phasors.txt]] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line corner code h1_re h1_im h3_re h3_im
    dict set stored $corner $code [dict create h1 [list $h1_re $h1_im] h3 [list $h3_re $h3_im]]
}
proc ::eldtrim::rf::more_runs {codes dir files settings turns} {
    lappend ::asked $codes
    set runs [dict create]
    foreach code $codes {
        if {![dict exists $::stored $::corner $code]} {
            error "the phase sweep holds no run at code $code at $::corner"
        }
        dict set runs $code [dict get $::stored $::corner $code]
    }
    return [list $runs {}]
}

# The sweep's swept codes are 85 at tt and 84 at slow_hot; a nominal 20 codes
# off either way must still calibrate onto them
set number 5
foreach {corner nominal swept} {tt 85 85 tt 65 85 tt 105 85 slow_hot 85 84 slow_hot 65 84 slow_hot 104 84} {
    test calibrate-3.$number "from nominal code $nominal at $corner the calibration lands on the swept code $swept" {
        set asked {}
        set runs [dict create $nominal [dict get $stored $corner $nominal] 0 [dict get $stored $corner 0]]
        set calibration [eldtrim::rf::calibrate $runs {} {} {} 1.0]
        puts "calibrate: $corner from $nominal: first fit [dict get $calibration first], chosen [dict get $calibration code], runs $asked"
        dict get $calibration code
    } $swept
    incr number
}

puts "calibrate: predict's values against a hand two-phase model"

# Hand |H3| / |H1| of the model at a code
proc hand_ratio {a1 b1 a3 b3 code} {
    lassign [phasor $a1 $b1 1 $code] re1 im1
    lassign [phasor $a3 $b3 3 $code] re3 im3
    expr {hypot($re3, $im3) / hypot($re1, $im1)}
}

test calibrate-4.1 {predict gives the model's |H3| / |H1| at codes across the branch} {
    set a1 {1.0 0.0}
    set b1 {0.9 0.1}
    set a3 {0.2 0.1}
    set b3 {-0.15 0.05}
    set runs [list [list 85 [phasor $a1 $b1 1 85] [phasor $a3 $b3 3 85]] [list 0 [phasor $a1 $b1 1 0] [phasor $a3 $b3 3 0]]]
    set table [eldtrim::calibrate::predict $runs]
    list [dict size $table] [lmap code {1 40 85 120 170} {
        expr {abs([dict get $table $code] - [hand_ratio $a1 $b1 $a3 $b3 $code]) <= 1e-9 * [hand_ratio $a1 $b1 $a3 $b3 $code]}
    }]
} {170 {1 1 1 1 1}}

# H1 = 1 + e^(-j 2 pi (c - 100) / 512) peaks at code 100 and H3 = 0.1 is flat,
# so the least ratio is where H1 peaks
test calibrate-4.2 {with a flat H3 the argmin follows the fundamental's peak} {
    set a1 {1.0 0.0}
    set turn [expr {2.0 * acos(-1) * 100 / 512.0}]
    set b1 [list [expr {cos($turn)}] [expr {sin($turn)}]]
    set runs [list [list 0 [phasor $a1 $b1 1 0] {0.1 0.0}] [list 100 [phasor $a1 $b1 1 100] {0.1 0.0}]]
    set table [eldtrim::calibrate::predict $runs]
    list [eldtrim::calibrate::argmin $table] [expr {abs([dict get $table 100] - 0.05) <= 1e-9}] \
        [expr {abs([dict get $table 50] - 0.1 / hypot(1.0 + cos($turn / 2.0), sin($turn / 2.0))) <= 1e-9}]
} {100 1 1}

cleanupTests
