# centre error of the pulses after calibration, symbol errors, and the
# antenna current while calibration still runs
source [file join [file dirname [info script]] .. meas pulse.tcl]

set data [pulse::read [file join $env(SIGNOFF_DIR) antenna.txt]]

set blocked [pulse::peak $data 16.9e-6 17.05e-6]
set blocked [expr {max($blocked, [pulse::peak $data 20.9e-6 21.05e-6])}]
puts [format "blocked_ua = %.4g" [expr {$blocked * 1e6}]]

# bit starts of benches/system.sp: four at 1 MHz, then a pair 100 ns apart
set starts {24.7e-6 25.7e-6 26.7e-6 27.7e-6 28.7e-6 28.8e-6}
set signs {1 -1 1 -1 1 1}
set centres {}
set errors 0
foreach start $starts {
    set t0 [expr {$start - 1e-9}]
    set t1 [expr {$start + 40e-9}]
    set spectrum [pulse::spectrum $data $t0 $t1]
    set fc [expr {[dict get $spectrum fc_hz] / 1e6}]
    puts [format "fc_mhz = %.5g" $fc]
    lappend centres $fc
}
set worst [pulse::worst_offset $centres 750.0]
set spread [pulse::spread_pct $centres]

# each pulse against the first, shifted onto its time base; the copy reaches
# 8.5 ns either side of the compared span, since idle steps run up to 4 ns
set first [lindex $starts 0]
foreach start [lrange $starts 1 end] sign [lrange $signs 1 end] {
    set shift [expr {$start - $first}]
    set shifted [dict create t {} y {}]
    foreach time [dict get $data t] value [dict get $data y] {
        if {$time >= $start - 9e-9 && $time <= $start + 47.5e-9} {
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
puts [format "fc_err_pct = %.4g" [expr {abs($worst - 750.0) / 7.5}]]
puts [format "fc_spread_pct = %.4g" $spread]
