# Kit corners, ngspice runs and device figures

package require eldtrim::handcalc

namespace eval ::eldtrim::kit {
    namespace export corners header run run_all devices
    variable pool {}
    variable kit ihp-sg13g2
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner_keys {name process vdd temp res cap hbt}
    variable device_figures {nmos_ron_ohm_um pmos_ron_ohm_um nmos_gate_ff_um pmos_gate_ff_um
        nmos_drain_ff_um pmos_drain_ff_um nmos_edge_ohm_um pmos_edge_ohm_um npn_vbe_v rppd_ohm_um rppd_ends_ohm}

    # Shell around each run, which prints the run's CPU time on lines of its own after it ends
    # ngspice's rusage gives only elapsed times, which overstate a run's cost
    # when more runs than cores go at once.
    variable wrapper {ngspice -b "$1" 2>&1; status=$?; echo; times; exit $status}

    # Finger widths in um at which the switch on-resistance is taken
    variable finger_widths {0.15 0.3 0.6 1.2 2.4 4.8 8.0}
}

# Read one TOML value of the kinds a limits file uses
proc ::eldtrim::kit::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return $text
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^[\[\{].*[\]\}]$} $text]} {
        return $text
    }
    error "$where: not a TOML value: $text"
}

# Read the corners of a limits file as a list of dicts
proc ::eldtrim::kit::corners {path} {
    variable corner_keys
    set text [::eldtrim::handcalc::slurp $path]
    set corners {}
    set inside 0
    set current {}
    set count 0
    foreach line [split $text "\n"] {
        incr count
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> table] || [regexp {^\[([a-z_.]+)\]$} $line -> table]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$table eq "corner"}]
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$count: not a 'key = value' line: $line"
        }
        set value [toml_value $value "$path:$count"]
        if {!$inside} {
            continue
        }
        if {$key ni $corner_keys} {
            error "$path:$count: unknown corner key $key"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }

    # Check each corner
    set names {}
    set found [dict create]
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "$path: corner $name is given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner $name has an unknown process '[dict get $corner process]'"
        }
        foreach key {vdd temp} {
            ::eldtrim::handcalc::number [dict get $corner $key] "$key of corner $name"
        }
        foreach key {res cap hbt} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            } elseif {[dict get $corner $key] ni {bcs wcs typ}} {
                error "$path: corner $name has an unknown $key corner '[dict get $corner $key]'"
            }
        }
        dict set found $name $corner
    }
    if {[llength $names] == 0} {
        error "$path holds no corner"
    }
    return $found
}

# Write the model libraries, temperature and supply of one corner
proc ::eldtrim::kit::header {corner {vdd {}}} {
    if {$vdd eq ""} {
        set vdd [dict get $corner vdd]
    }
    set lines [list "* [dict get $corner name]: [dict get $corner process], [dict get $corner temp] C"]
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".lib cornerRES.lib res_[dict get $corner res]"
    lappend lines ".lib cornerCAP.lib cap_[dict get $corner cap]"
    lappend lines ".lib cornerHBT.lib hbt_[dict get $corner hbt]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd = $vdd"
    return "[join $lines \n]\n"
}

# Make a fresh run folder with the kit's .spiceinit and the given files
# Files are {name text} pairs written into the folder.
proc ::eldtrim::kit::prepare {folder files} {
    global env
    variable kit
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "the kit has no $init"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $init $folder
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# Start ngspice on a deck in its folder and return the open pipe
proc ::eldtrim::kit::start {folder deck} {
    global env
    variable kit
    set env(PDK) $kit
    set here [pwd]
    cd $folder
    set failed [catch {open |[list sh -c $::eldtrim::kit::wrapper sh $deck] r} pipe]
    cd $here
    if {$failed} {
        error "ngspice could not be started: $pipe"
    }
    return $pipe
}

# Wait for a run and return its log, or fail on any sign of a broken run
proc ::eldtrim::kit::finish {pipe folder {log {}}} {
    append log [read $pipe]
    set status [catch {close $pipe} message]

    # Turn the shell's times into one line of the run's CPU seconds
    set pattern {\n\d+m[\d.]+s \d+m[\d.]+s\n(\d+)m([\d.]+)s (\d+)m([\d.]+)s\n?$}
    if {[regexp -indices $pattern $log whole]} {
        regexp $pattern $log -> user_minutes user_seconds system_minutes system_seconds
        set seconds [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
        set kept [string trimright [string range $log 0 [expr {[lindex $whole 0] - 1}]] \n]
        set log "$kept\n[format "CPU time of the run (seconds) = %.3f\n" $seconds]"
    } elseif {!$status} {
        set status 1
        set message "the run's CPU time was not printed"
    }
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$status} {
        error "ngspice failed in $folder: [lindex [split [string trim $message] \n] 0]"
    }
    foreach pattern {{^.*\m[Ee]rror\M.*$} {^.*[Tt]imestep too small.*$} {^.*simulation(s)? aborted.*$}
            {^.*no such vector.*$} {^.*[Cc]annot compute.*$} {^.*failed.*$}} {
        if {[regexp -line $pattern $log line]} {
            error "ngspice reported in $folder: [string trim $line]"
        }
    }
    return $log
}

# Run one deck in a fresh folder and return its log
proc ::eldtrim::kit::run {folder deck files} {
    prepare $folder $files
    return [finish [start $folder $deck] $folder]
}

# Run several decks side by side, one ngspice thread each
# Jobs are {folder deck files} triples; returns the logs in the same order.
# At most width runs go at once, and the next starts as soon as any ends.
# Every pipe is read as its run prints, because a run whose pipe filled
# stalled until the runs before it in the list had been read to their end.
proc ::eldtrim::kit::run_all {jobs {width 0}} {
    variable pool
    if {$width <= 0} {
        set width [llength $jobs]
    }
    set pool [dict create running 0 ended 0]
    set logs [lrepeat [llength $jobs] {}]
    set problems {}
    set next 0
    while {[dict get $pool ended] < [llength $jobs]} {
        while {[dict get $pool running] < $width && $next < [llength $jobs]} {
            lassign [lindex $jobs $next] folder deck files
            prepare $folder $files
            set pipe [start $folder $deck]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::eldtrim::kit::drain $pipe $next]
            dict set pool pipe$next $pipe
            dict set pool console$next {}
            dict incr pool running
            incr next
        }
        vwait ::eldtrim::kit::pool
        foreach index [dict keys [dict filter $pool key done*]] {
            set number [string range $index 4 end]
            set folder [lindex $jobs $number 0]
            if {[catch {finish [dict get $pool pipe$number] $folder [dict get $pool console$number]} log]} {
                lappend problems $log
                set log {}
            }
            lset logs $number $log
            set pool [dict remove $pool $index pipe$number console$number]
            dict incr pool running -1
            dict incr pool ended
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $logs
}

# Read what a running ngspice prints, and mark it done at the end
proc ::eldtrim::kit::drain {pipe number} {
    variable pool
    dict append pool console$number [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        fconfigure $pipe -blocking 1
        dict set pool done$number 1
    }
}

# Read the named figures out of a log
proc ::eldtrim::kit::figures {log names} {
    set found [dict create]
    foreach name $names {
        dict set found $name [::eldtrim::handcalc::printed $log $name]
    }
    return $found
}

# Simulate the device figures at each corner
# The parameters (name value pairs) go into the header after the corner's.
proc ::eldtrim::kit::devices {corners folder {parameters {}}} {
    variable root
    variable device_figures
    set deck [::eldtrim::handcalc::slurp [file join $root benches eldtrim devices.sp]]
    set jobs {}
    dict for {name corner} $corners {
        set text [header $corner]
        foreach {parameter value} $parameters {
            append text ".param $parameter = $value\n"
        }
        lappend jobs [list [file join $folder $name] devices.sp [list devices.sp $deck header.spice $text]]
    }
    set logs [run_all $jobs]
    set result [dict create]
    foreach name [dict keys $corners] log $logs {
        set values [figures $log $device_figures]
        dict for {figure value} $values {
            if {$figure ne "rppd_ends_ohm" && $value <= 0} {
                error "corner $name: $figure came out at $value"
            }
        }
        dict set values temp [dict get $corners $name temp]
        dict set result $name $values
    }
    return $result
}

# Simulate the on-resistance of one finger at each finger width and corner
# Returns, for each corner, a list of {width nmos_ohm_um pmos_ohm_um}.
proc ::eldtrim::kit::finger_resistance {corners folder} {
    variable root
    variable finger_widths
    set deck [::eldtrim::handcalc::slurp [file join $root benches eldtrim widths.sp]]
    set jobs {}
    set keys {}
    dict for {name corner} $corners {
        foreach width $finger_widths {
            set text "[header $corner].param finger = ${width}u\n"
            lappend jobs [list [file join $folder $name w$width] widths.sp [list widths.sp $deck header.spice $text]]
            lappend keys [list $name $width]
        }
    }
    set result [dict create]
    foreach key $keys log [run_all $jobs] {
        lassign $key name width
        set values [figures $log {nmos_ron_ohm_um pmos_ron_ohm_um}]
        dict for {figure value} $values {
            if {$value <= 0} {
                error "corner $name, finger $width um: $figure came out at $value"
            }
        }
        dict lappend result $name [list $width [dict get $values nmos_ron_ohm_um] [dict get $values pmos_ron_ohm_um]]
    }
    return $result
}

# Interpolate ohm um at a finger width, linear in 1 / width
# Past the widest finger the last two widths carry on to 1 / width = 0.
proc ::eldtrim::kit::ohm_um {table kind width} {
    set column [dict get {nmos 1 pmos 2} $kind]
    set points [lsort -real -index 0 $table]
    if {[llength $points] < 2} {
        error "the finger table needs at least two widths"
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$width < $first - 1e-9} {
        error "finger width $width um lies below the simulated $first um"
    }
    set count [llength $points]
    for {set index 1} {$index < $count} {incr index} {
        set high [lindex $points $index]
        if {$width <= [lindex $high 0] + 1e-9 || $index == $count - 1} {
            set low [lindex $points [expr {$index - 1}]]
            set x0 [expr {1.0 / [lindex $low 0]}]
            set x1 [expr {1.0 / [lindex $high 0]}]
            set fraction [expr {(1.0 / $width - $x0) / ($x1 - $x0)}]
            return [expr {[lindex $low $column] + $fraction * ([lindex $high $column] - [lindex $low $column])}]
        }
    }
}

package provide eldtrim::kit 0.1
