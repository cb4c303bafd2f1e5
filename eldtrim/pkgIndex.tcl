package ifneeded eldtrim::sizes 0.1 [list source [file join $dir sizes.tcl]]
