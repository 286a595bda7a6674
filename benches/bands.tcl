# free-running frequency at codes 0 and 31 of all sixteen bands, osc_core with
# its next stages in calibration mode
source [file join [file dirname [info script]] txbench.tcl]

set spans {}
set edges {}
for {set band 0} {$band < 16} {incr band} {
    set low [txbench::core_mhz $band 0]
    set high [txbench::core_mhz $band 31]
    txbench::figure f0_b${band}_mhz $low
    txbench::figure f31_b${band}_mhz $high
    lappend spans [expr {$high / $low}]
    lappend edges [list $low $high]
}
txbench::figure span_min [tcl::mathfunc::min {*}$spans]

# overlap of neighbouring bands, in mean fine steps of the slower band
set overlaps {}
for {set band 0} {$band < 15} {incr band} {
    lassign [lindex $edges $band] low_fast high_fast
    lassign [lindex $edges [expr {$band + 1}]] low_slow high_slow
    set step [expr {pow($high_slow / $low_slow, 1.0 / 31)}]
    lappend overlaps [expr {log($high_slow / $low_fast) / log($step)}]
}
txbench::figure overlap_min_steps [tcl::mathfunc::min {*}$overlaps]

# reach of all sixteen bands past the frequency that the controller aims at
set target [txbench::target_mhz]
set fastest [lindex $edges 0 1]
set slowest [lindex $edges 15 0]
txbench::figure reach_high_pct [expr {100.0 * ($fastest / $target - 1.0)}]
txbench::figure reach_low_pct [expr {100.0 * (1.0 - $slowest / $target)}]

# band unit against the base capacitance, from the band ends at code 16 taken
# as the geometric mean of codes 0 and 31
set first [expr {sqrt([lindex $edges 0 0] * [lindex $edges 0 1])}]
set last [expr {sqrt([lindex $edges 15 0] * [lindex $edges 15 1])}]
txbench::figure unit_permille [expr {1000.0 * ($first / $last - 1.0) / 15}]
