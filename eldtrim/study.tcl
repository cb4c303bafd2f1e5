# Transistor-level array runs and the PMOS ratio study

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::size

namespace eval ::eldtrim::study {
    namespace export array_job array_figures carry pick main
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {table spice/scpa_sizes.spice spec signoff/scpa.limits.toml run build/eldtrim/study-ratio
        ratios {4 4.5 5} output doc/ratio_study.md}
    variable codes {127 128 255}
    variable phase 85
}

# Build one run of the transistor-level array at one code
# The parameters (name value pairs) set its rail resistance and plate wiring.
proc ::eldtrim::study::array_job {folder header sizes code phase options parameters} {
    variable root
    set deck [::eldtrim::handcalc::slurp [file join $root benches eldtrim array.sp]]
    set switch [::eldtrim::handcalc::slurp [file join $root spice scpa_switch.spice]]
    set run [format ".param freq = %.10g\n.param load = %.10g\n.param code = %d\n.param phase = %d\n" \
        [dict get $options freq] [dict get $options load] $code $phase]
    foreach {name value} $parameters {
        append run [format ".param %s = %.10g\n" $name $value]
    }
    return [list $folder array.sp [list array.sp $deck header.spice $header scpa_switch.spice $switch \
        scpa_sizes.spice $sizes array_run.spice $run]]
}

# Read the fundamental and supply currents of one array run
proc ::eldtrim::study::array_figures {log} {
    set figures [::eldtrim::kit::figures $log {h1_re h1_im idd_pa idd}]
    dict set figures amplitude [expr {hypot([dict get $figures h1_re], [dict get $figures h1_im])}]
    if {[dict get $figures amplitude] <= 0} {
        error "the array run gave no fundamental"
    }
    return $figures
}

# INL at 127 and 128 and DNL at 128 against the line through code 0 and 255
# Code 0 holds every plate at vss, so its fundamental is zero.
proc ::eldtrim::study::carry {amplitudes} {
    foreach code {127 128 255} {
        if {![dict exists $amplitudes $code]} {
            error "no amplitude at code $code"
        }
    }
    set lsb [expr {[dict get $amplitudes 255] / 255.0}]
    set low [expr {[dict get $amplitudes 127] / $lsb - 127}]
    set high [expr {[dict get $amplitudes 128] / $lsb - 128}]
    return [dict create inl_127 $low inl_128 $high dnl_128 [expr {$high - $low}]]
}

# Parse the command line of study-ratio
proc ::eldtrim::study::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag'"
        }
        dict set options $key $value
    }
    foreach ratio [dict get $options ratios] {
        if {$ratio ne "equal" && (![string is double -strict $ratio] || $ratio <= 0)} {
            error "a ratio must be 'equal' or a number above zero, not '$ratio'"
        }
    }
    return $options
}

# Pick the smallest ratio whose carry figures hold at every corner
# A ratio holds when INL at 127 and 128 is within the INL target and DNL at
# 128 within half the DNL limit. Where none holds, the least worst INL wins.
proc ::eldtrim::study::pick {rows inl_target dnl_target} {
    set held {}
    set best {}
    foreach row $rows {
        set worst [dict get $row worst_inl]
        if {$best eq "" || $worst < [dict get $best worst_inl]} {
            set best $row
        }
        if {$worst <= $inl_target && [dict get $row worst_dnl] <= $dnl_target} {
            if {$held eq "" || [dict get $row ratio] < [dict get $held ratio]} {
                set held $row
            }
        }
    }
    if {$best eq ""} {
        error "no ratio was studied"
    }
    return [expr {$held ne "" ? $held : $best}]
}

# Run the array at every ratio, corner and carry code, and write the study
proc ::eldtrim::study::main {arguments} {
    variable codes
    variable phase
    set study [options $arguments]
    set options [::eldtrim::size::options {}]
    set corners [::eldtrim::kit::corners [dict get $study spec]]
    set folder [dict get $study run]
    set started [clock milliseconds]

    # Kit figures at every corner
    puts "study-ratio: simulating the device figures"
    set devices [::eldtrim::kit::devices $corners [file join $folder devices] [::eldtrim::size::device_parameters $options]]
    dict for {name table} [::eldtrim::kit::finger_resistance $corners [file join $folder fingers]] {
        dict set devices $name fingers $table
    }
    set coefficients [::eldtrim::size::coefficients $corners]
    set typical [dict get $devices tt]
    set cml [::eldtrim::size::cml_corners $options [::eldtrim::size::cml $options] $devices]

    # Keep R_opt and the NMOS width of the sizing table
    set table [::eldtrim::size::design_from_table $options [dict get $study table]]
    set network [::eldtrim::size::network $options [dict get $coefficients tt] [dict get $table ropt]]
    set wn [dict get $table wn]
    set equal [expr {[dict get $typical pmos_ron_ohm_um] / [dict get $typical nmos_ron_ohm_um]}]
    set conditions [::eldtrim::size::array_parameters $network]
    puts [format "study-ratio: R_opt %.2f ohm, unit %.2f um, NMOS %.3f um a unit, rails %.3f ohm each, plate wiring %.2f fF a unit" \
        [dict get $network ropt] [dict get $network side] $wn [dict get $conditions rail] [expr {1e15 * [dict get $conditions plate_wiring]}]]

    # One run a ratio, corner and code
    set jobs {}
    set keys {}
    set designs [dict create]
    foreach ratio [dict get $study ratios] {
        set balance [expr {$ratio eq "equal"}]
        set value [expr {$balance ? $equal : $ratio}]
        set wp [::eldtrim::size::snap_width [expr {$value * $wn}]]
        set design [::eldtrim::size::design $options $network $wn $wp $typical $balance]
        dict set designs $ratio $design
        set sizes [::eldtrim::size::table $options [dict create design $design] $cml]
        dict for {name corner} $corners {
            foreach code $codes {
                lappend jobs [array_job [file join $folder r$ratio $name c$code] [::eldtrim::kit::header $corner] \
                    $sizes $code $phase $options [::eldtrim::size::array_parameters $design]]
                lappend keys [list $ratio $name $code]
            }
        }
    }
    set width [exec nproc]
    puts "study-ratio: [llength $jobs] transients of the array, $width at a time"
    set logs [::eldtrim::kit::run_all $jobs $width]

    # Carry figures of every ratio and corner
    set results [dict create]
    foreach key $keys log $logs {
        lassign $key ratio name code
        dict set results $ratio $name $code [array_figures $log]
    }
    set rows {}
    dict for {ratio by_corner} $results {
        set design [dict get $designs $ratio]
        set cell [dict get $design cells 16]
        set row [dict create ratio [expr {$ratio eq "equal" ? $equal : double($ratio)}] label $ratio \
            drawn [expr {[dict get $cell sw_wp] / [dict get $cell sw_wn]}] corners {}]
        set worst_inl 0.0
        set worst_dnl 0.0
        dict for {name by_code} $by_corner {
            set amplitudes [dict map {code figures} $by_code {dict get $figures amplitude}]
            set carry [carry $amplitudes]
            set full [dict get $by_code 255]
            set current [expr {1e3 * ([dict get $full idd_pa] + [dict get $full idd])}]
            set pout [expr {10.0 * log10([dict get $full amplitude] ** 2 / (2.0 * [dict get $options load]) / 1e-3)}]
            dict set row corners $name [dict merge $carry [dict create current_ma $current pout_dbm $pout]]
            set worst_inl [expr {max($worst_inl, abs([dict get $carry inl_127]), abs([dict get $carry inl_128]))}]
            set worst_dnl [expr {max($worst_dnl, abs([dict get $carry dnl_128]))}]
        }
        dict set row worst_inl $worst_inl
        dict set row worst_dnl $worst_dnl
        lappend rows $row
    }
    set chosen [pick $rows [dict get $options inl] 0.25]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    write_study [dict get $study output] $rows $chosen $network $wn $minutes [llength $jobs] $conditions
    puts [format "study-ratio: ratio %s holds, worst INL %.3f LSB, worst DNL %.3f LSB; wrote %s" \
        [dict get $chosen label] [dict get $chosen worst_inl] [dict get $chosen worst_dnl] [dict get $study output]]
    return ""
}

# Write the study as a short document
proc ::eldtrim::study::write_study {path rows chosen network wn minutes count conditions} {
    variable phase
    set lines {}
    lappend lines "<!-- Generated by 'tclsh eldtrim/eldtrim.tcl study-ratio' (eldtrim/study.tcl): change the generator, not this file -->"
    lappend lines [format "<!-- chosen ratio %s ropt %.3f wn %.3f worst_inl %.4f worst_dnl %.4f -->" [dict get $chosen label] \
        [dict get $network ropt] $wn [dict get $chosen worst_inl] [dict get $chosen worst_dnl]]
    lappend lines "# PMOS ratio study"
    lappend lines ""
    lappend lines [format "The transistor-level array (benches/eldtrim/array.sp) at R_opt %.2f ohm, a %.2f um unit and %.3f um of switch NMOS a unit, with %.3f ohm in each of vdd_pa and vss and %.2f fF of wiring a unit on the bottom plates, at phase code %d, codes 127, 128 and 255, %d transients in %.1f minutes. INL is read against the line through code 0 and 255, and current is vdd_pa and vdd at full code." \
        [dict get $network ropt] [dict get $network side] $wn [dict get $conditions rail] \
        [expr {1e15 * [dict get $conditions plate_wiring]}] $phase $count $minutes]
    lappend lines ""
    lappend lines "| ratio | k16 PMOS/NMOS | corner | INL 127 (LSB) | INL 128 (LSB) | DNL 128 (LSB) | Pout (dBm) | array current (mA) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        dict for {name figures} [dict get $row corners] {
            lappend lines [format "| %s | %.2f | %s | %+.3f | %+.3f | %+.3f | %.2f | %.2f |" [dict get $row label] \
                [dict get $row drawn] $name [dict get $figures inl_127] [dict get $figures inl_128] \
                [dict get $figures dnl_128] [dict get $figures pout_dbm] [dict get $figures current_ma]]
        }
    }
    lappend lines ""
    lappend lines [format "The smallest ratio that holds INL within 0.6 LSB and DNL within 0.25 LSB at every corner is %s (worst INL %.3f LSB, worst DNL %.3f LSB)." \
        [dict get $chosen label] [dict get $chosen worst_inl] [dict get $chosen worst_dnl]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

package provide eldtrim::study 0.1
