# Project test runner

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file normalize [info script]]

# Run one test file under tcltest and mark each outcome
# Every test file gets its own tclsh, so that an exit or a crash in one is
# seen as such and cannot end the whole run.
proc run_child {path} {
    package require tcltest
    ::tcltest::configure -verbose e
    rename ::tcltest::test ::tcltest::runner_test
    proc ::tcltest::test {name args} {
        set failed $::tcltest::numTests(Failed)
        set skipped $::tcltest::numTests(Skipped)
        uplevel 1 [list ::tcltest::runner_test $name {*}$args]
        if {$::tcltest::numTests(Failed) > $failed} {
            set outcome fail
        } elseif {$::tcltest::numTests(Skipped) > $skipped} {
            set outcome skip
        } else {
            set outcome pass
        }
        puts "@@ [list $outcome $name]"
        flush stdout
    }
    set code [catch {uplevel #0 [list source $path]} message]
    flush stdout
    if {$code == 1} {
        puts "@@ [list error $message]"
        exit 1
    }
    exit 0
}

# Read the known misses, one name and a reason a line
proc read_misses {path} {
    if {![file readable $path]} {
        error "known misses file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set misses [dict create]
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.:-]+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$count: not a 'test-name reason' line: $line"
        }
        if {[dict exists $misses $name]} {
            error "$path:$count: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Run one test file and tally its outcomes
proc run_file {path misses} {
    global runner
    set tally [dict create passed 0 failed 0 known 0 names {}]
    set pipe [open |[list [info nameofexecutable] $runner -child $path 2>@1] r]
    set broken ""
    while {[gets $pipe line] >= 0} {
        if {![string match "@@ *" $line]} {
            # Drop the tcltest totals, which the runner prints itself
            if {![regexp {^\S+:\s+Total\s+\d+\s+Passed} $line] && ![regexp {^Sourced \d+ Test Files} $line]} {
                puts $line
            }
            continue
        }
        lassign [string range $line 3 end] outcome name
        if {$outcome eq "error"} {
            set broken $name
            continue
        }
        dict lappend tally names $name
        set listed [dict exists $misses $name]
        if {$outcome eq "pass" && $listed} {
            puts "  FAILED $name passes but is listed in known_misses"
            dict incr tally failed
        } elseif {$outcome eq "pass"} {
            dict incr tally passed
        } elseif {$outcome eq "fail" && $listed} {
            puts "  known miss $name: [dict get $misses $name]"
            dict incr tally known
        } elseif {$outcome eq "fail"} {
            puts "  FAILED $name"
            dict incr tally failed
        } else {
            puts "  FAILED $name was skipped"
            dict incr tally failed
        }
    }
    set status [catch {close $pipe} message]
    if {$broken ne ""} {
        puts "  FAILED [file tail $path] could not be sourced: $broken"
        dict incr tally failed
    } elseif {$status} {
        puts "  FAILED [file tail $path] ended abnormally: $message"
        dict incr tally failed
    } elseif {[llength [dict get $tally names]] == 0} {
        puts "  FAILED [file tail $path] ran no test"
        dict incr tally failed
    }
    return $tally
}

# Count with the right noun
proc plural {count one many} {
    return "$count [expr {$count == 1 ? $one : $many}]"
}

# Run the named files, or every tests/*.test
proc main {arguments} {
    global root
    if {[lindex $arguments 0] eq "-child"} {
        run_child [lindex $arguments 1]
    }
    cd $root
    set misses_path tests/known_misses
    if {[lindex $arguments 0] eq "-misses"} {
        set misses_path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set files $arguments
    if {[llength $files] == 0} {
        set files [lsort [glob -nocomplain tests/*.test]]
    }

    # Load the known misses
    set passed 0
    set failed 0
    set known 0
    if {[catch {read_misses $misses_path} misses]} {
        puts "FAILED $misses"
        set misses [dict create]
        incr failed
    }
    if {[llength $files] == 0} {
        puts "FAILED no test file was found"
        incr failed
    }

    # Run every file
    set seen [dict create]
    foreach path $files {
        set tally [run_file $path $misses]
        set line "[file tail $path]: [dict get $tally passed] passed, [dict get $tally failed] failed"
        if {[dict get $tally known]} {
            append line ", [plural [dict get $tally known] "known miss" "known misses"]"
        }
        puts $line
        flush stdout
        incr passed [dict get $tally passed]
        incr failed [dict get $tally failed]
        incr known [dict get $tally known]
        foreach name [dict get $tally names] {
            if {[dict exists $seen $name]} {
                puts "FAILED test name $name is used in [dict get $seen $name] and [file tail $path]"
                incr failed
            }
            dict set seen $name [file tail $path]
        }
    }

    # Flag listed names that no test carries
    # A name is passed over only when its own file (model-6.2 in model.test) lies beside the files run but did not run.
    set ran [lmap path $files {file normalize $path}]
    set folders [lsort -unique [lmap path $ran {file dirname $path}]]
    foreach name [dict keys $misses] {
        if {[dict exists $seen $name]} {
            continue
        }
        set owner "[lindex [split $name -] 0].test"
        set elsewhere 0
        foreach folder $folders {
            set path [file join $folder $owner]
            if {[file exists $path] && $path ni $ran} {
                set elsewhere 1
            }
        }
        if {!$elsewhere} {
            puts "FAILED $name is listed in known_misses but no test has that name"
            incr failed
        }
    }

    if {$known} {
        puts [plural $known "known miss" "known misses"]
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

main $argv
