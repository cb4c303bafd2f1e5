# Behavioural array model against simulation
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::model
package require eldtrim::size
package require eldtrim::study
set cases [file join $root tests cases]
set work [file join $root build tests model]
set options [eldtrim::size::options {}]
set pi 3.14159265358979323846
set phase 85
set codes {127 128 255}

# Set the tolerances against the ideal-switch array
# The ideal array is the model's own circuit, so the amplitudes differ only by
# the model's first-order treatment of the edges and by the deck's 0.25 ps
# step, which alone moves them by under 0.01 %. An INL within 0.05 LSB lets the
# model stand in for the array in the sizing search. The model takes each edge's charge from
# the top plate before the edge and leaves out the top plate's movement while
# the bottom plate settles, which is of the order of the unit time constant
# over the period (1 %).
set ideal_amplitude 0.0005
set ideal_inl 0.05
set ideal_current 0.01

# Set the tolerances against the transistor-level array
# The bare array adds what the model leaves out: the chain delays, the duty
# cycle that the NAND2 threshold makes of a sine LO, the drain capacitance on
# the bottom plates and the large-signal on-resistance. 0.5 % of amplitude is
# 0.04 dB of Pout and 0.2 LSB is a fifth of the INL limit. The current
# estimate counts the switched charge at full swing and leaves out the chain's
# crowbar current, and 10 % is close enough for the 30 mA budget.
set bare_amplitude 0.005
set bare_inl 0.2
set bare_current 0.10

# The model switches every cell at the same instant. A cell 10 ps (3.2 degrees)
# away from the 16-unit cells moves the INL at code 127 by about 0.01 LSB and
# the phase of the fundamental by 0.4 degrees.
set edge_skew_ps 10.0

# Return 1 when a number lies within a relative tolerance of another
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

# Pick the entry of largest magnitude as {code value}
proc worst {values} {
    set best {}
    set code 0
    foreach value $values {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $code $value]
        }
        incr code
    }
    return $best
}

# Work out the INL at one code against the end-point line through code 0 (zero) and full code
proc inl_at {amplitudes code} {
    set lsb [expr {[dict get $amplitudes 255] / 255.0}]
    expr {[dict get $amplitudes $code] / $lsb - $code}
}

# Build the model of one design with the same cells in all four arrays
proc unit_model {vdd ropt inductance unit_c unit_rp unit_rn {rail 0.0}} {
    global options
    lassign [split [dict get $options split] +] thermometer binary
    set cells [eldtrim::model::array $thermometer $binary $unit_c $unit_rp $unit_rn]
    eldtrim::model::create [dict create vdd $vdd freq [dict get $options freq] ropt $ropt \
        inductance $inductance load [dict get $options load] thermometer_bits $thermometer \
        binary_bits $binary rail_vdd $rail rail_vss $rail ap $cells an $cells bp $cells bn $cells]
}

# Evaluate the model's amplitude, fundamental and vdd_pa current at the compared codes
proc model_figures {model} {
    global codes phase
    set figures [dict create]
    foreach code $codes {
        set result [eldtrim::model::evaluate $model $code $phase]
        dict set figures $code [dict create amplitude [eldtrim::model::magnitude [dict get $result h1]] \
            h1 [dict get $result h1] idd_pa [dict get $result idd_pa]]
    }
    return $figures
}

# Print and judge one relative comparison
proc relative_row {label unit model simulated tolerance} {
    set error [expr {($model - $simulated) / $simulated}]
    set pass [expr {abs($error) <= $tolerance}]
    puts [format "model: %-34s model %10.6g %s, simulated %10.6g %s, error %+8.4f %% (limit %.2f %%) %s" \
        $label $model $unit $simulated $unit [expr {100.0 * $error}] [expr {100.0 * $tolerance}] \
        [expr {$pass ? "pass" : "FAIL"}]]
    return $pass
}

# Print and judge one INL comparison
proc inl_row {label model simulated tolerance} {
    set difference [expr {$model - $simulated}]
    set pass [expr {abs($difference) <= $tolerance}]
    puts [format "model: %-34s model %+8.4f LSB, simulated %+8.4f LSB, difference %+8.4f LSB (limit %.2f LSB) %s" \
        $label $model $simulated $difference $tolerance [expr {$pass ? "pass" : "FAIL"}]]
    return $pass
}

# Return the figures of a finished stage, or fail with the reason it has none
proc stage {name} {
    global stages
    if {![dict exists $stages $name]} {
        error "no $name figures"
    }
    lassign [dict get $stages $name] ok value
    if {!$ok} {
        error "no $name figures: $value"
    }
    return $value
}

# Run one stage and keep its figures or its error
proc run_stage {name script} {
    global stages
    if {[catch {uplevel #0 $script} value]} {
        puts "model: $name failed: $value"
        dict set stages $name [list 0 $value]
    } else {
        dict set stages $name [list 1 $value]
    }
}

# Work out the model inputs from the sizing table and the tt figures
proc table_figures {} {
    global options work
    set corners [eldtrim::kit::corners signoff/scpa.limits.toml]
    if {![dict exists $corners tt]} {
        error "signoff/scpa.limits.toml has no tt corner"
    }
    set corner [dict merge [dict get $corners tt] [dict create vdd [dict get $options vdd]]]
    set typical [dict create tt $corner]
    set devices [dict get [eldtrim::kit::devices $typical [file join $work devices] \
        [eldtrim::size::device_parameters $options]] tt]
    dict set devices fingers [dict get [eldtrim::kit::finger_resistance $typical [file join $work fingers]] tt]
    set coefficients [dict get [eldtrim::size::coefficients $typical] tt]
    set design [eldtrim::size::design_from_table $options spice/scpa_sizes.spice]
    set unit_c [eldtrim::handcalc::cmim [dict get $design side] $coefficients 1]
    set unit_rp [expr {[dict get $devices pmos_ron_ohm_um] / [dict get $design wp]}]
    set unit_rn [expr {[dict get $devices nmos_ron_ohm_um] / [dict get $design wn]}]
    puts [format "model: tt unit %.4f fF, pull-up %.1f ohm, pull-down %.1f ohm, R_opt %.3f ohm, L %.4f nH" \
        [expr {$unit_c * 1e15}] $unit_rp $unit_rn [dict get $design ropt] [expr {[dict get $design inductance] * 1e9}]]
    return [dict create corner $corner devices $devices coefficients $coefficients design $design \
        unit_c $unit_c unit_rp $unit_rp unit_rn $unit_rn]
}

# List the ideal-switch cases by pull-up scale (2 for the PMOS at half width) and rail resistance
set ideal_cases {
    nominal {pmos 1.0 rail 0.0 label "sizing table"}
    pmos_half {pmos 2.0 rail 0.0 label "PMOS at half width"}
    rails {pmos 1.0 rail 0.5 label "0.5 ohm rails"}
    rails_pmos_half {pmos 2.0 rail 0.5 label "0.5 ohm rails, PMOS at half width"}
}

# Simulate the ideal-switch array of every case side by side
proc ideal_runs {} {
    global options cases work phase codes ideal_cases
    set table [stage table]
    set deck [eldtrim::handcalc::slurp [file join $cases model_ideal_array.sp]]
    set jobs {}
    dict for {name case} $ideal_cases {
        set parameters [list vdd [dict get $options vdd] freq [dict get $options freq] \
            ropt [dict get $table design ropt] l_series [dict get $table design inductance] \
            load [dict get $options load] unit_c [dict get $table unit_c] \
            unit_rp [expr {[dict get $table unit_rp] * [dict get $case pmos]}] unit_rn [dict get $table unit_rn] \
            rail_vdd [dict get $case rail] rail_vss [dict get $case rail] phase $phase]
        set text ""
        foreach {key value} $parameters {
            append text [format ".param %s = %.10g\n" $key $value]
        }
        lappend jobs [list [file join $work ideal_$name] model_ideal_array.sp \
            [list model_ideal_array.sp $deck model_ideal.spice $text]]
    }
    puts "model: simulating the ideal-switch array, [dict size $ideal_cases] cases side by side"
    set start [clock milliseconds]
    set logs [eldtrim::kit::run_all $jobs]
    puts [format "model: ideal-switch runs took %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    set figures [dict create]
    foreach name [dict keys $ideal_cases] log $logs {
        foreach code $codes {
            set re [eldtrim::handcalc::printed $log h1_re_$code]
            set im [eldtrim::handcalc::printed $log h1_im_$code]
            dict set figures $name $code [dict create amplitude [expr {hypot($re, $im)}] h1 [list $re $im] \
                idd_pa [eldtrim::handcalc::printed $log idd_pa_$code]]
        }
    }
    return $figures
}

# Simulate the transistor-level bare array, one run a code side by side
proc bare_runs {} {
    global options work phase codes
    set table [stage table]
    set header [eldtrim::kit::header [dict get $table corner] [dict get $options vdd]]
    set sizes [eldtrim::handcalc::slurp spice/scpa_sizes.spice]
    set parameters [eldtrim::size::array_parameters [dict get $table design]]
    set jobs [lmap code $codes {eldtrim::study::array_job [file join $work bare_$code] $header $sizes $code $phase $options $parameters}]
    puts "model: simulating the bare array at tt, codes [join $codes {, }] side by side"
    set start [clock milliseconds]
    set logs [eldtrim::kit::run_all $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set figures [dict create]
    foreach code $codes log $logs {
        set found [eldtrim::study::array_figures $log]
        dict set figures $code [dict create amplitude [dict get $found amplitude] \
            h1 [list [dict get $found h1_re] [dict get $found h1_im]] \
            idd_pa [dict get $found idd_pa] idd [dict get $found idd]]
        set analysis unknown
        regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> analysis
        puts [format "model: code %d: h1 %+.6f %+.6f V, vdd_pa %.4f mA, vdd %.4f mA, transient %s s" $code \
            [dict get $found h1_re] [dict get $found h1_im] \
            [expr {1e3 * [dict get $found idd_pa]}] [expr {1e3 * [dict get $found idd]}] $analysis]
    }
    puts [format "model: bare-array transients took %.1f s of wall time, 6 LO cycles, one thread a run" $seconds]
    return $figures
}

# Simulate the bottom-plate edges of each cell size
proc edge_run {} {
    global options cases work
    set table [stage table]
    set header [eldtrim::kit::header [dict get $table corner] [dict get $options vdd]]
    set files [list model_cell_edges.sp [eldtrim::handcalc::slurp [file join $cases model_cell_edges.sp]] \
        header.spice $header scpa_switch.spice [eldtrim::handcalc::slurp spice/scpa_switch.spice] \
        scpa_sizes.spice [eldtrim::handcalc::slurp spice/scpa_sizes.spice] \
        model_edges.spice [format ".param freq = %.10g\n" [dict get $options freq]]]
    puts "model: simulating the bottom-plate edges of each cell size"
    set log [eldtrim::kit::run [file join $work edges] model_cell_edges.sp $files]
    set figures [dict create]
    foreach k {1 2 4 8 16} {
        dict set figures $k [list [eldtrim::handcalc::printed $log rise_k$k] [eldtrim::handcalc::printed $log fall_k$k]]
    }
    return $figures
}

# Run every simulation before the tests
set stages [dict create]
file mkdir $work
run_stage table {table_figures}
run_stage ideal {ideal_runs}
run_stage bare {bare_runs}
run_stage edges {edge_run}

puts "model: the model by itself"

# Set up a hand case of near-zero switches, R_opt 40 ohm and Q = 1 at 0.9 GHz
# The differential drive is a square wave of vdd, so the fundamental across
# 2 R_opt is (4 / pi) vdd, stepped by sqrt(100 / 80) to the load. At 3 f0 the
# loop is 80 ohm in series with (3 - 1/3) x 80 ohm of reactance, 9.09 dB above 80 ohm.
set omega [expr {2.0 * $pi * [dict get $options freq]}]
set hand_ropt 40.0
set hand_c [expr {1.0 / ($omega * $hand_ropt)}]
set hand_model [unit_model 1.2 $hand_ropt [expr {1.0 / ($omega * $omega * $hand_c)}] [expr {$hand_c / 510.0}] 1e-3 1e-3]
set hand_h1 [expr {4.0 / $pi * 1.2 * sqrt(2.0 * $hand_ropt * 100.0) / (2.0 * $hand_ropt)}]
set hand_ratio [expr {(1.0 / 3.0) / sqrt(1.0 + (8.0 / 3.0) ** 2)}]

test model-1.1 {aligned phases at full code give the square wave's fundamental and third harmonic} {
    set result [eldtrim::model::evaluate $hand_model 255 0]
    lassign [dict get $result h1] re im
    set h3 [eldtrim::model::magnitude [dict get $result h3]]
    set h1 [eldtrim::model::magnitude [dict get $result h1]]
    puts [format "model: hand case h1 %.6f V (hand %.6f V), H3/H1 %.3f dB (hand %.3f dB)" \
        $h1 $hand_h1 [expr {20.0 * log10($h3 / $h1)}] [expr {20.0 * log10($hand_ratio)}]]
    list [expr {abs($re) < 1e-6 * $hand_h1}] [near $im [expr {-$hand_h1}] 1e-6] [near [expr {$h3 / $h1}] $hand_ratio 1e-6]
} {1 1 1}

test model-1.2 {the phase B delay sums at cos(phi / 2) and turns the fundamental by phi / 2} {
    set result [eldtrim::model::evaluate $hand_model 255 $phase]
    lassign [dict get $result h1] re im
    set half [expr {$pi * $phase / 512.0}]
    set h3 [eldtrim::model::magnitude [dict get $result h3]]
    list [near [expr {hypot($re, $im)}] [expr {$hand_h1 * cos($half)}] 1e-6] \
        [near [expr {atan2($im, $re)}] [expr {-$pi / 2.0 - $half}] 1e-6] \
        [expr {abs($h3 - $hand_h1 * $hand_ratio * abs(cos(3.0 * $half))) < 1e-6 * $hand_h1}]
} {1 1 1}

test model-1.3 {near-zero switches divide the amplitude exactly by code} {
    set full [eldtrim::model::magnitude [dict get [eldtrim::model::evaluate $hand_model 255 $phase] h1]]
    lmap code {1 16 127 128 200} {
        near [eldtrim::model::magnitude [dict get [eldtrim::model::evaluate $hand_model $code $phase] h1]] \
            [expr {$full * $code / 255.0}] 1e-6
    }
} {1 1 1 1 1}

# Build amplitudes of 5 mV a code plus an INL profile
proc synthetic {offset profile} {
    set amplitudes {}
    for {set code 0} {$code < 256} {incr code} {
        set error [expr {[dict exists $profile $code] ? [dict get $profile $code] : 0.0}]
        lappend amplitudes [expr {$offset + 0.005 * ($code + $error)}]
    }
    return $amplitudes
}

test model-1.4 {INL and DNL with the worst error late and negative} {
    lassign [eldtrim::model::linearity [synthetic 0.0 {64 0.3 65 0.1 192 -0.5 193 -0.2}]] inl dnl
    lassign [worst $inl] inl_code inl_value
    lassign [worst $dnl] dnl_index dnl_value
    list [llength $inl] [llength $dnl] $inl_code [near $inl_value -0.5 1e-9] [expr {$dnl_index + 1}] \
        [near $dnl_value -0.5 1e-9] [near [lindex $dnl 192] 0.3 1e-9] [near [lindex $inl 65] 0.1 1e-9]
} {256 255 192 1 192 1 1 1}

test model-1.5 {INL and DNL with the worst error early and positive, above an offset} {
    lassign [eldtrim::model::linearity [synthetic 0.02 {64 0.5 65 0.2 192 -0.3 193 -0.1}]] inl dnl
    lassign [worst $inl] inl_code inl_value
    lassign [worst $dnl] dnl_index dnl_value
    list $inl_code [near $inl_value 0.5 1e-9] [expr {$dnl_index + 1}] [near $dnl_value 0.5 1e-9] \
        [near [lindex $dnl 64] -0.3 1e-9] [expr {abs([lindex $inl 0]) < 1e-9 && abs([lindex $inl 255]) < 1e-9}]
} {64 1 64 1 1 1}

test model-1.6 {a code outside 0 to 255 or not whole fails} {
    lmap code {256 -1 12.5 x {}} {
        string match "amplitude code must be a whole number from 0 to 255*" [failure {eldtrim::model::evaluate $hand_model $code 0}]
    }
} {1 1 1 1 1}

test model-1.7 {a phase code outside 0 to 511 or not whole fails} {
    lmap code {512 -1 85.5 y} {
        string match "phase code must be a whole number from 0 to 511*" [failure {eldtrim::model::evaluate $hand_model 255 $code}]
    }
} {1 1 1 1}

# Swap one cell of a good array for a garbled one
proc garbled {cell {drop 0}} {
    set cells [eldtrim::model::array 4 4 7e-15 1000 1000]
    if {$drop} {
        set cells [lrange $cells 0 end-1]
    } else {
        lset cells 4 $cell
    }
    failure {
        eldtrim::model::create [dict create vdd 1.2 freq 0.9e9 ropt 50 inductance 8.8e-9 load 100 \
            ap $cells an [eldtrim::model::array 4 4 7e-15 1000 1000] bp $cells bn $cells]
    }
}

test model-1.8 {a garbled or missing cell fails} {
    list [string match "array ap: a cell is not*" [garbled {th0 1.1e-13 62.5}]] \
        [string match "array ap: unknown data line 'th15'" [garbled {th15 1.1e-13 62.5 62.5}]] \
        [string match "array ap: data line bin0 has two cells" [garbled {bin0 1.1e-13 62.5 62.5}]] \
        [string match "*capacitance must be above zero*" [garbled {th0 -1.1e-13 62.5 62.5}]] \
        [string match "*pull-down resistance is not a number*" [garbled {th0 1.1e-13 62.5 62.5x}]] \
        [string match "*pull-up resistance must be above zero*" [garbled {th0 1.1e-13 0 62.5}]] \
        [string match "array ap has 18 cells, not 19" [garbled {} 1]]
} {1 1 1 1 1 1 1}

test model-1.9 {amplitude lists that give no INL fail} {
    list [string match "amplitude is not a number*" [failure {eldtrim::model::linearity {0 0.5 NaN 1.5}}]] \
        [string match "linearity needs at least 3 codes*" [failure {eldtrim::model::linearity {0 1}}]] \
        [string match "the full-scale amplitude is not above*" [failure {eldtrim::model::linearity {1.0 0.5 0.0}}]]
} {1 1 1}

# Pair one ideal-switch case with the model at its own values
proc ideal_case {name} {
    global ideal_cases
    set table [stage table]
    set case [dict get $ideal_cases $name]
    set model [unit_model [dict get $::options vdd] [dict get $table design ropt] [dict get $table design inductance] \
        [dict get $table unit_c] [expr {[dict get $table unit_rp] * [dict get $case pmos]}] [dict get $table unit_rn] \
        [dict get $case rail]]
    return [list [model_figures $model] [dict get [stage ideal] $name] [dict get $case label]]
}

# Judge the amplitudes of a case at every compared code
proc amplitude_rows {model simulated label tolerance} {
    global codes
    lmap code $codes {
        relative_row "$label, code $code" V [dict get $model $code amplitude] [dict get $simulated $code amplitude] $tolerance
    }
}

# Judge the INL at 127 of a case
proc inl_127_row {model simulated label tolerance} {
    set amplitudes_model [dict map {code figures} $model {dict get $figures amplitude}]
    set amplitudes_simulated [dict map {code figures} $simulated {dict get $figures amplitude}]
    inl_row "$label, INL at 127" [inl_at $amplitudes_model 127] [inl_at $amplitudes_simulated 127] $tolerance
}

# Judge the vdd_pa current of a case at every compared code
proc current_rows {model simulated label tolerance} {
    global codes
    lmap code $codes {
        relative_row "$label, vdd_pa at $code" mA [expr {1e3 * [dict get $model $code idd_pa]}] \
            [expr {1e3 * [dict get $simulated $code idd_pa]}] $tolerance
    }
}

set group 2
foreach name [dict keys $ideal_cases] {
    set label [dict get $ideal_cases $name label]
    puts "model: ideal-switch array, $label, phase code $phase"

    test model-$group.1 "amplitude against the ideal-switch array, $label" {
        lassign [ideal_case $name] model simulated label
        amplitude_rows $model $simulated $label $ideal_amplitude
    } {1 1 1}

    test model-$group.2 "INL at code 127 against the ideal-switch array, $label" {
        lassign [ideal_case $name] model simulated label
        inl_127_row $model $simulated $label $ideal_inl
    } 1

    test model-$group.3 "vdd_pa current against the ideal-switch array, $label" {
        lassign [ideal_case $name] model simulated label
        current_rows $model $simulated $label $ideal_current
    } {1 1 1}
    incr group
}

puts "model: transistor-level bare array at tt, phase code $phase"

# Pair the model that eldtrim builds for the sizing table with the bare array
# It takes each cell's resistances at its own finger widths and ramps the
# bottom plates over the chain's derived edges.
proc bare_case {} {
    set table [stage table]
    set model [eldtrim::size::model_of $::options [dict get $table design] [dict get $table devices] \
        [dict get $table coefficients]]
    puts [format "model: bare-array model with edges of %.1f ps rising and %.1f ps falling" \
        [expr {1e12 * [dict get $model rise]}] [expr {1e12 * [dict get $model fall]}]]
    return [list [model_figures $model] [stage bare]]
}

test model-6.1 {amplitude against the bare array} {
    lassign [bare_case] model simulated
    amplitude_rows $model $simulated "bare array" $bare_amplitude
} {1 1 1}

test model-6.2 {INL at code 127 against the bare array} {
    lassign [bare_case] model simulated
    inl_127_row $model $simulated "bare array" $bare_inl
} 1

test model-6.3 {the current estimate at full code against vdd_pa and vdd of the bare array} {
    set table [stage table]
    set figures [eldtrim::size::evaluate $options [dict get $table design] [dict get $table devices] \
        [dict get $table coefficients]]
    set simulated [dict get [stage bare] 255]
    set simulated_ma [expr {1e3 * ([dict get $simulated idd_pa] + [dict get $simulated idd])}]
    puts [format "model: size::evaluate at full code: vdd_pa %.3f mA, predrivers %.3f mA; simulated vdd_pa %.3f mA, vdd %.3f mA" \
        [dict get $figures pa_ma] [dict get $figures driver_ma] [expr {1e3 * [dict get $simulated idd_pa]}] \
        [expr {1e3 * [dict get $simulated idd]}]]
    relative_row "bare array, vdd_pa and vdd at 255" mA [dict get $figures array_ma] $simulated_ma $bare_current
} 1

test model-6.4 {the bottom-plate edges of every cell size line up with the 16-unit cell's} {
    set edges [stage edges]
    lassign [dict get $edges 16] rise_16 fall_16
    lmap k {1 2 4 8} {
        lassign [dict get $edges $k] rise fall
        set pass [expr {abs($rise - $rise_16) <= $edge_skew_ps && abs($fall - $fall_16) <= $edge_skew_ps}]
        puts [format "model: k%-2d rise %.1f ps, fall %.1f ps after the LO; k16 %.1f ps and %.1f ps (limit %.0f ps) %s" \
            $k $rise $fall $rise_16 $fall_16 $edge_skew_ps [expr {$pass ? "pass" : "FAIL"}]]
        set pass
    }
} {1 1 1 1}

cleanupTests
