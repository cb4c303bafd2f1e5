# Settling and model agreement on the whole block
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root eldtrim]
package require eldtrim::rf
package require eldtrim::model
set work [file join $root build tests rf_block]
set phase 85
set corner_names {tt slow_hot fast_cold}

# Return the error a script raises, or a mark that it raised none
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Write each corner's header and gather the bench files
file delete -force $work
file mkdir $work
set corners [eldtrim::kit::corners signoff/scpa.limits.toml]
set table [eldtrim::sizes::read spice/scpa_sizes.spice]
set settings [eldtrim::transient::settings]
set cycles [dict get $settings cycles]
set options [dict create]
set files [dict create]
foreach name $corner_names {
    set header [file join $work header_$name.spice]
    set channel [open $header w]
    puts -nonewline $channel [eldtrim::kit::header [dict get $corners $name]]
    close $channel
    dict set options $name [eldtrim::rf::options [list --header $header --netlist spice/scpa.spice \
        --dir [file join $work $name] --corner $name]]
    dict set files $name [eldtrim::rf::files [dict get $options $name] $table]
}

# Run the carry codes at every corner and a 3-cycle run from rest at tt
set jobs {}
foreach name $corner_names {
    foreach code $eldtrim::rf::carry_codes {
        lappend jobs [eldtrim::rf::job [file join $work $name code$code] [dict get $files $name] $settings $code $phase]
    }
}
set short [dict replace $settings cycles 3]
lappend jobs [eldtrim::rf::job [file join $work tt rest3] [dict get $files tt] $short 255 $phase]
puts "rf_block: [llength $jobs] transients of the block, codes [join $eldtrim::rf::carry_codes {, }] at [join $corner_names {, }] and 3 cycles from rest at tt"
set began [clock milliseconds]
set logs [eldtrim::kit::run_all $jobs 8]
puts [format "rf_block: %.1f core-minutes in %.1f minutes" [eldtrim::rf::core_minutes $logs] \
    [expr {([clock milliseconds] - $began) / 60000.0}]]

# Read the carry figures of each corner
set carry [dict create]
set steady {}
foreach name $corner_names {
    dict set carry $name [eldtrim::rf::carry_figures [eldtrim::rf::measure_codes [file join $work $name] $cycles [eldtrim::sizes::value $table turns]]]
    puts [format "rf_block: %-9s carry INL %+.3f %+.3f LSB, DNL %+.3f LSB" $name \
        [dict get $carry $name inl_127_lsb] [dict get $carry $name inl_128_lsb] [dict get $carry $name dnl_step_lsb]]
}

# Start again near the steady state that the 5-cycle tt run held at its last cycle
set steady [dict get [eldtrim::rf::figures [eldtrim::rf::run_wave [file join $work tt code255]] $cycles] steady]
dict set steady ropt [eldtrim::sizes::value $table ropt]
set jobs {}
foreach count {2 3} {
    lappend jobs [eldtrim::rf::job [file join $work tt steady$count] [dict get $files tt] \
        [dict replace $settings cycles $count] 255 $phase $steady]
}
puts "rf_block: 2 and 3 cycles from the near-steady start at tt"
eldtrim::kit::run_all $jobs

puts "rf_block: settling on the block"

test rf_block-1.1 {the bench's 5 cycles from rest settle at every carry code but 0 and corner on their own H1} {
    set settled 0
    foreach name $corner_names {
        foreach code {127 128 255} {
            if {![catch {eldtrim::rf::figures [eldtrim::rf::run_wave [file join $work $name code$code]] $cycles}]} {
                incr settled
            }
        }
    }
    set settled
} 9

test rf_block-1.2 {3 cycles from rest are refused as unsettled} {
    set message [failure {eldtrim::rf::figures [eldtrim::rf::run_wave [file join $work tt rest3]] 3}]
    puts "rf_block: 3 cycles from rest: $message"
    string match "unsettled: *" $message
} 1

test rf_block-1.3 {2 cycles from the near-steady start are refused as unsettled} {
    set message [failure {eldtrim::rf::figures [eldtrim::rf::run_wave [file join $work tt steady2]] 2}]
    puts "rf_block: 2 cycles from the near-steady start: $message"
    string match "unsettled: *" $message
} 1

test rf_block-1.4 {3 cycles from the near-steady start settle} {
    set message [failure {eldtrim::rf::figures [eldtrim::rf::run_wave [file join $work tt steady3]] 3}]
    puts "rf_block: 3 cycles from the near-steady start: $message"
    set message
} {no error}

puts "rf_block: the behavioural model against the carry codes"

# The model's INL at codes 127 and 128 must lie within 0.2 LSB of the block's at each corner
set number 1
foreach name $corner_names {
    test rf_block-2.$number "the model's carry INL lies within 0.2 LSB of the block's at $name" {
        set model [eldtrim::rf::corner_model [dict get $options $name] spice/scpa_sizes.spice [file join $work $name model]]
        set gap [eldtrim::rf::model_gap $model $phase [dict get $carry $name]]
        puts [format "rf_block: %-9s model INL %+.3f %+.3f LSB, block %+.3f %+.3f LSB, gap %.3f LSB" $name \
            [dict get $gap model_inl_127_lsb] [dict get $gap model_inl_128_lsb] \
            [dict get $carry $name inl_127_lsb] [dict get $carry $name inl_128_lsb] [dict get $gap model_gap_lsb]]
        expr {[dict get $gap model_gap_lsb] <= 0.2}
    } 1
    incr number
}

cleanupTests
