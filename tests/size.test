# Sizing equation tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::size
set cases [file join $root tests cases]
set work [file join $root build tests size]
file mkdir $work

# Return 1 when a number lies within a relative tolerance of a hand figure
proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run the command line and return its exit code, last error line and whether it wrote the table
proc run_size {args} {
    global root work
    set table [file join $work table.spice]
    file delete $table
    set command [list [info nameofexecutable] [file join $root eldtrim eldtrim.tcl] size --table $table --run [file join $work run] {*}$args]
    set code [catch {exec {*}$command 2>@1} output]
    if {$code} {
        set code [lindex $::errorCode 2]
    }
    set last [lindex [split [string trim [regsub {\nchild process exited abnormally$} $output ""]] \n] end]
    return [list $code $last [file exists $table]]
}

set options [eldtrim::size::options {}]
set typical {area 1.5e-15 perimeter 40e-18}
set devices {nmos_gate_ff_um 2.0 pmos_gate_ff_um 2.0 nmos_drain_ff_um 1.0 pmos_drain_ff_um 1.0
    nmos_ron_ohm_um 1000.0 pmos_ron_ohm_um 1000.0 nmos_edge_ohm_um 3000.0 pmos_edge_ohm_um 6000.0}
puts "size: equations of eldtrim/size.tcl against hand figures"

# Hand figures at R_opt = 50 ohm, 0.9 GHz, Q = 1, CJ 1.5 fF/um2, CJSW 40 aF/um:
# C = 1 / (2 pi 0.9e9 50) = 3.5368 pF a side, 6.9349 fF a unit of 510,
# 1.5 s^2 + 0.16 s = 6.9349 gives s = 2.0975 um, drawn 2.10 um = 6.951 fF,
# so C = 3.5450 pF, R_opt = 49.884 ohm and L = 1 / (w^2 C) = 8.8214 nH.
test size-1.1 {the output network and unit capacitor at R_opt 50 ohm} {
    set network [eldtrim::size::network $options $typical 50]
    list [near [dict get $network c_side_wanted] 3.5368e-12] [near [dict get $network unit_wanted] 6.9349e-15] \
        [near [dict get $network side_exact] 2.0975] [dict get $network side] \
        [near [dict get $network unit_c] 6.951e-15] [near [dict get $network ropt] 49.884] \
        [near [dict get $network inductance] 8.8214e-9] [near [dict get $network turns] 1.00116]
} {1 1 1 2.1 1 1 1 1}

test size-1.2 {a larger R_opt gives a smaller unit and a stepped-up load} {
    set network [eldtrim::size::network $options $typical 75]
    list [dict get $network side] [near [dict get $network ropt] 75.26 1e-3] [expr {[dict get $network turns] < 1}]
} {1.7 1 1}

# Predrivers at PMOS/NMOS 6000 / 3000 = 2. A unit of 0.5/1.5 um has 4 fF of
# gate at 2 fF/um, so its second inverter takes 1 fF: 0.1667/0.3333 um,
# drawn 0.165/0.335. The first would take 0.25 fF and stops at 0.15/0.30 um,
# and the NAND2 stops at 0.15/0.15 um (its NMOS pair at twice 0.075 um). The
# 16-unit cell is sixteen of these: 8/24 um (1 and 4 fingers), 2.64/5.36,
# 2.4/4.8 and 2.4/2.4 um.
test size-2.1 {the driver chain of a 16-unit cell at a fan-out of 4} {
    set cell [eldtrim::size::switch_cell 16 0.5 1.5 $devices 4]
    lmap name {sw_wn sw_nfn sw_wp sw_nfp pre2_wn pre2_wp pre1_wn pre1_wp nand_wn nand_wp} {dict get $cell $name}
} {8.0 1 24.0 4 2.64 5.36 2.4 4.8 2.4 2.4}

test size-2.5 {the predriver ratio follows the two edges} {
    list [eldtrim::size::predriver_ratio $devices] \
        [eldtrim::size::predriver_ratio [dict replace $devices pmos_edge_ohm_um 7000.0]]
} {2.0 2.35}

test size-2.2 {a small cell stops at the minimum width} {
    set cell [eldtrim::size::switch_cell 1 0.2 0.4 $devices 4]
    lmap name {pre2_wn pre1_wn nand_wn nand_wp} {dict get $cell $name}
} {0.15 0.15 0.15 0.15}

test size-2.3 {fingers split in powers of two at most 8 um wide} {
    list [eldtrim::size::fingers 8.0] [eldtrim::size::fingers 8.01] [eldtrim::size::fingers 19.76] [eldtrim::size::fingers 40.0]
} {{8.0 1} {8.01 2} {19.76 4} {40.0 8}}

# One asserted 16-unit cell of test size-2.1 at 1 fF/um of drain and
# 0.83 fF of wiring a unit on the bottom plate: vdd_pa 32 + 13.28 fF; vdd
# 64 + 8 (switch gate, pre2 drains), 16 + 7.2 (pre2 gates, pre1 drains) and
# 14.4 + 7.2 (pre1 gates, NAND2 drains); the LO takes one NAND2 input, 9.6 fF.
test size-2.4 {the charge that one cycle of a cell takes} {
    set charge [eldtrim::size::cell_charge [eldtrim::size::switch_cell 16 0.5 1.5 $devices 4] $devices]
    list [near [dict get $charge vdd_pa] 45.28] [near [dict get $charge vdd] 116.8] [near [dict get $charge lo] 9.6]
} {1 1 1}

# A cell of 1 unit with a 0.25/0.25 NAND2, 0.25/0.25 and 0.5/0.5 inverters,
# a 1/1 um switch and a 10 fF unit, at 1000 ohm um and an edge of twice
# R C. Loads: 1.75, 2.5, 5 and 12.83 fF (the unit, 2 fF of switch drains and
# 0.83 fF of wiring). Rising LO: the NAND2's NMOS pair 2 x 14 ps, then 20, 20
# and 25.66 ps; falling: 14, 20, 20 and 25.66 ps. From a 30 ps LO, each output
# is sqrt(step^2 + (input / 2)^2): the plate rises in 28.270 ps and falls in
# 28.107 ps.
test size-2.6 {the bottom-plate edges of a cell through its chain} {
    set saved $eldtrim::size::lo_edge
    set eldtrim::size::lo_edge 30e-12
    set edge_devices [dict replace $devices nmos_edge_ohm_um 2000.0 pmos_edge_ohm_um 2000.0]
    set cell {k 1 sw_wn 1.0 sw_nfn 1 sw_wp 1.0 sw_nfp 1 pre2_wn 0.5 pre2_nfn 1 pre2_wp 0.5 pre2_nfp 1
        pre1_wn 0.25 pre1_wp 0.25 nand_wn 0.25 nand_wp 0.25}
    lassign [eldtrim::size::cell_edges $cell $edge_devices 10e-15] rise fall switch_rise switch_fall
    set eldtrim::size::lo_edge $saved
    list [near $rise 28.2701e-12] [near $fall 28.1072e-12] [near $switch_rise 25.66e-12] [near $switch_fall 25.66e-12]
} {1 1 1 1}

# Without a finger table a matched cell is the reference scaled by k / k_ref;
# with one in which narrow fingers conduct better per um, it comes out narrower.
test size-2.7 {a cell matched to the 16-unit reference} {
    set reference [eldtrim::size::switch_cell 16 0.5 1.5 $devices 4]
    set plain [eldtrim::size::match_cell 4 $reference $devices]
    set fingers {{0.15 500.0 500.0} {1.0 900.0 900.0} {8.0 1000.0 1000.0}}
    set narrow [eldtrim::size::match_cell 4 $reference [dict replace $devices fingers $fingers]]
    list [dict get $plain sw_wn] [dict get $plain sw_wp] [dict get $plain pre1_wn] \
        [expr {[dict get $narrow sw_wn] < [dict get $plain sw_wn]}]
} {2.0 6.0 0.6 1}

# 50 fF at twice 0.9 GHz wants 1768.4 ohm. 0.35 V over that is 1.98 times
# the 100 uA bias, so the mirror is 2, the tail 200 uA and the load 1750 ohm.
test size-3.1 {the CML tail, mirror and load} {
    set cml [eldtrim::size::cml $options]
    list [near [dict get $cml rload_wanted] 1768.4] [dict get $cml mirror] [near [dict get $cml tail] 200e-6] \
        [near [dict get $cml rload] 1750.0]
} {1 2 1 1}

# The 1750 ohm load is (1750 - 70) / 256 = 6.56 um of rppd. At VBE 0.8 V
# the emitters sit at 1.15 - 0.8 = 0.35 V, the off collector at 1.2 V (VCE
# 0.85 V), the on collector at 1.2 - 0.2 mA x 1749.4 ohm = 0.85 V (VCE
# 0.50 V) and the off base at 0.95 V (reverse VBE -0.60 V). At the crossing
# each device takes 100 uA at a VBE 25.865 mV x ln 2 = 17.93 mV lower, so
# the emitters fall to 1.05 - 0.78207 = 0.26793 V.
proc corner_figures {vbe} {
    return [dict create npn_vbe_v $vbe rppd_ohm_um 256.0 rppd_ends_ohm 70.0 temp 27]
}
test size-3.2 {the npn13G2 voltages of one corner} {
    set cml [eldtrim::size::cml_corners $options [eldtrim::size::cml $options] [dict create tt [corner_figures 0.8]]]
    set bound [dict get $cml corners tt]
    list [near [dict get $cml rppd_length] 6.56 1e-3] [near [dict get $bound tail_v] 0.35] [near [dict get $bound vce_off] 0.85] \
        [near [dict get $bound vce_on] 0.50 2e-3] [near [dict get $bound reverse_vbe] -0.60] \
        [near [dict get $bound tail_min_v] 0.26793] [dict get $cml vce_ok] [dict get $cml reverse_vbe_ok]
} {1 1 1 1 1 1 1 1}

test size-3.3 {VCE just inside and just past BVCEO, worst corner in both orders} {
    set inside [eldtrim::size::cml_corners $options [eldtrim::size::cml $options] \
        [dict create tt [corner_figures 0.8] cold [corner_figures 1.349]]]
    set past [eldtrim::size::cml_corners $options [eldtrim::size::cml $options] \
        [dict create tt [corner_figures 1.351] cold [corner_figures 0.8]]]
    list [dict get $inside vce_ok] [near [dict get $inside vce_max] 1.399] \
        [dict get $past vce_ok] [near [dict get $past vce_max] 1.401]
} {1 1 0 1}

# Reverse VBE is the emitter above the off base: 1.15 - VBE - 0.95
test size-3.4 {reverse VBE just inside and just past 0.4 V, worst corner in both orders} {
    set inside [eldtrim::size::cml_corners $options [eldtrim::size::cml $options] \
        [dict create tt [corner_figures 0.8] hot [corner_figures -0.199]]]
    set past [eldtrim::size::cml_corners $options [eldtrim::size::cml $options] \
        [dict create tt [corner_figures -0.201] hot [corner_figures 0.8]]]
    list [dict get $inside reverse_vbe_ok] [dict get $past reverse_vbe_ok]
} {1 0}

test size-4.1 {the summing loss and the two notches of the paper} {
    set paper [eldtrim::size::paper]
    list [format %.3f [dict get $paper summing_loss_db]] [format %.2f [expr {[dict get $paper notch_n8_hz] / 1e6}]] \
        [format %.2f [expr {[dict get $paper notch_n6_hz] / 1e6}]]
} {-1.249 31.25 41.67}

# Rows that meet the targets, and one that does not
proc row {efficiency meets {chosen 1}} {
    return [dict create figures [dict create eff_pct $efficiency] meets $meets chosen $chosen]
}
test size-5.1 {the most efficient design that meets the targets, in both orders} {
    list [dict get [eldtrim::size::choose [list [row 30 1] [row 32 1] [row 40 0] [row 45 1 0]]] figures eff_pct] \
        [dict get [eldtrim::size::choose [list [row 45 1 0] [row 40 0] [row 32 1] [row 30 1]]] figures eff_pct]
} {32 32}

test size-5.2 {no design with the chosen ratio that meets the targets fails} {
    failure {eldtrim::size::choose [list [row 40 0] [row 32 0] [row 50 1 0]]}
} {no searched design with the chosen ratio meets the targets}

test size-5.3 {the ratio study's chosen line} {
    eldtrim::size::read_study [file join $cases size_study.md]
} {ratio 4 ropt 60.013 wn 0.46 worst_inl 0.4 worst_dnl 0.05}

foreach {number name message} {
    4 size_study_absent.md {*size_study_absent.md cannot be read}
    5 size_study_none.md {*size_study_none.md does not hold exactly one chosen line of the ratio study}
    6 size_study_twice.md {*size_study_twice.md does not hold exactly one chosen line of the ratio study}
    7 size_study_garbled.md {study R_opt is not a number: 'sixty'}
} {
    test size-5.$number "a bad ratio study fails: $name" {
        string match $message [failure {eldtrim::size::read_study [file join $cases $name]}]
    } 1
}

test size-5.8 {a study run at another design point fails, just past the R_opt step} {
    set study {ratio 4 ropt 60.013 wn 0.46 worst_inl 0.4 worst_dnl 0.05}
    list [failure {eldtrim::size::check_study $study {ropt 60.022 wn 0.46} $options}] \
        [string match "the ratio study was run at R_opt 60.01 ohm*" \
            [failure {eldtrim::size::check_study $study {ropt 60.024 wn 0.46} $options}]] \
        [string match "the ratio study was run at*" \
            [failure {eldtrim::size::check_study $study {ropt 60.013 wn 0.465} $options}]]
} {{no error} 1 1}

test size-5.9 {a study whose INL misses the target fails, just past it} {
    list [failure {eldtrim::size::check_study {ropt 60 wn 0.46 worst_inl 0.6} {ropt 60 wn 0.46} $options}] \
        [failure {eldtrim::size::check_study {ropt 60 wn 0.46 worst_inl 0.601} {ropt 60 wn 0.46} $options}]
} {{no error} {the ratio study's worst INL of 0.601 LSB misses the 0.60 LSB target}}

test size-6.1 {the defaults parse} {
    list [dict get $options vdd] [dict get $options split] [dict get $options ropt]
} {1.2 4+4 {}}

foreach {number flag value message} {
    2 --vdd 0 {--vdd must be above zero, not 0}
    3 --vdd -1.2 {--vdd must be above zero, not -1.2}
    4 --network tests/cases/network_garbled.spice {tests/cases/network_garbled.spice: network_load must be a number above zero, not '1oo'}
    5 --freq -0.9e9 {--freq must be above zero, not -0.9e9}
    6 --network tests/cases/network_zero_q.spice {tests/cases/network_zero_q.spice: network_q must be a number above zero, not '0'}
    7 --vdd high {--vdd must be a number, not 'high'}
    8 --freq nan {--freq must be a number, not 'nan'}
    9 --split 5+3 {the array is built for 4 thermometer and 4 binary bits, not 5+3}
    10 --split 4-4 {--split must be thermometer+binary bits, such as 4+4, not '4-4'}
    11 --bits 9 {--split 4+4 does not add up to --bits 9}
    12 --ropt -50 {--ropt must be above zero, not -50}
    13 --colour red {unknown option '--colour'}
    15 --ratio steep {--ratio must be study, equal or a number above zero, not 'steep'}
    16 --ratio -4 {--ratio must be study, equal or a number above zero, not '-4'}
} {
    test size-6.$number "bad input $flag $value fails" {
        failure {eldtrim::size::options [list $flag $value]}
    } $message
}

test size-6.14 {an option without its value fails} {
    failure {eldtrim::size::options {--vdd}}
} {options come in pairs, such as --vdd 1.2; '--vdd' has no value}

test size-7.1 {bad input stops the command line with an exit code and writes nothing} {
    set results {}
    foreach arguments {{--vdd -1} {--network tests/cases/network_shunt.spice} {--network nofile.spice} {--split 3+5} {--nonsense 1}} {
        lassign [run_size {*}$arguments] code last written
        lappend results [list $code [string match "eldtrim size: *" $last] $written]
    }
    set results
} {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test size-7.2 {an R_opt that cannot reach the Pout target stops and writes nothing} {
    lassign [run_size --ropt 200] code last written
    list $code $last $written
} {1 {eldtrim size: no searched design with the chosen ratio meets the targets} 0}

# Between 1 and 2 um, linear in 1 / width: at 4/3 um, 1 / w = 0.75 lies
# halfway from 1.0 to 0.5, so 600 + (1/2)(900 - 600) = 750 ohm um.
# Past 8 um the last two widths carry on: at 16 um, 1 / w = 0.0625 lies a
# sixth past 0.125 from 0.5, so 1000 + (1/6)(1000 - 900) = 1016.67 ohm um.
set finger_table {{8.0 1000.0 2000.0} {1.0 600.0 1500.0} {2.0 900.0 1800.0}}
test size-2.8 {the finger table between and past its widths, in either order} {
    list [near [eldtrim::kit::ohm_um $finger_table nmos [expr {4.0 / 3.0}]] 750.0] \
        [near [eldtrim::kit::ohm_um [lreverse $finger_table] nmos [expr {4.0 / 3.0}]] 750.0] \
        [near [eldtrim::kit::ohm_um $finger_table nmos 16.0] 1016.667] [near [eldtrim::kit::ohm_um $finger_table pmos 2.0] 1800.0]
} {1 1 1 1}

test size-2.9 {a finger below the table or a table of one width fails} {
    list [failure {eldtrim::kit::ohm_um $finger_table nmos 0.5}] [failure {eldtrim::kit::ohm_um {{1.0 600.0 1500.0}} nmos 1.0}]
} {{finger width 0.5 um lies below the simulated 1.0 um} {the finger table needs at least two widths}}

test size-8.1 {the corners of the specification} {
    set corners [eldtrim::kit::corners signoff/scpa.limits.toml]
    list [dict keys $corners] [dict get $corners tt cap] [dict get $corners slow_hot hbt] [dict get $corners fast_cold temp]
} {{tt slow_hot fast_cold} typ wcs -40}

test size-8.2 {a corner header names the kit's libraries} {
    set header [eldtrim::kit::header [dict get [eldtrim::kit::corners signoff/scpa.limits.toml] slow_hot]]
    list [string match "*.lib cornerMOSlv.lib mos_ss\n*" $header] [string match "*.lib cornerCAP.lib cap_wcs\n*" $header] \
        [string match "*.temp 125\n*" $header]
} {1 1 1}

foreach {number name message} {
    3 size_corner_garbled.toml {*size_corner_garbled.toml:4: not a 'key = value' line: process: "tt"}
    4 size_corner_unknown.toml {*size_corner_unknown.toml: corner tt has an unknown process 'nokit'}
    5 size_corner_twice.toml {*size_corner_twice.toml: corner tt is given twice}
    6 size_corner_none.toml {*size_corner_none.toml holds no corner}
    7 size_corner_absent.toml {*size_corner_absent.toml cannot be read}
    8 size_corner_nameless.toml {*size_corner_nameless.toml: a corner has no name}
} {
    test size-8.$number "a bad limits file fails: $name" {
        string match $message [failure {eldtrim::kit::corners [file join $cases $name]}]
    } 1
}

test size-9.1 {a log without the measured line fails} {
    failure {eldtrim::kit::figures "nmos_ron_ohm_um = 660.9\n" {nmos_ron_ohm_um pmos_ron_ohm_um}}
} {no line 'pmos_ron_ohm_um = number' was printed}

test size-9.2 {a deck that ngspice cannot run fails} {
    set deck [eldtrim::handcalc::slurp [file join $cases size_broken.sp]]
    string match "ngspice *" [failure {eldtrim::kit::run [file join $work broken] size_broken.sp [list size_broken.sp $deck]}]
} 1

test size-9.3 {a deck whose measurement fails is not read as zero} {
    set deck [eldtrim::handcalc::slurp [file join $cases size_no_figure.sp]]
    string match "ngspice reported in *out of interval" [failure {
        eldtrim::kit::figures [eldtrim::kit::run [file join $work no_figure] size_no_figure.sp \
            [list size_no_figure.sp $deck]] {rise_ps}}]
} 1

cleanupTests
