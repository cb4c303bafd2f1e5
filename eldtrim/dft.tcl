# Harmonics of one LO period and the settling check

package require eldtrim::handcalc

namespace eval ::eldtrim::dft {
    namespace export uniform harmonic harmonics settled magnitude linearity
    variable pi 3.14159265358979323846

    # Settling bounds of the last two cycles
    variable h1_bound 1e-3
    variable h3_bound_db -50.0
}

# Samples of one period from start on a uniform grid, the last one left out
# The grid must hold start and start + period on its samples, within a
# hundredth of a step, so that no period is cut or stretched.
proc ::eldtrim::dft::uniform {times values start period} {
    if {[llength $times] != [llength $values]} {
        error "the data hold [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 3} {
        error "the data hold fewer than three samples"
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0} {
        error "the time step [lindex $times 0] to [lindex $times 1] s is not positive"
    }
    set count [expr {round($period / $step)}]
    if {abs($count * $step - $period) > 0.01 * $step} {
        error [format "the period %.6g s is not a whole number of %.6g s steps" $period $step]
    }
    set first [expr {round(($start - [lindex $times 0]) / $step)}]
    if {$first < 0 || abs([lindex $times 0] + $first * $step - $start) > 0.01 * $step} {
        error [format "the period from %.6g s does not start on a sample" $start]
    }
    if {$first + $count > [llength $times] - 1} {
        error [format "the data end at %.6g s, before the period ends at %.6g s" [lindex $times end] [expr {$start + $period}]]
    }
    foreach index [list $first [expr {$first + $count}]] {
        set at [expr {[lindex $times 0] + $index * $step}]
        if {abs([lindex $times $index] - $at) > 0.01 * $step} {
            error [format "the grid is not uniform near %.6g s" [lindex $times $index]]
        }
    }
    return [list [lrange $times $first [expr {$first + $count - 1}]] [lrange $values $first [expr {$first + $count - 1}]]]
}

# Complex amplitude of harmonic k over one period, as {re im}
# The waveform is taken as re x cos(k w t) - im x sin(k w t) with t from
# zero, so a waveform delayed by d turns the phasor by -k w d.
proc ::eldtrim::dft::harmonic {times values start period k} {
    variable pi
    lassign [uniform $times $values $start $period] times values
    set omega [expr {2.0 * $pi * $k / $period}]
    set re 0.0
    set im 0.0
    foreach time $times value $values {
        set angle [expr {$omega * $time}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
    }
    set scale [expr {2.0 / [llength $times]}]
    return [list [expr {$scale * $re}] [expr {$scale * $im}]]
}

# H1, H2 and H3 of one period, as a dict of {re im}
proc ::eldtrim::dft::harmonics {times values start period} {
    set result [dict create]
    foreach k {1 2 3} {
        dict set result h$k [harmonic $times $values $start $period $k]
    }
    return $result
}

# Magnitude of a phasor {re im}
proc ::eldtrim::dft::magnitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

# Check that the last two of the given cycles agree, and return the last one's harmonics
# H1 must agree within 0.1 % and the H3 phasors within -50 dBc of H1, or
# the run is an error. Where the fundamental is near zero by design (all
# cells off), the changes are taken against the larger of H1 and the given
# reference amplitude instead, such as one LSB of the code's line.
proc ::eldtrim::dft::settled {times values period cycles {reference 0.0}} {
    variable h1_bound
    variable h3_bound_db
    if {$cycles < 2} {
        error "the settling check needs two cycles, not $cycles"
    }
    set last [harmonics $times $values [expr {($cycles - 1) * $period}] $period]
    set before [harmonics $times $values [expr {($cycles - 2) * $period}] $period]
    ::eldtrim::handcalc::number $reference "the reference amplitude"
    if {$reference < 0} {
        error "the reference amplitude must not be negative, not $reference"
    }
    set h1 [expr {max([magnitude [dict get $last h1]], $reference)}]
    if {$h1 <= 0} {
        error "the last cycle has no fundamental"
    }
    lassign [dict get $last h1] re1 im1
    lassign [dict get $before h1] re0 im0
    set h1_change [expr {hypot($re1 - $re0, $im1 - $im0) / $h1}]
    lassign [dict get $last h3] re3 im3
    lassign [dict get $before h3] re2 im2
    set h3_change [expr {hypot($re3 - $re2, $im3 - $im2) / $h1}]
    set h3_change_db [expr {$h3_change > 0 ? 20.0 * log10($h3_change) : -400.0}]
    if {$h1_change > $h1_bound} {
        error [format "unsettled: H1 of the last two cycles differs by %.4f %%, over %.4f %%" \
            [expr {100.0 * $h1_change}] [expr {100.0 * $h1_bound}]]
    }
    if {$h3_change_db >= $h3_bound_db} {
        error [format "unsettled: H3 of the last two cycles differs by %.2f dBc of H1, not below %.1f dBc" \
            $h3_change_db $h3_bound_db]
    }
    dict set last h1_change $h1_change
    dict set last h3_change_db $h3_change_db
    return $last
}

# INL at two codes and DNL of the step between them, in LSB
# Amplitudes are a dict of code to fundamental amplitude. The line runs
# through the zero and full codes, both measured. The DNL of a step of
# several codes is its error against that many LSB. The worst INL is the
# larger of the two in size, with its sign.
proc ::eldtrim::dft::linearity {amplitudes zero full low high} {
    foreach code [list $zero $full $low $high] {
        if {![dict exists $amplitudes $code]} {
            error "no amplitude at code $code"
        }
        ::eldtrim::handcalc::number [dict get $amplitudes $code] "the amplitude at code $code"
    }
    if {$full <= $zero || $high <= $low || $low < $zero || $high > $full} {
        error "codes $zero, $low, $high and $full do not make a step inside the line"
    }
    set base [dict get $amplitudes $zero]
    set lsb [expr {([dict get $amplitudes $full] - $base) / double($full - $zero)}]
    if {$lsb <= 0} {
        error "the amplitude does not rise from code $zero to code $full"
    }
    set inl_low [expr {([dict get $amplitudes $low] - $base) / $lsb - ($low - $zero)}]
    set inl_high [expr {([dict get $amplitudes $high] - $base) / $lsb - ($high - $zero)}]
    set worst [expr {abs($inl_high) > abs($inl_low) ? $inl_high : $inl_low}]
    return [dict create inl_low $inl_low inl_high $inl_high dnl [expr {$inl_high - $inl_low}] inl_worst $worst lsb $lsb]
}

package provide eldtrim::dft 0.1
