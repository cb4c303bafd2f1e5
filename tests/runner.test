# Test runner tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run the runner on some cases and return its exit code and output
proc run_runner {misses args} {
    global root
    set command [list [info nameofexecutable] [file join $root tests all.tcl] -misses tests/cases/$misses]
    foreach name $args {
        lappend command tests/cases/$name
    }
    set code [catch {exec {*}$command 2>@1} output]
    if {$code} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "the runner could not be started: $output"
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Last line of a run's output
proc last_line {output} {
    return [lindex [split [string trimright $output] "\n"] end]
}

puts "runner: driving tests/all.tcl on tests/cases/runner_*"

test runner-1.1 {every case passes} {
    lassign [run_runner runner_none.misses runner_pass.test] code output
    list $code [last_line $output]
} {0 {2 passed, 0 failed}}

test runner-1.2 {a listed miss that fails does not fail the run} {
    lassign [run_runner runner_listed.misses runner_pass.test runner_fail.test] code output
    list $code [string match "*known miss runner_fail-1.2: wrong on purpose*" $output] [last_line $output]
} {0 1 {3 passed, 0 failed}}

test runner-1.3 {a listed miss that passes fails the run} {
    lassign [run_runner runner_passing.misses runner_pass.test] code output
    list $code [string match "*FAILED runner_pass-1.1 passes but is listed*" $output] [last_line $output]
} {1 1 {1 passed, 1 failed}}

test runner-1.4 {an unlisted failure fails the run} {
    lassign [run_runner runner_none.misses runner_pass.test runner_fail.test] code output
    list $code [string match "*FAILED runner_fail-1.2*" $output] [last_line $output]
} {1 1 {3 passed, 1 failed}}

test runner-1.5 {a garbled known_misses line fails the run} {
    lassign [run_runner runner_garbled.misses runner_pass.test runner_fail.test] code output
    list $code [string match "*not a 'test-name reason' line*" $output] [last_line $output]
} {1 1 {3 passed, 2 failed}}

test runner-1.6 {a missing known_misses file fails the run} {
    lassign [run_runner runner_absent.misses runner_pass.test] code output
    list $code [string match "*cannot be read*" $output] [last_line $output]
} {1 1 {2 passed, 1 failed}}

test runner-1.7 {a file that cannot be sourced fails the run} {
    lassign [run_runner runner_none.misses runner_source.test] code output
    list $code [string match "*runner_source.test could not be sourced*" $output] [last_line $output]
} {1 1 {1 passed, 1 failed}}

test runner-1.8 {a file that exits with an error fails the run} {
    lassign [run_runner runner_none.misses runner_exit.test] code output
    list $code [string match "*runner_exit.test ended abnormally*" $output] [last_line $output]
} {1 1 {1 passed, 1 failed}}

test runner-1.9 {a file with no test fails the run} {
    lassign [run_runner runner_none.misses runner_empty.test] code output
    list $code [last_line $output]
} {1 {0 passed, 1 failed}}

test runner-1.10 {a listed name that no test carries fails the run} {
    lassign [run_runner runner_stale.misses runner_pass.test] code output
    list $code [string match "*runner_gone-1.1 is listed in known_misses but no test*" $output] [last_line $output]
} {1 1 {2 passed, 1 failed}}

test runner-1.11 {a missing test file fails the run} {
    lassign [run_runner runner_none.misses runner_absent.test] code output
    list $code [last_line $output]
} {1 {0 passed, 1 failed}}

puts "runner: subsets and full runs, and the names listed for files that did not run"

# Run the runner with no file argument on a tree of its own in build/, holding
# the given cases as its tests and the given misses as its known_misses
proc run_full {misses args} {
    global root
    set tree [file join $root build tests runner [file rootname $misses]]
    file delete -force $tree
    file mkdir [file join $tree tests]
    file copy [file join $root tests all.tcl] [file join $tree tests all.tcl]
    file copy [file join $root tests cases $misses] [file join $tree tests known_misses]
    foreach name $args {
        file copy [file join $root tests cases $name] [file join $tree tests $name]
    }
    set code [catch {exec [info nameofexecutable] [file join $tree tests all.tcl] 2>@1} output]
    if {$code} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "the runner could not be started: $output"
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test runner-1.12 {on a subset, a listed name of a file that did not run is not checked} {
    lassign [run_runner runner_listed.misses runner_pass.test] code output
    list $code [string match "*runner_fail-1.2*" $output] [last_line $output]
} {0 0 {2 passed, 0 failed}}

test runner-1.13 {on a subset, a listed name that its own file no longer carries still fails the run} {
    lassign [run_runner runner_stale_ran.misses runner_pass.test] code output
    list $code [string match "*runner_pass-1.3 is listed in known_misses but no test*" $output] \
        [string match "*runner_fail-1.2*" $output] [last_line $output]
} {1 1 0 {2 passed, 1 failed}}

test runner-1.14 {a full run flags a listed name whose file ran without it and one whose file is gone} {
    lassign [run_full runner_full.misses runner_pass.test runner_fail.test] code output
    list $code [string match "*known miss runner_fail-1.2: wrong on purpose*" $output] \
        [string match "*runner_pass-1.3 is listed in known_misses but no test*" $output] \
        [string match "*runner_gone-1.1 is listed in known_misses but no test*" $output] [last_line $output]
} {1 1 1 1 {3 passed, 2 failed}}

test runner-1.15 {a full run whose listed names are all carried passes} {
    lassign [run_full runner_listed.misses runner_pass.test runner_fail.test] code output
    list $code [string match "*known miss runner_fail-1.2*" $output] [last_line $output]
} {0 1 {3 passed, 0 failed}}

cleanupTests
