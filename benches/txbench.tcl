package require Tcl 8.6

namespace eval txbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable runs 0
    variable window 250e-9
    variable antennas {{3.5p 5n} {3.5p 7n} {5.5p 5n} {5.5p 7n}}
    variable middle {4.5p 6n}
}
source [file join $txbench::root meas pulse.tcl]

proc txbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: this bench runs under the sign-off tool"
    }
    return $::env($name)
}

# cal_ctrl's source, read once, so the search follows the design's constants
proc txbench::ctrl_text {} {
    variable ctrl_text
    variable root
    if {![info exists ctrl_text]} {
        set channel [open [file join $root rtl cal_ctrl.sv]]
        set ctrl_text [read $channel]
        close $channel
    }
    return $ctrl_text
}

proc txbench::ctrl_parameter {name} {
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" [ctrl_text] -> value]} {
        error "cal_ctrl.sv has no parameter $name"
    }
    return $value
}

# target count of cal_ctrl for a gain code, in half counts, from its TARGETS2
# list (code 7 first)
proc txbench::target2 {gain} {
    if {![regexp {parameter\s+logic\s*\[79:0\]\s*TARGETS2\s*=\s*\{([^\}]*)\}} [ctrl_text] -> list]} {
        error "cal_ctrl.sv has no parameter TARGETS2"
    }
    set targets [regexp -all -inline {10'd(\d+)} $list]
    if {[llength $targets] != 16} {
        error "TARGETS2 of cal_ctrl.sv does not hold eight targets"
    }
    return [lindex $targets [expr {2 * (7 - $gain) + 1}]]
}

proc txbench::bits {value width} {
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1}]
    }
    return $levels
}

# one ngspice run in the bench folder; any error voids it
proc txbench::simulate {name body {tops {antenna hinpulse_tx}}} {
    variable root
    set folder [env SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "$name"
    puts $channel ".include [env SIGNOFF_HEADER]"
    puts $channel ".include [env SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root spice antenna.spice]"
    foreach top $tops {
        if {$top ne "antenna"} {
            puts $channel ".include [file join $root spice $top.spice]"
        }
    }
    puts $channel $body
    puts $channel ".end"
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation interrupted} $line]} {
            error "ngspice reported on $name: $line"
        }
    }
    return $folder
}

# DVDD-level pin driven through 1 kohm with 80 ps edges
proc txbench::pin {node level} {
    set name [string tolower $node]
    return "v_$name ${name}_s 0 [expr {$level ? {{dvdd}} : 0}]\nr_$name ${name}_s $node 1k"
}

proc txbench::setting_pins {band code gain} {
    set lines {}
    foreach node {BAND3 BAND2 BAND1 BAND0} level [bits $band 4] { lappend lines [pin $node $level] }
    foreach node {CODE4 CODE3 CODE2 CODE1 CODE0} level [bits $code 5] { lappend lines [pin $node $level] }
    foreach node {GAIN2 GAIN1 GAIN0} level [bits $gain 3] { lappend lines [pin $node $level] }
    return [join $lines \n]
}

proc txbench::pins {band code gain tx_en} {
    return "[setting_pins $band $code $gain]\n[pin TX_EN $tx_en]"
}

# band and code from the command line, or from the search at the given gain
proc txbench::band_code {gain} {
    if {[llength $::argv] == 2} {
        lassign $::argv band code
    } elseif {[llength $::argv] == 0} {
        set result [search $gain]
        set band [dict get $result band]
        set code [dict get $result code]
    } else {
        puts stderr "usage: [file tail $::argv0] ?BAND CODE?"
        exit 2
    }
    figure band $band
    figure code $code
    return [list $band $code]
}

proc txbench::supplies {} {
    return [join {
        "vavdd AVDD 0 {vdd}"
        "vdvdd DVDD 0 {dvdd}"
        "ibias AVDD IBIAS 5u"
        "cibias IBIAS 0 1p"
    } \n]
}

# the macro's analog part in calibration mode: CAL_RUN high for a short window
proc txbench::oscillator_mhz {band code gain} {
    variable runs
    variable measured
    if {[info exists measured($band,$code,$gain)]} {
        return $measured($band,$code,$gain)
    }
    set name "free[incr runs]"
    set body [join [list [supplies] [pins $band $code $gain 0] \
        "v_din din_s 0 0\nr_din din_s DIN 1k" \
        "v_pol pol_s 0 0\nr_pol pol_s POL 1k" \
        "v_rst rst_s 0 {dvdd}\nr_rst rst_s DIV_RST 1k" \
        "v_cal cal_s 0 pulse(0 {dvdd} 2n 80p 80p 26n 100n)\nr_cal cal_s CAL_RUN 1k" \
        "xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx" \
        "xant ANTP ANTN antenna ca=4.5p la=6n" \
        ".control" "set num_threads=1" "option method=gear reltol=1e-4 rshunt=1e12" \
        "save v(xdut.outp) v(xdut.outn)" "tran 10p 28n" \
        "wrdata $name.txt v(xdut.outp)-v(xdut.outn)" ".endc"] \n]
    set folder [simulate $name $body]
    set data [pulse::read [file join $folder $name.txt]]

    # a window in which the oscillator does not run counts nothing, as the
    # divider would, and the search goes on from there
    if {[catch {pulse::frequency $data 9e-9 27e-9} hertz]} {
        if {![string match "*rising zero crossings*" $hertz]} {
            error $hertz
        }
        puts "no oscillation at band $band, code $code: $hertz"
        set hertz 0.0
    }
    set measured($band,$code,$gain) [expr {$hertz / 1e6}]
    return $measured($band,$code,$gain)
}

# osc_core alone with its next stages (driver in calibration mode, limiter,
# tune_dac and bias), running from idle for 20 ns; returns MHz over 10 to 20 ns
proc txbench::core_mhz {band code} {
    variable runs
    set name "core[incr runs]"
    set lines [list "vavdd AVDD 0 {vdd}" "vdvdd DVDD 0 {dvdd}" "vbsup BSUP 0 {vdd}" "ibias BSUP IBIAS 5u" \
        "xbias IBIAS OSC_EN DRV_EN VBN_OSC VBN_DRV VBN_DLY VBN_LIM AVDD 0 bias"]
    foreach node {BAND3 BAND2 BAND1 BAND0} level [bits $band 4] {
        lappend lines [level_pin $node $level]
    }
    foreach node {CODE4 CODE3 CODE2 CODE1 CODE0} level [bits $code 5] {
        lappend lines [level_pin $node $level] [level_pin ${node}_N [expr {1 - $level}]]
    }
    lappend lines \
        "xdac CODE4 CODE3 CODE2 CODE1 CODE0 CODE4_N CODE3_N CODE2_N CODE1_N CODE0_N VTUNE AVDD 0 tune_dac" \
        [strobe HOLD 2n] [strobe WELL_HOLD 2n] [strobe DRV_EN 2n] [strobe LIM_EN 2n] \
        [strobe OSC_EN 3n] [strobe EQ 3n] [level_pin LOAD 1] [level_pin CNT_EN 0] \
        "vinjp INJ_P_s 0 pwl(0 0 2n 0 2.08n {vdd} 3n {vdd} 3.08n 0)\nrinjp INJ_P_s INJ_P 300" \
        [level_pin INJ_N 0] \
        "xosc OSC_EN HOLD EQ INJ_P INJ_N WELL_HOLD BAND3 BAND2 BAND1 BAND0 VTUNE VBN_OSC OUTP OUTN AVDD 0 osc_core" \
        "xdrv OUTP OUTN DRV_EN LOAD AVDD AVDD AVDD VBN_DRV ANTP ANTN AVDD 0 driver" \
        "xant ANTP ANTN antenna ca=4.5p la=6n" \
        "xlim OUTP OUTN LIM_EN CNT_EN VBN_LIM CLK AVDD DVDD 0 limiter" "cclk CLK 0 10f" \
        ".control" "set num_threads=1" "option method=gear reltol=1e-4 rshunt=1e12" \
        "save v(outp) v(outn)" "tran 5p 20n" "wrdata $name.txt v(outp)-v(outn)" ".endc"
    set folder [simulate $name [join $lines \n] {}]
    set data [pulse::read [file join $folder $name.txt]]
    return [expr {[pulse::frequency $data 10e-9 20e-9] / 1e6}]
}

# AVDD-level static input through 1 kohm, and a strobe rising with 80 ps edges
proc txbench::level_pin {node level} {
    set name [string tolower $node]
    return "v_$name ${name}_s 0 [expr {$level ? {{vdd}} : 0}]\nr_$name ${name}_s $node 1k"
}

proc txbench::strobe {node time} {
    set name [string tolower $node]
    return "v_$name ${name}_s 0 pwl(0 0 $time 0 [expr {[pulse::Time $time] + 80e-12}] {vdd})\nr_$name ${name}_s $node 300"
}

# oscillator frequency that the controller aims at, from its target count
proc txbench::target_mhz {{gain 7}} {
    variable window
    return [expr {[target2 $gain] / 2.0 / $window / 1e6}]
}

# band split of cal_ctrl between bands b and b + 1, in half counts
proc txbench::band_split2 {band gain} {
    set target2 [target2 $gain]
    set unit [ctrl_parameter BAND_UNIT_PERMILLE]
    set split $target2
    while {$split * $split * (1000 + $band * $unit) <=
           $target2 * $target2 * (1000 + ($band + 1) * $unit)} {
        incr split
    }
    return $split
}

# the search of cal_ctrl, each window replaced by a short free-running run
proc txbench::search {gain} {
    variable window
    set target2 [target2 $gain]
    set trials {}

    # band, MSB first, each window at the highest band below the bit under trial
    set band 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band + (1 << $bit) - 1}]
        set count2 [expr {2 * round([oscillator_mhz $trial 16 $gain] * 1e6 * $window)}]
        if {$count2 > [band_split2 $trial $gain]} {
            set band [expr {$band | (1 << $bit)}]
        }
    }

    set code 0
    set kept ""
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set mhz [oscillator_mhz $band $trial $gain]
        dict set trials $trial $mhz
        if {2 * round($mhz * 1e6 * $window) <= $target2} {
            set code $trial
            set kept $trial
        }
    }
    if {$code == 0 && ![dict exists $trials 0]} {
        dict set trials 0 [oscillator_mhz $band 0 $gain]
    }
    if {$code < 31 && ![dict exists $trials [expr {$code + 1}]]} {
        dict set trials [expr {$code + 1}] [oscillator_mhz $band [expr {$code + 1}] $gain]
    }

    # nearer of code and code + 1, a tie to the upper as in cal_ctrl
    set found $code
    if {$code < 31} {
        set low [expr {abs(2 * round([dict get $trials $code] * 1e6 * $window) - $target2)}]
        set high [expr {abs(2 * round([dict get $trials [expr {$code + 1}]] * 1e6 * $window) - $target2)}]
        if {$high <= $low} { set found [expr {$code + 1}] }
    }
    return [dict create band $band code $found low $code trials $trials]
}

# one transistor pulse at top of the bit pattern; returns the antenna current record
proc txbench::pulse_run {band code gain pol antenna} {
    variable runs
    lassign $antenna ca la
    set name "pulse[incr runs]"
    set body [join [list [supplies] [pins $band $code $gain 1] \
        "v_din din_s 0 pulse(0 {dvdd} 5n 80p 80p 2.42n 100n)\nr_din din_s DIN 1k" \
        "v_pol pol_s 0 [expr {$pol ? {pwl(0 0 1n 0 1.08n {dvdd})} : 0}]\nr_pol pol_s POL 1k" \
        "v_rst rst_s 0 {dvdd}\nr_rst rst_s DIV_RST 1k" \
        "v_cal cal_s 0 0\nr_cal cal_s CAL_RUN 1k" \
        "xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx" \
        "xant ANTP ANTN antenna ca=$ca la=$la" \
        ".control" "set num_threads=1" "option method=gear reltol=1e-4 rshunt=1e12" \
        "save v(xant.a) v(xant.b)" "tran 10p 30n" \
        "wrdata $name.txt (v(xant.a)-v(xant.b))/10" ".endc"] \n]
    set folder [simulate $name $body]
    return [pulse::read [file join $folder $name.txt]]
}

# bit edges of pulse_run, at the DIN pin
proc txbench::bit_start {} { return 5e-9 }
proc txbench::bit_end {} { return 7.5e-9 }

proc txbench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
