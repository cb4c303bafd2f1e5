# Extracted transient cost tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
source [file join $root eldtrim cost.tcl]

# Return 1 when a number lies within a relative tolerance of a hand figure
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Read a case of tests/cases
proc case {name} {
    eldtrim::handcalc::slurp [file join tests cases $name]
}

puts "cost: solver figures of a run's log"

test cost-1.1 {the solver figures and CPU time of a log} {
    set figures [eldtrim::cost::effort [case cost_log.txt]]
    lmap name {equations fill timepoints rejected iterations factor load seconds} {dict get $figures $name}
} {2791.0 44618.0 1187.0 3.0 3650.0 60.5 20.25 97.2}

test cost-1.2 {a log without the run's CPU time fails} {
    failure {eldtrim::cost::effort [case cost_log_no_cpu.txt]}
} {the log has 0 lines of the run's CPU time, not one}

test cost-1.3 {a garbled equation count fails} {
    failure {eldtrim::cost::effort [case cost_log_garbled.txt]}
} {'Circuit Equations' is not a number: 'nan'}

test cost-1.4 {a log with two listings fails} {
    failure {eldtrim::cost::effort [case cost_log_twice.txt]}
} {the log has 'Circuit Equations' 2 times}

test cost-1.5 {a timepoint line without its number fails} {
    failure {eldtrim::cost::effort [case cost_log_empty_value.txt]}
} {the log has no line 'Accepted timepoints = number'}

test cost-1.6 {a CPU time twice ngspice's own analysis time fails} {
    failure {eldtrim::cost::effort [case cost_log_clock.txt]}
} {the run's CPU time of 194.400 s is 2.02 times ngspice's own analysis time}

test cost-1.7 {a missing log fails} {
    string match "*cannot be read*" [failure {eldtrim::cost::effort [case cost_log_none.txt]}]
} 1

puts "cost: net classes and shorted wires"

test cost-2.1 {net classes of the drawn array's pieces} {
    lmap node {vss vss__label22xt9 vdd_pa__label21xn3 vdd top__label20xt1 xt12_bp__a_1_2t0 xb3_bp
        th[7]__label8xt0 bin[0] lo__label0xn11 xt4_xsw_x1_nb__a_4_5t0 xb0_xsw_x1_g net7} {eldtrim::cost::classify $node}
} {vss vss vdd_pa vdd top plates plates data data lo switches switches other}

# Nodes: vss 3, vdd_pa 2, top 2, plates 2, data 2, lo 2, switches 1
test cost-2.2 {the census of a hand-made netlist} {
    set census [eldtrim::cost::census [case cost_array.spice]]
    set classes [dict get $census classes]
    list [dict get $census nodes] [dict get $census resistors] [dict get $census capacitors] \
        [dict get $census transistors] [dict get $census units] \
        [lmap class {vss vdd_pa vdd top plates data lo switches} {dict values [dict get $classes $class]}]
} {14 7 3 3 1 {{3 2 1} {2 1 0} {0 0 0} {2 1 1} {2 1 2} {2 1 1} {2 1 1} {1 0 0}}}

test cost-2.3 {shorting the rails leaves one node a rail} {
    set text [eldtrim::cost::short [case cost_array.spice] {vss vdd_pa vdd}]
    set census [eldtrim::cost::census $text]
    list [dict get $census nodes] [dict get $census resistors] [dict get $census capacitors] \
        [regexp -line {^X1 xt0_bp__a_1_2t1 xt0_xsw_x1_g vdd_pa vdd_pa sg13_lv_pmos ad=1.5p} $text]
} {11 4 3 1}

test cost-2.4 {shorting the top plate keeps its capacitor to a bottom plate} {
    set census [eldtrim::cost::census [eldtrim::cost::short [case cost_array.spice] top]]
    list [dict get $census nodes] [dict get $census resistors] [dict get $census capacitors]
} {13 6 3}

test cost-2.5 {a class with no wire to short, or an unknown class, fails} {
    list [failure {eldtrim::cost::short [case cost_array.spice] vdd}] \
        [failure {eldtrim::cost::short [case cost_array.spice] ground}]
} {{no wire element of vdd was shorted} {unknown net class 'ground'}}

test cost-2.6 {a garbled netlist line fails} {
    failure {eldtrim::cost::census [case cost_array_garbled.spice]}
} {line 13 is not a wire element 'name node node value': Rw6 th[0] th[0]__label1xt1}

test cost-2.7 {a wire resistor between two classes fails} {
    failure {eldtrim::cost::census [case cost_array_joined.spice]}
} {wire resistor Rw6 joins data and top}

test cost-2.8 {a netlist without wires, or without its subcircuit, fails} {
    list [failure {eldtrim::cost::census [case cost_array_no_wires.spice]}] \
        [failure {eldtrim::cost::census "* empty\n"}]
} {{the netlist holds no wire resistor} {the netlist holds no complete scpa_array}}

puts "cost: the block's projection"

# Four drawn arrays 6.0, the schematic block 0.7 over its arrays' 0.4: 6.3 a transient, 54 x 6.3
test cost-3.1 {the projection from the four-array runs, by hand} {
    set projection [eldtrim::cost::project {extracted_four 6.0 schematic_four 0.4 block 0.7 extracted_one 9 schematic_one 9} 48 6 1.5]
    list [near [dict get $projection rest] 0.3] [near [dict get $projection transient] 6.3] \
        [near [dict get $projection run] 340.2] [near [dict get $projection budget] 81.0] [dict get $projection over] \
        [dict get $projection basis]
} {1 1 1 1 1 four}

test cost-3.2 {the projection from one-array runs takes four of each} {
    set projection [eldtrim::cost::project {extracted_one 1.5 schematic_one 0.1 block 0.7} 48 6 1.5]
    list [near [dict get $projection arrays] 6.0] [near [dict get $projection rest] 0.3] [dict get $projection basis]
} {1 1 one}

test cost-3.3 {a block just over its target is over, and one on it is not} {
    set on [eldtrim::cost::project {extracted_four 1.25 schematic_four 0.25 block 0.5} 48 6 1.5]
    set over [eldtrim::cost::project {extracted_four 1.2501 schematic_four 0.25 block 0.5} 48 6 1.5]
    list [dict get $on over] [dict get $over over]
} {0 1}

test cost-3.4 {a schematic block cheaper than its arrays adds nothing} {
    dict get [eldtrim::cost::project {extracted_four 2.0 schematic_four 0.5 block 0.4} 48 6 1.5] rest
} 0.0

test cost-3.5 {missing runs fail} {
    list [failure {eldtrim::cost::project {extracted_four 2.0 schematic_four 0.5} 48 6 1.5}] \
        [failure {eldtrim::cost::project {schematic_four 0.5 block 0.7} 48 6 1.5}]
} {{no measured cost of the block} {no measured cost of a extracted array}}

test cost-3.6 {the class whose shorting saves the most, in both orders} {
    set shorted [dict create rails {seconds 40.0} top {seconds 90.0} plates {seconds 70.0}]
    set reversed [dict create plates {seconds 70.0} top {seconds 90.0} rails {seconds 40.0}]
    list [eldtrim::cost::dominant $shorted] [eldtrim::cost::dominant $reversed] [failure {eldtrim::cost::dominant {}}]
} {rails rails {no class was shorted}}

test cost-3.7 {an extracted fundamental just over a quarter off the schematic's fails, either way} {
    list [failure {eldtrim::cost::agree one 1.251 1.0}] [failure {eldtrim::cost::agree one 0.749 1.0}] \
        [near [eldtrim::cost::agree one 1.249 1.0] 0.249 1e-6] [near [eldtrim::cost::agree one 0.751 1.0] 0.249 1e-6]
} {{one: the extracted run's fundamental 1.251 V is 25.1 % off the schematic's 1 V} {one: the extracted run's fundamental 0.749 V is 25.1 % off the schematic's 1 V} 1 1}

test cost-3.8 {bad options fail} {
    list [failure {eldtrim::cost::options {--solver sparse}}] [failure {eldtrim::cost::options {--target 0}}] \
        [failure {eldtrim::cost::options {--full -1}}] [failure {eldtrim::cost::options {--code 256}}] \
        [failure {eldtrim::cost::options {--depth 3}}]
} {{--solver must be default or klu, not 'sparse'} {--target must be a number above zero, not '0'} {--full must be a whole number of at least 0, not '-1'} {--code must be a whole number from 0 to 255, not '256'} {unknown option '--depth'; the options are --netlist, --schematic, --block, --table, --spec, --network, --dir, --output, --code, --phase, --target, --full, --short, --solver, --klu_cycles, --classes, --reuse}}

test cost-3.9 {a run read back keeps the machine load it was made under} {
    set folder [file join [tcltest::temporaryDirectory] cost_kept]
    file delete -force $folder
    file mkdir $folder
    file copy tests/cases/cost_log.txt [file join $folder run.log]
    set eldtrim::cost::reuse 1
    set without [eldtrim::cost::run_load $folder]
    eldtrim::cost::keep_load $folder 3.25
    set with [eldtrim::cost::run_load $folder]
    set eldtrim::cost::reuse 0
    set fresh [lindex [eldtrim::cost::run_load $folder] 1]
    file delete -force $folder
    list $without $with $fresh
} {{-1.0 1} {3.25 1} 0}

test cost-3.10 {a KLU run that stopped on a timestep too small is kept with where it stopped} {
    set folder [file join [tcltest::temporaryDirectory] cost_stopped]
    file delete -force $folder
    file mkdir $folder
    file copy tests/cases/cost_klu_stopped.txt [file join $folder run.log]
    set figures [eldtrim::cost::stopped $folder "ngspice failed"]
    file copy -force tests/cases/cost_log.txt [file join $folder run.log]
    set other [failure {eldtrim::cost::stopped $folder "ngspice failed"}]
    file delete -force $folder
    list [dict get $figures stopped] [dict get $figures timepoints] [dict get $figures rejected] $other \
        [failure {eldtrim::cost::stopped build/tests/cost/none "ngspice failed"}]
} {3.22085e-10 2115.0 712.0 {ngspice failed} {ngspice failed}}

puts "cost: the bench and one run on a stub array"

test cost-4.1 {code 127 sets the binary lines and seven thermometer lines} {
    set bench [eldtrim::cost::bench 1 127 85]
    list [regexp -all -line {^v(bin[0-3]|th[0-9]+) \S+ 0 \{vdd\}$} $bench] [regexp -line {^vth7 th7 0 0$} $bench] \
        [regexp -line {^vtop_n top_n 0 0$} $bench] [regexp -all -line {^x[ab][pn] } $bench]
} {11 1 1 1}

# Phase code 85 of 512 lags phase B by 85 / 512 of 1.111 ns
test cost-4.2 {four arrays take both sides and phase B's delay} {
    set bench [eldtrim::cost::bench 4 255 85]
    regexp -line {^vlb lb 0 pulse\(0 \{vdd\} (\S+) } $bench -> delay
    list [regexp -all -line {^x[ab][pn] } $bench] [near $delay [expr {85.0 / 512 / 0.9e9}] 1e-9] \
        [regexp -line {^vtop_n} $bench] [failure {eldtrim::cost::bench 2 255 85}]
} {4 1 0 {the bench holds one or four arrays, not 2}}

# A run at a 5 ps step limit takes at least 5 x 1111 ps / 5 ps timepoints. The
# stub bench has 67 nodes (28 of the bench and network, 39 of the stub) and 46
# branches (23 voltage sources, 2 inductors, 2 controlled sources, 19 behavioural
# sources), and ngspice counts ground as one more equation.
test cost-4.3 {one transient of a stub array through the cost bench} {
    set sizes [eldtrim::sizes::read spice/scpa_sizes.spice]
    set job [eldtrim::cost::deck build/tests/cost/stub ".param vdd = 1.2\n.temp 27\n" $sizes [case ../../benches/eldtrim/network.spice] \
        [case study_stub_array.spice] {} 1 255 85 [eldtrim::transient::settings]]
    set figures [lindex [eldtrim::cost::measure [list $job] 1 5] 0]
    list [expr {[dict get $figures timepoints] >= 5 * 1111 / 5}] [dict get $figures equations] \
        [expr {[dict get $figures h1] > 0.1}] [expr {[dict get $figures seconds] > 0}]
} {1 114.0 1 1}

test cost-4.4 {a run folder without its wave file fails} {
    string match "*cannot be read" [failure {eldtrim::cost::fundamental build/tests/cost/none 5}]
} 1

cleanupTests
