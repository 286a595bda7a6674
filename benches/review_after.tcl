# centre frequency of bits sent after a calibration window against a bit sent
# from idle, at the band and code that the search finds (or BAND CODE given)
source [file join [file dirname [info script]] txbench.tcl]

namespace eval review {
    variable window_start 2e-9
    variable window_end 252e-9
    variable tx_on 260e-9
    variable bits {{0.5e-6 1} {1.5e-6 0} {2.5e-6 1} {3.5e-6 0}}
}

# window, then transmit mode and four bits at the specification's 1 MHz PRF,
# each with POL set 500 ns ahead as the system bench does
proc review::after_body {name band code} {
    variable window_start
    variable window_end
    variable tx_on
    variable bits

    # pol starts at the first bit's level, so the window runs with it set
    set level [lindex $bits 0 1]
    set din "pwl(0 0"
    set pol "pwl(0 [expr {$level ? {{dvdd}} : 0}]"
    foreach bit $bits {
        lassign $bit start positive
        set t0 [format %.4e $start]
        set t1 [format %.4e [expr {$start + 100e-12}]]
        set t2 [format %.4e [expr {$start + 2.5e-9}]]
        set t3 [format %.4e [expr {$start + 2.6e-9}]]
        append din " $t0 0 $t1 {dvdd} $t2 {dvdd} $t3 0"
        if {$positive != $level} {
            set p0 [format %.4e [expr {$start - 500e-9}]]
            set p1 [format %.4e [expr {$start - 500e-9 + 100e-12}]]
            set from [expr {$level ? {{dvdd}} : 0}]
            set to [expr {$positive ? {{dvdd}} : 0}]
            append pol " $p0 $from $p1 $to"
            set level $positive
        }
    }
    append din ")"
    append pol ")"

    set cal "pwl(0 0 $window_start 0 [expr {$window_start + 80e-12}] {dvdd} $window_end {dvdd} [expr {$window_end + 80e-12}] 0)"
    set tx "pwl(0 0 $tx_on 0 [expr {$tx_on + 80e-12}] {dvdd})"
    set last [lindex $bits end 0]
    set stop [format %.4e [expr {$last + 30e-9}]]

    return [join [list [txbench::supplies] [txbench::setting_pins $band $code 7] \
        "v_tx_en tx_en_s 0 $tx\nr_tx_en tx_en_s TX_EN 1k" \
        "v_din din_s 0 $din\nr_din din_s DIN 1k" \
        "v_pol pol_s 0 $pol\nr_pol pol_s POL 1k" \
        "v_rst rst_s 0 {dvdd}\nr_rst rst_s DIV_RST 1k" \
        "v_cal cal_s 0 $cal\nr_cal cal_s CAL_RUN 1k" \
        "xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx" \
        "xant ANTP ANTN antenna ca=4.5p la=6n" \
        ".control" "set num_threads=1" "option method=gear reltol=1e-4 rshunt=1e12" \
        "save v(xant.a) v(xant.b)" "tran 10p $stop 0 1n" \
        "wrdata $name.txt (v(xant.a)-v(xant.b))/10" ".endc"] \n]
}

# band and code
lassign [txbench::band_code 7] band code

# bits from idle, one of each polarity
foreach positive {1 0} {
    set data [txbench::pulse_run $band $code 7 $positive $txbench::middle]
    set spectrum [pulse::spectrum $data 4e-9 30e-9]
    set idle($positive) [expr {[dict get $spectrum fc_hz] / 1e6}]
    txbench::figure idle${positive}_mhz $idle($positive)
}

# bits after the window, each against the idle bit of its polarity
set folder [txbench::simulate after [review::after_body after $band $code]]
set data [pulse::read [file join $folder after.txt]]
set diffs {}
set n 0
foreach bit $review::bits {
    lassign $bit start positive
    incr n
    set spectrum [pulse::spectrum $data [expr {$start - 1e-9}] [expr {$start + 25e-9}]]
    set mhz [expr {[dict get $spectrum fc_hz] / 1e6}]
    set diff [expr {100.0 * ($mhz / $idle($positive) - 1.0)}]
    lappend diffs $diff
    txbench::figure bit${n}_mhz $mhz
    txbench::figure bit${n}_diff_pct $diff
}

txbench::figure worst_diff_pct [expr {abs([pulse::worst_offset $diffs 0.0])}]
