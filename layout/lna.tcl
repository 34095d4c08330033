# ============================================================================
# lna.tcl    Three gain stages around one common-centroid group
# ============================================================================

if {![namespace exists draw]} {
    source [file join [file dirname [info script]] draw.tcl]
}

namespace eval lna {
    variable rail 6.0

    # Common-centroid group: M1 (A), M2 (B) and M3 (C), each split into two
    # halves, placed A B C C B A in one ring. Every half sits between two
    # dummy fingers in its own diffusion, with its sources on both ends.
    #   part  device  w      nf  gate  drain  source
    variable group {
        A     m1      5.0    10  X     Y      VSS
        B     m2      4.75   20  X     OUTN   VSS
        C     m3      7.5    8   G3    OUTP   SRC
    }
    variable order {A B C C B A}

    # Column I1, bottom up: replica reference and its amplifier
    #   name   type  w     l      nf  gate  drain  source  ring
    variable reference {
        mref   nmos  5     0.2    4   VGN   VGN    VSS     ring
        mbeta  nmos  5     0.2    16  VGN   NB     NRS     VSS
        rs     rppd  8     6.65   1   -     NRS    VSS     foot
        moa    nmos  5     0.5    2   NB    NO1    NT      VSS
        mob    nmos  5     0.5    2   VGN   VGP    NT      VSS
        mpa    pmos  4     0.2    6   VGP   VGN    VDD     ring
        mpb    pmos  4     0.2    6   VGP   NB     VDD     ring
        moc    pmos  4     0.5    1   NO1   NO1    VDD     ring
        mod    pmos  4     0.5    1   NO1   VGP    VDD     ring
    }

    # Column I2, bottom up: start-up, enable, detector and RZ. Single
    # fingers are mirrored, with drain and gate bars on the right.
    variable startup {
        mpull  nmos  0.15  40     1   ENV   SU     VSS     -
        mdl    pmos  0.15  20     1   ENB   DET    VDD     -
        mot    nmos  4     0.2    1   VGN   NT     VSS     -
        msense pmos  0.3   0.5    1   VGP   SU     VDD     -
        msu    pmos  1     0.13   1   SU    VGN    VDD     -
        mensu  pmos  0.3   0.13   1   ENV   SU     VDD     -
        menp   pmos  1     0.13   1   ENV   VGP    VDD     -
        menn   nmos  1     0.13   1   ENB   VGN    VSS     -
        menx   nmos  2     0.13   1   ENB   X      VSS     -
        mdet   nmos  0.5   0.2    1   X     DET    VSS     -
        mdoff  nmos  0.3   0.13   1   ENB   DET    VSS     -
        mdinp  pmos  0.5   0.13   1   DET   DETB   VDD     -
        mdinn  nmos  0.3   0.13   1   DET   DETB   VSS     -
        menbp  pmos  0.5   0.13   1   ENV   ENB    VDD     -
        menbn  nmos  0.3   0.13   1   ENV   ENB    VSS     -
        rz     rppd  2     7.7    1   -     VZ     VGP     VSS
    }

    # Column I3, bottom up: MP1, MBOOST and the feedback and bias resistors
    variable input {
        mp1    pmos  4     0.2    30  GP1   Y      VDD     ring
        mboost pmos  3     0.13   2   DETB  Y      VDD     ring
        rf     rppd  4     3.19   1   -     Y      X       VSS
        rb     rppd  0.5   26.65  1   -     VGP    GP1     VSS
    }

    # Column S, bottom up: RL3 under the tracks, then degeneration, RL2,
    # MR3 and the stages' enables. Rails run on field F5, the other nets on
    # field F4.
    variable foot {
        rl3    rppd  8     3.62   1   -     VDD    OUTP    VSS
    }
    variable loads {
        rdeg   rppd  10    2.45   1   -     VSS    SRC     VSS
        rl2    rppd  10    4.0    1   -     VDD    OUTN    VSS
        mr3    nmos  4     0.2    1   Y     PB3    VSS     -
        menin3 nmos  1     0.13   1   ENB3  Y      VSS     -
        meng3  nmos  1     0.13   1   ENB3  G3     VSS     -
        menbn3 nmos  0.3   0.13   1   ENV   ENB3   VSS     -
        menbp3 pmos  0.5   0.13   1   ENV   ENB3   VDD     -
        menin2 nmos  1     0.13   1   ENB2  X      VSS     -
        menbn2 nmos  0.3   0.13   1   ENV   ENB2   VSS     -
        menbp2 pmos  0.5   0.13   1   ENV   ENB2   VDD     -
    }

    # Column B, bottom up: the replica bias of G3
    variable bias {
        mrd3   nmos  3     0.2    2   GB3   GB3    SR3     VSS
        rdr3   rppd  2     10.33  1   -     SR3    VSS     VSS
        mpb3   pmos  10    1.0    4   PB3   GB3    VDD     ring
        mpa3   pmos  10    1.0    4   PB3   PB3    VDD     ring
        rb3    rppd  0.5   26.65  1   -     G3     GB3     VSS
    }

    # Trim bias between RL3 and the loads of column S
    variable trimbias {
        mpq    pmos  5     1.0    2   PB3   VQB    VDD     ring
        mqb    nmos  1.28  0.29   1   VQB   VQB    VSS     -
    }

    # Column T2, bottom up: the switches to OUTP, CQP and CQN, and the
    # switches to OUTN. Column T1: two inverters, the devices on GQP with
    # their bias resistor, those on GQN with theirs, and two inverters.
    # Each bit's device is one finger 2^i units wide on its drain Q<i>, so
    # that GQP and GQN stay short: their load on OUTP and OUTN through CQP
    # and CQN costs gain at the top of the band.
    variable low_switches {}
    variable high_switches {}
    set on_gqp {rqp rppd 0.5 10 1 - VQB GQP VSS}
    set on_gqn {}
    set below {}
    set above {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set w [expr {0.16 * (1 << $bit)}]
        lappend low_switches \
            msp$bit  nmos 2.0  0.13 1  TRIM$bit   OUTP       Q$bit VSS
        lappend high_switches \
            msn$bit  nmos 2.0  0.13 1  TRIMB$bit  OUTN       Q$bit VSS
        lappend on_gqp \
            mqp$bit  nmos $w   0.29 1  GQP        Q$bit      VSS  -
        lappend on_gqn \
            mqn$bit  nmos $w   0.29 1  GQN        Q$bit      VSS  -
        lappend [expr {$bit < 2 ? "below" : "above"}] \
            mtip$bit pmos 0.5  0.13 1  TRIM$bit   TRIMB$bit  VDD  - \
            mtin$bit nmos 0.3  0.13 1  TRIM$bit   TRIMB$bit  VSS  -
    }
    lappend on_gqn rqn rppd 0.5 10 1 - VQB GQN VSS
    variable pairs [list {*}$below {*}$on_gqp {*}$on_gqn {*}$above]
    unset bit w on_gqp on_gqn below above

    # Capacitors, with the trunks of their top and bottom plates. Each
    # place is a column and a height: I1 at its foot, GROUP over the group,
    # S over column S, T between the switches of column T2.
    #   name    size  column  x     y      top     bottom
    variable capacitors {
        ccomp1  25.5  I1      1.0   10.0   VZ.2    VDD.2
        ccomp2  25.5  I1      1.0   38.7   VZ.2    VDD.2
        cc      26.0  GROUP   0.5   0.0    X.3     GP1.3
        cc3a    26.0  GROUP   29.2  0.0    Y.4     G3.4
        cdeg    19.0  GROUP   0.5   29.2   SRC.3   VSS.3
        cc3b    26.0  GROUP   29.2  29.2   Y.4     G3.4
        clag    14.5  S       -0.5  0.0    OUTN.4  VSS.5
        cqp     18.0  T       2.0   0.0    OUTP.6  GQP.12b
        cqn     18.0  T       2.0   21.0   OUTN.6  GQN.12b
    }
}

# ---------------------------------------------------------------- columns
# Draw the rows of TABLE upwards from Y at X and return the height above
# them. Each signal net goes to its trunk in the first of the fields SIGNAL
# that holds one, and each rail likewise in RAILS. Resistors 8 um wide and
# more carry a stage's current, so their heads get 3 um bars.

proc lna::column {table x y signal rails {mirror 1}} {
    foreach {name type w l nf gatenet drain source ring} $table {
        foreach var {gatenet drain source ring} {
            set net [set $var]
            if {$net in {- ring foot}} {continue}
            set fields [expr {$net in {VDD VSS} ? $rails : $signal}]
            set field [lindex $fields 0]
            foreach candidate $fields {
                if {[dict exists $draw::trunks $net.$candidate]} {
                    set field $candidate
                    break
                }
            }
            set $var $net.$field
        }
        set bulk $ring
        if {$ring eq "-"} {set bulk {}}
        if {$type eq "rppd" && $w >= 8} {
            set y [expr {$y + 2.1}]
            set device [draw::resistor $name $w $l $x $y $source $drain $ring 3.0]
            set y [expr {[lindex [dict get $device box] 3] + 3.3}]
            continue
        } elseif {$type eq "rppd"} {
            set device [draw::resistor $name $w $l $x $y $source $drain $ring [expr {$w >= 4}]]
        } elseif {$w < 0.58 && $nf > 1} {
            # No Via1 fits between the gate contacts of fingers this
            # narrow, so each finger is a device of its own.
            for {set k 1} {$k <= $nf} {incr k} {
                lassign [draw::single ${name}_$k $type $w $l $x $y $drain $gatenet $source $mirror $bulk] device y
            }
            continue
        } elseif {$ring eq "-" || ($nf == 1 && $w < 1.5)} {
            lassign [draw::single $name $type $w $l $x $y $drain $gatenet $source $mirror $bulk] device y
            continue
        } else {
            # Fingers of 2 um and less leave too little Metal2 for bars 0.3 um
            # off the centre (a Via2 of 0.17 um at 2 um, less where a long
            # channel shortens the Metal2), so theirs start 0.11 um off it.
            set bars [expr {$w <= 2.0 ? {0.11 0.55} : {0.3 auto}}]
            # MP1's bars carry M1's whole current, 2.93 mA at
            # ss_hot_fastpass, so they start nearer the centre.
            if {$name eq "mp1"} {set bars {0.15 auto}}
            set split [expr {$name in {mp1 mboost}}]
            set device [draw::row $name $type $w $l $nf $x $y $gatenet $drain $source $ring $bars split $split]
        }
        set y [expr {[lindex [dict get $device box] 3] + 1.2}]
    }
    return $y
}

# ---------------------------------------------------------------- group
# Each island is a dummy finger, a half and a dummy finger in one diffusion,
# sharing the half's end columns. Even columns carry the source and its
# Metal2 in the lower half of the fingers, odd columns the drain and its
# Metal2 in the upper half. Returns the right end of the row, the middle of
# the gap after the first B and the ring's lower side.

proc lna::group {x0 centre tracks src} {
    variable group
    variable order
    variable rail
    set pitch 0.58
    set gap 1.0
    set x $x0
    set index 0
    set gaps {}
    foreach part $order {
        set k [lsearch -exact $group $part]
        lassign [lrange $group [expr {$k + 1}] [expr {$k + 6}]] device w nf gatenet drainnet sourcenet
        set name $device[expr {$index < 3 ? "a" : "b"}]
        set half [draw::mos $name nmos $w 0.2 $nf [expr {$x + (1 + $nf / 2.0) * $pitch}] $centre \
            centred 1 guard 0 split -1 botc 0]
        foreach {side at mirror} [list l 0.5 1 r [expr {$nf + 1.5}] 0] {
            set dummy [draw::mos $name$side nmos $w 0.2 1 [expr {$x + $at * $pitch}] $centre \
                centred 1 guard 0 split -1 topc 0 mirror $mirror]
            dummy $dummy $sourcenet [expr {$x + ($side eq "l" ? 0 : $nf + 2) * $pitch}]
        }
        island $half $gatenet $drainnet $sourcenet $tracks $src [expr {$index >= 3}]
        set x [expr {$x + ($nf + 2) * $pitch + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
        incr index
    }
    set right [expr {$x - $gap}]

    # one ring around the row, tied to the rail between islands
    set low $centre
    set high $centre
    foreach part [lsort -unique $order] {
        set k [lsearch -exact $group $part]
        set w [lindex $group [expr {$k + 2}]]
        set low [expr {min($low, $centre - $w / 2.0 - 1.0)}]
        set high [expr {max($high, $centre + $w / 2.0 + 1.0)}]
    }
    set low [expr {$low - 0.55}]
    set high [expr {$high + 0.55}]
    draw::ring [expr {$x0 - 1.0}] $low [expr {$right + 1.0}] $high
    foreach at [list [expr {$x0 - 0.5}] {*}[lrange $gaps 0 end-1] [expr {$right + 0.5}]] {
        draw::via2 $at [expr {$low - 0.1}] [expr {$low + 0.1}]
        draw::wire VSS m3 [expr {$at - 0.3}] [expr {$low - 0.25}] [expr {$at + 0.3}] [expr {$low + 0.25}]
        stub VSS $at [expr {$low - 0.25}] [expr {$low + 0.25}] [expr {$rail - 0.5}] $rail 0.3
    }
    return [list $right [lindex $gaps 1] $low $high]
}

# Via3 on a bar at X and a Metal4 stub from it to the heights Y1 to Y2
proc lna::stub {net x bar1 bar2 y1 y2 {half 0.5}} {
    draw::wire $net via3 [expr {$x - $half + 0.2}] $bar1 [expr {$x + $half - 0.2}] $bar2
    draw::wire $net m4 [expr {$x - $half}] [expr {min($bar1, $y1)}] [expr {$x + $half}] [expr {max($bar2, $y2)}]
}

# Stub to a track, with its Via3 there
proc lna::rise {net x bar1 bar2 track} {
    lassign $track t1 t2
    stub $net $x $bar1 $bar2 $t1 $t2
    draw::wire $net via3 [expr {$x - 0.3}] $t1 [expr {$x + 0.3}] $t2
}

proc lna::island {device gatenet drainnet sourcenet tracks src mirror} {
    variable rail
    set c [dict get $device centre]
    set top [expr {$c + [dict get $device half] - 0.2}]
    set g [dict get $device gate]
    set fingers [dict get $device fingers]
    set drains [dict get $device sources]
    set sources [dict get $device drains]
    lassign [dict get $device box] bx1 - bx2 -
    set width [expr {$bx2 - $bx1}]
    set ox [dict get $device ox]
    set sign [expr {$mirror ? -1.0 : 1.0}]

    # gate, drain and source bars
    foreach x $fingers {draw::via2 $x [expr {$g - 0.145}] [expr {$g + 0.145}]}
    draw::wire $gatenet m3 [expr {[tcl::mathfunc::min {*}$fingers] - 0.15}] [expr {$g - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$fingers] + 0.15}] [expr {$g + 0.25}]
    foreach x $drains {draw::via2 $x [expr {$c + 0.4}] [expr {$top - 0.1}]}
    draw::wire $drainnet m3 [expr {[tcl::mathfunc::min {*}$drains] - 0.11}] [expr {$c + 0.3}] \
        [expr {[tcl::mathfunc::max {*}$drains] + 0.11}] $top
    foreach x $sources {draw::via2 $x [expr {2.0 * $c - $top + 0.1}] [expr {$c - 0.4}]}
    draw::wire $sourcenet m3 [expr {[tcl::mathfunc::min {*}$sources] - 0.11}] [expr {2.0 * $c - $top}] \
        [expr {[tcl::mathfunc::max {*}$sources] + 0.11}] [expr {$c - 0.3}]

    # gate and two drain stubs up, three source stubs down
    rise $gatenet [expr {$ox - $sign * 0.3 * $width}] [expr {$g - 0.25}] [expr {$g + 0.25}] \
        [dict get $tracks $gatenet]
    foreach share {0.0 0.3} {
        rise $drainnet [expr {$ox + $sign * $share * $width}] [expr {$c + 0.3}] $top [dict get $tracks $drainnet]
    }
    foreach share {-0.3 0.0 0.3} {
        set x [expr {$ox + $share * $width}]
        if {$sourcenet eq "VSS"} {
            stub VSS $x [expr {2.0 * $c - $top}] [expr {$c - 0.3}] [expr {$rail - 0.5}] $rail
        } else {
            rise $sourcenet $x [expr {2.0 * $c - $top}] [expr {$c - 0.3}] $src
        }
    }
}

# Dummy finger, with gate contacts only below: its gate and outer column
# join the half's source bar on a Metal3 plate. The outer column is odd,
# so its Metal2 lies in the upper half.
proc lna::dummy {device net outer} {
    set c [dict get $device centre]
    set x [lindex [dict get $device fingers] 0]
    set low [dict get $device gatelow]
    set top [expr {$c + [dict get $device half] - 0.2}]
    draw::rect m2 [expr {$x - 0.1}] [expr {$low - 0.645}] [expr {$x + 0.1}] [expr {$low + 0.145}]
    draw::via2 $x [expr {$low - 0.55}] [expr {$low - 0.05}]
    draw::via2 $outer [expr {$c + 0.4}] [expr {$top - 0.1}]
    set shared [expr {2.0 * $x - $outer}]
    draw::wire $net m3 [expr {min($outer, $shared) - 0.11}] [expr {$low - 0.6}] \
        [expr {max($outer, $shared) + 0.11}] $top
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

proc lna::rail {net y1 y2 width} {
    draw::wire $net m3 0 $y1 $width $y2
    draw::wire $net m5 0 $y1 $width $y2
    draw::wire $net via3 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
    draw::wire $net via4 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
}

# ---------------------------------------------------------------- the cell

proc lna::draw {} {
    variable rail
    variable reference
    variable startup
    variable input
    variable foot
    variable loads
    variable bias
    variable trimbias
    variable low_switches
    variable high_switches
    variable pairs
    variable capacitors
    draw::start lna

    # ------------------------------------------------------------ fields
    # Column I1 (reference and amplifier), field F1, column I2 (start-up,
    # enable, detector and RZ), field F2, column I3 (MP1, MBOOST, RF, RB),
    # field F3, the group, field F4, column S (stage loads and enables),
    # field F5, field F6, column T2 (trim switches), field F12, column T1
    # (trim pairs), field F11, column B (G3 bias), field F10, from left to
    # right.
    set i1 2.0
    set x [draw::fields 14.5 {VGN.1 0.6 NB.1 0.6 NRS.1 0.6 NT.1 0.6 NO1.1 0.6 VGP.1 0.6}]
    set i2 [expr {[draw::fields $x {VSS.1 2.0 VDD.1 2.0 VSS.2 2.0 VDD.2 2.0}] + 0.2}]

    # MPULL and MDL, at the foot of column I2, reach on under F2 and I3.
    set x [draw::fields [expr {$i2 + 5.0}] {NT.2 0.6 VGN.2 0.6 VGP.2 0.6 VZ.2 0.6 SU.2 0.6 \
        ENV.2 0.6 ENB.2 0.6 DET.2 0.6 DETB.2 0.6 X.2 0.6} 0.7]
    set i3 [expr {$x + 0.8}]
    set x [draw::fields [expr {$i3 + 19.9 + 0.9}] {VDD.3 2.0 VSS.3 1.2 GP1.3 0.6 VGP.3 0.6 DETB.3 0.6 X.3 1.0 Y.3 2.0 SRC.3 0.6}]
    set gx [expr {$x + 1.6}]

    # ------------------------------------------------------------ group
    set centre 16.0
    set tracks {}
    foreach {name y1 y2} {G3 7.2 8.2 X 8.8 9.8 Y 10.4 12.0 OUTN 12.6 15.6 OUTP 16.2 17.6} {
        dict set tracks $name [list [expr {$centre + $y1}] [expr {$centre + $y2}]]
    }
    set src {6.25 7.65}
    lassign [group $gx $centre $tracks $src] gend between
    set middle [expr {($gx + $gend) / 2.0}]
    set bc [expr {$middle - $between}]

    # F4 clears the capacitors over the group.
    set capy [expr {[lindex [dict get $tracks OUTP] 1] + 2.7}]
    set f4 [expr {max($gend, $gx + 56.0) + 1.4}]
    set x [draw::fields $f4 {X.4 1.0 Y.4 1.2 OUTN.4 3.0 OUTP.4 1.4 SRC.4 1.2 ENV.4 0.6 ENB2.4 0.6 ENB3.4 0.6 \
        G3.4 0.6 PB3.4 0.6 VQB.4 0.6}]
    set s [expr {$x + 1.2}]

    # ------------------------------------------------------------ bias fields
    # RL3 at the foot of column S may be drawn up to twice as wide as it
    # is, so that a wrong width there is drawn and simulated rather than
    # refused by the wiring check.
    set right [expr {$s + 20.6}]
    draw::trunk VDD.5 $right [expr {$right + 4.0}] VDD
    draw::trunk VSS.5 [expr {$right + 4.8}] [expr {$right + 7.8}] VSS

    # ------------------------------------------------------------ trim fields
    # OUTP and OUTN reach the trim on two short Metal5 links from field
    # F4, at different heights, so that no long wire loads either output
    # and none runs beside the other. VSS.6 and VDD.6 lie between them.
    set x [draw::fields [expr {$right + 8.6}] {OUTP.6 0.6 VSS.6 1.0 VDD.6 1.0 OUTN.6 0.6}]
    set t2 [expr {$x + 0.2}]
    # Field F12 holds T2's trunks on the left and T1's on the right, so
    # that the two columns' bars never meet. Q<3:0>, TRIM<3:0> and
    # TRIMB<3:0> have one trunk on each side.
    set fields {}
    foreach side {12 12b} {
        for {set bit 0} {$bit < 4} {incr bit} {lappend fields TRIM$bit.$side 0.6 TRIMB$bit.$side 0.6}
        for {set bit 0} {$bit < 4} {incr bit} {lappend fields Q$bit.$side 0.6}
    }
    set x [draw::fields [expr {$t2 + 21.5}] [list {*}$fields GQP.12b 0.6 GQN.12b 0.6 VQB.12b 0.6]]
    set t1 [expr {$x + 0.2}]

    set x [draw::fields [expr {$t1 + 5.0}] {VDD.11 1.0 VSS.11 1.0}]
    set b [expr {[draw::fields $x {VSS.b 1.0 VDD.b 1.0}] + 0.2}]
    set x [draw::fields [expr {$b + 9.0}] {GB3.10 0.6 SR3.10 0.6 PB3.10 0.6 G3.10 0.6}]
    set width [expr {$x + 0.7}]

    # tracks: X and Y reach both sides of the group, OUTN the right, and
    # OUTP and G3 run from the C halves to field F4.
    foreach name {X.3 X.4 Y.3 Y.4 OUTN.4} {
        draw::bar $name $gx {*}[dict get $tracks [lindex [split $name .] 0]]
    }
    foreach name {OUTP.4 G3.4} {
        draw::bar $name $between {*}[dict get $tracks [lindex [split $name .] 0]]
    }
    draw::bar SRC.3 $gx {*}$src
    draw::bar SRC.4 $gx {*}$src

    # ------------------------------------------------------------ columns
    set tops [list [column $reference $i1 8.5 1 1] [column $startup $i2 8.5 2 2] \
        [column $input $i3 25.5 3 3] [column $foot $s 7.2 4 5 0] [column $loads $s [expr {$capy - 1.0}] 4 5 0] \
        [column $bias $b 8.5 10 b]]
    set gap [column $trimbias $s [lindex $tops 3] 4 5 0]
    if {$gap > $capy - 1.0} {error "the trim's bias reaches [format %.2f $gap] um, over the loads of column S"}

    # Column T2 leaves room for CQP and CQN between its two stacks.
    set low [column $low_switches $t2 8.5 {6 12} 6]
    set high [column $high_switches $t2 [expr {$low + 42.0}] {6 12} 6]
    lappend tops $high [column $pairs $t1 8.5 12b 11 0]

    # ------------------------------------------------------------ capacitors
    # Every plate leaves sideways to a trunk beside it.
    set origins [dict create I1 [list $i1 0.0] GROUP [list $gx $capy] S [list $s [lindex $tops 4]] \
        T [list $t2 [expr {$low + 1.0}]]]
    foreach {name size column dx dy top bottom} $capacitors {
        lassign [dict get $origins $column] x0 y0
        set cap [draw::cap $name $size $size [expr {$x0 + $dx}] [expr {$y0 + $dy + ($column eq "S")}] \
            [lindex [split $top .] 0] [lindex [split $bottom .] 0]]
        set y [expr {[dict get $cap y1] + 3.0}]
        draw::cap_top_side $cap $top $y [expr {$y + 2.0}]
        set y [expr {[dict get $cap y2] - 5.0}]
        draw::cap_bottom_side $cap $bottom $y [expr {$y + 2.0}]
        lappend tops [expr {[dict get $cap y2] + 1.0}]
    }

    # ------------------------------------------------------------ straps
    # Metal5 lanes above the devices and capacitors, 2 um each
    set devices [tcl::mathfunc::max {*}$tops]
    set lane {}
    for {set k 0} {$k < 5} {incr k} {
        set y1 [expr {$devices + 0.6 + 2.6 * $k}]
        lappend lane [list $y1 [expr {$y1 + 2.0}]]
    }
    draw::strap {X.2 X.3} {*}[lindex $lane 0]
    draw::strap {G3.4 G3.10} {*}[lindex $lane 0]
    draw::strap {VGP.1 VGP.2 VGP.3} {*}[lindex $lane 1]
    draw::strap {VGN.1 VGN.2} {*}[lindex $lane 2]
    draw::strap {DETB.2 DETB.3} {*}[lindex $lane 2]
    draw::strap {ENV.2 ENV.4} {*}[lindex $lane 3] 0.0
    draw::strap {VQB.4 VQB.12b} {*}[lindex $lane 3]
    draw::strap {NT.1 NT.2} {*}[lindex $lane 4]
    draw::strap {PB3.4 PB3.10} {*}[lindex $lane 4]
    set top [expr {[lindex $lane end 1] + 1.0}]

    # ------------------------------------------------------------ rails
    # Every VDD trunk rises to the upper rail and every VSS trunk falls to
    # the lower one.
    set height [expr {$top + $rail}]
    rail VSS 0.0 $rail $width
    rail VDD $top $height $width
    foreach name {VDD.1 VDD.2 VDD.3 VDD.5 VDD.6 VDD.11 VDD.b} {draw::extend $name [expr {$top + 1.0}]}
    foreach name {VSS.1 VSS.2 VSS.3 VSS.5 VSS.6 VSS.11 VSS.b} {draw::extend $name [expr {$rail - 1.0}]}

    # TRIM<3:0> run on Metal5 from their trunks to the right edge, under
    # the columns, and join F12's two trunks of each bit on their way.
    # The two trunks of Q<3:0> and TRIMB<3:0> join above them. OUTP's
    # link to the trim crosses column S above RL3, and OUTN's under the
    # switches to OUTN.
    for {set bit 0} {$bit < 4} {incr bit} {
        set y1 [expr {$rail + 1.2 + 1.6 * $bit}]
        draw::strap [list TRIM$bit.12 TRIM$bit.12b] $y1 [expr {$y1 + 1.0}] {} $width
        foreach net {Q TRIMB} k {4 8} {
            set y1 [expr {$rail + 1.2 + 1.6 * ($bit + $k)}]
            draw::strap [list $net$bit.12 $net$bit.12b] $y1 [expr {$y1 + 1.0}]
        }
    }
    draw::strap {OUTP.4 OUTP.6} 20.0 21.0
    draw::strap {OUTN.4 OUTN.6} [expr {$low + 40.5}] [expr {$low + 41.5}]

    draw::trunks

    # ------------------------------------------------------------ ports
    # RFIN leaves at the group's centre, OUTN and OUTP at the gaps between
    # the B and C halves, all on TopMetal1 down to the lower edge.
    exit X $middle {*}[dict get $tracks X]
    exit OUTN [expr {$middle - $bc}] {*}[dict get $tracks OUTN]
    exit OUTP [expr {$middle + $bc}] {*}[dict get $tracks OUTP]
    draw::check 0.21

    draw::port RFIN m6 [expr {$middle - 1.0}] 0.0 [expr {$middle + 1.0}] 2.0 1
    draw::port OUTP m6 [expr {$middle + $bc - 1.0}] 0.0 [expr {$middle + $bc + 1.0}] 2.0 2
    draw::port OUTN m6 [expr {$middle - $bc - 1.0}] 0.0 [expr {$middle - $bc + 1.0}] 2.0 3
    draw::port VDD m5 0.0 $top 2.0 $height 4
    draw::port VSS m5 0.0 0.0 2.0 $rail 5
    lassign [lindex $lane 3] e1 e2
    draw::port ENV m5 0.0 $e1 1.0 $e2 6
    for {set bit 0} {$bit < 4} {incr bit} {
        set y1 [expr {$rail + 1.2 + 1.6 * $bit}]
        draw::port TRIM$bit m5 [expr {$width - 1.0}] $y1 $width [expr {$y1 + 1.0}] [expr {8 + $bit}]
    }
    lassign [dict get $tracks Y] y1 y2
    draw::port Y m3 [expr {$middle - 1.0}] $y1 [expr {$middle + 1.0}] $y2 7

    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "lna: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

lna::draw
