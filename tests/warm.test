# Warm start tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::warm
set cases [file join $root tests cases]
set work [file join $root build tests warm]
set period [expr {1.0 / 0.9e9}]
set saved_at [expr {5 * $period}]

# Return 1 when a number lies within a relative tolerance of a hand figure
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Read a case file
proc case_text {name} {
    eldtrim::handcalc::slurp [file join $::cases $name]
}

set bench_texts [list [eldtrim::handcalc::slurp benches/eldtrim/block_bench.spice] \
    [eldtrim::handcalc::slurp benches/eldtrim/network.spice]]

puts "warm: the saved state"

test warm-1.1 {a state file reads into every node, names in lower case} {
    set state [eldtrim::warm::read_state [file join $cases warm_state.ic] $saved_at]
    list [dict size $state] [dict get $state out_p] [dict get $state xnet.tap_n] [dict get $state xdut.xa.lo]
} {10 0.546685 -0.225825 0.0123}

test warm-1.2 {a missing, garbled, mistimed, untimed, doubled, empty or unreal state file fails} {
    set messages {}
    foreach name {missing garbled time no_time twice empty nan} {
        lappend messages [failure {eldtrim::warm::read_state [file join $cases warm_state_$name.ic] $saved_at}]
    }
    set messages
} [list "the state file [file join $cases warm_state_missing.ic] cannot be read" \
    "[file join $cases warm_state_garbled.ic]:7: not a '.ic v(node) = value' line: .ic v(out_n) = 0.0545836 0.1" \
    "[file join $cases warm_state_time.ic] was recorded at 4.44444e-09 s, not at 5.55556e-09 s" \
    "[file join $cases warm_state_no_time.ic] does not say at what time it was recorded" \
    "[file join $cases warm_state_twice.ic]:14: node out_p is given twice" \
    "[file join $cases warm_state_empty.ic] holds no node" \
    "[file join $cases warm_state_nan.ic]:5: v(th0) is not finite: 'nan'"]

test warm-1.3 {the initial solution of a run's log, without branches and internal nodes} {
    set solved [eldtrim::warm::solution [case_text warm_run_log.txt]]
    list [dict keys $solved] [dict get $solved xnet.tap_p]
} {{vdd out_p out_n xnet.tap_p xdut.xa.xp.xt0.bp xdut.xa.lo} 0.546685}

test warm-1.4 {a log without the initial solution, or with a garbled line in it, fails} {
    list [failure {eldtrim::warm::solution [case_text warm_run_no_table_log.txt]}] \
        [failure {eldtrim::warm::solution [case_text warm_run_garbled_log.txt]}] [failure {eldtrim::warm::solution ""}]
} {{the initial transient solution has no table header} {not a line of the initial transient solution: out_n                                0.0545836 V} {the log prints no initial transient solution}}

puts "warm: the nodes the bench holds"

test warm-2.1 {driven nodes through two levels of subcircuit, a continuation and parameters} {
    eldtrim::warm::driven_nodes [list [case_text warm_bench.spice]]
} {mid out vdd}

test warm-2.2 {the block bench holds its supplies, data lines, LO inputs, the sense sources and the load side} {
    set driven [eldtrim::warm::driven_nodes $bench_texts]
    list [llength $driven] [lrange $driven 0 5] [lsearch -all -inline $driven load_*] [lsearch -all -inline $driven out_*] \
        [lsearch -all -inline $driven xnet.*]
} {36 {amplitude_value bias_supply bin0 bin1 bin2 bin3} {load_n load_p} {} {}}

test warm-2.3 {an open subcircuit and a bench without a voltage source fail} {
    list [failure {eldtrim::warm::driven_nodes [list [case_text warm_bench_open.spice]]}] \
        [failure {eldtrim::warm::driven_nodes [list [case_text warm_bench_no_source.spice]]}]
} {{subcircuit outer is not closed} {the bench holds no voltage source}}

puts "warm: the .ic writer"

set inductors [dict create \
    lp {near out_p far xnet.tap_p column i_lp sign 1} ln {near out_n far xnet.tap_n column i_ln sign -1}]

test warm-3.1 {every node but the driven ones and the inductors' far ends is set, once} {
    set state [eldtrim::warm::read_state [file join $cases warm_state.ic] $saved_at]
    set values [eldtrim::warm::start_values $state [eldtrim::warm::driven_nodes $bench_texts] $inductors]
    lsort [dict keys $values]
} {out_n out_p xdut.xa.lo xdut.xa.xp.xt0.bp}

test warm-3.2 {a state without a top plate fails} {
    set state [eldtrim::warm::read_state [file join $cases warm_state_no_top.ic] $saved_at]
    failure {eldtrim::warm::start_values $state [eldtrim::warm::driven_nodes $bench_texts] $inductors}
} {the state holds no voltage of out_p, where lp hangs}

# 0.6 V and 0.2 V on the top plates at R_opt 50 ohm put 0.4 / 100 = 4 mA of
# the transformer's current through lp and -4 mA through ln
test warm-3.3 {the transformer's share of each inductor's current} {
    set block [eldtrim::warm::block_inductors {out_p 0.6 out_n 0.2} {lp 0.007 ln -0.007} 50]
    list [near [dict get $block lp share] 0.004] [near [dict get $block ln share] -0.004] [dict get $block lp current]
} {1 1 0.007}

test warm-3.4 {the start lines: each .ic, then each inductor's source carrying its current less the share} {
    set block [eldtrim::warm::block_inductors {out_p 0.6 out_n 0.2} {lp 0.007 ln -0.007} 50]
    split [string trim [eldtrim::warm::ic_text {out_p 0.6 xdut.xa.lo 0.0123} $block]] \n
} {{* Warm start: every node from an earlier run at a whole LO period} {.ic v(out_p)=0.6} {.ic v(xdut.xa.lo)=0.0123} {istart_lp xnet.tap_p out_p pwl(0 0.003 1p 0)} {istart_ln xnet.tap_n out_n pwl(0 -0.003 1p 0)}}

test warm-3.5 {a missing current, top plate or R_opt fails} {
    list [failure {eldtrim::warm::block_inductors {out_p 0.6 out_n 0.2} {lp 0.007} 50}] \
        [failure {eldtrim::warm::block_inductors {out_p 0.6} {lp 0.007 ln -0.007} 50}] \
        [failure {eldtrim::warm::block_inductors {out_p 0.6 out_n 0.2} {lp 0.007 ln -0.007} 0}]
} {{no current of inductor ln} {the state holds no voltage of out_n} {R_opt must be above zero: 0}}

test warm-3.6 {the operating point must hold every .ic node within 0.1 mV} {
    set log [case_text warm_run_log.txt]
    list [eldtrim::warm::check_start $log {out_p 0.546685 xdut.xa.lo 0.0123}] \
        [lindex [eldtrim::warm::check_start $log {out_p 0.54678 xdut.xa.lo 0.0123}] 1] \
        [failure {eldtrim::warm::check_start $log {out_p 0.546795 xdut.xa.lo 0.0123}}] \
        [failure {eldtrim::warm::check_start $log {out_p 0.546685 xnet.tap_n 0.0}}]
} {{0.0 xdut.xa.lo} out_p {the operating point left out_p at 0.00011 V from its .ic value} {the initial solution has no node xnet.tap_n}}

test warm-3.7 {the earlier run stops at the saving time, writes its nodes and goes on} {
    set job [list run block.sp [list block.sp ".control\nsave x\ntran 1p 2n\nlinearize x\n.endc" code.spice "* code\n"]]
    set saving [eldtrim::warm::saving_job $job 1.5e-9]
    set later [eldtrim::warm::warm_job $job ".ic v(a)=1\n"]
    list [split [dict get [lindex $saving 2] block.sp] \n] [dict get [lindex $later 2] code.spice]
} {{.control {save x} {stop when time = 1.5e-09} {tran 1p 2n} {wrnodev state.ic} resume {linearize x} .endc} {* code
.ic v(a)=1
}}

test warm-3.8 {a deck with no tran line or two, and a run with no code file, fail} {
    list [failure {eldtrim::warm::saving_job [list run block.sp {block.sp "save x\nlinearize"}] 1e-9}] \
        [failure {eldtrim::warm::saving_job [list run block.sp {block.sp "tran 1p 2n\ntran 1p 3n"}] 1e-9}] \
        [failure {eldtrim::warm::warm_job [list run block.sp {block.sp "tran 1p 2n"}] ".ic v(a)=1\n"}]
} {{the deck block.sp holds 0 tran lines, not one} {the deck block.sp holds 2 tran lines, not one} {the run in run has no code.spice to start from}}

puts "warm: the cycles and the bounds"

# A sine whose amplitude steps at each period's zero crossing: 1.01, 1.001,
# 1.0001 and 1.00001 V, so H1 of cycle n is exactly that amplitude and the
# change from cycle 2 to 3 is 0.0009 / 1.0001 = 0.08999 %, under 0.1 %
set times {}
set load {}
set amplitudes {1.01 1.001 1.0001 1.00001}
for {set index 0} {$index <= 4000} {incr index} {
    set time [expr {$index * $period / 1000.0}]
    set cycle [expr {min($index / 1000, 3)}]
    lappend times $time
    lappend load [expr {[lindex $amplitudes $cycle] * sin(2.0 * acos(-1) * $time / $period)}]
}

test warm-4.1 {each cycle count's H1, its change from the cycle before and the settling verdict} {
    set counts [eldtrim::warm::cycle_figures $times $load $period 4]
    list [dict keys $counts] [lmap count {2 3 4} {dict get $counts $count settled}] \
        [near [eldtrim::dft::magnitude [dict get $counts 3 h1]] 1.0001 1e-9] \
        [near [dict get $counts 2 settle_h1] [expr {0.009 / 1.001}] 1e-6] \
        [near [dict get $counts 3 settle_h1] [expr {0.0009 / 1.0001}] 1e-6] \
        [expr {[dict get $counts 4 settle_h3_db] < -200}]
} {{2 3 4} {0 1 1} 1 1 1 1}

test warm-4.2 {a wave too short for the cycles fails} {
    string match "the data end at *" [failure {eldtrim::warm::cycle_figures $times $load $period 5}]
} 1

set reference {h1 {1.0 0.0} h3 {0.01 0.0}}
set third [expr {pow(10.0, -70.0 / 20.0)}]

test warm-4.3 {H1 just inside and just past 0.05 %, in both directions} {
    lmap h1 {{1.000499 0.0} {1.000501 0.0} {1.0 0.000499} {0.999499 0.0}} {
        set changes [eldtrim::warm::change [dict create h1 $h1 h3 {0.01 0.0}] $reference]
        list [format %.4f [dict get $changes h1_change_pct]] [eldtrim::warm::judge $changes]
    }
} {{0.0499 1} {0.0501 0} {0.0499 1} {0.0501 0}}

test warm-4.4 {the complex H3 just inside and just past -70 dBc of the reference H1} {
    lmap factor {0.99 1.01 -1.01} {
        set h3 [list 0.01 [expr {$factor * $third}]]
        set changes [eldtrim::warm::change [dict create h1 {1.0 0.0} h3 $h3] $reference]
        list [format %.2f [dict get $changes h3_change_dbc]] [eldtrim::warm::judge $changes]
    }
} {{-70.09 1} {-69.91 0} {-69.91 0}}

test warm-4.5 {the change is taken against the reference run's H1, not the later run's} {
    set changes [eldtrim::warm::change {h1 {2.0 0.0} h3 {0.01 0.0}} $reference]
    format %.1f [dict get $changes h1_change_pct]
} 100.0

# A straight line of 4 mV a code, and one code moved by a fraction of an LSB
# Moving code 255 up by one LSB makes the LSB 256 / 255 as large, so INL at
# 127 becomes 127 x 255 / 256 - 127 = -127 / 256 and at 128 -128 / 256
proc carry {moves} {
    set amplitudes [dict create 0 0.0 127 [expr {127 * 0.004}] 128 [expr {128 * 0.004}] 255 [expr {255 * 0.004}]]
    dict for {code lsb} $moves {
        dict set amplitudes $code [expr {[dict get $amplitudes $code] + $lsb * 0.004}]
    }
    return $amplitudes
}

test warm-4.6 {INL and DNL changes just inside and just past 0.02 LSB, either sign} {
    lmap moves {{127 0.0199} {127 0.0201} {128 -0.0199} {128 -0.0201}} {
        set changes [eldtrim::warm::carry_change [carry $moves] [carry {}]]
        list [format %+.4f [dict get $changes lsb_change]] [eldtrim::warm::judge $changes]
    }
} {{+0.0199 1} {+0.0201 0} {-0.0199 1} {-0.0201 0}}

test warm-4.7 {the worst change is the largest in size, whichever code or the step holds it} {
    lmap moves {{127 0.015 128 0.005} {127 0.005 128 0.015} {127 0.012 128 -0.012} {127 -0.012 128 0.004}} {
        set changes [eldtrim::warm::carry_change [carry $moves] [carry {}]]
        list [format %+.3f [dict get $changes inl_127_change]] [format %+.3f [dict get $changes inl_128_change]] \
            [format %+.3f [dict get $changes dnl_change]] [format %+.3f [dict get $changes lsb_change]] \
            [eldtrim::warm::judge $changes]
    }
} {{+0.015 +0.005 -0.010 +0.015 1} {+0.005 +0.015 +0.010 +0.015 1} {+0.012 -0.012 -0.024 -0.024 0} {-0.012 +0.004 +0.016 +0.016 1}}

test warm-4.8 {moving full code moves the line, so both INLs change} {
    set changes [eldtrim::warm::carry_change [carry {255 1.0}] [carry {}]]
    list [format %+.4f [dict get $changes inl_127_change]] [format %+.4f [dict get $changes inl_128_change]]
} {-0.4961 -0.5000}

test warm-4.9 {nothing to judge fails} {
    failure {eldtrim::warm::judge {h3_change_dbc -80}}
} {no change to judge}

test warm-4.10 {the fewest cycles from the floor that pass to the end} {
    lmap verdicts {{2 1 3 1 4 1 5 1} {2 0 3 1 4 1 5 1} {2 1 3 0 4 1 5 1} {2 1 3 1 4 1 5 0} {2 1 3 1 4 0 5 1}} {
        eldtrim::warm::fewest $verdicts 3
    }
} {3 3 4 0 5}

test warm-4.11 {no verdict fails} {
    failure {eldtrim::warm::fewest {} 3}
} {no cycle count to judge}

test warm-4.12 {the study's runs: seven later runs and six from rest} {
    set plan [eldtrim::warm::plan 85 86]
    list [llength [dict get $plan later]] [dict get $plan rest]
} {7 {{255 85} {255 86} {255 0} {127 85} {128 85} {0 85}}}

test warm-4.13 {bad options fail} {
    list [failure {eldtrim::warm::options {--width 0}}] [failure {eldtrim::warm::options {--speed 2}}] \
        [failure {eldtrim::warm::options {--cycles}}] [failure {eldtrim::warm::options {--table nokit/sizes.spice}}]
} {{--width must be a whole number from 1 to 8, not '0'} {unknown option '--speed', not one of --dir, --output, --corners, --width, --cycles, --reuse, --table, --netlist, --network, --spec, --phase, --neighbour, --long} {options come in pairs, such as --width 2; '--cycles' has no value} {--table nokit/sizes.spice cannot be read}}

test warm-4.14 {CPU minutes cut to fewer cycles, the transient pro rata} {
    near [eldtrim::warm::projected {minutes 1.0 share 0.9} 3 5] [expr {1.0 - 0.9 * 0.4}]
} 1

test warm-4.15 {the table keeps a change's sign, and marks a run without INL} {
    list [eldtrim::warm::change_cells {h1_change_pct 0.01 h3_change_dbc -90 lsb_change 0.0007}] \
        [eldtrim::warm::change_cells {h1_change_pct 0.01 h3_change_dbc -90}]
} {{0.0100 -90.0 +0.0007} {0.0100 -90.0 n/a}}

puts "warm: a warm start of the stated network against a second simulation"

# The tank is run 8 cycles from rest and saves its state; the later run
# starts from it. Its second cycle must then match the earlier run's last,
# which the run from rest reaches only after several cycles, and with the
# inductors' currents turned round it must not. The first cycle holds the
# operating point's sample at t = 0, where the inductors are shorts and the
# transformer reads the top plates, so it is not compared.
file delete -force $work
file mkdir $work
set deck [case_text warm_tank.sp]
set network [eldtrim::handcalc::slurp benches/eldtrim/network.spice]
set saved_at [expr {8 * $period}]
set ropt [expr {1.0 / (2.0 * acos(-1) * 0.9e9 * 2.8e-12)}]
set earlier [eldtrim::warm::saving_job [list [file join $work rest] block.sp \
    [list block.sp $deck network.spice $network code.spice "* from rest\n"]] $saved_at]
eldtrim::kit::run {*}$earlier

# Read a tank run's data file, with the differential load voltage
proc tank_wave {name} {
    set wave [eldtrim::lo::read_wave [file join $::work $name block_wave.txt] {load_p load_n top_p top_n i_lp i_ln}]
    dict set wave load [lmap p [dict get $wave load_p] n [dict get $wave load_n] {expr {$p - $n}}]
    return $wave
}
set rest_wave [tank_wave rest]
set state [eldtrim::warm::read_state [file join $work rest state.ic] $saved_at]
set currents [dict create]
foreach {name column} {lp i_lp ln i_ln} {
    dict set currents $name [eldtrim::lo::value_at [dict get $rest_wave time] [dict get $rest_wave $column] $saved_at]
}
set values [eldtrim::warm::start_values $state [eldtrim::warm::driven_nodes [list $deck $network]] $inductors]
set short [regsub {tran 1.111111111e-12 \S+} $deck "tran 1.111111111e-12 [format %.10g [expr {3002 * $period / 1000.0}]]"]
set logs {}
foreach {name sense} {warm 1 turned -1} {
    set turned [dict map {inductor current} $currents {expr {$sense * $current}}]
    set text [eldtrim::warm::ic_text $values [eldtrim::warm::block_inductors $state $turned $ropt]]
    dict set logs $name [eldtrim::kit::run [file join $work $name] block.sp \
        [list block.sp $short network.spice $network code.spice "* warm start\n$text"]]
}

# H1 of the load in one cycle of a run
proc cycle_h1 {wave cycle} {
    dict get [eldtrim::dft::harmonics [dict get $wave time] [dict get $wave load] [expr {($cycle - 1) * $::period}] $::period] h1
}

test warm-5.1 {the later run's operating point holds every node it sets} {
    expr {[lindex [eldtrim::warm::check_start [dict get $logs warm] $values] 0] <= 1e-4}
} 1

test warm-5.2 {the later run's second cycle matches the earlier run's last within 0.01 %, where a run from rest is off by over 1 %} {
    set last [cycle_h1 $rest_wave 8]
    set base [eldtrim::dft::magnitude $last]
    set warm [eldtrim::warm::difference [cycle_h1 [tank_wave warm] 2] $last]
    set cold [eldtrim::warm::difference [cycle_h1 $rest_wave 2] $last]
    puts [format "warm: second warm cycle off by %.4f %%, second cycle from rest by %.3f %%" [expr {100.0 * $warm / $base}] \
        [expr {100.0 * $cold / $base}]]
    list [expr {$warm / $base < 1e-4}] [expr {$cold / $base > 0.01}]
} {1 1}

test warm-5.3 {with the inductors' currents turned round, the second cycle is off by more than 1 %} {
    set last [cycle_h1 $rest_wave 8]
    set turned [eldtrim::warm::difference [cycle_h1 [tank_wave turned] 2] $last]
    puts [format "warm: second cycle with the currents turned round off by %.2f %%" [expr {100.0 * $turned / [eldtrim::dft::magnitude $last]}]]
    expr {$turned / [eldtrim::dft::magnitude $last] > 0.01}
} 1

cleanupTests
