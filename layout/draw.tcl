# ============================================================================
# draw.tcl    Placement and wiring procs for the block scripts
# ============================================================================

# Every pin reaches its net's vertical Metal4 trunk through a horizontal
# Metal3 bar, and wires from Metal3 up are recorded for check.

namespace eval draw {
    variable trunks {}
    variable reach  {}
    variable nets   {}
    variable wires  {}
}

# ---------------------------------------------------------------- cell

proc draw::start {cell} {
    variable trunks {}
    variable reach {}
    variable nets {}
    variable wires {}
    cellname create $cell
    load $cell
    units microns
    snap internal
    tech unlock *
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Metals implied by each contact, for the record
proc draw::metals {layer} {
    switch -- $layer {
        via2    {return {m3}}
        via3    {return {m3 m4}}
        via4    {return {m4 m5}}
        via5    {return {m5 m6}}
        via6    {return {m6 m7}}
        default {return [list $layer]}
    }
}

# Paint and record a shape of net NET
proc draw::wire {net layer x1 y1 x2 y2} {
    variable wires
    rect $layer $x1 $y1 $x2 $y2
    foreach metal [metals $layer] {
        if {$metal in {m3 m4 m5 m6 m7}} {
            lappend wires [list $net $metal [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        }
    }
}

# Move instance NAME so that its bounding box starts at X Y, and return
# the box.
proc draw::place {name x y {mirror 0}} {
    select cell $name
    if {$mirror} {sideways}
    set bb [box values]
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]
    if {$dx != 0} {move e $dx}
    if {$dy != 0} {move n $dy}
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# ---------------------------------------------------------------- check
# Wires of different nets on one metal must keep SPACE apart.

proc draw::check {{space 0.3}} {
    variable wires
    set faults {}
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] neta layera ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] netb layerb bx1 by1 bx2 by2
            if {$layera ne $layerb || $neta eq $netb} {continue}
            set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
            if {$gap < $space - 1e-6} {
                lappend faults "$layera $neta ($ax1 $ay1 $ax2 $ay2) and $netb ($bx1 $by1 $bx2 $by2): gap $gap"
            }
        }
    }
    if {$faults ne {}} {
        puts stderr [join [lrange $faults 0 40] \n]
        error "[llength $faults] wiring conflicts"
    }
    puts "draw::check: $count wires, no conflicts"
}

# ---------------------------------------------------------------- trunks

proc draw::trunk {name x1 x2 {net {}}} {
    variable trunks
    variable reach
    variable nets
    if {$net eq {}} {set net $name}
    dict set trunks $name [list $x1 $x2]
    dict set reach $name {}
    dict set nets $name $net
}

proc draw::net {name} {
    variable nets
    return [dict get $nets $name]
}

proc draw::extend {name y} {
    variable reach
    dict lappend reach $name $y
}

proc draw::span {name} {
    variable trunks
    return [dict get $trunks $name]
}

# Trunks side by side from X, each NAME.FIELD of its WIDTH on net NAME,
# GAP apart; returns the x after the last gap
proc draw::fields {x names {gap 0.8}} {
    foreach {name width} $names {
        trunk $name $x [expr {$x + $width}] [lindex [split $name .] 0]
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# End of the span X1..X2 farther from trunk NAME
proc draw::far {name x1 x2} {
    lassign [span $name] t1 t2
    if {$t1 > $x2} {return $x1}
    return $x2
}

# Bar from X1 to trunk NAME over heights Y1 to Y2, with its Via3
proc draw::bar {name x1 y1 y2} {
    lassign [span $name] t1 t2
    set net [net $name]
    wire $net m3 [expr {min($x1, $t1)}] $y1 [expr {max($x1, $t2)}] $y2
    wire $net via3 [expr {$t1 + 0.1}] $y1 [expr {$t2 - 0.1}] $y2
    extend $name $y1
    extend $name $y2
}

proc draw::trunks {} {
    variable trunks
    variable reach
    dict for {name span} $trunks {
        set heights [dict get $reach $name]
        if {$heights eq {}} {continue}
        lassign $span x1 x2
        wire [net $name] m4 $x1 [expr {[tcl::mathfunc::min {*}$heights] - 0.3}] $x2 [expr {[tcl::mathfunc::max {*}$heights] + 0.3}]
    }
}

# Metal5 strap over heights Y1 to Y2 joining the trunks NAMES, with Via4
# on each; FROM and TO widen it past the trunks.
proc draw::strap {names y1 y2 {from {}} {to {}}} {
    set edges {}
    foreach name $names {
        lassign [span $name] t1 t2
        lappend edges $t1 $t2
        wire [net $name] via4 [expr {$t1 + 0.1}] [expr {$y1 + 0.1}] [expr {$t2 - 0.1}] [expr {$y2 - 0.1}]
        extend $name $y1
        extend $name $y2
    }
    if {$from ne {}} {lappend edges $from}
    if {$to ne {}} {lappend edges $to}
    wire [net [lindex $names 0]] m5 [tcl::mathfunc::min {*}$edges] $y1 [tcl::mathfunc::max {*}$edges] $y2
}

# Metal3 between trunks with Via3 at each
proc draw::channel {names y1 y2} {
    set edges {}
    foreach name $names {
        lassign [span $name] t1 t2
        lappend edges $t1 $t2
        wire [net $name] via3 [expr {$t1 + 0.1}] $y1 [expr {$t2 - 0.1}] $y2
        extend $name $y1
        extend $name $y2
    }
    wire [net [lindex $names 0]] m3 [tcl::mathfunc::min {*}$edges] $y1 [tcl::mathfunc::max {*}$edges] $y2
}

# ---------------------------------------------------------------- devices
# mos returns a dict of pin places in cell coordinates. Drains sit on even
# columns and sources on odd ones, the first drain on the left unless the
# device is mirrored.

proc draw::mos {name type w l nf x y args} {
    set options [dict merge {mirror 0 polycov 100 sdvia 1 split 0 glc 1 grc 1 viagr 100 guard 1 centred 0 \
        topc 1 botc 1} $args]
    set mirror [dict get $options mirror]
    set polycov [dict get $options polycov]
    set params [list w $w l $l nf $nf guard [dict get $options guard] viagr [dict get $options viagr] \
        polycov $polycov viagate $polycov]
    foreach side {glc grc topc botc} {
        if {![dict get $options $side]} {lappend params $side 0}
    }
    # A missing row of gate contacts shortens its end of the box by 0.19 um.
    set offset [expr {0.095 * ([dict get $options topc] - [dict get $options botc])}]
    if {$nf > 1} {lappend params conn_gates 1}
    # From 0.42 um of length the generator's drain and source Metal2 would
    # end 0.105 um from the gate contacts, so they are shortened to 85 %.
    if {$l >= 0.42} {lappend params viasrc 85 viadrn 85}
    if {![dict get $options sdvia]} {lappend params viasrc 0 viadrn 0}

    # A split device keeps its drain Metal2 in the upper half of the
    # fingers and its source Metal2 in the lower half, so that the two do
    # not run side by side over the whole finger; split -1 swaps the halves.
    switch -- [dict get $options split] {
        1  {lappend params viadrn -50 viasrc +50}
        -1 {lappend params viadrn +50 viasrc -50}
    }

    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name {*}$params

    # A centred device has X Y at the middle of its box.
    if {[dict get $options centred]} {
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set x [expr {$x - ($bx2 - $bx1) / 2.0}]
        set y [expr {$y + $offset - ($by2 - $by1) / 2.0}]
    }
    set bb [place $name $x $y $mirror]
    lassign $bb bx1 by1 bx2 by2
    set ox [expr {($bx1 + $bx2) / 2.0}]
    set oy [expr {($by1 + $by2) / 2.0 - $offset}]

    # The substrate box of an nmos reaches 0.28 past the drawn ring.
    set hw [expr {($bx2 - $bx1) / 2.0}]
    set hh [expr {($by2 - $by1) / 2.0}]
    if {$type eq "nmos"} {
        set hw [expr {$hw - 0.28}]
        set hh [expr {$hh - 0.28}]
        set ringin 0.325
        set ringout 0.035
        set ringend 0.28
    } else {
        set ringin 0.605
        set ringout 0.315
        set ringend 0.56
    }

    # A finger under 0.3 um widens to a dogbone at its contacts, which
    # keep 0.03 um more from the gate.
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    if {$l >= 0.42} {
        set half [expr {($w / 2.0 - 0.03) * 0.85 - 0.01}]
    } elseif {$w < 0.58} {
        set half [expr {$w / 2.0 - 0.03}]
    } else {
        set half [expr {$w / 2.0 - 0.135}]
    }
    if {$half < 0.145} {set half 0.145}
    set gate [expr {$w / 2.0 + 0.22 + ($w < 0.16 ? 0.01 : 0.0)}]
    set sign [expr {$mirror ? -1 : 1}]

    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$ox + $sign * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {lappend drains $column} else {lappend sources $column}
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$ox + $sign * ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set ringx [expr {$ox + $sign * ($hw - ($ringin + $ringout) / 2.0)}]
    return [dict create ox $ox oy $oy hw $hw hh $hh top [expr {$oy + $hh}] bottom [expr {$oy - $hh}] \
        centre $oy half $half gate [expr {$oy + $gate}] gatelow [expr {$oy - $gate}] \
        drains $drains sources $sources fingers $fingers ringx $ringx \
        ringhalf [expr {$hh - $ringend}] box $bb]
}

proc draw::rppd {name w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 viagr 100
    set bb [place $name $x $y]
    lassign $bb bx1 by1 bx2 by2
    set ox [expr {($bx1 + $bx2) / 2.0}]
    set oy [expr {($by1 + $by2) / 2.0}]
    set hw [expr {$w / 2.0 + 0.74}]
    set hh [expr {$l / 2.0 + 1.17}]
    return [dict create ox $ox oy $oy hw $hw hh $hh w $w \
        head [expr {$oy + $l / 2.0 + 0.24}] foot [expr {$oy - $l / 2.0 - 0.24}] \
        ringx [expr {$ox + $hw - 0.18}] box $bb]
}

# Substrate ring of Activ, pSD and Metal1 with contact centres on the box
# X1 Y1 X2 Y2, and Via1 with Metal2 along its lower side. The kit's
# generator wants internal units.
proc draw::ring {x1 y1 x2 y2} {
    set params [dict merge $sg13g2::ruleset [sg13g2::sg13_lv_nmos_defaults] \
        {plus_diff_type psd plus_contact_type psc sub_type psub viagb 100}]
    box values [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um \
        [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
    units internal
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    units microns
    select clear
}

# ---------------------------------------------------------------- rows
# Gate bar on the upper contacts, drain bar above the centre and source bar
# below it, over heights BARS from the centre ({0.3 auto} runs to 0.2 um
# inside the finger's Metal2). RING names the trunk of the guard ring, or
# is "ring" where the ring joins the source bar.

proc draw::row {name type w l nf x y gatenet drain source ring bars args} {
    set device [mos $name $type $w $l $nf $x $y {*}$args]
    set c [dict get $device centre]
    lassign $bars inner outer
    if {$outer eq "auto"} {set outer [expr {[dict get $device half] - 0.2}]}
    if {$nf == 1} {gate_pads $device}
    gate $device $gatenet
    columns $device drains $drain [expr {$c + $inner}] [expr {$c + $outer}]
    columns $device sources $source [expr {$c - $outer}] [expr {$c - $inner}] [expr {$ring eq "ring"}]
    if {$ring ne "ring"} {ring_side $device $ring}
    return $device
}

# Resistor between trunks FOOT and HEAD. RING names the trunk of its guard
# ring, or is "foot" where the ring joins the foot's bar. WIDE heads carry
# a row of Via2.
proc draw::resistor {name w l x y foot head ring {wide 0}} {
    set resistor [rppd $name $w $l $x $y]
    head $resistor foot $foot [expr {$ring eq "foot"}] $wide
    head $resistor head $head 0 $wide
    if {$ring ne "foot"} {resistor_ring $resistor $ring}
    return $resistor
}

# Capacitor unit with its bottom plate (Metal5) box at X Y; top plate
# (TopMetal1) 0.8 um inside it
proc draw::cap {name w l x y top bottom} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set bb [place $name $x $y]
    lassign $bb bx1 by1 bx2 by2
    variable wires
    lappend wires [list $bottom m5 $bx1 $by1 $bx2 $by2]
    lappend wires [list $top m6 [expr {$bx1 + 0.8}] [expr {$by1 + 0.8}] [expr {$bx2 - 0.8}] [expr {$by2 - 0.8}]]
    return [dict create box $bb x1 $bx1 y1 $by1 x2 $bx2 y2 $by2 top $top bottom $bottom]
}

# Top plate down to trunk NAME: a TopMetal1 tab from the plate at X to a
# pad over heights Y1 to Y2, TopVia1 to a Metal5 strap, Via4 on the trunk
proc draw::cap_top {cap name x y1 y2} {
    set net [net $name]
    set plate [expr {[dict get $cap y1] + 1.8}]
    wire $net m6 [expr {$x - 0.82}] $y1 [expr {$x + 0.82}] $plate
    wire $net m6 [expr {$x - 1.3}] $y1 [expr {$x + 1.3}] $y2
    wire $net via5 [expr {$x - 0.4}] [expr {$y1 + 0.5}] [expr {$x + 0.4}] [expr {$y2 - 0.5}]
    strap [list $name] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}] [expr {$x - 0.6}] [expr {$x + 0.6}]
}

# Bottom plate down to trunk NAME: a Metal5 tab from the plate's lower
# edge at X to a strap over heights Y1 to Y2
proc draw::cap_bottom {cap name x y1 y2} {
    set net [net $name]
    wire $net m5 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] [expr {[dict get $cap y1] + 0.3}]
    strap [list $name] $y1 $y2 [expr {$x - 0.6}] [expr {$x + 0.6}]
}

# Top plate sideways to trunk NAME: a TopMetal1 tab from the plate over
# heights Y1 to Y2 to a pad beside the trunk, TopVia1 to a Metal5 island,
# Via4 on the trunk
proc draw::cap_top_side {cap name y1 y2} {
    set net [net $name]
    lassign [span $name] t1 t2
    set right [expr {$t1 > [dict get $cap x2]}]
    set x [expr {$right ? $t1 - 1.6 : $t2 + 1.6}]
    set plate [expr {$right ? [dict get $cap x2] - 1.8 : [dict get $cap x1] + 1.8}]
    wire $net m6 $plate $y1 [expr {$x + ($right ? 1.3 : -1.3)}] $y2
    wire $net via5 [expr {$x - 0.4}] [expr {$y1 + 0.5}] [expr {$x + 0.4}] [expr {$y2 - 0.5}]
    strap [list $name] [expr {$y1 + 0.3}] [expr {$y2 - 0.3}] [expr {$x - 0.6}] [expr {$x + 0.6}]
}

# Bottom plate sideways to trunk NAME: a Metal5 tab from the plate over
# heights Y1 to Y2, with Via4 on the trunk
proc draw::cap_bottom_side {cap name y1 y2} {
    lassign [span $name] t1 t2
    set edge [expr {$t1 > [dict get $cap x2] ? [dict get $cap x2] - 0.3 : [dict get $cap x1] + 0.3}]
    strap [list $name] $y1 $y2 $edge
}

# ---------------------------------------------------------------- pins
# Via2 areas sit exactly on the generators' Metal2, so the cut keeps
# 0.005 um on the narrow sides and 0.05 um at the ends.

proc draw::via2 {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Gate bar along the top contacts, to trunk NAME
proc draw::gate {device name} {
    set y [dict get $device gate]
    set fingers [dict get $device fingers]
    set step [expr {max(1, [llength $fingers] / 12)}]
    for {set k 0} {$k < [llength $fingers]} {incr k $step} {
        via2 [lindex $fingers $k] [expr {$y - 0.145}] [expr {$y + 0.145}]
    }
    set x [far $name [expr {[tcl::mathfunc::min {*}$fingers] - 0.15}] [expr {[tcl::mathfunc::max {*}$fingers] + 0.15}]]
    bar $name $x [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# Gate of a device too narrow for a bar beside its drain: Metal2 rises from
# the top contact past the ring, and the bar runs above the device.
proc draw::gate_above {device name} {
    set x [lindex [dict get $device fingers] 0]
    set y [dict get $device gate]
    set top [dict get $device top]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$top + 0.95}]
    via2 $x [expr {$top + 0.4}] [expr {$top + 0.9}]
    bar $name [far $name [expr {$x - 0.2}] [expr {$x + 0.2}]] [expr {$top + 0.35}] [expr {$top + 0.95}]
}

# Bar over the drain or source columns between heights Y1 and Y2
proc draw::columns {device which name y1 y2 {ring 0}} {
    set columns [dict get $device $which]
    foreach x $columns {
        via2 $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    set xs $columns
    if {$ring} {
        set ringx [dict get $device ringx]
        via2 $ringx [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
        lappend xs $ringx
    }
    set x [far $name [expr {[tcl::mathfunc::min {*}$xs] - 0.11}] [expr {[tcl::mathfunc::max {*}$xs] + 0.11}]]
    bar $name $x $y1 $y2
}

# Bar from the guard ring's Metal2 side, level with the bottom gate
# contacts, which carry no bar
proc draw::ring_side {device name} {
    set y [dict get $device gatelow]
    set x [dict get $device ringx]
    via2 $x [expr {$y - 0.145}] [expr {$y + 0.145}]
    bar $name [far $name [expr {$x - 0.2}] [expr {$x + 0.2}]] [expr {$y - 0.2}] [expr {$y + 0.2}]
}

# Metal2 on the gate contacts of a single finger, which alone are under the
# minimum area: each grows 0.5 um away from the channel.
proc draw::gate_pads {device} {
    set x [lindex [dict get $device fingers] 0]
    set top [dict get $device gate]
    set bottom [dict get $device gatelow]
    rect m2 [expr {$x - 0.1}] [expr {$top - 0.145}] [expr {$x + 0.1}] [expr {$top + 0.645}]
    rect m2 [expr {$x - 0.1}] [expr {$bottom - 0.645}] [expr {$x + 0.1}] [expr {$bottom + 0.145}]
}

# Drain and source of a finger under 0.58 um, drawn without the
# generator's vias: its Metal2 on the contacts would end 0.105 um from the
# gate contacts' Metal2. Metal1 leaves each contact outwards to a Via1, the
# drain's Metal2 reaches over the ring, and the source joins the ring on
# both metals.
proc draw::side_pins {device} {
    set c [dict get $device centre]
    set drain [lindex [dict get $device drains] 0]
    set source [lindex [dict get $device sources] 0]
    set ringx [dict get $device ringx]
    foreach {x name} [list $drain drains $source sources] {
        set out [expr {$x > [dict get $device ox] ? 1.0 : -1.0}]
        if {$name eq "drains"} {
            rect m1 [expr {$x - 0.13 * $out}] [expr {$c - 0.145}] [expr {$x + 0.25 * $out}] [expr {$c + 0.145}]
            rect via1 [expr {$x + 0.04 * $out}] [expr {$c - 0.1}] [expr {$x + 0.24 * $out}] [expr {$c + 0.1}]
            rect m2 [expr {$x - 0.005 * $out}] [expr {$c - 0.145}] [expr {$x + 0.595 * $out}] [expr {$c + 0.145}]
        } else {
            rect m1 [expr {$x - 0.13 * $out}] [expr {$c - 0.145}] $ringx [expr {$c + 0.145}]
            rect m2 [expr {$x - 0.005 * $out}] [expr {$c - 0.145}] $ringx [expr {$c + 0.145}]
        }
        dict set device $name [list [expr {$x + 0.35 * $out}]]
    }
    dict set device half 0.145
    return $device
}

# Drain and source of a finger under 0.4 um. Between its two gate contacts
# there is no room for a Via1 on the drain, so the device is flattened, its
# ring loses the Metal1 of the drain side (drawn without contacts) where
# the drain's Metal1 crosses it, and the Via1 sits outside the ring. The
# generator's terminal labels go with the flattening, so that they name
# no net of the cell. The
# source joins the ring on Metal1 and its bar starts on the ring's Metal2,
# or, where the source is not the bulk, it leaves like the drain through
# the other side.
proc draw::open_ring {name device isolated} {
    flatten -doinplace $name
    select clear
    box values {*}[dict get $device box]
    erase labels
    set c [dict get $device centre]
    set drain [lindex [dict get $device drains] 0]
    set source [lindex [dict get $device sources] 0]
    set ringx [dict get $device ringx]
    set ring [expr {2.0 * [dict get $device ox] - $ringx}]
    set out [expr {$drain > [dict get $device ox] ? 1.0 : -1.0}]
    set pins [list drains $drain $ring $out]
    if {$isolated} {
        lappend pins sources $source $ringx [expr {-$out}]
    } else {
        rect m1 [expr {$source + 0.13 * $out}] [expr {$c - 0.08}] $ringx [expr {$c + 0.08}]
        dict set device sources [list $ringx]
    }
    foreach {key x edge side} $pins {
        box values [expr {$edge - 0.2}] [expr {$c - 0.27}] [expr {$edge + 0.2}] [expr {$c + 0.27}]
        erase m1
        rect m1 [expr {$x - 0.13 * $side}] [expr {$c - 0.08}] [expr {$edge + 0.3 * $side}] [expr {$c + 0.08}]
        rect m1 [expr {$edge + 0.3 * $side}] [expr {$c - 0.145}] [expr {$edge + 0.6 * $side}] [expr {$c + 0.145}]
        rect via1 [expr {$edge + 0.35 * $side}] [expr {$c - 0.1}] [expr {$edge + 0.55 * $side}] [expr {$c + 0.1}]
        rect m2 [expr {$edge + 0.3 * $side}] [expr {$c - 0.145}] [expr {$edge + 0.95 * $side}] [expr {$c + 0.145}]
        dict set device $key [list [expr {$edge + 0.75 * $side}]]
    }
    return $device
}

# Bar from the upper source-side corner of a ring drawn without Metal2, to
# trunk NAME
proc draw::ring_corner {device name} {
    set x [dict get $device ringx]
    set out [expr {$x > [dict get $device ox] ? 1.0 : -1.0}]
    set y [expr {[lindex [dict get $device box] 3] - 0.46}]
    rect m1 [expr {$x - 0.15 * $out}] [expr {$y - 0.15}] [expr {$x + 0.25 * $out}] [expr {$y + 0.25}]
    rect via1 $x $y [expr {$x + 0.2 * $out}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.05 * $out}] [expr {$y - 0.05}] [expr {$x + 0.45 * $out}] [expr {$y + 0.25}]
    rect via2 [expr {$x + 0.2 * $out}] [expr {$y - 0.045}] [expr {$x + 0.4 * $out}] [expr {$y + 0.245}]
    set x1 [expr {$x + 0.1 * $out}]
    set x2 [expr {$x + 0.5 * $out}]
    # The bar sits 0.03 um low so that it keeps 0.215 um from a gate bar
    # drawn by gate_above that leaves towards the same side.
    bar $name [far $name [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] [expr {$y - 0.175}] [expr {$y + 0.315}]
}

# Ring of a device whose source is not its bulk: Metal2 rises from the
# ring's Metal2 side past the device, and the bar to trunk NAME runs above
# it, level with a gate bar drawn by gate_above.
proc draw::ring_top {device name} {
    set x [dict get $device ringx]
    set top [dict get $device top]
    rect m2 [expr {$x - 0.145}] [expr {$top - 1.0}] [expr {$x + 0.145}] [expr {$top + 0.95}]
    via2 $x [expr {$top + 0.4}] [expr {$top + 0.9}]
    bar $name [far $name [expr {$x - 0.2}] [expr {$x + 0.2}]] [expr {$top + 0.35}] [expr {$top + 0.95}]
}

# Source of a single finger joined to its guard ring on Metal2, unless
# ISOLATED, and short drain Metal2 widened away from the source (an
# isolated source's towards the gate, below the gate contacts)
proc draw::single_finger {device {isolated 0}} {
    set c [dict get $device centre]
    set half [dict get $device half]
    set source [lindex [dict get $device sources] 0]
    set drain [lindex [dict get $device drains] 0]
    set ringx [dict get $device ringx]
    if {!$isolated} {
        rect m2 $ringx [expr {$c - min($half, 0.145)}] $source [expr {$c + min($half, 0.145)}]
    }
    if {$half < 0.3} {
        set out [expr {$drain > $source ? 1.0 : -1.0}]
        rect m2 [expr {$drain - 0.1 * $out}] [expr {$c - 0.2}] [expr {$drain + 0.3 * $out}] [expr {$c + 0.2}]
        if {$isolated} {
            rect m2 [expr {$source - 0.1 * $out}] [expr {$c - 0.145}] [expr {$source + 0.5 * $out}] [expr {$c + 0.145}]
        }
    }
}

# Single-finger device at X Y: drain and gate bars go to trunks on one
# side, the source bar to the other. The source is the bulk unless BULK
# names the trunk of the ring. Returns the device and the height free
# above it.
proc draw::single {name type w l x y drain gatenet source {mirror 1} {bulk {}}} {
    set polycov [expr {$l > 10 ? 90 : 100}]
    set tiny [expr {$w < 0.58 && $l < 0.42}]
    set isolated [expr {$bulk ne {}}]
    if {$w < 0.4} {
        set device [mos $name $type $w $l 1 $x $y mirror $mirror polycov $polycov sdvia 0 glc 0 \
            grc [expr {!$isolated}] viagr [expr {$isolated ? 0 : 100}]]
        set device [open_ring $name $device $isolated]
        gate_pads $device
        set c [dict get $device centre]
        columns $device drains $drain [expr {$c - 0.245}] [expr {$c + 0.245}]
        columns $device sources $source [expr {$c - 0.245}] [expr {$c + 0.245}]
        if {$isolated} {ring_corner $device $bulk}
        gate_above $device $gatenet
        return [list $device [expr {[dict get $device top] + 1.6}]]
    }
    if {$isolated && $tiny} {
        error "$name: no pins drawn for a source apart from the bulk at $w um"
    }
    set device [mos $name $type $w $l 1 $x $y mirror $mirror polycov $polycov sdvia [expr {!$tiny}]]
    set c [dict get $device centre]
    set half [dict get $device half]
    gate_pads $device
    if {$tiny} {
        set device [side_pins $device]
    } else {
        single_finger $device $isolated
    }
    if {$isolated} {ring_top $device $bulk}
    set inset [expr {min(0.6, $half / 4.0)}]
    set y2 [expr {min($c + $half - $inset, $c + 1.5)}]
    # The bars end 0.1 um past Y2 and keep 0.24 um from the 0.5 um gate
    # bar: Metal3 beside a line wider than 0.39 um over a run of more
    # than 1 um (Mn.e).
    if {$w >= 1.5} {set y2 [expr {min($y2, [dict get $device gate] - 0.59)}]}
    set y1 [expr {2.0 * $c - $y2}]
    if {$y2 - $y1 < 0.29} {
        set y1 [expr {$c - 0.145}]
        set y2 [expr {$c + 0.145}]
    }
    columns $device drains $drain [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
    columns $device sources $source [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
    if {$w < 1.5} {
        gate_above $device $gatenet
        set next [expr {[dict get $device top] + 1.6}]
    } else {
        gate $device $gatenet
        set next [expr {[lindex [dict get $device box] 3] + 1.6}]
    }
    return [list $device $next]
}

# Bar on one head of a resistor, whose Metal2 grows 0.15 um outwards to
# the minimum area. A wide head carries a row of Via2 and a 0.9 um bar, or
# a bar of WIDE um that grows outwards, for a load's current.
proc draw::head {resistor end name {ring 0} {wide 0}} {
    set y [dict get $resistor $end]
    set x [dict get $resistor ox]
    set w [dict get $resistor w]
    set sign [expr {$end eq "head" ? 1 : -1}]
    set reach [expr {min(0.18, $w / 2.0 - 0.07)}]
    rect m2 [expr {$x - $reach}] [expr {$y - 0.185 * $sign}] [expr {$x + $reach}] [expr {$y + 0.335 * $sign}]
    set span [expr {$wide ? $w / 2.0 - 0.2 : 0.1}]
    rect via2 [expr {$x - $span}] [expr {$y - 0.145}] [expr {$x + $span}] [expr {$y + 0.145}]
    set xs [list [expr {$x - $span - 0.1}] [expr {$x + $span + 0.1}]]
    if {$ring} {
        via2 [dict get $resistor ringx] [expr {$y - 0.145}] [expr {$y + 0.145}]
        lappend xs [expr {[dict get $resistor ringx] + 0.2}]
    }
    set inner [expr {$wide ? 0.45 : 0.25}]
    set outer [expr {$wide > 1 ? $wide - $inner : $inner}]
    set y1 [expr {$y - $sign * $inner}]
    set y2 [expr {$y + $sign * $outer}]
    bar $name [far $name [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
}

# Bar from the guard ring's Metal2 side of a resistor
proc draw::resistor_ring {resistor name} {
    set y [dict get $resistor oy]
    set x [dict get $resistor ringx]
    via2 $x [expr {$y - 0.5}] [expr {$y + 0.5}]
    bar $name [far $name [expr {$x - 0.2}] [expr {$x + 0.2}]] [expr {$y - 0.6}] [expr {$y + 0.6}]
}

# ---------------------------------------------------------------- ports

# Label NAME on a shape of LAYER, painted too, and make it port INDEX
# unless that is 0
proc draw::port {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        select area label
        magic::port make $index
    }
    select clear
}
