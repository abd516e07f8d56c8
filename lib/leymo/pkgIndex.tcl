package ifneeded leymo 0.1 [list source [file join $dir leymo.tcl]]
