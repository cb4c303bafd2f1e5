# Supply rails of the extracted array

package require eldtrim::handcalc
package require eldtrim::kit

namespace eval ::eldtrim::rails {
    variable netlist build/extracted/scpa_array.spice
    variable layout build/mag/scpa_array.mag
    variable limits signoff/scpa.limits.toml
    variable limit 0.15

    # Array's share of the full-code vdd_pa current, from the schematic block at tt
    variable current [expr {9.34e-3 / 4}]

    # Units of each cell
    variable units {T0 16 T1 16 T2 16 T3 16 T4 16 T5 16 T6 16 T7 16 T8 16 T9 16 T10 16
        T11 16 T12 16 T13 16 T14 16 B0 1 B1 2 B2 4 B3 8}
    variable total 255

    # Port of each rail and the switch device that draws from it
    variable rails {vdd_pa sg13_lv_pmos vss sg13_lv_nmos}

    # Temperature coefficients of the metals' sheet resistance, 1/K about 27 C
    # From section 2.13 of the kit's SG13G2_os_process_spec.pdf (Rev. 1.2):
    # Metal1 3400, Metal2 to Metal5 3500, TopMetal1 3700 and TopMetal2
    # 3800 ppm/K. The extracted netlist does not say which layer a resistor
    # lies on, so the largest of them scales the whole rail.
    variable temperature_coefficient 3800e-6

    # Magic's lambda in the kit's tech file, um
    variable lambda 0.01

    # Accepted ratios of a solved strap to its hand figure
    # Magic's network gives each stretch of the array's row straps 1.43
    # (vdd_pa) and 1.67 (vss) times the sheet resistance over the drawn
    # width, so the band reaches up to 1.7. A solve that halved, doubled or
    # turned the drop round would still fall outside it.
    variable hand_band {0.9 1.7}
}

# Net of a piece of an extracted net
proc ::eldtrim::rails::net_of {node} {
    set cut [string first __ $node]
    if {$cut < 0} {
        return $node
    }
    return [string range $node 0 [expr {$cut - 1}]]
}

# Value of a key in a dict of numbers, zero when it is absent
proc ::eldtrim::rails::entry {values key} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return 0.0
}

# Read the resistors and transistors of an extracted scpa_array
# Every line must be a comment, the subcircuit's own lines or an R, C or X
# element as Magic writes them, so that a cut or garbled file is refused.
proc ::eldtrim::rails::parse {text {name netlist}} {
    set lines {}
    set count 0
    foreach line [split $text "\n"] {
        incr count
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$name:$count: a continuation line comes first"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $count $line]
    }

    set ports {}
    set state before
    set resistors {}
    set devices {}
    foreach item $lines {
        lassign $item count line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "$name:$count: a second .subckt"
            }
            if {[lindex $words 1] ne "scpa_array"} {
                error "$name:$count: the subcircuit is [lindex $words 1], not scpa_array"
            }
            set ports [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "$name:$count: .ends outside the subcircuit"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            error "$name:$count: not inside the subcircuit: $line"
        }
        switch -regexp -- $first {
            {^r} {
                if {[llength $words] != 4} {
                    error "$name:$count: a resistor needs two nodes and a value: $line"
                }
                lassign $words element first_node second_node value
                if {[catch {::eldtrim::handcalc::positive $value "value"}]} {
                    error "$name:$count: resistor $element has no positive value in ohm: $value"
                }
                lappend resistors [list $element $first_node $second_node [expr {double($value)}]]
            }
            {^c} {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "$name:$count: a capacitor needs two nodes and a value: $line"
                }
            }
            {^x} {
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} {
                    error "$name:$count: an instance needs nodes and a model: $line"
                }
                set model [lindex $positional end]
                set nodes [lrange $positional 0 end-1]
                if {$model in {sg13_lv_pmos sg13_lv_nmos} && [llength $nodes] != 4} {
                    error "$name:$count: transistor [lindex $words 0] has [llength $nodes] nodes, not 4"
                }
                lappend devices [list [lindex $words 0] $model $nodes]
            }
            default {
                error "$name:$count: not a line of an extracted netlist: $line"
            }
        }
    }
    if {$state eq "before"} {
        error "$name holds no .subckt scpa_array"
    }
    if {$state ne "after"} {
        error "$name: the subcircuit has no .ends"
    }
    foreach port {vdd_pa vss} {
        if {$port ni $ports} {
            error "$name: scpa_array has no port $port"
        }
    }
    return [dict create ports $ports resistors $resistors devices $devices]
}

# Read an extracted netlist from a file
proc ::eldtrim::rails::read {path} {
    if {![file readable $path]} {
        error "the extracted netlist $path cannot be read (make extract-array writes it)"
    }
    return [parse [::eldtrim::handcalc::slurp $path] $path]
}

# Resistors whose two nodes lie on one net
# A resistor from the net to another net would mean a short in the extraction.
proc ::eldtrim::rails::wires {netlist net} {
    set found {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor element first second value
        set inside [expr {([net_of $first] eq $net) + ([net_of $second] eq $net)}]
        if {$inside == 1} {
            error "resistor $element joins $net to another net ($first, $second)"
        }
        if {$inside == 2} {
            lappend found $resistor
        }
    }
    if {[llength $found] == 0} {
        error "the netlist has no wire resistor on $net"
    }
    return $found
}

# Cell of a bottom-plate net, or an empty string
proc ::eldtrim::rails::cell_of {net} {
    if {[regexp {^xt(\d+)_bp$} $net -> index]} {
        return T$index
    }
    if {[regexp {^xb(\d+)_bp$} $net -> index]} {
        return B$index
    }
    return ""
}

# Switch-stage terminals of each cell on each rail
# Returns cell -> rail -> list of nodes. A transistor of the rail's model is
# a switch when one of its drain and source lies on a cell's bottom plate and
# the other on the rail; its gate and bulk are left out.
proc ::eldtrim::rails::switches {netlist} {
    variable rails
    variable units
    set found [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device element model nodes
        dict for {rail kind} $rails {
            if {$model ne $kind} {
                continue
            }
            lassign $nodes drain gate source bulk
            foreach {plate supply} [list $drain $source $source $drain] {
                set cell [cell_of [net_of $plate]]
                if {$cell eq "" || [net_of $supply] ne $rail} {
                    continue
                }
                if {![dict exists $units $cell]} {
                    error "transistor $element drives $cell, which the array does not have"
                }
                set known [expr {[dict exists $found $cell $rail] ? [dict get $found $cell $rail] : {}}]
                if {$supply ni $known} {
                    dict set found $cell $rail [linsert $known end $supply]
                }
            }
        }
    }
    if {[dict size $found] == 0} {
        error "no switch transistor was found (a device with one terminal on xt<i>_bp or xb<i>_bp and the other on vdd_pa or vss)"
    }
    dict for {cell terminals} $found {
        foreach rail [dict keys $rails] {
            if {![dict exists $terminals $rail]} {
                error "cell $cell has no switch terminal on $rail"
            }
        }
    }
    return $found
}

# Solve a resistive rail for the drop at each node, once for each set of loads
# Each set of loads is node -> current drawn out of the rail, in A; the
# port is held at zero. Returns one dict of node drops for each set. Nodes
# are eliminated fewest neighbours first, which keeps the fill-in of a strap
# network small, and every set rides on the one elimination.
# Each node keeps its conductances to its neighbours and to the port, all
# positive, and its pivot is their sum. A pivot taken as the difference of
# a stored diagonal and the eliminated share cancelled to zero where a
# 5e14 ohm resistor met a milliohm wire.
proc ::eldtrim::rails::solve_each {resistors port load_sets} {
    # Join the nodes that the wires reach from the port
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor element first second value
        if {$first eq $second} {
            continue
        }
        dict lappend links $first [list $second [expr {1.0 / $value}]]
        dict lappend links $second [list $first [expr {1.0 / $value}]]
    }
    if {![dict exists $links $port]} {
        error "no wire reaches the port $port"
    }
    set reached [dict create $port 1]
    set queue [list $port]
    while {[llength $queue]} {
        set node [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        foreach link [dict get $links $node] {
            set other [lindex $link 0]
            if {![dict exists $reached $other]} {
                dict set reached $other 1
                lappend queue $other
            }
        }
    }
    foreach loads $load_sets {
        dict for {node amps} $loads {
            if {![dict exists $reached $node]} {
                error "node $node is not joined to the port $port by any wire"
            }
        }
    }

    # Conductances of the free nodes
    set count [llength $load_sets]
    set zeros [lrepeat $count 0.0]
    array set row {}
    array set ground {}
    array set right {}
    dict for {node -} $reached {
        if {$node eq $port} {
            continue
        }
        set row($node) [dict create]
        set ground($node) 0.0
        set right($node) $zeros
        foreach link [dict get $links $node] {
            lassign $link other conductance
            if {$other eq $port} {
                set ground($node) [expr {$ground($node) + $conductance}]
            } else {
                dict set row($node) $other [expr {[entry $row($node) $other] + $conductance}]
            }
        }
    }
    set index 0
    foreach loads $load_sets {
        dict for {node amps} $loads {
            if {$node ne $port} {
                lset right($node) $index [expr {[lindex $right($node) $index] + $amps}]
            }
        }
        incr index
    }

    # Eliminate the nodes, fewest neighbours first
    array set bucket {}
    foreach node [array names row] {
        dict set bucket([dict size $row($node)]) $node 1
    }
    set order {}
    set left [array size row]
    set smallest 0
    while {$left > 0} {
        while {![info exists bucket($smallest)] || [dict size $bucket($smallest)] == 0} {
            incr smallest
        }
        set node [lindex [dict keys $bucket($smallest)] 0]
        dict unset bucket($smallest) $node
        set neighbours $row($node)
        set pivot $ground($node)
        dict for {other conductance} $neighbours {
            set pivot [expr {$pivot + $conductance}]
        }
        if {$pivot <= 0} {
            error "the rail's matrix is singular at node $node"
        }
        lappend order [list $node $neighbours $pivot $right($node)]
        unset row($node)
        incr left -1
        dict for {first g_first} $neighbours {
            set before [dict size $row($first)]
            dict unset row($first) $node
            set share [expr {$g_first / $pivot}]
            set ground($first) [expr {$ground($first) + $share * $ground($node)}]
            set right($first) [lmap mine $right($first) theirs $right($node) {expr {$mine + $share * $theirs}}]
            dict for {second g_second} $neighbours {
                if {$second ne $first} {
                    dict set row($first) $second [expr {[entry $row($first) $second] + $share * $g_second}]
                }
            }
            set after [dict size $row($first)]
            if {$after != $before} {
                dict unset bucket($before) $first
                dict set bucket($after) $first 1
                if {$after < $smallest} {
                    set smallest $after
                }
            }
        }
    }

    # Substitute back
    set levels [dict create $port $zeros]
    foreach step [lreverse $order] {
        lassign $step node neighbours pivot values
        dict for {other conductance} $neighbours {
            set values [lmap mine $values theirs [dict get $levels $other] {expr {$mine + $conductance * $theirs}}]
        }
        dict set levels $node [lmap value $values {expr {$value / $pivot}}]
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set drops [dict create]
        dict for {node values} $levels {
            dict set drops $node [lindex $values $index]
        }
        lappend result $drops
    }
    return $result
}

# Solve a resistive rail for the drop at each node under one set of loads
proc ::eldtrim::rails::solve {resistors port loads} {
    return [lindex [solve_each $resistors $port [list $loads]] 0]
}

# Worst drop over a cell's terminals in one solve
proc ::eldtrim::rails::peak {drops nodes} {
    set worst ""
    foreach node $nodes {
        set drop [dict get $drops $node]
        if {$worst eq "" || $drop > [lindex $worst 0]} {
            set worst [list $drop $node]
        }
    }
    return $worst
}

# Rail figures of every cell on every rail
# Each cell k draws I_k = I * units / 255, split evenly over its switch
# terminals, and R_kj is the drop at k's worst terminal per ampere drawn at
# cell j alone. Three figures come back for each cell:
#   rail  (sum over j != k of R_kj * I_j + I_k * max over j != k of R_kj) / I,
#         the drop where k meets the rail that it shares with other cells
#   own   R_kk - max over j != k of R_kj, in ohm, the cell's own wiring
#         down to its transistors, which carries its current alone
#   full  the drop at k's worst terminal with every cell drawing, over I
# Rail and full do not depend on I, because the rails are linear.
proc ::eldtrim::rails::measure {netlist current {cells {}}} {
    variable rails
    variable units
    set current [::eldtrim::handcalc::positive $current "the array's current"]
    set terminals [switches $netlist]
    if {[llength $cells] == 0} {
        set cells [dict keys $units]
    }
    foreach cell $cells {
        if {![dict exists $units $cell]} {
            error "$cell is not a cell of the array"
        }
        if {![dict exists $terminals $cell]} {
            error "no switch of cell $cell was found"
        }
    }
    dict for {cell -} $terminals {
        if {$cell ni $cells} {
            error "a switch of cell $cell was found, which is not among the cells checked ([join $cells])"
        }
    }
    if {[llength $cells] < 2} {
        error "the rail figure needs at least two cells, not [llength $cells]"
    }

    set result [dict create]
    dict for {rail -} $rails {
        # Load one ampere at each cell alone, then every cell at its share
        set load_sets {}
        set whole [dict create]
        foreach cell $cells {
            set nodes [dict get $terminals $cell $rail]
            set alone [dict create]
            foreach node $nodes {
                dict set alone $node [expr {[entry $alone $node] + 1.0 / [llength $nodes]}]
                dict set whole $node [expr {[entry $whole $node] + $current * [fraction $cell] / [llength $nodes]}]
            }
            lappend load_sets $alone
        }
        lappend load_sets $whole
        set solutions [solve_each [wires $netlist $rail] $rail $load_sets]

        set worst ""
        foreach cell $cells {
            set nodes [dict get $terminals $cell $rail]
            set shared ""
            set sum 0.0
            foreach other $cells solution [lrange $solutions 0 end-1] {
                set transfer [lindex [peak $solution $nodes] 0]
                if {$other eq $cell} {
                    set self $transfer
                    continue
                }
                set sum [expr {$sum + $transfer * [fraction $other]}]
                if {$shared eq "" || $transfer > $shared} {
                    set shared $transfer
                }
            }
            lassign [peak [lindex $solutions end] $nodes] drop node
            set figures [dict create rail [expr {$sum + [fraction $cell] * $shared}] own [expr {$self - $shared}] \
                full [expr {$drop / $current}] node $node nodes [llength $nodes]]
            dict set result $rail cells $cell $figures
            if {$worst eq "" || [dict get $figures rail] > [dict get $result $rail cells $worst rail]} {
                set worst $cell
            }
        }
        dict set result $rail worst $worst
    }
    return $result
}

# Share of the array's current that a cell draws
proc ::eldtrim::rails::fraction {cell} {
    variable units
    variable total
    return [expr {[dict get $units $cell] / double($total)}]
}

# Read the sheet resistance of a metal from Magic's extraction rules, ohm per square
# The first block of the default style is taken, in which the kit gives
# typical values in milliohm per square.
proc ::eldtrim::rails::sheet {path layer} {
    set text [::eldtrim::handcalc::slurp $path]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "variants"} {
            set inside [expr {"()" in [split [join [lrange $words 1 end] ""] ,]}]
            continue
        }
        if {$inside && [lindex $words 0] eq "resist" && [regexp "^\\(\[^)\]*\\)/$layer\$" [lindex $words 1]]} {
            set value [::eldtrim::handcalc::positive [lindex $words 2] "sheet resistance of $layer in $path"]
            return [expr {$value / 1000.0}]
        }
    }
    error "$path gives no typical sheet resistance of $layer"
}

# Read the switch cells' origins and the TopMetal2 rectangles of the drawn array
# Lengths come back in um.
proc ::eldtrim::rails::drawn {path} {
    variable lambda
    set text [::eldtrim::handcalc::slurp $path]
    if {![regexp -line {^tech ihp-sg13g2$} $text]} {
        error "$path is not a layout of the ihp-sg13g2 kit"
    }
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        error "$path has no magscale line"
    }
    set unit [expr {$lambda * $numerator / double($denominator)}]
    set switches [dict create]
    set rectangles {}
    set layer ""
    set use ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^use (scpa_switch_k\d+)\s+XS_(\S+)} $line -> kind cell]} {
            set use [list $kind $cell]
            continue
        }
        if {$use ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> a b c d e f]} {
            lassign $use kind cell
            dict set switches $cell [dict create kind $kind x [expr {$c * $unit}] y [expr {$f * $unit}] \
                mirrored [expr {$e < 0}]]
            continue
        }
        if {$use ne "" && [regexp {^box (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            lassign $use kind cell
            dict set switches $cell width [expr {($x2 - $x1) * $unit}]
            dict set switches $cell height [expr {($y2 - $y1) * $unit}]
            set use ""
            continue
        }
        if {$layer in {metal7 via6} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            lappend rectangles [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    if {[dict size $switches] == 0} {
        error "$path places no switch cell"
    }
    if {[llength $rectangles] == 0} {
        error "$path has no TopMetal2"
    }
    return [dict create switches $switches rectangles $rectangles]
}

# Extent of the TopMetal2 that the line x = position (or y = position) cuts through the point at, um
# Returns the low and high ends of the touching pieces along the line.
proc ::eldtrim::rails::span {rectangles line position at} {
    set spans {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$line eq "x" && $x1 <= $position && $position <= $x2} {
            lappend spans [list $y1 $y2]
        } elseif {$line eq "y" && $y1 <= $position && $position <= $y2} {
            lappend spans [list $x1 $x2]
        }
    }
    set low $at
    set high $at
    set grown 1
    set touched 0
    while {$grown} {
        set grown 0
        foreach span $spans {
            lassign $span a b
            if {$a <= $high + 1e-6 && $b >= $low - 1e-6} {
                set touched 1
                if {$a < $low - 1e-6 || $b > $high + 1e-6} {
                    set low [expr {min($low, $a)}]
                    set high [expr {max($high, $b)}]
                    set grown 1
                }
            }
        }
    }
    if {!$touched} {
        set other [expr {$line eq "x" ? "y" : "x"}]
        error "no TopMetal2 crosses $line = $position um at $other = $at um"
    }
    return [list $low $high]
}

# Width of the TopMetal2 that crosses the line x through the point y, um
proc ::eldtrim::rails::crossing {rectangles x y} {
    lassign [span $rectangles x $x $y] low high
    return [expr {$high - $low}]
}

# Squares of TopMetal2 along a run from one point to another
# The run goes along x at y = at (or along y at x = at) and is cut at the
# given points. Each piece's width is read at the middle of its part that
# lies within clear, so that a piece turning into a vertical is not read
# across the vertical. Returns the squares and the narrowest and widest piece.
proc ::eldtrim::rails::squares {rectangles along at from to cuts clear} {
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set points [list $low $high]
    foreach cut $cuts {
        if {$cut > $low + 1e-6 && $cut < $high - 1e-6} {
            lappend points $cut
        }
    }
    set points [lsort -real -unique $points]
    lassign $clear clear_low clear_high
    set sum 0.0
    set widths {}
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        set inside_low [expr {max($start, $clear_low)}]
        set inside_high [expr {min($end, $clear_high)}]
        if {$inside_low > $inside_high} {
            error "the TopMetal2 run from $start to $end um along $along lies wholly inside a vertical"
        }
        set middle [expr {($inside_low + $inside_high) / 2.0}]
        lassign [span $rectangles $along $middle $at] edge1 edge2
        set width [expr {$edge2 - $edge1}]
        lappend widths $width
        set sum [expr {$sum + ($end - $start) / $width}]
    }
    return [list $sum [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths]]
}

# TopMetal2 verticals that join the two rows, on each side of the rows
# A vertical is a TopMetal2 column outside the rows, cut by the line midway
# between the rows, that runs unbroken from the bottom row's inner edge to
# the top row's. On each side the one nearer the rows is vdd_pa's and the
# outer one vss's. Returns side -> rail -> low and high x, um.
proc ::eldtrim::rails::verticals {rectangles rows_left rows_right bottom_inner top_inner} {
    set middle [expr {($bottom_inner + $top_inner) / 2.0}]
    set cut {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$y1 <= $middle && $middle <= $y2} {
            lappend cut [list $x1 $x2]
        }
    }

    # Merge the pieces on the cut into columns
    set columns {}
    foreach piece [lsort -real -index 0 $cut] {
        lassign $piece x1 x2
        if {[llength $columns] && $x1 <= [lindex $columns end 1] + 1e-6} {
            lset columns end 1 [expr {max([lindex $columns end 1], $x2)}]
        } else {
            lappend columns [list $x1 $x2]
        }
    }

    # Keep the columns outside the rows that reach both rows
    set found [dict create left {} right {}]
    foreach column $columns {
        lassign $column x1 x2
        if {$x2 <= $rows_left + 1e-6} {
            set side left
        } elseif {$x1 >= $rows_right - 1e-6} {
            set side right
        } else {
            continue
        }
        lassign [span $rectangles x [expr {($x1 + $x2) / 2.0}] $middle] low high
        if {$low <= $bottom_inner + 1e-6 && $high >= $top_inner - 1e-6} {
            dict lappend found $side $column
        }
    }

    set result [dict create]
    dict for {side columns} $found {
        if {[llength $columns] == 0} {
            continue
        }
        if {[llength $columns] != 2} {
            error "the layout has [llength $columns] TopMetal2 verticals on the $side of the rows, not none or two"
        }
        set columns [lsort -real -index 0 $columns]
        if {$side eq "left"} {
            set columns [lreverse $columns]
        }
        dict set result $side [dict create vdd_pa [lindex $columns 0] vss [lindex $columns 1]]
    }
    return $result
}

# Check the drop along the bottom row's straps against a hand figure
# One ampere is drawn at the row's first switch and put back at its last,
# so the port carries nothing. The second and second-to-last switches draw
# nothing, so their terminals sit at the strap under their taps. The
# current between the first and last switches splits between the straight
# strap (R_direct) and the way round through the verticals and the top
# row's strap (R_loop), so the section between the idle switches carries
# I_direct = R_loop / (R_direct + R_loop). With no vertical on one side the
# loop is open and I_direct is 1. Returns rail -> dict of the figures.
proc ::eldtrim::rails::strap_check {netlist drawn sheet_ohm} {
    variable rails
    set terminals [switches $netlist]
    set switches [dict get $drawn switches]
    set rectangles [dict get $drawn rectangles]

    # Sort the bottom row left to right and gather the top row
    set bottom [tcl::mathfunc::min {*}[lmap {cell place} $switches {dict get $place y}]]
    set row {}
    set top_row {}
    dict for {cell place} $switches {
        set centre [expr {[dict get $place x] + [dict get $place width] / 2.0}]
        if {abs([dict get $place y] - $bottom) < 1e-6 && ![dict get $place mirrored]} {
            lappend row [list $cell $centre]
        } elseif {[dict get $place mirrored]} {
            lappend top_row [list $cell $centre]
        }
    }
    set row [lsort -real -index 1 $row]
    if {[llength $row] < 4} {
        error "the bottom row holds [llength $row] switches, too few for the strap check"
    }
    set first [lindex $row 0 0]
    set near [lindex $row 1 0]
    set middle [lindex $row end-1 0]
    set last [lindex $row end 0]
    if {[dict get $switches $near kind] ne [dict get $switches $middle kind]} {
        error "the strap check needs two switches of one kind, not $near and $middle"
    }
    set centres [lmap item $row {lindex $item 1}]
    set length [expr {[lindex $centres end-1] - [lindex $centres 1]}]

    # Strap edges: vdd_pa at a row's inner edge, vss at its outer edge
    set depth [tcl::mathfunc::max {*}[lmap item $row {dict get $switches [lindex $item 0] height}]]
    set inner [expr {$bottom + [dict get $switches $near height]}]
    set edges [dict create vdd_pa $inner vss [expr {$inner - $depth}]]
    set places [dict values $switches]
    set rows_left [tcl::mathfunc::min {*}[lmap place $places {dict get $place x}]]
    set rows_right [tcl::mathfunc::max {*}[lmap place $places {expr {[dict get $place x] + [dict get $place width]}}]]
    if {[llength $top_row] == 0} {
        error "the layout has no top row of mirrored switches, so the straps' loop cannot be traced"
    }
    set top_inner [tcl::mathfunc::min {*}[lmap item $top_row {
        expr {[dict get $switches [lindex $item 0] y] - [dict get $switches [lindex $item 0] height]}}]]
    set top_outer [tcl::mathfunc::max {*}[lmap item $top_row {dict get $switches [lindex $item 0] y}]]
    set top_edges [dict create vdd_pa $top_inner vss $top_outer]
    set top_centres [lsort -real [lmap item $top_row {lindex $item 1}]]
    set sides [verticals $rectangles $rows_left $rows_right $inner $top_inner]

    set result [dict create]
    dict for {rail -} $rails {
        foreach cell [list $first $near $middle $last] {
            if {![dict exists $terminals $cell $rail]} {
                error "the strap check needs a switch of $cell on $rail"
            }
        }

        # Find the bottom strap's centre line and the span clear of the verticals
        set gap [expr {([lindex $centres 1] + [lindex $centres 2]) / 2.0}]
        lassign [span $rectangles x $gap [dict get $edges $rail]] strap_low strap_high
        set strap_y [expr {($strap_low + $strap_high) / 2.0}]
        set clear [list -1e9 1e9]
        set both [expr {[dict exists $sides left] && [dict exists $sides right]}]
        if {$both} {
            lassign [dict get $sides left $rail] left_low left_high
            lassign [dict get $sides right $rail] right_low right_high
            set clear [list $left_high $right_low]
        }

        # Count the squares of the section and of the direct strap
        lassign [squares $rectangles x $strap_y [lindex $centres 1] [lindex $centres end-1] $centres $clear] \
            section narrowest widest
        lassign [squares $rectangles x $strap_y [lindex $centres 0] [lindex $centres end] $centres $clear] direct
        set loop ""
        set direct_share 1.0

        # Count the squares of the way round when both sides have their verticals
        if {$both} {
            set top_gap [lindex $top_centres 0]
            lassign [span $rectangles x $top_gap [dict get $top_edges $rail]] top_low top_high
            set top_y [expr {($top_low + $top_high) / 2.0}]
            set left_x [expr {($left_low + $left_high) / 2.0}]
            set right_x [expr {($right_low + $right_high) / 2.0}]
            foreach x [list $left_x $right_x] {
                lassign [span $rectangles x $x $strap_y] low high
                if {$low > $strap_y || $high < $top_y} {
                    error "the $rail vertical at x = $x um does not join the $rail straps at y = $strap_y and $top_y um"
                }
            }
            set upright [list $strap_high $top_low]
            set loop [expr {[lindex [squares $rectangles x $strap_y [lindex $centres 0] $left_x {} $clear] 0]
                + [lindex [squares $rectangles y $left_x $strap_y $top_y {} $upright] 0]
                + [lindex [squares $rectangles x $top_y $left_x $right_x $top_centres $clear] 0]
                + [lindex [squares $rectangles y $right_x $strap_y $top_y {} $upright] 0]
                + [lindex [squares $rectangles x $strap_y [lindex $centres end] $right_x {} $clear] 0]}]
            set direct_share [expr {$loop / ($direct + $loop)}]
        }
        set hand [expr {$direct_share * $sheet_ohm * $section}]

        # Solve with 1 A drawn at the first switch and put back at the last
        set loads [dict create]
        foreach {cell amps} [list $first 1.0 $last -1.0] {
            set nodes [dict get $terminals $cell $rail]
            foreach node $nodes {
                dict set loads $node [expr {[entry $loads $node] + $amps / [llength $nodes]}]
            }
        }
        set drops [solve [wires $netlist $rail] $rail $loads]
        set levels {}
        foreach cell [list $near $middle] {
            set sum 0.0
            foreach node [dict get $terminals $cell $rail] {
                set sum [expr {$sum + [dict get $drops $node]}]
            }
            lappend levels [expr {$sum / [llength [dict get $terminals $cell $rail]]}]
        }
        dict set result $rail [dict create first $first near $near middle $middle last $last length $length \
            narrowest $narrowest widest $widest section $section direct $direct loop $loop share $direct_share \
            solved [expr {[lindex $levels 0] - [lindex $levels 1]}] hand $hand]
    }
    return $result
}

# Read the command's options
proc ::eldtrim::rails::options {arguments} {
    global env
    variable netlist
    variable layout
    variable limits
    variable current
    variable units
    set rules ""
    if {[info exists env(PDK_ROOT)]} {
        set rules [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    }
    set options [dict create netlist $netlist layout $layout limits $limits rules $rules current $current \
        cells [dict keys $units] hand 1]
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        switch -- $name {
            --netlist { dict set options netlist $value }
            --layout { dict set options layout $value }
            --limits { dict set options limits $value }
            --rules { dict set options rules $value }
            --current { dict set options current [::eldtrim::handcalc::positive $value --current] }
            --cells { dict set options cells $value }
            --hand {
                if {$value ni {0 1}} {
                    error "--hand takes 0 or 1, not '$value'"
                }
                dict set options hand $value
            }
            default {
                error "unknown option '$name' (options: --netlist FILE --layout FILE --limits FILE\
                    --rules FILE --current A --cells LIST --hand 0|1)"
            }
        }
    }
    if {[dict get $options hand] && [dict get $options rules] eq ""} {
        error "PDK_ROOT is not set, so the kit's extraction rules are not found (or give --rules FILE)"
    }
    return $options
}

# Print every cell's rail figures, the worst of each rail and the strap check
proc ::eldtrim::rails::main {arguments} {
    variable limit
    variable rails
    variable temperature_coefficient
    variable hand_band
    set options [options $arguments]
    set netlist [read [dict get $options netlist]]
    set current [dict get $options current]
    if {[dict get $options hand]} {
        set sheet_ohm [sheet [dict get $options rules] metal7]
        set drawn [drawn [dict get $options layout]]
    }
    puts [format "rails: %s, %.4f mA drawn by the whole array at full code" [dict get $options netlist] [expr {$current * 1e3}]]
    set result [measure $netlist $current [dict get $options cells]]

    # Print every cell, then the worst of each rail by its rail figure
    dict for {rail -} $rails {
        dict for {cell figures} [dict get $result $rail cells] {
            set count [dict get $figures nodes]
            puts [format "rails: %-6s %-3s rail %.5f ohm, own %.4f ohm, full %.5f ohm at %s (worst of %d %s)" \
                $rail $cell [dict get $figures rail] [dict get $figures own] [dict get $figures full] \
                [dict get $figures node] $count [expr {$count == 1 ? "terminal" : "terminals"}]]
        }
    }
    set failures {}
    dict for {rail -} $rails {
        set worst [dict get $result $rail worst]
        set ohm [dict get $result $rail cells $worst rail]
        puts [format "rails: %-6s worst cell %s, rail %.5f ohm, limit %.2f ohm" $rail $worst $ohm $limit]
        if {$ohm > $limit} {
            lappend failures [format "%s reaches %.5f ohm at %s, above %.2f ohm" $rail $ohm $worst $limit]
        }
    }

    # Wires at the hot corner
    set corners [::eldtrim::kit::corners [dict get $options limits]]
    if {![dict exists $corners slow_hot]} {
        error "[dict get $options limits] has no corner slow_hot"
    }
    set temp [dict get $corners slow_hot temp]
    set scale [expr {1.0 + $temperature_coefficient * ($temp - 27.0)}]
    dict for {rail -} $rails {
        set worst [dict get $result $rail worst]
        set ohm [expr {$scale * [dict get $result $rail cells $worst rail]}]
        puts [format "rails: %-6s slow_hot estimate %.5f ohm at %s (%.3f times tt for %.0f ppm/K at %s C), %s %.2f ohm" \
            $rail $ohm $worst $scale [expr {$temperature_coefficient * 1e6}] $temp \
            [expr {$ohm > $limit ? "above" : "within"}] $limit]
    }

    # Hand check of the straps
    if {[dict get $options hand]} {
        set check [strap_check $netlist $drawn $sheet_ohm]
        lassign $hand_band low high
        dict for {rail figures} $check {
            dict with figures {}
            set ratio [expr {$solved / $hand}]
            if {$loop eq ""} {
                set way "no loop"
            } else {
                set way [format "%.2f sq direct, %.2f sq round" $direct $loop]
            }
            puts [format "rails: %-6s strap %s to %s, 1 A from %s to %s: %.5f ohm solved, %.5f ohm by hand\
                (%.1f mohm/sq, %.2f um long, %.2f to %.2f um wide, %.3f of the current direct by %s), ratio %.3f" \
                $rail $near $middle $first $last $solved $hand [expr {$sheet_ohm * 1e3}] $length $narrowest $widest \
                $share $way $ratio]
            if {$ratio < $low || $ratio > $high} {
                lappend failures [format "the %s strap solves to %.3f times its hand figure, outside %.2f to %.2f" \
                    $rail $ratio $low $high]
            }
        }
    } else {
        puts "rails: strap hand check not run (--hand 0)"
    }

    if {[llength $failures]} {
        puts "rails: FAIL: [join $failures {; }]"
        return 1
    }
    puts "rails: pass"
    return ""
}

package provide eldtrim::rails 0.1
