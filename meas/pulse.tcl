#!/usr/bin/env tclsh

package require Tcl 8.6

namespace eval pulse {
    variable step 2.5e-12
    variable fstep 1.0e6
    variable fmax 3.0e9
    variable settle 5.0e-9
}

# wrdata reader
# Lines starting with # are taken as comments, so that generated test files
# can name their generator. ngspice itself never writes them.
proc pulse::read {file {index 0}} {
    if {![string is integer -strict $index] || $index < 0} {
        error "bad vector index '$index'"
    }
    if {[file isdirectory $file]} {
        error "$file: a folder, not a file"
    }
    if {![file exists $file]} {
        error "$file: no such file"
    }
    if {![file isfile $file]} {
        error "$file: not a regular file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    # wrdata ends every line, so a last line without one was cut while being written
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$file: last line has no newline, the record was cut"
    }

    set t {}
    set y {}
    set columns 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        foreach token $tokens {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
                error "$file:$number: '$token' is not a number"
            }
        }
        if {$columns == 0} {
            set columns [llength $tokens]
            if {$columns % 2 != 0} {
                error "$file:$number: $columns columns, expected time and value pairs"
            }
            if {2 * $index + 1 >= $columns} {
                error "$file: vector $index not present, [expr {$columns / 2}] vectors"
            }
        } elseif {[llength $tokens] != $columns} {
            error "$file:$number: [llength $tokens] columns, the first line has $columns"
        }
        set time [expr {double([lindex $tokens [expr {2 * $index}]])}]
        if {[llength $t] > 0 && $time <= [lindex $t end]} {
            error "$file:$number: time $time does not increase"
        }
        lappend t $time
        lappend y [expr {double([lindex $tokens [expr {2 * $index + 1}]])}]
    }
    if {[llength $t] < 2} {
        error "$file: fewer than two points"
    }
    return [dict create t $t y $y]
}

proc pulse::span {data t0 t1} {
    set t [dict get $data t]
    if {!($t0 < $t1)} {
        error "empty window $t0 to $t1"
    }
    set slack [expr {1.0e-6 * ($t1 - $t0)}]
    if {[lindex $t 0] > $t0 + $slack || [lindex $t end] < $t1 - $slack} {
        error "record covers [lindex $t 0] to [lindex $t end], window is $t0 to $t1"
    }
    return 1
}

# linear interpolation onto a uniform grid
proc pulse::resample {data t0 t1 {spacing ""}} {
    variable step
    if {$spacing eq ""} {
        set spacing $step
    }
    span $data $t0 $t1
    set t [dict get $data t]
    set y [dict get $data y]
    set count [expr {int(floor(($t1 - $t0) / $spacing + 1.0e-9)) + 1}]
    set last [expr {[llength $t] - 1}]
    set i 0
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$t0 + $k * $spacing}]
        while {$i < $last - 1 && [lindex $t [expr {$i + 1}]] < $time} {
            incr i
        }
        set ta [lindex $t $i]
        set tb [lindex $t [expr {$i + 1}]]
        set ya [lindex $y $i]
        set yb [lindex $y [expr {$i + 1}]]
        set u [expr {($time - $ta) / ($tb - $ta)}]
        if {$u < 0.0} {
            set u 0.0
        } elseif {$u > 1.0} {
            set u 1.0
        }
        lappend samples [expr {$ya + $u * ($yb - $ya)}]
    }
    return $samples
}

# power spectral density by Goertzel, one frequency at a time
proc pulse::psd {samples spacing} {
    variable fstep
    variable fmax
    set pi [expr {acos(-1.0)}]
    set power {}
    set count [expr {int(round($fmax / $fstep))}]
    for {set m 0} {$m <= $count} {incr m} {
        set coeff [expr {2.0 * cos(2.0 * $pi * $m * $fstep * $spacing)}]
        set s1 0.0
        set s2 0.0
        foreach x $samples {
            set s [expr {$x + $coeff * $s1 - $s2}]
            set s2 $s1
            set s1 $s
        }
        lappend power [expr {($s1 * $s1 + $s2 * $s2 - $coeff * $s1 * $s2) * $spacing * $spacing}]
    }
    return $power
}

proc pulse::Crossing {power m1 m2 level} {
    variable fstep
    set p1 [lindex $power $m1]
    set p2 [lindex $power $m2]
    set u [expr {($level - $p1) / ($p2 - $p1)}]
    return [expr {($m1 + $u * ($m2 - $m1)) * $fstep}]
}

proc pulse::spectrum {data t0 t1} {
    variable step
    variable fstep
    set power [psd [resample $data $t0 $t1] $step]

    set peak 0.0
    set top 0
    set m 0
    foreach p $power {
        if {$p > $peak} {
            set peak $p
            set top $m
        }
        incr m
    }
    if {$peak <= 0.0} {
        error "spectrum is zero"
    }
    set level [expr {$peak / 10.0}]

    # -10 dB points on either side of the peak
    set low ""
    for {set m $top} {$m > 0} {incr m -1} {
        if {[lindex $power [expr {$m - 1}]] < $level} {
            set low [Crossing $power [expr {$m - 1}] $m $level]
            break
        }
    }
    set high ""
    set end [expr {[llength $power] - 1}]
    for {set m $top} {$m < $end} {incr m} {
        if {[lindex $power [expr {$m + 1}]] < $level} {
            set high [Crossing $power $m [expr {$m + 1}] $level]
            break
        }
    }
    if {$low eq "" || $high eq ""} {
        error "-10 dB point outside 0 to [expr {$end * $fstep}] Hz"
    }
    return [dict create \
        fc_hz [expr {0.5 * ($low + $high)}] \
        bw_hz [expr {$high - $low}] \
        fpeak_hz [expr {$top * $fstep}]]
}

# mean period of rising zero crossings
proc pulse::frequency {data t0 t1} {
    span $data $t0 $t1

    # a crossing counts once the signal has been below 5 % of its peak,
    # so ripple near zero is not taken for a cycle
    set threshold [expr {0.05 * [peak $data $t0 $t1]}]
    set crossings {}
    set tp ""
    set yp ""
    set armed 0
    foreach time [dict get $data t] value [dict get $data y] {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        if {$value < -$threshold} {
            set armed 1
        }
        if {$armed && $tp ne "" && $yp < 0.0 && $value >= 0.0} {
            lappend crossings [expr {$tp + ($time - $tp) * (0.0 - $yp) / ($value - $yp)}]
            set armed 0
        }
        set tp $time
        set yp $value
    }
    set count [llength $crossings]
    if {$count < 3} {
        error "$count rising zero crossings, at least 3 needed"
    }
    return [expr {($count - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

proc pulse::correlation {a b t0 t1} {
    set sa [resample $a $t0 $t1]
    set sb [resample $b $t0 $t1]
    set ab 0.0
    set aa 0.0
    set bb 0.0
    foreach x $sa y $sb {
        set ab [expr {$ab + $x * $y}]
        set aa [expr {$aa + $x * $x}]
        set bb [expr {$bb + $y * $y}]
    }
    if {$aa <= 0.0 || $bb <= 0.0} {
        error "a signal is zero over the window"
    }
    return [expr {$ab / sqrt($aa * $bb)}]
}

# largest magnitude, window ends interpolated
proc pulse::peak {data t0 t1} {
    span $data $t0 $t1
    set ends [resample $data $t0 $t1 [expr {$t1 - $t0}]]
    set largest 0.0
    foreach value $ends {
        set largest [expr {max($largest, abs($value))}]
    }
    foreach time [dict get $data t] value [dict get $data y] {
        if {$time >= $t0 && $time <= $t1} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

proc pulse::tail_share {data t_end t1} {
    variable settle
    set split [expr {$t_end + $settle}]
    set start [lindex [dict get $data t] 0]
    if {!($start < $split)} {
        error "record starts after [expr {$split}] s"
    }
    set before [peak $data $start $split]
    set after [peak $data $split $t1]
    if {$before <= 0.0} {
        error "no signal before the tail"
    }
    return [expr {$after / $before}]
}

proc pulse::worst_offset {values target} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($worst - $target)} {
            set worst $value
        }
    }
    return $worst
}

# largest over smallest, less one, in percent
proc pulse::spread_pct {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {!($value > 0)} {
            error "spread of a value that is not positive: $value"
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {100.0 * ($high / $low - 1.0)}]
}

proc pulse::spread_db {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set magnitudes [lmap value $values {expr {abs($value)}}]
    set low [tcl::mathfunc::min {*}$magnitudes]
    set high [tcl::mathfunc::max {*}$magnitudes]
    if {$low <= 0.0} {
        error "a value is zero"
    }
    return [expr {20.0 * log10($high / $low)}]
}

# command line
proc pulse::Time {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum])?s?$} $text -> number suffix]
            && [string is double -strict $number]} {
        if {$suffix ne ""} {
            return [expr {$number * [dict get $scale $suffix]}]
        }
        return [expr {double($number)}]
    }
    error "bad time '$text'"
}

proc pulse::main {arguments} {
    set usage "usage: pulse.tcl spectrum|frequency|peak|tail FILE ?INDEX? T0 T1, or correlation FILE_A FILE_B T0 T1"
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {$command eq "correlation"} {
        if {[llength $rest] != 4} {
            error $usage
        }
        lassign $rest file_a file_b t0 t1
        set value [correlation [read $file_a] [read $file_b] [Time $t0] [Time $t1]]
        puts [format "corr = %.6f" $value]
        return
    }
    switch [llength $rest] {
        3 {lassign $rest file t0 t1; set index 0}
        4 {lassign $rest file index t0 t1}
        default {error $usage}
    }
    set data [read $file $index]
    set t0 [Time $t0]
    set t1 [Time $t1]
    switch -- $command {
        spectrum {
            set result [spectrum $data $t0 $t1]
            puts [format "fc_mhz = %.3f" [expr {[dict get $result fc_hz] / 1e6}]]
            puts [format "bw_mhz = %.3f" [expr {[dict get $result bw_hz] / 1e6}]]
            puts [format "fpeak_mhz = %.3f" [expr {[dict get $result fpeak_hz] / 1e6}]]
        }
        frequency {
            puts [format "f_mhz = %.3f" [expr {[frequency $data $t0 $t1] / 1e6}]]
        }
        peak {
            puts [format "peak = %.6e" [peak $data $t0 $t1]]
        }
        tail {
            puts [format "tail_pct = %.4f" [expr {100.0 * [tail_share $data $t0 $t1]}]]
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pulse::main $::argv} message]} {
        puts stderr "pulse: $message"
        exit 1
    }
}
