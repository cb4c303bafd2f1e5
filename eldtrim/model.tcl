# Behavioural array model

namespace eval ::eldtrim::model {
    namespace export lines array create evaluate sweep linearity
    variable pi 3.14159265358979323846
    variable phase_steps 512
    variable arrays {ap an bp bn}
}

# Name the data lines of an array, binary LSB first
proc ::eldtrim::model::lines {thermometer_bits binary_bits} {
    set names {}
    for {set bit 0} {$bit < $binary_bits} {incr bit} {
        lappend names bin$bit
    }
    for {set line 0} {$line < (1 << $thermometer_bits) - 1} {incr line} {
        lappend names th$line
    }
    return $names
}

# Units that each data line switches
proc ::eldtrim::model::line_units {thermometer_bits binary_bits} {
    set units {}
    for {set bit 0} {$bit < $binary_bits} {incr bit} {
        lappend units [expr {1 << $bit}]
    }
    for {set line 0} {$line < (1 << $thermometer_bits) - 1} {incr line} {
        lappend units [expr {1 << $binary_bits}]
    }
    return $units
}

# Build one array of equal units: a cell a line, as {line c rp rn}
# Each cell's switch is scaled with its units, so that every cell has the
# time constants of one unit.
proc ::eldtrim::model::array {thermometer_bits binary_bits unit_c unit_rp unit_rn} {
    set cells {}
    foreach line [lines $thermometer_bits $binary_bits] units [line_units $thermometer_bits $binary_bits] {
        lappend cells [list $line [expr {$units * $unit_c}] [expr {double($unit_rp) / $units}] \
            [expr {double($unit_rn) / $units}]]
    }
    return $cells
}

# Accept one number above zero, or at least zero
proc ::eldtrim::model::positive {value what {zero_ok 0}} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a number: '$value'"
    }
    if {$value < 0 || (!$zero_ok && $value == 0)} {
        error "$what must be above zero: $value"
    }
    return [expr {double($value)}]
}

# Check the parameters and cells of a model
# Keys: vdd, freq, ropt (a side), inductance (a side), load (differential),
# thermometer_bits, binary_bits, rail_vdd and rail_vss (ohm, shared by all
# four arrays), rise and fall (bottom-plate edges, 10 to 90 %, s), and ap,
# an, bp, bn (phase and side), each a list of cells.
proc ::eldtrim::model::create {parameters} {
    variable arrays
    set model [dict create rail_vdd 0.0 rail_vss 0.0 rise 0.0 fall 0.0 thermometer_bits 4 binary_bits 4]
    dict for {key value} $parameters {
        if {$key ni [concat {vdd freq ropt inductance load rail_vdd rail_vss rise fall thermometer_bits binary_bits} $arrays]} {
            error "unknown model parameter $key"
        }
        dict set model $key $value
    }
    foreach key [concat {vdd freq ropt inductance load} $arrays] {
        if {![dict exists $model $key]} {
            error "the model needs $key"
        }
    }
    foreach key {vdd freq ropt inductance load} {
        dict set model $key [positive [dict get $model $key] $key]
    }
    foreach key {rail_vdd rail_vss rise fall} {
        dict set model $key [positive [dict get $model $key] $key 1]
    }
    set expected [lines [dict get $model thermometer_bits] [dict get $model binary_bits]]
    foreach name $arrays {
        set cells [dict get $model $name]
        set seen {}
        set checked {}
        foreach cell $cells {
            if {[llength $cell] != 4} {
                error "array $name: a cell is not {line c rp rn}: '$cell'"
            }
            lassign $cell line c rp rn
            if {$line ni $expected} {
                error "array $name: unknown data line '$line'"
            }
            if {$line in $seen} {
                error "array $name: data line $line has two cells"
            }
            lappend seen $line
            lappend checked [list $line [positive $c "array $name $line capacitance"] \
                [positive $rp "array $name $line pull-up resistance"] \
                [positive $rn "array $name $line pull-down resistance"]]
        }
        if {[llength $seen] != [llength $expected]} {
            error "array $name has [llength $seen] cells, not [llength $expected]"
        }
        dict set model $name $checked
    }
    return $model
}

# Data lines that a code asserts
proc ::eldtrim::model::asserted {model code} {
    set thermometer_bits [dict get $model thermometer_bits]
    set binary_bits [dict get $model binary_bits]
    set top [expr {(1 << ($thermometer_bits + $binary_bits)) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "amplitude code must be a whole number from 0 to $top, not '$code'"
    }
    set on {}
    for {set bit 0} {$bit < $binary_bits} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend on bin$bit
        }
    }
    for {set line 0} {$line < ($code >> $binary_bits)} {incr line} {
        lappend on th$line
    }
    return $on
}

# Sum an array's cells by state for one code
# Returns the capacitance of all cells and of the asserted ones, and the sums
# of c^2 r for the asserted cells pulled up and pulled down and for the rest.
proc ::eldtrim::model::array_sums {cells on} {
    set total 0.0
    set asserted 0.0
    set up 0.0
    set down 0.0
    set rest 0.0
    foreach cell $cells {
        lassign $cell line c rp rn
        set total [expr {$total + $c}]
        if {$line in $on} {
            set asserted [expr {$asserted + $c}]
            set up [expr {$up + $c * $c * $rp}]
            set down [expr {$down + $c * $c * $rn}]
        } else {
            set rest [expr {$rest + $c * $c * $rn}]
        }
    }
    return [list $total $asserted $up $down $rest]
}

# Drive level of a bottom plate, 0 to 1, and its slope, on the segment that holds a time
# The plate starts to rise at the shift and to fall half a period later, with
# linear ramps of the given lengths.
proc ::eldtrim::model::drive {time shift period rise fall} {
    set local [expr {fmod($time - $shift + 2.0 * $period, $period)}]
    set half [expr {0.5 * $period}]
    if {$local < $rise} {
        return [list [expr {$local / $rise}] [expr {1.0 / $rise}]]
    } elseif {$local < $half} {
        return {1.0 0.0}
    } elseif {$local < $half + $fall} {
        return [list [expr {1.0 - ($local - $half) / $fall}] [expr {-1.0 / $fall}]]
    }
    return {0.0 0.0}
}

# Evaluate one amplitude code at one phase code
# Each side of the array is its Thevenin equivalent: the charge-weighted
# bottom-plate waves behind the side's whole capacitance and the resistance
# sum(c^2 r) / C^2 of its branches in their present state, with the shared
# rails adding (r_vdd + r_vss) times the square of the two sides' difference
# in pulled-up capacitance. This holds to first order in the switch time
# constant over the LO period. The bottom plates ramp over the rise and fall
# times (10 to 90 %, stretched to full ramps), or step where these are zero.
# The loop is the two sides, two series inductors and 2 x R_opt, which the
# ideal transformer shows to the load.
proc ::eldtrim::model::evaluate {model code phase} {
    variable pi
    variable phase_steps
    if {![string is integer -strict $phase] || $phase < 0 || $phase >= $phase_steps} {
        error "phase code must be a whole number from 0 to [expr {$phase_steps - 1}], not '$phase'"
    }
    set on [asserted $model $code]
    dict with model {}
    set period [expr {1.0 / $freq}]
    set half [expr {0.5 * $period}]
    set omega [expr {2.0 * $pi * $freq}]
    set delay [expr {$phase * $period / $phase_steps}]
    set ramp_up [expr {$rise / 0.8}]
    set ramp_down [expr {$fall / 0.8}]
    if {$ramp_up >= 0.25 * $period || $ramp_down >= 0.25 * $period} {
        error "bottom-plate edges of [expr {$rise * 1e12}] and [expr {$fall * 1e12}] ps leave no flat top at [expr {$freq / 1e9}] GHz"
    }

    # Sums by array and side
    lassign [array_sums $ap $on] total_ap on_ap up_ap down_ap rest_ap
    lassign [array_sums $an $on] total_an on_an up_an down_an rest_an
    lassign [array_sums $bp $on] total_bp on_bp up_bp down_bp rest_bp
    lassign [array_sums $bn $on] total_bn on_bn up_bn down_bn rest_bn
    set c_p [expr {$total_ap + $total_bp}]
    set c_n [expr {$total_an + $total_bn}]
    set series_c [expr {$c_p * $c_n / ($c_p + $c_n)}]
    set two_l [expr {2.0 * $inductance}]
    set omega0_sq [expr {1.0 / ($two_l * $series_c)}]
    set rails [expr {$rail_vdd + $rail_vss}]

    # Groups: asserted capacitance, side and the start of its rise
    set groups [list [list $on_ap p 0.0] [list $on_an n $half] [list $on_bp p $delay] [list $on_bn n [expr {$delay + $half}]]]

    # Cut the period at every corner of every ramp
    set cuts {}
    foreach group $groups {
        set shift [lindex $group 2]
        foreach corner [list 0.0 $ramp_up $half [expr {$half + $ramp_down}]] {
            lappend cuts [expr {fmod($shift + $corner, $period)}]
        }
    }
    set cuts [lsort -real -unique $cuts]
    set edges {}
    foreach cut $cuts {
        if {[llength $edges] == 0 || $cut - [lindex $edges end] > 1e-9 * $period} {
            lappend edges $cut
        }
    }
    if {$period - [lindex $edges end] <= 1e-9 * $period} {
        set edges [lrange $edges 0 end-1]
    }

    # Drive, slope and switch state of each interval
    set intervals {}
    foreach start $edges end [concat [lrange $edges 1 end] [expr {[lindex $edges 0] + $period}]] {
        set middle [expr {0.5 * ($start + $end)}]
        set levels {}
        set slopes {}
        set states {}
        foreach group $groups {
            lassign [drive $middle [lindex $group 2] $period $ramp_up $ramp_down] level slope
            lappend levels [expr {$level - $slope * ($middle - $start)}]
            lappend slopes $slope
            lappend states [expr {$level > 0.5}]
        }
        lassign $states a_p a_n b_p b_n
        lassign $levels l_ap l_an l_bp l_bn
        lassign $slopes s_ap s_an s_bp s_bn

        # Pulled-up capacitance and resistance of each side
        set high_p [expr {($a_p ? $on_ap : 0.0) + ($b_p ? $on_bp : 0.0)}]
        set high_n [expr {($a_n ? $on_an : 0.0) + ($b_n ? $on_bn : 0.0)}]
        set sum_p [expr {$rest_ap + $rest_bp + ($a_p ? $up_ap : $down_ap) + ($b_p ? $up_bp : $down_bp)}]
        set sum_n [expr {$rest_an + $rest_bn + ($a_n ? $up_an : $down_an) + ($b_n ? $up_bn : $down_bn)}]
        set share [expr {$high_p / $c_p - $high_n / $c_n}]
        set loop_r [expr {2.0 * $ropt + $sum_p / ($c_p * $c_p) + $sum_n / ($c_n * $c_n) + $rails * $share * $share}]

        # Thevenin voltages of each side at the start and their slopes
        set thevenin_p [expr {$vdd * ($on_ap * $l_ap + $on_bp * $l_bp) / $c_p}]
        set thevenin_n [expr {$vdd * ($on_an * $l_an + $on_bn * $l_bn) / $c_n}]
        set slope_p [expr {$vdd * ($on_ap * $s_ap + $on_bp * $s_bp) / $c_p}]
        set slope_n [expr {$vdd * ($on_an * $s_an + $on_bn * $s_bn) / $c_n}]
        lappend intervals [dict create start $start length [expr {$end - $start}] loop_r $loop_r \
            alpha [expr {$loop_r / (2.0 * $two_l)}] drive [expr {$thevenin_p - $thevenin_n}] \
            slope [expr {$slope_p - $slope_n}] thevenin_p $thevenin_p thevenin_n $thevenin_n \
            slope_p $slope_p slope_n $slope_n]
    }

    # Propagate q and i through each interval and compose one period
    # Over an interval the drive is a + b t, with the particular solution
    # q = C_s (a + b t) - R C_s^2 b, i = C_s b; the rest decays as e^(At).
    set map {1.0 0.0 0.0 1.0 0.0 0.0}
    set maps {}
    foreach interval $intervals {
        dict with interval {}
        lassign [transition $alpha $omega0_sq $length] e11 e12 e21 e22
        set q0 [expr {$series_c * $drive - $loop_r * $series_c * $series_c * $slope}]
        set q1 [expr {$q0 + $series_c * $slope * $length}]
        set i_eq [expr {$series_c * $slope}]
        set offset_q [expr {$q1 - $e11 * $q0 - $e12 * $i_eq}]
        set offset_i [expr {$i_eq - $e21 * $q0 - $e22 * $i_eq}]
        set step [list $e11 $e12 $e21 $e22 $offset_q $offset_i]
        lappend maps $step
        set map [compose $map $step]
    }

    # Periodic state at the first cut
    lassign $map m11 m12 m21 m22 m_q m_i
    set a11 [expr {1.0 - $m11}]
    set a12 [expr {-$m12}]
    set a21 [expr {-$m21}]
    set a22 [expr {1.0 - $m22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    if {abs($determinant) < 1e-12} {
        error "the loop has no periodic solution (determinant $determinant)"
    }
    set q [expr {($a22 * $m_q - $a12 * $m_i) / $determinant}]
    set i [expr {($a11 * $m_i - $a21 * $m_q) / $determinant}]

    # Integrate i e^(-jk w t) over each interval for k = 1 and 3
    set sums {1 {0.0 0.0} 3 {0.0 0.0}}
    set starts {}
    foreach interval $intervals e $maps {
        dict with interval {}
        lassign $e e11 e12 e21 e22
        lappend starts [list $q $i]
        set q0 [expr {$series_c * $drive - $loop_r * $series_c * $series_c * $slope}]
        set i_eq [expr {$series_c * $slope}]
        set d_q [expr {$q - $q0}]
        set d_i [expr {$i - $i_eq}]
        set w_q [expr {$e11 * $d_q + $e12 * $d_i}]
        set w_i [expr {$e21 * $d_q + $e22 * $d_i}]
        foreach k {1 3} {
            set z [expr {$k * $omega}]

            # v = w e^(-jzh) - d
            set c [expr {cos($z * $length)}]
            set s [expr {-sin($z * $length)}]
            set v1_re [expr {$w_q * $c - $d_q}]
            set v1_im [expr {$w_q * $s}]
            set v2_re [expr {$w_i * $c - $d_i}]
            set v2_im [expr {$w_i * $s}]

            # Row of (A - jz)^-1 for i: (w0^2, -jz) / (w0^2 - z^2 + 2j alpha z)
            set num_re [expr {$omega0_sq * $v1_re + $z * $v2_im}]
            set num_im [expr {$omega0_sq * $v1_im - $z * $v2_re}]
            set den_re [expr {$omega0_sq - $z * $z}]
            set den_im [expr {2.0 * $alpha * $z}]
            set den_sq [expr {$den_re * $den_re + $den_im * $den_im}]
            set part_re [expr {($num_re * $den_re + $num_im * $den_im) / $den_sq}]
            set part_im [expr {($num_im * $den_re - $num_re * $den_im) / $den_sq}]

            # Particular current: i_eq (1 - e^(-jzh)) / (jz)
            set part_re [expr {$part_re + $i_eq * sin($z * $length) / $z}]
            set part_im [expr {$part_im - $i_eq * (1.0 - cos($z * $length)) / $z}]

            # Times e^(-jz t0)
            set c0 [expr {cos($z * $start)}]
            set s0 [expr {-sin($z * $start)}]
            lassign [dict get $sums $k] sum_re sum_im
            dict set sums $k [list [expr {$sum_re + $part_re * $c0 - $part_im * $s0}] \
                [expr {$sum_im + $part_re * $s0 + $part_im * $c0}]]
        }
        set q [expr {$w_q + $q0 + $series_c * $slope * $length}]
        set i [expr {$w_i + $i_eq}]
    }

    # Harmonics of the differential load voltage, peak
    set gain [expr {sqrt(2.0 * $ropt * $load) * 2.0 / $period}]
    set result [dict create code $code phase $phase]
    foreach k {1 3} {
        lassign [dict get $sums $k] sum_re sum_im
        dict set result h$k [list [expr {$gain * $sum_re}] [expr {$gain * $sum_im}]]
    }
    lassign [dict get $result h1] h1_re h1_im
    set pout [expr {($h1_re * $h1_re + $h1_im * $h1_im) / (2.0 * $load)}]
    dict set result pout_w $pout

    # Charge from vdd_pa: each asserted group takes C (VDD - dv_top) while it is pulled up
    # The top plate is v_thevenin - q / C a side, taken just before each rise and fall starts.
    set top_at {}
    set count [llength $intervals]
    for {set index 0} {$index < $count} {incr index} {
        set interval [lindex $intervals $index]
        set next [expr {($index + 1) % $count}]
        lassign [lindex $starts $next] q_end
        set length [dict get $interval length]
        set edge [dict get [lindex $intervals $next] start]
        dict set top_at $edge p [expr {[dict get $interval thevenin_p] + [dict get $interval slope_p] * $length - $q_end / $c_p}]
        dict set top_at $edge n [expr {[dict get $interval thevenin_n] + [dict get $interval slope_n] * $length + $q_end / $c_n}]
    }
    set charge 0.0
    foreach group $groups {
        lassign $group capacitance side shift
        if {$capacitance == 0.0} {
            continue
        }
        set rise_at [nearest_edge $top_at [expr {fmod($shift, $period)}] $period]
        set fall_at [nearest_edge $top_at [expr {fmod($shift + $half, $period)}] $period]
        set charge [expr {$charge + $capacitance * ($vdd - [dict get $top_at $fall_at $side] + [dict get $top_at $rise_at $side])}]
    }
    dict set result idd_pa [expr {$charge / $period}]

    # Take the supply charge from the loop with stepped plates
    # With ramps the count from each rise to each fall leaves out the charge
    # that the pull-up still gives while its plate falls.
    if {$rise > 0 || $fall > 0} {
        dict set model rise 0.0
        dict set model fall 0.0
        dict set result idd_pa [dict get [evaluate $model $code $phase] idd_pa]
    }
    return $result
}

# Find the edge key that a time falls on, across the wrap of the period
proc ::eldtrim::model::nearest_edge {edges time period} {
    set best {}
    set distance Inf
    foreach edge [dict keys $edges] {
        set gap [expr {abs($edge - $time)}]
        set gap [expr {min($gap, $period - $gap)}]
        if {$gap < $distance} {
            set distance $gap
            set best $edge
        }
    }
    return $best
}

# Transition matrix of q' = i, i' = -w0^2 q - 2 alpha i over a time t
# With M = A + alpha I, M^2 = (alpha^2 - w0^2) I, so
# e^(At) = e^(-alpha t) (c(t) I + s(t) M).
proc ::eldtrim::model::transition {alpha omega0_sq time} {
    set beta_sq [expr {$alpha * $alpha - $omega0_sq}]
    if {$beta_sq < -1e-12 * $omega0_sq} {
        set beta [expr {sqrt(-$beta_sq)}]
        set c [expr {cos($beta * $time)}]
        set s [expr {sin($beta * $time) / $beta}]
    } elseif {$beta_sq > 1e-12 * $omega0_sq} {
        set beta [expr {sqrt($beta_sq)}]
        set c [expr {cosh($beta * $time)}]
        set s [expr {sinh($beta * $time) / $beta}]
    } else {
        set c 1.0
        set s $time
    }
    set decay [expr {exp(-$alpha * $time)}]
    return [list [expr {$decay * ($c + $alpha * $s)}] [expr {$decay * $s}] \
        [expr {-$decay * $omega0_sq * $s}] [expr {$decay * ($c - $alpha * $s)}]]
}

# Compose two affine maps {m11 m12 m21 m22 b1 b2}, first then second
proc ::eldtrim::model::compose {first second} {
    lassign $first a11 a12 a21 a22 a1 a2
    lassign $second b11 b12 b21 b22 b1 b2
    return [list [expr {$b11 * $a11 + $b12 * $a21}] [expr {$b11 * $a12 + $b12 * $a22}] \
        [expr {$b21 * $a11 + $b22 * $a21}] [expr {$b21 * $a12 + $b22 * $a22}] \
        [expr {$b11 * $a1 + $b12 * $a2 + $b1}] [expr {$b21 * $a1 + $b22 * $a2 + $b2}]]
}

# Magnitude of a complex pair
proc ::eldtrim::model::magnitude {pair} {
    lassign $pair re im
    return [expr {hypot($re, $im)}]
}

# Evaluate a list of codes at one phase
proc ::eldtrim::model::sweep {model codes phase} {
    lmap code $codes {evaluate $model $code $phase}
}

# INL and DNL of the fundamental against the end-point line, in LSB
# Takes the fundamental amplitudes of every code from 0 to full scale.
proc ::eldtrim::model::linearity {amplitudes} {
    set count [llength $amplitudes]
    if {$count < 3} {
        error "linearity needs at least 3 codes, not $count"
    }
    foreach value $amplitudes {
        if {![string is double -strict $value] || $value != $value} {
            error "amplitude is not a number: '$value'"
        }
    }
    set first [lindex $amplitudes 0]
    set last [lindex $amplitudes end]
    set lsb [expr {double($last - $first) / ($count - 1)}]
    if {$lsb <= 0} {
        error "the full-scale amplitude is not above the zero-code amplitude"
    }
    set inl {}
    set dnl {}
    set previous {}
    set code 0
    foreach value $amplitudes {
        lappend inl [expr {($value - $first) / $lsb - $code}]
        if {$previous ne ""} {
            lappend dnl [expr {($value - $previous) / $lsb - 1.0}]
        }
        set previous $value
        incr code
    }
    return [list $inl $dnl]
}

package provide eldtrim::model 0.1
