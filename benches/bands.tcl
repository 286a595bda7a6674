# free-running frequency at codes 0 and 31 of every band, in calibration mode
source [file join [file dirname [info script]] txbench.tcl]

set spans {}
set edges {}
for {set band 0} {$band < 4} {incr band} {
    set low [txbench::oscillator_mhz $band 0 7]
    set high [txbench::oscillator_mhz $band 31 7]
    txbench::figure f0_b${band}_mhz $low
    txbench::figure f31_b${band}_mhz $high
    lappend spans [expr {$high / $low}]
    lappend edges [list $low $high]
}
txbench::figure span_min [tcl::mathfunc::min {*}$spans]

# overlap of neighbouring bands, in mean fine steps of the slower band
set overlaps {}
for {set band 0} {$band < 3} {incr band} {
    lassign [lindex $edges $band] low_fast high_fast
    lassign [lindex $edges [expr {$band + 1}]] low_slow high_slow
    set step [expr {pow($high_slow / $low_slow, 1.0 / 31)}]
    lappend overlaps [expr {log($high_slow / $low_fast) / log($step)}]
}
txbench::figure overlap_min_steps [tcl::mathfunc::min {*}$overlaps]
