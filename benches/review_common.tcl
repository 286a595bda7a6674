source [file join [file dirname [info script]] txbench.tcl]

# whole-circuit deck in calibration mode (window) or for one bit (pulse)
proc review::deck {band code gain mode din cal step stop save wrdata} {
    set tx_en [expr {$mode eq "window" ? 0 : 1}]
    return [join [list [txbench::supplies] [txbench::pins $band $code $gain $tx_en] \
        "v_din din_s 0 $din\nr_din din_s DIN 1k" \
        "v_pol pol_s 0 [expr {$mode eq {window} ? 0 : {pwl(0 0 1n 0 1.08n {dvdd})}}]\nr_pol pol_s POL 1k" \
        "v_rst rst_s 0 {dvdd}\nr_rst rst_s DIV_RST 1k" \
        "v_cal cal_s 0 $cal\nr_cal cal_s CAL_RUN 1k" \
        "xdut AVDD DVDD 0 IBIAS DIN POL GAIN2 GAIN1 GAIN0 BAND3 BAND2 BAND1 BAND0 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_RUN DIV_RST TX_EN Q3 Q2 Q1 Q0 ANTP ANTN hinpulse_tx" \
        "xant ANTP ANTN antenna ca=4.5p la=6n" \
        ".control" "set num_threads=1" "option method=gear reltol=1e-4 rshunt=1e12" \
        "save $save" "tran $step $stop" "wrdata $wrdata" ".endc"] \n]
}

# time where a record crosses level in the given direction, linear
proc review::edge {data level rising {after 0.0}} {
    set tp ""
    foreach time [dict get $data t] value [dict get $data y] {
        if {$tp ne "" && $time > $after} {
            if {($rising && $yp < $level && $value >= $level)
                    || (!$rising && $yp > $level && $value <= $level)} {
                return [expr {$tp + ($time - $tp) * ($level - $yp) / ($value - $yp)}]
            }
        }
        set tp $time
        set yp $value
    }
    error "no [expr {$rising ? {rising} : {falling}}] crossing of $level after $after s"
}
