package ifneeded pulsemargin 0.1 [list source [file join $dir pulsemargin.tcl]]
