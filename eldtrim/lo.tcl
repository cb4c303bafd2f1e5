# LO path bench of the SCPA sub-array

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::sizes

namespace eval ::eldtrim::lo {
    namespace export read_wave crossings duty delay_difference window mean extreme figures effort main cost
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {header {} netlist {} dir {} table spice/scpa_sizes.spice cycles 5 phase 85 code 255 wiring table}

    # LO drive and the block's bias
    variable freq 0.9e9
    variable common_mode 1.05
    variable amplitude 0.1
    variable ibias 100e-6

    # Columns of the transient's data file, in the order of its wrdata line
    variable columns {
        lo_a lob_a lo_b lob_b in_a_p in_a_n in_b_p in_b_n
        col_a_p col_a_n col_b_p col_b_n tail_a tail_b conv_a_p conv_a_n conv_b_p conv_b_n
        i_vdd i_pa i_lo i_bias
    }
}

# Read a wrdata file of x y pairs, one pair a vector, into a dict of lists
# Every line must hold the same number of pairs, with the same time in
# each, and time must rise. The result holds time and one list a name.
proc ::eldtrim::lo::read_wave {path names} {
    if {![file readable $path]} {
        error "waveform file $path cannot be read"
    }
    set width [expr {2 * [llength $names]}]
    set times {}
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set count 0
    foreach line [split [::eldtrim::handcalc::slurp $path] \n] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $count holds [llength $fields] numbers, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "$path line $count holds '$field', which is not a number"
            }
        }
        set time [lindex $fields 0]
        foreach {x y} $fields name $names {
            if {abs($x - $time) > 1e-15} {
                error "$path line $count has unequal times $time and $x"
            }
            dict lappend data $name $y
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $count goes back in time to $time"
        }
        lappend times $time
    }
    if {[llength $times] < 2} {
        error "$path holds fewer than two samples"
    }
    dict set data time $times
    return $data
}

# Crossings of a threshold, as {time direction} pairs, direction 1 rising
# Samples exactly on the threshold are skipped until the waveform leaves it.
# A waveform that leaves to the side it came from does not cross, and one
# that passes crosses at its first sample on the threshold.
proc ::eldtrim::lo::crossings {times values threshold} {
    set found {}
    set side 0
    set touched {}
    set previous_time {}
    set previous 0.0
    foreach time $times value $values {
        set level [expr {$value - $threshold}]
        if {$level == 0} {
            if {$touched eq ""} {
                set touched $time
            }
        } else {
            set now [expr {$level > 0 ? 1 : -1}]
            if {$side != 0 && $now != $side} {
                if {$touched ne ""} {
                    set at [expr {double($touched)}]
                } else {
                    set at [expr {$previous_time + ($time - $previous_time) * (0.0 - $previous) / ($level - $previous)}]
                }
                lappend found [list $at $now]
            }
            set side $now
            set touched {}
        }
        set previous_time $time
        set previous $level
    }
    return $found
}

# Value of a sampled waveform at a time, by linear interpolation
proc ::eldtrim::lo::value_at {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0 || ($index == [llength $times] - 1 && $at > [lindex $times end])} {
        error "the data from [lindex $times 0] to [lindex $times end] s do not reach $at s"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Samples of a waveform within a window, times and values
# The window's ends are added by interpolation, so that it is exact.
proc ::eldtrim::lo::window {times values start stop} {
    if {$stop <= $start} {
        error "the window from $start to $stop s is empty"
    }
    set inside_times [list $start]
    set inside_values [list [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    lappend inside_times $stop
    lappend inside_values [value_at $times $values $stop]
    return [list $inside_times $inside_values]
}

# Duty cycle in % over exactly one period from start
# The window must hold exactly one rising and one falling crossing.
proc ::eldtrim::lo::duty {times values threshold start period} {
    lassign [window $times $values $start [expr {$start + $period}]] times values
    set edges [crossings $times $values $threshold]
    set directions [lmap edge $edges {lindex $edge 1}]
    if {[lsort $directions] ne {-1 1}} {
        error "expected one rising and one falling crossing of $threshold V in the period, found [llength $edges]"
    }
    set high 0.0
    set last [lindex $times 0]
    set level [expr {[lindex $values 0] >= $threshold}]
    foreach edge $edges {
        lassign $edge at direction
        if {$level} {
            set high [expr {$high + $at - $last}]
        }
        set last $at
        set level [expr {$direction > 0}]
    }
    if {$level} {
        set high [expr {$high + [lindex $times end] - $last}]
    }
    return [expr {100.0 * $high / ([lindex $times end] - [lindex $times 0])}]
}

# Time of phase B's rising LO crossing after phase A's, less the wanted lag
# The result is wrapped into half a period either side.
proc ::eldtrim::lo::delay_difference {times wave_a wave_b threshold start period lag} {
    set rising {}
    foreach wave [list $wave_a $wave_b] {
        lassign [window $times $wave $start [expr {$start + $period}]] inside_times inside_values
        set edges [lsearch -all -inline -index 1 [crossings $inside_times $inside_values $threshold] 1]
        if {[llength $edges] != 1} {
            error "expected one rising crossing of $threshold V in the period, found [llength $edges]"
        }
        lappend rising [lindex $edges 0 0]
    }
    set difference [expr {[lindex $rising 1] - [lindex $rising 0] - $lag}]
    set difference [expr {$difference - $period * round($difference / $period)}]
    return $difference
}

# Mean of a uniformly sampled waveform over a window, by the trapezoid rule
proc ::eldtrim::lo::mean {times values start stop} {
    lassign [window $times $values $start $stop] times values
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Largest (max) or least (min) of a difference of two waveforms
proc ::eldtrim::lo::extreme {which first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "the two waveforms hold [llength $first] and [llength $second] samples"
    }
    set values [lmap a $first b $second {expr {$a - $b}}]
    return [tcl::mathfunc::$which {*}$values]
}

# Work out every LO path figure from the transient's data and the
# operating points' log
proc ::eldtrim::lo::figures {wave log vdd period cycles phase} {
    set op [dict create]
    foreach name {op_qa1_c op_qa2_c op_qb1_c op_qb2_c op_a_tail op_b_tail op_a_cp_tail op_a_cn_tail
            op_b_cp_tail op_b_cn_tail op_lo_a_p op_lo_a_n op_lo_b_p op_lo_b_n vdsat vdd_lo
            high_a_lo high_a_lob low_b_lo low_b_lob low_a_lo low_a_lob high_b_lo high_b_lob
            crossing_a crossing_b high_a_in low_b_in low_a_in high_b_in} {
        dict set op $name [::eldtrim::handcalc::printed $log $name]
    }

    # Each static state must be driven as it claims: no differential at the
    # crossing and the sine's full peak-to-peak swing when held high or low
    variable amplitude
    foreach {name wanted} [list crossing_a 0.0 crossing_b 0.0 high_a_in [expr {2.0 * $amplitude}] \
            high_b_in [expr {2.0 * $amplitude}] low_a_in [expr {-2.0 * $amplitude}] low_b_in [expr {-2.0 * $amplitude}]] {
        if {abs([dict get $op $name] - $wanted) > 1e-3} {
            error [format "the static run drove %s at %.4f V, not %.4f V" $name [dict get $op $name] $wanted]
        }
    }
    set times [dict get $wave time]
    set start [expr {($cycles - 1) * $period}]
    set stop [expr {$cycles * $period}]
    set threshold [expr {$vdd / 2.0}]
    set figures [dict create]

    # Duty cycle of each converter output in the analysed cycle
    foreach name {lo_a lob_a lo_b lob_b} {
        dict set figures duty_${name}_pct [duty $times [dict get $wave $name] $threshold $start $period]
    }
    set duties [lmap name {lo_a lob_a lo_b lob_b} {dict get $figures duty_${name}_pct}]
    dict set figures duty_min_pct [tcl::mathfunc::min {*}$duties]
    dict set figures duty_max_pct [tcl::mathfunc::max {*}$duties]

    # LO and complement at the rails under a static LO
    set supply [dict get $op vdd_lo]
    set rails {}
    foreach state {high low} {
        foreach phase_name {a b} {
            foreach output {lo lob} {
                set wanted [expr {($state eq "high") == ($output eq "lo") ? $supply : 0.0}]
                lappend rails [expr {abs([dict get $op ${state}_${phase_name}_$output] - $wanted)}]
            }
        }
    }
    dict set figures rail_mv [expr {1e3 * [tcl::mathfunc::max {*}$rails]}]

    # npn13G2 VCE and least VBE over the whole transient, and VCE at the operating point
    # The least VBE is the off device's; below zero it is reverse biased.
    set vce {}
    set vbe {}
    foreach phase_name {a b} {
        lappend vce [extreme max [dict get $wave col_${phase_name}_n] [dict get $wave tail_$phase_name]]
        lappend vce [extreme max [dict get $wave col_${phase_name}_p] [dict get $wave tail_$phase_name]]
        lappend vbe [extreme min [dict get $wave in_${phase_name}_p] [dict get $wave tail_$phase_name]]
        lappend vbe [extreme min [dict get $wave in_${phase_name}_n] [dict get $wave tail_$phase_name]]
    }
    set vce_op {}
    foreach phase_name {a b} {
        foreach device {1 2} {
            lappend vce_op [expr {[dict get $op op_q${phase_name}${device}_c] - [dict get $op op_${phase_name}_tail]}]
        }
    }
    dict set figures vce_tran_v [tcl::mathfunc::max {*}$vce]
    dict set figures vce_op_v [tcl::mathfunc::max {*}$vce_op]
    dict set figures vce_max_v [expr {max([dict get $figures vce_tran_v], [dict get $figures vce_op_v])}]
    dict set figures vbe_min_v [tcl::mathfunc::min {*}$vbe]

    # Tail headroom against the replica's VDSAT
    set vdsat [dict get $op vdsat]
    dict set figures vdsat_v $vdsat
    set lowest {}
    foreach name {tail_a tail_b conv_a_p conv_a_n conv_b_p conv_b_n} {
        lappend lowest [tcl::mathfunc::min {*}[dict get $wave $name]]
    }
    set lowest_op [tcl::mathfunc::min {*}[lmap name {op_a_tail op_b_tail op_a_cp_tail op_a_cn_tail op_b_cp_tail op_b_cn_tail} {
        dict get $op $name}]]
    dict set figures headroom_mv [expr {1e3 * ([tcl::mathfunc::min {*}$lowest] - $vdsat)}]
    dict set figures headroom_op_mv [expr {1e3 * ($lowest_op - $vdsat)}]

    # Supply currents over the analysed cycle, mA; the sources' currents flow in
    foreach name {i_vdd i_pa i_lo i_bias} {
        set current($name) [expr {-1e3 * [mean $times [dict get $wave $name] $start $stop]}]
    }
    dict set figures ilo_ma [expr {$current(i_lo) / 2.0}]
    dict set figures ilo_total_ma $current(i_lo)
    dict set figures idd_vdd_ma $current(i_vdd)
    dict set figures idd_pa_ma $current(i_pa)
    dict set figures ibias_ma $current(i_bias)
    dict set figures idd_total_ma [expr {$current(i_vdd) + $current(i_pa) + $current(i_lo) + $current(i_bias)}]

    # Delay of phase B's LO against A's, less the phase code's lag
    set lag [expr {$phase * $period / 512.0}]
    dict set figures delay_ps [expr {1e12 * [delay_difference $times [dict get $wave lo_a] [dict get $wave lo_b] \
        $threshold $start $period $lag]}]
    return $figures
}

# Parse the command line of a bench that signoff runs
# The header, netlist, run folder and any other given keys come from
# signoff's environment unless given as options.
proc ::eldtrim::lo::bench_options {defaults arguments example readable {from_env {}}} {
    global env
    set options $defaults
    foreach {key variable} [concat {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} $from_env] {
        if {[info exists env($variable)]} {
            dict set options $key $env($variable)
        }
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as $example; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag'"
        }
        dict set options $key $value
    }
    foreach key {header netlist dir} {
        if {[dict get $options $key] eq ""} {
            error "no --$key and no SIGNOFF_[string toupper $key] in the environment"
        }
    }
    foreach key $readable {
        if {![file readable [dict get $options $key]]} {
            error "--$key [dict get $options $key] cannot be read"
        }
    }
    return $options
}

# Parse the command line of the LO bench
proc ::eldtrim::lo::options {arguments} {
    variable defaults
    set options [bench_options $defaults $arguments "--cycles 5" {header netlist table}]
    foreach key {cycles phase code} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            error "--$key must be a whole number, not '[dict get $options $key]'"
        }
    }
    if {[dict get $options cycles] < 3} {
        error "--cycles [dict get $options cycles] is shorter than 2Q + 1 = 3 cycles"
    }
    return $options
}

# LO wiring a line in F: the sizing table's estimate, or --wiring in fF
# With auto, the estimate goes only onto a schematic. An extracted netlist
# (Magic's ext2spice header) already holds the LO lines' own wiring.
proc ::eldtrim::lo::wiring {options table} {
    set value [dict get $options wiring]
    if {$value eq "auto"} {
        set value [expr {[extracted [dict get $options netlist]] ? 0 : "table"}]
    }
    if {$value eq "table"} {
        return [::eldtrim::sizes::value $table lo_wiring]
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value] || $value < 0} {
        error "--wiring must be a capacitance in fF of zero or more, table or auto, not '$value'"
    }
    return [expr {$value * 1e-15}]
}

# Whether a netlist was extracted from a layout
proc ::eldtrim::lo::extracted {path} {
    return [regexp -line {^\*\s*NGSPICE file created from } [::eldtrim::handcalc::slurp $path]]
}

# Files that every run of the block needs: header, block, run parameters, bench
proc ::eldtrim::lo::bench_files {header netlist table cycles phase code wiring} {
    variable root
    variable freq
    variable common_mode
    variable amplitude
    variable ibias
    set run [list "* LO path bench run" \
        ".param freq = $freq" ".param cycles = $cycles" ".param phase = $phase" ".param code = $code" \
        ".param common_mode = $common_mode" ".param amplitude = $amplitude" ".param swing = $amplitude" \
        ".param ibias = $ibias" ".param lo_wiring = $wiring" \
        ".param ropt = [::eldtrim::sizes::value $table ropt]" \
        ".param l_series = [::eldtrim::sizes::value $table l_series]" \
        ".param turns = [::eldtrim::sizes::value $table turns]" \
        ".param replica_w = [::eldtrim::sizes::value $table bias_w]" \
        ".param replica_l = [::eldtrim::sizes::value $table bias_l]" \
        ".param replica_ng = [::eldtrim::sizes::value $table bias_ng]"]
    return [list header.spice $header dut.spice ".include [file normalize $netlist]\n" \
        lo_run.spice "[join $run \n]\n" \
        network.spice [::eldtrim::handcalc::slurp [file join $root benches eldtrim network.spice]] \
        block_bench.spice [::eldtrim::handcalc::slurp [file join $root benches eldtrim block_bench.spice]]]
}

# Run the LO path bench: one transient and the operating points
proc ::eldtrim::lo::main {arguments} {
    variable root
    variable freq
    variable columns
    set options [options $arguments]
    set table [::eldtrim::sizes::read [dict get $options table]]
    set period [expr {1.0 / $freq}]
    set cycles [dict get $options cycles]
    set phase [dict get $options phase]
    set wiring [wiring $options $table]
    set files [bench_files ".include [file normalize [dict get $options header]]\n" [dict get $options netlist] \
        $table $cycles $phase [dict get $options code] $wiring]
    set jobs {}
    foreach deck {lo_tran.sp lo_static.sp} {
        set text [::eldtrim::handcalc::slurp [file join $root benches eldtrim $deck]]
        lappend jobs [list [file join [dict get $options dir] [file rootname $deck]] $deck [concat $files [list $deck $text]]]
    }
    puts [format "lo: one transient of %d cycles at phase code %d and the operating points, one thread each, %.0f fF of LO wiring a line" \
        $cycles $phase [expr {$wiring * 1e15}]]
    set began [clock milliseconds]
    lassign [::eldtrim::kit::run_all $jobs] tran_log static_log
    set minutes [expr {([clock milliseconds] - $began) / 60000.0}]

    set wave [read_wave [file join [dict get $options dir] lo_tran lo_wave.txt] $columns]
    set vdd [::eldtrim::handcalc::printed $static_log vdd_lo]
    set figures [figures $wave $static_log $vdd $period $cycles $phase]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    puts "transients = 1"
    puts [format "core_minutes = %.3f" $minutes]
    return ""
}

# Read the solver's effort from an ngspice rusage listing
proc ::eldtrim::lo::effort {log} {
    set found [dict create]
    foreach {name pattern} {timepoints {Accepted timepoints} rejected {Rejected timepoints}
            iterations {Transient iterations} seconds {Transient analysis time} total {Total analysis time}} {
        if {![regexp -line "^\\s*$pattern\\s*(?:\\(seconds\\))?\\s*=\\s*(\\S+)" $log -> value]} {
            error "the rusage listing has no '$pattern'"
        }
        dict set found $name [::eldtrim::handcalc::number $value $pattern]
    }
    return $found
}

# Time one transient of the whole block at tt with the default solver and with KLU
proc ::eldtrim::lo::cost {arguments} {
    variable root
    variable defaults
    set options [dict merge {dir build/eldtrim/block-cost spec signoff/scpa.limits.toml netlist spice/scpa.spice} \
        [dict remove $defaults header dir netlist]]
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as --cycles 5; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $options $key]} {
            error "unknown option '$flag'"
        }
        dict set options $key $value
    }
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    if {![dict exists $corners tt]} {
        error "[dict get $options spec] has no corner tt"
    }
    set table [::eldtrim::sizes::read [dict get $options table]]
    set cycles [dict get $options cycles]
    set files [bench_files [::eldtrim::kit::header [dict get $corners tt]] [dict get $options netlist] \
        $table $cycles [dict get $options phase] [dict get $options code] [wiring $options $table]]
    set deck [::eldtrim::handcalc::slurp [file join $root benches eldtrim block_cost.sp]]
    set jobs {}
    foreach {name solver} {default "* default solver\n" klu ".options klu\n"} {
        lappend jobs [list [file join [dict get $options dir] $name] block_cost.sp \
            [concat $files [list solver.spice $solver block_cost.sp $deck]]]
    }
    puts "block-cost: $cycles cycles of the whole block at tt, full code, phase code [dict get $options phase], one thread a run"
    set logs [::eldtrim::kit::run_all $jobs]
    puts [format "block-cost: %-8s %10s %10s %10s %12s %12s" solver timepoints rejected iterations "transient s" "with op s"]
    foreach name {default klu} log $logs {
        set effort [effort $log]
        puts [format "block-cost: %-8s %10d %10d %10d %12.1f %12.1f" $name [expr {int([dict get $effort timepoints])}] \
            [expr {int([dict get $effort rejected])}] [expr {int([dict get $effort iterations])}] [dict get $effort seconds] \
            [dict get $effort total]]
    }
    return ""
}

package provide eldtrim::lo 0.1
