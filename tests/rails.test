# Rails check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::rails
set cases [file join $root tests cases]
set work build/tests/rails
file delete -force $work
file mkdir $work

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

# Run the command and return its exit code and output
proc run_command {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root eldtrim eldtrim.tcl] rails {*}$args 2>@1} output]
    if {$code} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "the command could not be started: $output"
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Pick one printed figure (rail, own or full) of a cell on a rail
proc printed {output rail cell {figure rail}} {
    if {![regexp -line "^rails: $rail +$cell +rail (\\S+) ohm, own (\\S+) ohm, full (\\S+) ohm at " \
        $output -> figures(rail) figures(own) figures(full)]} {
        error "the run printed no figures of $cell on $rail"
    }
    return $figures($figure)
}

# Read a case netlist
proc case {name} {
    global cases
    eldtrim::rails::read [file join $cases $name]
}

# Write a variant of a case file with pieces of text replaced
proc variant {name args} {
    global cases work
    set text [eldtrim::handcalc::slurp [file join $cases $name]]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "$name does not hold '$old'"
        }
    }
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel [string map $args $text]
    close $channel
    return $path
}

# Options of a command run on the strap case and on the loop case
set strap_options [list --netlist $cases/rails_strap.spice --layout $cases/rails_strap.mag \
    --rules $cases/rails_extract.tech --cells {T0 T1 T2 B3 T9}]
set loop_options [list --netlist $cases/rails_loop.spice --layout $cases/rails_loop.mag \
    --rules $cases/rails_extract.tech --cells {T0 T1 T2 T3 T9}]

# Write extraction rules with TopMetal2 at another sheet resistance, mohm per square
proc rules {mohm} {
    global cases work
    set path [variant rails_extract.tech "metal7            11" "metal7            $mohm"]
    set target [file join $work rails_extract_$mohm.tech]
    file rename -force $path $target
    return $target
}

puts "rails: the solver on networks known by hand"

test rails-1.1 {two resistors in series carry the whole current} {
    set drops [eldtrim::rails::solve {{R1 p a 2.0} {R2 a b 3.0}} p {b 0.5}]
    list [dict get $drops p] [near [dict get $drops a] 1.0] [near [dict get $drops b] 2.5]
} {0.0 1 1}

test rails-1.2 {two resistors in parallel halve} {
    set drops [eldtrim::rails::solve {{R1 p a 2.0} {R2 a p 2.0}} p {a 1.0}]
    near [dict get $drops a] 1.0
} 1

test rails-1.3 {a balanced bridge reads 1 ohm and carries nothing across} {
    set bridge {{R1 p a 1} {R2 p b 1} {R3 a b 1} {R4 a c 1} {R5 b c 1}}
    set drops [eldtrim::rails::solve $bridge p {c 1.0}]
    list [near [dict get $drops c] 1.0] [near [dict get $drops a] 0.5] [near [dict get $drops b] 0.5]
} {1 1 1}

# Nodal analysis by hand: a = 13/21, b = 16/21, c = 61/21 V at 1 A
test rails-1.4 {an unbalanced bridge matches its nodal solution} {
    set bridge {{R1 p a 1} {R2 p b 2} {R3 a b 3} {R4 a c 4} {R5 b c 5}}
    set drops [eldtrim::rails::solve $bridge p {c 1.0}]
    list [near [dict get $drops a] [expr {13.0 / 21}]] [near [dict get $drops b] [expr {16.0 / 21}]] \
        [near [dict get $drops c] [expr {61.0 / 21}]]
} {1 1 1}

test rails-1.5 {two loads superpose} {
    set bridge {{R1 p a 1} {R2 p b 2} {R3 a b 3} {R4 a c 4} {R5 b c 5}}
    set both [eldtrim::rails::solve $bridge p {c 1.0 a 2.0}]
    set first [eldtrim::rails::solve $bridge p {c 1.0}]
    set second [eldtrim::rails::solve $bridge p {a 2.0}]
    lmap node {a b c} {near [dict get $both $node] [expr {[dict get $first $node] + [dict get $second $node]}]}
} {1 1 1}

test rails-1.6 {a 5e14 ohm side branch leaves a milliohm path alone} {
    set drops [eldtrim::rails::solve {{R1 p a 0.001} {R2 a b 5e14} {R3 b c 0.002} {R4 p d 3e13}} p {a 2.0}]
    near [dict get $drops a] 0.002 1e-9
} 1

test rails-1.7 {a load on a piece that no wire joins to the port fails} {
    failure {eldtrim::rails::solve {{R1 p a 1} {R2 b c 1}} p {c 1.0}}
} {node c is not joined to the port p by any wire}

test rails-1.8 {a port that no wire reaches fails} {
    failure {eldtrim::rails::solve {{R1 a b 1}} p {b 1.0}}
} {no wire reaches the port p}

test rails-1.9 {several sets of loads on one elimination match one solve each} {
    set bridge {{R1 p a 1} {R2 p b 2} {R3 a b 3} {R4 a c 4} {R5 b c 5}}
    lassign [eldtrim::rails::solve_each $bridge p {{c 1.0} {a 2.0} {b -0.5 c 0.5}}] first second third
    set same {}
    foreach loads {{c 1.0} {a 2.0} {b -0.5 c 0.5}} drops [list $first $second $third] {
        set alone [eldtrim::rails::solve $bridge p $loads]
        foreach node {a b c} {
            lappend same [near [dict get $drops $node] [dict get $alone $node] 1e-12]
        }
    }
    lsort -unique $same
} 1

# 1 A in at c and out at b leaves the port idle, so a sits at 0 and c - b
# is 1 A through R4 + R5 in parallel with R3 = 5.4 ohm
test rails-1.10 {a current drawn at one node and put back at another leaves the port idle} {
    set bridge {{R1 p a 1} {R2 a b 3} {R3 b c 9} {R4 a c 4} {R5 c d 0.5}}
    set drops [eldtrim::rails::solve $bridge p {c 1.0 b -1.0}]
    list [near [expr {abs([dict get $drops a]) + 1}] 1 1e-12] \
        [near [expr {[dict get $drops c] - [dict get $drops b]}] [expr {1 / (1 / 9.0 + 1 / 7.0)}]]
} {1 1}

puts "rails: reading the extracted netlist"

test rails-2.1 {the pair case is read whole} {
    set netlist [case rails_pair.spice]
    list [llength [dict get $netlist resistors]] [llength [dict get $netlist devices]] \
        [lrange [dict get $netlist ports] end-1 end]
} {7 7 {vdd_pa vss}}

test rails-2.2 {switch terminals leave out gates, bulks and the predriver} {
    eldtrim::rails::switches [case rails_pair.spice]
} {T0 {vdd_pa {vdd_pa__label21xt0 vdd_pa__label21xt2} vss vss__label22xt0} B3 {vdd_pa vdd_pa__label21xt1 vss vss__label22xt1}}

test rails-2.3 {a missing netlist fails} {
    failure {case rails_none.spice}
} "the extracted netlist $cases/rails_none.spice cannot be read (make extract-array writes it)"

test rails-2.4 {a resistor line cut short fails} {
    failure {case rails_garbled.spice}
} "$cases/rails_garbled.spice:7: a resistor needs two nodes and a value: Rw3 vdd_pa__label21xn0 vdd_pa__label21xt2"

test rails-2.5 {a netlist cut off before its .ends fails} {
    failure {case rails_cut.spice}
} "$cases/rails_cut.spice: the subcircuit has no .ends"

test rails-2.6 {a netlist with no switch fails} {
    failure {eldtrim::rails::switches [case rails_no_switch.spice]}
} {no switch transistor was found (a device with one terminal on xt<i>_bp or xb<i>_bp and the other on vdd_pa or vss)}

test rails-2.7 {a cell without its vss terminal fails} {
    failure {eldtrim::rails::switches [case rails_no_vss.spice]}
} {cell T0 has no switch terminal on vss}

test rails-2.8 {a cell without its vdd_pa terminal fails} {
    failure {eldtrim::rails::switches [case rails_no_vdd_pa.spice]}
} {cell B3 has no switch terminal on vdd_pa}

test rails-2.9 {a switch on a vss piece cut off from the port fails} {
    failure {eldtrim::rails::measure [case rails_island.spice] 2.335e-3 {T0 B3}}
} {node vss__label22xt0 is not joined to the port vss by any wire}

test rails-2.10 {a wire from vdd_pa to another net fails} {
    failure {eldtrim::rails::measure [case rails_short.spice] 2.335e-3 {T0 B3}}
} {resistor Rw7 joins vdd_pa to another net (vdd_pa__label21xn0, vdd__label23xt0)}

test rails-2.11 {an element Magic does not write fails} {
    failure {eldtrim::rails::parse ".subckt scpa_array vdd_pa vss\nL1 vdd_pa vss 1n\n.ends\n"}
} {netlist:2: not a line of an extracted netlist: L1 vdd_pa vss 1n}

test rails-2.12 {a resistor of zero or of nan ohm fails} {
    list [failure {eldtrim::rails::parse ".subckt scpa_array vdd_pa vss\nR1 vdd_pa vdd_pa__a 0\n.ends\n"}] \
        [failure {eldtrim::rails::parse ".subckt scpa_array vdd_pa vss\nR1 vdd_pa vdd_pa__a nan\n.ends\n"}]
} {{netlist:2: resistor R1 has no positive value in ohm: 0} {netlist:2: resistor R1 has no positive value in ohm: nan}}

test rails-2.13 {a subcircuit without the vss port fails} {
    failure {eldtrim::rails::parse ".subckt scpa_array vdd_pa vdd\n.ends\n"}
} {netlist: scpa_array has no port vss}

test rails-2.14 {a transistor with three nodes fails} {
    failure {eldtrim::rails::parse ".subckt scpa_array vdd_pa vss\nX1 xt0_bp g vdd_pa sg13_lv_pmos w=1u\n.ends\n"}
} {netlist:2: transistor X1 has 3 nodes, not 4}

puts "rails: the cells' figures"

# By hand, in units of I / 255: 1 A at T0 alone puts 0.5 ohm on n0 and so
# on B3's branch, and the same holds the other way round, so both cells
# meet the rail at n0. vdd_pa: rail 24 * 0.5 = 12 for both, own 2.0 - 0.5
# and 1.5 - 0.5 ohm, full 36 (T0's 3 ohm finger) and 20. vss: rail
# 24 * 0.25 = 6, own 1.5 and 0.75 ohm, full 30 and 12.
test rails-3.1 {the pair's rail, own and full figures match the hand figures} {
    set result [eldtrim::rails::measure [case rails_pair.spice] 2.335e-3 {T0 B3}]
    set figures {}
    foreach rail {vdd_pa vss} expected {{T0 {12 1.5 36} B3 {12 1.0 20}} {T0 {6 1.5 30} B3 {6 0.75 12}}} {
        dict for {cell hand} $expected {
            lassign $hand rail_units own full_units
            set found [dict get $result $rail cells $cell]
            lappend figures [near [dict get $found rail] [expr {$rail_units / 255.0}]] \
                [near [dict get $found own] $own] [near [dict get $found full] [expr {$full_units / 255.0}]]
        }
    }
    list [lsort -unique $figures] [dict get $result vdd_pa cells T0 node]
} {1 vdd_pa__label21xt2}

# By hand for rails_chain.spice, in units of I / 255. vdd_pa: 1 A at B3
# puts 0.75 ohm on T0's worse finger and 1.75 on B3; 1 A at T0 puts 2.125
# on T0 and 0.625 on B3. Rail T0 = 24 * 0.75 = 18, B3 = 24 * 0.625 = 15,
# own T0 = 1.375 and B3 = 1.125 ohm, full T0 = 40 and B3 = 24. vss: 1 A at
# T0 puts 2.25 on T0 and 0.75 on B3's worse finger; 1 A at B3 puts 1.0 on
# B3 and 0.5 on T0. Rail T0 = 12, B3 = 18, own 1.75 and 0.25 ohm, full T0
# = 40 and B3 = 20, so vss's worst cell by full would be T0.
set chain_figures {vdd_pa {T0 {18 1.375 40} B3 {15 1.125 24}} vss {T0 {12 1.75 40} B3 {18 0.25 20}}}

test rails-3.2 {the chain's figures match the hand figures} {
    set result [eldtrim::rails::measure [case rails_chain.spice] 2.335e-3 {T0 B3}]
    set figures {}
    dict for {rail expected} $chain_figures {
        dict for {cell hand} $expected {
            lassign $hand rail_units own full_units
            set found [dict get $result $rail cells $cell]
            lappend figures [near [dict get $found rail] [expr {$rail_units / 255.0}]] \
                [near [dict get $found own] $own] [near [dict get $found full] [expr {$full_units / 255.0}]]
        }
    }
    lsort -unique $figures
} 1

test rails-3.3 {the worst cell goes by the rail figure, T0 first on vdd_pa and B3 on vss} {
    set result [eldtrim::rails::measure [case rails_chain.spice] 2.335e-3 {T0 B3}]
    list [dict get $result vdd_pa worst] [dict get $result vss worst]
} {T0 B3}

test rails-3.4 {the worst cell is the same with the cells taken the other way round} {
    set result [eldtrim::rails::measure [case rails_chain.spice] 2.335e-3 {B3 T0}]
    list [dict get $result vdd_pa worst] [dict get $result vss worst]
} {T0 B3}

test rails-3.5 {the figures do not depend on the current} {
    set same {}
    foreach {name cells} {rails_strap.spice {T0 T1 T2 B3 T9} rails_loop.spice {T0 T1 T2 T3 T9}} {
        set small [eldtrim::rails::measure [case $name] 2.335e-3 $cells]
        set large [eldtrim::rails::measure [case $name] 1.0 $cells]
        foreach rail {vdd_pa vss} {
            foreach cell $cells {
                foreach figure {rail own full} {
                    lappend same [near [dict get $small $rail cells $cell $figure] \
                        [dict get $large $rail cells $cell $figure] 1e-12]
                }
            }
        }
    }
    lsort -unique $same
} 1

test rails-3.6 {a cell asked for but not in the netlist fails} {
    failure {eldtrim::rails::measure [case rails_pair.spice] 2.335e-3 {T0 T1 B3}}
} {no switch of cell T1 was found}

test rails-3.7 {a cell in the netlist but not asked for fails} {
    failure {eldtrim::rails::measure [case rails_pair.spice] 2.335e-3 {T0}}
} {a switch of cell B3 was found, which is not among the cells checked (T0)}

test rails-3.8 {a current of zero fails} {
    failure {eldtrim::rails::measure [case rails_pair.spice] 0 {T0 B3}}
} {the array's current must be above zero: 0}

test rails-3.9 {a single cell has no shared rail and fails} {
    set netlist [eldtrim::rails::parse [string map {"X3 " "*X3 " "X4 " "*X4 "} \
        [eldtrim::handcalc::slurp [file join $cases rails_pair.spice]]]]
    failure {eldtrim::rails::measure $netlist 2.335e-3 {T0}}
} {the rail figure needs at least two cells, not 1}

puts "rails: the command"

# T0's rail is 24 * (0.5 + r) / 255 for a second vdd_pa piece of r ohm; its
# full figure, (12 + 16 r + 24) / 255, is over 0.15 ohm and is not judged
test rails-4.1 {a worst rail just under 0.15 ohm passes} {
    lassign [run_command --netlist $cases/rails_under.spice --cells {T0 B3} --hand 0] code output
    list $code [printed $output vdd_pa T0] [printed $output vdd_pa T0 full] [lindex [split $output \n] end]
} {0 0.14998 0.20979 {rails: pass}}

test rails-4.2 {a worst rail just past 0.15 ohm fails after every figure is printed} {
    lassign [run_command --netlist $cases/rails_over.spice --cells {T0 B3} --hand 0] code output
    list $code [printed $output vss B3] [lindex [split $output \n] end]
} {1 0.07059 {rails: FAIL: vdd_pa reaches 0.15002 ohm at T0, above 0.15 ohm}}

test rails-4.3 {a missing netlist fails the command} {
    run_command --netlist $cases/rails_none.spice --hand 0
} [list 1 "eldtrim rails: the extracted netlist $cases/rails_none.spice cannot be read (make extract-array writes it)"]

test rails-4.4 {an unknown option fails the command} {
    lindex [run_command --corner tt] 0
} 1

test rails-4.5 {an option without a value or a bad --hand fails} {
    list [failure {eldtrim::rails::options {--netlist}}] [failure {eldtrim::rails::options {--hand 2}}]
} {{option '--netlist' has no value} {--hand takes 0 or 1, not '2'}}

test rails-4.6 {the hot corner scales the worst rail figure by its metals' temperature coefficient} {
    lassign [run_command --netlist $cases/rails_under.spice --cells {T0 B3} --hand 0] code output
    regexp -line {^rails: vdd_pa slow_hot estimate (\S+) ohm at T0 \((\S+) times tt for 3800 ppm/K at 125 C\), (\S+) } \
        $output -> ohm scale verdict
    list $code [near $ohm [expr {(1 + 3800e-6 * 98) * 24 * 1.5935 / 255}] 1e-4] $scale $verdict
} {0 1 1.372 above}

test rails-4.7 {the command says when the hand check was not run} {
    lassign [run_command --netlist $cases/rails_pair.spice --cells {T0 B3} --hand 0] code output
    regexp -line -inline {^rails: strap.*$} $output
} {{rails: strap hand check not run (--hand 0)}}

test rails-4.8 {the command prints the worst cell of each rail by its rail figure} {
    lassign [run_command --netlist $cases/rails_chain.spice --cells {T0 B3} --hand 0] code output
    list $code {*}[regexp -all -line -inline {^rails: \S+ +worst cell .*$} $output]
} {0 {rails: vdd_pa worst cell T0, rail 0.07059 ohm, limit 0.15 ohm} {rails: vss    worst cell B3, rail 0.07059 ohm, limit 0.15 ohm}}

puts "rails: the strap hand check"

test rails-5.1 {the sheet resistance comes from the typical block} {
    list [eldtrim::rails::sheet $cases/rails_extract.tech metal7] [eldtrim::rails::sheet $cases/rails_extract.tech metal1]
} {0.011 0.11}

test rails-5.2 {the kit gives TopMetal2 11 mohm per square} {
    eldtrim::rails::sheet [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech] metal7
} 0.011

test rails-5.3 {rules without the metal fail} {
    failure {eldtrim::rails::sheet $cases/rails_extract.tech metal5}
} "$cases/rails_extract.tech gives no typical sheet resistance of metal5"

test rails-5.4 {the drawn switches come back in um} {
    set drawn [eldtrim::rails::drawn $cases/rails_strap.mag]
    list [dict get $drawn switches B3] [dict get $drawn switches T9 mirrored] [llength [dict get $drawn rectangles]]
} {{kind scpa_switch_k8 x 30.0 y 0.0 mirrored 0 width 6.0 height 15.0} 1 10}

test rails-5.5 {a strap's width joins touching TopMetal2 and TopVia2 but not a separate piece} {
    set rectangles [dict get [eldtrim::rails::drawn $cases/rails_strap.mag] rectangles]
    list [eldtrim::rails::crossing $rectangles 19.0 20.0] [eldtrim::rails::crossing $rectangles 19.0 0.0] \
        [eldtrim::rails::crossing $rectangles 19.0 32.0] [failure {eldtrim::rails::crossing $rectangles 19.0 28.5}]
} {15.0 10.0 5.0 {no TopMetal2 crosses x = 19.0 um at y = 28.5 um}}

# 1 A from T0 to B3 runs through 0.0088 ohm of vdd_pa and 0.0132 ohm of vss
# between T1 and T2, whose straps are 10 um long, 15 and 10 um wide. The
# verticals stand on the left only, so the loop is open.
test rails-5.6 {the strap check reads the stretch between the second and second-to-last switches} {
    set result [eldtrim::rails::strap_check [case rails_strap.spice] [eldtrim::rails::drawn $cases/rails_strap.mag] 0.011]
    set figures {}
    foreach rail {vdd_pa vss} {
        dict with result $rail {}
        lappend figures $first $near $middle $last $length $narrowest $loop $share \
            [near $solved [dict get {vdd_pa 0.0088 vss 0.0132} $rail]] \
            [near $hand [dict get {vdd_pa 0.00733333333333 vss 0.011} $rail] 1e-9]
    }
    set figures
} {T0 T1 T2 B3 10.0 15.0 {} 1.0 1 1 T0 T1 T2 B3 10.0 10.0 {} 1.0 1 1}

# By hand for rails_loop.mag, in squares of 10 um wide strap unless told.
# vdd_pa: the direct strap from T0 (x = 4 um) to T3 (34 um) is 3 squares.
# The way round runs from T0 to the left vertical's centre at -20 um (2.4),
# up that 10 um wide vertical from the bottom strap's centre at 20 um to
# the top strap's at 83 um (6.3), along the top strap to the right
# vertical at 60 um (8.0), down it (6.3) and back to T3 (2.6), 25.6 in all.
# I_direct = 25.6 / 28.6 = 128 / 143 = 0.8951 and the hand figure is
# 0.011 * 1 * 128 / 143 = 0.009846 ohm over the 1 square from T1 to T2.
# vss: verticals 5 um wide at -32.5 and 72.5 um, straps at 0 and 100 um,
# so the way round is 3.65 + 20 + 10.5 + 20 + 3.85 = 58 squares against
# 3, I_direct = 58 / 61 = 0.9508 and the hand figure 0.010459 ohm. The
# netlist draws every wire at 1.2 times 11 mohm per square, so the solve
# reads 1.2 times the hand figure on both rails.
test rails-5.7 {the strap check splits the current between the strap and the loop by hand} {
    set result [eldtrim::rails::strap_check [case rails_loop.spice] [eldtrim::rails::drawn $cases/rails_loop.mag] 0.011]
    set figures {}
    foreach rail {vdd_pa vss} loop_squares {25.6 58.0} share {0.895104895105 0.950819672131} {
        lappend figures [dict get $result $rail first] [dict get $result $rail last] \
            [near [dict get $result $rail direct] 3.0] [near [dict get $result $rail loop] $loop_squares] \
            [near [dict get $result $rail share] $share 1e-11] \
            [near [dict get $result $rail hand] [expr {0.011 * $share}] 1e-11] \
            [near [dict get $result $rail solved] [expr {1.2 * 0.011 * $share}] 1e-9]
    }
    set figures
} {T0 T3 1 1 1 1 1 T0 T3 1 1 1 1 1}

# B3 meets the vss strap where T2 does, 0.0552 ohm from the port, and the
# strap is a tree, so its rail is (0.03 * 16 + 0.042 * 16 + 0.0552 * 24) / 255
test rails-5.8 {the command passes the strap case and the loop case at 1.2 times the hand figure} {
    lassign [run_command {*}$strap_options] strap_code strap_output
    lassign [run_command {*}$loop_options] loop_code loop_output
    list $strap_code [regexp -all -line {^rails: (vdd_pa|vss) +strap T1 to T2, 1 A from T0 to B3: .*1\.000 of the current direct by no loop\), ratio 1\.200$} $strap_output] \
        [printed $strap_output vss B3] [lindex [split $strap_output \n] end] \
        $loop_code [regexp -all -line {^rails: (vdd_pa|vss) +strap T1 to T2, 1 A from T0 to T3: .* ratio 1\.200$} $loop_output] \
        [regexp -inline -line {0\.895 of the current direct by 3\.00 sq direct, 25\.60 sq round} $loop_output]
} {0 2 0.00971 {rails: pass} 0 2 {{0.895 of the current direct by 3.00 sq direct, 25.60 sq round}}}

test rails-5.9 {a hand figure twice or half the solved strap fails} {
    lassign [run_command {*}$strap_options --rules $cases/rails_extract_double.tech] double_code double_output
    lassign [run_command {*}$strap_options --rules $cases/rails_extract_half.tech] half_code half_output
    list $double_code [lindex [split $double_output \n] end] $half_code [lindex [split $half_output \n] end]
} {1 {rails: FAIL: the vdd_pa strap solves to 0.600 times its hand figure, outside 0.90 to 1.70; the vss strap solves to 0.600 times its hand figure, outside 0.90 to 1.70} 1 {rails: FAIL: the vdd_pa strap solves to 2.400 times its hand figure, outside 0.90 to 1.70; the vss strap solves to 2.400 times its hand figure, outside 0.90 to 1.70}}

test rails-5.10 {a missing layout fails the command} {
    run_command {*}$strap_options --layout $cases/rails_none.mag
} [list 1 "eldtrim rails: $cases/rails_none.mag cannot be read"]

test rails-5.11 {a bottom row of three switches fails} {
    set layout [variant rails_strap.mag "transform 1 0 6000 0 1 0" "transform 1 0 6000 0 -1 14000"]
    failure {eldtrim::rails::strap_check [case rails_strap.spice] [eldtrim::rails::drawn $layout] 0.011}
} {the bottom row holds 3 switches, too few for the strap check}

test rails-5.12 {a layout without its magscale fails} {
    set layout [variant rails_strap.mag "magscale 1 2\n" ""]
    failure {eldtrim::rails::drawn $layout}
} "$work/rails_strap.mag has no magscale line"

# The loop case solves to 1.2 times 11 mohm per square, so a sheet of s
# mohm per square reads 13.2 / s: 14.66 gives 0.9004 and 14.67 gives 0.8998,
# 7.77 gives 1.6988 and 7.76 gives 1.7010
test rails-5.13 {a strap just inside either end of the band passes} {
    set codes {}
    foreach mohm {14.66 7.77} {
        lappend codes [lindex [run_command {*}$loop_options --rules [rules $mohm]] 0]
    }
    set codes
} {0 0}

test rails-5.14 {a strap just past either end of the band fails} {
    set lines {}
    foreach mohm {14.67 7.76} {
        lassign [run_command {*}$loop_options --rules [rules $mohm]] code output
        lappend lines $code [lindex [split $output \n] end]
    }
    set lines
} {1 {rails: FAIL: the vdd_pa strap solves to 0.900 times its hand figure, outside 0.90 to 1.70; the vss strap solves to 0.900 times its hand figure, outside 0.90 to 1.70} 1 {rails: FAIL: the vdd_pa strap solves to 1.701 times its hand figure, outside 0.90 to 1.70; the vss strap solves to 1.701 times its hand figure, outside 0.90 to 1.70}}

test rails-5.15 {a solve that turns the drop round fails} {
    set netlist [variant rails_strap.spice "Rw5 vdd_pa__label21xn1 vdd_pa__label21xt1" "Rw5 vdd_pa__label21xn2 vdd_pa__label21xt1" \
        "Rw6 vdd_pa__label21xn2 vdd_pa__label21xt2" "Rw6 vdd_pa__label21xn1 vdd_pa__label21xt2"]
    lassign [run_command {*}$strap_options --netlist $netlist] code output
    list $code [lindex [split $output \n] end]
} {1 {rails: FAIL: the vdd_pa strap solves to -1.200 times its hand figure, outside 0.90 to 1.70}}

test rails-5.16 {the verticals are found on both sides, inner vdd_pa and outer vss, and a stray piece is left out} {
    set drawn [eldtrim::rails::drawn $cases/rails_loop.mag]
    eldtrim::rails::verticals [dict get $drawn rectangles] 0.0 38.0 20.0 80.0
} {left {vdd_pa {-25.0 -15.0} vss {-35.0 -30.0}} right {vdd_pa {55.0 65.0} vss {70.0 75.0}}}

test rails-5.17 {one vertical on a side fails} {
    set layout [variant rails_loop.mag "rect 11000 5000 13000 15600\n" ""]
    failure {eldtrim::rails::strap_check [case rails_loop.spice] [eldtrim::rails::drawn $layout] 0.011}
} {the layout has 1 TopMetal2 verticals on the right of the rows, not none or two}

test rails-5.18 {a vertical that stops short of its top strap's centre fails} {
    set layout [variant rails_loop.mag "rect -5000 15600 13000 17600" "rect -5000 15600 11000 17600" \
        "rect 11000 5000 13000 15600" "rect 11000 5000 13000 16400"]
    failure {eldtrim::rails::strap_check [case rails_loop.spice] [eldtrim::rails::drawn $layout] 0.011}
} {the vdd_pa vertical at x = 60.0 um does not join the vdd_pa straps at y = 20.0 and 83.0 um}

test rails-5.19 {a layout without a top row fails} {
    set layout [variant rails_strap.mag "transform 1 0 0 0 -1 14000" "transform 1 0 0 0 1 14000"]
    failure {eldtrim::rails::strap_check [case rails_strap.spice] [eldtrim::rails::drawn $layout] 0.011}
} {the layout has no top row of mirrored switches, so the straps' loop cannot be traced}

cleanupTests
