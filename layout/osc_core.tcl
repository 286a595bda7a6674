# sizes as drawn in the schematic: total width w and length l in um, nf fingers
set size {
    pair          {w 80  l 0.45 nf 16}
    load          {w 6   l 14}
    common        {w 12  l 11.5}
    switch        {w 40  l 0.45 nf 8}
    tail          {w 300 l 0.5  nf 30}
    timing        {w 3   l 3}
    varactor      {w 240 l 0.5  nf 12}
    tune          {w 0.5 l 36}
    well_switch   {w 1   l 0.45 nf 1}
    pullup        {w 4   l 0.45 nf 1}
    equaliser     {w 8   l 0.45 nf 2}
    inject_wide   {w 10  l 0.45 nf 1}
    inject_narrow {w 40  l 0.45 nf 4}
    clamp         {w 80  l 0.45 nf 8}
    reset         {w 0.5 l 7}
    band_cap      {w 4.4 l 4.4}
    band_switch   {w 8   l 0.45 nf 2}
    band_pullup   {w 1   l 0.45 nf 1}
}
# band units switched by BAND0 to BAND3; with shared nodes the units of one bit
# join their X and Y nodes and only one of them carries the two pull-ups
set band_weights {1 2 4 8}
set band_nodes shared

# these are drawn with a fixed finger count, the others follow the table
foreach {device fingers} {pullup 1 well_switch 1 inject_wide 1 band_pullup 1 \
        equaliser 2 band_switch 2} {
    if {[dict get $size $device nf] != $fingers} {
        error "$device is drawn with $fingers finger(s), not [dict get $size $device nf]"
    }
}
# the pre-drop devices and the clamps end on a strip of the same kind at both
# sides, which their rails rely on, so their finger counts are even
foreach device {inject_narrow clamp} {
    if {[dict get $size $device nf] % 2} {
        error "$device is drawn with an even finger count, not [dict get $size $device nf]"
    }
}

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set output build/layout
set island_gap 0.6

proc size_of {device key} {
    global size
    return [dict get $size $device $key]
}

proc finger_of {device} {
    return [expr {double([size_of $device w]) / [size_of $device nf]}]
}

# two-finger units of devices A and B: A B B A repeated over the first half,
# the second half mirrored with A and B exchanged, so both share one centroid
proc centroid_pattern {units} {
    set half {}
    for {set k 0} {$k < $units} {incr k} {
        lappend half [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    }
    set order $half
    foreach letter [lreverse $half] {
        lappend order [expr {$letter eq "A" ? "B" : "A"}]
    }
    set islands {}
    foreach letter $order {
        if {[llength $islands] && [lindex $islands end 0] eq $letter} {
            lset islands end 1 [expr {[lindex $islands end 1] + 2}]
        } else {
            lappend islands [list $letter 2]
        }
    }
    return $islands
}

# islands of one size in a row centred on x = 0, with an optional dummy at each end;
# returns the names, first to last
proc island_row {prefix device y islands dummies} {
    global island_gap
    set finger [finger_of $device]
    set l [size_of $device l]
    set pitch [finger_pitch $l]
    set items {}
    if {$dummies} {lappend items {D 1}}
    lappend items {*}$islands
    if {$dummies} {lappend items {D 1}}
    set total 0.0
    foreach item $items {
        set total [expr {$total + [lindex $item 1] * $pitch + 0.3 + $island_gap}]
    }
    set x [expr {-($total - $island_gap) / 2.0}]
    set names {}
    set index 0
    foreach item $items {
        lassign $item letter nf
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set name ${prefix}_$index
        mos $name sg13_hv_nmos $finger $l $nf [expr {$x + $half}] $y
        dict set ::transistor($name) letter $letter
        lappend names $name
        set x [expr {$x + 2 * $half + $island_gap}]
        incr index
    }
    return $names
}

# dummy: both strips and the gate on one second-metal plate, outer strip to a tie
proc dummy_ties {name outward tie_x} {
    set y [tget $name y]
    set top [expr {[half_height $name] - 0.35}]
    strip_via $name 0 [expr {$y + $top}]
    strip_via $name 1 [expr {$y + $top}]
    gate_via $name 1 [gate_x $name 0]
    rect metal2 [expr {[strip_x $name 0] - 0.19}] [expr {$y + $top - 0.19}] \
        [expr {[strip_x $name 1] + 0.19}] [expr {[gate_y $name 1] + 0.19}]
    set outer [expr {$outward < 0 ? 0 : 1}]
    hwire 1 $y [strip_x $name $outer] $tie_x
}

proc rail {level y x1 x2} {
    hwire $level $y [expr {$x1 - 0.19}] [expr {$x2 + 0.19}] 0.38
}

proc island_span {names} {
    set first [lindex $names 0]
    set last [lindex $names end]
    return [list [strip_x $first 0] [strip_x $last [tget $last nf]]]
}

# widen a span symmetrically so that it reaches the trunks at +-x
proc reach {span x} {
    lassign $span left right
    return [list [expr {min($left, -$x - 0.3)}] [expr {max($right, $x + 0.3)}]]
}

cellname create osc_core
load osc_core

# trunks on third metal, mirrored about x = 0
set trunk_out 6.0
set trunk_source 3.5
set trunk_tail 7.5
set trunk_width 0.6

proc row_half {finger} {
    return [expr {$finger / 2.0 + 1.26}]
}

proc tie_ring {names y finger} {
    set first [lindex $names 0]
    set last [lindex $names end]
    set left [expr {[tget $first x] - [half_width $first] - 0.96}]
    set right [expr {[tget $last x] + [half_width $last] + 0.96}]
    set half [row_half $finger]
    ring p $left [expr {$y - $half}] $right [expr {$y + $half}]
    return [list $left $right]
}

# cross-coupled pair, M1 as A and M2 as B
set pair_y 0.0
set pair [island_row pair pair $pair_y [centroid_pattern [expr {[size_of pair nf] / 2}]] 1]
set active [lrange $pair 1 end-1]
lassign [reach [island_span $active] $trunk_out] left right
# drains outermost, so that OUTP and OUTN are not neighbours
set rail(outp) [expr {$pair_y + 1.2}]
set rail(sp) [expr {$pair_y + 0.4}]
set rail(sn) [expr {$pair_y - 0.4}]
set rail(outn) [expr {$pair_y - 1.2}]
set rail(gate_a) [gate_y [lindex $active 0] 1]
set rail(gate_b) [gate_y [lindex $active 0] -1]
foreach net {outp outn sp sn gate_a gate_b} {
    rail 2 $rail($net) $left $right
}
foreach name $active {
    set a [expr {[tget $name letter] eq "A"}]
    for {set i 0} {$i <= [tget $name nf]} {incr i} {
        if {$i % 2} {
            strip_via $name $i [expr {$a ? $rail(outp) : $rail(outn)}]
        } else {
            strip_via $name $i [expr {$a ? $rail(sp) : $rail(sn)}]
        }
    }
    gate_via $name [expr {$a ? 1 : -1}] [gate_x $name 0]
}
lassign [tie_ring $pair $pair_y [finger_of pair]] ring_left ring_right
dummy_ties [lindex $pair 0] -1 [expr {$ring_left + 0.18}]
dummy_ties [lindex $pair end] 1 [expr {$ring_right - 0.18}]
post 2 3 [expr {-$trunk_out}] $rail(outp)
post 2 3 [expr {-$trunk_out}] $rail(gate_b)
post 2 3 $trunk_out $rail(outn)
post 2 3 $trunk_out $rail(gate_a)
post 2 3 [expr {-$trunk_source}] $rail(sp)
post 2 3 $trunk_source $rail(sn)
set pair_top [expr {$pair_y + [row_half [finger_of pair]]}]
set pair_bottom [expr {$pair_y - [row_half [finger_of pair]]}]

# load resistors R2 and R3 over the trunks, OUTP and OUTN heads down, and the
# common-mode resistor R4 above them, from VL up to AVDD
set load_cell [magic::gencell_makecell sg13g2::rppd w [size_of load w] l [size_of load l] \
    bar 0 doports 0]
set load_length [size_of load l]
set load_x [expr {$trunk_out - 1.5}]
set load_y [expr {$pair_top + 2.0 + $load_length / 2.0}]
place $load_cell load_p [expr {-$load_x}] $load_y
place $load_cell load_n $load_x $load_y
set load_out [expr {$load_y - $load_length / 2.0 - 0.24}]
set load_common [expr {$load_y + $load_length / 2.0 + 0.24}]
hwire 2 $load_common [expr {-$load_x}] $load_x 0.38
post 2 3 [expr {-$trunk_out}] $load_out
post 2 3 $trunk_out $load_out
vwire 3 [expr {-$trunk_out}] $rail(gate_b) $load_out $trunk_width
vwire 3 $trunk_out $rail(outn) $load_out $trunk_width

set common_cell [magic::gencell_makecell sg13g2::rppd w [size_of common w] l [size_of common l] \
    bar 0 doports 0]
set common_length [size_of common l]
set common_y [expr {$load_common + 4.0 + $common_length / 2.0}]
place $common_cell common 0 $common_y
set common_bottom [expr {$common_y - $common_length / 2.0 - 0.24}]
set load_supply [expr {$common_y + $common_length / 2.0 + 0.24}]
vwire 2 0 $load_common $common_bottom 0.38
post 2 3 0 $load_supply
set load_top [expr {$load_supply + 0.5}]

# pull-ups M10 to M13 on HOLD and equaliser M14 on EQ, in one AVDD well
set pullup_finger [finger_of pullup]
set pullup_l [size_of pullup l]
set hold_y [expr {$load_top + 2.0 + [row_half $pullup_finger] + 0.62}]
mos equaliser sg13_hv_pmos [finger_of equaliser] [size_of equaliser l] [size_of equaliser nf] 0 $hold_y
mos pullup_outp sg13_hv_pmos $pullup_finger $pullup_l 1 -3.5 $hold_y
mos pullup_outn sg13_hv_pmos $pullup_finger $pullup_l 1 3.5 $hold_y
mos pullup_sp sg13_hv_pmos $pullup_finger $pullup_l 1 -8.5 $hold_y
mos pullup_sn sg13_hv_pmos $pullup_finger $pullup_l 1 8.5 $hold_y
set hold_supply [expr {$hold_y + 1.2}]
set hold_outp [expr {$hold_y + 0.4}]
set hold_outn [expr {$hold_y - 0.4}]
set hold_source [expr {$hold_y - 1.2}]
set well_left -11.5
set well_right 11.5
rail 2 $hold_supply [expr {$well_left + 0.6}] [expr {$well_right - 0.6}]
rail 2 $hold_outp [expr {-$trunk_out}] [strip_x equaliser 2]
rail 2 $hold_outn [strip_x equaliser 1] $trunk_out
rail 2 $hold_source [strip_x pullup_sp 1] [expr {-$trunk_source}]
rail 2 $hold_source $trunk_source [strip_x pullup_sn 0]
rail 2 [gate_y pullup_sp 1] [gate_x pullup_sp 0] [gate_x pullup_sn 0]
rail 2 [gate_y equaliser -1] [gate_x equaliser 0] [gate_x equaliser 1]
strip_via equaliser 0 $hold_outp
strip_via equaliser 2 $hold_outp
strip_via equaliser 1 $hold_outn
gate_via equaliser -1 [gate_x equaliser 0]
foreach {name supply drain drain_y} [list pullup_outp 0 1 $hold_outp pullup_outn 1 0 $hold_outn \
        pullup_sp 0 1 $hold_source pullup_sn 1 0 $hold_source] {
    strip_via $name $supply $hold_supply
    strip_via $name $drain $drain_y
    gate_via $name 1 [gate_x $name 0]
}
set hold_half [expr {[row_half $pullup_finger] + 0.62}]
rect nwell $well_left [expr {$hold_y - $hold_half}] $well_right [expr {$hold_y + $hold_half}]
foreach x [list [expr {$well_left + 0.62}] [expr {$well_right - 0.98}]] {
    tie n $x [expr {$hold_y - $hold_half + 0.62}] [expr {$x + 0.36}] [expr {$hold_y + $hold_half - 0.62}]
    post 1 2 [expr {$x + 0.18}] $hold_supply
}
post 2 3 [expr {-$trunk_out}] $hold_outp
post 2 3 $trunk_out $hold_outn
post 2 3 [expr {-$trunk_source}] $hold_source
post 2 3 $trunk_source $hold_source
post 2 3 0 $hold_supply
vwire 3 [expr {-$trunk_out}] $load_out $hold_outp $trunk_width
vwire 3 $trunk_out $load_out $hold_outn $trunk_width
vwire 3 0 $load_supply $hold_supply $trunk_width

# series switches M7 and M8 on OSC_EN, M7 as A and M8 as B
set switch_y [expr {$pair_bottom - [row_half [finger_of switch]] + 0.36}]
set switch [island_row switch switch $switch_y [centroid_pattern [expr {[size_of switch nf] / 2}]] 0]
lassign [reach [island_span $switch] $trunk_tail] left right
set switch_rail(sp) [expr {$switch_y + 1.2}]
set switch_rail(sn) [expr {$switch_y + 0.4}]
set switch_rail(tp) [expr {$switch_y - 0.4}]
set switch_rail(tn) [expr {$switch_y - 1.2}]
set switch_rail(enable) [gate_y [lindex $switch 0] 1]
foreach net {sp sn tp tn enable} {
    rail 2 $switch_rail($net) $left $right
}
foreach name $switch {
    set a [expr {[tget $name letter] eq "A"}]
    for {set i 0} {$i <= [tget $name nf]} {incr i} {
        if {$i % 2} {
            strip_via $name $i [expr {$a ? $switch_rail(sp) : $switch_rail(sn)}]
        } else {
            strip_via $name $i [expr {$a ? $switch_rail(tp) : $switch_rail(tn)}]
        }
    }
    gate_via $name 1 [gate_x $name 0]
}
tie_ring $switch $switch_y [finger_of switch]
post 2 3 [expr {-$trunk_source}] $switch_rail(sp)
post 2 3 $trunk_source $switch_rail(sn)
post 2 3 [expr {-$trunk_tail}] $switch_rail(tp)
post 2 3 $trunk_tail $switch_rail(tn)
set switch_bottom [expr {$switch_y - [row_half [finger_of switch]]}]

# tail sources M5 and M6 in one diffusion on a common VSS source, A B B A by unit
set tail_finger [finger_of tail]
set tail_y [expr {$switch_bottom - [row_half $tail_finger] + 0.36}]
set tail_units [size_of tail nf]
mos tail sg13_hv_nmos $tail_finger [size_of tail l] [expr {2 * $tail_units}] 0 $tail_y
set tail_rail(tp) [expr {$tail_y + 2.0}]
set tail_rail(tn) [expr {$tail_y + 1.2}]
set tail_rail(vss) [expr {$tail_y - 1.2}]
set tail_rail(bias) [gate_y tail -1]
lassign [tie_ring tail $tail_y $tail_finger] tail_left tail_right
lassign [reach [list [strip_x tail 0] [strip_x tail [tget tail nf]]] $trunk_tail] left right
rail 2 $tail_rail(tp) $left $right
rail 2 $tail_rail(tn) $left $right
rail 2 $tail_rail(vss) [expr {$tail_left + 0.18}] [expr {$tail_right - 0.18}]
rail 2 $tail_rail(bias) [strip_x tail 0] [strip_x tail [tget tail nf]]
set k 0
foreach unit [centroid_pattern [expr {$tail_units / 2}]] {
    lassign $unit letter count
    for {set j 0} {$j < $count / 2} {incr j} {
        strip_via tail [expr {2 * $k + 1}] [expr {$letter eq "A" ? $tail_rail(tp) : $tail_rail(tn)}]
        incr k
    }
}
for {set i 0} {$i <= [tget tail nf]} {incr i 2} {
    strip_via tail $i $tail_rail(vss)
}
post 1 2 [expr {$tail_left + 0.18}] $tail_rail(vss)
post 1 2 [expr {$tail_right - 0.18}] $tail_rail(vss)
gate_via tail -1 [gate_x tail 0]
gate_via tail -1 [gate_x tail [expr {[tget tail nf] - 1}]]
post 2 3 [expr {-$trunk_tail}] $tail_rail(tp)
post 2 3 $trunk_tail $tail_rail(tn)
vwire 3 [expr {-$trunk_tail}] $tail_rail(tp) $switch_rail(tp) $trunk_width
vwire 3 $trunk_tail $tail_rail(tn) $switch_rail(tn) $trunk_width
set tail_bottom [expr {$tail_y - [row_half $tail_finger]}]

# injection: M16 and M24 on SP, M15 and M25 on SN; M24 and M25 reach VSS through
# the diode clamps M30 and M31, placed between them and the trunks
set wide [finger_of inject_wide]
set narrow [finger_of inject_narrow]
set narrow_nf [size_of inject_narrow nf]
if {$narrow != $wide} {
    error "the pre-drop fingers share the injection row, so they are as tall as the wide ones"
}
set inject_l [size_of inject_wide l]
set inject_y [expr {$tail_bottom - [row_half $wide] + 0.36}]
set clamp_finger [finger_of clamp]
set clamp_nf [size_of clamp nf]
set clamp_half [expr {$clamp_nf / 2.0 * [finger_pitch [size_of clamp l]] + 0.15}]
set narrow_half [expr {$narrow_nf / 2.0 * [finger_pitch $inject_l] + 0.15}]
set wide_half [expr {0.5 * [finger_pitch $inject_l] + 0.15}]
set clamp_x [expr {$trunk_source + $trunk_width / 2.0 + 0.6 + $clamp_half}]
set inject_x [expr {$clamp_x + $clamp_half + 0.6 + $narrow_half}]
set wide_x [expr {$inject_x + $narrow_half + 0.47 + $wide_half}]
mos inject_sp_p sg13_hv_nmos $narrow $inject_l $narrow_nf [expr {-$inject_x}] $inject_y
mos inject_sp_n sg13_hv_nmos $wide $inject_l 1 [expr {-$wide_x}] $inject_y
mos inject_sn_n sg13_hv_nmos $narrow $inject_l $narrow_nf $inject_x $inject_y
mos inject_sn_p sg13_hv_nmos $wide $inject_l 1 $wide_x $inject_y
mos clamp_p sg13_hv_nmos $clamp_finger [size_of clamp l] $clamp_nf [expr {-$clamp_x}] $inject_y
mos clamp_n sg13_hv_nmos $clamp_finger [size_of clamp l] $clamp_nf $clamp_x $inject_y
set inject_drain [expr {$inject_y + 0.4}]
set inject_vss [expr {$inject_y - 0.4}]
set inject_clamp [expr {$inject_y - 1.2}]
set inject_rail(p) [expr {$inject_y + $wide / 2.0 + 0.4}]
set inject_rail(n) [expr {$inject_y - $wide / 2.0 - 0.4}]
lassign [tie_ring {inject_sp_n inject_sn_p} $inject_y $wide] inject_left inject_right
rail 2 $inject_drain [strip_x inject_sp_n 1] [expr {-$trunk_source}]
rail 2 $inject_drain $trunk_source [strip_x inject_sn_p 0]
rail 2 $inject_vss [expr {$inject_left + 0.18}] [expr {$inject_right - 0.18}]
rail 2 $inject_clamp [strip_x inject_sp_p 0] [strip_x clamp_p [expr {$clamp_nf - 1}]]
rail 2 $inject_clamp [strip_x clamp_n 1] [strip_x inject_sn_n [expr {$narrow_nf - 1}]]
rail 2 $inject_rail(p) [gate_x inject_sp_p 0] [gate_x inject_sn_p 0]
rail 2 $inject_rail(n) [gate_x inject_sp_n 0] [gate_x inject_sn_n 0]
# single-finger devices: drain and source strips as named; the pre-drop devices
# alternate, the SP side with its source (to the clamp) on the even strips and
# the mirrored SN side on the odd ones
foreach {name drain source source_y side} [list \
        inject_sp_n 1 0 $inject_vss -1 inject_sn_p 0 1 $inject_vss 1] {
    strip_via $name $drain $inject_drain
    strip_via $name $source $source_y
    gate_via $name $side [gate_x $name 0] $inject_rail([expr {$side > 0 ? "p" : "n"}])
}
foreach {name parity side} {inject_sp_p 0 1 inject_sn_n 1 -1} {
    for {set i 0} {$i <= $narrow_nf} {incr i} {
        strip_via $name $i [expr {$i % 2 == $parity ? $inject_clamp : $inject_drain}]
    }
    gate_via $name $side [gate_x $name 0] $inject_rail([expr {$side > 0 ? "p" : "n"}])
}
# diode clamps: even strips to VSS, odd strips to the clamp node; the gate joins
# the first odd strip on first metal, under both gate rails
foreach name {clamp_p clamp_n} {
    for {set i 0} {$i <= $clamp_nf} {incr i} {
        strip_via $name $i [expr {$i % 2 == 0 ? $inject_vss : $inject_clamp}]
    }
    set x [strip_x $name 1]
    rect metal1 [expr {$x - 0.13}] [expr {$inject_y + $clamp_finger / 2.0 - 0.1}] \
        [expr {$x + 0.13}] [expr {$inject_y + $clamp_finger / 2.0 + 0.2}]
}
post 1 2 [expr {$inject_left + 0.18}] $inject_vss
post 1 2 [expr {$inject_right - 0.18}] $inject_vss
post 2 3 [expr {-$trunk_source}] $inject_drain
post 2 3 $trunk_source $inject_drain
set inject_bottom [expr {$inject_y - [row_half $wide]}]

# clamp resets R5 (CLP) and R6 (CLN) mirrored in the middle of the injection row,
# clamp heads down to the clamp rails, upper heads to their own ties and the row's
set reset_cell [magic::gencell_makecell sg13g2::rhigh w [size_of reset w] l [size_of reset l] \
    bar 0 doports 0]
set reset_x 1.6
set reset_head [expr {[size_of reset l] / 2.0 + 0.24}]
set row_ring [expr {$inject_y + [row_half $wide] - 0.18}]
foreach {name side clamp_strip} [list reset_p -1 [strip_x clamp_p [expr {$clamp_nf - 1}]] \
        reset_n 1 [strip_x clamp_n 1]] {
    set x [expr {$side * $reset_x}]
    place $reset_cell $name $x $inject_y
    set low [expr {$inject_y - $reset_head}]
    rect metal2 [expr {min($x, $clamp_strip) - 0.19}] [expr {$low - 0.19}] \
        [expr {max($x, $clamp_strip) + 0.19}] [expr {$low + 0.19}]
    vwire 2 $clamp_strip $low $inject_clamp 0.38
    set high [expr {$inject_y + $reset_head}]
    rect metal2 [expr {$x - 0.2}] [expr {$high - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    vwire 1 $x $high $row_ring
}

# varactors MV1 (gate SP) and MV2 (gate SN) mirrored in one well W
set varactor_finger [finger_of varactor]
set varactor_l [size_of varactor l]
set varactor_nf [size_of varactor nf]
set varactor_half [expr {$varactor_nf / 2.0 * [finger_pitch $varactor_l] + 0.15}]
set varactor_x [expr {$varactor_half + 0.5}]
set varactor_y [expr {$inject_bottom - 0.62 - 0.62 - [row_half $varactor_finger]}]
# contacts cover only the middle 4 um of each finger, since first metal along the
# whole finger adds its fringe to the fixed part of the tuning capacitance
set coverage [expr {min(100, round(400.0 / $varactor_finger))}]
mos varactor_sp sg13_hv_pmos $varactor_finger $varactor_l $varactor_nf [expr {-$varactor_x}] $varactor_y \
    diffcov $coverage
mos varactor_sn sg13_hv_pmos $varactor_finger $varactor_l $varactor_nf $varactor_x $varactor_y \
    diffcov $coverage
set well_ring_left [expr {-$varactor_x - $varactor_half - 0.96}]
set well_ring_right [expr {$varactor_x + $varactor_half + 0.96}]
set well_ring_half [row_half $varactor_finger]
ring n $well_ring_left [expr {$varactor_y - $well_ring_half}] \
    $well_ring_right [expr {$varactor_y + $well_ring_half}]
rect nwell [expr {$well_ring_left - 0.62}] [expr {$varactor_y - $well_ring_half - 0.62}] \
    [expr {$well_ring_right + 0.62}] [expr {$varactor_y + $well_ring_half + 0.62}]
set well_rails {}
foreach offset {-1.2 -0.4 0.4 1.2} {
    lappend well_rails [expr {$varactor_y + $offset}]
}
foreach rail_y $well_rails {
    rail 2 $rail_y [expr {$well_ring_left + 0.18}] [expr {$well_ring_right - 0.18}]
    foreach name {varactor_sp varactor_sn} {
        for {set i 0} {$i <= $varactor_nf} {incr i} {
            strip_via $name $i $rail_y
        }
    }
    post 1 2 [expr {$well_ring_left + 0.18}] $rail_y
    post 1 2 [expr {$well_ring_right - 0.18}] $rail_y
}
set varactor_gate [gate_y varactor_sp 1]
rail 2 $varactor_gate [gate_x varactor_sp 0] \
    [expr {max([gate_x varactor_sp [expr {$varactor_nf - 1}]], -$trunk_source)}]
rail 2 $varactor_gate [expr {min([gate_x varactor_sn 0], $trunk_source)}] \
    [gate_x varactor_sn [expr {$varactor_nf - 1}]]
gate_via varactor_sp 1 [gate_x varactor_sp 0]
gate_via varactor_sn 1 [gate_x varactor_sn [expr {$varactor_nf - 1}]]
post 2 3 [expr {-$trunk_source}] $varactor_gate
post 2 3 $trunk_source $varactor_gate
set varactor_bottom [expr {$varactor_y - $well_ring_half - 0.62}]

# well switch M9 in its own AVDD well, and R1 from VTUNE
set well_switch_finger [finger_of well_switch]
set well_switch_x [expr {$well_ring_left - 0.62 - 3.2}]
set well_switch_y [expr {$varactor_y + $varactor_finger / 2.0 - 1.0}]
mos well_switch sg13_hv_pmos $well_switch_finger [size_of well_switch l] 1 \
    $well_switch_x $well_switch_y botc 0
set well_rail [lindex $well_rails end]
strip_via well_switch 1 $well_switch_y
hwire 2 $well_switch_y [strip_x well_switch 1] [expr {$well_switch_x + 1.5}] 0.38
vwire 2 [expr {$well_switch_x + 1.5}] $well_switch_y $well_rail 0.38
hwire 2 $well_rail [expr {$well_switch_x + 1.5 - 0.19}] [expr {$well_ring_left + 0.18}] 0.38
set hold_well_left [expr {$well_switch_x - 2.2}]
set hold_well_right [expr {$well_switch_x + 1.2}]
rect nwell $hold_well_left [expr {$well_switch_y - 3.2}] $hold_well_right [expr {$well_switch_y + 1.8}]
tie n [expr {$hold_well_left + 0.62}] [expr {$well_switch_y - 2.58}] \
    [expr {$hold_well_right - 0.62}] [expr {$well_switch_y - 2.22}]
gate_via well_switch 1 [gate_x well_switch 0]

set tune_cell [magic::gencell_makecell sg13g2::rhigh w [size_of tune w] l [size_of tune l] \
    bar 0 doports 0]
set tune_length [size_of tune l]
set tune_x [expr {$hold_well_left - 4.0}]
set tune_y [expr {$tail_bottom - 2.0 - $tune_length / 2.0 - 1.3}]
place $tune_cell tune $tune_x $tune_y
set tune_top [expr {$tune_y + $tune_length / 2.0 + 0.24}]
set tune_bottom [expr {$tune_y - $tune_length / 2.0 - 0.24}]
post 2 3 $tune_x $tune_top
hwire 3 [expr {$well_switch_y - 1.2}] $tune_x [strip_x well_switch 0] 0.38
vwire 3 $tune_x $tune_top [expr {$well_switch_y - 1.2}] 0.38
vwire 2 [strip_x well_switch 0] [expr {$well_switch_y - 1.2}] $well_switch_y 0.3
post 1 2 [strip_x well_switch 0] $well_switch_y
post 2 3 [strip_x well_switch 0] [expr {$well_switch_y - 1.2}]

# timing capacitor halves C1 (SP over SN) and C2 (SN over SP), turned by 180 degrees
set timing_cell [magic::gencell_makecell sg13g2::cap_cmim w [size_of timing w] l [size_of timing l] doports 0]
set timing_half [expr {[size_of timing w] / 2.0}]
set timing_x 7.0
set timing_y [expr {$varactor_bottom - 3.5 - $timing_half}]
place $timing_cell timing_sp [expr {-$timing_x}] $timing_y
place $timing_cell timing_sn $timing_x $timing_y 180
set plate [expr {$timing_half - 0.2}]
set stub [expr {$timing_half + 1.1}]
foreach side {-1 1} {
    set x [expr {$side * $timing_x}]
    set trunk [expr {$side * $trunk_source}]
    # top plate to the trunk of its own side
    stack 3 5 [expr {$trunk - 0.31}] [expr {$timing_y - 0.31}] [expr {$trunk + 0.31}] [expr {$timing_y + 0.31}]
    via 5 [expr {$trunk - 0.31}] [expr {$timing_y - 0.31}] [expr {$trunk + 0.31}] [expr {$timing_y + 0.31}]
    rect metal6 [expr {$trunk - $side * 0.82}] [expr {$timing_y - 0.82}] [expr {$x - $side * $plate}] [expr {$timing_y + 0.82}]
    # bottom plate below C1 and above C2, across to the other trunk
    set stub_y [expr {$timing_y + $side * $stub}]
    rect metal5 [expr {$x - 0.3}] $timing_y [expr {$x + 0.3}] [expr {$stub_y + $side * 0.3}]
    post 4 5 $x $stub_y
    post 3 4 [expr {-$trunk}] $stub_y
    hwire 4 $stub_y $x [expr {-$trunk}] 0.38
}

# band units: caps to SP and SN with a switch between them and pull-ups on HOLD
set band_finger [finger_of band_switch]
set band_pullup_finger [finger_of band_pullup]
set band_l [size_of band_switch l]
set cap_w [size_of band_cap w]
set unit_pitch [expr {max(7.0, $cap_w + 2.0)}]
set half_pitch [expr {$unit_pitch / 2.0}]
set switch_half [expr {$band_finger / 2.0}]
set band_tap [expr {$switch_half + 1.04}]
set band_well [expr {$band_tap + 0.36 + 0.7}]
set band_ntap [expr {$band_well + 0.62}]
set band_pullup_y [expr {$band_ntap + 0.36 + 0.43 + $band_pullup_finger / 2.0 + 0.2}]
set band_hold [expr {$band_pullup_y + $band_pullup_finger / 2.0 + 0.4}]
set band_well_top [expr {$band_pullup_y + $band_pullup_finger / 2.0 + 0.7}]
set band_stack [expr {$band_well_top + 0.6}]
set band_cap_y [expr {$band_stack + 1.0 + $cap_w / 2.0}]
set band_rails {}
for {set bit 0} {$bit < [llength $band_weights]} {incr bit} {
    lappend band_rails [expr {-$band_tap - 0.96 - 0.8 * $bit}]
}
set band_via_y [expr {[lindex $band_rails end] - 1.2}]
set band_sn_top [expr {-$band_cap_y - $cap_w / 2.0 - 0.3}]
set band_sn_bottom [expr {-$band_cap_y - $cap_w / 2.0 - 1.1}]

proc draw_band_unit {cell pullups} {
    global band_finger band_l band_pullup_finger band_pullup_y band_tap band_well band_well_top
    global band_ntap band_hold band_stack band_cap_y band_rails band_via_y band_sn_top band_sn_bottom
    global half_pitch cap_w size
    cellname create $cell
    load $cell
    mos switch sg13_hv_nmos $band_finger $band_l [size_of band_switch nf] 0 0
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l [size_of band_cap l] doports 0]
    place $cap cap_x 0 $band_cap_y
    place $cap cap_y 0 [expr {-$band_cap_y}]

    # ties, well and supplies run across the unit so that neighbours join
    tie p [expr {-$half_pitch}] $band_tap $half_pitch [expr {$band_tap + 0.36}]
    tie p [expr {-$half_pitch}] [expr {-$band_tap - 0.36}] $half_pitch [expr {-$band_tap}]
    rect nwell [expr {-$half_pitch}] $band_well $half_pitch $band_well_top
    tie n [expr {-$half_pitch}] $band_ntap $half_pitch [expr {$band_ntap + 0.36}]
    hwire 2 $band_hold [expr {-$half_pitch}] $half_pitch 0.38
    rect metal6 [expr {-$half_pitch}] [expr {$band_cap_y - $cap_w / 2.0 + 0.5}] \
        $half_pitch [expr {$band_cap_y + $cap_w / 2.0 - 0.5}]
    rect metal5 [expr {-$half_pitch}] $band_sn_bottom $half_pitch $band_sn_top

    # node X: outer strips, bottom plate of the upper cap
    set x_rail -1.0
    hwire 2 $x_rail -1.9 [expr {[strip_x switch 2] + 0.19}] 0.38
    strip_via switch 0 $x_rail
    strip_via switch 2 $x_rail
    post 2 3 -1.7 $x_rail
    vwire 3 -1.7 $x_rail $band_stack
    post 3 5 -1.7 $band_stack
    rect metal5 -1.89 $band_stack -1.51 [expr {$band_cap_y - $cap_w / 2.0}]

    # node Y: centre strip, top plate of the lower cap
    set y_rail 1.0
    set y_trunk 1.48
    strip_via switch 1 $y_rail
    hwire 2 $y_rail [strip_x switch 1] [expr {$y_trunk + 0.19}] 0.38
    post 2 3 $y_trunk $y_rail
    vwire 3 $y_trunk $band_via_y $y_rail
    post 3 5 $y_trunk $band_via_y
    set top_via [expr {min($y_trunk, $cap_w / 2.0 - 0.2 - 0.73)}]
    via 5 [expr {$top_via - 0.31}] [expr {$band_via_y - 0.31}] [expr {$top_via + 0.31}] [expr {$band_via_y + 0.31}]
    rect metal6 [expr {$cap_w / 2.0 - 0.2 - 1.64}] [expr {-$band_cap_y + $cap_w / 2.0 - 0.2}] \
        [expr {$cap_w / 2.0 - 0.2}] [expr {$band_via_y + 0.73}]

    # gate of the switch down across the band rails
    gate_via switch -1 [gate_x switch 0]
    vwire 2 [gate_x switch 0] [expr {[lindex $band_rails end] - 0.19}] [gate_y switch -1]

    if {$pullups} {
        set pitch [finger_pitch [size_of band_pullup l]]
        mos pullup_x sg13_hv_pmos $band_pullup_finger [size_of band_pullup l] 1 -1.2 $band_pullup_y botc 0
        mos pullup_y sg13_hv_pmos $band_pullup_finger [size_of band_pullup l] 1 1.2 $band_pullup_y botc 0
        strip_via pullup_x 1 $band_pullup_y
        vwire 2 [strip_x pullup_x 1] $x_rail $band_pullup_y
        strip_via pullup_y 0 $band_pullup_y
        vwire 2 [strip_x pullup_y 0] $y_rail $band_pullup_y
        foreach {name strip} {pullup_x 0 pullup_y 1} {
            set x [strip_x $name $strip]
            rect metal1 [expr {$x - 0.13}] $band_ntap [expr {$x + 0.13}] $band_pullup_y
            gate_via $name 1 [gate_x $name 0]
        }
    }
}

draw_band_unit band_unit 1
draw_band_unit band_unit_bare 0
set band_gate_x [gate_x switch 0]

load osc_core
set band_count 0
foreach weight $band_weights {incr band_count $weight}
set band_y [expr {$timing_y - $stub - 1.25 - $band_cap_y - $cap_w / 2.0}]
# bits by position from the centre outwards, mirrored on both sides
set side_order {}
for {set d 1} {$d <= $band_count / 2} {incr d} {
    set bit 0
    while {$d % (1 << ($bit + 1)) == 0} {incr bit}
    lappend side_order [expr {[llength $band_weights] - 1 - $bit}]
}
set band_left [expr {-$band_count * $half_pitch}]
set band_right [expr {$band_count * $half_pitch}]
# the unit of each bit nearest the centre on the left carries the pull-ups
array set members {}
for {set position 0} {$position < $band_count} {incr position} {
    set d [expr {$position - $band_count / 2}]
    set bit [expr {$d == 0 ? 0 : [lindex $side_order [expr {abs($d) - 1}]]}]
    lappend members($bit) $d
}
for {set bit 0} {$bit < [llength $band_weights]} {incr bit} {
    set key [lindex [lsort -integer [lmap d $members($bit) {expr {2 * abs($d) + ($d > 0)}}]] 0]
    set keeper [expr {($key % 2 ? 1 : -1) * ($key / 2)}]
    foreach d $members($bit) {
        set x [expr {$d * $unit_pitch}]
        set cell [expr {$band_nodes eq "shared" && $d != $keeper ? "band_unit_bare" : "band_unit"}]
        place $cell band_[expr {$d + $band_count / 2}] $x $band_y
        post 2 4 [expr {$x + $band_gate_x}] [expr {$band_y + [lindex $band_rails $bit]}]
    }
    # shared X and Y nodes of one bit on fourth metal, between the switches and the ties
    if {$band_nodes eq "shared" && [llength $members($bit)] > 1} {
        set xs [lmap d $members($bit) {expr {$d * $unit_pitch}}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set node_x [expr {$band_y + 2.6 - 1.0 * ([llength $band_weights] - 1 - $bit)}]
        set node_y [expr {$band_y - 0.9 - 1.1 * ($bit - 1)}]
        hwire 4 $node_x [expr {$x1 - 1.9}] [expr {$x2 - 1.5}] 0.38
        hwire 4 $node_y [expr {$x1 + 1.29}] [expr {$x2 + 1.67}] 0.38
        foreach x $xs {
            post 3 4 [expr {$x - 1.7}] $node_x
            post 3 4 [expr {$x + 1.48}] $node_y
        }
    }
}
foreach rail_y $band_rails {
    hwire 4 [expr {$band_y + $rail_y}] [expr {$band_left - 2.0}] $band_right 0.38
}
rect nwell [expr {$band_left - 0.7}] [expr {$band_y + $band_well}] \
    [expr {$band_right + 0.7}] [expr {$band_y + $band_well_top}]
foreach x [list [expr {$band_left - 0.36}] $band_right] {
    tie p $x [expr {$band_y - $band_tap - 0.36}] [expr {$x + 0.36}] [expr {$band_y + $band_tap + 0.36}]
    rect metal1 [expr {$x - 0.1}] [expr {$band_y - $band_tap - 0.31}] [expr {$x + 0.46}] [expr {$band_y - $band_tap - 0.05}]
    rect metal1 [expr {$x - 0.1}] [expr {$band_y + $band_tap + 0.05}] [expr {$x + 0.46}] [expr {$band_y + $band_tap + 0.31}]
}
post 3 5 $trunk_source [expr {$band_y + ($band_sn_top + $band_sn_bottom) / 2.0}]
set band_bottom [expr {$band_y + $band_sn_bottom}]

# SP top plates: C1 down to the band bus
rect metal6 [expr {-$timing_x - $plate}] [expr {$band_y + $band_cap_y}] \
    [expr {-$timing_x + $plate}] $timing_y

# trunks
vwire 3 [expr {-$trunk_source}] [expr {$timing_y - $stub}] $hold_source $trunk_width
vwire 3 $trunk_source [expr {$band_y + ($band_sn_top + $band_sn_bottom) / 2.0}] $hold_source $trunk_width
set avdd_x [expr {-3 * $half_pitch}]
set hold_x [expr {5 * $half_pitch}]
set vss_x [expr {3 * $half_pitch}]
post 2 4 $avdd_x $hold_supply
post 1 4 $avdd_x [expr {$band_y + $band_ntap + 0.18}]
vwire 4 $avdd_x [expr {$band_y + $band_ntap}] $hold_supply 0.6
rail 2 [gate_y pullup_sp 1] $hold_x [gate_x pullup_sn 0]
post 2 4 $hold_x [gate_y pullup_sp 1]
post 2 4 $hold_x [expr {$band_y + $band_hold}]
vwire 4 $hold_x [expr {$band_y + $band_hold}] [gate_y pullup_sp 1] 0.6
post 1 4 $vss_x [expr {$inject_bottom + 0.18}]
post 1 4 $vss_x [expr {$band_y + $band_tap + 0.18}]
vwire 4 $vss_x [expr {$band_y + $band_tap}] [expr {$inject_bottom + 0.18}] 0.6
set tap_y [expr {$well_switch_y - 2.4}]
post 1 4 [expr {$well_switch_x - 0.6}] $tap_y
hwire 4 $tap_y [expr {$well_switch_x - 0.6}] $avdd_x 0.38

# ports, in the order of the schematic
proc pin_at {name level x y} {
    global metal
    pin $name [lindex $metal $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
set well_hold_y [gate_y well_switch 1]
hwire 2 $well_hold_y [expr {[gate_x well_switch 0] - 1.5}] [gate_x well_switch 0] 0.38
hwire 2 $tune_bottom [expr {$tune_x - 0.6}] [expr {$tune_x + 0.6}] 0.38
pin_at OSC_EN 2 [lindex [island_span $switch] 0] $switch_rail(enable)
pin_at HOLD 2 [expr {$hold_x - 1.0}] [gate_y pullup_sp 1]
pin_at EQ 2 [gate_x equaliser 0] [gate_y equaliser -1]
pin_at INJ_P 2 [gate_x inject_sp_p 0] $inject_rail(p)
pin_at INJ_N 2 [gate_x inject_sp_n 0] $inject_rail(n)
pin_at WELL_HOLD 2 [expr {[gate_x well_switch 0] - 1.3}] $well_hold_y
for {set bit [expr {[llength $band_weights] - 1}]} {$bit >= 0} {incr bit -1} {
    pin_at BAND$bit 4 [expr {$band_left - 1.5}] [expr {$band_y + [lindex $band_rails $bit]}]
}
pin_at VTUNE 2 [expr {$tune_x - 0.4}] $tune_bottom
pin_at VBN 2 [strip_x tail 0] $tail_rail(bias)
pin_at OUTP 3 [expr {-$trunk_out}] [expr {($load_out + $hold_outp) / 2.0}]
pin_at OUTN 3 $trunk_out [expr {($load_out + $hold_outn) / 2.0}]
pin_at AVDD 2 1.5 $hold_supply
pin_at VSS 1 0 [expr {$tail_bottom + 0.18}]

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total] errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes] at [lrange $boxes 0 1]"
}
file mkdir $output
gds write [file join $output osc_core_magic.gds]
quit -noprompt
