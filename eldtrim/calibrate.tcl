# Phase calibration of the SCPA sub-array

package require eldtrim::handcalc
package require eldtrim::dft

namespace eval ::eldtrim::calibrate {
    namespace export argmin fit predict table read_table
    variable steps 512

    # Nominal branch: phase B after phase A and less than 120 degrees away
    variable branch {1 170}
}

# Check a table of code and value pairs and return it as a dict
proc ::eldtrim::calibrate::checked {table} {
    variable steps
    if {[catch {llength $table} count] || $count == 0 || $count % 2} {
        error "the table is not a list of code and value pairs: '$table'"
    }
    set result [dict create]
    foreach {code value} $table {
        if {![string is integer -strict $code] || $code < 0 || $code >= $steps} {
            error "the table holds '$code', which is not a phase code from 0 to [expr {$steps - 1}]"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "the table holds '$value' at code $code, which is not a number"
        }
        if {[dict exists $result $code]} {
            error "the table holds code $code twice"
        }
        dict set result $code $value
    }
    return $result
}

# Code of the least value along a branch of count codes from first
# Codes wrap from 511 to 0. A tie goes to the code that comes first along
# the branch, which is the lower phase.
proc ::eldtrim::calibrate::argmin {table {first {}} {count {}}} {
    variable steps
    variable branch
    set table [checked $table]
    if {$first eq ""} {
        lassign $branch first count
    }
    foreach {name value} [list first $first count $count] {
        if {![string is integer -strict $value] || $value < 0 || ($name eq "first" && $value >= $steps)
                || ($name eq "count" && ($value < 1 || $value > $steps))} {
            error "the branch's $name must be a whole number in range, not '$value'"
        }
    }
    set best {}
    for {set step 0} {$step < $count} {incr step} {
        set code [expr {($first + $step) % $steps}]
        if {[dict exists $table $code] && ($best eq "" || [dict get $table $code] < [dict get $table $best])} {
            set best $code
        }
    }
    if {$best eq ""} {
        error "the table holds no code of the branch from $first over $count codes"
    }
    return $best
}

# Rotation of harmonic k by a phase code, as {re im}
# Phase B lags A by code x 360/512 degrees, which turns its harmonic k by
# -k times that angle in the DFT's convention.
proc ::eldtrim::calibrate::rotation {k code} {
    variable steps
    set angle [expr {-2.0 * acos(-1) * $k * $code / $steps}]
    return [list [expr {cos($angle)}] [expr {sin($angle)}]]
}

# Fit H(c) = A + B e^(-j k phi(c)) to runs of {code {re im}} by least squares
# Two runs give A and B exactly. The runs must hold two codes that turn
# harmonic k apart, or the two phases cannot be told apart. Weights, one a
# run, are 1 unless given.
proc ::eldtrim::calibrate::fit {runs k {weights {}}} {
    set count [llength $runs]
    if {$count < 2} {
        error "the fit needs at least two runs, not $count"
    }
    if {$weights eq ""} {
        set weights [lrepeat $count 1.0]
    }
    if {[llength $weights] != $count} {
        error "the fit has [llength $weights] weights for $count runs"
    }
    set total 0.0
    set sum_z {0.0 0.0}
    set sum_h {0.0 0.0}
    set sum_zh {0.0 0.0}
    foreach run $runs weight $weights {
        ::eldtrim::handcalc::number $weight "a run's weight"
        if {$weight <= 0} {
            error "a run's weight must be above zero, not $weight"
        }
        set total [expr {$total + $weight}]
        if {[llength $run] != 2 || [llength [lindex $run 1]] != 2} {
            error "a run is not {code {re im}}: '$run'"
        }
        lassign $run code phasor
        if {![string is integer -strict $code]} {
            error "a run's code '$code' is not a whole number"
        }
        foreach part $phasor {
            ::eldtrim::handcalc::number $part "a run's phasor"
        }
        lassign [rotation $k $code] z_re z_im
        lassign $phasor h_re h_im
        lassign $sum_z s_re s_im
        set sum_z [list [expr {$s_re + $weight * $z_re}] [expr {$s_im + $weight * $z_im}]]
        lassign $sum_h s_re s_im
        set sum_h [list [expr {$s_re + $weight * $h_re}] [expr {$s_im + $weight * $h_im}]]

        # w conj(z) h
        lassign $sum_zh s_re s_im
        set sum_zh [list [expr {$s_re + $weight * ($z_re * $h_re + $z_im * $h_im)}] \
            [expr {$s_im + $weight * ($z_re * $h_im - $z_im * $h_re)}]]
    }

    # Normal equations [W, sum w z; conj(sum w z), W] [A; B] = [sum w h; sum w conj(z) h]
    lassign $sum_z z_re z_im
    set determinant [expr {$total * $total - ($z_re * $z_re + $z_im * $z_im)}]
    if {$determinant < 1e-9 * $total * $total} {
        error "the runs' codes do not turn harmonic $k apart, so the phases cannot be fitted"
    }
    lassign $sum_h h_re h_im
    lassign $sum_zh q_re q_im

    # A = (W sum w h - sum w z sum w conj(z) h) / det
    set a_re [expr {($total * $h_re - ($z_re * $q_re - $z_im * $q_im)) / $determinant}]
    set a_im [expr {($total * $h_im - ($z_re * $q_im + $z_im * $q_re)) / $determinant}]

    # B = (W sum w conj(z) h - conj(sum w z) sum w h) / det
    set b_re [expr {($total * $q_re - ($z_re * $h_re + $z_im * $h_im)) / $determinant}]
    set b_im [expr {($total * $q_im - ($z_re * $h_im - $z_im * $h_re)) / $determinant}]
    return [list [list $a_re $a_im] [list $b_re $b_im]]
}

# Whether a nominal code turns phase B's third harmonic far enough from the aligned run's
# Two runs fit the phasors well only where phase B's part has turned by 60
# to 300 degrees between them, so |1 - e^(-j 3 phi)| is at least 1.
proc ::eldtrim::calibrate::separated {code} {
    lassign [rotation 3 $code] re im
    return [expr {hypot(1.0 - $re, $im) >= 1.0}]
}

# Phasor of harmonic k at a code from its fit
proc ::eldtrim::calibrate::at {fit k code} {
    lassign $fit a b
    lassign $a a_re a_im
    lassign $b b_re b_im
    lassign [rotation $k $code] z_re z_im
    return [list [expr {$a_re + $b_re * $z_re - $b_im * $z_im}] [expr {$a_im + $b_re * $z_im + $b_im * $z_re}]]
}

# Predicted |H3| / |H1| over the nominal branch from runs of {code h1 h3}
# The third harmonic is fitted with each run weighted by 1 / |H3|^2, so that
# a run near the null, whose H3 is a hundredth of the aligned run's, sets the
# prediction there instead of being outweighed by the runs far from it. No
# H3 counts as less than a thousandth of the largest, which keeps an exact
# null from swamping the fit.
proc ::eldtrim::calibrate::predict {runs} {
    variable branch
    variable steps
    set fit1 [fit [lmap run $runs {list [lindex $run 0] [lindex $run 1]}] 1]
    set sizes [lmap run $runs {::eldtrim::dft::magnitude [lindex $run 2]}]
    set largest [tcl::mathfunc::max {*}$sizes]
    if {$largest <= 0} {
        error "no run has a third harmonic to fit"
    }
    set weights [lmap size $sizes {expr {1.0 / max($size, 1e-3 * $largest) ** 2}}]
    set fit3 [fit [lmap run $runs {list [lindex $run 0] [lindex $run 2]}] 3 $weights]
    lassign $branch first count
    set table {}
    for {set step 0} {$step < $count} {incr step} {
        set code [expr {($first + $step) % $steps}]
        lassign [at $fit1 1 $code] re1 im1
        lassign [at $fit3 3 $code] re3 im3
        lappend table $code [expr {hypot($re3, $im3) / hypot($re1, $im1)}]
    }
    return $table
}

# Read a table file of code and value lines; # starts a comment
proc ::eldtrim::calibrate::read_table {path} {
    if {![file readable $path]} {
        error "the table $path cannot be read"
    }
    set pairs {}
    set number 0
    foreach line [split [::eldtrim::handcalc::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$number: not a 'code value' line: $line"
        }
        lappend pairs {*}$fields
    }
    if {[llength $pairs] == 0} {
        error "$path holds no table"
    }
    return [checked $pairs]
}

package provide eldtrim::calibrate 0.1
