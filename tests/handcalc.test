# Hand calculation check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root eldtrim]
package require eldtrim::handcalc
set cases [file join $root tests cases]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Return 1 when two numbers agree to a part in 1e9
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Pass flags of a list of compared rows
proc verdicts {rows} {
    lmap row $rows {dict get $row pass}
}

puts "handcalc: synthetic figures against eldtrim/handcalc.tcl"

test handcalc-1.1 {16 square units of the kit's MIM} {
    near [eldtrim::handcalc::cmim 1.7 {area 1.5e-15 perimeter 40e-18} 16] 73.712e-15
} 1

test handcalc-1.2 {the kit's typical and worst MIM coefficients} {
    set typical [eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $models/capacitors_mod.lib cap_typ]
    set worst [eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $models/capacitors_mod.lib cap_wcs]
    list [near [dict get $typical area] 1.5e-15] [near [dict get $typical perimeter] 40e-18] \
        [near [dict get $worst area] 1.65e-15]
} {1 1 1}

test handcalc-1.3 {a scaled area coefficient} {
    set found [eldtrim::handcalc::cmim_coefficients $cases/cap_corner_typ.lib $models/capacitors_mod.lib cap_wcs]
    near [dict get $found area] 1.65e-15
} 1

test handcalc-1.4 {a missing corner section fails} {
    failure {eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $models/capacitors_mod.lib nokit}
} "$models/cornerCAP.lib has no whole section nokit"

test handcalc-1.5 {a section without its end fails} {
    string match "*has no whole section cap_typ" [failure {
        eldtrim::handcalc::cmim_coefficients $cases/cap_corner_open.lib $models/capacitors_mod.lib cap_typ}]
} 1

test handcalc-1.6 {a garbled area coefficient fails} {
    string match "*not a number: '1.5E-15x'" [failure {
        eldtrim::handcalc::cmim_coefficients $cases/cap_corner_garbled.lib $models/capacitors_mod.lib cap_typ}]
} 1

test handcalc-1.7 {a model without CJSW fails} {
    string match "*cmim_core has no CJSW" [failure {
        eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $cases/cap_model_no_cjsw.lib cap_typ}]
} 1

test handcalc-1.8 {a model that takes metres fails} {
    string match "*no longer passes w and l in um*" [failure {
        eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $cases/cap_model_metres.lib cap_typ}]
} 1

test handcalc-1.9 {a missing model file fails} {
    string match "*cannot be read" [failure {
        eldtrim::handcalc::cmim_coefficients $models/cornerCAP.lib $cases/cap_model_absent.lib cap_typ}]
} 1

test handcalc-1.10 {a unit side of zero fails} {
    string match "*must be above zero*" [failure {eldtrim::handcalc::cmim 0 {area 1.5e-15 perimeter 40e-18} 16}]
} 1

test handcalc-2.1 {just inside the tolerance on both sides} {
    verdicts [eldtrim::handcalc::judge {high 10.0 low 10.0} {high 12.49 low 7.51} 0.25]
} {1 1}

test handcalc-2.2 {just past the tolerance on both sides} {
    verdicts [eldtrim::handcalc::judge {high 10.0 low 10.0} {high 12.51 low 7.49} 0.25]
} {0 0}

test handcalc-2.3 {swapped pull-up and pull-down figures fail} {
    verdicts [eldtrim::handcalc::judge {tau_up_ps 2.34 tau_down_ps 5.81} {tau_up_ps 5.81 tau_down_ps 2.34} 0.25]
} {0 0}

test handcalc-2.4 {a factor of 2 either way fails} {
    verdicts [eldtrim::handcalc::judge {tau_up_ps 2.34 tau_down_ps 5.81} {tau_up_ps 4.68 tau_down_ps 2.905} 0.25]
} {0 0}

test handcalc-2.5 {the error is relative to the hand figure} {
    set row [lindex [eldtrim::handcalc::judge {tau_up_ps 2.0} {tau_up_ps 2.5} 0.25] 0]
    list [near [dict get $row error] 0.25] [dict get $row pass]
} {1 1}

test handcalc-2.6 {a missing figure fails} {
    failure {eldtrim::handcalc::judge {tau_up_ps 2.34 tau_down_ps 5.81} {tau_up_ps 2.34} 0.25}
} {the simulation gave no tau_down_ps}

test handcalc-2.7 {a garbled figure fails} {
    list [failure {eldtrim::handcalc::judge {tau_up_ps 2.34} {tau_up_ps 2.3.4} 0.25}] \
        [failure {eldtrim::handcalc::judge {tau_up_ps 2.34} {tau_up_ps nan} 0.25}] \
        [failure {eldtrim::handcalc::judge {tau_up_ps 2.34} {tau_up_ps {}} 0.25}]
} {{tau_up_ps simulated is not a number: '2.3.4'} {tau_up_ps simulated is not finite: 'nan'} {tau_up_ps simulated is not a number: ''}}

test handcalc-2.8 {a hand figure of zero fails} {
    failure {eldtrim::handcalc::judge {tau_up_ps 0} {tau_up_ps 2.34} 0.25}
} {tau_up_ps by hand must be above zero: 0}

test handcalc-2.9 {nothing to compare fails} {
    failure {eldtrim::handcalc::judge {} {tau_up_ps 2.34} 0.25}
} {no hand figure to compare}

test handcalc-3.1 {levels at their rails pass} {
    verdicts [eldtrim::handcalc::levels 1.2 0.0 1.2 0.05]
} {1 1}

test handcalc-3.2 {swapped levels fail} {
    verdicts [eldtrim::handcalc::levels 0.0 1.2 1.2 0.05]
} {0 0}

test handcalc-3.3 {levels just inside their limits pass} {
    verdicts [eldtrim::handcalc::levels 1.141 0.059 1.2 0.05]
} {1 1}

test handcalc-3.4 {levels just past their limits fail} {
    verdicts [eldtrim::handcalc::levels 1.139 0.061 1.2 0.05]
} {0 0}

test handcalc-3.5 {a pull-up above the supply by more than the limit fails} {
    verdicts [eldtrim::handcalc::levels 1.261 -0.061 1.2 0.05]
} {0 0}

test handcalc-3.6 {a garbled level fails} {
    failure {eldtrim::handcalc::levels high 0.0 1.2 0.05}
} {bp_up_v is not a number: 'high'}

test handcalc-5.1 {a printed figure} {
    eldtrim::handcalc::printed "Doing analysis\nnmos_ohm = 157.578\npmos_ohm = 253.833\n" pmos_ohm
} 253.833

test handcalc-5.2 {a figure that was not printed fails} {
    failure {eldtrim::handcalc::printed "nmos_ohm = 157.578\n" pmos_ohm}
} {no line 'pmos_ohm = number' was printed}

test handcalc-5.3 {a figure printed twice fails} {
    failure {eldtrim::handcalc::printed "nmos_ohm = 157.578\nnmos_ohm = 160.1\n" nmos_ohm}
} {nmos_ohm was printed 2 times}

test handcalc-5.4 {a garbled printed figure fails} {
    failure {eldtrim::handcalc::printed "nmos_ohm = failed\n" nmos_ohm}
} {nmos_ohm is not a number: 'failed'}

test handcalc-6.1 {one corner of a values table} {
    eldtrim::handcalc::values $cases/values_good.csv tt
} {slice_tau_up 2.41 slice_tau_down 6.02}

test handcalc-6.2 {a missing values table fails} {
    string match "*cannot be read" [failure {eldtrim::handcalc::values $cases/values_absent.csv tt}]
} 1

test handcalc-6.3 {a short values line fails} {
    string match "*values_garbled.csv:2: not five fields*" [failure {eldtrim::handcalc::values $cases/values_garbled.csv tt}]
} 1

test handcalc-6.4 {a value that is no number fails} {
    string match "*slice_tau_up at tt is not a number*" [failure {eldtrim::handcalc::values $cases/values_text.csv tt}]
} 1

test handcalc-6.5 {a schematic figure where the layout's is wanted fails} {
    string match "*slice_tau_up was simulated on the schematic, not the layout" [failure {
        eldtrim::handcalc::values $cases/values_schematic.csv tt}]
} 1

test handcalc-6.6 {a table without its header fails} {
    string match "*does not start with the signoff values header" [failure {eldtrim::handcalc::values $cases/values_header.csv tt}]
} 1

test handcalc-6.7 {a row given twice at one corner fails} {
    string match "*slice_tau_up appears twice at tt" [failure {eldtrim::handcalc::values $cases/values_twice.csv tt}]
} 1

cleanupTests
