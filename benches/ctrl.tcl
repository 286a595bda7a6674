#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build ctrl]
}
file mkdir $work

proc quit {message {log ""}} {
    puts stderr "ctrl: $message"
    if {$log ne ""} {
        puts stderr [join [lrange [split $log \n] end-20 end] \n]
    }
    exit 1
}

# build
set sources [list \
    [file join $root rtl cal_ctrl.sv] \
    [file join $root tests ctrl osc_model.sv] \
    [file join $root tests ctrl cal_ctrl_tb.sv]]
set image [file join $work cal_ctrl_tb.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} log]} {
    quit "iverilog failed" $log
}
if {![file exists $image]} {
    quit "iverilog wrote no image" $log
}

# simulate
set status [catch {exec vvp -n $image 2>@1} log]
set channel [open [file join $work cal_ctrl_tb.log] w]
puts $channel $log
close $channel
if {$status} {
    quit "vvp failed" $log
}

# figures
set figures {}
foreach line [split $log \n] {
    if {[regexp {^(failures|unknown_outputs) = (\d+)$} [string trim $line] -> name value]} {
        dict set figures $name $value
    }
}
foreach name {failures unknown_outputs} {
    if {![dict exists $figures $name]} {
        quit "no $name line in the simulation output" $log
    }
}
foreach line [split $log \n] {
    if {[string match "*calibrations,*" $line]} {
        puts $line
    }
}
foreach name {failures unknown_outputs} {
    puts "$name = [dict get $figures $name]"
}
