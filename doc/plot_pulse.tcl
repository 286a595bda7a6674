# draws an antenna current pulse and its spectrum into a PNG with gnuplot
# usage: tclsh doc/plot_pulse.tcl RECORD T0 T1 PNG TITLE
source [file join [file dirname [info script]] .. meas pulse.tcl]

lassign $argv record t0 t1 png title
if {$title eq ""} {
    puts stderr "usage: tclsh doc/plot_pulse.tcl RECORD T0 T1 PNG TITLE"
    exit 2
}
set t0 [pulse::Time $t0]
set t1 [pulse::Time $t1]
set data [pulse::read $record]
set folder [file join build plot]
file mkdir $folder

# waveform in ns and mA
set channel [open [file join $folder wave.dat] w]
foreach time [dict get $data t] value [dict get $data y] {
    if {$time >= $t0 && $time <= $t1} {
        puts $channel [format "%.4f %.5f" [expr {($time - $t0) * 1e9}] [expr {$value * 1e3}]]
    }
}
close $channel

# power spectral density in dB against its peak
set power [pulse::psd [pulse::resample $data $t0 $t1] $pulse::step]
set peak [tcl::mathfunc::max {*}$power]
set spectrum [pulse::spectrum $data $t0 $t1]
set channel [open [file join $folder psd.dat] w]
set m 0
foreach p $power {
    set f [expr {$m * $pulse::fstep / 1e6}]
    if {$f <= 2000 && $m % 5 == 0} {
        puts $channel [format "%.1f %.3f" $f [expr {10.0 * log10(max($p / $peak, 1e-6))}]]
    }
    incr m
}
close $channel

set fc [expr {[dict get $spectrum fc_hz] / 1e6}]
set bw [expr {[dict get $spectrum bw_hz] / 1e6}]
set script [open [file join $folder pulse.gp] w]
puts $script "set terminal pngcairo size 900,360 font 'Sans,9'
set output '$png'
set multiplot layout 1,2 title '$title'
set xlabel 'time (ns)'
set ylabel 'antenna current (mA)'
set grid
plot '[file join $folder wave.dat]' using 1:2 with lines lw 2 notitle
set xlabel 'frequency (MHz)'
set ylabel 'power spectral density (dB)'
set yrange \[-30:2\]
set arrow from [expr {$fc - $bw / 2}],-10 to [expr {$fc + $bw / 2}],-10 heads
set label sprintf('centre %.0f MHz, -10 dB width %.0f MHz', $fc, $bw) at 50,-25
plot '[file join $folder psd.dat]' using 1:2 with lines lw 2 notitle
unset multiplot"
close $script
exec gnuplot [file join $folder pulse.gp]
puts [format "fc_mhz = %.1f" $fc]
puts [format "bw_mhz = %.1f" $bw]
