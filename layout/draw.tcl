proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

set metal {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cut {- via1 via2 via3 via4 via5 via6}

# one cut between a level and the next, metals grown around it
proc via {level x1 y1 x2 y2} {
    global metal cut
    switch $level {
        5 {set lower 0.1; set upper 0.42}
        6 {set lower 0.5; set upper 0.5}
        default {set lower 0.05; set upper 0.05}
    }
    rect [lindex $metal $level] [expr {$x1 - $lower}] [expr {$y1 - $lower}] \
        [expr {$x2 + $lower}] [expr {$y2 + $lower}]
    rect [lindex $metal [expr {$level + 1}]] [expr {$x1 - $upper}] [expr {$y1 - $upper}] \
        [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    rect [lindex $cut $level] $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# a square stack on a point; 0.28 leaves every landing pad above the minimum area
proc post {from to x y {size 0.28}} {
    set half [expr {$size / 2.0}]
    stack $from $to [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {level y x1 x2 {width 0.3}} {
    global metal
    set half [expr {$width / 2.0}]
    rect [lindex $metal $level] $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {level x y1 y2 {width 0.3}} {
    global metal
    set half [expr {$width / 2.0}]
    rect [lindex $metal $level] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# MOS transistors

proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

# Fingers are drawn by the kit's generator with gates joined on both ends
# and no vias, so that every cut above first metal is placed here.
proc mos {name type finger l nf x y args} {
    global transistor
    set cell [magic::gencell_makecell sg13g2::$type w $finger l $l nf $nf m 1 \
        conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 {*}$args]
    # without a bottom gate contact the generator shifts the fingers down
    set shift [expr {[dict exists $args botc] && ![dict get $args botc] ? 0.095 : 0.0}]
    place $cell $name $x [expr {$y + $shift}]
    set transistor($name) [dict create x $x y $y finger $finger l $l nf $nf type $type]
}

proc tget {name key} {
    global transistor
    return [dict get $transistor($name) $key]
}

proc strip_x {name i} {
    set nf [tget $name nf]
    return [expr {[tget $name x] + ($i - $nf / 2.0) * [finger_pitch [tget $name l]]}]
}

proc gate_x {name i} {
    return [expr {[strip_x $name $i] + [finger_pitch [tget $name l]] / 2.0}]
}

proc half_width {name} {
    return [expr {[tget $name nf] / 2.0 * [finger_pitch [tget $name l]] + 0.15}]
}

proc half_height {name} {
    return [expr {[tget $name finger] / 2.0}]
}

# centre of the gate contact row above (side 1) or below (side -1) the fingers
proc gate_y {name side} {
    return [expr {[tget $name y] + $side * ([half_height $name] + 0.40)}]
}

proc strip_via {name i y} {
    post 1 2 [strip_x $name $i] $y
}

proc gate_via {name side x {y ""}} {
    if {$y eq ""} {set y [gate_y $name $side]}
    set bar [expr {[tget $name y] + $side * ([half_height $name] + 0.22)}]
    rect metal1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$y + $side * 0.15}]
    post 1 2 $x $y
}

# substrate (p) or well (n) tie: diffusion, contact strip and first metal
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set inset_x 0.12
        set inset_y [expr {(abs($y2 - $y1) - 0.16) / 2.0}]
    } else {
        set inset_x [expr {(abs($x2 - $x1) - 0.16) / 2.0}]
        set inset_y 0.12
    }
    set x1 [expr {min($x1, $x2)}]; set x2 [expr {max($x1, $x2)}]
    set y1 [expr {min($y1, $y2)}]; set y2 [expr {max($y1, $y2)}]
    rect $contact [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] \
        [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 $x1 [expr {$y1 + $inset_y - 0.05}] $x2 [expr {$y2 - $inset_y + 0.05}]
    } else {
        rect metal1 [expr {$x1 + $inset_x - 0.05}] $y1 [expr {$x2 - $inset_x + 0.05}] $y2
    }
}

# a ring of ties around a box, 0.36 wide
proc ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + 0.36}]
    tie $kind $x1 [expr {$y2 - 0.36}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + 0.36}] $y2
    tie $kind [expr {$x2 - 0.36}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}
