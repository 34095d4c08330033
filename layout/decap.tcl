# ============================================================================
# decap.tcl    Active decap cell, drawn with the kit's generators
# ============================================================================
#
# Sourced into a Magic session started with the kit's magicrc, it draws the
# cell decap and leaves it loaded. Offsets of pins inside a generated device
# are relative to the instance origin, which is the centre of its bounding
# box, and were read from the generators' own output.

if {![namespace exists draw]} {
    source [file join [file dirname [info script]] draw.tcl]
}

# Procs that decap does not define itself come from draw, with the trunk
# record (trunk, extend, bar, trunks, span).
namespace eval decap {
    namespace path ::draw
}

# ---------------------------------------------------------------- trunks
# Every net runs on vertical Metal4 trunks, and every pin reaches its trunk
# through one horizontal Metal3 bar. Devices are stacked in two columns, so
# bars never share a height within a column and cross the other trunks
# without touching. A column's bars reach only the trunks beside it.

# ---------------------------------------------------------------- devices
# mos returns a dict of pin places in cell coordinates. Drains sit on even
# columns and sources on odd ones, the first drain on the left unless the
# device is mirrored.

proc decap::mos {name type w l nf x y args} {
    set options [dict merge {mirror 0 polycov 100 sdvia 1} $args]
    set mirror [dict get $options mirror]
    set polycov [dict get $options polycov]
    set params [list w $w l $l nf $nf guard 1 viagr 100 polycov $polycov viagate $polycov]
    if {$nf > 1} {lappend params conn_gates 1}
    # At 0.5 um length the generator's drain and source Metal2 end 0.105 um
    # from the gate contacts, so they are shortened to 85 %.
    if {$l >= 0.42} {lappend params viasrc 85 viadrn 85}
    if {![dict get $options sdvia]} {lappend params viasrc 0 viadrn 0}

    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name {*}$params
    set bb [place $name $x $y $mirror]
    lassign $bb bx1 by1 bx2 by2
    set ox [expr {($bx1 + $bx2) / 2.0}]
    set oy [expr {($by1 + $by2) / 2.0}]

    # The substrate box of an nmos reaches 0.28 past the drawn ring.
    set hw [expr {($bx2 - $bx1) / 2.0}]
    set hh [expr {($by2 - $by1) / 2.0}]
    if {$type eq "nmos"} {
        set hw [expr {$hw - 0.28}]
        set hh [expr {$hh - 0.28}]
        set ringin 0.325
        set ringout 0.035
    } else {
        set ringin 0.605
        set ringout 0.315
    }

    set pitch [expr {$l + 0.38}]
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
    return [dict create ox $ox oy $oy hw $hw hh $hh top [expr {$oy + $hh}] \
        centre $oy half $half gate [expr {$oy + $gate}] \
        drains $drains sources $sources fingers $fingers ringx $ringx box $bb]
}

proc decap::rppd {name w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 viagr 100
    set bb [place $name $x $y]
    lassign $bb bx1 by1 bx2 by2
    set ox [expr {($bx1 + $bx2) / 2.0}]
    set oy [expr {($by1 + $by2) / 2.0}]
    set hw [expr {$w / 2.0 + 0.74}]
    set hh [expr {$l / 2.0 + 1.17}]
    return [dict create ox $ox oy $oy hw $hw hh $hh \
        head [expr {$oy + $l / 2.0 + 0.24}] foot [expr {$oy - $l / 2.0 - 0.24}] \
        ringx [expr {$ox + $hw - 0.18}] box $bb]
}

# ---------------------------------------------------------------- pins
# Gate bar along the top contacts, to trunk NAME
proc decap::gate {device name} {
    set y [dict get $device gate]
    set fingers [dict get $device fingers]
    set step [expr {max(1, [llength $fingers] / 12)}]
    for {set k 0} {$k < [llength $fingers]} {incr k $step} {
        via2 [lindex $fingers $k] [expr {$y - 0.145}] [expr {$y + 0.145}]
    }
    set x [expr {[tcl::mathfunc::min {*}$fingers] - 0.15}]
    bar $name $x [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# Gate of a device too narrow for a bar beside its drain: Metal2 rises from
# the top contact past the ring, and the bar runs above the device.
proc decap::gate_above {device name} {
    set x [lindex [dict get $device fingers] 0]
    set y [dict get $device gate]
    set top [dict get $device top]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$top + 0.95}]
    via2 $x [expr {$top + 0.4}] [expr {$top + 0.9}]
    bar $name [expr {$x - 0.2}] [expr {$top + 0.35}] [expr {$top + 0.95}]
}

# Bar over the drain or source columns between heights Y1 and Y2
proc decap::columns {device which name y1 y2 {ring 0}} {
    set columns [dict get $device $which]
    foreach x $columns {
        via2 $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    if {$ring} {
        via2 [dict get $device ringx] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    set trunk [span $name]
    if {[lindex $trunk 0] > [dict get $device ox]} {
        set x [expr {[tcl::mathfunc::min {*}$columns] - 0.11}]
    } else {
        set x [expr {[tcl::mathfunc::max {*}$columns] + 0.11}]
    }
    bar $name $x $y1 $y2
}

# Bar from the right side of the guard ring, level with the bottom gate
# contacts, which carry no bar
proc decap::ring_side {device name} {
    set y [expr {2.0 * [dict get $device centre] - [dict get $device gate]}]
    set x [dict get $device ringx]
    via2 $x [expr {$y - 0.145}] [expr {$y + 0.145}]
    bar $name [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$y + 0.2}]
}

# Bar from the foot of a mirrored device's ring side, to a trunk on the
# left. The ring's Metal2 starts 0.25 um above its edge, and Via2 keeps the
# endcap enclosure above that.
proc decap::ring_foot {device name} {
    set x [dict get $device ringx]
    set y [expr {[dict get $device oy] - [dict get $device hh]}]
    via2 $x [expr {$y + 0.32}] [expr {$y + 0.52}]
    bar $name [expr {$x + 0.2}] [expr {$y + 0.22}] [expr {$y + 0.62}]
}

# Metal2 on the gate contacts of a single finger, which alone are under the
# minimum area: each grows 0.5 um away from the channel.
proc decap::gate_pads {device} {
    set x [lindex [dict get $device fingers] 0]
    set top [dict get $device gate]
    set bottom [expr {2.0 * [dict get $device centre] - $top}]
    rect m2 [expr {$x - 0.1}] [expr {$top - 0.145}] [expr {$x + 0.1}] [expr {$top + 0.645}]
    rect m2 [expr {$x - 0.1}] [expr {$bottom - 0.645}] [expr {$x + 0.1}] [expr {$bottom + 0.145}]
}

# Source of a mirrored single finger joined to its guard ring on Metal2
# (PMOS only, whose ring is the source net), and drain Metal2 widened away
# from the source
proc decap::single_finger {device join} {
    set c [dict get $device centre]
    set half [dict get $device half]
    set source [lindex [dict get $device sources] 0]
    set drain [lindex [dict get $device drains] 0]
    set ringx [dict get $device ringx]
    if {$join} {
        rect m2 $ringx [expr {$c - min($half, 0.145)}] $source [expr {$c + min($half, 0.145)}]
    }
    if {$half < 0.3} {
        rect m2 [expr {$drain - 0.1}] [expr {$c - 0.2}] [expr {$drain + 0.3}] [expr {$c + 0.2}]
    }
}

# Bar on one head of a resistor, whose Metal2 grows 0.15 um outwards to
# the minimum area; with RING the bar also takes the guard ring
proc decap::head {resistor end name {ring 0}} {
    set y [dict get $resistor $end]
    set x [dict get $resistor ox]
    set grow [expr {$end eq "head" ? 0.335 : -0.335}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.185 * ($end eq "head" ? 1 : -1)}] [expr {$x + 0.18}] [expr {$y + $grow}]
    via2 $x [expr {$y - 0.145}] [expr {$y + 0.145}]
    if {$ring} {via2 [dict get $resistor ringx] [expr {$y - 0.145}] [expr {$y + 0.145}]}
    bar $name [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# Bar across the right side of a resistor's guard ring
proc decap::resistor_ring {resistor name} {
    set y [dict get $resistor oy]
    set x [dict get $resistor ringx]
    via2 $x [expr {$y - 0.5}] [expr {$y + 0.5}]
    bar $name [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$y + 0.6}]
}

# ---------------------------------------------------------------- capacitors
# Unit plates of 27.18 um; each block joins its plates in columns.

proc decap::capacitors {ax ay} {
    set unit 27.18
    foreach {name nx ny x y} [list \
            cinn 3 3 $ax $ay \
            cinp 3 3 $ax [expr {$ay + 3 * 28.98 + 2.0}] \
            cm   3 6 [expr {$ax + 3 * 28.98}] $ay] {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit l $unit nx $nx ny $ny
        place $name $x $y
    }
}

# ---------------------------------------------------------------- the cell

proc decap::draw {} {
    start decap

    # ------------------------------------------------------------ floorplan
    # Plates cover x 6 to 179.28 and y 3.6 to 179.48; the devices sit below
    # them. Column B holds the amplifier, column A the bias and enable.
    set ax 6.0
    set ay 3.6
    set pitch 28.98
    set width [expr {5 * $pitch + 28.38}]
    set top [expr {$ay + 6 * $pitch + 2.0}]
    set columnb 8.0
    set columna 104.0

    # region B: amplifier nets. The VDDQ, VSSQ and out trunks carry the
    # amplifier current and are wide; wide Metal4 keeps 0.8 um to its
    # neighbours, above the 0.6 um of the wide-metal rule.
    trunk vsub    67.0   69.0
    trunk vssb    69.8   75.2
    trunk gn      76.0   78.0
    trunk gp      76.0   78.0
    trunk out     82.0   88.5
    trunk enbb    89.4   90.0
    trunk pbb     90.8   91.4
    trunk vddb    92.2   98.2
    # left of column A: sources and NMOS rings of its single-finger devices
    trunk vssl    99.0  100.2
    trunk vddl   100.8  102.0
    trunk vsubl  102.6  103.4
    # region A
    trunk vdda   149.0  151.5
    trunk vssa   152.5  155.0
    trunk pb     156.0  156.6
    trunk nb     157.5  158.1
    trunk ns     159.0  159.6
    trunk sense  160.5  161.1
    trunk su     162.0  162.6
    trunk enq    163.5  164.1
    trunk enb    165.0  165.6
    trunk en     166.5  167.1
    trunk vsuba  168.0  170.0

    # ------------------------------------------------------------ column B
    set y [expr {$ay + 7.0}]

    set mn [mos mn nmos 20 0.25 80 $columnb $y]
    set c [dict get $mn centre]
    gate $mn gn
    columns $mn drains out [expr {$c + 0.8}] [expr {$c + 9.2}]
    columns $mn sources vssb [expr {$c - 9.2}] [expr {$c - 0.8}]
    ring_side $mn vsub
    set y [expr {[lindex [dict get $mn box] 3] + 1.6}]

    # MOFF: drain above source, both to the right
    set moff [mos moff nmos 2 0.13 1 $columnb $y]
    set c [dict get $moff centre]
    gate_pads $moff
    gate $moff enbb
    columns $moff drains out [expr {$c + 0.15}] [expr {$c + 0.7}]
    columns $moff sources vssb [expr {$c - 0.7}] [expr {$c - 0.15}]
    ring_side $moff vsub
    set y [expr {[lindex [dict get $moff box] 3] + 1.6}]

    set rfb [rppd rfb 0.5 38.65 $columnb $y]
    head $rfb foot gn
    head $rfb head out
    resistor_ring $rfb vsub
    set y [expr {[lindex [dict get $rfb box] 3] + 1.6}]

    foreach name {mpa mpb} {
        set mp [mos $name pmos 15 0.18 100 $columnb $y]
        set c [dict get $mp centre]
        gate $mp gp
        columns $mp drains out [expr {$c + 0.8}] [expr {$c + 6.8}]
        columns $mp sources vddb [expr {$c - 6.8}] [expr {$c - 0.8}] 1
        set y [expr {[lindex [dict get $mp box] 3] + 1.6}]
    }

    set rb [rppd rb 0.5 5.566 $columnb $y]
    head $rb foot gp
    head $rb head pbb
    resistor_ring $rb vsub

    # ------------------------------------------------------------ column A
    set y [expr {$ay + 7.0}]

    # MREFK in four rows of 40 fingers, then MREF
    foreach {name nf drain source gap} {
        mrefk1 40 pb ns   1.2
        mrefk2 40 pb ns   1.2
        mrefk3 40 pb ns   1.2
        mrefk4 40 pb ns   1.2
        mref   20 nb vssa 1.6
    } {
        set mk [mos $name nmos 5 0.5 $nf $columna $y]
        set c [dict get $mk centre]
        gate $mk nb
        columns $mk drains $drain [expr {$c + 0.3}] [expr {$c + 2.2}]
        columns $mk sources $source [expr {$c - 2.2}] [expr {$c - 0.3}]
        ring_side $mk vsuba
        set y [expr {[lindex [dict get $mk box] 3] + $gap}]
    }

    set rref [rppd rref 1 14.63 $columna $y]
    head $rref head ns
    head $rref foot vssa
    resistor_ring $rref vsuba
    set y [expr {[lindex [dict get $rref box] 3] + 1.6}]

    # single-finger devices, mirrored: drain bar right, source bar left,
    # NMOS ring bar left at the foot of the ring
    foreach {name type w l drain gatenet source} {
        mpd   pmos 15   0.18 pb    pb    vddl
        mpm   pmos 15   0.18 nb    pb    vddl
        msns  nmos 2    0.5  sense nb    vssl
        mspu  pmos 0.15 40   sense vssa  vddl
        msrst pmos 0.5  0.13 sense enq   vddl
        msue  nmos 4    0.13 su    enq   vssl
        men1p pmos 1    0.13 enb   en    vddl
        men1n nmos 1.5  0.13 enb   en    vssl
        men2p pmos 1    0.13 enq   enb   vddl
        men2n nmos 1.5  0.13 enq   enb   vssl
        menp  pmos 2    0.13 pb    enq   vddl
        menn  nmos 2    0.13 nb    enb   vssl
    } {
        set polycov [expr {$l > 10 ? 90 : 100}]
        set tiny [expr {$w < 0.58 && $l < 0.42}]
        set device [mos $name $type $w $l 1 $columna $y mirror 1 polycov $polycov sdvia [expr {!$tiny}]]
        set c [dict get $device centre]
        gate_pads $device
        if {$tiny} {
            set device [side_pins $device]
        } else {
            single_finger $device [expr {$type eq "pmos"}]
        }
        if {$type eq "nmos"} {ring_foot $device vsubl}
        if {$name eq "mspu"} {narrow_pads $device}
        set half [dict get $device half]
        set inset [expr {min(0.6, $half / 4.0)}]
        set y2 [expr {min($c + $half - $inset, $c + 1.5)}]
        if {$w >= 1.5} {set y2 [expr {min($y2, [dict get $device gate] - 0.57)}]}
        set y1 [expr {2.0 * $c - $y2}]
        if {$y2 - $y1 < 0.29} {
            set y1 [expr {$c - 0.145}]
            set y2 [expr {$c + 0.145}]
        }
        columns $device drains $drain [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
        columns $device sources $source [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
        if {$w < 1.5} {
            gate_above $device $gatenet
            set y [expr {[dict get $device top] + 1.6}]
        } else {
            gate $device $gatenet
            set y [expr {[lindex [dict get $device box] 3] + 1.6}]
        }
        if {$name eq "mspu"} {
            # MSU: drain above source, both to the right
            set msu [mos msu nmos 4 0.13 1 $columna $y]
            set c [dict get $msu centre]
            gate_pads $msu
            gate $msu sense
            columns $msu drains pb [expr {$c + 0.25}] [expr {$c + 1.6}]
            columns $msu sources su [expr {$c - 1.6}] [expr {$c - 0.25}]
            ring_side $msu vsuba
            set y [expr {[lindex [dict get $msu box] 3] + 1.6}]
        }
    }
    if {$y > $top - 7.0} {
        error "column A reaches $y, above the channels at [expr {$top - 7.0}]"
    }

    # ------------------------------------------------------------ channels
    # Metal3 below and above both columns joins the split trunks.
    channel vssb vssa [expr {$ay + 1.5}] [expr {$ay + 3.5}] {vssl}
    channel vsub vsuba [expr {$ay - 2.6}] [expr {$ay - 0.6}] {vsubl}
    channel vddb vdda [expr {$top - 3.5}] [expr {$top - 1.5}] {vddl}
    channel enbb enb  [expr {$top - 5.0}] [expr {$top - 4.5}] {}
    channel pbb  pb   [expr {$top - 6.2}] [expr {$top - 5.7}] {}

    # ------------------------------------------------------------ capacitors
    capacitors $ax $ay
    plates $ax $ay $pitch $width $top

    # VDDQ, VSSQ, VSS and EN trunks reach the cell's edges, for the level
    # above. The supplies enter on the amplifier's own trunks.
    set bottom [expr {$ay - 3.6 + 0.3}]
    set ceiling [expr {$top + 3.6 - 0.3}]
    extend vddb $ceiling
    extend vssb $bottom
    extend vsub $bottom
    extend en $bottom
    trunks

    # ------------------------------------------------------------ ports
    draw::port RAIL m7 [expr {$ax - 6.0}] [expr {$ay + 20.0}] [expr {$ax - 0.9}] [expr {$ay + 30.0}] 1
    set index 2
    foreach {name net y} [list VDDQ vddb [expr {$ceiling - 0.5}] VSSQ vssb [expr {$bottom - 0.3}] \
            VSS vsub [expr {$bottom - 0.3}] EN en [expr {$bottom - 0.3}]] {
        lassign [span $net] x1 x2
        draw::port $name m4 $x1 $y $x2 [expr {$y + 0.8}] $index
        incr index
    }

    select clear
    box values 0 0 0 0
}

# Metal3 between two trunks with Via3 at both and at the trunks passed
proc decap::channel {from to y1 y2 passed} {
    lassign [span $from] x1 -
    lassign [span $to] - x2
    rect m3 $x1 $y1 $x2 $y2
    foreach name [list $from $to {*}$passed] {
        lassign [span $name] t1 t2
        rect via3 [expr {$t1 + 0.1}] $y1 [expr {$t2 - 0.1}] $y2
        extend $name $y1
        extend $name $y2
    }
}

# ---------------------------------------------------------------- plates
# RAIL joins the bottom plates on Metal5 and rises on both sides to
# TopMetal2. gn, gp and out leave the top plates at the array's edges and
# drop to their trunks beside the RAIL plates.

proc decap::plates {ax ay pitch width top} {
    set right [expr {$ax + $width}]
    set stub 0.82

    # Metal5 bridges between plate columns and across the block gap
    for {set c 0} {$c < 5} {incr c} {
        set gap [expr {$ax + $c * $pitch + 28.38}]
        for {set r 0} {$r < 6} {incr r} {
            set mid [expr {$ay + $r * $pitch + 14.49}]
            if {$c == 2 && $r >= 3} {set mid [expr {$mid + 1.0}]}
            rect m5 [expr {$gap - 0.5}] [expr {$mid - 2.0}] [expr {$gap + 1.1}] [expr {$mid + 2.0}]
        }
    }
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$ax + $c * $pitch + 3.0}]
        rect m5 $x [expr {$ay + 3 * $pitch - 0.6}] [expr {$x + 6.0}] [expr {$ay + 3 * $pitch + 2.6}]
    }

    # RAIL up the sides: Metal5, TopVia1, TopMetal1, TopVia2, TopMetal2
    foreach {m5a m5b tma tmb} [list \
            [expr {$ax - 6.0}] [expr {$ax + 0.5}] [expr {$ax - 6.0}] [expr {$ax - 0.9}] \
            [expr {$right - 0.5}] [expr {$right + 6.0}] [expr {$right + 0.9}] [expr {$right + 6.0}]] {
        rect m5 $m5a $ay $m5b $top
        rect m6 $tma $ay $tmb $top
        rect m7 $tma $ay $tmb $top
        for {set y [expr {$ay + 1.0}]} {$y < $top - 12.0} {set y [expr {$y + 12.0}]} {
            rect via5 [expr {$tma + 0.5}] $y [expr {$tmb - 0.5}] [expr {$y + 4.0}]
            rect via6 [expr {$tma + 0.5}] [expr {$y + 6.0}] [expr {$tmb - 0.5}] [expr {$y + 10.0}]
        }
    }
    # TopMetal2 bands across the plates
    foreach y [list [expr {$ay + 20.0}] [expr {$ay + 80.0}] [expr {$ay + 140.0}]] {
        rect m7 [expr {$ax - 6.0}] $y [expr {$right + 6.0}] [expr {$y + 20.0}]
    }

    # top-plate exits: stubs down (or up) to a TopMetal1 bar, then an island
    set bottom [list gn $ax 3 out [expr {$ax + 3 * $pitch}] 3]
    foreach {net x0 count} $bottom {
        set edge $ay
        set bar1 [expr {$edge - 3.6}]
        set bar2 [expr {$edge - 1.0}]
        exits $net $x0 $count $edge $bar1 $bar2 $pitch $stub
    }
    foreach {net x0 count edge} [list gp $ax 3 $top out [expr {$ax + 3 * $pitch}] 3 [expr {$ay + 6 * $pitch}]] {
        set bar1 [expr {$top + 1.0}]
        set bar2 [expr {$top + 3.6}]
        exits $net $x0 $count $edge $bar1 $bar2 $pitch $stub
    }
}

proc decap::exits {net x0 count edge bar1 bar2 pitch stub} {
    set first [expr {$x0 + 14.19}]
    set last [expr {$x0 + ($count - 1) * $pitch + 14.19}]
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {$x0 + $c * $pitch + 14.19}]
        rect m6 [expr {$x - $stub}] $edge [expr {$x + $stub}] [expr {$bar1 < $edge ? $bar1 : $bar2}]
    }
    lassign [span $net] t1 t2
    set x1 [expr {min($first - $stub, $t1 - 1.0)}]
    set x2 [expr {max($last + $stub, $t2 + 0.5)}]
    if {$net eq "out"} {set x1 [expr {$t1 - 1.0}]}
    rect m6 $x1 $bar1 $x2 $bar2
    set y1 [expr {$bar1 + 0.5}]
    set y2 [expr {$bar2 - 0.5}]
    rect m5 [expr {$t1 - 0.3}] [expr {$y1 - 0.2}] [expr {$t2 + 0.3}] [expr {$y2 + 0.2}]
    rect via5 [expr {$t1 - 0.1}] $y1 [expr {$t2 + 0.1}] $y2
    rect m4 $t1 [expr {$y1 - 0.2}] $t2 [expr {$y2 + 0.2}]
    rect via4 [expr {$t1 + 0.1}] [expr {$y1 + 0.1}] [expr {$t2 - 0.1}] [expr {$y2 - 0.1}]
    extend $net [expr {$y1 - 0.2}]
    extend $net [expr {$y2 + 0.2}]
}

decap::draw
