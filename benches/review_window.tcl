# oscillator frequency in a calibration window against a 2.5 ns pulse, at the
# band and code that the search finds (or BAND CODE given), gain codes 0 and 7
namespace eval review {
    variable cal_start 2e-9
    variable read_start 12e-9
    variable read_end 52e-9
    variable settle 0.7e-9
}
source [file join [file dirname [info script]] review_common.tcl]

proc review::body {name band code gain mode} {
    variable cal_start
    variable read_end
    if {$mode eq "window"} {
        set din 0
        set cal "pulse(0 {dvdd} $cal_start 80p 80p [expr {$read_end + 8e-9}] 200n)"
        set stop [expr {$read_end + 0.5e-9}]
        set step 10p
    } else {
        set din "pulse(0 {dvdd} 5n 80p 80p 2.42n 100n)"
        set cal 0
        set stop 10n
        set step 5p
    }
    return [deck $band $code $gain $mode $din $cal $step $stop \
        "v(xdut.outp) v(xdut.outn) v(xdut.osc_en) v(avdd)" \
        "$name.txt v(xdut.outp)-v(xdut.outn) v(xdut.osc_en)/v(avdd)"]
}

proc review::run {band code gain mode} {
    set name "review_${mode}${gain}"
    set folder [txbench::simulate $name [body $name $band $code $gain $mode]]
    set file [file join $folder $name.txt]
    return [list [pulse::read $file 0] [pulse::read $file 1]]
}

# cubic through four samples, evaluated at time
proc review::Cubic {ts ys time} {
    set sum 0.0
    for {set i 0} {$i < 4} {incr i} {
        set term [lindex $ys $i]
        for {set j 0} {$j < 4} {incr j} {
            if {$j != $i} {
                set term [expr {$term * ($time - [lindex $ts $j]) / ([lindex $ts $i] - [lindex $ts $j])}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# zero crossings of both signs between t0 and t1, each the root of a cubic
# through the two samples either side of it
proc review::crossings {data t0 t1} {
    pulse::span $data $t0 $t1
    set t [dict get $data t]
    set y [dict get $data y]
    set found {}
    set last [expr {[llength $t] - 2}]
    for {set i 1} {$i < $last} {incr i} {
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        if {$tb < $t0 || $ta > $t1} {
            continue
        }
        set ya [lindex $y $i]
        set yb [lindex $y [expr {$i + 1}]]
        if {!(($ya < 0.0 && $yb >= 0.0) || ($ya > 0.0 && $yb <= 0.0))} {
            continue
        }
        set ts [lrange $t [expr {$i - 1}] [expr {$i + 2}]]
        set ys [lrange $y [expr {$i - 1}] [expr {$i + 2}]]

        # bisection keeps the root inside the bracketing interval
        set low $ta
        set high $tb
        set sign [expr {$ya < 0.0 ? -1.0 : 1.0}]
        for {set k 0} {$k < 50} {incr k} {
            set middle [expr {0.5 * ($low + $high)}]
            if {$sign * [Cubic $ts $ys $middle] > 0.0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set root [expr {0.5 * ($low + $high)}]
        if {$root >= $t0 && $root <= $t1} {
            lappend found $root
        }
    }
    return $found
}

# whole periods where there are any, so an offset between the half-cycles
# cancels. With an even count the two spans of whole periods are averaged,
# and two crossings give one half-cycle, which the offset does bias.
proc review::frequency {data t0 t1} {
    set times [crossings $data $t0 $t1]
    set count [llength $times]
    if {$count < 2} {
        error "$count zero crossings between $t0 and $t1 s, at least 2 needed"
    }
    if {$count == 2} {
        set mhz [expr {0.5 / ([lindex $times 1] - [lindex $times 0]) / 1e6}]
    } elseif {$count % 2} {
        set periods [expr {($count - 1) / 2}]
        set mhz [expr {$periods / ([lindex $times end] - [lindex $times 0]) / 1e6}]
    } else {
        set periods [expr {($count - 2) / 2}]
        set early [expr {$periods / ([lindex $times end-1] - [lindex $times 0])}]
        set late [expr {$periods / ([lindex $times end] - [lindex $times 1])}]
        set mhz [expr {0.5 * ($early + $late) / 1e6}]
    }
    return [list $mhz $count]
}

# band and code
lassign [txbench::band_code 7] band code

set diffs {}
foreach gain {0 7} {
    lassign [review::run $band $code $gain window] wave enable
    lassign [review::frequency $wave $review::read_start $review::read_end] window_mhz

    lassign [review::run $band $code $gain pulse] wave enable
    set rise [review::edge $enable 0.5 1]
    set fall [review::edge $enable 0.5 0 $rise]
    lassign [review::frequency $wave [expr {$rise + $review::settle}] $fall] pulse_mhz count

    set diff [expr {100.0 * ($pulse_mhz / $window_mhz - 1.0)}]
    lappend diffs $diff
    txbench::figure window${gain}_mhz $window_mhz
    txbench::figure pulse${gain}_mhz $pulse_mhz
    txbench::figure crossings$gain $count
    txbench::figure osc_en${gain}_ns [expr {($fall - $rise) * 1e9}]
    txbench::figure diff${gain}_pct $diff
}

set worst 0.0
foreach diff $diffs {
    if {abs($diff) > abs($worst)} {
        set worst $diff
    }
}
txbench::figure worst_diff_pct [expr {abs($worst)}]
