# Ratio study tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::study
package require eldtrim::netlist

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

# One studied ratio with its worst carry figures
proc studied {ratio inl dnl} {
    return [dict create ratio $ratio label $ratio worst_inl $inl worst_dnl $dnl]
}

puts "study: carry figures and the ratio pick of eldtrim/study.tcl"

# 255 LSB of 0.004 V: 127 reads 0.5100 V (+0.5 LSB) and 128 0.5112 V (-0.2 LSB)
test study-1.1 {INL and DNL at the carry against the end-point line} {
    set carry [eldtrim::study::carry {127 0.5100 128 0.5112 255 1.02}]
    list [near [dict get $carry inl_127] 0.5 1e-6] [near [dict get $carry inl_128] -0.2 1e-6] \
        [near [dict get $carry dnl_128] -0.7 1e-6]
} {1 1 1}

test study-1.2 {a missing carry code fails} {
    failure {eldtrim::study::carry {127 0.51 255 1.02}}
} {no amplitude at code 128}

test study-2.1 {the smallest ratio that holds, in both orders} {
    set rows [list [studied 3.0 0.9 0.05] [studied 4.0 0.45 0.04] [studied 5.0 0.2 0.04] [studied 6.0 0.3 0.04]]
    list [dict get [eldtrim::study::pick $rows 0.6 0.25] ratio] [dict get [eldtrim::study::pick [lreverse $rows] 0.6 0.25] ratio]
} {4.0 4.0}

test study-2.2 {INL and DNL just past their targets do not hold} {
    set rows [list [studied 4.0 0.601 0.04] [studied 5.0 0.3 0.251] [studied 6.0 0.6 0.25]]
    dict get [eldtrim::study::pick $rows 0.6 0.25] ratio
} 6.0

test study-2.3 {where no ratio holds the least worst INL wins, in both orders} {
    set rows [list [studied 4.0 0.9 0.04] [studied 5.0 0.7 0.04] [studied 6.0 0.8 0.04]]
    list [dict get [eldtrim::study::pick $rows 0.6 0.25] ratio] [dict get [eldtrim::study::pick [lreverse $rows] 0.6 0.25] ratio]
} {5.0 5.0}

test study-2.4 {no studied ratio fails} {
    failure {eldtrim::study::pick {} 0.6 0.25}
} {no ratio was studied}

test study-3.1 {an array log} {
    set figures [eldtrim::study::array_figures "h1_re = -0.3\nh1_im = 0.4\nidd_pa = 0.011\nidd = 0.008\n"]
    list [near [dict get $figures amplitude] 0.5] [dict get $figures idd]
} {1 0.008}

test study-3.2 {an array log without its supply current fails} {
    failure {eldtrim::study::array_figures "h1_re = -0.3\nh1_im = 0.4\nidd_pa = 0.011\n"}
} {no line 'idd = number' was printed}

test study-3.3 {an array log with a garbled fundamental fails} {
    failure {eldtrim::study::array_figures "h1_re = nan\nh1_im = 0.4\nidd_pa = 0.011\nidd = 0.008\n"}
} {h1_re is not finite: 'nan'}

test study-3.4 {an array run with no fundamental fails} {
    failure {eldtrim::study::array_figures "h1_re = 0\nh1_im = 0\nidd_pa = 0.011\nidd = 0.008\n"}
} {the array run gave no fundamental}

test study-4.1 {a bad ratio fails} {
    list [failure {eldtrim::study::options {--ratios {equal -4}}}] [failure {eldtrim::study::options {--depth 3}}]
} {{a ratio must be 'equal' or a number above zero, not '-4'} {unknown option '--depth'}}

# Drawn array: the wrapper, the drawn ratio and the bench on a stub
set stated {lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
    bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss}

# Return the ports of scpa_array in a netlist of tests/cases
proc drawn_ports {name} {
    dict get [eldtrim::netlist::subcircuits [eldtrim::handcalc::slurp [file join tests cases $name]]] scpa_array
}

puts "study: the drawn array's wrapper, ratio and bench"

test study-5.1 {bench nodes of the drawn array's ports} {
    lmap port {th[14] th[0] bin[3] lo top vdd_pa vss} {eldtrim::study::bench_node $port}
} {th14 th0 bin3 lo top vdd_pa vss}

test study-5.2 {the wrapper of the stated port order places the nodes by name} {
    set text [eldtrim::study::wrapper $stated]
    eldtrim::study::check_wrapper $text [drawn_ports study_drawn.spice]
    regexp -line {^xdrawn .*$} $text line
    set line
} {xdrawn lo th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 bin3 bin2 bin1 bin0 top vdd vdd_pa vss scpa_array}

test study-5.3 {a netlist with its ports in another order gets a wrapper of its own} {
    set ports [drawn_ports study_drawn_reordered.spice]
    set text [eldtrim::study::wrapper $ports]
    eldtrim::study::check_wrapper $text $ports
    regexp -line {^xdrawn (\S+) (\S+) .* (\S+) scpa_array$} $text -> first second last
    list $first $second $last
} {lo th0 top}

test study-5.4 {a wrapper of the stated order fails on the reordered ports} {
    failure {eldtrim::study::check_wrapper [eldtrim::study::wrapper $stated] [drawn_ports study_drawn_reordered.spice]}
} {the wrapper puts node th14 on port th[0] of scpa_array}

test study-5.5 {a wrapper with two data lines or two rails swapped fails} {
    set text [eldtrim::study::wrapper $stated]
    set data [string map {" th1 th0 " " th0 th1 "} $text]
    set rails [string map {" vdd vdd_pa vss scpa_array" " vdd_pa vdd vss scpa_array"} $text]
    list [failure {eldtrim::study::check_wrapper $data $stated}] [failure {eldtrim::study::check_wrapper $rails $stated}]
} {{the wrapper puts node th0 on port th[1] of scpa_array} {the wrapper puts node vdd_pa on port vdd of scpa_array}}

test study-5.6 {a wrapper short of a node, or of the bench's port order, fails} {
    set text [eldtrim::study::wrapper $stated]
    list [failure {eldtrim::study::check_wrapper [string map {" vss scpa_array" " scpa_array"} $text] $stated}] \
        [failure {eldtrim::study::check_wrapper [string map {"array lo top" "array top lo"} $text] $stated}]
} {{the wrapper gives 23 nodes to the 24 ports of scpa_array} {the wrapper's ports are not the bench's: lo top vdd vdd_pa vss bin0 bin1 bin2 bin3 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14}}

test study-5.7 {a drawn array short of a port, with an unknown one or with one twice fails} {
    list [failure {eldtrim::study::wrapper [lrange $stated 0 end-1]}] \
        [failure {eldtrim::study::wrapper [lreplace $stated end end gnd]}] \
        [failure {eldtrim::study::wrapper [lreplace $stated end end {th[3]}]}]
} {{scpa_array has no port 'vss'} {scpa_array has a port 'gnd' that the bench does not know} {scpa_array has the port 'th[3]' twice}}

# 2 x 7.92 + 15.84 um of PMOS against 3.52 + 2 x 1.76 um of NMOS
test study-6.1 {the drawn switch ratio of the thermometer cells, by hand} {
    near [eldtrim::study::drawn_ratio [eldtrim::handcalc::slurp tests/cases/study_drawn.spice]] 4.5 1e-9
} 1

test study-6.2 {a netlist with no thermometer NMOS switch fails} {
    failure {eldtrim::study::drawn_ratio [eldtrim::handcalc::slurp tests/cases/study_drawn_no_nmos.spice]}
} {the netlist holds no switch of a thermometer cell on vdd_pa and vss}

test study-7.1 {the drawn array's study writes its own document and takes no ratios} {
    set options [eldtrim::study::options {--array build/extracted/scpa_array.spice}]
    list [dict get $options output] [dict get $options run] \
        [failure {eldtrim::study::options {--array a.spice --ratios 5}}] \
        [failure {eldtrim::study::options {--array a.spice --output doc/ratio_study.md}}]
} {doc/array_study.md build/eldtrim/array-study {the drawn array is studied at its own ratio only, so --array takes no --ratios} {the drawn array's study must not overwrite doc/ratio_study.md}}

test study-7.2 {the ratio study keeps its own document and runs afresh} {
    list [dict get [eldtrim::study::options {--ratios 4.5}] output] [failure {eldtrim::study::options {--reuse 1}}] \
        [failure {eldtrim::study::options {--array a.spice --reuse yes}}]
} {doc/ratio_study.md {only the drawn array's study reads back its runs with --reuse} {--reuse must be 0 or 1, not 'yes'}}

test study-7.3 {a missing drawn netlist fails} {
    failure {eldtrim::study::main {--array tests/cases/study_nothing.spice --run build/tests/study/missing}}
} {the drawn array's netlist tests/cases/study_nothing.spice cannot be read; run make extract-array}

test study-7.4 {the study's document names its run and its figures} {
    set path [file join [tcltest::temporaryDirectory] array_study.md]
    set rows [dict create tt {inl_127 0.25 inl_128 0.31 dnl_128 0.06 pout_dbm 7.2 current_ma 19.1} \
        slow_hot {inl_127 -0.61 inl_128 -0.58 dnl_128 0.03 pout_dbm 7.0 current_ma 18.8}]
    eldtrim::study::write_drawn $path drawn.spice $rows [dict create tt {inl_127 0.388 inl_128 0.423}] 4.5 {ropt 75.264} \
        0.076 0.6 6
    set text [eldtrim::handcalc::slurp $path]
    file delete $path
    list [string match "<!-- Generated by 'tclsh eldtrim/eldtrim.tcl study-ratio --array drawn.spice'*" $text] \
        [regexp {\| slow_hot \| -0\.610 \| -0\.580 \| \+0\.030 \| 7\.00 \| 18\.80 \| not studied \|} $text] \
        [regexp {\| tt \| \+0\.250 .* \| \+0\.388 / \+0\.423 \|} $text] [regexp {worst INL is 0\.610 LSB, which misses} $text] \
        [regexp {puts 0\.076 ohm in each of vdd_pa and vss.*\(R_opt 75\.26 ohm\)} $text]
} {1 1 1 1 1}

test study-7.6 {the ratio study's rows at the drawn ratio, and none at another} {
    set rows [eldtrim::study::schematic_rows doc/ratio_study.md 4.5]
    list [lsort [dict keys $rows]] [dict get $rows slow_hot inl_128] [failure {eldtrim::study::schematic_rows doc/ratio_study.md 3.9}]
} {{fast_cold slow_hot tt} 0.532 {doc/ratio_study.md holds no row at the drawn ratio 3.90}}

test study-7.7 {a garbled row of the ratio study fails} {
    failure {eldtrim::study::schematic_rows tests/cases/study_ratio_garbled.md 4.5}
} {a carry figure of tests/cases/study_ratio_garbled.md is not finite: 'nan'}

test study-7.5 {INL just past the target in size misses, either sign, at either code} {
    set rows [dict create tt {inl_127 0.6 inl_128 -0.6} slow_hot {inl_127 -0.601 inl_128 0.2} fast_cold {inl_127 0.1 inl_128 0.601}]
    list [eldtrim::study::missed $rows 0.6] [eldtrim::study::missed [dict create tt {inl_127 0.6 inl_128 -0.6}] 0.6] \
        [failure {eldtrim::study::missed {} 0.6}]
} {{slow_hot fast_cold} {} {no corner was studied}}

# Run the drawn array's bench on a stub at the carry codes and return the carry figures
proc stub_carry {name} {
    set stub [eldtrim::handcalc::slurp [file join tests cases $name.spice]]
    set wrapper [eldtrim::study::wrapper [drawn_ports $name.spice]]
    set sizes [eldtrim::handcalc::slurp spice/scpa_sizes.spice]
    set jobs [lmap code {127 128 255} {
        eldtrim::study::extracted_job build/tests/study/$name/c$code ".param vdd = 1.2\n.temp 27\n" $sizes $stub $wrapper \
            $code 85 {freq 0.9e9 load 100.0} 0.076
    }]
    set amplitudes [dict create]
    foreach code {127 128 255} log [eldtrim::kit::run_all $jobs 1] {
        dict set amplitudes $code [dict get [eldtrim::study::array_figures $log] amplitude]
    }
    return [dict merge [eldtrim::study::carry $amplitudes] [dict create full [dict get $amplitudes 255]]]
}

test study-8.1 {the drawn array's bench reads no INL on an ideal linear stub} {
    set carry [stub_carry study_stub_array]
    list [expr {abs([dict get $carry inl_127]) < 0.01}] [expr {abs([dict get $carry inl_128]) < 0.01}] \
        [expr {[dict get $carry full] > 0.5}]
} {1 1 1}

# Binary cells at 1.1 units a unit: code 127 holds 112 + 16.5 units, 128 holds
# 128 and 255 holds 256.5, so INL is 128.5 x 255 / 256.5 - 127 = +0.7485 LSB at
# 127 and 128 x 255 / 256.5 - 128 = -0.7485 LSB at 128
test study-8.2 {the drawn array's bench against a hand calculation of a stub with heavy binary cells} {
    set carry [stub_carry study_stub_binary]
    list [expr {abs([dict get $carry inl_127] - 0.7485) < 0.01}] [expr {abs([dict get $carry inl_128] + 0.7485) < 0.01}] \
        [expr {abs([dict get $carry dnl_128] + 1.4971) < 0.02}]
} {1 1 1}

cleanupTests
