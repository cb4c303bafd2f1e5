# Slice time constants against a hand calculation
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::sizes
package require eldtrim::handcalc
package require eldtrim::size

# Relative tolerance of the ron times capacitance products
# A factor of 2 is an error of -50 % or +100 %, well past 30 %. Swapping the
# pull-up and pull-down figures is an error of 1 - 1/ratio, which the 1.2 of
# these sizes keeps inside 30 % (slice-1.1). The extraction adds the coupling
# of the bottom-plate wiring to the top plates and the wiring resistance,
# which the hand calculation leaves out. Together they raise the products by
# 15 to 19 %.
set tolerance 0.30

# Static levels may sit this fraction of the supply off their rails
set level_fraction 0.05

set unit_count 16
set config signoff/scpa.toml
set layout build/gds/scpa_slice16.gds
set run_folder build/signoff/scpa.sim.slice/spec
set work build/tests/slice_fingers

# Read the typical corner's supply from the specification
proc typical_supply {path} {
    foreach block [lrange [split [string map [list {[[corner]]} \x01] [eldtrim::handcalc::slurp $path]] \x01] 1 end] {
        set block [lindex [split $block "\["] 0]
        if {[regexp -line {^\s*name\s*=\s*"tt"\s*$} $block] && [regexp -line {^\s*vdd\s*=\s*(\S+)\s*$} $block -> vdd]} {
            return [eldtrim::handcalc::number $vdd "tt supply"]
        }
    }
    error "$path has no tt corner with a vdd"
}

# Work out the hand figures
# The switch resistances come from the kit's on-resistance of one finger at
# the 16-unit cell's own finger widths, as eldtrim size takes them.
proc hand_figures {} {
    global env unit_count work
    set options [eldtrim::size::options {}]
    set design [eldtrim::size::design_from_table $options spice/scpa_sizes.spice]
    set micron 1e-6

    # Capacitance of the 16 units at tt
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set coefficients [eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $models/capacitors_mod.lib cap_typ]
    set side [dict get $design side]
    set capacitance [eldtrim::handcalc::cmim $side $coefficients $unit_count]
    puts [format "slice: CJ %.4g F/um2, CJSW %.4g F/um, unit side %.3f um, %d units: %.3f fF" \
        [dict get $coefficients area] [dict get $coefficients perimeter] $side $unit_count [expr {$capacitance * 1e15}]]

    # On-resistance of the 16-unit switch from the finger table at tt
    set typical [dict filter [eldtrim::kit::corners signoff/scpa.limits.toml] key tt]
    set fingers [dict get [eldtrim::kit::finger_resistance $typical $work] tt]
    set cell [dict get $design cells $unit_count]
    lassign [eldtrim::size::cell_resistance $cell [dict create fingers $fingers]] ron_up ron_down
    puts [format "slice: sg13_lv_nmos %.1f ohm um at %.2f um a finger, sg13_lv_pmos %.1f ohm um at %.2f um a finger" \
        [expr {$ron_down * [dict get $cell sw_wn]}] [expr {[dict get $cell sw_wn] / [dict get $cell sw_nfn]}] \
        [expr {$ron_up * [dict get $cell sw_wp]}] [expr {[dict get $cell sw_wp] / [dict get $cell sw_nfp]}]]

    return [dict create ron_up_ohm $ron_up ron_down_ohm $ron_down c_bp_ff [expr {$capacitance * 1e15}] \
        tau_up_ps [expr {$ron_up * $capacitance * 1e12}] tau_down_ps [expr {$ron_down * $capacitance * 1e12}]]
}

# Run the bench on the extracted slice at tt and read its figures
proc bench_figures {} {
    global config layout run_folder
    if {![file exists $layout]} {
        error "$layout is missing, so the slice cannot be extracted"
    }
    file delete -force $run_folder/values.csv
    puts "slice: signoff sim $config slice --corner tt"
    set code [catch {exec signoff sim $config slice --corner tt 2>@1} output]
    puts $output
    if {$code} {
        error "signoff sim failed"
    }
    set values [eldtrim::handcalc::values $run_folder/values.csv tt layout]
    set figures [dict create]
    foreach {row name} {slice_ron_up ron_up_ohm slice_ron_down ron_down_ohm slice_c_bp c_bp_ff
            slice_tau_up tau_up_ps slice_tau_down tau_down_ps slice_bp_up bp_up_v slice_bp_down bp_down_v} {
        if {[dict exists $values $row]} {
            dict set figures $name [dict get $values $row]
        }
    }

    # Show the transient's size and its single-thread time
    set log [eldtrim::handcalc::slurp $run_folder/slice/tt/run.log]
    if {[regexp -line {^tran_points = (\S+)} $log -> points] && [regexp -line {^Transient analysis time = (\S+)} $log -> seconds]} {
        puts "slice: transient of 3 LO cycles, $points timepoints, $seconds s on one thread (ngspice rusage)"
    } else {
        puts "slice: the run log shows no transient size or time"
    }
    return $figures
}

if {[catch {hand_figures} hand]} {
    puts "slice: no hand figures: $hand"
    set hand {}
}
if {[catch {bench_figures} bench]} {
    puts "slice: no bench figures: $bench"
    set bench {}
}
if {[catch {typical_supply signoff/scpa.limits.toml} supply]} {
    puts "slice: $supply"
    set supply {}
}

# Print the parts of the products without judging them
foreach name {ron_up_ohm ron_down_ohm c_bp_ff} {
    if {[dict exists $hand $name] && [dict exists $bench $name]} {
        set row [eldtrim::handcalc::compare $name [dict get $hand $name] [dict get $bench $name] $tolerance]
        puts "slice: [regsub {(pass|FAIL)$} [eldtrim::handcalc::format_row $row] {(shown only)}]"
    }
}

# Judge one product and print it
proc product_within {name} {
    global hand bench tolerance
    if {![dict exists $hand $name]} {
        error "no hand figure for $name"
    }
    set row [lindex [eldtrim::handcalc::judge [dict create $name [dict get $hand $name]] $bench $tolerance] 0]
    puts "slice: [eldtrim::handcalc::format_row $row]"
    dict get $row pass
}

# Keep the accepted bands of the two products apart, so that a swap cannot pass
test slice-1.1 {the hand figures set pull-down and pull-up far enough apart} {
    set ratio [expr {[dict get $hand ron_down_ohm] / [dict get $hand ron_up_ohm]}]
    puts [format "slice: pull-down over pull-up on-resistance by hand %.2f" $ratio]
    expr {$ratio > (1 + $tolerance) / (1 - $tolerance)}
} 1

test slice-2.1 {the pull-up product against the hand calculation} {
    product_within tau_up_ps
} 1

test slice-2.2 {the pull-down product against the hand calculation} {
    product_within tau_down_ps
} 1

test slice-2.3 {the static levels sit at their own rails} {
    if {![dict exists $bench bp_up_v] || ![dict exists $bench bp_down_v]} {
        error "the bench gave no static levels"
    }
    set rows [eldtrim::handcalc::levels [dict get $bench bp_up_v] [dict get $bench bp_down_v] $supply $level_fraction]
    foreach row $rows {
        puts "slice: [eldtrim::handcalc::format_row $row]"
    }
    lmap row $rows {dict get $row pass}
} {1 1}

cleanupTests
