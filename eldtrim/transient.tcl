# Transient settings of the benches and their study on the RC stand-in

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::sizes
package require eldtrim::netlist
package require eldtrim::dft
package require eldtrim::lo

namespace eval ::eldtrim::transient {
    namespace export settings control_lines standin_bench run_figures study main
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Settings that every bench of the block reads
    # The study in doc/transient_cost.rst chose them; change them only with
    # it. Five cycles from rest keep one cycle over the fewest that settled
    # at every corner.
    variable chosen {maxstep 5e-12 solver klu reltol {} cycles 5 start rest}

    # Samples a period for the DFT, and the LO frequency
    variable samples 1000
    variable freq 0.9e9
    variable load 100.0
    variable units_a_slice 16
    variable slices 19

    # LO edge of the stand-in's ideal sources, 10 to 90 % as the LO inverters give it
    variable lo_edge 120e-12
}

# Settings of a run: the chosen ones with any given keys replaced
proc ::eldtrim::transient::settings {{changes {}}} {
    variable chosen
    set result $chosen
    dict for {key value} $changes {
        if {![dict exists $chosen $key]} {
            error "unknown transient setting '$key'"
        }
        dict set result $key $value
    }
    set maxstep [dict get $result maxstep]
    if {$maxstep ne "" && (![string is double -strict $maxstep] || $maxstep <= 0)} {
        error "the maximum step must be a time above zero or empty, not '$maxstep'"
    }
    if {[dict get $result solver] ni {default klu}} {
        error "the solver must be default or klu, not '[dict get $result solver]'"
    }
    set reltol [dict get $result reltol]
    if {$reltol ne "" && (![string is double -strict $reltol] || $reltol <= 0)} {
        error "reltol must be a number above zero or empty, not '$reltol'"
    }
    set cycles [dict get $result cycles]
    if {![string is integer -strict $cycles] || $cycles < 3} {
        error "a transient of $cycles cycles is shorter than 2Q + 1 = 3 cycles"
    }
    if {[dict get $result start] ni {rest steady}} {
        error "the start must be rest or steady, not '[dict get $result start]'"
    }
    return $result
}

# Lines of a deck for a run's settings: options, then the transient
# The output is sampled at exactly a thousandth of the period, so that the
# DFT reads whole periods. The run stops two samples after its last cycle,
# because the LO's breakpoint on the stop time gave the default solver a
# step too small there.
proc ::eldtrim::transient::control_lines {settings period} {
    variable samples
    set options {}
    if {[dict get $settings solver] eq "klu"} {
        lappend options ".options klu"
    }
    if {[dict get $settings reltol] ne ""} {
        lappend options ".options reltol=[dict get $settings reltol]"
    }
    set step [expr {$period / $samples}]
    set stop [expr {([dict get $settings cycles] * $samples + 2) * $step}]
    set maxstep [dict get $settings maxstep]
    set tran [format "tran %.10g %.10g 0" $step $stop]
    if {$maxstep ne ""} {
        append tran [format " %.10g" $maxstep]
    }
    return [list $options $tran]
}

# Bench lines around the stand-in: supplies, data lines, LOs, network and start
# Ports are the stand-in's in the extracted netlist's order. Code is the
# number of slices on in each group. Start holds the top-plate voltages and
# inductor currents of a near-steady start, or is empty.
proc ::eldtrim::transient::standin_bench {ports network code phase start} {
    variable slices
    variable freq
    variable lo_edge
    set period [expr {1.0 / $freq}]
    set ramp [expr {$lo_edge / 0.8}]
    set delay [expr {$phase * $period / 512.0}]
    set high [expr {0.5 * $period - $ramp}]
    set lines [list "* SCPA stand-in bench, written by eldtrim/transient.tcl"]
    lappend lines "vdd_source vdd 0 {vdd}" "vpa_source vdd_pa 0 {vdd}"

    # Data lines, the first code slices of each group on
    foreach group {ap an bp bn} {
        for {set index 0} {$index < $slices} {incr index} {
            lappend lines [format "vd_%s%d d_%s%d 0 %s" $group $index $group $index [expr {$index < $code ? "{vdd}" : "0"}]]
        }
    }

    # LO of each group at its steady phase from t = 0, phase B lagging by the code
    foreach {group level delay_of} [list ap 0 0 an 1 0 bp 0 $delay bn 1 $delay] {
        if {$level == 0} {
            lappend lines [format "vlo_%s lo_%s 0 pulse(0 {vdd} %.10g %.10g %.10g %.10g %.10g)" $group $group $delay_of $ramp $ramp $high $period]
        } else {
            lappend lines [format "vlo_%s lo_%s 0 pulse({vdd} 0 %.10g %.10g %.10g %.10g %.10g)" $group $group $delay_of $ramp $ramp $high $period]
        }
    }

    # Block, series inductors and the transformer as 2 x R_opt across them
    set nodes [lmap port $ports {expr {$port eq "vss" ? "0" : $port}}]
    lappend lines "xdut [join $nodes] scpa_standin"
    lappend lines [format "lp top_p out_p %.10g" [dict get $network inductance]]
    lappend lines [format "ln top_n out_n %.10g" [dict get $network inductance]]
    lappend lines [format "rload out_p out_n %.10g" [expr {2.0 * [dict get $network ropt]}]]
    lappend lines "rtop_p top_p 0 1g" "rtop_n top_n 0 1g"

    # Near-steady start: top plates by .ic, inductor currents by a source that lets go after 1 ps
    # The .ic clamp holds the top plates apart at the operating point, so
    # (v_p - v_n) / 2 R_opt already flows in each inductor there.
    if {[llength $start]} {
        dict with start {}
        lappend lines [format ".ic v(top_p)=%.10g v(top_n)=%.10g" $top_p $top_n]
        set clamp [expr {($top_p - $top_n) / (2.0 * [dict get $network ropt])}]
        lappend lines [format "istart_p out_p top_p pwl(0 %.10g 1p 0)" [expr {$current_p - $clamp}]]
        lappend lines [format "istart_n out_n top_n pwl(0 %.10g 1p 0)" [expr {$current_n + $clamp}]]
    }
    return "[join $lines \n]\n"
}

# Stated output network of the stand-in at Q = 1 from its side capacitance
proc ::eldtrim::transient::network {side_capacitance} {
    variable freq
    variable load
    set omega [expr {2.0 * acos(-1) * $freq}]
    set ropt [expr {1.0 / ($omega * $side_capacitance)}]
    return [dict create c_side $side_capacitance ropt $ropt inductance [expr {1.0 / ($omega * $omega * $side_capacitance)}] \
        turns [expr {sqrt($load / (2.0 * $ropt))}]]
}

# Read a run's waveforms and the load voltage through the transformer
proc ::eldtrim::transient::load_wave {folder network} {
    set wave [::eldtrim::lo::read_wave [file join $folder standin_wave.txt] {top_p top_n out_p out_n i_lp i_ln}]
    set turns [dict get $network turns]
    dict set wave load [lmap p [dict get $wave out_p] n [dict get $wave out_n] {expr {$turns * ($p - $n)}}]
    return $wave
}

# Figures of one run: harmonics of the load voltage, settling and effort
proc ::eldtrim::transient::run_figures {folder log network cycles} {
    variable freq
    set period [expr {1.0 / $freq}]
    set wave [load_wave $folder $network]
    set times [dict get $wave time]
    set result [::eldtrim::dft::settled $times [dict get $wave load] $period $cycles]
    set effort [::eldtrim::lo::effort $log]

    # Keep the state at the start of the last cycle for a near-steady start
    set at [expr {($cycles - 1) * $period}]
    set steady [dict create]
    foreach {name column} {top_p top_p top_n top_n current_p i_lp current_n i_ln} {
        dict set steady $name [::eldtrim::lo::value_at $times [dict get $wave $column] $at]
    }
    return [dict merge $result $effort [dict create steady $steady]]
}

# Build one run of the stand-in: its folder, deck and files
proc ::eldtrim::transient::job {folder header netlist ports network settings code phase start} {
    variable root
    variable freq
    set period [expr {1.0 / $freq}]
    lassign [control_lines $settings $period] options tran
    set bench [standin_bench $ports $network $code $phase $start]
    set deck [list "RC stand-in of the SCPA sub-array, one transient" ".include header.spice" \
        ".include [file normalize $netlist]" ".include standin_bench.spice" {*}$options "" \
        ".control" "set num_threads=1" "save top_p top_n out_p out_n lp#branch ln#branch" $tran \
        "linearize top_p top_n out_p out_n lp#branch ln#branch" \
        "wrdata standin_wave.txt v(top_p) v(top_n) v(out_p) v(out_n) lp#branch ln#branch" \
        "rusage everything" ".endc" ".end"]
    return [list $folder standin.sp [list header.spice $header standin_bench.spice $bench \
        standin.sp "[join $deck \n]\n"]]
}

# Compare one setting's runs with the reference's, case by case
# Runs are dicts of case name to run figures. The linearity cases are
# codes 0, 9, 10 and 19 at the nominal phase, and INL and DNL are in units of
# capacitance, the block's LSB, against the line through codes 0 and 19.
proc ::eldtrim::transient::compare {runs reference} {
    variable units_a_slice
    variable slices
    foreach name {c0 c9 c10 c19 hd3} {
        foreach table [list $runs $reference] {
            if {![dict exists $table $name]} {
                error "no run of case $name"
            }
        }
    }
    set figures [dict create]
    foreach {label table} [list run $runs ref $reference] {
        set amplitudes [dict create]
        foreach {name code} {c0 0 c9 9 c10 10 c19 19} {
            dict set amplitudes [expr {$code * $units_a_slice}] [::eldtrim::dft::magnitude [dict get $table $name h1]]
        }
        set step [::eldtrim::dft::linearity $amplitudes 0 [expr {$slices * $units_a_slice}] \
            [expr {9 * $units_a_slice}] [expr {10 * $units_a_slice}]]
        dict set figures $label inl_9 [dict get $step inl_low]
        dict set figures $label inl_10 [dict get $step inl_high]
        dict set figures $label dnl [dict get $step dnl]
    }

    # H1 at full code and H3 of both full-code cases against the reference's H1
    set result [dict create]
    foreach name {inl_9 inl_10 dnl} {
        dict set result $name [dict get $figures run $name]
        dict set result ${name}_change [expr {[dict get $figures run $name] - [dict get $figures ref $name]}]
    }
    lassign [dict get $runs c19 h1] re im
    lassign [dict get $reference c19 h1] ref_re ref_im
    set h1 [expr {hypot($ref_re, $ref_im)}]
    dict set result h1_change_pct [expr {100.0 * hypot($re - $ref_re, $im - $ref_im) / $h1}]
    set worst -400.0
    foreach name {c19 hd3} {
        lassign [dict get $runs $name h3] re im
        lassign [dict get $reference $name h3] ref_re ref_im
        set base [::eldtrim::dft::magnitude [dict get $reference $name h1]]
        set change [expr {hypot($re - $ref_re, $im - $ref_im) / $base}]
        set worst [expr {max($worst, $change > 0 ? 20.0 * log10($change) : -400.0)}]
    }
    dict set result h3_change_dbc $worst
    dict set result accepted [expr {abs([dict get $result inl_9_change]) <= 0.02 && abs([dict get $result inl_10_change]) <= 0.02
        && abs([dict get $result dnl_change]) <= 0.02 && [dict get $result h1_change_pct] <= 0.05 && $worst < -70.0}]
    return $result
}

# Compare the full-code runs of a setting with the reference's in H1 and H3 only
proc ::eldtrim::transient::compare_full {runs reference} {
    foreach name {c19 hd3} {
        foreach table [list $runs $reference] {
            if {![dict exists $table $name]} {
                error "no run of case $name"
            }
        }
    }
    lassign [dict get $runs c19 h1] re im
    lassign [dict get $reference c19 h1] ref_re ref_im
    set result [dict create partial 1 accepted 0 \
        h1_change_pct [expr {100.0 * hypot($re - $ref_re, $im - $ref_im) / hypot($ref_re, $ref_im)}]]
    set worst -400.0
    foreach name {c19 hd3} {
        lassign [dict get $runs $name h3] re im
        lassign [dict get $reference $name h3] ref_re ref_im
        set change [expr {hypot($re - $ref_re, $im - $ref_im) / [::eldtrim::dft::magnitude [dict get $reference $name h1]]}]
        set worst [expr {max($worst, $change > 0 ? 20.0 * log10($change) : -400.0)}]
    }
    dict set result h3_change_dbc $worst
    return $result
}

# Named settings of the study
proc ::eldtrim::transient::named {name} {
    set table {
        ref {maxstep 0.5e-12 solver klu}
        fine {maxstep 0.25e-12 solver klu}
        k1 {maxstep 1e-12 solver klu}
        k2 {maxstep 2e-12 solver klu}
        k5 {maxstep 5e-12 solver klu}
        d5 {maxstep 5e-12 solver default}
        fine1 {maxstep 1e-12 solver klu reltol 1e-4}
        free {maxstep {} solver klu reltol 1e-4}
        freed {maxstep {} solver klu}
    }
    if {![dict exists $table $name]} {
        error "unknown setting '$name', not one of [join [dict keys $table] {, }]"
    }
    return [settings [dict get $table $name]]
}

# Fewest cycles whose last two agree, from a run's load voltage
# Returns the smallest n of 2 to the run's cycles at which the settling
# check of cycles n - 1 and n passes and keeps passing to the end, or 0.
proc ::eldtrim::transient::fewest_cycles {times load period cycles} {
    set fewest 0
    for {set count $cycles} {$count >= 2} {incr count -1} {
        if {[catch {::eldtrim::dft::settled $times $load $period $count}]} {
            break
        }
        set fewest $count
    }
    return $fewest
}

# Parse the study's command line
proc ::eldtrim::transient::options {arguments} {
    set options {netlist build/extracted/scpa_standin.spice dir build/eldtrim/transient-study table spice/scpa_sizes.spice
        spec signoff/scpa.limits.toml settings {ref k1 k2 k5 d5 free fine} partial {} phase 85 hd3 {} search {} width 8
        output doc/transient_cost.rst reuse 0 start {} cycles 6 corners {tt slow_hot fast_cold} reference ref}
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as --width 4; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z0-9]+)$} $flag -> key] || ![dict exists $options $key]} {
            error "unknown option '$flag'"
        }
        dict set options $key $value
    }
    if {![file readable [dict get $options netlist]]} {
        error "the stand-in's netlist [dict get $options netlist] cannot be read; run make standin"
    }
    return $options
}

# Run a list of jobs, or read back the logs of runs already made
# A log is taken again only if its run reached its resource listing.
proc ::eldtrim::transient::run_jobs {jobs width reuse} {
    if {!$reuse} {
        return [::eldtrim::kit::run_all $jobs $width]
    }
    set logs {}
    set missing {}
    foreach job $jobs {
        set path [file join [lindex $job 0] run.log]
        if {[file readable $path] && [regexp -line {^Total analysis time} [::eldtrim::handcalc::slurp $path]]} {
            lappend logs [::eldtrim::handcalc::slurp $path]
        } else {
            lappend missing $job
            lappend logs {}
        }
    }
    if {[llength $missing]} {
        set fresh [::eldtrim::kit::run_all $missing $width]
        set index 0
        set logs [lmap job $jobs log $logs {
            if {$log eq ""} {
                set log [lindex $fresh $index]
                incr index
            }
            set log
        }]
    }
    return $logs
}

# Study the transient settings of the stand-in at tt, or its start at every corner
proc ::eldtrim::transient::study {arguments} {
    variable root
    variable freq
    variable slices
    variable units_a_slice
    set options [options $arguments]
    set period [expr {1.0 / $freq}]
    set netlist [dict get $options netlist]
    set cells [::eldtrim::netlist::subcircuits [::eldtrim::handcalc::slurp $netlist]]
    if {![dict exists $cells scpa_standin]} {
        error "$netlist defines no scpa_standin"
    }
    set ports [dict get $cells scpa_standin]
    set corners [::eldtrim::kit::corners [dict get $options spec]]

    # Stated network at Q = 1 for the stand-in's two groups a side
    package require eldtrim::size
    set table [::eldtrim::sizes::read [dict get $options table]]
    set coefficients [dict get [::eldtrim::size::coefficients [dict create tt [dict get $corners tt]]] tt]
    set unit [::eldtrim::handcalc::cmim [::eldtrim::sizes::value $table unit_side 1e-6] $coefficients 1]
    set network [network [expr {2 * $slices * $units_a_slice * $unit}]]
    puts [format "transient-study: stand-in of %d units a side, %.4f pF, R_opt %.3f ohm, L %.4f nH, turns %.4f" \
        [expr {2 * $slices * $units_a_slice}] [expr {[dict get $network c_side] * 1e12}] [dict get $network ropt] \
        [expr {[dict get $network inductance] * 1e9}] [dict get $network turns]]
    set dir [dict get $options dir]
    set header [::eldtrim::kit::header [dict get $corners tt]]

    # Search the phase code for HD3 near -50 dBc at full code
    if {[dict get $options search] ne ""} {
        lassign [dict get $options search] setting first last
        set jobs {}
        for {set phase $first} {$phase <= $last} {incr phase} {
            lappend jobs [job [file join $dir search $setting p$phase] $header $netlist $ports $network [named $setting] $slices $phase {}]
        }
        puts "transient-study: [llength $jobs] full-code runs at $setting, phase codes $first to $last"
        set logs [run_jobs $jobs [dict get $options width] [dict get $options reuse]]
        for {set phase $first} {$phase <= $last} {incr phase} {
            set log [lindex $logs [expr {$phase - $first}]]
            set figures [run_figures [file join $dir search $setting p$phase] $log $network [dict get [named $setting] cycles]]
            set ratio [expr {[::eldtrim::dft::magnitude [dict get $figures h3]] / [::eldtrim::dft::magnitude [dict get $figures h1]]}]
            puts [format "transient-study: phase code %3d  H1 %.5f V  HD3 %7.2f dBc" $phase \
                [::eldtrim::dft::magnitude [dict get $figures h1]] [expr {20.0 * log10($ratio)}]]
        }
        return ""
    }

    # Run every setting at codes 0, 9, 10 and 19 and the HD3 case
    set hd3 [dict get $options hd3]
    if {$hd3 eq ""} {
        error "give --hd3 with the phase code where HD3 is near -50 dBc (find it with --search)"
    }
    set cases [list c0 [list 0 [dict get $options phase]] c9 [list 9 [dict get $options phase]] \
        c10 [list 10 [dict get $options phase]] c19 [list $slices [dict get $options phase]] hd3 [list $slices $hd3]]
    set jobs {}
    set names {}
    foreach setting [concat [dict get $options settings] [dict get $options partial]] {
        dict for {name case} $cases {
            if {$setting in [dict get $options partial] && $name ni {c19 hd3}} {
                continue
            }
            lassign $case code phase
            lappend jobs [job [file join $dir $setting $name] $header $netlist $ports $network [named $setting] $code $phase {}]
            lappend names [list $setting $name]
        }
    }
    puts "transient-study: [llength $jobs] runs of the stand-in at tt, [dict get $options width] at a time, one thread each"
    set logs [run_jobs $jobs [dict get $options width] [dict get $options reuse]]
    set runs [dict create]
    foreach pair $names job $jobs log $logs {
        lassign $pair setting name
        dict set runs $setting $name [run_figures [lindex $job 0] $log $network [dict get [named $setting] cycles]]
    }
    set rows {}
    foreach setting [dict get $options settings] {
        set reference [dict get $options reference]
        if {![dict exists $runs $reference]} {
            error "the reference setting $reference is not among --settings"
        }
        set row [compare [dict get $runs $setting] [dict get $runs $reference]]
        set totals [lmap name [dict keys $cases] {dict get $runs $setting $name total}]
        set points [lmap name [dict keys $cases] {dict get $runs $setting $name timepoints}]
        dict set row setting $setting
        dict set row settings [named $setting]
        dict set row minutes [expr {[tcl::mathfunc::max {*}$totals] / 60.0}]
        dict set row timepoints [expr {int([tcl::mathfunc::max {*}$points])}]
        dict set row hd3_dbc [expr {20.0 * log10([::eldtrim::dft::magnitude [dict get $runs $setting hd3 h3]] / \
            [::eldtrim::dft::magnitude [dict get $runs $setting hd3 h1]])}]
        dict set row settled [expr {max([tcl::mathfunc::max {*}[lmap name [dict keys $cases] {dict get $runs $setting $name h1_change}]], 0)}]
        lappend rows $row
        puts [format "transient-study: %-6s %6d points, %6.2f min, INL 9 %+.4f 10 %+.4f DNL %+.4f (changes %+.4f %+.4f %+.4f), H1 %.4f %%, H3 %.1f dBc, HD3 %.2f dBc, %s" \
            $setting [dict get $row timepoints] [dict get $row minutes] [dict get $row inl_9] [dict get $row inl_10] [dict get $row dnl] \
            [dict get $row inl_9_change] [dict get $row inl_10_change] [dict get $row dnl_change] [dict get $row h1_change_pct] \
            [dict get $row h3_change_dbc] [dict get $row hd3_dbc] [expr {[dict get $row accepted] ? "accepted" : "refused"}]]
    }
    # Compare the settings run at full code only, in H1 and H3
    foreach setting [dict get $options partial] {
        set row [compare_full [dict get $runs $setting] [dict get $runs [dict get $options reference]]]
        set totals [lmap name {c19 hd3} {dict get $runs $setting $name total}]
        dict set row setting $setting
        dict set row settings [named $setting]
        dict set row minutes [expr {[tcl::mathfunc::max {*}$totals] / 60.0}]
        dict set row timepoints [expr {int([tcl::mathfunc::max {*}[lmap name {c19 hd3} {dict get $runs $setting $name timepoints}]])}]
        dict set row hd3_dbc [expr {20.0 * log10([::eldtrim::dft::magnitude [dict get $runs $setting hd3 h3]] / \
            [::eldtrim::dft::magnitude [dict get $runs $setting hd3 h1]])}]
        lappend rows $row
        puts [format "transient-study: %-6s %6d points, %6.2f min, full code only: H1 %.4f %%, H3 %.1f dBc, HD3 %.2f dBc" \
            $setting [dict get $row timepoints] [dict get $row minutes] [dict get $row h1_change_pct] \
            [dict get $row h3_change_dbc] [dict get $row hd3_dbc]]
    }

    # Start from rest and near the steady state at every corner
    set starts {}
    if {[dict get $options start] ne ""} {
        set starts [start_study $options $network $ports $corners]
    }
    if {[dict get $options output] ne ""} {
        write_table [dict get $options output] $rows $starts $network $hd3 [dict get $options phase] $options
        puts "transient-study: wrote [dict get $options output]"
    }
    return ""
}

# Fewest cycles from rest and from the near-steady start at each corner
proc ::eldtrim::transient::start_study {options network ports corners} {
    variable freq
    variable slices
    set period [expr {1.0 / $freq}]
    set dir [dict get $options dir]
    set netlist [dict get $options netlist]
    set setting [dict get $options start]
    set cycles [dict get $options cycles]
    set chosen [dict merge [named $setting] [dict create cycles $cycles]]
    set phase [dict get $options phase]

    # Run from rest and keep the state at the start of the last cycle
    set jobs {}
    foreach corner [dict get $options corners] {
        lappend jobs [job [file join $dir start $corner rest] [::eldtrim::kit::header [dict get $corners $corner]] \
            $netlist $ports $network $chosen $slices $phase {}]
    }
    puts "transient-study: $cycles cycles from rest at [join [dict get $options corners] {, }], setting $setting"
    set logs [run_jobs $jobs [dict get $options width] [dict get $options reuse]]
    set rows {}
    set steady_jobs {}
    foreach corner [dict get $options corners] log $logs {
        set folder [file join $dir start $corner rest]
        set figures [run_figures $folder $log $network $cycles]
        set wave [load_wave $folder $network]
        dict set rows $corner rest [fewest_cycles [dict get $wave time] [dict get $wave load] $period $cycles]
        dict set rows $corner rest_minutes [expr {[dict get $figures total] / 60.0}]
        dict set rows $corner steady_state [dict get $figures steady]
        lappend steady_jobs [job [file join $dir start $corner steady] [::eldtrim::kit::header [dict get $corners $corner]] \
            $netlist $ports $network $chosen $slices $phase [dict get $figures steady]]
    }

    # Run again from the kept state
    puts "transient-study: $cycles cycles from the near-steady start"
    set logs [run_jobs $steady_jobs [dict get $options width] [dict get $options reuse]]
    foreach corner [dict get $options corners] log $logs {
        set wave [load_wave [file join $dir start $corner steady] $network]
        dict set rows $corner steady [fewest_cycles [dict get $wave time] [dict get $wave load] $period $cycles]
        dict set rows $corner steady_minutes [expr {[dict get [::eldtrim::lo::effort $log] total] / 60.0}]
        puts [format "transient-study: %-10s fewest settled cycles from rest %d, from the near-steady start %d" \
            $corner [dict get $rows $corner rest] [dict get $rows $corner steady]]
    }
    return $rows
}

# Describe a setting in words for the table
proc ::eldtrim::transient::describe {settings} {
    set maxstep [dict get $settings maxstep]
    set step [expr {$maxstep eq "" ? "none" : [format "%g ps" [expr {$maxstep * 1e12}]]}]
    set reltol [expr {[dict get $settings reltol] eq "" ? "1e-3" : [dict get $settings reltol]}]
    return [list $step [dict get $settings solver] $reltol]
}

# Write the study's table as reStructuredText
proc ::eldtrim::transient::write_table {path rows starts network hd3 phase options} {
    variable slices
    variable units_a_slice
    set lines [list ".. Generated by 'tclsh eldtrim/eldtrim.tcl transient-study' (eldtrim/transient.tcl): change the generator, not this file" ""]
    lappend lines "Transient cost of the block" "===========================" ""
    lappend lines [format "The study runs the RC stand-in of the block (\`\`make standin\`\`: scpa_slice16 tiled 76 times in four groups of 19, extracted with \`\`signoff extract\`\`) at tt, one thread a run, into the stated network at Q = 1 for its %d units a side: %.4f pF, R_opt %.3f ohm, %.4f nH, and an ideal transformer to 100 ohm. Its LO sources are ideal CMOS edges of 120 ps. Codes are slices on in each group: 0, 9, 10 and 19 at phase code %d, and 19 at phase code %d, where HD3 is near -50 dBc. INL and DNL are in the block's LSB (one unit of 16 a slice) against the line through codes 0 and 19. The runs are in \`\`%s\`\`." \
        [expr {2 * $slices * $units_a_slice}] [expr {[dict get $network c_side] * 1e12}] [dict get $network ropt] \
        [expr {[dict get $network inductance] * 1e9}] $phase $hd3 [dict get $options dir]]
    lappend lines ""
    lappend lines "A setting is accepted when INL at codes 9 and 10 and DNL of the step stay within 0.02 LSB of the reference run (\`\`[dict get $options reference]\`\`), H1 at full code within 0.05 %, and the complex H3 of both full-code cases within -70 dBc of H1. Core-minutes are the largest of the setting's five runs, operating point included."
    lappend lines ""
    if {[llength $rows]} {
        lappend lines ".. list-table::" "   :header-rows: 1" ""
        set header {run {max step} solver reltol timepoints core-minutes {INL 9} {INL 10} DNL {INL change} {DNL change} {H1 change (%)} {H3 change (dBc)} {HD3 (dBc)} accepted}
        set first 1
        foreach name $header {
            lappend lines [expr {$first ? "   * - $name" : "     - $name"}]
            set first 0
        }
        foreach row $rows {
            lassign [describe [dict get $row settings]] step solver reltol
            if {[dict exists $row partial]} {
                set cells [list [dict get $row setting] $step $solver $reltol [dict get $row timepoints] \
                    [format %.2f [dict get $row minutes]] "not run" "not run" "not run" "" "" \
                    [format %.4f [dict get $row h1_change_pct]] [format %.1f [dict get $row h3_change_dbc]] \
                    [format %.2f [dict get $row hd3_dbc]] "full code only"]
                set first 1
                foreach cell $cells {
                    lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
                    set first 0
                }
                continue
            }
            set cells [list [dict get $row setting] $step $solver $reltol [dict get $row timepoints] \
                [format %.2f [dict get $row minutes]] [format %+.3f [dict get $row inl_9]] [format %+.3f [dict get $row inl_10]] \
                [format %+.3f [dict get $row dnl]] \
                [format %+.4f [expr {abs([dict get $row inl_9_change]) > abs([dict get $row inl_10_change]) ? [dict get $row inl_9_change] : [dict get $row inl_10_change]}]] \
                [format %+.4f [dict get $row dnl_change]] [format %.4f [dict get $row h1_change_pct]] \
                [format %.1f [dict get $row h3_change_dbc]] [format %.2f [dict get $row hd3_dbc]] \
                [expr {[dict get $row setting] eq [dict get $options reference] ? "reference" : ([dict get $row accepted] ? "yes" : "no")}]]
            set first 1
            foreach cell $cells {
                lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
                set first 0
            }
        }
        lappend lines ""

        # Project the fastest accepted setting onto a whole sign-off run
        set best {}
        foreach row $rows {
            if {[dict get $row setting] ne [dict get $options reference] && [dict get $row accepted] && ![dict exists $row partial]
                    && ($best eq "" || [dict get $row minutes] < [dict get $best minutes])} {
                set best $row
            }
        }
        if {$best ne ""} {
            lappend lines [format "The fastest accepted setting is \`\`%s\`\` at %.2f core-minutes a transient, so the 42 to 48 transients of a signed-off run project to %.0f to %.0f core-minutes, against the 120 of the CI budget at 2 core-minutes a transient." \
                [dict get $best setting] [dict get $best minutes] [expr {42 * [dict get $best minutes]}] [expr {48 * [dict get $best minutes]}]]
        } else {
            lappend lines "No setting other than the reference was accepted."
        }
        lappend lines ""
    }
    if {[llength $starts]} {
        lappend lines "Start" "-----" ""
        lappend lines [format "Each corner ran %d cycles at full code and phase code %d with the setting \`\`%s\`\`, first from rest and then from the state that the first run held at the start of its last cycle: top plates set by \`\`.ic\`\`, and each inductor's current by a current source across it that lets go after 1 ps. The table gives the fewest cycles whose last two pass the settling check (H1 within 0.1 %%, H3 within -50 dBc of H1) and keep passing." \
            [dict get $options cycles] $phase [dict get $options start]]
        lappend lines "" ".. list-table::" "   :header-rows: 1" "" "   * - corner" "     - from rest (cycles)" "     - near-steady start (cycles)" \
            "     - core-minutes a run from rest" "     - core-minutes a run from the start"
        dict for {corner row} $starts {
            lappend lines "   * - $corner" "     - [dict get $row rest]" "     - [dict get $row steady]" \
                "     - [format %.2f [dict get $row rest_minutes]]" "     - [format %.2f [dict get $row steady_minutes]]"
        }
        lappend lines ""
    }
    set channel [open $path w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
}

package provide eldtrim::transient 0.1
