# Sizing table reader

namespace eval ::eldtrim::sizes {
    namespace export read value
}

# Scale a SPICE number to SI
proc ::eldtrim::sizes::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Read every .param of a table into a dict of SI values
proc ::eldtrim::sizes::read {path} {
    if {![file readable $path]} {
        error "sizing table $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set table [dict create]
    set count 0
    foreach line [split $text "\n"] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$count: not a '.param name = value' line: $line"
        }
        set name [string tolower $name]
        if {[dict exists $table $name]} {
            error "$path:$count: $name is set twice"
        }
        if {[catch {number $value} si]} {
            error "$path:$count: $name: $si"
        }
        dict set table $name $si
    }
    if {[dict size $table] == 0} {
        error "sizing table $path holds no .param line"
    }
    return $table
}

# Look up one size, in SI or scaled (um: 1e-6)
proc ::eldtrim::sizes::value {table name {unit 1.0}} {
    if {![dict exists $table $name]} {
        error "the sizing table has no $name"
    }
    return [expr {[dict get $table $name] / $unit}]
}

package provide eldtrim::sizes 0.1
