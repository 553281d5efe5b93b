package ifneeded pameas 1.0 [list apply {{dir} {
    foreach file {rawfile.tcl cycles.tcl ramp.tcl imd3.tcl envelope.tcl tonefit.tcl boost.tcl spectrum.tcl wcdma.tcl} {
        source [file join $dir $file]
    }
    package provide pameas 1.0
}} $dir]
