# eldtrim command line

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require eldtrim::size
package require eldtrim::check
package require eldtrim::study
package require eldtrim::lo
package require eldtrim::netlist
package require eldtrim::transient
package require eldtrim::rf

# Print the usage and leave
proc usage {{status 2}} {
    puts stderr "usage: tclsh eldtrim/eldtrim.tcl size \[--vdd V] \[--freq HZ] \[--ropt OHM] \[--network FILE]"
    puts stderr "           \[--bits 8] \[--split 4+4] \[--pout DBM] \[--inl LSB] \[--current MA] \[--fanout F]"
    puts stderr "           \[--table FILE] \[--spec FILE] \[--run FOLDER]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl check-sizes \[--table FILE] \[--spec FILE] \[--run FOLDER]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl study-ratio \[--ratios LIST] \[--table FILE] \[--output FILE] \[--run FOLDER]"
    puts stderr "           \[--array NETLIST] \[--reuse 0|1]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl lo \[--header FILE] \[--netlist FILE] \[--dir FOLDER] \[--table FILE]"
    puts stderr "           \[--cycles N] \[--phase CODE] \[--code CODE]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl calibrate|carry \[--header FILE] \[--netlist FILE] \[--dir FOLDER] \[--corner NAME]"
    puts stderr "           \[--phase CODE] \[--code CODE] \[--cycles N] \[--table FILE] \[--network FILE] \[--model 0|1]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl netlists NETLIST..."
    puts stderr "       tclsh eldtrim/eldtrim.tcl placement \[--plan FILE] \[--svg FILE]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl rails|weights|array-cost|warm-start \[OPTIONS]  (each prints its own options on a bad one)"
    puts stderr "       tclsh eldtrim/eldtrim.tcl transient-study \[--search {SETTING FIRST LAST}] \[--hd3 CODE] \[--settings LIST]"
    puts stderr "           \[--start SETTING] \[--cycles N] \[--width N] \[--reuse 1] \[--output FILE] \[--netlist FILE]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl block-cost \[--cycles N] \[--table FILE] \[--netlist FILE] \[--dir FOLDER]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl sweep-code \[--codes LIST] \[--phase CODE] \[--width N] \[--dir FOLDER]"
    puts stderr "           \[--output-table FILE] \[--output-plot FILE]"
    puts stderr "       tclsh eldtrim/eldtrim.tcl sweep \[--corners LIST] \[--span CODES] \[--width N] \[--dir FOLDER]"
    puts stderr "           \[--output-table FILE] \[--output-data FILE] \[--output-plot FILE]"
    exit $status
}

# Run one command, turning its errors into a message and exit code 1
proc main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        size {
            set code [catch {eldtrim::size::main $rest} message]
        }
        check-sizes {
            set code [catch {eldtrim::check::main $rest} message]
        }
        study-ratio {
            set code [catch {eldtrim::study::main $rest} message]
        }
        lo {
            set code [catch {eldtrim::lo::main $rest} message]
        }
        calibrate {
            set code [catch {eldtrim::rf::rf_main $rest} message]
        }
        carry {
            set code [catch {eldtrim::rf::carry_main $rest} message]
        }
        block-cost {
            set code [catch {eldtrim::lo::cost $rest} message]
        }
        netlists {
            set code [catch {eldtrim::netlist::main $rest} message]
        }
        transient-study {
            set code [catch {eldtrim::transient::study $rest} message]
        }
        sweep-code {
            set code [catch {package require eldtrim::sweep; eldtrim::sweep::code_main $rest} message]
        }
        sweep {
            set code [catch {package require eldtrim::sweep; eldtrim::sweep::phase_main $rest} message]
        }
        rails {
            set code [catch {package require eldtrim::rails; eldtrim::rails::main $rest} message]
        }
        weights {
            set code [catch {package require eldtrim::weights; eldtrim::weights::main $rest} message]
        }
        array-cost {
            set code [catch {package require eldtrim::cost; eldtrim::cost::main $rest} message]
        }
        warm-start {
            set code [catch {package require eldtrim::warm; eldtrim::warm::main $rest} message]
        }
        placement {
            set code [catch {package require eldtrim::placement; eldtrim::placement::main $rest} message]
        }
        help - -h - --help {
            usage 0
        }
        default {
            puts stderr "eldtrim: unknown command '$command'"
            usage
        }
    }
    if {$code} {
        puts stderr "eldtrim $command: $message"
        exit 1
    }
    if {$message ne ""} {
        exit $message
    }
    exit 0
}

main $argv
