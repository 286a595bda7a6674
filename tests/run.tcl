#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases_dir [file join $root tests cases]
source [file join $root meas pulse.tcl]

# values typed into tests/cases/make_cases.tcl
set pi [expr {acos(-1.0)}]
set burst_f 750.0e6
set burst_sigma 1.0e-9
set burst_bw [expr {2.0 * sqrt(log(10.0)) / (2.0 * $pi * $burst_sigma)}]
set ring_peak 4.0e-3
set ring_share [expr {exp(-3.5)}]

proc case_file {name} {
    global cases_dir
    return [file join $cases_dir $name]
}

proc near {what value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc relative {what value expected fraction} {
    near $what $value $expected [expr {abs($expected) * $fraction}]
}

proc fails {script} {
    if {![catch {uplevel 1 $script} result]} {
        error "no error, returned '$result'"
    }
}

proc burst_spectrum {} {
    global spectrum_cache
    if {![info exists spectrum_cache]} {
        set spectrum_cache [pulse::spectrum [pulse::read [case_file burst.txt]] 0 12e-9]
    }
    return $spectrum_cache
}

proc command_line {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root meas pulse.tcl] {*}$args 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# cases
set cases {}
proc case {name body} {
    global cases
    lappend cases $name $body
}

case burst_centre {
    relative fc [dict get [burst_spectrum] fc_hz] $burst_f 0.01
}
case burst_bandwidth {
    relative bw [dict get [burst_spectrum] bw_hz] $burst_bw 0.01
}
case burst_spectral_peak {
    relative fpeak [dict get [burst_spectrum] fpeak_hz] $burst_f 0.01
}
case burst_zero_crossings {
    relative f [pulse::frequency [pulse::read [case_file burst.txt]] 0 12e-9] $burst_f 0.01
}
case burst_self_correlation {
    set burst [pulse::read [case_file burst.txt]]
    near corr [pulse::correlation $burst $burst 0 12e-9] 1.0 0.001
}
case burst_inverse_correlation {
    set burst [pulse::read [case_file burst.txt]]
    set inverse [pulse::read [case_file burst_inverse.txt]]
    near corr [pulse::correlation $burst $inverse 0 12e-9] -1.0 0.001
}
case vector_index {
    set first [pulse::read [case_file burst_pair.txt] 0]
    set second [pulse::read [case_file burst_pair.txt] 1]
    set burst [pulse::read [case_file burst.txt]]
    near corr [pulse::correlation $first $burst 0 12e-9] 1.0 0.001
    near corr [pulse::correlation $second $burst 0 12e-9] -1.0 0.001
}
case burst_peak {
    near peak [pulse::peak [pulse::read [case_file burst.txt]] 0 12e-9] 1.0 1e-6
}
case ring_peak {
    relative peak [pulse::peak [pulse::read [case_file ring.txt]] 0 12e-9] $ring_peak 1e-6
}
case ring_tail_share {
    relative share [pulse::tail_share [pulse::read [case_file ring.txt]] 4e-9 12e-9] $ring_share 0.001
}
case ring_peak_window {
    set ring [pulse::read [case_file ring.txt]]
    relative peak [pulse::peak $ring 9e-9 12e-9] [expr {$ring_peak * $ring_share}] 0.001
}

case cut_file_fails {
    fails {pulse::read [case_file burst_cut.txt]}
}
case cut_exponent_fails {
    fails {pulse::read [case_file burst_cut_exponent.txt]}
}
case folder_fails {
    if {![catch {pulse::read [case_file ""]} message]} {
        error "no error for a folder"
    }
    if {![string match "*not a file*" $message]} {
        error "message '$message' does not say that it is not a file"
    }
}
case short_record_fails {
    set short [pulse::read [case_file burst_short.txt]]
    fails {pulse::spectrum $short 0 12e-9}
    fails {pulse::span $short 0 12e-9}
}
case garbled_file_fails {
    fails {pulse::read [case_file burst_garbled.txt]}
}
case missing_file_fails {
    fails {pulse::read [case_file no_such_record.txt]}
}
case empty_file_fails {
    fails {pulse::read [case_file empty.txt]}
}
case backwards_time_fails {
    fails {pulse::read [case_file backwards.txt]}
}
case ragged_columns_fails {
    fails {pulse::read [case_file ragged.txt]}
}
case missing_vector_fails {
    fails {pulse::read [case_file burst_pair.txt] 2}
}
case few_crossings_fail {
    fails {pulse::frequency [pulse::read [case_file ring.txt]] 0 4e-9}
}
case edge_outside_grid_fails {
    set burst [pulse::read [case_file burst.txt]]
    set saved $pulse::fmax
    set pulse::fmax 0.8e9
    set status [catch {pulse::spectrum $burst 0 12e-9}]
    set pulse::fmax $saved
    if {!$status} {
        error "no error with the upper -10 dB point past the grid"
    }
}

case worst_offset_both_orders {
    near worst [pulse::worst_offset {760.0 745.0 748.0} 750.0] 760.0 0
    near worst [pulse::worst_offset {748.0 745.0 760.0} 750.0] 760.0 0
    near worst [pulse::worst_offset {738.0 755.0} 750.0] 738.0 0
    near worst [pulse::worst_offset {755.0 738.0} 750.0] 738.0 0
}
case spread_db_both_orders {
    near spread [pulse::spread_db {2.0 1.0 1.5}] [expr {20.0 * log10(2.0)}] 1e-9
    near spread [pulse::spread_db {1.0 1.5 2.0}] [expr {20.0 * log10(2.0)}] 1e-9
    near spread [pulse::spread_db {-4.0 1.0}] [expr {20.0 * log10(4.0)}] 1e-9
    near spread [pulse::spread_db {1.0 -4.0}] [expr {20.0 * log10(4.0)}] 1e-9
}
case spread_pct_both_orders {
    near spread [pulse::spread_pct {760.0 745.0 748.0}] [expr {100.0 * (760.0 / 745.0 - 1.0)}] 1e-9
    near spread [pulse::spread_pct {748.0 745.0 760.0}] [expr {100.0 * (760.0 / 745.0 - 1.0)}] 1e-9
    near spread [pulse::spread_pct {750.0}] 0.0 1e-12
}
case spread_pct_bad_values_fail {
    fails {pulse::spread_pct {}}
    fails {pulse::spread_pct {750.0 0.0}}
    fails {pulse::spread_pct {-750.0 745.0}}
}
case spread_db_zero_fails {
    fails {pulse::spread_db {1.0 0.0}}
}

case command_spectrum {
    lassign [command_line spectrum [case_file burst.txt] 0 12n] status figures output
    if {$status} {
        error "exit status non-zero: $output"
    }
    relative fc_mhz [dict get $figures fc_mhz] [expr {$burst_f / 1e6}] 0.01
    relative bw_mhz [dict get $figures bw_mhz] [expr {$burst_bw / 1e6}] 0.01
}
case command_correlation {
    lassign [command_line correlation [case_file burst.txt] [case_file burst_inverse.txt] 0 12e-9] status figures output
    if {$status} {
        error "exit status non-zero: $output"
    }
    near corr [dict get $figures corr] -1.0 0.001
}
case command_tail {
    lassign [command_line tail [case_file ring.txt] 0 4n 12n] status figures output
    if {$status} {
        error "exit status non-zero: $output"
    }
    relative tail_pct [dict get $figures tail_pct] [expr {100.0 * $ring_share}] 0.001
}
case command_cut_file_fails {
    lassign [command_line frequency [case_file burst_cut.txt] 0 12n] status figures output
    if {!$status || [dict size $figures] > 0} {
        error "exit status $status with '$output'"
    }
}
case command_cut_exponent_fails {
    lassign [command_line peak [case_file burst_cut_exponent.txt] 0 12n] status figures output
    if {!$status || [dict size $figures] > 0} {
        error "exit status $status with '$output'"
    }
}
case command_missing_file_fails {
    lassign [command_line peak [case_file no_such_record.txt] 0 12n] status figures output
    if {!$status || [dict size $figures] > 0} {
        error "exit status $status with '$output'"
    }
}

case case_files_current {
    global root
    set contents {}
    set fresh [file join $root build tests cases]
    file delete -force $fresh
    exec [info nameofexecutable] [case_file make_cases.tcl] $fresh
    set names [lsort [glob -tails -directory $fresh *]]
    if {[llength $names] == 0} {
        error "generator wrote nothing"
    }
    foreach name $names {
        set kept [case_file $name]
        if {![file exists $kept]} {
            error "$name is not kept in tests/cases"
        }
        foreach path [list $kept [file join $fresh $name]] {
            set channel [open $path rb]
            lappend contents [read $channel]
            close $channel
        }
        if {[lindex $contents end-1] ne [lindex $contents end]} {
            error "$name differs from a fresh run of make_cases.tcl"
        }
    }
}

# known misses
set misses {}
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses $line
        }
    }
    close $channel
}

# run
set passed 0
set failed 0
set unexpected 0
foreach {name body} $cases {
    set status [catch {apply [list {} "global burst_f burst_bw ring_peak ring_share\n$body"]} message]
    set listed [expr {$name in $misses}]
    if {$status} {
        incr failed
        if {$listed} {
            puts "miss  $name: $message"
        } else {
            incr unexpected
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        if {$listed} {
            incr unexpected
            puts "FAIL  $name: passes but is listed in tests/misses"
        } else {
            puts "pass  $name"
        }
    }
}
foreach name $misses {
    if {$name ni [dict keys $cases]} {
        incr unexpected
        puts "FAIL  $name: listed in tests/misses but no such case"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
