# search as in trim, then the eight gain codes with the middle antenna at the
# band and code found for code 7; then the search and a pulse at gain code 0,
# whose target count cal_ctrl keeps apart
source [file join [file dirname [info script]] txbench.tcl]

set result [txbench::search 7]
set band [dict get $result band]
set code [dict get $result code]
txbench::figure band $band
txbench::figure code $code

set peaks {}
for {set gain 0} {$gain < 8} {incr gain} {
    set data [txbench::pulse_run $band $code $gain 1 $txbench::middle]
    set peak [pulse::peak $data 4e-9 30e-9]
    lappend peaks $peak
    txbench::figure peak${gain}_ma [expr {$peak * 1e3}]
}

set result0 [txbench::search 0]
set band0 [dict get $result0 band]
set code0 [dict get $result0 code]
txbench::figure band0 $band0
txbench::figure code0 $code0
set data [txbench::pulse_run $band0 $code0 0 1 $txbench::middle]
set spectrum [pulse::spectrum $data 4e-9 30e-9]
txbench::figure fc0_mhz [expr {[dict get $spectrum fc_hz] / 1e6}]
txbench::figure bw0_mhz [expr {[dict get $spectrum bw_hz] / 1e6}]
txbench::figure tail0_pct [expr {100.0 * [pulse::tail_share $data [txbench::bit_end] 30e-9]}]

set steps {}
for {set gain 1} {$gain < 8} {incr gain} {
    lappend steps [expr {20.0 * log10([lindex $peaks $gain] / [lindex $peaks [expr {$gain - 1}]])}]
}
txbench::figure span_db [expr {20.0 * log10([lindex $peaks 7] / [lindex $peaks 0])}]
txbench::figure min_step_db [tcl::mathfunc::min {*}$steps]
