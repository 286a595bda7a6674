# correlation of the negative bit with the positive one, on the same time base
source [file join [file dirname [info script]] .. meas pulse.tcl]

set data [pulse::read [file join $env(SIGNOFF_DIR) antenna.txt]]
set shifted [dict create t {} y {}]
foreach time [dict get $data t] value [dict get $data y] {
    if {$time >= 30e-9} {
        dict lappend shifted t [expr {$time - 30e-9}]
        dict lappend shifted y $value
    }
}
puts [format "corr = %.5f" [pulse::correlation $data $shifted 4e-9 29e-9]]
