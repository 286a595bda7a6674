#!/usr/bin/env tclsh
# usage: tclsh crossings/report.tcl LOGDIR OUTPUT, where LOGDIR holds BENCH.CORNER.log and .rc from make crossings

proc toml_value {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        return [string range $text 1 [expr {[string first "\"" $text 1] - 1}]]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach item [split [string trim $text "\[\] "] ,] {
            set item [string trim $item " \""]
            if {$item ne ""} { lappend items $item }
        }
        return $items
    }
    return [string trim [lindex [split $text #] 0]]
}

# tables of one array kind ([[spec]], [[bench]], [[corner]]) from a file and its includes
proc toml_tables {path kind} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set tables {}
    set inside 0
    set current {}
    set includes {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $current }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { continue }
        if {$inside} {
            dict set current $key [toml_value $value]
        } elseif {$key eq "include"} {
            lappend includes {*}[toml_value $value]
        }
    }
    if {$inside} { lappend tables $current }
    foreach include $includes {
        lappend tables {*}[toml_tables $include $kind]
    }
    return $tables
}

# figures that the ngspice run printed as "name = value" (meas, print, echo), with the least and
# greatest value of each; the summary line of signoff sim is cut short after about thirty figures
proc read_run {logdir bench corner} {
    set log [file join $logdir $bench.$corner.log]
    set rcfile [file join $logdir $bench.$corner.rc]
    set runlog [file join $logdir $bench.$corner.run.log]
    if {![file exists $log] || ![file exists $rcfile]} {
        return [dict create state "not run" figures {}]
    }
    set channel [open $rcfile]
    set rc [string trim [read $channel]]
    close $channel
    set channel [open $log]
    set text [read $channel]
    close $channel
    set last ""
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { set last [string map {| /} [string trim $line]] }
    }

    set figures [dict create]
    if {[file exists $runlog]} {
        set channel [open $runlog]
        set lines [split [read $channel] \n]
        close $channel
        foreach line $lines {
            if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+at\s*=.*)?\s*$} $line -> name value]} { continue }
            if {![is_number $value] && ![regexp -nocase {^-?(nan|inf)} $value]} { continue }
            if {![dict exists $figures $name]} {
                dict set figures $name [list $value $value]
                continue
            }
            lassign [dict get $figures $name] least greatest
            if {![is_number $least]} { continue }
            if {![is_number $value]} {
                dict set figures $name [list $value $value]
                continue
            }
            if {$value < $least} { set least $value }
            if {$value > $greatest} { set greatest $value }
            dict set figures $name [list $least $greatest]
        }
    }

    if {$rc ne "0"} {
        return [dict create state "run failed (exit $rc): $last" figures $figures]
    }
    if {![file exists $runlog]} {
        return [dict create state "run left no ngspice log: $last" figures {}]
    }
    if {[dict size $figures] == 0} {
        return [dict create state "run printed nothing: $last" figures {}]
    }
    return [dict create state ok figures $figures]
}

proc is_number {text} {
    return [string is double -strict $text]
}

proc short {value} {
    if {[is_number $value]} { return [format %.4g $value] }
    return $value
}

proc bound_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    set text [join $parts " and "]
    if {[dict exists $row unit]} { append text " [dict get $row unit]" }
    if {[dict exists $row corners]} { append text " (signed off at [join [dict get $row corners] {, }] only)" }
    return $text
}

# met, missed or unreadable, from the least and greatest value printed
proc judge {row least greatest} {
    if {![is_number $least] || ![is_number $greatest]} { return "not a number" }
    set status met
    if {[dict exists $row min] && $least < [dict get $row min]} { set status missed }
    if {[dict exists $row max] && $greatest > [dict get $row max]} { set status missed }
    if {$status eq "missed" && [dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        set status "missed (stretch)"
    }
    return $status
}

lassign $argv logdir output
if {$logdir eq "" || $output eq ""} {
    puts stderr "usage: tclsh crossings/report.tcl LOGDIR OUTPUT"
    exit 2
}

set config crossings/crossings.toml
set rows [toml_tables signoff/hinpulse.toml spec]
set benches {}
foreach bench [toml_tables $config bench] { lappend benches [dict get $bench name] }
set corners [toml_tables $config corner]

# rows by figure
set by_figure [dict create]
foreach row $rows {
    if {[dict exists $row figure]} { dict lappend by_figure [dict get $row figure] $row }
}

set summary {}
set detail {}
set faults 0
foreach bench $benches {
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set run [read_run $logdir $bench $corner_name]
        set state [dict get $run state]
        set figures [dict get $run figures]
        set misses {}
        if {$state ne "ok"} {
            incr faults
            lappend detail "| $bench | $corner_name | | | | | $state |"
            lappend summary [list $bench $corner_name $state]
            continue
        }
        foreach name [lsort [dict keys $figures]] {
            lassign [dict get $figures $name] least greatest
            set value [expr {$least eq $greatest ? [short $least] : "[short $least] to [short $greatest]"}]
            set figure $bench.$name
            if {![dict exists $by_figure $figure]} {
                lappend detail "| $bench | $corner_name | $name | $value | | | no row |"
                continue
            }
            foreach row [dict get $by_figure $figure] {
                set status [judge $row $least $greatest]
                if {$status ne "met"} {
                    incr faults
                    lappend misses [dict get $row name]
                }
                lappend detail "| $bench | $corner_name | $name | $value | [dict get $row name] | [bound_text $row] | $status |"
            }
        }

        # a row of this bench whose figure was not printed
        dict for {figure list} $by_figure {
            if {![string match $bench.* $figure]} { continue }
            set name [string range $figure [string length $bench.] end]
            if {[dict exists $figures $name]} { continue }
            foreach row $list {
                incr faults
                lappend misses "[dict get $row name] (not printed)"
                lappend detail "| $bench | $corner_name | $name | | [dict get $row name] | [bound_text $row] | not printed |"
            }
        }
        lappend summary [list $bench $corner_name [expr {[llength $misses] ? "missed: [join $misses {, }]" : "every row met"}]]
    }
}

set lines {}
lappend lines "Generated by `make crossings` (tclsh crossings/report.tcl build/crossings doc/crossings.md). Do not edit by hand."
lappend lines ""
lappend lines "# Crossings"
lappend lines ""
lappend lines "Each block bench is run once at four crossings of the specification's ranges, outside CI, by `make crossings`. The netlists are the schematics of build/xschem. Every figure that a run printed is listed and judged against the bound of the row with the same figure in the sign-off configuration (signoff/hinpulse.toml and its limits file). A row that is signed off at fewer corners is judged here too, and its bound says so. A run that failed or printed nothing is a row of its own."
lappend lines ""
lappend lines "| Corner | MOS | AVDD | DVDD | Temperature | Resistors, capacitors, HBT |"
lappend lines "|---|---|---|---|---|---|"
foreach corner $corners {
    set passives typical
    if {[dict exists $corner res]} {
        set passives "[dict get $corner res], [dict get $corner cap], [dict get $corner hbt]"
    }
    set dvdd [lindex [regexp -inline {dvdd\s*=\s*([0-9.]+)} [dict get $corner params]] 1]
    lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V | $dvdd V | [dict get $corner temp] C | $passives |"
}
lappend lines ""
lappend lines "## Summary"
lappend lines ""
lappend lines "| Bench | Corner | Result |"
lappend lines "|---|---|---|"
foreach item $summary {
    lappend lines "| [join $item { | }] |"
}
lappend lines ""
lappend lines "## Figures"
lappend lines ""
lappend lines "| Bench | Corner | Figure | Value | Row | Bound | Status |"
lappend lines "|---|---|---|---|---|---|---|"
lappend lines {*}$detail
lappend lines ""
lappend lines "$faults rows missed, not printed or not run."

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "[llength $summary] runs, $faults rows missed, not printed or not run; written to $output"
