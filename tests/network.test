# Stated output network tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::network
package require eldtrim::sizes
package require eldtrim::kit
package require eldtrim::dft
package require eldtrim::lo
set cases [file join $root tests cases]
set work [file join $root build tests network]

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

puts "network: the network file"

test network-1.1 {the project's network states Q = 1 and a 100 ohm load} {
    set network [eldtrim::network::read]
    list [dict get $network q] [dict get $network load]
} {1.0 100.0}

foreach {number name message} {
    2 shunt {tests/cases/network_shunt.spice: cshunt is not an element of the stated network}
    3 zero_q {tests/cases/network_zero_q.spice: network_q must be a number above zero, not '0'}
    4 garbled {tests/cases/network_garbled.spice: network_load must be a number above zero, not '1oo'}
    5 no_load {tests/cases/network_no_load.spice gives no network_load}
    6 wrong_l {tests/cases/network_wrong_l.spice: ln is not the sizing table's l_series}
} {
    test network-1.$number "a network file with $name fails" {
        failure {eldtrim::network::read tests/cases/network_$name.spice}
    } $message
}

test network-1.7 {a missing network file fails} {
    failure {eldtrim::network::read tests/cases/network_absent.spice}
} {the network file tests/cases/network_absent.spice cannot be read}

puts "network: driven at the LO frequency in ngspice"

# At resonance each inductor's reactance equals R_opt, so 1 V across the top
# plates sees 2 R_opt + j 2 R_opt and the load reads turns / sqrt(2) V, 45
# degrees behind the drive. The drive is a sine, at -90 degrees in the DFT's
# cosine convention, so the load sits at -135 degrees.
set table [eldtrim::sizes::read spice/scpa_sizes.spice]
set ropt [eldtrim::sizes::value $table ropt]
set turns [eldtrim::sizes::value $table turns]
set files [list network_check.sp [eldtrim::handcalc::slurp [file join $cases network_check.sp]] \
    scpa_sizes.spice [eldtrim::handcalc::slurp spice/scpa_sizes.spice] \
    network.spice [eldtrim::handcalc::slurp benches/eldtrim/network.spice]]
eldtrim::kit::run $work network_check.sp $files
set wave [eldtrim::lo::read_wave [file join $work network_wave.txt] {load_p load_n current}]
set period [expr {1.0 / 0.9e9}]
set load [lmap p [dict get $wave load_p] n [dict get $wave load_n] {expr {$p - $n}}]
set harmonics [eldtrim::dft::settled [dict get $wave time] $load $period 18]
set current [eldtrim::dft::harmonic [dict get $wave time] [dict get $wave current] [expr {17 * $period}] $period 1]
lassign [dict get $harmonics h1] re im
puts [format "network: load %.5f V at %.2f degrees, hand %.5f V at -135.00; primary %.5f mA, hand %.5f mA" \
    [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1)}] [expr {$turns / sqrt(2.0)}] \
    [expr {1e3 * [eldtrim::dft::magnitude $current]}] [expr {1e3 / (2.0 * sqrt(2.0) * $ropt)}]]

test network-2.1 {the load voltage at resonance matches the hand figure within 0.1 %} {
    expr {abs(hypot($re, $im) / ($turns / sqrt(2.0)) - 1.0) < 1e-3}
} 1

test network-2.2 {the load lags the drive by 45 degrees within 0.2 degrees} {
    expr {abs(atan2($im, $re) * 180.0 / acos(-1) + 135.0) < 0.2}
} 1

test network-2.3 {the primary current is the drive over 2 R_opt (1 + j) within 0.1 %} {
    expr {abs([eldtrim::dft::magnitude $current] / (1.0 / (2.0 * sqrt(2.0) * $ropt)) - 1.0) < 1e-3}
} 1

cleanupTests
