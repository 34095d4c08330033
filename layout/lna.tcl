# ============================================================================
# lna.tcl    Three gain stages with their common-centroid input group
# ============================================================================
#
# Sourced into a Magic session started with the kit's magicrc, it draws the
# cell lna and leaves it loaded.

if {![namespace exists draw]} {
    source [file join [file dirname [info script]] draw.tcl]
}

namespace eval lna {
    variable rail 6.0
}

# ---------------------------------------------------------------- group
# D A B C C B A D: M1 halves (A), M2 halves (B) and M3 halves (C) with one
# dummy at each end, all centred on one line. Each half carries its drain
# bar in the upper half of the fingers and its source bar in the lower
# half. Metal4 stubs rise to the tracks above the row or fall to SRC and
# the VSS rail below it. Returns the right end of the row and the middle
# of the gap after the first B.
#
# The M1 and M3 halves are split devices, which cuts the drain to source
# coupling at Y and OUTP. The M2 halves keep full Metal2 on every finger,
# because the load this leaves on OUTN delays OUTN about as much as the
# rest of the wiring at Y and OUTP delays OUTP. Splitting them too widens
# the phase error by about 1.2 deg.

proc lna::group {x0 centre tracks src} {
    set parts {
        D  5.0  2 {}    {}    {}
        A  5.0 10 X     Y     VSS
        B  4.9 20 X     OUTN  VSS
        C  6.0  8 Y     OUTP  SRC
    }
    set order {D A B C C B A D}
    set gap 0.6
    set x $x0
    set index 0
    foreach part $order {
        set k [lsearch -exact $parts $part]
        lassign [lrange $parts [expr {$k + 1}] [expr {$k + 5}]] w nf gatenet drainnet sourcenet
        set mirror [expr {$index >= 4}]
        set name [string tolower "m$part$index"]
        set y [expr {$centre - ($w + 2.1) / 2.0}]
        set device [draw::mos $name nmos $w 0.2 $nf $x $y mirror $mirror split [expr {$part in {A C}}]]
        if {abs([dict get $device centre] - $centre) > 0.006} {
            error "$name centred at [dict get $device centre], not $centre"
        }
        lassign [dict get $device box] bx1 by1 bx2 by2
        if {$part eq "D"} {
            dummy $device
        } else {
            half $device $gatenet $drainnet $sourcenet $tracks $src $mirror
        }
        if {$index == 2} {set between [expr {$bx2 + $gap / 2.0}]}
        set x [expr {$bx2 + $gap}]
        incr index
    }
    return [list [expr {$x - $gap}] $between]
}

# Track heights by net
proc lna::track {tracks net} {
    return [dict get $tracks $net]
}

# Via3 on a bar at X and a Metal4 stub from it to the heights Y1 to Y2
proc lna::stub {net x bar1 bar2 y1 y2} {
    draw::wire $net via3 [expr {$x - 0.3}] $bar1 [expr {$x + 0.3}] $bar2
    draw::wire $net m4 [expr {$x - 0.5}] [expr {min($bar1, $y1)}] [expr {$x + 0.5}] [expr {max($bar2, $y2)}]
}

proc lna::half {device gatenet drainnet sourcenet tracks src mirror} {
    variable rail
    set c [dict get $device centre]
    set half [dict get $device half]
    set g [dict get $device gate]
    set fingers [dict get $device fingers]
    set drains [dict get $device drains]
    set sources [dict get $device sources]
    lassign [dict get $device box] bx1 - bx2 -
    set width [expr {$bx2 - $bx1}]
    set sign [expr {$mirror ? -1.0 : 1.0}]
    set ox [dict get $device ox]

    # gate bar on every finger
    foreach x $fingers {draw::via2 $x [expr {$g - 0.145}] [expr {$g + 0.145}]}
    set gx1 [expr {[tcl::mathfunc::min {*}$fingers] - 0.15}]
    set gx2 [expr {[tcl::mathfunc::max {*}$fingers] + 0.15}]
    draw::wire $gatenet m3 $gx1 [expr {$g - 0.25}] $gx2 [expr {$g + 0.25}]

    # drain and source bars
    set top [expr {$c + $half - 0.2}]
    foreach x $drains {draw::via2 $x [expr {$c + 0.4}] [expr {$top - 0.1}]}
    draw::wire $drainnet m3 [expr {[tcl::mathfunc::min {*}$drains] - 0.11}] [expr {$c + 0.3}] \
        [expr {[tcl::mathfunc::max {*}$drains] + 0.11}] $top
    set xs $sources
    if {$sourcenet eq "VSS"} {lappend xs [dict get $device ringx]}
    foreach x $xs {draw::via2 $x [expr {2.0 * $c - $top + 0.1}] [expr {$c - 0.4}]}
    draw::wire $sourcenet m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.11}] [expr {2.0 * $c - $top}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.11}] [expr {$c - 0.3}]

    # stubs: gate and two drains up, three sources down
    set xg [expr {$ox - $sign * 0.2 * $width}]
    lassign [track $tracks $gatenet] t1 t2
    stub $gatenet $xg [expr {$g - 0.25}] [expr {$g + 0.25}] $t1 $t2
    draw::wire $gatenet via3 [expr {$xg - 0.3}] $t1 [expr {$xg + 0.3}] $t2
    lassign [track $tracks $drainnet] t1 t2
    foreach share {0.1 0.3} {
        set xd [expr {$ox + $sign * $share * $width}]
        stub $drainnet $xd [expr {$c + 0.3}] $top $t1 $t2
        draw::wire $drainnet via3 [expr {$xd - 0.3}] $t1 [expr {$xd + 0.3}] $t2
    }
    if {$sourcenet eq "VSS"} {
        foreach share {-0.3 0.0 0.3} {
            stub VSS [expr {$ox + $share * $width}] [expr {2.0 * $c - $top}] [expr {$c - 0.3}] [expr {$rail - 0.5}] $rail
        }
    } else {
        lassign $src s1 s2
        foreach share {-0.2 0.0 0.2} {
            set xs [expr {$ox + $share * $width}]
            stub $sourcenet $xs [expr {2.0 * $c - $top}] [expr {$c - 0.3}] $s1 $s2
            draw::wire $sourcenet via3 [expr {$xs - 0.3}] $s1 [expr {$xs + 0.3}] $s2
        }
        # guard ring of the degenerated half straight down to the rail
        set y [dict get $device gatelow]
        set rx [dict get $device ringx]
        draw::via2 $rx [expr {$y - 0.145}] [expr {$y + 0.145}]
        draw::wire VSS m3 [expr {$rx - 0.4}] [expr {$y - 0.25}] [expr {$rx + 0.4}] [expr {$y + 0.25}]
        stub VSS $rx [expr {$y - 0.25}] [expr {$y + 0.25}] [expr {$rail - 0.5}] $rail
    }
}

# Dummy: gate, drain, source and ring on one Metal3 plate, down to the rail
proc lna::dummy {device} {
    variable rail
    set c [dict get $device centre]
    set half [dict get $device half]
    set g [dict get $device gate]
    set fingers [dict get $device fingers]
    set columns [concat [dict get $device drains] [dict get $device sources] [list [dict get $device ringx]]]
    foreach x $fingers {draw::via2 $x [expr {$g - 0.145}] [expr {$g + 0.145}]}
    foreach x $columns {draw::via2 $x [expr {$c - $half + 0.2}] [expr {$c + $half - 0.2}]}
    set x1 [expr {[tcl::mathfunc::min {*}$columns] - 0.11}]
    set x2 [expr {[tcl::mathfunc::max {*}$columns] + 0.11}]
    draw::wire VSS m3 $x1 [expr {$c - $half + 0.1}] $x2 [expr {$g + 0.25}]
    set ox [dict get $device ox]
    stub VSS $ox [expr {$c - $half + 0.1}] [expr {$g + 0.25}] [expr {$rail - 0.5}] $rail
}

# Metal3 to Metal5 to TopMetal1 at X on a track, and TopMetal1 down to the
# cell's lower edge
proc lna::exit {net x y1 y2} {
    draw::wire $net via3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    draw::wire $net m4 [expr {$x - 0.6}] [expr {$y1 - 0.3}] [expr {$x + 0.6}] [expr {$y2 + 0.3}]
    draw::wire $net via4 [expr {$x - 0.4}] [expr {$y1 - 0.2}] [expr {$x + 0.4}] [expr {$y2 + 0.2}]
    draw::wire $net m5 [expr {$x - 0.7}] [expr {$y1 - 0.4}] [expr {$x + 0.7}] [expr {$y2 + 0.4}]
    draw::wire $net via5 [expr {$x - 0.4}] [expr {$y1 - 0.3}] [expr {$x + 0.4}] [expr {$y2 + 0.3}]
    draw::wire $net m6 [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] [expr {$y2 + 0.8}]
}

# ---------------------------------------------------------------- rails

proc lna::rail {net y1 y2 width} {
    draw::wire $net m3 0 $y1 $width $y2
    draw::wire $net m5 0 $y1 $width $y2
    draw::wire $net via3 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
    draw::wire $net via4 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
}

# ---------------------------------------------------------------- the cell

proc lna::draw {} {
    variable rail
    draw::start lna

    # ------------------------------------------------------------ fields
    # Column I1 (reference and amplifier), field F1, column I2 (start-up,
    # enable, detector and RZ), field F2, column I3 (MP1, MBOOST, RF, RB),
    # field F3, the group, field F4, column S (stage loads and enables),
    # field F5, from left to right.
    set i1 2.0

    # F1: column I1 signals and rails, then the source rails of I2
    set x 14.5
    foreach name {VGN NB NRS NT NO1 VGP} {
        draw::trunk $name.1 $x [expr {$x + 0.6}] $name
        set x [expr {$x + 1.4}]
    }
    foreach name {VSS.1 VDD.1 VSS.2 VDD.2} {
        draw::trunk $name $x [expr {$x + 2.0}] [lindex [split $name .] 0]
        set x [expr {$x + 2.8}]
    }
    set i2 [expr {$x + 0.2}]

    # F2: column I2 drains and gates. MPULL and MDL, at the foot of the
    # column, reach on under the field and under column I3.
    set x [expr {$i2 + 5.0}]
    foreach name {NT VGN VGP VZ SU ENV ENB DET DETB X} {
        draw::trunk $name.2 $x [expr {$x + 0.6}] $name
        set x [expr {$x + 1.3}]
    }
    set i3 [expr {$x + 0.8}]

    # F3: column I3 and the left ends of the X and Y tracks, right of MP1
    set x [expr {$i3 + 19.9 + 0.9}]
    foreach {name width} {VDD 2.0 VSS 1.2 GP1 0.6 VGP 0.6 DETB 0.6 X 1.0 Y 1.0} {
        draw::trunk $name.3 $x [expr {$x + $width}] $name
        set x [expr {$x + $width + 0.8}]
    }
    set gx [expr {$x + 0.6}]

    # ------------------------------------------------------------ group
    set centre 12.05
    set tracks [dict create X {17.0 18.0} Y {18.6 19.8} OUTN {20.4 21.8} OUTP {22.4 23.8}]
    set src {6.6 7.6}
    lassign [group $gx $centre $tracks $src] gend between
    set middle [expr {($gx + $gend) / 2.0}]
    set bc [expr {$middle - $between}]

    # F4: right ends of the tracks and column S drains and gates
    set x [expr {$gend + 1.4}]
    foreach {name width} {X 1.0 Y 1.2 OUTN 1.4 OUTP 1.4 SRC 1.2 ENV 0.6 ENB2 0.6 ENB3 0.6} {
        draw::trunk $name.4 $x [expr {$x + $width}] $name
        set x [expr {$x + $width + 0.8}]
    }
    set s [expr {$x + 1.2}]

    # tracks: X and Y reach both fields, OUTN and OUTP the right one
    draw::bar X.3 $gx {*}[track $tracks X]
    draw::bar X.4 $gx {*}[track $tracks X]
    draw::bar Y.3 $gx {*}[track $tracks Y]
    draw::bar Y.4 $gx {*}[track $tracks Y]
    draw::bar OUTN.4 $gx {*}[track $tracks OUTN]
    draw::bar OUTP.4 $gx {*}[track $tracks OUTP]
    draw::bar SRC.4 $gx {*}$src

    # ------------------------------------------------------------ column I1
    set y 8.5
    set d [draw::mos mref nmos 5 0.2 4 $i1 $y]
    set c [dict get $d centre]
    set h [expr {[dict get $d half] - 0.2}]
    draw::gate $d VGN.1
    draw::columns $d drains VGN.1 [expr {$c + 0.3}] [expr {$c + $h}]
    draw::columns $d sources VSS.1 [expr {$c - $h}] [expr {$c - 0.3}] 1
    set y [expr {[lindex [dict get $d box] 3] + 1.2}]

    set d [draw::mos mbeta nmos 5 0.2 16 $i1 $y]
    set c [dict get $d centre]
    draw::gate $d VGN.1
    draw::columns $d drains NB.1 [expr {$c + 0.3}] [expr {$c + $h}]
    draw::columns $d sources NRS.1 [expr {$c - $h}] [expr {$c - 0.3}]
    draw::ring_side $d VSS.1
    set y [expr {[lindex [dict get $d box] 3] + 1.2}]

    set r [draw::rppd rs 8 6.65 $i1 $y]
    draw::head $r head NRS.1
    draw::head $r foot VSS.1 1
    set y [expr {[lindex [dict get $r box] 3] + 1.2}]

    foreach {name drain gatenet} {moa NO1 NB mob VGP VGN} {
        set d [draw::mos $name nmos 5 0.5 2 $i1 $y]
        set c [dict get $d centre]
        set h [expr {[dict get $d half] - 0.2}]
        draw::gate $d $gatenet.1
        draw::columns $d drains $drain.1 [expr {$c + 0.3}] [expr {$c + $h}]
        draw::columns $d sources NT.1 [expr {$c - $h}] [expr {$c - 0.3}]
        draw::ring_side $d VSS.1
        set y [expr {[lindex [dict get $d box] 3] + 1.2}]
    }

    foreach {name drain nf} {mpa VGN 6 mpb NB 6} {
        set d [draw::mos $name pmos 4 0.2 $nf $i1 $y]
        set c [dict get $d centre]
        set h [expr {[dict get $d half] - 0.2}]
        draw::gate $d VGP.1
        draw::columns $d drains $drain.1 [expr {$c + 0.3}] [expr {$c + $h}]
        draw::columns $d sources VDD.1 [expr {$c - $h}] [expr {$c - 0.3}] 1
        set y [expr {[lindex [dict get $d box] 3] + 1.2}]
    }

    foreach {name drain} {moc NO1 mod VGP} {
        set d [draw::mos $name pmos 4 0.5 1 $i1 $y]
        set c [dict get $d centre]
        set h [expr {[dict get $d half] - 0.2}]
        draw::gate_pads $d
        draw::gate $d NO1.1
        draw::columns $d drains $drain.1 [expr {$c + 0.3}] [expr {$c + $h}]
        draw::columns $d sources VDD.1 [expr {$c - $h}] [expr {$c - 0.3}] 1
        set y [expr {[lindex [dict get $d box] 3] + 1.2}]
    }

    set tops [list $y]

    # ------------------------------------------------------------ column I2
    # mirrored single fingers: drain and gate bars right, source bar left
    set y 8.5
    foreach {name type w l drain gatenet source} {
        mpull  nmos 0.15 40   SU   ENV  VSS
        mdl    pmos 0.15 20   DET  ENB  VDD
        mot    nmos 4    0.2  NT   VGN  VSS
        msense pmos 0.3  0.5  SU   VGP  VDD
        msu    pmos 1    0.13 VGN  SU   VDD
        mensu  pmos 0.3  0.13 SU   ENV  VDD
        menp   pmos 1    0.13 VGP  ENV  VDD
        menn   nmos 1    0.13 VGN  ENB  VSS
        menx   nmos 2    0.13 X    ENB  VSS
        mdet   nmos 0.5  0.2  DET  X    VSS
        mdoff  nmos 0.3  0.13 DET  ENB  VSS
        mdinp  pmos 0.5  0.13 DETB DET  VDD
        mdinn  nmos 0.3  0.13 DETB DET  VSS
        menbp  pmos 0.5  0.13 ENB  ENV  VDD
        menbn  nmos 0.3  0.13 ENB  ENV  VSS
    } {
        lassign [draw::single $name $type $w $l $i2 $y $drain.2 $gatenet.2 $source.2] d y
    }
    set r [draw::rppd rz 2 7.7 $i2 $y]
    draw::head $r head VZ.2
    draw::head $r foot VGP.2
    draw::resistor_ring $r VSS.2
    set y [expr {[lindex [dict get $r box] 3] + 1.2}]
    lappend tops $y

    # ------------------------------------------------------------ column I3
    set y 25.5
    foreach {name w l nf gatenet} {mp1 4 0.2 30 GP1.3 mboost 3 0.13 2 DETB.3} {
        set d [draw::mos $name pmos $w $l $nf $i3 $y split 1]
        set c [dict get $d centre]
        set h [expr {[dict get $d half] - 0.2}]
        draw::gate $d $gatenet
        draw::columns $d drains Y.3 [expr {$c + 0.3}] [expr {$c + $h}]
        draw::columns $d sources VDD.3 [expr {$c - $h}] [expr {$c - 0.3}] 1
        set y [expr {[lindex [dict get $d box] 3] + 1.2}]
    }

    set r [draw::rppd rf 4 3.19 $i3 $y]
    draw::head $r head Y.3 0 1
    draw::head $r foot X.3 0 1
    draw::resistor_ring $r VSS.3
    set y [expr {[lindex [dict get $r box] 3] + 1.2}]

    set r [draw::rppd rb 0.5 26.65 $i3 $y]
    draw::head $r head VGP.3
    draw::head $r foot GP1.3
    draw::resistor_ring $r VSS.3
    set y [expr {[lindex [dict get $r box] 3] + 1.2}]
    lappend tops $y

    # ------------------------------------------------------------ column S
    # rails on the right in F5, signals on the left in F4
    set right [expr {$s + 12.6}]
    draw::trunk VDD.5 $right [expr {$right + 3.0}] VDD
    draw::trunk VSS.5 [expr {$right + 3.8}] [expr {$right + 6.8}] VSS
    set width [expr {$right + 8.8}]

    set y 25.5
    foreach {name w l low high} {rdeg 10 0.88 SRC VSS rl3 8 2.14 OUTP VDD rl2 10 3.3 OUTN VDD} {
        set r [draw::rppd $name $w $l $s $y]
        draw::head $r foot $low.4 0 1
        draw::head $r head $high.5 0 1
        draw::resistor_ring $r VSS.5
        set y [expr {[lindex [dict get $r box] 3] + 1.2}]
    }
    foreach {name type w l drain gatenet source} {
        menin3 nmos 1   0.13 Y    ENB3 VSS
        menbn3 nmos 0.3 0.13 ENB3 ENV  VSS
        menbp3 pmos 0.5 0.13 ENB3 ENV  VDD
        menin2 nmos 1   0.13 X    ENB2 VSS
        menbn2 nmos 0.3 0.13 ENB2 ENV  VSS
        menbp2 pmos 0.5 0.13 ENB2 ENV  VDD
    } {
        lassign [draw::single $name $type $w $l $s $y $drain.4 $gatenet.4 $source.5 0] d y
    }
    lappend tops $y

    # ------------------------------------------------------------ capacitors
    # CCOMP1 and CCOMP2 sit over column I1 and field F1, CC, CDEG1 and
    # CDEG2 above the group, and CLAG above column S. Every plate leaves
    # sideways to a trunk beside it.
    set caps {}
    set cx [expr {$gx + 0.5}]
    set cy [expr {[lindex $tops end] + 1.0}]
    foreach {name size x y topnet bottomnet} [list \
            ccomp1 25.5 [expr {$i1 + 1.0}]  10.0 VZ   VDD \
            ccomp2 25.5 [expr {$i1 + 1.0}]  38.7 VZ   VDD \
            cc     26.0 $cx                 26.5 X    GP1 \
            cdeg1  25.5 [expr {$cx + 29.2}] 26.5 SRC  VSS \
            cdeg2  25.5 $cx                 55.7 SRC  VSS \
            clag   10.5 [expr {$s - 0.5}]   $cy  OUTN VSS] {
        dict set caps $name [draw::cap $name $size $size $x $y $topnet $bottomnet]
    }
    foreach {name top bottom} {
        ccomp1 VZ.2   VDD.2
        ccomp2 VZ.2   VDD.2
        cc     X.3    GP1.3
        cdeg1  SRC.4  VSS.5
        cdeg2  SRC.4  VSS.5
        clag   OUTN.4 VSS.5
    } {
        set cap [dict get $caps $name]
        set y [expr {[dict get $cap y1] + 3.0}]
        draw::cap_top_side $cap $top $y [expr {$y + 2.0}]
        set y [expr {[dict get $cap y2] - 5.0}]
        draw::cap_bottom_side $cap $bottom $y [expr {$y + 2.0}]
    }
    foreach cap [dict values $caps] {lappend tops [expr {[dict get $cap y2] + 1.0}]}

    # ------------------------------------------------------------ straps
    # Metal5 lanes above the devices and capacitors, 2 um each
    set devices [tcl::mathfunc::max {*}$tops]
    set lane {}
    for {set k 0} {$k < 5} {incr k} {
        set y1 [expr {$devices + 0.6 + 2.6 * $k}]
        lappend lane [list $y1 [expr {$y1 + 2.0}]]
    }
    draw::strap {X.2 X.3} {*}[lindex $lane 0]
    draw::strap {VGP.1 VGP.2 VGP.3} {*}[lindex $lane 1]
    draw::strap {VGN.1 VGN.2} {*}[lindex $lane 2]
    draw::strap {DETB.2 DETB.3} {*}[lindex $lane 2]
    draw::strap {ENV.2 ENV.4} {*}[lindex $lane 3] 0.0
    draw::strap {NT.1 NT.2} {*}[lindex $lane 4]
    set top [expr {[lindex $lane end 1] + 1.0}]

    # ------------------------------------------------------------ rails
    # Every VDD trunk rises to the upper rail and every VSS trunk falls to
    # the lower one.
    set height [expr {$top + $rail}]
    rail VSS 0.0 $rail $width
    rail VDD $top $height $width
    foreach name {VDD.1 VDD.2 VDD.3 VDD.5} {draw::extend $name [expr {$top + 1.0}]}
    foreach name {VSS.1 VSS.2 VSS.3 VSS.5} {draw::extend $name [expr {$rail - 1.0}]}
    draw::trunks

    # ------------------------------------------------------------ ports
    # RFIN leaves at the group's centre, OUTN and OUTP at the gaps between
    # the B and C halves, all on TopMetal1 down to the lower edge.
    exit X $middle {*}[track $tracks X]
    exit OUTN [expr {$middle - $bc}] {*}[track $tracks OUTN]
    exit OUTP [expr {$middle + $bc}] {*}[track $tracks OUTP]
    draw::check 0.21

    draw::port RFIN m6 [expr {$middle - 1.0}] 0.0 [expr {$middle + 1.0}] 2.0 1
    draw::port OUTP m6 [expr {$middle + $bc - 1.0}] 0.0 [expr {$middle + $bc + 1.0}] 2.0 2
    draw::port OUTN m6 [expr {$middle - $bc - 1.0}] 0.0 [expr {$middle - $bc + 1.0}] 2.0 3
    draw::port VDD m5 0.0 $top 2.0 $height 4
    draw::port VSS m5 0.0 0.0 2.0 $rail 5
    lassign [lindex $lane 3] e1 e2
    draw::port ENV m5 0.0 $e1 1.0 $e2 6
    lassign [track $tracks Y] y1 y2
    draw::port Y m3 [expr {$middle - 1.0}] $y1 [expr {$middle + 1.0}] $y2 7

    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "lna: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

lna::draw
