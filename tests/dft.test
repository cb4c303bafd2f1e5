# Harmonic and settling tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::dft
package require eldtrim::lo
package require eldtrim::kit
set cases [file join $root tests cases]
set work [file join $root build tests dft]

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

# Phase of a phasor in degrees
proc degrees {phasor} {
    lassign $phasor re im
    expr {atan2($im, $re) * 180.0 / acos(-1)}
}

# Sample a waveform over whole periods at a thousandth of the period
# The script sees t and returns the value.
set period [expr {1.0 / 0.9e9}]
set step [expr {$period / 1000.0}]
proc sampled {cycles script} {
    global step
    set times {}
    set values {}
    for {set index 0} {$index <= 1000 * $cycles} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

# Square wave of height and minus height, high for the first half period after a delay
# The samples on the edges take the middle value, as a DFT of a square expects.
proc square {delay height} {
    global step
    format {apply {{t} {
        set position [expr {round(($t - %.15g) / %.15g) %% 1000}]
        if {$position == 0 || $position == 500} {
            return 0.0
        }
        expr {$position < 500 ? %.15g : -%.15g}
    }} $t} $delay $step $height $height
}

puts "dft: harmonics of synthetic waveforms against hand figures"

# A square wave of height 1 is (4 / pi) sum sin(k w t) / k over odd k, so H1
# is 4 / pi = 1.27324 on the sine, -90 degrees here, and H3 a third of it.
# Sampled at 1000 points with a sample on each edge, the DFT lands within
# 1e-5 of these.
test dft-1.1 {a square wave: H1 4 / pi, H2 none, H3 a third, -9.54 dB} {
    lassign [sampled 1 [square 0 1.0]] times values
    set result [eldtrim::dft::harmonics $times $values 0 $period]
    set h1 [eldtrim::dft::magnitude [dict get $result h1]]
    set h3 [eldtrim::dft::magnitude [dict get $result h3]]
    list [near $h1 [expr {4.0 / acos(-1)}] 1e-5] [expr {[eldtrim::dft::magnitude [dict get $result h2]] < 1e-6}] \
        [near [expr {$h3 / $h1}] [expr {1.0 / 3.0}] 1e-4] [format %.2f [expr {20.0 * log10($h3 / $h1)}]] \
        [format %.1f [degrees [dict get $result h1]]]
} {1 1 1 -9.54 -90.0}

# Delayed by d = 100 ps the phasors turn by -w d = -32.4 degrees and -3 w d = -97.2 degrees
test dft-1.2 {a delayed square wave shows the delay in H1 and three times it in H3} {
    lassign [sampled 1 [square 100e-12 1.0]] times values
    set result [eldtrim::dft::harmonics $times $values 0 $period]
    list [format %.1f [degrees [dict get $result h1]]] [format %.1f [degrees [dict get $result h3]]]
} {-122.4 172.8}

test dft-1.3 {half a period later the fundamental flips sign} {
    lassign [sampled 1 [square 0 1.0]] times values
    lassign [sampled 1 [square [expr {0.5 * $period}] 1.0]] times shifted
    lassign [eldtrim::dft::harmonic $times $values 0 $period 1] re0 im0
    lassign [eldtrim::dft::harmonic $times $shifted 0 $period 1] re1 im1
    list [near $im1 [expr {-$im0}] 1e-6] [expr {abs($re1) < 1e-3}]
} {1 1}

test dft-1.4 {half the height gives half the fundamental, not the same or twice} {
    lassign [sampled 1 [square 0 0.5]] times values
    near [eldtrim::dft::magnitude [eldtrim::dft::harmonic $times $values 0 $period 1]] [expr {2.0 / acos(-1)}] 1e-5
} 1

# A cosine of 0.3 V at 0.9 GHz and 0.05 V at 2.7 GHz, 40 degrees on, read
# over the second of two periods
test dft-1.5 {a cosine pair gives its own amplitudes and phases in any whole period} {
    lassign [sampled 2 {expr {0.3 * cos(2 * acos(-1) * 0.9e9 * $t) + 0.05 * cos(3 * 2 * acos(-1) * 0.9e9 * $t + 40.0 * acos(-1) / 180)}}] times values
    set result [eldtrim::dft::harmonics $times $values $period $period]
    list [near [eldtrim::dft::magnitude [dict get $result h1]] 0.3 1e-9] [format %.3f [degrees [dict get $result h1]]] \
        [near [eldtrim::dft::magnitude [dict get $result h3]] 0.05 1e-9] [format %.3f [degrees [dict get $result h3]]]
} {1 0.000 1 40.000}

puts "dft: the grid"

test dft-2.1 {a period that is not a whole number of steps fails} {
    lassign [sampled 1 [square 0 1.0]] times values
    failure {eldtrim::dft::harmonic $times $values 0 [expr {$period * 1.0004}] 1}
} {the period 1.11156e-09 s is not a whole number of 1.11111e-12 s steps}

test dft-2.2 {a period that starts between samples fails} {
    lassign [sampled 2 [square 0 1.0]] times values
    failure {eldtrim::dft::harmonic $times $values [expr {0.5 * $step}] $period 1}
} {the period from 5.55556e-13 s does not start on a sample}

test dft-2.3 {a period that runs past the data fails} {
    lassign [sampled 1 [square 0 1.0]] times values
    failure {eldtrim::dft::harmonic $times $values [expr {10 * $step}] $period 1}
} {the data end at 1.11111e-09 s, before the period ends at 1.12222e-09 s}

test dft-2.4 {uneven samples fail} {
    lassign [sampled 1 [square 0 1.0]] times values
    set times [lreplace $times 1000 1000 [expr {[lindex $times 1000] + 0.5 * $step}]]
    failure {eldtrim::dft::harmonic $times $values 0 $period 1}
} {the grid is not uniform near 1.11167e-09 s}

test dft-2.5 {unequal lists fail} {
    failure {eldtrim::dft::harmonic {0 1 2 3} {0 1 2} 0 2 1}
} {the data hold 4 times and 3 values}

puts "dft: the settling check on the last two cycles"

# A steady 0.5 V fundamental with a third harmonic 30 dB down, and a
# decaying ring at 1.3 GHz on top
proc ringing {amplitude tau} {
    format {expr {0.5 * cos(2 * acos(-1) * 0.9e9 * $t) + 0.0158 * cos(3 * 2 * acos(-1) * 0.9e9 * $t) + %.15g * exp(-$t / %.15g) * sin(2 * acos(-1) * 1.3e9 * $t)}} \
        $amplitude $tau
}

test dft-3.1 {a steady waveform passes and gives the last cycle's harmonics} {
    lassign [sampled 4 [ringing 0 1e-9]] times values
    set result [eldtrim::dft::settled $times $values $period 4]
    list [near [eldtrim::dft::magnitude [dict get $result h1]] 0.5 1e-9] [expr {[dict get $result h1_change] < 1e-9}]
} {1 1}

test dft-3.2 {a ringing waveform fails} {
    lassign [sampled 4 [ringing 0.2 1e-9]] times values
    string match "unsettled: H1 of the last two cycles differs by *" [failure {eldtrim::dft::settled $times $values $period 4}]
} 1

# The second cycle of three is 0.11 % or 0.09 % lower than the third in
# H1, as a step in the amplitude at the end of the first cycle and again at
# the end of the second
proc stepped {first second} {
    global period
    format {expr {(($t < %.15g) ? %.15g : (($t < %.15g) ? %.15g : 1.0)) * 0.5 * cos(2 * acos(-1) * 0.9e9 * $t)}} \
        $period $first [expr {2 * $period}] $second
}

test dft-3.3 {H1 just past and just inside 0.1 %} {
    lassign [sampled 3 [stepped 0.99 0.9989]] times past
    lassign [sampled 3 [stepped 0.99 0.9991]] times inside
    list [string match "unsettled: H1 of the last two cycles differs by 0.11* %, over 0.1000 %" \
        [failure {eldtrim::dft::settled $times $past $period 3}]] \
        [dict exists [eldtrim::dft::settled $times $inside $period 3] h1]
} {1 1}

# H3 of the second cycle sits 3.2e-3 or 3.1e-3 of H1 off, -49.9 and -50.2 dBc
proc third {offset} {
    global period
    format {expr {0.5 * cos(2 * acos(-1) * 0.9e9 * $t) + (($t < %.15g) ? %.15g : 0.0) * cos(3 * 2 * acos(-1) * 0.9e9 * $t)}} \
        [expr {2 * $period}] [expr {0.5 * $offset}]
}

test dft-3.4 {H3 just past and just inside -50 dBc} {
    lassign [sampled 3 [third 3.2e-3]] times past
    lassign [sampled 3 [third 3.1e-3]] times inside
    list [failure {eldtrim::dft::settled $times $past $period 3}] \
        [format %.2f [dict get [eldtrim::dft::settled $times $inside $period 3] h3_change_db]]
} {{unsettled: H3 of the last two cycles differs by -49.90 dBc of H1, not below -50.0 dBc} -50.17}

test dft-3.5 {a run of one cycle cannot be checked} {
    lassign [sampled 1 [ringing 0 1e-9]] times values
    failure {eldtrim::dft::settled $times $values $period 1}
} {the settling check needs two cycles, not 1}

test dft-3.6 {a run shorter than the cycles it claims fails} {
    lassign [sampled 3 [ringing 0 1e-9]] times values
    string match "the data end at *" [failure {eldtrim::dft::settled $times $values $period 4}]
} 1

# A near-zero fundamental, as with every cell off, a millionth of the stepped case
proc faint {first second} {
    global period
    format {expr {(($t < %.15g) ? %.15g : (($t < %.15g) ? %.15g : 1.0)) * 0.5e-6 * cos(2 * acos(-1) * 0.9e9 * $t)}} \
        $period $first [expr {2 * $period}] $second
}

test dft-3.7 {a near-zero fundamental is checked against the reference amplitude, just past and just inside} {
    lassign [sampled 3 [faint 0.99 0.9989]] times values
    list [string match "unsettled: *" [failure {eldtrim::dft::settled $times $values $period 3}]] \
        [string match "unsettled: H1 of the last two cycles differs by 0.10* %, over 0.1000 %" \
            [failure {eldtrim::dft::settled $times $values $period 3 5.4e-7}]] \
        [dict exists [eldtrim::dft::settled $times $values $period 3 5.6e-7] h1]
} {1 1 1}

test dft-3.8 {a reference below the fundamental changes nothing} {
    lassign [sampled 3 [stepped 0.99 0.9989]] times values
    string match "unsettled: H1 of the last two cycles differs by 0.11* %, over 0.1000 %" \
        [failure {eldtrim::dft::settled $times $values $period 3 0.1}]
} 1

test dft-3.9 {a negative or garbled reference fails} {
    lassign [sampled 3 [stepped 0.99 0.9991]] times values
    list [failure {eldtrim::dft::settled $times $values $period 3 -1e-3}] \
        [string match "*not a number*" [failure {eldtrim::dft::settled $times $values $period 3 1e-3x}]]
} {{the reference amplitude must not be negative, not -1e-3} 1}

puts "dft: INL and DNL of a step against the end-point line"

# Codes 0, 9, 10 and 19 at 0.01, 0.9, 1.0 and 1.9 V: the LSB is 0.1 V, so
# INL is -0.1 at 9 and -0.1 at 10, and DNL 0
test dft-4.1 {a hand case} {
    set result [eldtrim::dft::linearity {0 0.01 9 0.9 10 1.0 19 1.91} 0 19 9 10]
    list [near [dict get $result lsb] 0.1] [near [dict get $result inl_low] -0.1] [near [dict get $result inl_high] -0.1] \
        [expr {abs([dict get $result dnl]) < 1e-9}]
} {1 1 1 1}

# Codes 0, 127, 128 and 255 on a line of 1 mV a code, with code 128 moved
test dft-4.2 {DNL just past and just inside 0.5 LSB, both signs} {
    lmap amplitude {0.12851 0.12849 0.12749 0.12751} {
        format %.3f [dict get [eldtrim::dft::linearity [dict create 0 0.0 127 0.127 128 $amplitude 255 0.255] 0 255 127 128] dnl]
    }
} {0.510 0.490 -0.510 -0.490}

test dft-4.3 {the worst INL just past 1 LSB in either code, in both orders} {
    set first [eldtrim::dft::linearity {0 0.0 127 0.12801 128 0.1285 255 0.255} 0 255 127 128]
    set second [eldtrim::dft::linearity {0 0.0 127 0.1275 128 0.12699 255 0.255} 0 255 127 128]
    list [format %.2f [dict get $first inl_worst]] [format %.2f [dict get $second inl_worst]]
} {1.01 -1.01}

test dft-4.4 {code 0 is taken as measured, not as zero} {
    set result [eldtrim::dft::linearity {0 0.0255 127 0.1525 128 0.1535 255 0.2805} 0 255 127 128]
    list [format %.3f [dict get $result inl_low]] [format %.3f [dict get $result inl_high]]
} {0.000 0.000}

test dft-4.5 {a missing or garbled amplitude fails} {
    list [failure {eldtrim::dft::linearity {0 0.0 127 0.127 255 0.255} 0 255 127 128}] \
        [failure {eldtrim::dft::linearity {0 0.0 127 0.127 128 0.12x 255 0.255} 0 255 127 128}] \
        [failure {eldtrim::dft::linearity {0 0.0 127 0.127 128 nan 255 0.255} 0 255 127 128}]
} {{no amplitude at code 128} {the amplitude at code 128 is not a number: '0.12x'} {the amplitude at code 128 is not finite: 'nan'}}

# A step of 16 codes from 144 to 160 on a line of 1 mV a code, 0.3 mV short
test dft-4.7 {the DNL of a step of several codes is against that many LSB} {
    set result [eldtrim::dft::linearity {0 0.0 144 0.144 160 0.1597 304 0.304} 0 304 144 160]
    format %.2f [dict get $result dnl]
} {-0.30}

test dft-4.8 {a step outside the line or going down fails} {
    list [failure {eldtrim::dft::linearity {0 0.0 9 0.9 10 1.0 19 1.9} 0 19 10 9}] \
        [failure {eldtrim::dft::linearity {0 0.0 9 0.9 10 1.0 19 1.9} 0 9 9 10}]
} {{codes 0, 10, 9 and 19 do not make a step inside the line} {codes 0, 9, 10 and 9 do not make a step inside the line}}

test dft-4.6 {an amplitude that falls to full code fails} {
    failure {eldtrim::dft::linearity {0 0.3 127 0.127 128 0.128 255 0.255} 0 255 127 128}
} {the amplitude does not rise from code 0 to code 255}

puts "dft: against ngspice's fourier on one run"
set files [list dft_fourier.sp [eldtrim::handcalc::slurp [file join $cases dft_fourier.sp]]]
set log [eldtrim::kit::run $work dft_fourier.sp $files]
set wave [eldtrim::lo::read_wave [file join $work dft_fourier.txt] {out}]
set ours [eldtrim::dft::harmonics [dict get $wave time] [dict get $wave out] [expr {9 * $period}] $period]

# Read one harmonic's magnitude and phase out of the fourier table
proc fourier_row {log k} {
    if {![regexp -line "^\\s*$k\\s+\\S+\\s+(\\S+)\\s+(\\S+)\\s" $log -> magnitude phase]} {
        error "the fourier table has no harmonic $k"
    }
    return [list $magnitude $phase]
}

# ngspice gives each phase on the sine, 90 degrees ahead of the cosine here
test dft-5.1 {H1 and H3 agree with ngspice's fourier in magnitude and phase} {
    set result {}
    foreach k {1 3} {
        lassign [fourier_row $log $k] magnitude phase
        set phasor [dict get $ours h$k]
        set turn [expr {fmod([degrees $phasor] - ($phase - 90.0) + 540.0, 360.0) - 180.0}]
        lappend result [near [eldtrim::dft::magnitude $phasor] $magnitude 1e-3] [expr {abs($turn) < 0.1}]
    }
    set result
} {1 1 1 1}

cleanupTests
