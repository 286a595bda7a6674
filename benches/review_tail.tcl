# oscillator tail current in the middle of a 2.5 ns pulse against its average
# over a 250 ns calibration window, at the band and code that the search
# finds (or BAND CODE given), top gain
namespace eval review {
    variable gain 7
    variable middle 1.5e-9
    variable din_start 5e-9
}
source [file join [file dirname [info script]] review_common.tcl]

# channel current of both series switches (M7, M8), read as the PSP model's
# ids inside the kit's sg13_hv_nmos subcircuit, so no probe source is added
proc review::tail_vectors {} {
    return [lmap switch {xm7 xm8} {format {@n.xdut.xosc.%s.nsg13_hv_nmos[ids]} $switch}]
}

proc review::body {name band code mode} {
    variable gain
    variable din_start
    set window $txbench::window
    if {$mode eq "window"} {
        set din 0
        set cal "pulse(0 {dvdd} 2n 80p 80p [expr {$window - 80e-12}] 1u)"
        set stop [expr {$window + 8e-9}]
        set step 20p
    } else {
        set din "pulse(0 {dvdd} $din_start 80p 80p 2.42n 100n)"
        set cal 0
        set stop 10n
        set step 5p
    }
    lassign [tail_vectors] m7 m8
    return [deck $band $code $gain $mode $din $cal $step $stop \
        "$m7 $m8 v(xdut.osc_en) v(xdut.cnt_en) v(xdut.vbn_osc) v(avdd)" \
        "$name.txt $m7+$m8 v(xdut.osc_en)/v(avdd) v(xdut.cnt_en)/v(avdd) v(xdut.vbn_osc)"]
}

proc review::run {band code mode} {
    set name "review_tail_$mode"
    set folder [txbench::simulate $name [body $name $band $code $mode]]
    set file [file join $folder $name.txt]
    return [lmap index {0 1 2 3} {pulse::read $file $index}]
}

# time average by the trapezoid rule, ends interpolated
proc review::average {data t0 t1} {
    pulse::span $data $t0 $t1
    set ends [pulse::resample $data $t0 $t1 [expr {$t1 - $t0}]]
    set times [list $t0]
    set values [list [lindex $ends 0]]
    foreach time [dict get $data t] value [dict get $data y] {
        if {$time > $t0 && $time < $t1} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $t1
    lappend values [lindex $ends end]
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set j [expr {$i - 1}]
        set area [expr {$area + 0.5 * ([lindex $values $i] + [lindex $values $j])
            * ([lindex $times $i] - [lindex $times $j])}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc review::extreme_offset {data t0 t1 reference} {
    set largest 0.0
    foreach time [dict get $data t] value [dict get $data y] {
        if {$time >= $t0 && $time <= $t1 && abs($value - $reference) > abs($largest)} {
            set largest [expr {$value - $reference}]
        }
    }
    return $largest
}

# band and code
lassign [txbench::band_code $review::gain] band code

# middle of the pulse, centred in OSC_EN high
lassign [review::run $band $code pulse] tail enable count vbn
set rise [review::edge $enable 0.5 1]
set fall [review::edge $enable 0.5 0 $rise]
set centre [expr {0.5 * ($rise + $fall)}]
set pulse_ua [expr {1e6 * [review::average $tail \
    [expr {$centre - 0.5 * $review::middle}] [expr {$centre + 0.5 * $review::middle}]]}]
set quiet [lindex [pulse::resample $vbn [expr {$review::din_start - 1e-9}] $review::din_start 1e-9] 0]
set kick [review::extreme_offset $vbn $rise $fall $quiet]

# counted window, CNT_EN high
lassign [review::run $band $code window] tail enable count vbn
set open [review::edge $count 0.5 1]
set close [review::edge $count 0.5 0 $open]
set window_ua [expr {1e6 * [review::average $tail $open $close]}]

txbench::figure osc_en_ns [expr {($fall - $rise) * 1e9}]
txbench::figure cnt_en_ns [expr {($close - $open) * 1e9}]
txbench::figure vbn_kick_mv [expr {$kick * 1e3}]
txbench::figure pulse_ua $pulse_ua
txbench::figure window_ua $window_ua
txbench::figure tail_diff_pct [expr {100.0 * ($pulse_ua / $window_ua - 1.0)}]
