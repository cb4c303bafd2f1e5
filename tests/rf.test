# RF and carry bench tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::rf
package require eldtrim::model
set cases [file join $root tests cases]
set work [file join $root build tests rf]
set period [expr {1.0 / 0.9e9}]
set pi 3.14159265358979323846

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Return 1 when a number lies within a relative tolerance of a hand figure
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Read the bounds of one row of the specification
proc bounds {name} {
    set text [eldtrim::handcalc::slurp signoff/scpa.limits.toml]
    set found [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set body [string range $text [lindex $block 1] end]
        set body [lindex [regexp -inline {^\]*([^\[]*)} $body] 1]
        if {[regexp -line "^name = \"$name\"\$" $body]} {
            foreach key {min max} {
                if {[regexp -line "^$key = (\\S+)\$" $body -> value]} {
                    dict set found $key $value
                }
            }
            return $found
        }
    }
    error "the specification has no row $name"
}

# Build a synthetic run: a load wave of H1 and H3 with a decaying ring, and constant supplies
# Currents are given in mA as the figures print them; the sources' own
# currents flow into them, so the columns carry them negated.
proc synthetic {cycles h1 h3 ring currents} {
    global period pi
    set columns [dict get $::eldtrim::rf::columns lo]
    set wave [dict create]
    foreach column $columns {
        dict set wave $column {}
    }
    set times {}
    set omega [expr {2.0 * $pi / $period}]
    for {set index 0} {$index <= 1000 * $cycles + 2} {incr index} {
        set t [expr {$index * $period / 1000.0}]
        lappend times $t
        set load [expr {$h1 * cos($omega * $t) + $h3 * cos(3.0 * $omega * $t) + $ring * exp(-$t / $period) * sin(1.3 * $omega * $t)}]
        foreach column $columns {
            switch -- $column {
                load_p {set value [expr {$load / 2.0}]}
                load_n {set value [expr {-$load / 2.0}]}
                supply {set value 1.2}
                i_vdd - i_pa - i_lo - i_bias {set value [expr {-1e-3 * [dict get $currents $column]}]}
                default {set value 0.0}
            }
            dict lappend wave $column $value
        }
    }
    dict set wave time $times
    dict set wave load [lmap p [dict get $wave load_p] n [dict get $wave load_n] {expr {$p - $n}}]
    return $wave
}

puts "rf: the Pout, HD3, loss and efficiency arithmetic"

# Hand case: 1 V peak into 100 ohm is 5 mW, 6.990 dBm; 1.2 V aligned is
# 1.584 dB of loss; 24 mW of supply gives 20.83 %
test rf-1.1 {a hand case of Pout, HD3, loss and efficiency} {
    set result [eldtrim::rf::power {0.6 0.8} {0.006 -0.008} {1.2 0.0} 100.0 1.2 20.0]
    list [near [dict get $result pout_dbm] [expr {10.0 * log10(5.0)}]] [near [dict get $result hd3_dbc] -40.0] \
        [near [dict get $result loss_db] [expr {20.0 * log10(1.2)}]] [near [dict get $result eff_pct] [expr {100.0 * 5.0 / 24.0}]] \
        [near [dict get $result hd1_v] 1.0]
} {1 1 1 1 1}

# Cases just past each limit of the specification must land past it
set pout_limit [dict get [bounds pout] min]
set pout_amplitude [expr {sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** ($pout_limit / 10.0))}]
test rf-1.2 {an output just under the Pout limit reads under it, and one just over reads over it} {
    set under [dict get [eldtrim::rf::power [list [expr {0.999 * $pout_amplitude}] 0.0] {0.0 0.0} {2.0 0.0} 100.0 1.2 20.0] pout_dbm]
    set over [dict get [eldtrim::rf::power [list [expr {1.001 * $pout_amplitude}] 0.0] {0.0 0.0} {2.0 0.0} 100.0 1.2 20.0] pout_dbm]
    list [expr {$under < $pout_limit}] [expr {$over > $pout_limit}]
} {1 1}

test rf-1.3 {a summing loss just past either end of the cancel_loss row reads past it} {
    set limits [bounds cancel_loss]
    set results {}
    foreach {key factor} {min 0.999 max 1.001} {
        set aligned [expr {10.0 ** ([dict get $limits $key] / 20.0) * $factor}]
        set loss [dict get [eldtrim::rf::power {1.0 0.0} {0.0 0.0} [list $aligned 0.0] 100.0 1.2 20.0] loss_db]
        lappend results [expr {$key eq "min" ? $loss < [dict get $limits min] : $loss > [dict get $limits max]}]
    }
    set results
} {1 1}

test rf-1.4 {an efficiency just under the efficiency row reads under it, at the right supply current} {
    set limit [dict get [bounds efficiency] min]
    set pout_w [expr {1.0 / 200.0}]
    set current [expr {1e3 * $pout_w / ($limit / 100.0) / 1.2}]
    set under [dict get [eldtrim::rf::power {1.0 0.0} {0.0 0.0} {1.2 0.0} 100.0 1.2 [expr {1.001 * $current}]] eff_pct]
    set over [dict get [eldtrim::rf::power {1.0 0.0} {0.0 0.0} {1.2 0.0} 100.0 1.2 [expr {0.999 * $current}]] eff_pct]
    list [expr {$under < $limit}] [expr {$over > $limit}]
} {1 1}

test rf-1.5 {an HD3 just over the hd3 row reads over it} {
    set limit [dict get [bounds hd3] max]
    set third [expr {10.0 ** ($limit / 20.0)}]
    set over [dict get [eldtrim::rf::power {1.0 0.0} [list 0.0 [expr {1.001 * $third}]] {1.2 0.0} 100.0 1.2 20.0] hd3_dbc]
    set under [dict get [eldtrim::rf::power {1.0 0.0} [list 0.0 [expr {0.999 * $third}]] {1.2 0.0} 100.0 1.2 20.0] hd3_dbc]
    list [expr {$over > $limit}] [expr {$under < $limit}]
} {1 1}

test rf-1.6 {a zero fundamental fails} {
    failure {eldtrim::rf::power {0.0 0.0} {0.0 0.0} {1.2 0.0} 100.0 1.2 20.0}
} {a fundamental at the load is zero}

test rf-1.7 {a garbled supply fails} {
    string match "*not a number*" [failure {eldtrim::rf::power {1.0 0.0} {0.0 0.0} {1.2 0.0} 100.0 1.2x 20.0}]
} 1

test rf-1.8 {a supply current of zero fails} {
    failure {eldtrim::rf::power {1.0 0.0} {0.0 0.0} {1.2 0.0} 100.0 1.2 0.0}
} {the current must be above zero, not 0.0}

puts "rf: the carry figures"

# Amplitudes on a line of 10 mV a code, with codes 127 and 128 moved by hand
proc carry_case {low high} {
    set amplitudes [dict create 0 0.001 255 [expr {0.001 + 2.55}]]
    dict set amplitudes 127 [expr {0.001 + 1.27 + $low * 0.01}]
    dict set amplitudes 128 [expr {0.001 + 1.28 + $high * 0.01}]
    return [eldtrim::rf::carry_figures $amplitudes]
}

test rf-2.1 {INL and DNL of a hand case, the larger INL in size at code 128} {
    set figures [carry_case 0.2 -0.45]
    list [near [dict get $figures inl_127_lsb] 0.2 1e-6] [near [dict get $figures inl_128_lsb] -0.45 1e-6] \
        [near [dict get $figures inl_lsb] 0.45 1e-6] [near [dict get $figures dnl_lsb] 0.65 1e-6] \
        [near [dict get $figures dnl_step_lsb] -0.65 1e-6]
} {1 1 1 1 1}

test rf-2.2 {the same errors swapped between the codes give the same sizes} {
    set figures [carry_case -0.45 0.2]
    list [near [dict get $figures inl_lsb] 0.45 1e-6] [near [dict get $figures dnl_lsb] 0.65 1e-6] \
        [near [dict get $figures dnl_step_lsb] 0.65 1e-6]
} {1 1 1}

test rf-2.3 {a DNL just past the dnl_carry row and an INL just past the inl_carry row read past them} {
    set dnl_limit [dict get [bounds dnl_carry] max]
    set inl_limit [dict get [bounds inl_carry] max]
    set figures [carry_case 0.0 [expr {-1.001 * $dnl_limit}]]
    set inl [carry_case [expr {-1.001 * $inl_limit}] [expr {-1.001 * $inl_limit}]]
    list [expr {[dict get $figures dnl_lsb] > $dnl_limit}] [expr {[dict get $inl inl_lsb] > $inl_limit}]
} {1 1}

test rf-2.4 {code 0 is measured: an offset at code 0 moves the line} {
    set amplitudes [dict create 0 0.1 127 [expr {0.1 + 1.27}] 128 [expr {0.1 + 1.28}] 255 [expr {0.1 + 2.55}]]
    set figures [eldtrim::rf::carry_figures $amplitudes]
    list [expr {abs([dict get $figures inl_lsb]) < 1e-9}] [near [dict get $figures lsb_v] 0.01 1e-9]
} {1 1}

test rf-2.5 {a missing code fails} {
    failure {eldtrim::rf::carry_figures {0 0.0 127 1.27 255 2.55}}
} {no amplitude at code 128}

test rf-2.6 {a garbled amplitude fails} {
    string match "*not a number*" [failure {eldtrim::rf::carry_figures {0 0.0 127 1.27 128 1,28 255 2.55}}]
} 1

puts "rf: runs, waves and logs"

test rf-3.1 {the supply figures of a run, with the sources' sense and the sum} {
    set wave [synthetic 5 1.0 0.001 0.0 {i_vdd 9.0 i_pa 9.5 i_lo 2.4 i_bias 0.1}]
    set figures [eldtrim::rf::figures $wave 5]
    list [near [dict get $figures idd_vdd_ma] 9.0 1e-9] [near [dict get $figures idd_pa_ma] 9.5 1e-9] \
        [near [dict get $figures idd_ma] 21.0 1e-9] [near [dict get $figures supply_v] 1.2 1e-9] \
        [near [eldtrim::dft::magnitude [dict get $figures h1]] 1.0 1e-6]
} {1 1 1 1 1}

test rf-3.2 {a run that is still ringing in its last cycles fails} {
    set wave [synthetic 3 1.0 0.001 0.5 {i_vdd 9.0 i_pa 9.5 i_lo 2.4 i_bias 0.1}]
    string match "unsettled: *" [failure {eldtrim::rf::figures $wave 3}]
} 1

test rf-3.3 {a garbled waveform file fails} {
    file delete -force [file join $work garbled]
    file mkdir [file join $work garbled]
    file copy [file join $cases rf_wave_garbled.txt] [file join $work garbled block_wave.txt]
    string match "*which is not a number" [failure {eldtrim::rf::run_wave [file join $work garbled] lo}]
} 1

test rf-3.4 {a run folder without its waveform file fails} {
    string match "waveform file * cannot be read" [failure {eldtrim::rf::run_wave [file join $work nothing]}]
} 1

test rf-3.5 {the LO figures fail on a log that lacks one of its printed lines} {
    set wave [synthetic 5 1.0 0.001 0.0 {i_vdd 9.0 i_pa 9.5 i_lo 2.4 i_bias 0.1}]
    set log [eldtrim::handcalc::slurp [file join $cases lo_static_short.txt]]
    string match "*vdsat*" [failure {eldtrim::lo::figures $wave $log 1.2 $period 5 85}]
} 1

test rf-3.6 {core-minutes add the runs' CPU times} {
    near [eldtrim::rf::core_minutes [list "CPU time of the run (seconds) = 30.000\n" "x = 1\nCPU time of the run (seconds) = 60.000\n"]] 1.5
} 1

test rf-3.7 {a log without its CPU time fails} {
    failure {eldtrim::rf::core_minutes [list "CPU time of the run (seconds) = 30.000\n" "Total elapsed time (seconds) = 60.0\n"]}
} {a run's log has no CPU time}

puts "rf: the bench's options"

set header [file join $work header.spice]
file mkdir $work
set channel [open $header w]
puts $channel [eldtrim::kit::header [dict get [eldtrim::kit::corners signoff/scpa.limits.toml] tt]]
close $channel
set base [list --header $header --netlist spice/scpa.spice --dir [file join $work options]]

test rf-4.1 {a run shorter than the benches' own cycle count is refused} {
    failure {eldtrim::rf::options [concat $base --cycles 4]}
} {--cycles 4 is shorter than the benches' 5 cycles}

test rf-4.2 {a near-steady start, which the chosen settings do not take, is refused} {
    failure {eldtrim::rf::options [concat $base --start steady]}
} {the benches start from rest, not from steady}

test rf-4.3 {a phase code past 511 is refused} {
    failure {eldtrim::rf::options [concat $base --phase 512]}
} {--phase must be a whole number from 0 to 511, not '512'}

test rf-4.4 {a missing netlist is refused} {
    failure {eldtrim::rf::options [list --header $header --netlist nothing.spice --dir $work]}
} {--netlist nothing.spice cannot be read}

test rf-4.5 {the chosen settings' cycle count is the default} {
    dict get [eldtrim::rf::options $base] cycles
} 5

puts "rf: a dead block and the LO wiring estimate"

# The ideal fundamental at full code is turns x 4/pi x 1.2 V; the floor is a tenth of it
set turns [eldtrim::sizes::value [eldtrim::sizes::read spice/scpa_sizes.spice] turns]
set floor [expr {0.1 * $turns * 4.0 / acos(-1) * 1.2}]

test rf-5.1 {a full-code fundamental just under the floor fails and one just over passes} {
    set under [dict create h1 [list [expr {0.999 * $floor}] 0.0] idd_vdd_ma 9.0 idd_pa_ma 9.5]
    set over [dict create h1 [list [expr {1.001 * $floor}] 0.0] idd_vdd_ma 9.0 idd_pa_ma 9.5]
    list [string match "the block looks dead at code 255: H1 *" [failure {eldtrim::rf::alive $under 255 1.2 $turns}]] \
        [failure {eldtrim::rf::alive $over 255 1.2 $turns}]
} {1 {no error}}

test rf-5.2 {a driver current just under 0.5 mA fails on either supply} {
    set healthy [list [expr {10.0 * $floor}] 0.0]
    list [string match "*idd_vdd_ma is 0.499 mA*" [failure {eldtrim::rf::alive [dict create h1 $healthy idd_vdd_ma 0.499 idd_pa_ma 9.5] 255 1.2 $turns}]] \
        [string match "*idd_pa_ma is 0.499 mA*" [failure {eldtrim::rf::alive [dict create h1 $healthy idd_vdd_ma 9.0 idd_pa_ma 0.499] 255 1.2 $turns}]] \
        [failure {eldtrim::rf::alive [dict create h1 $healthy idd_vdd_ma 0.501 idd_pa_ma 0.501] 255 1.2 $turns}]
} {1 1 {no error}}

test rf-5.3 {the floor scales with the code, and codes under half scale are not checked} {
    set half [list [expr {1.001 * $floor * 127 / 255.0}] 0.0]
    list [failure {eldtrim::rf::alive [dict create h1 $half idd_vdd_ma 9.0 idd_pa_ma 9.5] 127 1.2 $turns}] \
        [failure {eldtrim::rf::alive [dict create h1 {0.0 0.0} idd_vdd_ma 0.0 idd_pa_ma 0.0] 126 1.2 $turns}]
} {{no error} {no error}}

test rf-5.4 {the LO wiring estimate goes onto a schematic and not onto an extracted netlist} {
    set table [eldtrim::sizes::read spice/scpa_sizes.spice]
    list [expr {1e15 * [eldtrim::lo::wiring {wiring auto netlist spice/scpa.spice} $table]}] \
        [eldtrim::lo::wiring [list wiring auto netlist [file join $cases extracted_header.spice]] $table] \
        [expr {1e15 * [eldtrim::lo::wiring [list wiring table netlist [file join $cases extracted_header.spice]] $table]}]
} {100.0 0.0 100.0}

puts "rf: the calibration table in the log"

# Collect what is written to stdout while a transform sits on it
namespace eval capture {
    variable text ""
    proc initialize {handle mode} {
        return {initialize finalize write}
    }
    proc finalize {handle} {}
    proc write {handle buffer} {
        variable text
        append text $buffer
        return ""
    }
    namespace export *
    namespace ensemble create
}

# Return what a script prints on stdout
proc printed {script} {
    set ::capture::text ""
    flush stdout
    chan push stdout capture
    set code [catch {uplevel 1 $script} message]
    flush stdout
    chan pop stdout
    if {$code} {
        return -code error $message
    }
    return $::capture::text
}

# The last fit predicts 0.01 (-40 dBc) at code 80. The aligned run at code 0
# lies off the branch and reads -20 dBc, and the chosen run reads -40 dBc.
test rf-6.1 {the table gives each run's code and both ratios in dBc, and the last fit's least} {
    set calibration [dict create code 80 first 80 moved {} predicted {80 0.01 81 0.02} \
        runs [dict create 0 {h1 {1.0 0.0} h3 {0.1 0.0}} 80 {h1 {1.0 0.0} h3 {0.0 0.01}}]]
    split [string trimright [printed {eldtrim::rf::print_table $calibration}] \n] \n
} [list "calibration:   code  predicted (dBc)  simulated (dBc)" \
    "calibration:      0   off the branch           -20.00" \
    "calibration:     80           -40.00           -40.00  chosen" \
    "calibration: the first fit picked code 80, the last fit's least is -40.00 dBc at code 80"]

test rf-6.2 {a refit that moved the code says so, and the least is read from the last fit} {
    set calibration [dict create code 81 first 80 moved 81 predicted {80 0.02 81 0.001} \
        runs [dict create 80 {h1 {2.0 0.0} h3 {0.02 0.0}} 81 {h1 {2.0 0.0} h3 {0.0 -0.002}}]]
    lindex [split [string trimright [printed {eldtrim::rf::print_table $calibration}] \n] \n] end
} {calibration: the first fit picked code 80, the last fit's least is -60.00 dBc at code 81, and the refit moved the code once}

cleanupTests
