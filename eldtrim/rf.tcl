# RF and carry benches of the SCPA sub-array

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::sizes
package require eldtrim::dft
package require eldtrim::lo
package require eldtrim::transient
package require eldtrim::network
package require eldtrim::calibrate

namespace eval ::eldtrim::rf {
    namespace export options files job run_wave figures power carry_figures rf_main carry_main
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {header {} netlist {} dir {} table spice/scpa_sizes.spice network benches/eldtrim/network.spice
        phase 85 code 255 wiring auto cycles {} start rest spec signoff/scpa.limits.toml corner {} model 1}
    variable freq 0.9e9
    variable full_code 255
    variable carry_codes {0 127 128 255}

    # Columns of a run's data file, in the order of its wrdata line
    # Runs that give the LO path figures probe its inner nets as well.
    variable columns [dict create \
        load {i_vdd i_pa i_lo i_bias load_p load_n supply top_p top_n i_lp i_ln} \
        lo [concat $::eldtrim::lo::columns {load_p load_n supply top_p top_n i_lp i_ln}]]
    variable vectors [dict create \
        load {vdd_source#branch vpa_source#branch vlo_source#branch vbias_source#branch
            v(load_p) v(load_n) v(vdd) v(out_p) v(out_n) l.xnet.lp#branch l.xnet.ln#branch} \
        lo {v(xdut.xa.lo) v(xdut.xa.lob) v(xdut.xb.lo) v(xdut.xb.lob)
            v(lo_a_p) v(lo_a_n) v(lo_b_p) v(lo_b_n)
            v(xdut.xa.cml_p) v(xdut.xa.cml_n) v(xdut.xb.cml_p) v(xdut.xb.cml_n) v(xdut.xa.xcml.tail) v(xdut.xb.xcml.tail)
            v(xdut.xa.xconv.xcp.tail) v(xdut.xa.xconv.xcn.tail) v(xdut.xb.xconv.xcp.tail) v(xdut.xb.xconv.xcn.tail)
            vdd_source#branch vpa_source#branch vlo_source#branch vbias_source#branch
            v(load_p) v(load_n) v(vdd) v(out_p) v(out_n) l.xnet.lp#branch l.xnet.ln#branch}]

    # Least fundamental at the load, as a fraction of the ideal square wave's
    # through the transformer, and least current of vdd and vdd_pa
    # A deck that cuts the drivers off their supply reads microvolts and
    # about 2 mA in all at full code, so such a run is an error, not a figure.
    variable alive_fraction 0.1
    variable alive_ma 0.5
}

# Parse the command line of the rf and carry benches
# A run shorter than the chosen settings' cycle count is refused.
proc ::eldtrim::rf::options {arguments} {
    variable defaults
    set options [::eldtrim::lo::bench_options $defaults $arguments "--phase 85" {header netlist table network} \
        {corner SIGNOFF_CORNER}]
    foreach {key top} {phase 511 code 255} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 0 || $value > $top} {
            error "--$key must be a whole number from 0 to $top, not '$value'"
        }
    }
    set chosen [::eldtrim::transient::settings]
    if {[dict get $options cycles] eq ""} {
        dict set options cycles [dict get $chosen cycles]
    }
    set cycles [dict get $options cycles]
    if {![string is integer -strict $cycles] || $cycles < [dict get $chosen cycles]} {
        error "--cycles $cycles is shorter than the benches' [dict get $chosen cycles] cycles"
    }
    if {[dict get $options start] ne [dict get $chosen start]} {
        error "the benches start from [dict get $chosen start], not from [dict get $options start]"
    }
    return $options
}

# Files that every run of the block needs
proc ::eldtrim::rf::files {options table} {
    set wiring [::eldtrim::lo::wiring $options $table]
    set files [::eldtrim::lo::bench_files ".include [file normalize [dict get $options header]]\n" \
        [dict get $options netlist] $table [dict get $options cycles] [dict get $options phase] \
        [dict get $options code] $wiring]
    dict set files network.spice [::eldtrim::handcalc::slurp [dict get $options network]]
    return $files
}

# Build one transient of the block at a code and phase code
# Start is empty for a run from rest, or holds the top plates, inductor
# currents and R_opt of a near-steady start. Probes are load, or lo for the
# LO path's inner nets as well.
proc ::eldtrim::rf::job {folder files settings code phase {start {}} {probes load}} {
    variable freq
    variable vectors
    if {![dict exists $vectors $probes]} {
        error "unknown probe set '$probes'"
    }
    set saved [dict get $vectors $probes]
    set period [expr {1.0 / $freq}]
    lassign [::eldtrim::transient::control_lines $settings $period] options tran
    set run [dict get $files lo_run.spice]
    foreach {name value} [list code $code phase $phase] {
        if {![regsub -line "^\\.param $name = .*$" $run ".param $name = $value" run]} {
            error "the run parameters hold no $name"
        }
    }
    dict set files lo_run.spice $run
    set lines [list "* Start of the run at code $code, phase code $phase"]

    # Near-steady start: top plates by .ic, inductor currents by a source that lets go after 1 ps
    # The .ic clamp holds the top plates apart at the operating point, so
    # (v_p - v_n) / 2 R_opt already flows in each inductor there.
    if {[llength $start]} {
        dict with start {}
        set clamp [expr {($top_p - $top_n) / (2.0 * $ropt)}]
        lappend lines [format ".ic v(out_p)=%.10g v(out_n)=%.10g" $top_p $top_n]
        lappend lines [format "istart_p xnet.tap_p out_p pwl(0 %.10g 1p 0)" [expr {$current_p - $clamp}]]
        lappend lines [format "istart_n xnet.tap_n out_n pwl(0 %.10g 1p 0)" [expr {$current_n + $clamp}]]
    }
    set deck [list "Transient of the SCPA sub-array into the stated network" ".include header.spice" \
        ".include dut.spice" ".include lo_run.spice" ".include network.spice" ".include block_bench.spice" \
        ".include code.spice" {*}$options "" ".control" "set num_threads=1" "save [join $saved]" $tran \
        "linearize [join $saved]" "wrdata block_wave.txt [join $saved]" "rusage everything" ".endc" ".end"]
    return [list $folder block.sp [concat $files [list code.spice "[join $lines \n]\n" block.sp "[join $deck \n]\n"]]]
}

# Read a run's data file, with the differential load voltage
proc ::eldtrim::rf::run_wave {folder {probes load}} {
    variable columns
    if {![dict exists $columns $probes]} {
        error "unknown probe set '$probes'"
    }
    set wave [::eldtrim::lo::read_wave [file join $folder block_wave.txt] [dict get $columns $probes]]
    dict set wave load [lmap p [dict get $wave load_p] n [dict get $wave load_n] {expr {$p - $n}}]
    return $wave
}

# Harmonics, settling and supply figures of one run in its analysed cycle
# The reference amplitude stands in for a fundamental that is near zero by
# design in the settling check.
# Supply currents flow into the sources, so they are negated. The bias
# current is drawn from a source at the supply, so all supply power is the
# supply times the sum of the four currents.
proc ::eldtrim::rf::figures {wave cycles {reference 0.0}} {
    variable freq
    set period [expr {1.0 / $freq}]
    set times [dict get $wave time]
    set result [::eldtrim::dft::settled $times [dict get $wave load] $period $cycles $reference]
    set start [expr {($cycles - 1) * $period}]
    set stop [expr {$cycles * $period}]
    set total 0.0
    foreach {name column} {idd_vdd_ma i_vdd idd_pa_ma i_pa idd_lo_ma i_lo ibias_ma i_bias} {
        set current [expr {-1e3 * [::eldtrim::lo::mean $times [dict get $wave $column] $start $stop]}]
        dict set result $name $current
        set total [expr {$total + $current}]
    }
    dict set result idd_ma $total
    dict set result supply_v [::eldtrim::lo::mean $times [dict get $wave supply] $start $stop]

    # State at the start of the last cycle, for a near-steady start
    set steady [dict create]
    foreach {name column} {top_p top_p top_n top_n current_p i_lp current_n i_ln} {
        dict set steady $name [::eldtrim::lo::value_at $times [dict get $wave $column] $start]
    }
    dict set result steady $steady
    return $result
}

# Refuse a run whose block is dead: too little fundamental or driver current at a code
# Codes below half scale are not checked.
proc ::eldtrim::rf::alive {run code vdd turns} {
    variable alive_fraction
    variable alive_ma
    variable full_code
    if {$code < $full_code / 2} {
        return
    }
    set least [expr {$alive_fraction * $turns * 4.0 / acos(-1) * $vdd * $code / $full_code}]
    set fundamental [::eldtrim::dft::magnitude [dict get $run h1]]
    if {$fundamental < $least} {
        error [format "the block looks dead at code %d: H1 at the load is %.4g V, under %.4g V" $code $fundamental $least]
    }
    foreach name {idd_vdd_ma idd_pa_ma} {
        if {[dict get $run $name] < $alive_ma} {
            error [format "the block looks dead at code %d: %s is %.4g mA, under %.4g mA" $code $name [dict get $run $name] $alive_ma]
        }
    }
}

# Pout, HD3, loss and efficiency from the harmonics at the load
# Harmonics are peak phasors of the differential load voltage, the load in
# ohm, the supply in V and the current in mA.
proc ::eldtrim::rf::power {h1 h3 aligned_h1 load supply idd_ma} {
    foreach {name value} [list load $load supply $supply current $idd_ma] {
        ::eldtrim::handcalc::number $value $name
        if {$value <= 0} {
            error "the $name must be above zero, not $value"
        }
    }
    set fundamental [::eldtrim::dft::magnitude $h1]
    set aligned [::eldtrim::dft::magnitude $aligned_h1]
    set third [::eldtrim::dft::magnitude $h3]
    if {$fundamental <= 0 || $aligned <= 0} {
        error "a fundamental at the load is zero"
    }
    set pout [expr {$fundamental * $fundamental / (2.0 * $load)}]
    set result [dict create hd1_v $fundamental pout_w $pout pout_dbm [expr {10.0 * log10($pout / 1e-3)}] \
        loss_db [expr {20.0 * log10($aligned / $fundamental)}] \
        eff_pct [expr {100.0 * $pout / ($supply * $idd_ma * 1e-3)}]]
    dict set result hd3_dbc [expr {$third > 0 ? 20.0 * log10($third / $fundamental) : -400.0}]
    return $result
}

# Core-minutes of a list of logs, from each one-thread run's CPU time
proc ::eldtrim::rf::core_minutes {logs} {
    set seconds 0.0
    foreach log $logs {
        if {![regexp -line {^CPU time of the run \(seconds\) = (\S+)$} $log -> value]} {
            error "a run's log has no CPU time"
        }
        set seconds [expr {$seconds + [::eldtrim::handcalc::number $value "the CPU time"]}]
    }
    return [expr {$seconds / 60.0}]
}

# Print figures as name = value lines
proc ::eldtrim::rf::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Ratio of |H3| to |H1| of a run, in dBc
proc ::eldtrim::rf::dbc {run} {
    set third [::eldtrim::dft::magnitude [dict get $run h3]]
    set fundamental [::eldtrim::dft::magnitude [dict get $run h1]]
    return [expr {$third > 0 ? 20.0 * log10($third / $fundamental) : -400.0}]
}

# Run phase B at more codes at full code, each settled and alive
proc ::eldtrim::rf::more_runs {codes dir files settings turns} {
    variable full_code
    set jobs [lmap code $codes {job [file join $dir code$code] $files $settings $full_code $code}]
    set logs [::eldtrim::kit::run_all $jobs]
    set runs [dict create]
    foreach code $codes {
        set run [figures [run_wave [file join $dir code$code]] [dict get $settings cycles]]
        alive $run $full_code [dict get $run supply_v] $turns
        dict set runs $code $run
    }
    return [list $runs $logs]
}

# Runs as {code h1 h3} for the fit
proc ::eldtrim::rf::phasors {runs} {
    lmap code [dict keys $runs] {list $code [dict get $runs $code h1] [dict get $runs $code h3]}
}

# Calibrate the phase code from the runs so far, a dict of code to run figures
# The fit's argmin over the nominal branch is run, the fit is redone with
# every run, and a code that the refit moves to is run as well, once.
proc ::eldtrim::rf::calibrate {runs dir files settings turns} {
    set logs {}
    set first [::eldtrim::calibrate::argmin [::eldtrim::calibrate::predict [phasors $runs]]]
    set code $first
    set moved {}
    if {![dict exists $runs $first]} {
        puts "calibrate: the fit of [dict size $runs] runs picks code $first; running it"
        lassign [more_runs [list $first] $dir $files $settings $turns] fresh fresh_logs
        set runs [dict merge $runs $fresh]
        lappend logs {*}$fresh_logs
        set second [::eldtrim::calibrate::argmin [::eldtrim::calibrate::predict [phasors $runs]]]
        if {$second != $first} {
            set code $second
            set moved $second
            if {![dict exists $runs $second]} {
                puts "calibrate: the refit of [dict size $runs] runs moves to code $second; running it"
                lassign [more_runs [list $second] $dir $files $settings $turns] fresh fresh_logs
                set runs [dict merge $runs $fresh]
                lappend logs {*}$fresh_logs
            }
        }
    }
    return [dict create code $code first $first moved $moved runs $runs logs $logs \
        predicted [::eldtrim::calibrate::predict [phasors $runs]]]
}

# Print the calibration table: each run's code, |H3| / |H1| predicted by the last fit and simulated
proc ::eldtrim::rf::print_table {calibration} {
    set predicted [dict get $calibration predicted]
    puts [format "calibration: %6s %16s %16s" code "predicted (dBc)" "simulated (dBc)"]
    foreach code [lsort -integer [dict keys [dict get $calibration runs]]] {
        if {[dict exists $predicted $code]} {
            set guess [format %16.2f [expr {20.0 * log10([dict get $predicted $code])}]]
        } else {
            set guess [format %16s "off the branch"]
        }
        puts [format "calibration: %6d %s %16.2f%s" $code $guess [dbc [dict get $calibration runs $code]] \
            [expr {$code == [dict get $calibration code] ? "  chosen" : ""}]]
    }
    set best [::eldtrim::calibrate::argmin $predicted]
    puts [format "calibration: the first fit picked code %d, the last fit's least is %.2f dBc at code %d%s" \
        [dict get $calibration first] [expr {20.0 * log10([dict get $predicted $best])}] $best \
        [expr {[dict get $calibration moved] ne "" ? ", and the refit moved the code once" : ""}]]
}

# RF bench: calibrate phase B at full code, then read the chosen code's run
# The nominal and aligned runs and the LO path's operating points go side by
# side. The nominal run also gives the uncalibrated HD3 and the LO path's
# figures, and the aligned run the uncancelled fundamental for the loss.
proc ::eldtrim::rf::rf_main {arguments} {
    variable root
    variable freq
    variable full_code
    set options [options $arguments]
    set table [::eldtrim::sizes::read [dict get $options table]]
    set network [::eldtrim::network::read [dict get $options network]]
    set settings [::eldtrim::transient::settings [dict create cycles [dict get $options cycles]]]
    set cycles [dict get $settings cycles]
    set phase [dict get $options phase]
    if {![::eldtrim::calibrate::separated $phase]} {
        error "the nominal phase code $phase turns phase B's third harmonic less than 60 degrees from the aligned run's, too little to fit"
    }
    set dir [dict get $options dir]
    set files [files $options $table]
    set turns [::eldtrim::sizes::value $table turns]

    set jobs [list [job [file join $dir code$phase] $files $settings $full_code $phase {} lo] \
        [job [file join $dir code0] $files $settings $full_code 0]]
    set static [::eldtrim::handcalc::slurp [file join $root benches eldtrim lo_static.sp]]
    lappend jobs [list [file join $dir static] lo_static.sp [concat $files [list lo_static.sp $static]]]
    puts "calibrate: full code at phase codes $phase and 0, $cycles cycles from rest, and the LO path's operating points, one thread each"
    lassign [::eldtrim::kit::run_all $jobs] nominal_log aligned_log static_log

    # Harmonics of both runs, each settled
    set nominal_wave [run_wave [file join $dir code$phase] lo]
    set nominal [figures $nominal_wave $cycles]
    set aligned [figures [run_wave [file join $dir code0]] $cycles]
    alive $nominal $full_code [dict get $nominal supply_v] $turns
    alive $aligned $full_code [dict get $aligned supply_v] $turns

    # Calibrate, and read the chosen code's run
    set runs [dict create $phase $nominal 0 $aligned]
    set calibration [calibrate $runs $dir $files $settings $turns]
    set chosen [dict get $calibration code]
    set final [dict get $calibration runs $chosen]
    print_table $calibration
    set result [power [dict get $final h1] [dict get $final h3] [dict get $aligned h1] \
        [dict get $network load] [dict get $final supply_v] [dict get $final idd_ma]]
    set printed [dict create pout_dbm [dict get $result pout_dbm] hd1_v [dict get $result hd1_v] \
        hd3_dbc [dict get $result hd3_dbc] loss_db [dict get $result loss_db] idd_ma [dict get $final idd_ma] \
        eff_pct [dict get $result eff_pct] phase_code $chosen fitted_code [dict get $calibration first] \
        nominal_code $phase nominal_hd3_dbc [dbc $nominal] aligned_hd1_v [::eldtrim::dft::magnitude [dict get $aligned h1]] \
        aligned_hd3_dbc [dbc $aligned]]
    foreach name {idd_vdd_ma idd_pa_ma idd_lo_ma ibias_ma} {
        dict set printed $name [dict get $final $name]
    }

    # LO path figures from the nominal run and the operating points
    set vdd_lo [::eldtrim::handcalc::printed $static_log vdd_lo]
    set lo [::eldtrim::lo::figures $nominal_wave $static_log $vdd_lo [expr {1.0 / $freq}] $cycles $phase]
    foreach name {duty_min_pct duty_max_pct rail_mv vce_max_v vbe_min_v headroom_mv headroom_op_mv ilo_ma delay_ps} {
        dict set printed $name [dict get $lo $name]
    }
    dict set printed lo_wiring_ff [expr {1e15 * [::eldtrim::lo::wiring $options $table]}]
    set logs [concat [list $nominal_log $aligned_log] [dict get $calibration logs]]
    dict set printed transients [llength $logs]
    dict set printed core_minutes [core_minutes [concat $logs [list $static_log]]]
    report $printed
    return ""
}

# Carry figures from the fundamental amplitudes of codes 0, 127, 128 and 255
# INL and DNL are against the line through codes 0 and 255, and the row
# figures are their sizes, so that a large negative error cannot pass a
# lone upper bound.
proc ::eldtrim::rf::carry_figures {amplitudes} {
    variable full_code
    set low [expr {$full_code / 2}]
    set step [::eldtrim::dft::linearity $amplitudes 0 $full_code $low [expr {$low + 1}]]
    return [dict create inl_127_lsb [dict get $step inl_low] inl_128_lsb [dict get $step inl_high] \
        dnl_step_lsb [dict get $step dnl] inl_lsb [expr {max(abs([dict get $step inl_low]), abs([dict get $step inl_high]))}] \
        dnl_lsb [expr {abs([dict get $step dnl])}] lsb_v [dict get $step lsb]]
}

# Behavioural model of the sizing table at one corner, with the schematic's bare rails
proc ::eldtrim::rf::corner_model {options table_path dir} {
    package require eldtrim::size
    set size_options [::eldtrim::size::options [list --network [dict get $options network]]]
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    set name [dict get $options corner]
    if {$name eq "" || ![dict exists $corners $name]} {
        error "the model needs a corner of [dict get $options spec], not '$name'"
    }
    set corner [dict create $name [dict merge [dict get $corners $name] [dict create vdd [dict get $size_options vdd]]]]
    set devices [dict get [::eldtrim::kit::devices $corner [file join $dir devices] \
        [::eldtrim::size::device_parameters $size_options]] $name]
    dict set devices fingers [dict get [::eldtrim::kit::finger_resistance $corner [file join $dir fingers]] $name]
    set coefficients [dict get [::eldtrim::size::coefficients $corner] $name]
    set design [::eldtrim::size::design_from_table $size_options $table_path]
    set model [::eldtrim::size::model_of $size_options $design $devices $coefficients]
    dict set model rail_vdd 0.0
    dict set model rail_vss 0.0
    return $model
}

# Model's INL at codes 127 and 128 and its largest gap to the carry bench's
proc ::eldtrim::rf::model_gap {model phase bench} {
    variable carry_codes
    set modelled [dict create]
    foreach code $carry_codes result [::eldtrim::model::sweep $model $carry_codes $phase] {
        dict set modelled $code [::eldtrim::model::magnitude [dict get $result h1]]
    }
    set figures [carry_figures $modelled]
    set gap [expr {max(abs([dict get $figures inl_127_lsb] - [dict get $bench inl_127_lsb]),
        abs([dict get $figures inl_128_lsb] - [dict get $bench inl_128_lsb]))}]
    return [dict create model_inl_127_lsb [dict get $figures inl_127_lsb] model_inl_128_lsb [dict get $figures inl_128_lsb] \
        model_gap_lsb $gap]
}

# Settled fundamentals of the carry codes' runs, code 0 against one LSB of full code
# Each run from half scale up must show a live block.
proc ::eldtrim::rf::measure_codes {dir cycles turns} {
    variable carry_codes
    variable full_code
    set amplitudes [dict create]
    foreach code [lsort -integer -decreasing $carry_codes] {
        set reference [expr {$code == 0 ? [dict get $amplitudes $full_code] / $full_code : 0.0}]
        set run [figures [run_wave [file join $dir code$code]] $cycles $reference]
        alive $run $code [dict get $run supply_v] $turns
        dict set amplitudes $code [::eldtrim::dft::magnitude [dict get $run h1]]
        puts [format "carry: code %3d  H1 %.6f V" $code [dict get $amplitudes $code]]
    }
    return $amplitudes
}

# Carry bench: codes 0, 127, 128 and 255 at the phase code
proc ::eldtrim::rf::carry_main {arguments} {
    variable carry_codes
    set options [options $arguments]
    set table [::eldtrim::sizes::read [dict get $options table]]
    set settings [::eldtrim::transient::settings [dict create cycles [dict get $options cycles]]]
    set cycles [dict get $settings cycles]
    set phase [dict get $options phase]
    set dir [dict get $options dir]
    set files [files $options $table]
    set jobs [lmap code $carry_codes {job [file join $dir code$code] $files $settings $code $phase}]
    puts "carry: codes [join $carry_codes {, }] at phase code $phase, $cycles cycles from rest, one thread each"
    set logs [::eldtrim::kit::run_all $jobs]

    # Fundamental of every code, each settled
    # With every cell off the fundamental is near zero, so code 0 settles
    # against a thousandth of an LSB, taken from the full code.
    set amplitudes [measure_codes $dir $cycles [::eldtrim::sizes::value $table turns]]
    set printed [carry_figures $amplitudes]
    dict set printed zero_hd1_v [dict get $amplitudes 0]
    dict set printed full_hd1_v [dict get $amplitudes 255]

    # Behavioural model at the same corner and codes
    if {[dict get $options model]} {
        set model [corner_model $options [dict get $options table] [file join $dir model]]
        set printed [dict merge $printed [model_gap $model $phase $printed]]
    }
    dict set printed transients [llength $carry_codes]
    dict set printed core_minutes [core_minutes $logs]
    report $printed
    return ""
}

package provide eldtrim::rf 0.1
