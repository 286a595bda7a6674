# centre error of the pulses after calibration, symbol errors, and the
# antenna current while calibration still runs
source [file join [file dirname [info script]] .. meas pulse.tcl]

set data [pulse::read [file join $env(SIGNOFF_DIR) antenna.txt]]

set blocked [pulse::peak $data 1.9e-6 2.05e-6]
set blocked [expr {max($blocked, [pulse::peak $data 5.9e-6 6.05e-6])}]
puts [format "blocked_ua = %.4g" [expr {$blocked * 1e6}]]

set starts {14.5e-6 14.55e-6 14.6e-6 14.65e-6}
set signs {1 -1 1 -1}
set reference [dict create]
set worst 0.0
set errors 0
foreach start $starts sign $signs {
    set t0 [expr {$start - 1e-9}]
    set t1 [expr {$start + 40e-9}]
    set spectrum [pulse::spectrum $data $t0 $t1]
    set fc [expr {[dict get $spectrum fc_hz] / 1e6}]
    puts [format "fc_mhz = %.5g" $fc]
    set worst [expr {max($worst, abs($fc - 750.0) / 7.5)}]
}

# each pulse against the first, shifted onto its time base
set first [lindex $starts 0]
foreach start [lrange $starts 1 end] sign [lrange $signs 1 end] {
    set shift [expr {$start - $first}]
    set shifted [dict create t {} y {}]
    foreach time [dict get $data t] value [dict get $data y] {
        if {$time >= $start - 1e-9 && $time <= $start + 40e-9} {
            dict lappend shifted t [expr {$time - $shift}]
            dict lappend shifted y $value
        }
    }
    set corr [pulse::correlation $data $shifted [expr {$first - 0.5e-9}] [expr {$first + 39e-9}]]
    if {$corr * $sign < 0.5} {
        incr errors
    }
}
puts "symbol_errors = $errors"
puts [format "fc_err_pct = %.4g" $worst]
