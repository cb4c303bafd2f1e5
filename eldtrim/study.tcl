# Transistor-level array runs and the PMOS ratio study

package require eldtrim::handcalc
package require eldtrim::kit
package require eldtrim::size
package require eldtrim::sizes
package require eldtrim::netlist

namespace eval ::eldtrim::study {
    namespace export array_job array_figures carry pick main bench_node wrapper check_wrapper drawn_ratio extracted_job
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable defaults {table spice/scpa_sizes.spice spec signoff/scpa.limits.toml run build/eldtrim/study-ratio
        ratios {4 4.5 5} output doc/ratio_study.md array {} reuse 0}
    variable codes {127 128 255}
    variable phase 85

    # Ports of the drawn array, and of the bench's array in its own order
    variable array_ports {lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
        bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss}
    variable bench_ports {lo top vdd vdd_pa vss bin0 bin1 bin2 bin3 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11
        th12 th13 th14}

    # Rails of the drawn array's runs: the block straps' share of the 0.226 ohm
    # allowance. The array's own 0.15 ohm share is in its extracted wiring.
    variable strap_rail 0.076
}

# Build one run of the transistor-level array at one code
# The parameters (name value pairs) set its rail resistance and plate wiring.
proc ::eldtrim::study::array_job {folder header sizes code phase options parameters} {
    variable root
    set deck [::eldtrim::handcalc::slurp [file join $root benches eldtrim array.sp]]
    set switch [::eldtrim::handcalc::slurp [file join $root spice scpa_switch.spice]]
    set run [format ".param freq = %.10g\n.param load = %.10g\n.param code = %d\n.param phase = %d\n" \
        [dict get $options freq] [dict get $options load] $code $phase]
    foreach {name value} $parameters {
        append run [format ".param %s = %.10g\n" $name $value]
    }
    return [list $folder array.sp [list array.sp $deck header.spice $header scpa_switch.spice $switch \
        scpa_sizes.spice $sizes array_run.spice $run]]
}

# Read the fundamental and supply currents of one array run
proc ::eldtrim::study::array_figures {log} {
    set figures [::eldtrim::kit::figures $log {h1_re h1_im idd_pa idd}]
    dict set figures amplitude [expr {hypot([dict get $figures h1_re], [dict get $figures h1_im])}]
    if {[dict get $figures amplitude] <= 0} {
        error "the array run gave no fundamental"
    }
    return $figures
}

# INL at 127 and 128 and DNL at 128 against the line through code 0 and 255
# Code 0 holds every plate at vss, so its fundamental is zero.
proc ::eldtrim::study::carry {amplitudes} {
    foreach code {127 128 255} {
        if {![dict exists $amplitudes $code]} {
            error "no amplitude at code $code"
        }
    }
    set lsb [expr {[dict get $amplitudes 255] / 255.0}]
    set low [expr {[dict get $amplitudes 127] / $lsb - 127}]
    set high [expr {[dict get $amplitudes 128] / $lsb - 128}]
    return [dict create inl_127 $low inl_128 $high dnl_128 [expr {$high - $low}]]
}

# Parse the command line of study-ratio
# A run on the drawn array writes doc/array_study.md unless told otherwise,
# so that the ratio study that eldtrim size reads is never overwritten.
proc ::eldtrim::study::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs; '[lindex $arguments end]' has no value"
    }
    set given {}
    foreach {flag value} $arguments {
        if {![regexp {^--([a-z]+)$} $flag -> key] || ![dict exists $defaults $key]} {
            error "unknown option '$flag'"
        }
        dict set options $key $value
        lappend given $key
    }
    if {[dict get $options reuse] ni {0 1}} {
        error "--reuse must be 0 or 1, not '[dict get $options reuse]'"
    }
    if {[dict get $options array] eq ""} {
        if {[dict get $options reuse]} {
            error "only the drawn array's study reads back its runs with --reuse"
        }
    } else {
        if {"ratios" in $given} {
            error "the drawn array is studied at its own ratio only, so --array takes no --ratios"
        }
        if {"output" ni $given} {
            dict set options output doc/array_study.md
        }
        if {"run" ni $given} {
            dict set options run build/eldtrim/array-study
        }
        if {[file normalize [dict get $options output]] eq [file normalize [dict get $defaults output]]} {
            error "the drawn array's study must not overwrite [dict get $defaults output]"
        }
    }
    foreach ratio [dict get $options ratios] {
        if {$ratio ne "equal" && (![string is double -strict $ratio] || $ratio <= 0)} {
            error "a ratio must be 'equal' or a number above zero, not '$ratio'"
        }
    }
    return $options
}

# Pick the smallest ratio whose carry figures hold at every corner
# A ratio holds when INL at 127 and 128 is within the INL target and DNL at
# 128 within half the DNL limit. Where none holds, the least worst INL wins.
proc ::eldtrim::study::pick {rows inl_target dnl_target} {
    set held {}
    set best {}
    foreach row $rows {
        set worst [dict get $row worst_inl]
        if {$best eq "" || $worst < [dict get $best worst_inl]} {
            set best $row
        }
        if {$worst <= $inl_target && [dict get $row worst_dnl] <= $dnl_target} {
            if {$held eq "" || [dict get $row ratio] < [dict get $held ratio]} {
                set held $row
            }
        }
    }
    if {$best eq ""} {
        error "no ratio was studied"
    }
    return [expr {$held ne "" ? $held : $best}]
}

# Run the array at every ratio, corner and carry code, and write the study
proc ::eldtrim::study::main {arguments} {
    variable codes
    variable phase
    set study [options $arguments]
    if {[dict get $study array] ne ""} {
        return [drawn_study $study]
    }
    set options [::eldtrim::size::options {}]
    set corners [::eldtrim::kit::corners [dict get $study spec]]
    set folder [dict get $study run]
    set started [clock milliseconds]

    # Kit figures at every corner
    puts "study-ratio: simulating the device figures"
    set devices [::eldtrim::kit::devices $corners [file join $folder devices] [::eldtrim::size::device_parameters $options]]
    dict for {name table} [::eldtrim::kit::finger_resistance $corners [file join $folder fingers]] {
        dict set devices $name fingers $table
    }
    set coefficients [::eldtrim::size::coefficients $corners]
    set typical [dict get $devices tt]
    set cml [::eldtrim::size::cml_corners $options [::eldtrim::size::cml $options] $devices]

    # Keep R_opt and the NMOS width of the sizing table
    set table [::eldtrim::size::design_from_table $options [dict get $study table]]
    set network [::eldtrim::size::network $options [dict get $coefficients tt] [dict get $table ropt]]
    set wn [dict get $table wn]
    set equal [expr {[dict get $typical pmos_ron_ohm_um] / [dict get $typical nmos_ron_ohm_um]}]
    set conditions [::eldtrim::size::array_parameters $network]
    puts [format "study-ratio: R_opt %.2f ohm, unit %.2f um, NMOS %.3f um a unit, rails %.3f ohm each, plate wiring %.2f fF a unit" \
        [dict get $network ropt] [dict get $network side] $wn [dict get $conditions rail] [expr {1e15 * [dict get $conditions plate_wiring]}]]

    # One run a ratio, corner and code
    set jobs {}
    set keys {}
    set designs [dict create]
    foreach ratio [dict get $study ratios] {
        set balance [expr {$ratio eq "equal"}]
        set value [expr {$balance ? $equal : $ratio}]
        set wp [::eldtrim::size::snap_width [expr {$value * $wn}]]
        set design [::eldtrim::size::design $options $network $wn $wp $typical $balance]
        dict set designs $ratio $design
        set sizes [::eldtrim::size::table $options [dict create design $design] $cml]
        dict for {name corner} $corners {
            foreach code $codes {
                lappend jobs [array_job [file join $folder r$ratio $name c$code] [::eldtrim::kit::header $corner] \
                    $sizes $code $phase $options [::eldtrim::size::array_parameters $design]]
                lappend keys [list $ratio $name $code]
            }
        }
    }
    set width [exec nproc]
    puts "study-ratio: [llength $jobs] transients of the array, $width at a time"
    set logs [::eldtrim::kit::run_all $jobs $width]

    # Carry figures of every ratio and corner
    set results [dict create]
    foreach key $keys log $logs {
        lassign $key ratio name code
        dict set results $ratio $name $code [array_figures $log]
    }
    set rows {}
    dict for {ratio by_corner} $results {
        set design [dict get $designs $ratio]
        set cell [dict get $design cells 16]
        set row [dict create ratio [expr {$ratio eq "equal" ? $equal : double($ratio)}] label $ratio \
            drawn [expr {[dict get $cell sw_wp] / [dict get $cell sw_wn]}] corners {}]
        set worst_inl 0.0
        set worst_dnl 0.0
        dict for {name by_code} $by_corner {
            set amplitudes [dict map {code figures} $by_code {dict get $figures amplitude}]
            set carry [carry $amplitudes]
            set full [dict get $by_code 255]
            set current [expr {1e3 * ([dict get $full idd_pa] + [dict get $full idd])}]
            set pout [expr {10.0 * log10([dict get $full amplitude] ** 2 / (2.0 * [dict get $options load]) / 1e-3)}]
            dict set row corners $name [dict merge $carry [dict create current_ma $current pout_dbm $pout]]
            set worst_inl [expr {max($worst_inl, abs([dict get $carry inl_127]), abs([dict get $carry inl_128]))}]
            set worst_dnl [expr {max($worst_dnl, abs([dict get $carry dnl_128]))}]
        }
        dict set row worst_inl $worst_inl
        dict set row worst_dnl $worst_dnl
        lappend rows $row
    }
    set chosen [pick $rows [dict get $options inl] 0.25]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    write_study [dict get $study output] $rows $chosen $network $wn $minutes [llength $jobs] $conditions
    puts [format "study-ratio: ratio %s holds, worst INL %.3f LSB, worst DNL %.3f LSB; wrote %s" \
        [dict get $chosen label] [dict get $chosen worst_inl] [dict get $chosen worst_dnl] [dict get $study output]]
    return ""
}

# Write the study as a short document
proc ::eldtrim::study::write_study {path rows chosen network wn minutes count conditions} {
    variable phase
    set lines {}
    lappend lines "<!-- Generated by 'tclsh eldtrim/eldtrim.tcl study-ratio' (eldtrim/study.tcl): change the generator, not this file -->"
    lappend lines [format "<!-- chosen ratio %s ropt %.3f wn %.3f worst_inl %.4f worst_dnl %.4f -->" [dict get $chosen label] \
        [dict get $network ropt] $wn [dict get $chosen worst_inl] [dict get $chosen worst_dnl]]
    lappend lines "# PMOS ratio study"
    lappend lines ""
    lappend lines [format "The transistor-level array (benches/eldtrim/array.sp) at R_opt %.2f ohm, a %.2f um unit and %.3f um of switch NMOS a unit, with %.3f ohm in each of vdd_pa and vss and %.2f fF of wiring a unit on the bottom plates, at phase code %d, codes 127, 128 and 255, %d transients in %.1f minutes. INL is read against the line through code 0 and 255, and current is vdd_pa and vdd at full code." \
        [dict get $network ropt] [dict get $network side] $wn [dict get $conditions rail] \
        [expr {1e15 * [dict get $conditions plate_wiring]}] $phase $count $minutes]
    lappend lines ""
    lappend lines "| ratio | k16 PMOS/NMOS | corner | INL 127 (LSB) | INL 128 (LSB) | DNL 128 (LSB) | Pout (dBm) | array current (mA) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        dict for {name figures} [dict get $row corners] {
            lappend lines [format "| %s | %.2f | %s | %+.3f | %+.3f | %+.3f | %.2f | %.2f |" [dict get $row label] \
                [dict get $row drawn] $name [dict get $figures inl_127] [dict get $figures inl_128] \
                [dict get $figures dnl_128] [dict get $figures pout_dbm] [dict get $figures current_ma]]
        }
    }
    lappend lines ""
    lappend lines [format "The smallest ratio that holds INL within 0.6 LSB and DNL within 0.25 LSB at every corner is %s (worst INL %.3f LSB, worst DNL %.3f LSB)." \
        [dict get $chosen label] [dict get $chosen worst_inl] [dict get $chosen worst_dnl]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Bench node of a drawn array's port: th[3] is th3, bin[2] bin2
proc ::eldtrim::study::bench_node {port} {
    variable bench_ports
    set node [regsub {^(th|bin)\[([0-9]+)\]$} $port {\1\2}]
    if {$node ni $bench_ports} {
        error "scpa_array has a port '$port' that the bench does not know"
    }
    return $node
}

# Wrapper that gives the drawn scpa_array the bench's port order
# The nodes are matched to the subcircuit's ports by name, so a netlist
# whose ports come in another order is still wired right.
proc ::eldtrim::study::wrapper {ports} {
    variable array_ports
    variable bench_ports
    set nodes {}
    foreach port $ports {
        set node [bench_node $port]
        if {$node in $nodes} {
            error "scpa_array has the port '$port' twice"
        }
        lappend nodes $node
    }
    foreach port $array_ports {
        if {$port ni $ports} {
            error "scpa_array has no port '$port'"
        }
    }
    set lines [list "* Drawn array in the bench's port order" ".subckt array [join $bench_ports]" \
        "xdrawn [join $nodes] scpa_array" ".ends array"]
    return "[join $lines \n]\n"
}

# Check a wrapper against the drawn subcircuit's port list, node by node
proc ::eldtrim::study::check_wrapper {text ports} {
    variable bench_ports
    set joined [regsub -all {\n\+} $text " "]
    if {![regexp -line {^\.subckt\s+array\s+(.*)$} $joined -> outer] || [join [regexp -all -inline {\S+} $outer]] ne [join $bench_ports]} {
        error "the wrapper's ports are not the bench's: [join $bench_ports]"
    }
    set instances [regexp -all -inline -line {^[Xx]\S*\s.*$} $joined]
    if {[llength $instances] != 1} {
        error "the wrapper holds [llength $instances] instances, not one"
    }
    set fields [regexp -all -inline {\S+} [lindex $instances 0]]
    if {[lindex $fields end] ne "scpa_array"} {
        error "the wrapper places [lindex $fields end], not scpa_array"
    }
    set nodes [lrange $fields 1 end-1]
    if {[llength $nodes] != [llength $ports]} {
        error "the wrapper gives [llength $nodes] nodes to the [llength $ports] ports of scpa_array"
    }
    foreach node $nodes port $ports {
        if {$node ne [bench_node $port]} {
            error "the wrapper puts node $node on port $port of scpa_array"
        }
    }
}

# PMOS over NMOS width of the 16-unit cells' switches in a drawn netlist
# A switch device has one terminal on a thermometer cell's bottom plate
# (xt<n>_bp and its pieces) and the other on vdd_pa or vss.
proc ::eldtrim::study::drawn_ratio {text} {
    set width [dict create pmos 0.0 nmos 0.0]
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_(pmos|nmos)\s(.*)$} $line -> drain source kind rest]} {
            continue
        }
        set plate {^xt[0-9]+_bp(__|$)}
        set rail [expr {$kind eq "pmos" ? {^vdd_pa(__|$)} : {^vss(__|$)}}]
        if {!(([regexp $plate $drain] && [regexp $rail $source]) || ([regexp $plate $source] && [regexp $rail $drain]))} {
            continue
        }
        if {![regexp {(?:^|\s)w=(\S+)} $rest -> value]} {
            error "a switch device has no width: $line"
        }
        set value [::eldtrim::sizes::number $value]
        set count 1
        if {[regexp {(?:^|\s)m=(\S+)} $rest -> multiplier]} {
            set count [::eldtrim::sizes::number $multiplier]
        }
        dict set width $kind [expr {[dict get $width $kind] + $count * $value}]
    }
    if {[dict get $width pmos] <= 0 || [dict get $width nmos] <= 0} {
        error "the netlist holds no switch of a thermometer cell on vdd_pa and vss"
    }
    return [expr {[dict get $width pmos] / [dict get $width nmos]}]
}

# Build one run of the drawn array at one code
proc ::eldtrim::study::extracted_job {folder header sizes netlist wrapper code phase options rail} {
    variable root
    set deck [::eldtrim::handcalc::slurp [file join $root benches eldtrim array_extracted.sp]]
    set run [format ".param freq = %.10g\n.param load = %.10g\n.param code = %d\n.param phase = %d\n.param rail = %.10g\n" \
        [dict get $options freq] [dict get $options load] $code $phase $rail]
    return [list $folder array_extracted.sp [list array_extracted.sp $deck header.spice $header scpa_sizes.spice $sizes \
        array_run.spice $run array_drawn.spice "$wrapper.include scpa_array.spice\n" scpa_array.spice $netlist]]
}

# Run the drawn array in place of the bench's array at every corner and carry code
# The run takes its sizes from the drawn netlist, checked against the
# sizing table's ratio, and exits 1 after writing the study when INL misses
# its target at a corner.
proc ::eldtrim::study::drawn_study {study} {
    variable defaults
    variable codes
    variable phase
    variable strap_rail
    set options [::eldtrim::size::options {}]
    set path [dict get $study array]
    if {![file readable $path]} {
        error "the drawn array's netlist $path cannot be read; run make extract-array"
    }
    set netlist [::eldtrim::handcalc::slurp $path]
    set cells [::eldtrim::netlist::subcircuits $netlist]
    if {![dict exists $cells scpa_array]} {
        error "$path defines no scpa_array"
    }
    set ports [dict get $cells scpa_array]
    set wrapper [wrapper $ports]
    check_wrapper $wrapper $ports
    set started [clock milliseconds]

    # Hold the drawn ratio to the sizing table's
    set sizes [::eldtrim::handcalc::slurp [dict get $study table]]
    set table [::eldtrim::size::design_from_table $options [dict get $study table]]
    set cell [dict get $table cells 16]
    set committed [expr {[dict get $cell sw_wp] / [dict get $cell sw_wn]}]
    set drawn [drawn_ratio $netlist]
    if {abs($drawn / $committed - 1.0) > 0.01} {
        error [format "the drawn 16-unit switches are %.3f PMOS/NMOS, not the sizing table's %.3f" $drawn $committed]
    }
    puts [format "study-ratio: drawn array %s, PMOS/NMOS %.2f, R_opt %.2f ohm, rails %.3f ohm each, no added plate wiring" \
        $path $drawn [dict get $table ropt] $strap_rail]

    # One run a corner and code
    set corners [::eldtrim::kit::corners [dict get $study spec]]
    set folder [dict get $study run]
    set jobs {}
    set keys {}
    dict for {name corner} $corners {
        foreach code $codes {
            lappend jobs [extracted_job [file join $folder $name c$code] [::eldtrim::kit::header $corner] $sizes \
                $netlist $wrapper $code $phase $options $strap_rail]
            lappend keys [list $name $code]
        }
    }
    # Read back the runs that finished before, with --reuse 1, and run the rest
    set width 2
    puts "study-ratio: [llength $jobs] transients of the four drawn arrays, $width at a time"
    package require eldtrim::transient
    set reused 0
    if {[dict get $study reuse]} {
        foreach job $jobs {
            set log [file join [lindex $job 0] run.log]
            if {[file readable $log] && [regexp -line {^Total analysis time} [::eldtrim::handcalc::slurp $log]]} {
                incr reused
            }
        }
        puts "study-ratio: $reused of them read back from earlier runs"
    }
    set logs [::eldtrim::transient::run_jobs $jobs $width [dict get $study reuse]]

    # Carry figures of every corner
    set results [dict create]
    set seconds 0.0
    foreach key $keys log $logs {
        lassign $key name code
        dict set results $name $code [array_figures $log]
        set seconds [expr {$seconds + [cpu_seconds $log]}]
    }
    set rows [dict create]
    set target [dict get $options inl]
    dict for {name by_code} $results {
        set amplitudes [dict map {code figures} $by_code {dict get $figures amplitude}]
        set carry [carry $amplitudes]
        set full [dict get $by_code 255]
        dict set carry current_ma [expr {1e3 * ([dict get $full idd_pa] + [dict get $full idd])}]
        dict set carry pout_dbm [expr {10.0 * log10([dict get $full amplitude] ** 2 / (2.0 * [dict get $options load]) / 1e-3)}]
        dict set rows $name $carry
        puts [format "study-ratio: %-9s INL 127 %+.3f LSB  INL 128 %+.3f LSB  DNL 128 %+.3f LSB" $name \
            [dict get $carry inl_127] [dict get $carry inl_128] [dict get $carry dnl_128]]
    }
    set missed [missed $rows $target]
    set schematic [schematic_rows [dict get $defaults output] $drawn]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    write_drawn [dict get $study output] $path $rows $schematic $drawn $table $strap_rail $target [llength $jobs] $reused
    puts [format "study-ratio: %d transients, %.1f core-minutes in %.1f minutes; wrote %s" [llength $jobs] \
        [expr {$seconds / 60.0}] $minutes [dict get $study output]]
    if {[llength $missed]} {
        puts "study-ratio: INL misses its target of $target LSB at [join $missed {, }]"
        return 1
    }
    puts "study-ratio: INL holds within $target LSB at every corner"
    return ""
}

# Corners whose INL at code 127 or 128 lies past the target in size
proc ::eldtrim::study::missed {rows target} {
    set found {}
    dict for {name figures} $rows {
        if {max(abs([dict get $figures inl_127]), abs([dict get $figures inl_128])) > $target} {
            lappend found $name
        }
    }
    if {[dict size $rows] == 0} {
        error "no corner was studied"
    }
    return $found
}

# Carry figures of the ratio study's rows at one drawn ratio, by corner
proc ::eldtrim::study::schematic_rows {path ratio} {
    set rows [dict create]
    foreach line [split [::eldtrim::handcalc::slurp $path] \n] {
        set fields [lmap field [split [string trim $line |] |] {string trim $field}]
        if {[llength $fields] != 8 || ![string is double -strict [lindex $fields 1]]} {
            continue
        }
        lassign $fields label drawn corner inl_127 inl_128 dnl_128
        if {abs($drawn - $ratio) > 0.005} {
            continue
        }
        foreach value [list $inl_127 $inl_128 $dnl_128] {
            ::eldtrim::handcalc::number $value "a carry figure of $path"
        }
        dict set rows $corner [dict create inl_127 [expr {double($inl_127)}] inl_128 [expr {double($inl_128)}] \
            dnl_128 [expr {double($dnl_128)}]]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no row at the drawn ratio [format %.2f $ratio]"
    }
    return $rows
}

# CPU seconds of a run from its log
proc ::eldtrim::study::cpu_seconds {log} {
    if {![regexp -line {^CPU time of the run \(seconds\) = (\S+)$} $log -> value]} {
        error "a run's log has no CPU time"
    }
    return [::eldtrim::handcalc::number $value "the CPU time"]
}

# Write the drawn array's study as a short document
proc ::eldtrim::study::write_drawn {path netlist rows schematic drawn table rail target count {reused 0}} {
    variable phase
    set worst 0.0
    set worst_dnl 0.0
    dict for {name figures} $rows {
        set worst [expr {max($worst, abs([dict get $figures inl_127]), abs([dict get $figures inl_128]))}]
        set worst_dnl [expr {max($worst_dnl, abs([dict get $figures dnl_128]))}]
    }
    set lines {}
    lappend lines "<!-- Generated by 'tclsh eldtrim/eldtrim.tcl study-ratio --array $netlist' (eldtrim/study.tcl): change the generator, not this file -->"
    lappend lines "# Carry of the drawn array"
    lappend lines ""
    lappend lines [format "The four arrays of the ratio study's bench are replaced by the RC-extracted array (\`%s\`, from \`make extract-array\`), placed four times behind a wrapper that maps its ports by name (\`benches/eldtrim/array_extracted.sp\`). The drawn 16-unit switches are %.2f PMOS/NMOS, the committed ratio of the sizing table. The bench adds no plate wiring, because the extraction holds the drawn wiring, and puts %.3f ohm in each of vdd_pa and vss for the block's straps, which are not drawn yet. The array's own share of the rail allowance is in its extracted wiring. The network is the ratio study's (R_opt %.2f ohm), at phase code %d and codes 127, 128 and 255, with the default solver." \
        $netlist $drawn $rail [dict get $table ropt] $phase]
    lappend lines ""
    lappend lines "| corner | INL 127 (LSB) | INL 128 (LSB) | DNL 128 (LSB) | Pout (dBm) | array current (mA) | schematic INL 127 / 128 (LSB) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {name figures} $rows {
        set reference "not studied"
        if {[dict exists $schematic $name]} {
            set reference [format "%+.3f / %+.3f" [dict get $schematic $name inl_127] [dict get $schematic $name inl_128]]
        }
        lappend lines [format "| %s | %+.3f | %+.3f | %+.3f | %.2f | %.2f | %s |" $name [dict get $figures inl_127] \
            [dict get $figures inl_128] [dict get $figures dnl_128] [dict get $figures pout_dbm] [dict get $figures current_ma] \
            $reference]
    }
    lappend lines ""
    set verdict [expr {$worst <= $target ? "holds" : "misses"}]
    lappend lines [format "INL is read against the line through code 0 and 255, and the current is that of vdd_pa and vdd at full code. The last column is the ratio study's schematic at the same ratio (\`doc/ratio_study.md\`), with 0.226 ohm rails and 0.83 fF of wiring a unit. The worst INL is %.3f LSB, which %s the target of %s LSB in size at every corner, and the worst DNL is %.3f LSB. The run of %s took %d transients, one thread each." \
        $worst $verdict $target $worst_dnl [clock format [clock seconds] -format %Y-%m-%d] $count]
    if {$reused} {
        set last [lindex $lines end]
        lset lines end "$last $reused of them were read back from an earlier run of the same command (\`--reuse 1\`)."
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

package provide eldtrim::study 0.1
