# search on short transistor runs of the oscillator, then pulses at the found
# band and code. The runs stand in for the model until it exists.
source [file join [file dirname [info script]] txbench.tcl]

set gain 7
set result [txbench::search $gain]
set band [dict get $result band]
set code [dict get $result code]
set low [dict get $result low]
set trials [dict get $result trials]
txbench::figure band $band
txbench::figure code $code

# step between the codes that bracket the oscillator frequency aimed at, the
# one that puts the antenna-current centre at 750 MHz. A window counts in steps
# of about 0.5 %, coarser than a code, so the search may stop a code or two
# from the bracket; the step is then taken between the found code and the next.
set target [txbench::target_mhz]
txbench::figure target_mhz $target
set high [expr {$low + 1}]
if {[dict exists $trials $low] && [dict exists $trials $high]} {
    set f_low [dict get $trials $low]
    set f_high [dict get $trials $high]
    if {!($f_low <= $target && $f_high > $target)} {
        puts "codes $low and $high do not bracket $target MHz: f($low) is $f_low MHz, f($high) is $f_high MHz"
    }
    txbench::figure step_pct [expr {100.0 * ($f_high / $f_low - 1.0)}]
} else {
    puts "no pair of codes brackets $target MHz: the search ended at code $low"
}

if {[dict exists $trials $code]} {
    set oscillator [dict get $trials $code]
} else {
    set oscillator [txbench::oscillator_mhz $band $code $gain]
}
txbench::figure osc_mhz $oscillator

set peaks {}
foreach antenna $txbench::antennas {
    set data [txbench::pulse_run $band $code $gain 1 $antenna]
    set spectrum [pulse::spectrum $data 4e-9 30e-9]
    txbench::figure fc_mhz [expr {[dict get $spectrum fc_hz] / 1e6}]
    txbench::figure bw_mhz [expr {[dict get $spectrum bw_hz] / 1e6}]
    set peak [pulse::peak $data 4e-9 30e-9]
    lappend peaks $peak
    txbench::figure peak_ma [expr {$peak * 1e3}]
    txbench::figure tail_pct [expr {100.0 * [pulse::tail_share $data [txbench::bit_end] 30e-9]}]
}
txbench::figure peak_spread_db [pulse::spread_db $peaks]
