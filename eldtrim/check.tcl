# Sizing table against simulation

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::size

namespace eval ::eldtrim::check {
    namespace export options switch_cells hand probe_current jobs measured judge worst format_row main
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {table spice/scpa_sizes.spice spec signoff/scpa.limits.toml run build/eldtrim/check-sizes}

    # The MIM model is linear in area and perimeter at tt, and one 0.01 um side step moves it 0.9 %
    variable unit_tolerance 0.005

    # The finger table takes each device alone at its own finger width, and
    # interpolating it between the simulated widths errs by a percent or two
    variable ron_tolerance 0.03

    # The derived edges combine each stage's step edge with half its input
    # edge in quadrature, an estimate for ramp-driven stages. A factor of 2
    # and a swap of rise and fall (43 against 66 ps at k1) both fall outside.
    variable rise_tolerance 0.20

    # An unloaded CMOS output sits within leakage of its rail
    variable level_fraction 0.01

    # The CML tail sits at a lower VDS than the diode it mirrors. In the
    # transient the tail also carries about 7 % more than at DC, because its
    # drain moves at twice the LO frequency and couples into the bias line.
    variable tail_tolerance 0.10
    variable swing_tolerance 0.10
    variable swing_tran_tolerance 0.15

    # Probe the switch for about 10 mV, as the device bench drives its drains
    variable probe_volts 0.01

    variable decks {unit check_unit.sp switch check_switch.sp rise check_rise.sp cml check_cml.sp}
}

# Parse the command line into an options dict
proc ::eldtrim::check::options {arguments} {
    variable defaults
    set options $defaults
    set index 0
    while {$index < [llength $arguments]} {
        set flag [lindex $arguments $index]
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag'"
        }
        incr index
        if {$index >= [llength $arguments] || [string match --* [lindex $arguments $index]]} {
            error "option $flag has no value"
        }
        set value [lindex $arguments $index]
        if {[string trim $value] eq ""} {
            error "option $flag has an empty value"
        }
        dict set options $key $value
        incr index
    }
    return $options
}

# List the switch cells that the netlist defines, smallest first
proc ::eldtrim::check::switch_cells {text} {
    set cells {}
    foreach {line k} [regexp -all -inline -line -nocase {^\s*\.subckt\s+scpa_switch_k([0-9]+)\s} $text] {
        if {$k in $cells} {
            error "the switch netlist defines scpa_switch_k$k twice"
        }
        lappend cells $k
    }
    if {1 ni $cells} {
        error "the switch netlist defines no scpa_switch_k1"
    }
    return [lsort -integer $cells]
}

# Work out the hand figures of the table at one corner
# Capacitances are in fF, resistances in ohm and the edge in ps.
proc ::eldtrim::check::hand {design devices coefficients cells} {
    set figures [dict create]
    set unit [expr {[::eldtrim::handcalc::cmim [dict get $design side] $coefficients 1] * 1e15}]
    dict set figures unit_c_ff $unit

    # Take the on-resistance of each switch as ohm um over its width
    foreach k $cells {
        if {![dict exists $design cells $k]} {
            error "the sizing table has no switch cell of $k units"
        }
        set cell [dict get $design cells $k]
        set wp [::eldtrim::handcalc::positive [dict get $cell sw_wp] "k${k}_sw_wp"]
        set wn [::eldtrim::handcalc::positive [dict get $cell sw_wn] "k${k}_sw_wn"]
        lassign [::eldtrim::size::cell_resistance $cell $devices] up down
        dict set figures k${k}_ron_up_ohm $up
        dict set figures k${k}_ron_down_ohm $down
    }

    # Charge the unit and both switch drains through the k1 switch at full gate drive
    lassign [::eldtrim::size::cell_edges [dict get $design cells 1] $devices [expr {$unit * 1e-15}]] rise fall
    dict set figures k1_rise_ps [expr {$rise * 1e12}]
    dict set figures k1_fall_ps [expr {$fall * 1e12}]

    # CML tail from the mirror, swing as tail current times the rppd load at this corner
    set tail [::eldtrim::handcalc::positive [dict get $design cml_itail] "cml_itail"]
    set length [::eldtrim::handcalc::positive [dict get $design cml_rppd_l] "cml_rppd_l"]
    set load [expr {[dict get $devices rppd_ohm_um] * $length + [dict get $devices rppd_ends_ohm]}]
    dict set figures cml_tail_ua [expr {$tail * 1e6}]
    dict set figures cml_swing_op_v [expr {$tail * $load}]
    dict set figures cml_swing_tran_v [expr {$tail * $load}]
    return $figures
}

# Size the probe current so that neither state moves bp past the probe voltage
proc ::eldtrim::check::probe_current {up_ohm down_ohm} {
    variable probe_volts
    set up [::eldtrim::handcalc::positive $up_ohm "pull-up resistance"]
    set down [::eldtrim::handcalc::positive $down_ohm "pull-down resistance"]
    return [expr {$probe_volts / max($up, $down)}]
}

# Build the runs: the unit, each switch cell and the k1 rise
proc ::eldtrim::check::jobs {folder header table cells figures} {
    variable root
    variable decks
    set files [list header.spice $header scpa_sizes.spice $table]
    foreach name {scpa_unit.spice scpa_switch.spice scpa_bias.spice cml_buffer.spice} {
        lappend files $name [::eldtrim::handcalc::slurp [file join $root spice $name]]
    }
    set text [dict create]
    dict for {name deck} $decks {
        dict set text $name [::eldtrim::handcalc::slurp [file join $root benches eldtrim $deck]]
    }

    set jobs [dict create]
    dict set jobs unit [list [file join $folder unit] check_unit.sp \
        [list {*}$files check_unit.sp [dict get $text unit]]]
    foreach k $cells {
        set probe [probe_current [dict get $figures k${k}_ron_up_ohm] [dict get $figures k${k}_ron_down_ohm]]
        set cell [format ".param probe = %.6g\nxdut lo d bp vdd vdd_pa 0 scpa_switch_k%d\n" $probe $k]
        dict set jobs k$k [list [file join $folder k$k] check_switch.sp \
            [list {*}$files check_switch.sp [dict get $text switch] cell.spice $cell]]
    }
    dict set jobs rise [list [file join $folder rise] check_rise.sp \
        [list {*}$files check_rise.sp [dict get $text rise]]]
    dict set jobs cml [list [file join $folder cml] check_cml.sp \
        [list {*}$files check_cml.sp [dict get $text cml]]]
    return $jobs
}

# Read the simulated figures out of the logs of every run
proc ::eldtrim::check::measured {logs cells} {
    set runs [list unit {} {unit_c_ff} rise k1_ {rise_ps fall_ps gate_fall_ps} cml cml_ {tail_ua swing_op_v swing_tran_v}]
    foreach k $cells {
        lappend runs k$k k${k}_ {ron_up_ohm ron_down_ohm bp_up_v bp_down_v}
    }
    set figures [dict create]
    foreach {run prefix names} $runs {
        if {![dict exists $logs $run]} {
            error "the $run run left no log"
        }
        if {[catch {::eldtrim::kit::figures [dict get $logs $run] $names} found]} {
            error "the $run run: $found"
        }
        dict for {name value} $found {
            dict set figures $prefix$name $value
        }
    }
    return $figures
}

# Compare every hand figure with its simulated one, and each level with its rail
proc ::eldtrim::check::judge {hand simulated supply cells} {
    variable unit_tolerance
    variable ron_tolerance
    variable rise_tolerance
    variable tail_tolerance
    variable swing_tolerance
    variable swing_tran_tolerance
    variable level_fraction
    set rows {}
    dict for {name value} $hand {
        if {[regexp {^unit_c_ff$} $name]} {
            set tolerance $unit_tolerance
        } elseif {[regexp {^k[0-9]+_ron_(up|down)_ohm$} $name]} {
            set tolerance $ron_tolerance
        } elseif {[regexp {^k[0-9]+_(rise|fall)_ps$} $name]} {
            set tolerance $rise_tolerance
        } elseif {$name eq "cml_tail_ua"} {
            set tolerance $tail_tolerance
        } elseif {$name eq "cml_swing_op_v"} {
            set tolerance $swing_tolerance
        } elseif {$name eq "cml_swing_tran_v"} {
            set tolerance $swing_tran_tolerance
        } else {
            error "no tolerance is set for $name"
        }
        if {![dict exists $simulated $name]} {
            error "the simulation gave no $name"
        }
        set row [::eldtrim::handcalc::compare $name $value [dict get $simulated $name] $tolerance]
        lappend rows [dict replace $row tolerance $tolerance]
    }
    foreach k $cells {
        foreach state {up down} {
            if {![dict exists $simulated k${k}_bp_${state}_v]} {
                error "the simulation gave no k${k}_bp_${state}_v"
            }
        }
        set levels [::eldtrim::handcalc::levels [dict get $simulated k${k}_bp_up_v] \
            [dict get $simulated k${k}_bp_down_v] $supply $level_fraction]
        foreach row $levels {
            lappend rows [dict replace $row name k${k}_[dict get $row name] tolerance $level_fraction]
        }
    }
    return $rows
}

# Pick the row furthest off its derived figure, as a fraction of its tolerance
proc ::eldtrim::check::worst {rows} {
    if {[llength $rows] == 0} {
        error "no compared figure"
    }
    set found {}
    foreach row $rows {
        set share [expr {abs([dict get $row error]) / [dict get $row tolerance]}]
        if {$found eq "" || $share > $largest} {
            set found $row
            set largest $share
        }
    }
    return $found
}

# Format one compared figure with its tolerance
proc ::eldtrim::check::format_row {row} {
    return [format "%-16s derived %-10.5g simulated %-10.5g error %+7.2f %% of %5.1f %%  %s" \
        [dict get $row name] [dict get $row derived] [dict get $row simulated] \
        [expr {100.0 * [dict get $row error]}] [expr {100.0 * [dict get $row tolerance]}] \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}]]
}

# Check the sizing table against ngspice runs of the cells at tt
proc ::eldtrim::check::main {arguments} {
    variable root
    set options [options $arguments]
    set started [clock milliseconds]

    # Read the table and the tt corner
    set path [dict get $options table]
    set table [::eldtrim::handcalc::slurp $path]
    set design [::eldtrim::size::design_from_table [::eldtrim::size::options {}] $path]
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    if {![dict exists $corners tt]} {
        error "[dict get $options spec] has no corner tt"
    }
    set typical [dict create tt [dict get $corners tt]]
    set supply [::eldtrim::handcalc::positive [dict get $corners tt vdd] "tt supply"]
    set cells [switch_cells [::eldtrim::handcalc::slurp [file join $root spice scpa_switch.spice]]]
    puts "check-sizes: $path at tt, $supply V, switch cells k[join $cells {, k}]"

    # Simulate the device figures and work out the hand figures
    set folder [dict get $options run]
    set parameters [::eldtrim::size::device_parameters [::eldtrim::size::options [list --vdd $supply]]]
    set devices [dict get [::eldtrim::kit::devices $typical [file join $folder devices] $parameters] tt]
    dict set devices fingers [dict get [::eldtrim::kit::finger_resistance $typical [file join $folder fingers]] tt]
    set coefficients [dict get [::eldtrim::size::coefficients $typical] tt]
    puts [format "check-sizes: ohm um NMOS %.1f, PMOS %.1f; drain fF/um NMOS %.3f, PMOS %.3f" \
        [dict get $devices nmos_ron_ohm_um] [dict get $devices pmos_ron_ohm_um] \
        [dict get $devices nmos_drain_ff_um] [dict get $devices pmos_drain_ff_um]]
    set figures [hand $design $devices $coefficients $cells]

    # Run the cells side by side
    set jobs [jobs $folder [::eldtrim::kit::header [dict get $corners tt]] $table $cells $figures]
    puts "check-sizes: running [join [dict keys $jobs] {, }] in $folder"
    set logs [dict create]
    foreach name [dict keys $jobs] log [::eldtrim::kit::run_all [dict values $jobs]] {
        dict set logs $name $log
    }
    set simulated [measured $logs $cells]

    # Judge and print every figure
    set rows [judge $figures $simulated $supply $cells]
    foreach row $rows {
        puts "check-sizes: [format_row $row]"
    }
    puts [format "check-sizes: k1 switch gate falls in %.1f ps (predriver edge, shown only)" \
        [dict get $simulated k1_gate_fall_ps]]
    set worst [worst $rows]
    puts [format "check-sizes: worst %s at %+.2f %% against %.1f %%, %.1f s" [dict get $worst name] \
        [expr {100.0 * [dict get $worst error]}] [expr {100.0 * [dict get $worst tolerance]}] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    set failed [lmap row $rows {
        if {[dict get $row pass]} continue
        dict get $row name
    }]
    if {[llength $failed]} {
        error "[llength $failed] of [llength $rows] figures fail: [join $failed {, }]"
    }
    puts "check-sizes: all [llength $rows] figures pass"
    return ""
}

package provide eldtrim::check 0.1
