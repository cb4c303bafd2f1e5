# Ratio study tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::study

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

# One studied ratio with its worst carry figures
proc studied {ratio inl dnl} {
    return [dict create ratio $ratio label $ratio worst_inl $inl worst_dnl $dnl]
}

puts "study: carry figures and the ratio pick of eldtrim/study.tcl"

# 255 LSB of 0.004 V: 127 reads 0.5100 V (+0.5 LSB) and 128 0.5112 V (-0.2 LSB)
test study-1.1 {INL and DNL at the carry against the end-point line} {
    set carry [eldtrim::study::carry {127 0.5100 128 0.5112 255 1.02}]
    list [near [dict get $carry inl_127] 0.5 1e-6] [near [dict get $carry inl_128] -0.2 1e-6] \
        [near [dict get $carry dnl_128] -0.7 1e-6]
} {1 1 1}

test study-1.2 {a missing carry code fails} {
    failure {eldtrim::study::carry {127 0.51 255 1.02}}
} {no amplitude at code 128}

test study-2.1 {the smallest ratio that holds, in both orders} {
    set rows [list [studied 3.0 0.9 0.05] [studied 4.0 0.45 0.04] [studied 5.0 0.2 0.04] [studied 6.0 0.3 0.04]]
    list [dict get [eldtrim::study::pick $rows 0.6 0.25] ratio] [dict get [eldtrim::study::pick [lreverse $rows] 0.6 0.25] ratio]
} {4.0 4.0}

test study-2.2 {INL and DNL just past their targets do not hold} {
    set rows [list [studied 4.0 0.601 0.04] [studied 5.0 0.3 0.251] [studied 6.0 0.6 0.25]]
    dict get [eldtrim::study::pick $rows 0.6 0.25] ratio
} 6.0

test study-2.3 {where no ratio holds the least worst INL wins, in both orders} {
    set rows [list [studied 4.0 0.9 0.04] [studied 5.0 0.7 0.04] [studied 6.0 0.8 0.04]]
    list [dict get [eldtrim::study::pick $rows 0.6 0.25] ratio] [dict get [eldtrim::study::pick [lreverse $rows] 0.6 0.25] ratio]
} {5.0 5.0}

test study-2.4 {no studied ratio fails} {
    failure {eldtrim::study::pick {} 0.6 0.25}
} {no ratio was studied}

test study-3.1 {an array log} {
    set figures [eldtrim::study::array_figures "h1_re = -0.3\nh1_im = 0.4\nidd_pa = 0.011\nidd = 0.008\n"]
    list [near [dict get $figures amplitude] 0.5] [dict get $figures idd]
} {1 0.008}

test study-3.2 {an array log without its supply current fails} {
    failure {eldtrim::study::array_figures "h1_re = -0.3\nh1_im = 0.4\nidd_pa = 0.011\n"}
} {no line 'idd = number' was printed}

test study-3.3 {an array log with a garbled fundamental fails} {
    failure {eldtrim::study::array_figures "h1_re = nan\nh1_im = 0.4\nidd_pa = 0.011\nidd = 0.008\n"}
} {h1_re is not finite: 'nan'}

test study-3.4 {an array run with no fundamental fails} {
    failure {eldtrim::study::array_figures "h1_re = 0\nh1_im = 0\nidd_pa = 0.011\nidd = 0.008\n"}
} {the array run gave no fundamental}

test study-4.1 {a bad ratio fails} {
    list [failure {eldtrim::study::options {--ratios {equal -4}}}] [failure {eldtrim::study::options {--depth 3}}]
} {{a ratio must be 'equal' or a number above zero, not '-4'} {unknown option '--depth'}}

cleanupTests
