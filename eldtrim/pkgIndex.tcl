package ifneeded eldtrim::sizes 0.1 [list source [file join $dir sizes.tcl]]
package ifneeded eldtrim::handcalc 0.1 [list source [file join $dir handcalc.tcl]]
