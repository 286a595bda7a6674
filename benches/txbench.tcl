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

# controller constants, read from the RTL so the search follows the design
proc txbench::ctrl_parameter {name} {
    variable root
    set channel [open [file join $root rtl cal_ctrl.sv]]
    set text [read $channel]
    close $channel
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value]} {
        error "cal_ctrl.sv has no parameter $name"
    }
    return $value
}

proc txbench::bits {value width} {
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1}]
    }
    return $levels
}

# one ngspice run in the bench folder; any error voids it
proc txbench::simulate {name body} {
    variable root
    set folder [env SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "$name"
    puts $channel ".include [env SIGNOFF_HEADER]"
    puts $channel ".include [env SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root spice antenna.spice]"
    puts $channel ".include [file join $root spice hinpulse_tx.spice]"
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

proc txbench::pins {band code gain tx_en} {
    set lines {}
    foreach node {BAND1 BAND0} level [bits $band 2] { lappend lines [pin $node $level] }
    foreach node {CODE4 CODE3 CODE2 CODE1 CODE0} level [bits $code 5] { lappend lines [pin $node $level] }
    foreach node {GAIN2 GAIN1 GAIN0} level [bits $gain 3] { lappend lines [pin $node $level] }
    lappend lines [pin TX_EN $tx_en]
    return [join $lines \n]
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
        "xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx" \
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

# oscillator frequency that the controller aims at, from its target count
proc txbench::target_mhz {} {
    variable window
    return [expr {[ctrl_parameter TARGET2] / 2.0 / $window / 1e6}]
}

# the search of cal_ctrl, each window replaced by a short free-running run
proc txbench::search {gain} {
    variable window
    set target2 [ctrl_parameter TARGET2]
    set split2 [ctrl_parameter BAND_SPLIT2]
    set trials {}

    set count2 [expr {2 * round([oscillator_mhz 1 16 $gain] * 1e6 * $window)}]
    set band [expr {$count2 > $split2 ? 2 : 0}]
    set count2 [expr {2 * round([oscillator_mhz $band 16 $gain] * 1e6 * $window)}]
    if {$count2 > $split2} { incr band }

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
        "xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx" \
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
