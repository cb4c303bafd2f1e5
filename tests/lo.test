# LO path measurement tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::lo
set cases [file join $root tests cases]
set work [file join $root build tests lo]
file mkdir $work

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

# Bench at 0.9 GHz, three cycles sampled at 1 ps, phase code 85
set vdd 1.2
set period [expr {1.0 / 0.9e9}]
set edge 20e-12
set cycles 3
set phase 85
set lag [expr {$phase * $period / 512.0}]
set start [expr {($cycles - 1) * $period}]
set count 3341
set times {}
for {set index 0} {$index < $count} {incr index} {
    lappend times [expr {$index * 1e-12}]
}

# Build a trapezoid LO with 20 ps edges that rises through its middle at delay
proc pulse {duty delay {low 0.0} {high 1.2}} {
    global times period edge
    set width [expr {$duty / 100.0 * $period}]
    set half [expr {$edge / 2.0}]
    set values {}
    foreach time $times {
        set tau [expr {fmod($time - $delay + $half, $period)}]
        if {$tau < 0} {
            set tau [expr {$tau + $period}]
        }
        set tau [expr {$tau - $half}]
        if {$tau < $half} {
            set fraction [expr {0.5 + $tau / $edge}]
        } elseif {$tau < $width - $half} {
            set fraction 1.0
        } elseif {$tau < $width + $half} {
            set fraction [expr {0.5 - ($tau - $width) / $edge}]
        } else {
            set fraction 0.0
        }
        lappend values [expr {$low + ($high - $low) * $fraction}]
    }
    return $values
}

# Mirror a waveform about the supply's middle
proc invert {values} {
    global vdd
    lmap value $values {expr {$vdd - $value}}
}

# Set one sample of a waveform
proc spike {values index value} {
    lset values $index $value
    return $values
}

# Build the nominal transient, with A's LO at 49 % and B's at 50.5 % duty and B 3 ps behind its lag
set nominal [dict create time $times]
dict set nominal lo_a [pulse 49.0 100e-12]
dict set nominal lob_a [invert [dict get $nominal lo_a]]
dict set nominal lo_b [pulse 50.5 [expr {103e-12 + $lag}]]
dict set nominal lob_b [invert [dict get $nominal lo_b]]
foreach {name level} {in_a_p 1.0 in_a_n 1.1 in_b_p 1.0 in_b_n 1.1 col_a_p 1.15 col_a_n 1.15 col_b_p 1.15
        col_b_n 1.15 tail_a 0.25 tail_b 0.25 conv_a_p 0.30 conv_a_n 0.30 conv_b_p 0.30 conv_b_n 0.30
        i_vdd -2e-3 i_lo -2.2e-3 i_bias -1e-4} {
    dict set nominal $name [lrepeat $count $level]
}
dict set nominal i_pa [pulse 50.0 400e-12 -4e-3 -6e-3]
dict set nominal i_bias [lreplace [dict get $nominal i_bias] 0 499 {*}[lrepeat 500 -5e-3]]

# Nominal operating points and static levels
set op_point {op_qa1_c 1.10 op_qa2_c 1.10 op_qb1_c 1.10 op_qb2_c 1.10 op_a_tail 0.30 op_b_tail 0.30
    op_a_cp_tail 0.32 op_a_cn_tail 0.32 op_b_cp_tail 0.32 op_b_cn_tail 0.32
    op_lo_a_p 1.05 op_lo_a_n 1.05 op_lo_b_p 1.05 op_lo_b_n 1.05 vdsat 0.15 vdd_lo 1.2
    high_a_lo 1.19 high_a_lob 0.01 low_b_lo 0.02 low_b_lob 1.18
    low_a_lo 0.005 low_a_lob 1.195 high_b_lo 1.17 high_b_lob 0.0
    crossing_a 0.0 crossing_b 0.0002 high_a_in 0.2 low_b_in -0.2 low_a_in -0.2 high_b_in 0.1995}

# Write the log among lines of simulator output, with some values replaced
proc bench_log {args} {
    global op_point
    set lines [list "Note: No compatibility mode selected!" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    dict for {name value} [dict merge $op_point $args] {
        lappend lines "$name = $value"
    }
    return [join $lines \n]\n
}

# Work out the figures of the nominal bench with some waveforms replaced
proc bench_figures {args} {
    global nominal vdd period cycles phase
    eldtrim::lo::figures [dict merge $nominal $args] [bench_log] $vdd $period $cycles $phase
}

puts "lo: measurements of eldtrim/lo.tcl against hand figures"

# Write 24 samples of three vectors as wrdata does: t = n ps, a = 0.05 n V,
# b = 1.2 - 0.05 n V and c = -1 mA, so sample 10 holds a = 0.5 V and the
# last one b = 1.2 - 1.15 = 0.05 V.
test lo-1.1 {a wrdata file of three vectors} {
    set path [file join $work lo_three.txt]
    set channel [open $path w]
    for {set index 0} {$index < 24} {incr index} {
        set time [format "% .8e" [expr {$index * 1e-12}]]
        puts $channel [format "%s % .8e %s % .8e %s % .8e" $time [expr {0.05 * $index}] \
            $time [expr {1.2 - 0.05 * $index}] $time -1e-3]
    }
    close $channel
    set wave [eldtrim::lo::read_wave $path {a b c}]
    list [lsort [dict keys $wave]] [llength [dict get $wave time]] [near [lindex [dict get $wave time] 10] 10e-12] \
        [near [lindex [dict get $wave a] 10] 0.5] [near [lindex [dict get $wave b] end] 0.05] \
        [near [lindex [dict get $wave c] 7] -1e-3]
} {{a b c time} 24 1 1 1 1}

# Column n of line m holds n + m / 10, so i_bias (column 21) of line 3 reads 21.3
test lo-1.2 {a wrdata file of the bench's columns lands on their names} {
    set path [file join $work lo_columns.txt]
    set channel [open $path w]
    for {set line 0} {$line < 4} {incr line} {
        set fields {}
        for {set column 0} {$column < [llength $eldtrim::lo::columns]} {incr column} {
            lappend fields [expr {$line * 1e-12}] [expr {$column + $line / 10.0}]
        }
        puts $channel $fields
    }
    close $channel
    set wave [eldtrim::lo::read_wave $path $eldtrim::lo::columns]
    list [dict get $wave lo_a] [lindex [dict get $wave tail_b] 2] [lindex [dict get $wave i_bias] 3]
} {{0.0 0.1 0.2 0.3} 13.2 21.3}

test lo-1.3 {a missing wrdata file fails} {
    string match {*lo_absent.txt cannot be read} [failure {eldtrim::lo::read_wave [file join $cases lo_absent.txt] {a b}}]
} 1

foreach {number name message} {
    4 lo_short_line.txt {*lo_short_line.txt line 3 holds 3 numbers, not 4}
    5 lo_garbled.txt {*lo_garbled.txt line 3 holds '2.0000O000e-02', which is not a number}
    6 lo_nan.txt {*lo_nan.txt line 3 holds 'nan', which is not a number}
    7 lo_unequal_times.txt {*lo_unequal_times.txt line 3 has unequal times 2.00000000e-12 and 3.00000000e-12}
    8 lo_backwards.txt {*lo_backwards.txt line 3 goes back in time to 1.00000000e-12}
    9 lo_repeated_time.txt {*lo_repeated_time.txt line 3 goes back in time to 1.00000000e-12}
    10 lo_one_sample.txt {*lo_one_sample.txt holds fewer than two samples}
} {
    test lo-1.$number "a bad wrdata file fails: $name" {
        string match $message [failure {eldtrim::lo::read_wave [file join $cases $name] {a b}}]
    } 1
}

# 0 to 1 V from 0 to 1 ps crosses 0.5 V at 0.5 ps, 1 to 0 V from 1 to 2 ps at 1.5 ps
test lo-2.1 {a rising and a falling crossing by interpolation} {
    eldtrim::lo::crossings {0 1 2 3} {0.0 1.0 0.0 0.0} 0.5
} {{0.5 1} {1.5 -1}}

# A threshold of 0.25 V is crossed a quarter of the way along each edge
test lo-2.2 {the crossings move with the threshold} {
    eldtrim::lo::crossings {0 4 8} {0.0 1.0 0.0} 0.25
} {{1.0 1} {7.0 -1}}

test lo-2.3 {samples on the threshold that the waveform passes through give one crossing each} {
    eldtrim::lo::crossings {0 1 2 3 4} {0.0 0.5 1.0 0.5 0.0} 0.5
} {{1.0 1} {3.0 -1}}

test lo-2.4 {a waveform that touches the threshold from above and turns back does not cross} {
    eldtrim::lo::crossings {0 1 2} {1.0 0.5 1.0} 0.5
} {}

# A sample on the threshold counts with the side it leaves to, so a touch
# from below that falls back stays below.
test lo-2.5 {a waveform that touches the threshold from below and turns back does not cross} {
    eldtrim::lo::crossings {0 1 2} {0.0 0.5 0.0} 0.5
} {}

test lo-2.6 {a static waveform has no crossing} {
    eldtrim::lo::crossings {0 1 2} {1.2 1.2 1.2} 0.6
} {}

# 0.2 V at 10 ps and 0.6 V at 20 ps give 0.2 + 0.4 x 2.5 / 10 = 0.3 V at 12.5 ps
test lo-3.1 {a value by interpolation, on a sample and at the last sample} {
    set samples {0 10e-12 20e-12 30e-12}
    set levels {0.0 0.2 0.6 0.4}
    list [near [eldtrim::lo::value_at $samples $levels 12.5e-12] 0.3] [eldtrim::lo::value_at $samples $levels 20e-12] \
        [eldtrim::lo::value_at $samples $levels 30e-12] [eldtrim::lo::value_at $samples $levels 0]
} {1 0.6 0.4 0.0}

test lo-3.2 {a value outside the data fails} {
    list [failure {eldtrim::lo::value_at {1 2 3} {0 1 0} 0.5}] [failure {eldtrim::lo::value_at {1 2 3} {0 1 0} 3.5}]
} {{the data from 1 to 3 s do not reach 0.5 s} {the data from 1 to 3 s do not reach 3.5 s}}

# The window from 5 to 25 holds samples 10 and 20, and ends 0.1 and 0.5 by interpolation
test lo-3.3 {a window with interpolated ends} {
    lassign [eldtrim::lo::window {0 10 20 30} {0.0 0.2 0.6 0.4} 5 25] inside_times inside_values
    list $inside_times [lmap value $inside_values {format %.3f $value}]
} {{5 10 20 25} {0.100 0.200 0.600 0.500}}

test lo-3.4 {a window that the data do not reach, or an empty one, fails} {
    list [failure {eldtrim::lo::window {0 10 20 30} {0 1 0 1} -5 25}] \
        [failure {eldtrim::lo::window {0 10 20 30} {0 1 0 1} 5 35}] \
        [failure {eldtrim::lo::window {0 10 20 30} {0 1 0 1} 25 5}]
} {{the data from 0 to 30 s do not reach -5 s} {the data from 0 to 30 s do not reach 35 s} {the window from 25 to 5 s is empty}}

# A trapezoid is high from the middle of one edge to the middle of the next,
# and 49 % of 1111.11 ps is 544.44 ps high. The window opens 1 ns into the
# second period, while the LO is low.
test lo-4.1 {duty cycle of a trapezoid LO} {
    near [eldtrim::lo::duty $times [pulse 49.0 100e-12] 0.6 [expr {$period + 1.0e-9}] $period] 49.0
} 1

# 47.9 % is 532.22 ps high, 52.1 % is 578.89 ps. Both lie 0.1 % past the
# 50 +/- 2 % bound and must read so, not 48 or 52.
test lo-4.2 {duty just past both bounds reads past them} {
    set low [eldtrim::lo::duty $times [pulse 47.9 100e-12] 0.6 $period $period]
    set high [eldtrim::lo::duty $times [pulse 52.1 100e-12] 0.6 $period $period]
    list [expr {abs($low - 47.9) < 0.01}] [expr {$low < 48.0}] [expr {abs($high - 52.1) < 0.01}] [expr {$high > 52.0}]
} {1 1 1 1}

test lo-4.3 {duty just inside both bounds reads inside them} {
    set low [eldtrim::lo::duty $times [pulse 48.1 100e-12] 0.6 $period $period]
    set high [eldtrim::lo::duty $times [pulse 51.9 100e-12] 0.6 $period $period]
    list [expr {abs($low - 48.1) < 0.01}] [expr {$low > 48.0}] [expr {abs($high - 51.9) < 0.01}] [expr {$high < 52.0}]
} {1 1 1 1}

# The window opens 300 ps after the rising edge, while the LO is high
test lo-4.4 {duty does not depend on where in the cycle the period starts} {
    near [eldtrim::lo::duty $times [pulse 47.9 100e-12] 0.6 [expr {$period + 400e-12}] $period] 47.9
} 1

# The mirrored LO is high for 100 - 47.9 = 52.1 %
test lo-4.5 {an inverted LO gives 100 less the duty} {
    near [eldtrim::lo::duty $times [invert [pulse 47.9 100e-12]] 0.6 $period $period] 52.1
} 1

test lo-4.6 {a static LO fails} {
    failure {eldtrim::lo::duty $times [lrepeat $count 1.2] 0.6 $period $period}
} {expected one rising and one falling crossing of 0.6 V in the period, found 0}

test lo-4.7 {two pulses in one period fail} {
    set values [lmap first [pulse 25.0 100e-12] second [pulse 25.0 [expr {100e-12 + $period / 2.0}]] {
        expr {max($first, $second)}
    }]
    failure {eldtrim::lo::duty $times $values 0.6 $period $period}
} {expected one rising and one falling crossing of 0.6 V in the period, found 4}

# B rises 200 ps after A, and the lag of code 85 is 85 / 512 x 1111.111 =
# 184.462 ps, which leaves 15.538 ps.
test lo-5.1 {delay of B's rising edge against A's, less the lag} {
    set wave_a [pulse 50.0 100e-12]
    set wave_b [pulse 50.0 300e-12]
    list [near [eldtrim::lo::delay_difference $times $wave_a $wave_b 0.6 $period $period 0.0] 200e-12] \
        [near [eldtrim::lo::delay_difference $times $wave_a $wave_b 0.6 $period $period $lag] 15.538e-12 1e-4]
} {1 1}

test lo-5.2 {delay with A and B swapped gives the negative} {
    set wave_a [pulse 50.0 100e-12]
    set wave_b [pulse 50.0 300e-12]
    list [near [eldtrim::lo::delay_difference $times $wave_b $wave_a 0.6 $period $period 0.0] -200e-12] \
        [near [eldtrim::lo::delay_difference $times $wave_b $wave_a 0.6 $period $period -$lag] -15.538e-12 1e-4]
} {1 1}

# B 1000 ps behind A is 1000 - 1111.111 = -111.111 ps, within half a period
test lo-5.3 {delay wraps into half a period either side} {
    set wave_a [pulse 50.0 100e-12]
    set wave_b [pulse 50.0 1100e-12]
    list [near [eldtrim::lo::delay_difference $times $wave_a $wave_b 0.6 $period $period 0.0] -111.111e-12 1e-5] \
        [near [eldtrim::lo::delay_difference $times $wave_b $wave_a 0.6 $period $period 0.0] 111.111e-12 1e-5]
} {1 1}

test lo-5.4 {delay fails without a rising edge of B in the period} {
    failure {eldtrim::lo::delay_difference $times [pulse 50.0 100e-12] [lrepeat $count 0.0] 0.6 $period $period 0.0}
} {expected one rising crossing of 0.6 V in the period, found 0}

# A ramp of 1 V a ns averages its middle: (0.1005 + 0.30025) / 2 = 0.200375 V
# from 100.5 to 300.25 ps. The 49 % LO averages 0.49 x 1.2 = 0.588 V.
test lo-6.1 {mean of a ramp over a window with interpolated ends, and of the LO over a period} {
    set ramp [lmap time $times {expr {$time * 1e9}}]
    list [near [eldtrim::lo::mean $times $ramp 100.5e-12 300.25e-12] 0.200375] \
        [near [eldtrim::lo::mean $times [pulse 49.0 100e-12] $period [expr {2 * $period}]] 0.588]
} {1 1}

test lo-6.2 {mean over a window past the data fails} {
    failure {eldtrim::lo::mean {0 1 2} {0 1 2} 1 3}
} {the data from 0 to 2 s do not reach 3 s}

# {1 5 2} less {0 1 3} is {1 4 -1}, and the same with the worst sample first
test lo-6.3 {greatest and least difference, worst sample in both orders} {
    list [eldtrim::lo::extreme max {1 5 2} {0 1 3}] [eldtrim::lo::extreme min {1 5 2} {0 1 3}] \
        [eldtrim::lo::extreme max {5 1 2} {1 0 3}] [eldtrim::lo::extreme min {2 1 5} {3 0 1}]
} {4 -1 4 -1}

# The difference is taken sample by sample: {1.0 3.0} less {0.0 2.5} is
# {1.0 0.5}, not 3.0 - 0.0 or 3.0 - 2.5.
test lo-6.4 {the extreme of a difference, not a difference of extremes} {
    eldtrim::lo::extreme max {1.0 3.0} {0.0 2.5}
} 1.0

test lo-6.5 {unequal or empty waveforms fail} {
    list [failure {eldtrim::lo::extreme max {1 2 3} {1 2}}] [failure {eldtrim::lo::extreme max {} {}}]
} {{the two waveforms hold 3 and 2 samples} {the two waveforms hold 0 and 0 samples}}

# The nominal bench is analysed from 2222.22 to 3333.33 ps.
# Duty of A 49 %, A bar 51 %, B 50.5 % and B bar 49.5 %.
# The largest miss of a rail is high_b_lo's, 1.2 - 1.17 = 30 mV.
# VCE 1.15 - 0.25 = 0.90 V over the transient and 1.10 - 0.30 = 0.80 V at the operating point.
# Least VBE 1.0 - 0.25 = 0.75 V.
# Headroom 0.25 - 0.15 = 100 mV, and 0.30 - 0.15 = 150 mV at the operating point.
# Supplies of 2 mA, 5 mA (4 to 6 mA at 50 %), 2.2 mA (1.1 mA a phase) and 0.1 mA
# after a 5 mA start-up outside the analysed cycle, 9.3 mA in all.
# B rises 103 ps + lag after A's 100 ps, so the delay is 3 ps.
test lo-7.1 {every figure of the nominal bench} {
    set figures [bench_figures]
    set expected {duty_lo_a_pct 49.0 duty_lob_a_pct 51.0 duty_lo_b_pct 50.5 duty_lob_b_pct 49.5
        duty_min_pct 49.0 duty_max_pct 51.0 rail_mv 30.0 vce_tran_v 0.90 vce_op_v 0.80 vce_max_v 0.90
        vbe_min_v 0.75 vdsat_v 0.15 headroom_mv 100.0 headroom_op_mv 150.0
        ilo_ma 1.1 ilo_total_ma 2.2 idd_vdd_ma 2.0 idd_pa_ma 5.0 ibias_ma 0.1 idd_total_ma 9.3 delay_ps 3.0}
    list [lsort [dict keys $figures]] [dict keys [dict filter $figures script {name value} {
        expr {![near $value [dict get $expected $name]]}
    }]]
} [list [lsort {duty_lo_a_pct duty_lob_a_pct duty_lo_b_pct duty_lob_b_pct duty_min_pct duty_max_pct rail_mv
    vce_tran_v vce_op_v vce_max_v vbe_min_v vdsat_v headroom_mv headroom_op_mv ilo_ma ilo_total_ma
    idd_vdd_ma idd_pa_ma ibias_ma idd_total_ma delay_ps}] {}]

test lo-7.2 {the columns follow the vectors of the transient's wrdata line} {
    set deck [eldtrim::handcalc::slurp [file join $root benches eldtrim lo_tran.sp]]
    regexp {\nwrdata lo_wave.txt ((?:[^\n]*\n\+)*[^\n]*)} $deck -> line
    set names {v(xdut.xa.lo) lo_a v(xdut.xa.lob) lob_a v(xdut.xb.lo) lo_b v(xdut.xb.lob) lob_b
        v(lo_a_p) in_a_p v(lo_a_n) in_a_n v(lo_b_p) in_b_p v(lo_b_n) in_b_n
        v(xdut.xa.cml_p) col_a_p v(xdut.xa.cml_n) col_a_n v(xdut.xb.cml_p) col_b_p v(xdut.xb.cml_n) col_b_n
        v(xdut.xa.xcml.tail) tail_a v(xdut.xb.xcml.tail) tail_b
        v(xdut.xa.xconv.xcp.tail) conv_a_p v(xdut.xa.xconv.xcn.tail) conv_a_n
        v(xdut.xb.xconv.xcp.tail) conv_b_p v(xdut.xb.xconv.xcn.tail) conv_b_n
        vdd_source#branch i_vdd vpa_source#branch i_pa vlo_source#branch i_lo vbias_source#branch i_bias}
    set vectors [lsearch -all -inline -not -exact [regexp -all -inline {\S+} $line] +]
    expr {[lmap vector $vectors {dict get $names $vector}] eq [lrange $eldtrim::lo::columns 0 end]}
} 1

# B at 47.9 % reads 47.9 and B bar 52.1 %, both just past 50 +/- 2 %
test lo-7.3 {duty of one output just past the bounds reads past them} {
    set lo_b [pulse 47.9 [expr {103e-12 + $lag}]]
    set figures [bench_figures lo_b $lo_b lob_b [invert $lo_b]]
    list [expr {abs([dict get $figures duty_min_pct] - 47.9) < 0.01}] [expr {[dict get $figures duty_min_pct] < 48.0}] \
        [expr {abs([dict get $figures duty_max_pct] - 52.1) < 0.01}] [expr {[dict get $figures duty_max_pct] > 52.0}]
} {1 1 1 1}

# A at 47.9 % with B bar at 100 - 51.5 = 48.5 %, then A at 48.5 % with B bar
# at 47.9 %: the least is 47.9 % and the greatest 52.1 % each time, from A
# and A bar first, then from B bar and B.
test lo-7.4 {least and greatest duty with the worst output in phase A, then in phase B} {
    set results {}
    foreach {duty_a duty_b} {47.9 51.5 48.5 52.1} {
        set lo_a [pulse $duty_a 100e-12]
        set lo_b [pulse $duty_b [expr {103e-12 + $lag}]]
        set figures [bench_figures lo_a $lo_a lob_a [invert $lo_a] lo_b $lo_b lob_b [invert $lo_b]]
        lappend results [near [dict get $figures duty_min_pct] 47.9] [near [dict get $figures duty_max_pct] 52.1]
    }
    set results
} {1 1 1 1}

# With A and its complement swapped, A reads 51 % and A bar 49 %
test lo-7.5 {swapped outputs of phase A swap their duties} {
    set figures [bench_figures lo_a [dict get $nominal lob_a] lob_a [dict get $nominal lo_a]]
    list [near [dict get $figures duty_lo_a_pct] 51.0] [near [dict get $figures duty_lob_a_pct] 49.0]
} {1 1}

# high_b_lo at 1.149 V, then low_a_lob at 1.149 V, misses the rail by 51 mV;
# low_b_lo at 49 mV is inside the 50 mV bound, and a complement stuck at the
# supply in the high state misses by the whole 1.2 V.
test lo-7.6 {rails just past and just inside 50 mV, and a stuck complement} {
    lmap overrides {{high_b_lo 1.149} {low_a_lob 1.149} {low_b_lo 0.049} {high_a_lob 1.2}} {
        format %.1f [dict get [eldtrim::lo::figures $nominal [bench_log {*}$overrides] $vdd $period $cycles $phase] rail_mv]
    }
} {51.0 51.0 49.0 1200.0}

# One collector sample at 1.46 V over a 0.25 V tail is 1.21 V, just past
# 1.2 V; the other phase peaks at 1.40 - 0.25 = 1.15 V. Phase A worst, then B.
test lo-7.7 {VCE over the transient just past 1.2 V, phase A worst then phase B} {
    set results {}
    foreach {col_a_p col_b_n} {1.46 1.40 1.40 1.46} {
        set figures [bench_figures col_a_p [spike [dict get $nominal col_a_p] 1500 $col_a_p] \
            col_b_n [spike [dict get $nominal col_b_n] 2500 $col_b_n]]
        lappend results [near [dict get $figures vce_tran_v] 1.21] [near [dict get $figures vce_max_v] 1.21]
    }
    set results
} {1 1 1 1}

# A collector peak of 1.40 V at 1 ns and a tail dip to 0.10 V at 2 ns give
# max(1.40 - 0.25, 1.15 - 0.10) = 1.15 V, not 1.40 - 0.10 = 1.30 V.
test lo-7.8 {VCE is taken sample by sample} {
    set figures [bench_figures col_a_n [spike [dict get $nominal col_a_n] 1000 1.40] \
        tail_a [spike [dict get $nominal tail_a] 2000 0.10]]
    near [dict get $figures vce_tran_v] 1.15
} 1

# At the operating point a collector at 1.51 V over a 0.30 V tail is 1.21 V,
# above the transient's 0.90 V, while the other phase reads 1.49 - 0.30 =
# 1.19 V. Then B is worst, at 1.41 V over its own tail of 0.20 V.
test lo-7.9 {VCE at the operating point just past 1.2 V, phase A worst then phase B} {
    lmap overrides {{op_qa1_c 1.51 op_qb2_c 1.49} {op_qa1_c 1.49 op_qb2_c 1.41 op_b_tail 0.20} {op_qa2_c 1.49}} {
        set figures [eldtrim::lo::figures $nominal [bench_log {*}$overrides] $vdd $period $cycles $phase]
        format %.2f/%.2f [dict get $figures vce_op_v] [dict get $figures vce_max_v]
    }
} {1.21/1.21 1.21/1.21 1.19/1.19}

# A base dipping to -0.16 V under a 0.25 V tail takes VBE to -0.41 V, 0.41 V
# reverse and just past 0.4 V; the other phase's base at -0.14 V gives -0.39 V.
test lo-7.10 {VBE just past 0.4 V reverse, phase A worst then phase B} {
    set results {}
    foreach {in_a_p in_b_n} {-0.16 -0.14 -0.14 -0.16} {
        set figures [bench_figures in_a_p [spike [dict get $nominal in_a_p] 1200 $in_a_p] \
            in_b_n [spike [dict get $nominal in_b_n] 3100 $in_b_n]]
        lappend results [format %.2f [dict get $figures vbe_min_v]]
    }
    set figures [bench_figures in_b_p [spike [dict get $nominal in_b_p] 1200 -0.14]]
    lappend results [format %.2f [dict get $figures vbe_min_v]]
} {-0.41 -0.41 -0.39}

# A tail dip to 0.199 V over VDSAT 0.15 V leaves 49 mV, just past 50 mV, in
# the CML tail of A and then in B's converter; 0.201 V leaves 51 mV.
test lo-7.11 {headroom over the transient just past 50 mV, phase A worst then phase B} {
    set results {}
    foreach {tail_a conv_b_n} {0.199 0.21 0.21 0.199 0.201 0.21} {
        set figures [bench_figures tail_a [spike [dict get $nominal tail_a] 800 $tail_a] \
            conv_b_n [spike [dict get $nominal conv_b_n] 2900 $conv_b_n]]
        lappend results [format %.1f [dict get $figures headroom_mv]]
    }
    set results
} {49.0 49.0 51.0}

test lo-7.12 {headroom at the operating point just past 50 mV, phase A worst then phase B} {
    lmap overrides {{op_a_tail 0.199 op_b_cn_tail 0.21} {op_a_tail 0.21 op_b_cn_tail 0.199} {op_b_cp_tail 0.201}} {
        set figures [eldtrim::lo::figures $nominal [bench_log {*}$overrides] $vdd $period $cycles $phase]
        format %.1f [dict get $figures headroom_op_mv]
    }
} {49.0 49.0 51.0}

# The sources' currents flow in, so -2 mA on vdd reads +2 mA, and +2 mA
# reads -2 mA. 2.52 mA of LO supply is 1.26 mA a phase, just past 1.25 mA.
test lo-7.13 {supply current sign, and the LO current a phase} {
    set figures [bench_figures i_vdd [lrepeat $count 2e-3] i_lo [lrepeat $count -2.52e-3]]
    list [near [dict get $figures idd_vdd_ma] -2.0] [near [dict get $figures ilo_total_ma] 2.52] \
        [near [dict get $figures ilo_ma] 1.26] [expr {[dict get $figures ilo_ma] > 1.25}]
} {1 1 1 1}

# 2.48 mA of LO supply is 1.24 mA a phase, inside 1.25 mA
test lo-7.14 {the LO current a phase just inside 1.25 mA} {
    set figures [bench_figures i_lo [lrepeat $count -2.48e-3]]
    list [near [dict get $figures ilo_ma] 1.24] [expr {[dict get $figures ilo_ma] < 1.25}]
} {1 1}

# B 3 ps early reads -3 ps; at phase code 0 the 184.462 ps lag is no
# longer taken off, so B 3 ps late reads 187.462 ps.
test lo-7.15 {delay of B early, and without the lag} {
    set early [pulse 50.5 [expr {97e-12 + $lag}]]
    set figures [bench_figures lo_b $early lob_b [invert $early]]
    set unlagged [eldtrim::lo::figures $nominal [bench_log] $vdd $period $cycles 0]
    list [near [dict get $figures delay_ps] -3.0] [near [dict get $unlagged delay_ps] 187.462 1e-5]
} {1 1}

test lo-7.16 {a missing operating point fails} {
    set log [regsub -line {^op_qa1_c = .*$} [bench_log] {}]
    failure {eldtrim::lo::figures $nominal $log $vdd $period $cycles $phase}
} {no line 'op_qa1_c = number' was printed}

test lo-7.17 {a garbled or unfinished operating point fails} {
    list [failure {eldtrim::lo::figures $nominal [bench_log op_a_tail 0.3O] $vdd $period $cycles $phase}] \
        [failure {eldtrim::lo::figures $nominal [bench_log vdsat nan] $vdd $period $cycles $phase}]
} {{op_a_tail is not a number: '0.3o'} {vdsat is not finite: 'nan'}}

test lo-7.18 {an operating point printed twice fails} {
    failure {eldtrim::lo::figures $nominal "[bench_log]vdd_lo = 1.2\n" $vdd $period $cycles $phase}
} {vdd_lo was printed 2 times}

test lo-7.19 {a missing or short waveform fails} {
    list [failure {eldtrim::lo::figures [dict remove $nominal tail_b] [bench_log] $vdd $period $cycles $phase}] \
        [failure {bench_figures col_b_p [lrange [dict get $nominal col_b_p] 1 end]}]
} {{key "tail_b" not known in dictionary} {the two waveforms hold 3340 and 3341 samples}}

# A static LO on phase B, as when its converter is stuck, fails
test lo-7.20 {a stuck LO output fails} {
    failure {bench_figures lob_b [lrepeat $count 1.2]}
} {expected one rising and one falling crossing of 0.6 V in the period, found 0}

# The static states must be driven at 0 and at +/- 0.2 V, within 1 mV
test lo-7.21 {a static state driven 1.1 mV off its level fails, in either phase and sense} {
    list [failure {eldtrim::lo::figures $nominal [bench_log crossing_b 0.0011] $vdd $period $cycles $phase}] \
        [failure {eldtrim::lo::figures $nominal [bench_log high_a_in 0.1989] $vdd $period $cycles $phase}] \
        [failure {eldtrim::lo::figures $nominal [bench_log low_b_in -0.1989] $vdd $period $cycles $phase}]
} {{the static run drove crossing_b at 0.0011 V, not 0.0000 V} {the static run drove high_a_in at 0.1989 V, not 0.2000 V} {the static run drove low_b_in at -0.1989 V, not -0.2000 V}}

test lo-7.22 {phase B held at a sixth of its swing, as a sine's value at t = 0 would give, fails} {
    failure {eldtrim::lo::figures $nominal [bench_log high_b_in 0.027] $vdd $period $cycles $phase}
} {the static run drove high_b_in at 0.0270 V, not 0.2000 V}

test lo-7.23 {a state 0.9 mV off its level passes} {
    dict exists [eldtrim::lo::figures $nominal [bench_log crossing_a -0.0009 low_a_in -0.2009] $vdd $period $cycles $phase] rail_mv
} 1

cleanupTests
