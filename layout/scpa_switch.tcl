# SCPA switch cell

namespace eval ::scpa_switch {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
lappend auto_path [file join $::scpa_switch::root eldtrim]
package require eldtrim::sizes
source [file join $::scpa_switch::root layout common.tcl]

namespace eval ::scpa_switch {
    namespace import ::layout::*

    # Floorplan in um
    variable rail 0.8
    variable side_margin 0.9
    variable column_gap 0.9
    variable channel 2.0

    # Channel tracks above the NMOS Activ
    variable track_d {0.40 0.70}
    variable track_lo {0.91 1.21}
    variable track_out {1.42 1.72}
}

# Map a device rectangle to the cell
# Device space runs along x as the cell does, and along u away from the
# gate bar, which sits above an NMOS and below a PMOS.
proc ::scpa_switch::place {kind edge x1 u1 x2 u2} {
    if {$kind eq "n"} {
        return [list $x1 [expr {$edge - $u2}] $x2 [expr {$edge - $u1}]]
    }
    return [list $x1 [expr {$edge + $u1}] $x2 [expr {$edge + $u2}]]
}

# Derive the finger geometry of one device
# Fingers under 0.3 um get contact heads 0.3 um wide, set 0.07 um off the
# gate so that the poly keeps its spacing to Activ.
proc ::scpa_switch::geometry {w l nf} {
    if {$w < 0.3 - 1e-9} {
        set band1 [snap [expr {0.15 - $w / 2}]]
        set height 0.3
        set band [list $band1 [expr {$band1 + $w}]]
        set contact {0.07 0.23}
        set gap 0.14
    } else {
        set height $w
        set band [list 0 $w]
        set contact [list 0.07 [expr {$w - 0.07}]]
        set gap 0.11
    }
    set pitch [expr {$l + 0.16 + 2 * $gap}]
    set drain_top [expr {max([lindex $contact 1], [lindex $contact 0] + 0.36)}]
    return [dict create narrow [expr {$w < 0.3 - 1e-9}] height $height band $band contact $contact \
        gap $gap pitch $pitch length [expr {0.3 + $nf * $pitch}] \
        drain_top $drain_top outer [expr {max($height, $drain_top)}]]
}

# Draw a MOS with its fingers joined by one gate bar
# Strip roles: s runs Metal1 out to reach (in u), d and dl take Via1 and
# Metal2, m takes Metal1 only and x has no contact.
proc ::scpa_switch::mos {kind x0 edge w l nf roles reach} {
    if {[llength $roles] != $nf + 1} {
        error "$nf fingers need [expr {$nf + 1}] strip roles, not '$roles'"
    }
    set shape [geometry $w $l $nf]
    lassign [dict get $shape band] band1 band2
    lassign [dict get $shape contact] contact1 contact2
    set pitch [dict get $shape pitch]
    set gap [dict get $shape gap]
    set drain_top [dict get $shape drain_top]
    set x2 [expr {$x0 + [dict get $shape length]}]
    set diffusion [dict get {n ndiff p pdiff} $kind]
    set channel [dict get {n nmos p pmos} $kind]
    set diffusion_contact [dict get {n ndiffc p pdiffc} $kind]

    # Draw the Activ
    paint_box $diffusion {*}[place $kind $edge $x0 $band1 $x2 $band2]
    if {[dict get $shape narrow]} {
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set center [expr {$x0 + 0.15 + $strip * $pitch}]
            paint_box $diffusion {*}[place $kind $edge [expr {$center - 0.15}] 0 [expr {$center + 0.15}] 0.3]
        }
    }

    # Draw the gates and end caps
    for {set finger 0} {$finger < $nf} {incr finger} {
        set gate1 [expr {$x0 + 0.23 + $gap + $finger * $pitch}]
        set gate2 [expr {$gate1 + $l}]
        paint_box poly {*}[place $kind $edge $gate1 -0.07 $gate2 $band1]
        paint_box poly {*}[place $kind $edge $gate1 $band2 $gate2 [expr {$band2 + 0.18}]]
        paint_box $channel {*}[place $kind $edge $gate1 $band1 $gate2 $band2]
    }

    # Draw the gate bar
    set last [expr {$x0 + 0.23 + $gap + ($nf - 1) * $pitch + $l / 2}]
    paint_box poly {*}[place $kind $edge [expr {$x0 - 0.32}] -0.37 [expr {$last + 0.15}] -0.07]
    paint_box pc {*}[place $kind $edge [expr {$x0 - 0.25}] -0.3 [expr {$last + 0.08}] -0.14]
    paint_box m1 {*}[place $kind $edge [expr {$x0 - 0.3}] -0.3 [expr {$last + 0.13}] -0.14]

    # Contact the source and drain strips
    set centers {}
    set drains {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set role [lindex $roles $strip]
        set center [expr {$x0 + 0.15 + $strip * $pitch}]
        lappend centers $center
        if {$role eq "x"} {
            continue
        }
        set left [expr {$center - 0.13}]
        set right [expr {$center + 0.13}]
        paint_box $diffusion_contact {*}[place $kind $edge [expr {$center - 0.08}] $contact1 [expr {$center + 0.08}] $contact2]
        switch -- $role {
            s {
                paint_box m1 {*}[place $kind $edge $left $contact1 $right $reach]
            }
            m {
                paint_box m1 {*}[place $kind $edge $left $contact1 $right $contact2]
            }
            d - dl {
                paint_box m1 {*}[place $kind $edge $left $contact1 $right $drain_top]
                set via [place $kind $edge [expr {$center - 0.1}] [expr {$contact1 + 0.05}] [expr {$center + 0.1}] [expr {$drain_top - 0.05}]]
                via_stack {*}$via 1 2
                lappend drains [list $center $role $via]
            }
            default {
                error "unknown strip role '$role'"
            }
        }
    }

    return [dict create x1 $x0 x2 $x2 centers $centers drains $drains \
        contact [place $kind $edge $x0 $contact1 $x2 $contact2]]
}

# Read the sizes of one switch cell
proc ::scpa_switch::sizes {table k} {
    set prefix k${k}_
    set l [eldtrim::sizes::value $table sw_l 1e-6]
    set stages {}
    foreach {stage nmos_fingers pmos_fingers} {nand {} {} pre1 {} {} pre2 pre2_nfn pre2_nfp sw sw_nfn sw_nfp} {
        set size [dict create]
        foreach kind {n p} fingers [list $nmos_fingers $pmos_fingers] {
            set width [eldtrim::sizes::value $table $prefix${stage}_w$kind 1e-6]
            set count 1
            if {$fingers ne ""} {
                set count [eldtrim::sizes::value $table $prefix$fingers]
                if {$count != round($count) || $count < 1} {
                    error "$prefix$fingers must be a whole number of fingers, not $count"
                }
                set count [expr {int(round($count))}]
            }
            set finger [expr {$width / $count}]
            if {abs($finger - [snap $finger]) > 1e-6} {
                error "$prefix${stage}_w$kind gives fingers of $finger um, off the 5 nm grid"
            }
            if {$finger < 0.15 - 1e-9} {
                error "$prefix${stage}_w$kind gives fingers of $finger um, under 0.15 um"
            }
            dict set size w$kind $finger
            dict set size nf$kind $count
        }
        dict set stages $stage $size
    }
    return [dict create l $l stages $stages]
}

# Alternate sources and drains, with sources at both ends
proc ::scpa_switch::alternate {nf} {
    set roles {}
    for {set strip 0} {$strip <= $nf} {incr strip} {
        lappend roles [expr {$strip % 2 ? "d" : "s"}]
    }
    return $roles
}

# Draw the switch cell of k units into the edit cell and return its size
proc ::scpa_switch::draw {k} {
    variable root
    variable rail
    variable side_margin
    variable column_gap
    variable channel
    variable track_d
    variable track_lo
    variable track_out

    set table [eldtrim::sizes::read [file join $root spice scpa_sizes.spice]]
    set sizing [sizes $table $k]
    set l [dict get $sizing l]
    set stages [dict get $sizing stages]

    # List the columns with their NMOS and PMOS strip roles
    set nand [dict get $stages nand]
    set columns [list \
        [list nand_d [dict get $nand wn] 1 {s m} [dict get $nand wp] 1 {s dl}] \
        [list nand_lo [dict get $nand wn] 1 {m d} [dict get $nand wp] 1 {s d}]]
    foreach stage {pre1 pre2 sw} {
        set size [dict get $stages $stage]
        lappend columns [list $stage \
            [dict get $size wn] [dict get $size nfn] [alternate [dict get $size nfn]] \
            [dict get $size wp] [dict get $size nfp] [alternate [dict get $size nfp]]]
    }

    # Stack the rows
    set nmos_outer 0
    set pmos_outer 0
    foreach column $columns {
        lassign $column name wn nfn roles_n wp nfp roles_p
        set nmos_outer [expr {max($nmos_outer, [dict get [geometry $wn $l $nfn] outer])}]
        set pmos_outer [expr {max($pmos_outer, [dict get [geometry $wp $l $nfp] outer])}]
    }
    set tie_top [expr {0.48 + 0.07}]
    set y_nmos [snap [expr {$tie_top + 0.6 + $nmos_outer}]]
    set y_pmos [snap [expr {$y_nmos + $channel}]]
    set y_vdd [snap [expr {$y_pmos + $pmos_outer + 0.6}]]
    set y_vdd_pa [expr {$y_vdd + $rail + 0.4}]
    set height [expr {$y_vdd_pa + $rail}]

    # Place the columns
    # The switch column keeps 1.8 um of substrate between the two NWells.
    set x_first [expr {$side_margin + 0.31}]
    set x $x_first
    set positions {}
    set logic_right 0
    foreach column $columns {
        lassign $column name wn nfn roles_n wp nfp roles_p
        set nmos_length [dict get [geometry $wn $l $nfn] length]
        set pmos_length [dict get [geometry $wp $l $nfp] length]
        if {$name eq "sw"} {
            set x [expr {max($x, $logic_right + 0.31 + 1.8 + 0.31)}]
        }
        lappend positions $x
        set right [expr {$x + max($nmos_length, $pmos_length)}]
        if {$name ne "sw"} {
            set logic_right [expr {max($logic_right, $x + $pmos_length)}]
            set x [expr {$right + $column_gap}]
        }
    }
    set width [snap [expr {$right + 0.31 + $side_margin}]]
    set x_switch [lindex $positions end]

    # Draw the devices and the gate links
    set devices {}
    foreach column $columns x0 $positions {
        lassign $column name wn nfn roles_n wp nfp roles_p
        set reach_n [expr {$y_nmos - $rail / 2}]
        if {$name eq "sw"} {
            set reach_p [expr {$y_vdd_pa + $rail / 2 - $y_pmos}]
        } else {
            set reach_p [expr {$y_vdd + $rail / 2 - $y_pmos}]
        }
        set nmos [mos n $x0 $y_nmos $wn $l $nfn $roles_n $reach_n]
        set pmos [mos p $x0 $y_pmos $wp $l $nfp $roles_p $reach_p]
        dict set devices $name [dict create x0 $x0 n $nmos p $pmos]
        paint_box m1 [expr {$x0 - 0.32}] [expr {$y_nmos + 0.14}] [expr {$x0 - 0.02}] [expr {$y_pmos - 0.14}]
    }

    # Draw the wells
    set switch_right [dict get $devices sw p x2]
    paint_box nwell [expr {$x_first - 0.31}] [expr {$y_pmos - 0.31}] [expr {$logic_right + 0.31}] [expr {$y_vdd + 0.59}]
    paint_box nwell [expr {$x_switch - 0.31}] [expr {$y_pmos - 0.31}] [expr {$switch_right + 0.31}] [expr {$y_vdd_pa + 0.79}]

    # Draw the vss rail
    paint_box m1 0 0 $width $rail
    substrate_tie 0.3 0.32 [expr {$width - 0.3}] 0.48

    # Draw the vdd rail
    well_tie $x_first [expr {$y_vdd + 0.12}] $logic_right [expr {$y_vdd + 0.28}]
    paint_box m1 [expr {$x_first - 0.2}] $y_vdd [expr {$logic_right + 0.2}] [expr {$y_vdd + $rail}]
    via_stack $x_first [expr {$y_vdd + 0.5}] $logic_right [expr {$y_vdd + 0.7}] 1 2
    paint_box m2 0 $y_vdd $width [expr {$y_vdd + $rail}]

    # Draw the vdd_pa rail
    paint_box m1 0 $y_vdd_pa $width [expr {$y_vdd_pa + $rail}]
    well_tie $x_switch [expr {$y_vdd_pa + 0.32}] $switch_right [expr {$y_vdd_pa + 0.48}]

    # Drop the inputs onto the gate links
    set input_via {}
    foreach name {nand_d nand_lo pre1 pre2 sw} track [list $track_d $track_lo $track_out $track_out $track_out] {
        set x0 [dict get $devices $name x0]
        lassign $track track1 track2
        dict set input_via $name [expr {$x0 - 0.07}]
        via_stack [expr {$x0 - 0.27}] [expr {$y_nmos + $track1 + 0.05}] [expr {$x0 - 0.07}] [expr {$y_nmos + $track2 - 0.05}] 1 2
    }

    # Run lo and d in from the left edge
    foreach name {nand_d nand_lo} track [list $track_d $track_lo] {
        lassign $track track1 track2
        paint_box m2 0 [expr {$y_nmos + $track1}] [expr {[dict get $input_via $name] + 0.01}] [expr {$y_nmos + $track2}]
    }

    # Join each stage output to the next gate
    set out1 [expr {$y_nmos + [lindex $track_out 0]}]
    set out2 [expr {$y_nmos + [lindex $track_out 1]}]
    foreach name {nand_lo pre1 pre2 sw} next {pre1 pre2 sw {}} {
        set centers {}
        foreach kind {n p} {
            foreach drain [dict get $devices $name $kind drains] {
                lassign $drain center role via
                if {$role ne "d"} {
                    continue
                }
                lappend centers $center
                lassign $via via_x1 via_y1 via_x2 via_y2
                if {$kind eq "n"} {
                    paint_box m2 [expr {$center - 0.15}] [expr {$via_y1 - 0.05}] [expr {$center + 0.15}] $out2
                } else {
                    paint_box m2 [expr {$center - 0.15}] $out1 [expr {$center + 0.15}] [expr {$via_y2 + 0.05}]
                }
            }
        }
        set start [expr {[tcl::mathfunc::min {*}$centers] - 0.15}]
        if {$next eq ""} {
            set end [expr {[tcl::mathfunc::max {*}$centers] + 0.15}]
        } else {
            set end [expr {[dict get $input_via $next] + 0.01}]
        }
        paint_box m2 $start $out1 $end $out2
    }

    # Join the NAND series node and the NAND PMOS drains
    set series_left [lindex [dict get $devices nand_d n centers] 1]
    set series_right [lindex [dict get $devices nand_lo n centers] 0]
    lassign [dict get $devices nand_lo n contact] contact_x1 contact_y1 contact_x2 contact_y2
    paint_box m1 [expr {$series_left - 0.13}] $contact_y1 [expr {$series_right + 0.13}] $contact_y2
    lassign [lindex [dict get $devices nand_d p drains] 0] drain_left role via
    lassign [lindex [dict get $devices nand_lo p drains] 0] drain_right
    lassign $via via_x1 via_y1 via_x2 via_y2
    paint_box m2 [expr {$drain_left - 0.15}] [expr {$via_y1 - 0.05}] [expr {$drain_right + 0.15}] [expr {$via_y2 + 0.05}]

    # Stack the switch drains up to the bp pad
    set centers {}
    set pad_bottom $height
    foreach drain [dict get $devices sw p drains] {
        lassign $drain center role via
        via_stack {*}$via 2 5
        lappend centers $center
        set pad_bottom [expr {min($pad_bottom, [lindex $via 1] - 0.05)}]
    }
    set pad1 [expr {[tcl::mathfunc::min {*}$centers] - 0.15}]
    set pad2 [expr {[tcl::mathfunc::max {*}$centers] + 0.15}]
    if {$pad2 - $pad1 < 2.0} {
        set middle [expr {($pad1 + $pad2) / 2}]
        set pad1 [expr {$middle - 1.0}]
        set pad2 [expr {$middle + 1.0}]
    }
    paint_box m5 $pad1 $pad_bottom $pad2 $height

    # Label the ports
    port_label lo m2 1 0 [expr {$y_nmos + [lindex $track_lo 0]}] 0.3 [expr {$y_nmos + [lindex $track_lo 1]}]
    port_label d m2 2 0 [expr {$y_nmos + [lindex $track_d 0]}] 0.3 [expr {$y_nmos + [lindex $track_d 1]}]
    port_label bp m5 3 $pad1 [expr {$height - $rail}] $pad2 $height
    port_label vdd m2 4 0 $y_vdd $width [expr {$y_vdd + $rail}]
    port_label vdd_pa m1 5 0 $y_vdd_pa $width [expr {$y_vdd_pa + $rail}]
    port_label vss m1 6 0 0 $width $rail

    # Fix the cell boundary
    box_um 0 0 $width $height
    property FIXED_BBOX [box values]
    return [list $width $height]
}

# Build the cell named by CELL and K, or only define the procs when sourced
if {![info exists ::env(CELL)]} {
    puts stderr "scpa_switch: CELL is not set"
    exit 1
}
if {[string match scpa_switch_* $::env(CELL)]} {
    if {[catch {
        set cell $::env(CELL)
        if {![info exists ::env(K)] || $cell ne "scpa_switch_k$::env(K)"} {
            error "CELL=$cell needs K set to its k, for example CELL=scpa_switch_k16 K=16"
        }
        set mag_folder [file join $::scpa_switch::root build mag]
        set gds_folder [file join $::scpa_switch::root build gds]
        file delete [file join $mag_folder $cell.mag] [file join $gds_folder $cell.gds]

        puts "$cell: drawing for k = $::env(K)"
        load $cell -silent
        lassign [::scpa_switch::draw $::env(K)] width height
        puts "$cell: [::layout::snap $width] x [::layout::snap $height] um"
        ::layout::write_cell $cell $mag_folder $gds_folder
        puts "$cell: wrote build/mag/$cell.mag and build/gds/$cell.gds"
    } problem]} {
        puts stderr "scpa_switch: $problem"
        exit 1
    }
    quit -noprompt
}
