# Equation sizing of the SCPA sub-array

package require eldtrim::handcalc
package require eldtrim::model
package require eldtrim::kit
package require eldtrim::network

namespace eval ::eldtrim::size {
    namespace export options network switch_cell lo_path match_cell cell_edges evaluate cml cml_corners paper search choose table main
    variable pi 3.14159265358979323846
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Options and their defaults
    variable defaults {
        vdd 1.2 freq 0.9e9 ropt {} bits 8 split 4+4 network benches/eldtrim/network.spice
        pout 6.5 inl 0.6 current 27 fanout 4 ratio study study doc/ratio_study.md
        table spice/scpa_sizes.spice spec signoff/scpa.limits.toml run build/eldtrim/size
    }

    # Drawing and budget choices
    variable grid 0.005
    variable min_width 0.15
    variable max_finger 8.0
    variable length 0.13
    variable side_step 0.01
    variable cell_units {1 2 4 8 16}
    variable lo_wiring_ff 100.0

    # Bottom-plate wiring a unit, from the extracted scpa_slice16 (8.3 fF to
    # vss and 5.0 fF to vdd_pa over 16 units), taken as one capacitance to vss
    variable plate_wiring_ff 0.83

    # Rail resistance of vdd_pa and of vss, each, at the allowance that the two
    # may cost of the full-code fundamental: r = allowance x 2 R_opt / 2
    variable rail_allowance 0.003

    # LO edge (10 to 90 %) that the last LO inverter gives into one array's
    # NAND2 inputs and the wiring estimate. Between 30 and 100 ps the
    # bottom-plate edges move by under 1 ps, so the LO inverters are sized
    # for the LO path's 1.25 mA a phase rather than for speed.
    variable lo_edge 120e-12
    variable lo_path_ma 2.5
    variable bias_ma 0.1
    variable nominal_phase 85

    # Search grid: R_opt a side, NMOS time constant over the LO period, PMOS/NMOS ratio
    # The switch's own edge (10 to 90 %, gate as a step) is held to 4 % of the
    # period. Past that the switch, not its predriver, sets the bottom-plate
    # edge, and the fundamental loses more than 0.4 % to it.
    variable edge_limit 4.0
    variable ropt_grid {50 60 75 90}
    variable tau_grid {0.0025 0.00375 0.005 0.00625 0.0075 0.01 0.015 0.02}
    variable ratio_grid {2 equal 4 6 8}

    # CML buffer choices
    variable cml_swing 0.35
    variable cml_load_ff 50.0
    # The load pole sits at twice the LO, because the converter after the
    # buffer is a comparator, and a third bias unit would cost 0.1 mA a phase
    variable cml_bandwidth 2.0
    variable cml_nx 4
    variable cml_ibias 100e-6
    variable cml_common_mode 1.05
    variable cml_input_swing 0.4
    variable cml_rppd_width 1.0
    variable bvceo 1.4
    variable reverse_vbe_limit 0.4

    # Bias mirror: one unit device sinks ibias, every tail is a whole number of units
    # A long, wide unit keeps VDSAT low enough for the CML tail at fast_cold
    # and for the converter tails at slow_hot.
    variable bias_length 0.5
    variable bias_ua_um 2.5

    # MOS capacitor on the bias line, against the tails' gate-drain coupling
    variable bias_cap_width 10.0
    variable bias_cap_length 5.0

    # CML-to-CMOS converter: NMOS pair on a PMOS mirror, one bias unit a tail
    # The wide pair holds its tail above VDSAT when the converter's output is
    # low. The narrow mirror PMOS sets the output at balance near the first
    # inverter's threshold; both were set on the LO bench for a duty cycle
    # near 50 % at tt, slow_hot and fast_cold.
    # The keeper is 0.45 of the first inverters: at 0.6 it held its state
    # against the converter under a static LO at slow_hot.
    variable converter_mirror 1
    variable converter_pair_um 8.0
    variable converter_mirror_um 1.5
    variable keeper_fraction 0.45
}

# Parse the command line of size into an options dict
# Bad input raises an error before anything is simulated or written.
proc ::eldtrim::size::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs, such as --vdd 1.2; '[lindex $arguments end]' has no value"
    }
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag'"
        }
        dict set options $key $value
    }
    set network [::eldtrim::network::read [dict get $options network]]
    dict set options q [dict get $network q]
    dict set options load [dict get $network load]
    foreach key {vdd freq pout inl current fanout} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "--$key must be a number, not '$value'"
        }
    }
    foreach key {vdd freq inl current fanout} {
        if {[dict get $options $key] <= 0} {
            error "--$key must be above zero, not [dict get $options $key]"
        }
    }
    set ropt [dict get $options ropt]
    if {$ropt ne ""} {
        if {![string is double -strict $ropt] || [string match -nocase *n* $ropt]} {
            error "--ropt must be a number, not '$ropt'"
        }
        if {$ropt <= 0} {
            error "--ropt must be above zero, not $ropt"
        }
    }
    set ratio [dict get $options ratio]
    if {$ratio ni {study equal} && (![string is double -strict $ratio] || [string match -nocase *n* $ratio] || $ratio <= 0)} {
        error "--ratio must be study, equal or a number above zero, not '$ratio'"
    }
    if {![string is integer -strict [dict get $options bits]]} {
        error "--bits must be a whole number, not '[dict get $options bits]'"
    }
    if {![regexp {^([0-9]+)\+([0-9]+)$} [dict get $options split] -> thermometer binary]} {
        error "--split must be thermometer+binary bits, such as 4+4, not '[dict get $options split]'"
    }
    if {$thermometer + $binary != [dict get $options bits]} {
        error "--split $thermometer+$binary does not add up to --bits [dict get $options bits]"
    }
    if {$thermometer != 4 || $binary != 4} {
        error "the array is built for 4 thermometer and 4 binary bits, not $thermometer+$binary"
    }
    return $options
}

# Snap a width in um to the grid, at least the minimum
proc ::eldtrim::size::snap_width {width} {
    variable grid
    variable min_width
    set steps [expr {round($width / $grid)}]
    return [expr {max($min_width, $steps * $grid)}]
}

# Figures recomputed from the paper
proc ::eldtrim::size::paper {} {
    variable pi
    set loss [expr {20.0 * log10(cos(30.0 * $pi / 180.0))}]
    set rate 500e6
    return [dict create summing_loss_db $loss notch_n8_hz [expr {$rate / (2 * 8)}] notch_n6_hz [expr {$rate / (2 * 6)}]]
}

# Unit count of one array (one phase, one side)
proc ::eldtrim::size::array_units {options} {
    lassign [split [dict get $options split] +] thermometer binary
    return [expr {(1 << ($thermometer + $binary)) - 1}]
}

# Size the output network and the unit capacitor for a wanted R_opt
# The unit side is rounded to the drawing step, and R_opt then follows the
# drawn capacitance, so that the loaded Q stays exactly as asked.
proc ::eldtrim::size::network {options coefficients ropt_wanted} {
    variable pi
    variable side_step
    set freq [dict get $options freq]
    set q [dict get $options q]
    set omega [expr {2.0 * $pi * $freq}]
    set units [expr {2 * [array_units $options]}]

    set c_side_wanted [expr {1.0 / ($omega * $q * $ropt_wanted)}]
    set unit_wanted [expr {$c_side_wanted / $units}]

    # Solve CJ s^2 + 4 CJSW s = C for the side in um
    set area [dict get $coefficients area]
    set perimeter [dict get $coefficients perimeter]
    set side_exact [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter * $perimeter + 4.0 * $area * $unit_wanted)) / (2.0 * $area)}]
    set side [expr {round($side_exact / $side_step) * $side_step}]
    set unit_c [::eldtrim::handcalc::cmim $side $coefficients 1]
    set c_side [expr {$units * $unit_c}]
    set ropt [expr {1.0 / ($omega * $q * $c_side)}]
    set inductance [expr {1.0 / ($omega * $omega * $c_side)}]
    set turns [expr {sqrt([dict get $options load] / (2.0 * $ropt))}]
    return [dict create ropt_wanted $ropt_wanted c_side_wanted $c_side_wanted unit_wanted $unit_wanted \
        side_exact $side_exact side $side unit_c $unit_c c_side $c_side ropt $ropt inductance $inductance turns $turns]
}

# Split a width into power-of-two fingers of at most the largest finger
proc ::eldtrim::size::fingers {width} {
    variable max_finger
    set count 1
    while {$width / $count > $max_finger + 1e-9} {
        set count [expr {$count * 2}]
    }
    set finger [snap_width [expr {$width / $count}]]
    return [list [expr {$count * $finger}] $count]
}

# On-resistance of a switch device of a total width in fingers, ohm
# Uses the finger table of the corner where there is one, so that narrow
# fingers get the kit's width effect, and ohm um at 2 um fingers otherwise.
proc ::eldtrim::size::device_resistance {devices kind width count} {
    if {[dict exists $devices fingers]} {
        set ohm_um [::eldtrim::kit::ohm_um [dict get $devices fingers] $kind [expr {double($width) / $count}]]
    } else {
        set ohm_um [dict get $devices ${kind}_ron_ohm_um]
    }
    return [expr {$ohm_um / $width}]
}

# Pull-up and pull-down resistance of a switch cell, ohm
proc ::eldtrim::size::cell_resistance {cell devices} {
    return [list [device_resistance $devices pmos [dict get $cell sw_wp] [dict get $cell sw_nfp]] \
        [device_resistance $devices nmos [dict get $cell sw_wn] [dict get $cell sw_nfn]]]
}

# Step edge (10 to 90 %) of one device of a width in fingers into a load, s
# The integral of dV / I over the swing at full gate drive is taken on 2 um
# fingers and scaled to the finger width by the on-resistance.
proc ::eldtrim::size::device_edge {devices kind width count load} {
    set ohm [device_resistance $devices $kind $width $count]
    return [expr {[dict get $devices ${kind}_edge_ohm_um] / [dict get $devices ${kind}_ron_ohm_um] * $ohm * $load}]
}

# Loads of a cell's nodes, F: NAND2 output, first inverter output, switch
# gate, the switch drains and wiring on the bottom plate, and the NAND2's LO input
proc ::eldtrim::size::node_loads {cell devices} {
    set gate_n [dict get $devices nmos_gate_ff_um]
    set gate_p [dict get $devices pmos_gate_ff_um]
    set drain_n [dict get $devices nmos_drain_ff_um]
    set drain_p [dict get $devices pmos_drain_ff_um]
    dict with cell {}
    set f 1e-15
    return [dict create \
        nand [expr {$f * ($pre1_wn * $gate_n + $pre1_wp * $gate_p + $nand_wn * $drain_n + 2.0 * $nand_wp * $drain_p)}] \
        pre1 [expr {$f * ($pre2_wn * $gate_n + $pre2_wp * $gate_p + $pre1_wn * $drain_n + $pre1_wp * $drain_p)}] \
        pre2 [expr {$f * ($sw_wn * $gate_n + $sw_wp * $gate_p + $pre2_wn * $drain_n + $pre2_wp * $drain_p)}] \
        plate [expr {$f * ($sw_wn * $drain_n + $sw_wp * $drain_p + $k * $::eldtrim::size::plate_wiring_ff)}] \
        lo [expr {$f * ($nand_wn * $gate_n + $nand_wp * $gate_p)}]]
}

# Bottom-plate edges of a cell into its own units, s
# Each stage's output edge is its step edge combined with half its input
# edge in quadrature, from the converter's LO edge onwards. The NAND2's
# series NMOS pair is twice as slow as one of them. Returns the rise and fall of
# the whole chain, then of the switch alone with its gate as a step.
proc ::eldtrim::size::cell_edges {cell devices unit_c} {
    variable lo_edge
    set loads [node_loads $cell $devices]
    set node_nb [dict get $loads nand]
    set node_p1 [dict get $loads pre1]
    set node_g [dict get $loads pre2]
    set node_bp [expr {[dict get $cell k] * $unit_c + [dict get $loads plate]}]
    dict with cell {}

    # LO rising: NAND2 falls, first inverter rises, gate falls, plate rises
    set steps_rise [list [expr {2.0 * [device_edge $devices nmos $nand_wn 1 $node_nb]}] \
        [device_edge $devices pmos $pre1_wp 1 $node_p1] [device_edge $devices nmos $pre2_wn $pre2_nfn $node_g] \
        [device_edge $devices pmos $sw_wp $sw_nfp $node_bp]]
    set steps_fall [list [device_edge $devices pmos $nand_wp 1 $node_nb] \
        [device_edge $devices nmos $pre1_wn 1 $node_p1] [device_edge $devices pmos $pre2_wp $pre2_nfp $node_g] \
        [device_edge $devices nmos $sw_wn $sw_nfn $node_bp]]
    set result {}
    foreach steps [list $steps_rise $steps_fall] {
        set edge $lo_edge
        foreach step $steps {
            set edge [expr {sqrt($step * $step + 0.25 * $edge * $edge)}]
        }
        lappend result $edge
    }
    return [concat $result [lindex $steps_rise end] [lindex $steps_fall end]]
}

# PMOS/NMOS ratio of the predriver stages for equal rise and fall edges
proc ::eldtrim::size::predriver_ratio {devices} {
    return [expr {round(20.0 * [dict get $devices pmos_edge_ohm_um] / [dict get $devices nmos_edge_ohm_um]) / 20.0}]
}

# Size the driver chain of one unit from its switch widths, before scaling
# Each stage drives the next at the stated fan-out in gate charge, and a
# stage that comes out below the minimum width is held there with its ratio
# kept. The NAND2 has its series NMOS at twice the width of an inverter's.
proc ::eldtrim::size::unit_chain {wn wp devices fanout} {
    variable min_width
    set gate_n [dict get $devices nmos_gate_ff_um]
    set gate_p [dict get $devices pmos_gate_ff_um]
    set beta [predriver_ratio $devices]
    set smallest [expr {$min_width / min(1.0, $beta)}]

    set load [expr {$wn * $gate_n + $wp * $gate_p}]
    set pre2 [expr {max($smallest, $load / $fanout / ($gate_n + $beta * $gate_p))}]
    set load [expr {$pre2 * ($gate_n + $beta * $gate_p)}]
    set pre1 [expr {max($smallest, $load / $fanout / ($gate_n + $beta * $gate_p))}]
    set load [expr {$pre1 * ($gate_n + $beta * $gate_p)}]
    set nand [expr {max($min_width / min(2.0, $beta), $load / $fanout / (2.0 * $gate_n + $beta * $gate_p))}]
    return [dict create pre2_wn [snap_width $pre2] pre2_wp [snap_width [expr {$beta * $pre2}]] \
        pre1_wn [snap_width $pre1] pre1_wp [snap_width [expr {$beta * $pre1}]] \
        nand_wn [snap_width [expr {2.0 * $nand}]] nand_wp [snap_width [expr {$beta * $nand}]]]
}

# Size the chain of one switch cell of k units
# Every stage of a cell is k times the unit's, so that every cell sees the
# same fan-out at every stage and switches with the same delay. With balance
# set, the switch PMOS is widened or narrowed until its on-resistance equals
# the NMOS's at the cell's own finger widths.
proc ::eldtrim::size::switch_cell {k wn wp devices fanout {balance 0}} {
    lassign [fingers [expr {$k * $wn}]] sw_wn sw_nfn
    lassign [fingers [expr {$k * $wp}]] sw_wp sw_nfp
    if {$balance} {
        set rn [device_resistance $devices nmos $sw_wn $sw_nfn]
        for {set step 0} {$step < 4} {incr step} {
            set rp [device_resistance $devices pmos $sw_wp $sw_nfp]
            lassign [fingers [expr {$sw_wp * $rp / $rn}]] sw_wp sw_nfp
        }
    }

    set unit [unit_chain $wn $wp $devices $fanout]
    lassign [fingers [expr {$k * [dict get $unit pre2_wn]}]] pre2_wn pre2_nfn
    lassign [fingers [expr {$k * [dict get $unit pre2_wp]}]] pre2_wp pre2_nfp
    set cell [dict create k $k sw_wn $sw_wn sw_nfn $sw_nfn sw_wp $sw_wp sw_nfp $sw_nfp \
        pre2_wn $pre2_wn pre2_nfn $pre2_nfn pre2_wp $pre2_wp pre2_nfp $pre2_nfp]
    foreach name {pre1_wn pre1_wp nand_wn nand_wp} {
        dict set cell $name [expr {$k * [dict get $unit $name]}]
    }
    return $cell
}

# Size a cell of k units to switch with the reference cell
# The switch devices get k / k_ref of the reference's conductance, taken at
# their own finger width, so that every unit sees the same on-resistance.
# Each driver stage, from the switch back, then gets the conductance that
# gives its output node the reference's time constant, its own drains
# included. A device held at the minimum width stays a little fast.
proc ::eldtrim::size::match_cell {k reference devices} {
    set scale [expr {double($k) / [dict get $reference k]}]
    set cell [dict create k $k]
    foreach name {pre2_wn pre2_wp pre1_wn pre1_wp nand_wn nand_wp} {
        dict set cell $name [expr {$scale * [dict get $reference $name]}]
    }
    foreach name {pre2_nfn pre2_nfp} {
        dict set cell $name 1
    }
    set reference_loads [node_loads $reference $devices]
    foreach {stage kind width count} {sw nmos sw_wn sw_nfn sw pmos sw_wp sw_nfp pre2 nmos pre2_wn pre2_nfn
            pre2 pmos pre2_wp pre2_nfp pre1 nmos pre1_wn {} pre1 pmos pre1_wp {} nand nmos nand_wn {} nand pmos nand_wp {}} {
        set reference_width [dict get $reference $width]
        set reference_count [expr {$count eq "" ? 1 : [dict get $reference $count]}]
        set reference_r [device_resistance $devices $kind $reference_width $reference_count]
        set wanted [expr {$scale * $reference_width}]
        for {set step 0} {$step < 6} {incr step} {
            if {$count eq ""} {
                set drawn [list [snap_width $wanted] 1]
            } else {
                set drawn [fingers $wanted]
            }
            dict set cell $width [lindex $drawn 0]
            if {$count ne ""} {
                dict set cell $count [lindex $drawn 1]
            }
            if {$stage eq "sw"} {
                set target [expr {$reference_r / $scale}]
            } else {
                set target [expr {$reference_r * [dict get $reference_loads $stage] / [dict get [node_loads $cell $devices] $stage]}]
            }
            set resistance [device_resistance $devices $kind {*}$drawn]
            set wanted [expr {[lindex $drawn 0] * $resistance / $target}]
        }
    }
    return $cell
}

# Charge in fF that one cycle of an asserted cell takes from vdd_pa and vdd,
# and that the LO line takes at its NAND2 input
proc ::eldtrim::size::cell_charge {cell devices} {
    set loads [dict map {node load} [node_loads $cell $devices] {expr {$load * 1e15}}]

    # Bottom-plate drains and wiring swing on vdd_pa, every inner node once a cycle on vdd
    return [dict create vdd_pa [dict get $loads plate] \
        vdd [expr {[dict get $loads nand] + [dict get $loads pre1] + [dict get $loads pre2]}] lo [dict get $loads lo]]
}

# Slowest edges of any cell of a design: chain rise and fall, switch rise and fall
proc ::eldtrim::size::design_edges {design devices coefficients} {
    variable cell_units
    set unit_c [::eldtrim::handcalc::cmim [dict get $design side] $coefficients 1]
    set slowest {0.0 0.0 0.0 0.0}
    foreach k $cell_units {
        set edges [cell_edges [dict get $design cells $k] $devices $unit_c]
        set slowest [lmap old $slowest new $edges {expr {max($old, $new)}}]
    }
    return $slowest
}

# Rail resistance of vdd_pa and of vss, each, ohm
proc ::eldtrim::size::rail_resistance {ropt} {
    variable rail_allowance
    return [expr {$rail_allowance * $ropt}]
}

# Conditions of a transistor-level array run of a design: rails and plate wiring
proc ::eldtrim::size::array_parameters {design} {
    variable plate_wiring_ff
    return [list rail [rail_resistance [dict get $design ropt]] plate_wiring [expr {$plate_wiring_ff * 1e-15}]]
}

# Build the model of one design at one corner, a cell a data line
proc ::eldtrim::size::model_of {options design devices coefficients} {
    set unit_c [::eldtrim::handcalc::cmim [dict get $design side] $coefficients 1]
    lassign [split [dict get $options split] +] thermometer binary
    set cells {}
    foreach line [::eldtrim::model::lines $thermometer $binary] k [::eldtrim::model::line_units $thermometer $binary] {
        lassign [cell_resistance [dict get $design cells $k] $devices] rp rn
        lappend cells [list $line [expr {$k * $unit_c}] $rp $rn]
    }
    lassign [design_edges $design $devices $coefficients] rise fall
    set rail [rail_resistance [dict get $design ropt]]
    return [::eldtrim::model::create [dict create vdd [dict get $options vdd] freq [dict get $options freq] \
        ropt [dict get $design ropt] inductance [dict get $design inductance] load [dict get $options load] \
        rail_vdd $rail rail_vss $rail rise $rise fall $fall \
        thermometer_bits $thermometer binary_bits $binary ap $cells an $cells bp $cells bn $cells]]
}

# Evaluate a design at one corner: Pout, INL at the major carry, currents
proc ::eldtrim::size::evaluate {options design devices coefficients} {
    variable nominal_phase
    variable lo_wiring_ff
    variable lo_path_ma
    variable bias_ma
    variable cell_units

    set model [model_of $options $design $devices $coefficients]
    set full [expr {(1 << [dict get $options bits]) - 1}]
    set half [expr {$full / 2}]
    set results [::eldtrim::model::sweep $model [list 0 $half [expr {$half + 1}] $full] $nominal_phase]
    set amplitudes [lmap result $results {::eldtrim::model::magnitude [dict get $result h1]}]
    lassign $amplitudes zero low high top
    set lsb [expr {($top - $zero) / $full}]
    set inl_low [expr {($low - $zero) / $lsb - $half}]
    set inl_high [expr {($high - $zero) / $lsb - $half - 1}]
    set dnl [expr {($high - $low) / $lsb - 1.0}]
    set last [lindex $results end]
    set pout [dict get $last pout_w]

    # Switched charge of every asserted cell at full code, four arrays
    set vdd [dict get $options vdd]
    set freq [dict get $options freq]
    set switch_ff 0.0
    set driver_ff 0.0
    set lo_ff 0.0
    foreach k [dict get $design line_units] {
        set charge [cell_charge [dict get $design cells $k] $devices]
        set switch_ff [expr {$switch_ff + 4 * [dict get $charge vdd_pa]}]
        set driver_ff [expr {$driver_ff + 4 * [dict get $charge vdd]}]
        set lo_ff [expr {$lo_ff + 4 * [dict get $charge lo]}]
    }
    set lo_ff [expr {$lo_ff + 4 * $lo_wiring_ff}]
    set scale [expr {$vdd * $freq * 1e-15 * 1e3}]
    set pa_ma [expr {[dict get $last idd_pa] * 1e3 + $switch_ff * $scale}]
    set driver_ma [expr {$driver_ff * $scale}]
    set lo_ma [expr {$lo_ff * $scale}]
    set total_ma [expr {$pa_ma + $driver_ma + $lo_ma + $lo_path_ma + $bias_ma}]

    # Slowest bottom-plate edges of any cell, of the chain and of the switch alone
    lassign [design_edges $design $devices $coefficients] rise fall switch_rise switch_fall
    return [dict create rise_ps [expr {$rise * 1e12}] fall_ps [expr {$fall * 1e12}] \
        edge_pct [expr {100.0 * max($switch_rise, $switch_fall) * $freq}] pout_dbm [expr {10.0 * log10($pout / 1e-3)}] h1_v $top \
        inl_127 $inl_low inl_128 $inl_high dnl_128 $dnl \
        pa_ma $pa_ma driver_ma $driver_ma lo_ma $lo_ma array_ma [expr {$pa_ma + $driver_ma}] \
        total_ma $total_ma eff_pct [expr {100.0 * $pout / ($vdd * $total_ma * 1e-3)}]]
}

# Put together one design point from R_opt, NMOS width and ratio
proc ::eldtrim::size::design {options network wn wp devices {balance 0}} {
    variable cell_units
    set largest [tcl::mathfunc::max {*}$cell_units]
    set reference [switch_cell $largest $wn $wp $devices [dict get $options fanout] $balance]
    set cells [dict create]
    foreach k $cell_units {
        dict set cells $k [match_cell $k $reference $devices]
    }
    lassign [split [dict get $options split] +] thermometer binary
    set design [dict merge $network [dict create wn $wn wp $wp cells $cells \
        line_units [::eldtrim::model::line_units $thermometer $binary]]]
    return $design
}

# Search the trade of R_opt, switch width and ratio at tt
# The chosen ratio is searched beside the grid's. INL is printed from the
# model but is not a target here, because the model's first-order bow does
# not hold at 60 degrees; the ratio study sets the ratio for INL.
proc ::eldtrim::size::search {options devices coefficients chosen} {
    variable ropt_grid
    variable tau_grid
    variable ratio_grid
    variable edge_limit
    set period [expr {1.0 / [dict get $options freq]}]
    set equal [expr {[dict get $devices pmos_ron_ohm_um] / [dict get $devices nmos_ron_ohm_um]}]
    set ropts $ropt_grid
    if {[dict get $options ropt] ne ""} {
        set ropts [list [dict get $options ropt]]
    }
    set ratios $ratio_grid
    if {$chosen ni $ratios} {
        lappend ratios $chosen
    }

    set rows {}
    foreach ropt $ropts {
        set network [network $options $coefficients $ropt]
        foreach fraction $tau_grid {
            set wn [snap_width [expr {[dict get $devices nmos_ron_ohm_um] * [dict get $network unit_c] * 1e6 / ($fraction * $period) * 1e-6}]]
            foreach label $ratios {
                set balance [expr {$label eq "equal"}]
                set ratio [expr {$balance ? $equal : $label}]
                set wp [snap_width [expr {$ratio * $wn}]]
                set design [design $options $network $wn $wp $devices $balance]
                set figures [evaluate $options $design $devices $coefficients]
                set meets [expr {[dict get $figures edge_pct] <= $edge_limit
                    && [dict get $figures pout_dbm] >= [dict get $options pout]
                    && [dict get $figures total_ma] <= [dict get $options current]}]
                lappend rows [dict create ropt [dict get $network ropt] side [dict get $network side] \
                    tau_fraction $fraction wn $wn wp $wp ratio [expr {$wp / $wn}] label $label \
                    chosen [expr {$label eq $chosen}] figures $figures meets $meets design $design]
            }
        }
    }
    return $rows
}

# Pick the design of highest efficiency with the chosen ratio that meets every target
proc ::eldtrim::size::choose {rows} {
    set best {}
    foreach row $rows {
        if {![dict get $row meets] || ![dict get $row chosen]} {
            continue
        }
        if {$best eq "" || [dict get $row figures eff_pct] > [dict get $best figures eff_pct]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no searched design with the chosen ratio meets the targets"
    }
    return $best
}

# Read the chosen ratio and its design point from the ratio study
proc ::eldtrim::size::read_study {path} {
    set text [::eldtrim::handcalc::slurp $path]
    set pattern {<!-- chosen ratio (\S+) ropt (\S+) wn (\S+) worst_inl (\S+) worst_dnl (\S+) -->}
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 6} {
        error "$path does not hold exactly one chosen line of the ratio study"
    }
    lassign $found all ratio ropt wn inl dnl
    if {$ratio ne "equal"} {
        ::eldtrim::handcalc::positive $ratio "study ratio"
    }
    return [dict create ratio $ratio ropt [::eldtrim::handcalc::positive $ropt "study R_opt"] \
        wn [::eldtrim::handcalc::positive $wn "study NMOS width"] \
        worst_inl [::eldtrim::handcalc::number $inl "study INL"] worst_dnl [::eldtrim::handcalc::number $dnl "study DNL"]]
}

# Check that the study was run at the chosen design and holds its targets
proc ::eldtrim::size::check_study {study row options} {
    if {abs([dict get $study ropt] - [dict get $row ropt]) > 0.01 || abs([dict get $study wn] - [dict get $row wn]) > 1e-6} {
        error [format "the ratio study was run at R_opt %.2f ohm and %.3f um of NMOS, and the trade now picks %.2f ohm and %.3f um; run 'tclsh eldtrim/eldtrim.tcl study-ratio' on a table of that design" \
            [dict get $study ropt] [dict get $study wn] [dict get $row ropt] [dict get $row wn]]
    }
    if {[dict get $study worst_inl] > [dict get $options inl]} {
        error [format "the ratio study's worst INL of %.3f LSB misses the %.2f LSB target" [dict get $study worst_inl] [dict get $options inl]]
    }
}

# Size the CML LO buffer and bound its npn13G2 voltages at each corner
proc ::eldtrim::size::cml {options} {
    variable pi
    variable cml_swing
    variable cml_load_ff
    variable cml_bandwidth
    variable cml_ibias
    variable cml_nx
    variable cml_rppd_width
    set freq [dict get $options freq]

    # Load for the bandwidth, tail for the swing, mirror from ibias
    set rload_wanted [expr {1.0 / (2.0 * $pi * $cml_bandwidth * $freq * $cml_load_ff * 1e-15)}]
    set mirror [expr {max(1, round($cml_swing / $rload_wanted / $cml_ibias))}]
    set tail [expr {$mirror * $cml_ibias}]
    set rload [expr {$cml_swing / $tail}]
    return [dict create rload_wanted $rload_wanted mirror $mirror tail $tail rload $rload \
        nx $cml_nx rppd_width $cml_rppd_width bandwidth [expr {1.0 / (2.0 * $pi * $rload * $cml_load_ff * 1e-15)}]]
}

# Draw the rppd bar and bound the pair's voltages from the corner figures
proc ::eldtrim::size::cml_corners {options cml devices_by_corner} {
    variable cml_common_mode
    variable cml_input_swing
    variable side_step
    variable bvceo
    variable reverse_vbe_limit
    set vdd [dict get $options vdd]
    set typical [dict get $devices_by_corner tt]
    set length [expr {([dict get $cml rload] - [dict get $typical rppd_ends_ohm]) / [dict get $typical rppd_ohm_um]}]
    set length [expr {round($length / $side_step) * $side_step}]
    if {$length <= 0} {
        error "the rppd load of [dict get $cml rload] ohm is shorter than its contacts"
    }
    dict set cml rppd_length $length

    # Bound the pair at the input's peak and at its zero crossing
    # At the peak one device takes the whole tail. At the crossing each takes
    # half, its VBE is VT ln 2 lower, and the emitters sit lowest.
    set base_high [expr {$cml_common_mode + $cml_input_swing / 4.0}]
    set base_low [expr {$cml_common_mode - $cml_input_swing / 4.0}]
    set boltzmann_q 8.617333e-5
    set bounds [dict create]
    dict for {corner devices} $devices_by_corner {
        set resistance [expr {[dict get $devices rppd_ohm_um] * $length + [dict get $devices rppd_ends_ohm]}]
        set vbe [dict get $devices npn_vbe_v]
        set thermal [expr {$boltzmann_q * ([dict get $devices temp] + 273.15)}]
        set emitter [expr {$base_high - $vbe}]
        set crossing [expr {$cml_common_mode - ($vbe - $thermal * log(2.0))}]
        set collector_on [expr {$vdd - [dict get $cml tail] * $resistance}]
        set collector_half [expr {$vdd - 0.5 * [dict get $cml tail] * $resistance}]
        dict set bounds $corner [dict create rload $resistance vbe $vbe tail_v $emitter tail_min_v $crossing \
            vce_on [expr {$collector_on - $emitter}] \
            vce_off [expr {max($vdd - $emitter, $collector_half - $crossing)}] \
            reverse_vbe [expr {$emitter - $base_low}]]
    }
    dict set cml corners $bounds
    set vce_max [tcl::mathfunc::max {*}[lmap {name bound} $bounds {dict get $bound vce_off}]]
    set reverse_max [tcl::mathfunc::max {*}[lmap {name bound} $bounds {dict get $bound reverse_vbe}]]
    dict set cml vce_max $vce_max
    dict set cml reverse_vbe_max $reverse_max
    dict set cml vce_ok [expr {$vce_max < $bvceo}]
    dict set cml reverse_vbe_ok [expr {$reverse_max < $reverse_vbe_limit}]
    return $cml
}

# Size the CML-to-CMOS converter, its inverters and keeper, and the bias unit
# The last inverter gives the LO edge into the NAND2 inputs of one array and
# the estimated wiring, the first drives it at the stated fan-out, and the
# keeper between the two polarities' first inverters is a fraction of them.
proc ::eldtrim::size::lo_path {options design devices} {
    variable lo_edge
    variable lo_wiring_ff
    variable length
    variable bias_length
    variable bias_ua_um
    variable bias_cap_width
    variable bias_cap_length
    variable cml_ibias
    variable converter_mirror
    variable converter_pair_um
    variable converter_mirror_um
    variable keeper_fraction
    variable cell_units
    set gate_n [dict get $devices nmos_gate_ff_um]
    set gate_p [dict get $devices pmos_gate_ff_um]
    set beta [predriver_ratio $devices]
    set fanout [dict get $options fanout]

    # LO load of one polarity: every cell's NAND2 input and the wiring
    set nand_ff 0.0
    foreach k [dict get $design line_units] {
        set nand_ff [expr {$nand_ff + 1e15 * [dict get [node_loads [dict get $design cells $k] $devices] lo]}]
    }
    set load_ff [expr {$nand_ff + $lo_wiring_ff}]

    # Last inverter for the LO edge, first at the fan-out, keeper
    set wanted [expr {[dict get $devices nmos_edge_ohm_um] * $load_ff * 1e-15 / $lo_edge}]
    for {set step 0} {$step < 4} {incr step} {
        lassign [fingers $wanted] driver_wn driver_nfn
        set edge [device_edge $devices nmos $driver_wn $driver_nfn [expr {$load_ff * 1e-15}]]
        set wanted [expr {$driver_wn * $edge / $lo_edge}]
    }
    lassign [fingers [expr {$beta * $driver_wn}]] driver_wp driver_nfp
    set driver_ff [expr {$driver_wn * $gate_n + $driver_wp * $gate_p}]
    set first [expr {$driver_ff / $fanout / ($gate_n + $beta * $gate_p)}]
    set first_wn [snap_width $first]
    set first_wp [snap_width [expr {$beta * $first}]]
    set keeper_wn [snap_width [expr {$keeper_fraction * $first_wn}]]
    set keeper_wp [snap_width [expr {$keeper_fraction * $first_wp}]]

    # Converter pair and mirror for its tail, bias unit for ibias
    set converter_tail [expr {$converter_mirror * $cml_ibias}]
    set converter_wn [snap_width $converter_pair_um]
    set converter_wp [snap_width $converter_mirror_um]
    lassign [fingers [expr {$cml_ibias * 1e6 / $bias_ua_um}]] bias_w bias_ng
    return [dict create nand_ff $nand_ff load_ff $load_ff edge [device_edge $devices nmos $driver_wn $driver_nfn [expr {$load_ff * 1e-15}]] \
        driver_wn $driver_wn driver_nfn $driver_nfn driver_wp $driver_wp driver_nfp $driver_nfp \
        first_wn $first_wn first_wp $first_wp keeper_wn $keeper_wn keeper_wp $keeper_wp \
        converter_mirror $converter_mirror converter_tail $converter_tail converter_wn $converter_wn converter_wp $converter_wp \
        converter_l $length bias_w $bias_w bias_ng $bias_ng bias_l $bias_length \
        bias_cap_w $bias_cap_width bias_cap_l $bias_cap_length]
}

# Format a length in um as a SPICE number
proc ::eldtrim::size::microns {value} {
    return [format %.3fu $value]
}

# Write the sizing table that the netlists and layout generators read
proc ::eldtrim::size::table {options chosen cml lo} {
    variable length
    variable cell_units
    set design [dict get $chosen design]
    set lines {}
    lappend lines "* Generated by 'tclsh eldtrim/eldtrim.tcl size' (eldtrim/size.tcl): change the generator, not this file"
    lappend lines "* SCPA sizes at [dict get $options vdd] V, [expr {[dict get $options freq] / 1e9}] GHz, Q = [format %g [dict get $options q]]"
    lappend lines ""
    lappend lines "* Output network a side, and the ideal transformer's turns to the load"
    lappend lines [format ".param ropt = %.3f" [dict get $design ropt]]
    lappend lines [format ".param c_side = %.4fp" [expr {[dict get $design c_side] * 1e12}]]
    lappend lines [format ".param l_series = %.4fn" [expr {[dict get $design inductance] * 1e9}]]
    lappend lines [format ".param turns = %.5f" [dict get $design turns]]
    lappend lines ""
    lappend lines "* Unit capacitor, cap_cmim, square"
    lappend lines ".param unit_side = [microns [dict get $design side]]"
    lappend lines ""
    lappend lines "* Switch inverter a unit of capacitance"
    lappend lines ".param sw_l = [microns $length]"
    lappend lines ".param sw_wn = [microns [dict get $design wn]]"
    lappend lines ".param sw_wp = [microns [dict get $design wp]]"
    foreach k $cell_units {
        set cell [dict get $design cells $k]
        lappend lines ""
        lappend lines "* Switch cell of $k unit[expr {$k == 1 ? "" : "s"}]"
        foreach name {sw_wn sw_nfn sw_wp sw_nfp pre2_wn pre2_nfn pre2_wp pre2_nfp pre1_wn pre1_wp nand_wn nand_wp} {
            set value [dict get $cell $name]
            if {[string match *_nf? $name]} {
                lappend lines ".param k${k}_$name = $value"
            } else {
                lappend lines ".param k${k}_$name = [microns $value]"
            }
        }
    }
    lappend lines ""
    lappend lines "* CML LO buffer: npn13G2 pair on rppd loads, tail mirrored from ibias"
    lappend lines [format ".param cml_itail = %.1fu" [expr {[dict get $cml tail] * 1e6}]]
    lappend lines ".param cml_mirror = [dict get $cml mirror]"
    lappend lines ".param cml_nx = [dict get $cml nx]"
    lappend lines [format ".param cml_rload = %.1f" [dict get $cml rload]]
    lappend lines ".param cml_rppd_w = [microns [dict get $cml rppd_width]]"
    lappend lines ".param cml_rppd_l = [microns [dict get $cml rppd_length]]"
    lappend lines ""
    lappend lines "* Bias unit: one sinks ibias, every tail is a whole number of them"
    lappend lines ".param bias_w = [microns [dict get $lo bias_w]]"
    lappend lines ".param bias_ng = [dict get $lo bias_ng]"
    lappend lines ".param bias_l = [microns [dict get $lo bias_l]]"
    lappend lines ".param bias_cap_w = [microns [dict get $lo bias_cap_w]]"
    lappend lines ".param bias_cap_l = [microns [dict get $lo bias_cap_l]]"
    lappend lines ""
    lappend lines "* CML-to-CMOS converter, its inverters and keeper, and the LO wiring a line that they were sized for"
    lappend lines ".param conv_mirror = [dict get $lo converter_mirror]"
    lappend lines ".param conv_wn = [microns [dict get $lo converter_wn]]"
    lappend lines ".param conv_wp = [microns [dict get $lo converter_wp]]"
    lappend lines ".param conv_l = [microns [dict get $lo converter_l]]"
    lappend lines ".param lo1_wn = [microns [dict get $lo first_wn]]"
    lappend lines ".param lo1_wp = [microns [dict get $lo first_wp]]"
    lappend lines ".param keep_wn = [microns [dict get $lo keeper_wn]]"
    lappend lines ".param keep_wp = [microns [dict get $lo keeper_wp]]"
    lappend lines ".param lo2_wn = [microns [dict get $lo driver_wn]]"
    lappend lines ".param lo2_nfn = [dict get $lo driver_nfn]"
    lappend lines ".param lo2_wp = [microns [dict get $lo driver_wp]]"
    lappend lines ".param lo2_nfp = [dict get $lo driver_nfp]"
    lappend lines [format ".param lo_wiring = %.1ff" [expr {[dict get $lo load_ff] - [dict get $lo nand_ff]}]]
    return "[join $lines \n]\n"
}

package provide eldtrim::size 0.1

# Read the MIM coefficients of each corner from the kit
proc ::eldtrim::size::coefficients {corners} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) $::eldtrim::kit::kit libs.tech ngspice models]
    set result [dict create]
    dict for {name corner} $corners {
        dict set result $name [::eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib \
            $models/capacitors_mod.lib cap_[dict get $corner cap]]
    }
    return $result
}

# Print the searched trade, one design a line
proc ::eldtrim::size::print_trade {rows chosen} {
    puts "size: trade at tt, phase code 85, full code for Pout and current; INL from the model, shown only"
    puts [format "size: %8s %6s %7s %6s %6s %6s %6s %8s %8s %8s %8s %8s %5s" \
        R_opt side tau/T wn wp ratio edge Pout INL127 array total eff meets]
    puts [format "size: %8s %6s %7s %6s %6s %6s %6s %8s %8s %8s %8s %8s %5s" \
        ohm um % um um "" %T dBm LSB mA mA % ""]
    foreach row $rows {
        set figures [dict get $row figures]
        set mark [expr {$row eq $chosen ? "<-" : ""}]
        puts [format "size: %8.2f %6.2f %7.3f %6.3f %6.3f %6.2f %6.2f %8.2f %8.3f %8.2f %8.2f %8.2f %5s %s" \
            [dict get $row ropt] [dict get $row side] [expr {100.0 * [dict get $row tau_fraction]}] \
            [dict get $row wn] [dict get $row wp] [dict get $row ratio] [dict get $figures edge_pct] [dict get $figures pout_dbm] \
            [dict get $figures inl_127] [dict get $figures array_ma] [dict get $figures total_ma] \
            [dict get $figures eff_pct] [expr {[dict get $row meets] ? "yes" : "no"}] $mark]
    }
}

# Parameters of the device deck: the CML pair's tail current and levels
proc ::eldtrim::size::device_parameters {options} {
    variable cml_common_mode
    variable cml_input_swing
    set cml [cml $options]
    return [list cml_tail [dict get $cml tail] cml_nx [dict get $cml nx] \
        cml_base [expr {$cml_common_mode + $cml_input_swing / 4.0}] \
        cml_collector [expr {[dict get $options vdd] - [dict get $cml tail] * [dict get $cml rload]}]]
}

# Size the block, print every derived figure and write the table
proc ::eldtrim::size::main {arguments} {
    variable cell_units
    variable bvceo
    variable reverse_vbe_limit
    set options [options $arguments]
    set corners [::eldtrim::kit::corners [dict get $options spec]]
    foreach name {tt slow_hot fast_cold} {
        if {![dict exists $corners $name]} {
            error "[dict get $options spec] has no corner $name"
        }
    }
    dict for {name corner} $corners {
        dict set corners $name vdd [dict get $options vdd]
    }

    # Kit figures at every corner
    set cml [cml $options]
    puts "size: simulating the device figures at [join [dict keys $corners] {, }]"
    set devices [::eldtrim::kit::devices $corners [file join [dict get $options run] devices] [device_parameters $options]]
    dict for {name table} [::eldtrim::kit::finger_resistance $corners [file join [dict get $options run] fingers]] {
        dict set devices $name fingers $table
    }
    set coefficients [coefficients $corners]
    dict for {name figures} $devices {
        puts "size: $name [join [lmap {key value} [dict remove $figures fingers] {format "%s %.5g" $key $value}] {, }]"
        puts "size: $name finger um, NMOS and PMOS ohm um: [join [lmap point [dict get $figures fingers] {format {%g %.0f %.0f} {*}$point}] {; }]"
    }

    # Search at tt and check the chosen design at every corner
    set typical [dict get $devices tt]
    set ratio [dict get $options ratio]
    if {$ratio eq "study"} {
        set study [read_study [dict get $options study]]
        set ratio [dict get $study ratio]
        puts [format "size: PMOS/NMOS %s from the ratio study, worst carry INL %.3f LSB and DNL %.3f LSB over the corners" \
            $ratio [dict get $study worst_inl] [dict get $study worst_dnl]]
    }
    set rows [search $options $typical [dict get $coefficients tt] $ratio]
    set chosen [choose $rows]
    if {[dict get $options ratio] eq "study"} {
        check_study $study $chosen $options
    }
    print_trade $rows $chosen
    set design [dict get $chosen design]
    set cml [cml_corners $options $cml $devices]

    puts ""
    puts "size: output network"
    puts [format "size:   total capacitance a side     %8.4f pF (wanted %.4f pF)" \
        [expr {[dict get $design c_side] * 1e12}] [expr {[dict get $design c_side_wanted] * 1e12}]]
    puts [format "size:   unit cap_cmim                %8.4f fF (wanted %.4f fF)" \
        [expr {[dict get $design unit_c] * 1e15}] [expr {[dict get $design unit_wanted] * 1e15}]]
    puts [format "size:   MIM side                     %8.3f um (exact %.4f um)" [dict get $design side] [dict get $design side_exact]]
    puts [format "size:   R_opt a side                 %8.3f ohm" [dict get $design ropt]]
    puts [format "size:   series inductance a side     %8.4f nH" [expr {[dict get $design inductance] * 1e9}]]
    puts [format "size:   transformer turns to load    %8.4f (2 x R_opt to %g ohm)" [dict get $design turns] [dict get $options load]]

    puts "size: switch, a unit"
    puts [format "size:   NMOS %.3f um, PMOS %.3f um, L %.2f um, ratio %.2f (equal on-resistance at %.2f)" \
        [dict get $design wn] [dict get $design wp] $::eldtrim::size::length \
        [expr {[dict get $design wp] / [dict get $design wn]}] \
        [expr {[dict get $typical pmos_ron_ohm_um] / [dict get $typical nmos_ron_ohm_um]}]]
    puts [format "size:   on-resistance NMOS %.1f ohm, PMOS %.1f ohm, unit time constants %.2f ps and %.2f ps" \
        [expr {[dict get $typical nmos_ron_ohm_um] / [dict get $design wn]}] \
        [expr {[dict get $typical pmos_ron_ohm_um] / [dict get $design wp]}] \
        [expr {[dict get $typical nmos_ron_ohm_um] / [dict get $design wn] * [dict get $design unit_c] * 1e12}] \
        [expr {[dict get $typical pmos_ron_ohm_um] / [dict get $design wp] * [dict get $design unit_c] * 1e12}]]
    puts "size: switch cells, the 16-unit cell sixteen unit chains at fan-out [dict get $options fanout], the others matched to it, predriver PMOS/NMOS [predriver_ratio $typical] (um, fingers; ohm and ps at tt)"
    foreach k $cell_units {
        set cell [dict get $design cells $k]
        lassign [cell_resistance $cell $typical] rp rn
        lassign [cell_edges $cell $typical [dict get $design unit_c]] rise fall
        puts [format "size:   k%-2d switch %6.3f/%-2d %7.3f/%-2d  pre2 %6.3f/%-2d %6.3f/%-2d  pre1 %5.3f %5.3f  nand %5.3f %5.3f  up %7.1f down %7.1f  rise %5.1f fall %5.1f" \
            $k [dict get $cell sw_wn] [dict get $cell sw_nfn] [dict get $cell sw_wp] [dict get $cell sw_nfp] \
            [dict get $cell pre2_wn] [dict get $cell pre2_nfn] [dict get $cell pre2_wp] [dict get $cell pre2_nfp] \
            [dict get $cell pre1_wn] [dict get $cell pre1_wp] [dict get $cell nand_wn] [dict get $cell nand_wp] \
            $rp $rn [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    }

    puts "size: chosen design at each corner (model, phase code 85)"
    puts [format "size:   %-10s %8s %8s %8s %8s %8s %8s %8s %8s" corner Pout INL127 INL128 DNL128 array LO+bias total eff]
    puts [format "size:   %-10s %8s %8s %8s %8s %8s %8s %8s %8s" "" dBm LSB LSB LSB mA mA mA %]
    set at_corners [dict create]
    dict for {name corner} $corners {
        set figures [evaluate $options $design [dict get $devices $name] [dict get $coefficients $name]]
        dict set at_corners $name $figures
        puts [format "size:   %-10s %8.2f %8.3f %8.3f %8.3f %8.2f %8.2f %8.2f %8.2f" $name \
            [dict get $figures pout_dbm] [dict get $figures inl_127] [dict get $figures inl_128] \
            [dict get $figures dnl_128] [dict get $figures array_ma] \
            [expr {[dict get $figures total_ma] - [dict get $figures array_ma]}] \
            [dict get $figures total_ma] [dict get $figures eff_pct]]
    }

    puts "size: CML LO buffer"
    puts [format "size:   tail %.0f uA (%d x ibias), rppd load %.1f ohm (%.2f um x %.2f um), Nx %d, load pole %.2f GHz" \
        [expr {[dict get $cml tail] * 1e6}] [dict get $cml mirror] [dict get $cml rload] \
        [dict get $cml rppd_width] [dict get $cml rppd_length] [dict get $cml nx] [expr {[dict get $cml bandwidth] / 1e9}]]
    dict for {name bound} [dict get $cml corners] {
        puts [format "size:   %-10s VBE %.3f V, tail node %.3f V (%.3f V at the crossing), VCE on %.3f V, largest VCE %.3f V, reverse VBE %+.3f V, load %.1f ohm" \
            $name [dict get $bound vbe] [dict get $bound tail_v] [dict get $bound tail_min_v] [dict get $bound vce_on] [dict get $bound vce_off] \
            [dict get $bound reverse_vbe] [dict get $bound rload]]
    }
    puts [format "size:   largest VCE %.3f V against BVCEO %.1f V, largest reverse VBE %+.3f V against %.1f V" \
        [dict get $cml vce_max] $bvceo [dict get $cml reverse_vbe_max] $reverse_vbe_limit]
    if {![dict get $cml vce_ok] || ![dict get $cml reverse_vbe_ok]} {
        error "the CML buffer breaks its VCE or reverse VBE bound"
    }

    set lo [lo_path $options $design $typical]
    puts "size: CML-to-CMOS converter and LO inverters, a polarity (um, fingers; at tt)"
    puts [format "size:   LO load %.1f fF: %.1f fF of NAND2 inputs and %.1f fF of wiring" \
        [dict get $lo load_ff] [dict get $lo nand_ff] [expr {[dict get $lo load_ff] - [dict get $lo nand_ff]}]]
    puts [format "size:   last inverter %.3f/%d %.3f/%d, LO fall %.1f ps; first %.3f %.3f; keeper %.3f %.3f" \
        [dict get $lo driver_wn] [dict get $lo driver_nfn] [dict get $lo driver_wp] [dict get $lo driver_nfp] \
        [expr {[dict get $lo edge] * 1e12}] [dict get $lo first_wn] [dict get $lo first_wp] [dict get $lo keeper_wn] [dict get $lo keeper_wp]]
    puts [format "size:   converter pair %.3f, mirror %.3f, tail %.0f uA; bias unit %.2f um x %.2f um in %d fingers" \
        [dict get $lo converter_wn] [dict get $lo converter_wp] [expr {[dict get $lo converter_tail] * 1e6}] \
        [dict get $lo bias_w] [dict get $lo bias_l] [dict get $lo bias_ng]]

    set paper [paper]
    puts "size: figures recomputed from the paper"
    puts [format "size:   summing loss at 60 degrees    %.3f dB" [dict get $paper summing_loss_db]]
    puts [format "size:   two-tap notch, N = 8          %.2f MHz" [expr {[dict get $paper notch_n8_hz] / 1e6}]]
    puts [format "size:   two-tap notch, N = 6          %.2f MHz" [expr {[dict get $paper notch_n6_hz] / 1e6}]]

    # Write the table last, only once every step has passed
    # Leave an unchanged table alone, so that make rebuilds nothing
    set path [dict get $options table]
    set text [table $options $chosen $cml $lo]
    if {[file exists $path] && [::eldtrim::handcalc::slurp $path] eq $text} {
        puts "size: $path is up to date"
        return ""
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "size: wrote $path"
    return ""
}

# Rebuild a design from a sizing table, as evaluate takes it
proc ::eldtrim::size::design_from_table {options path} {
    variable cell_units
    package require eldtrim::sizes
    set table [::eldtrim::sizes::read $path]
    set micron 1e-6
    set cells [dict create]
    foreach k $cell_units {
        set cell [dict create k $k]
        foreach name {sw_wn sw_wp pre2_wn pre2_wp pre1_wn pre1_wp nand_wn nand_wp} {
            dict set cell $name [::eldtrim::sizes::value $table k${k}_$name $micron]
        }
        foreach name {sw_nfn sw_nfp pre2_nfn pre2_nfp} {
            dict set cell $name [expr {int([::eldtrim::sizes::value $table k${k}_$name])}]
        }
        dict set cells $k $cell
    }
    lassign [split [dict get $options split] +] thermometer binary
    return [dict create ropt [::eldtrim::sizes::value $table ropt] \
        inductance [::eldtrim::sizes::value $table l_series] \
        c_side [::eldtrim::sizes::value $table c_side] \
        side [::eldtrim::sizes::value $table unit_side $micron] \
        wn [::eldtrim::sizes::value $table sw_wn $micron] wp [::eldtrim::sizes::value $table sw_wp $micron] \
        cells $cells line_units [::eldtrim::model::line_units $thermometer $binary] \
        cml_itail [::eldtrim::sizes::value $table cml_itail] cml_rppd_l [::eldtrim::sizes::value $table cml_rppd_l $micron]]
}
