# ============================================================================
# decap.tcl    Active decap cell on its capacitor arrays
# ============================================================================

if {![namespace exists draw]} {
    source [file join [file dirname [info script]] draw.tcl]
}

namespace eval decap {
    namespace path ::draw

    # Column B, bottom up: the amplifier, its feedback and bias resistors,
    # and the copy of the reference's PMOS branch that holds the far end of
    # RB. A row's drain bar spans BARS above its centre and its source bar
    # as far below it.
    #   name   type  w     l      nf   gate  drain source ring   bars
    variable amplifier {
        mn     nmos  20    0.25   80   gn    out   vssb   vsub   {0.8 9.2}
        moff   nmos  2     0.13   1    enbb  out   vssb   vsub   {0.15 0.7}
        rfb    rppd  0.5   38.65  1    -     out   gn     vsub   -
        mp1    pmos  15    0.18   100  gp    out   vddb   ring   {0.8 6.8}
        mp2    pmos  15    0.18   100  gp    out   vddb   ring   {0.8 6.8}
        rb     rppd  0.5   5.566  1    -     pm    gp     vsub   -
        rrefb  rppd  1     14.63  1    -     vssb  nsb    vsub   -
        mpb    pmos  15    0.18   1    pm    pm    vddb   ring   {0.8 6.8}
    }

    # Beside RFB, MNB in four rows of 40 fingers of 5 um like MREFK. Wider
    # fingers move PM away from PB and raised MP's current by a fifth.
    # Beside RREFB, MENPB.
    variable branch {
        mnb1   nmos  5     0.5    40   nbb   pm    nsb    vsub   {0.3 2.2}
        mnb2   nmos  5     0.5    40   nbb   pm    nsb    vsub   {0.3 2.2}
        mnb3   nmos  5     0.5    40   nbb   pm    nsb    vsub   {0.3 2.2}
        mnb4   nmos  5     0.5    40   nbb   pm    nsb    vsub   {0.3 2.2}
    }
    variable pullup {
        menpb  pmos  2     0.13   1    enqb  pm    vddb   ring   {0.15 0.7}
    }

    # Column A, bottom up: the constant-gm reference, its start-up and the
    # enable inverters. MREFK is split into four rows of 40 fingers, and
    # the single fingers are mirrored, with their sources on the left.
    variable reference {
        mrefk1 nmos  5     0.5    40   nb    pb    ns     vsuba  {0.3 2.2}
        mrefk2 nmos  5     0.5    40   nb    pb    ns     vsuba  {0.3 2.2}
        mrefk3 nmos  5     0.5    40   nb    pb    ns     vsuba  {0.3 2.2}
        mrefk4 nmos  5     0.5    40   nb    pb    ns     vsuba  {0.3 2.2}
        mref   nmos  5     0.5    20   nb    nb    vssa   vsuba  {0.3 2.2}
        rref   rppd  1     14.63  1    -     ns    vssa   vsuba  -
        mpd    pmos  15    0.18   1    pb    pb    vddl   -      -
        mpm    pmos  15    0.18   1    pb    nb    vddl   -      -
        msns   nmos  2     0.5    1    nb    sense vssl   vsubl  -
        mspu   pmos  0.15  40     1    vssa  sense vddl   -      -
        msu    nmos  4     0.13   1    sense pb    su     vsuba  {0.25 1.6}
        msrst  pmos  0.5   0.13   1    enq   sense vddl   -      -
        msue   nmos  4     0.13   1    enq   su    vssl   vsubl  -
        men1p  pmos  1     0.13   1    en    enb   vddl   -      -
        men1n  nmos  1.5   0.13   1    en    enb   vssl   vsubl  -
        men2p  pmos  1     0.13   1    enb   enq   vddl   -      -
        men2n  nmos  1.5   0.13   1    enb   enq   vssl   vsubl  -
        menp   pmos  2     0.13   1    enq   pb    vddl   -      -
        menn   nmos  2     0.13   1    enb   nb    vssl   vsubl  -
    }
}

# ---------------------------------------------------------------- capacitors
# Unit plates of 27.18 um on a 28.98 um pitch. CINN and CINP take three
# columns by three rows each, CM three columns by six.

proc decap::capacitors {ax ay pitch} {
    foreach {name nx ny x y} [list \
            cinn 3 3 $ax $ay \
            cinp 3 3 $ax [expr {$ay + 3 * $pitch + 2.0}] \
            cm   3 6 [expr {$ax + 3 * $pitch}] $ay] {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w 27.18 l 27.18 nx $nx ny $ny
        place $name $x $y
    }
}

# RAIL joins the bottom plates on Metal5 and rises on both sides to
# TopMetal2. gn, gp and out leave the top plates at the array's edges and
# drop to their trunks beside the RAIL plates.
proc decap::plates {ax ay pitch width top} {
    set right [expr {$ax + $width}]

    # Metal5 bridges between plate columns and across the block gap
    for {set column 0} {$column < 5} {incr column} {
        set gap [expr {$ax + $column * $pitch + 28.38}]
        for {set row 0} {$row < 6} {incr row} {
            set mid [expr {$ay + $row * $pitch + 14.49 + ($column == 2 && $row >= 3 ? 1.0 : 0.0)}]
            rect m5 [expr {$gap - 0.5}] [expr {$mid - 2.0}] [expr {$gap + 1.1}] [expr {$mid + 2.0}]
        }
    }
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$ax + $column * $pitch + 3.0}]
        rect m5 $x [expr {$ay + 3 * $pitch - 0.6}] [expr {$x + 6.0}] [expr {$ay + 3 * $pitch + 2.6}]
    }

    # RAIL sides: Metal5, TopVia1, TopMetal1, TopVia2, TopMetal2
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
    foreach y [list [expr {$ay + 20.0}] [expr {$ay + 80.0}] [expr {$ay + 140.0}]] {
        rect m7 [expr {$ax - 6.0}] $y [expr {$right + 6.0}] [expr {$y + 20.0}]
    }

    # top-plate exits, below the array for gn and out, above it for gp and out
    set miller [expr {$ax + 3 * $pitch}]
    foreach {net x0 count edge bar1 bar2} [list \
            gn  $ax     3 $ay                     [expr {$ay - 3.6}] [expr {$ay - 1.0}] \
            out $miller 3 $ay                     [expr {$ay - 3.6}] [expr {$ay - 1.0}] \
            gp  $ax     3 $top                    [expr {$top + 1.0}] [expr {$top + 3.6}] \
            out $miller 3 [expr {$ay + 6 * $pitch}] [expr {$top + 1.0}] [expr {$top + 3.6}]] {
        exits $net $x0 $count $edge $bar1 $bar2 $pitch
    }
}

# TopMetal1 stubs from COUNT plate columns to a bar, then TopVia1, Metal5
# and Via4 onto the net's trunk
proc decap::exits {net x0 count edge bar1 bar2 pitch} {
    set stub 0.82
    set first [expr {$x0 + 14.19}]
    set last [expr {$x0 + ($count - 1) * $pitch + 14.19}]
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$x0 + $column * $pitch + 14.19}]
        rect m6 [expr {$x - $stub}] $edge [expr {$x + $stub}] [expr {$bar1 < $edge ? $bar1 : $bar2}]
    }
    lassign [span $net] t1 t2
    set x1 [expr {$net eq "out" ? $t1 - 1.0 : min($first - $stub, $t1 - 1.0)}]
    set x2 [expr {max($last + $stub, $t2 + 0.5)}]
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

# ---------------------------------------------------------------- stacks
# Place DEVICES bottom up from X Y and return the height free above them
proc decap::stack {x y devices} {
    variable placed
    foreach {name type w l nf gatenet drain source ring bars} $devices {
        if {$type eq "rppd"} {
            set device [resistor $name $w $l $x $y $source $drain $ring]
        } elseif {$bars eq "-"} {
            set bulk [expr {$ring eq "-" ? "" : $ring}]
            lassign [single $name $type $w $l $x $y $drain $gatenet $source 1 $bulk] device y
            dict set placed $name $device
            continue
        } else {
            set device [row $name $type $w $l $nf $x $y $gatenet $drain $source $ring $bars]
        }
        dict set placed $name $device
        set gap [expr {[regexp {^(mrefk|mnb)} $name] ? 1.2 : 1.6}]
        set y [expr {[lindex [dict get $device box] 3] + $gap}]
    }
    return $y
}

# ---------------------------------------------------------------- the cell

proc decap::draw {} {
    variable amplifier
    variable branch
    variable pullup
    variable reference
    start decap

    # ------------------------------------------------------------ floorplan
    # Plates cover x 6 to 179.28 and y 3.6 to 179.48, over the devices.
    # Column B holds the amplifier, column A the bias and enable, and
    # column C the free space right of RFB and RREFB.
    set ax 6.0
    set ay 3.6
    set pitch 28.98
    set width [expr {5 * $pitch + 28.38}]
    set top [expr {$ay + 6 * $pitch + 2.0}]
    set columnb 8.0
    set columna 104.0
    set columnc 13.0

    # ------------------------------------------------------------ trunks
    # The VDDQ, VSSQ and out trunks carry the amplifier current and are
    # wide. Wide Metal4 keeps 0.8 um to its neighbours, above the 0.6 um of
    # the wide-metal rule. Left of column A run the sources and NMOS rings
    # of its single fingers. NSB and ENQB share a track, NSB below RREFB's
    # foot and ENQB above it.
    foreach {name x1 x2} {
        vsub  67.0  69.0    vssb  69.8  75.2    gn    76.0  78.0
        gp    76.0  78.0    nsb   78.8  79.4    out   82.0  88.5
        enbb  89.4  90.0    pm    90.8  91.4    vddb  92.2  98.2
        vssl  99.0 100.2    vddl 100.8 102.0    vsubl 102.6 103.4
        vdda 149.0 151.5    vssa 152.5 155.0    pb   156.0 156.6
        nb   157.5 158.1    ns   159.0 159.6    sense 160.5 161.1
        su   162.0 162.6    enq  163.5 164.1    enb  165.0 165.6
        en   166.5 167.1    vsuba 168.0 170.0
    } {
        trunk $name $x1 $x2
    }
    trunk nbb 80.2 80.8 nb
    trunk enqb 78.8 79.4 enq

    # ------------------------------------------------------------ columns
    # Beside RFB and RREFB the rows keep clear of the resistors' Metal3
    # bars. Two rows of MNB sit between RFB's foot and ring bars and two
    # between its ring and head bars, and MENPB between RREFB's foot and
    # ring bars.
    variable placed [dict create]
    foreach {x devices} [list $columnb $amplifier $columna $reference] {
        set y [stack $x [expr {$ay + 7.0}] $devices]
        if {$y > $top - 8.0} {
            error "a column reaches $y, too near the channels, limit [expr {$top - 8.0}]"
        }
    }
    set rfb [dict get $placed rfb]
    stack $columnc [expr {[dict get $rfb foot] + 0.2}] [lrange $branch 0 19]
    stack $columnc [expr {[dict get $rfb oy] + 0.4}] [lrange $branch 20 end]
    stack $columnc [expr {[dict get $placed rrefb foot] - 0.5}] $pullup

    # ------------------------------------------------------------ channels
    # Metal3 below and above both columns joins the split trunks.
    channel {vssb vssl vssa} [expr {$ay + 1.5}] [expr {$ay + 3.5}]
    channel {vsub vsubl vsuba} [expr {$ay - 2.6}] [expr {$ay - 0.6}]
    channel {vddb vddl vdda} [expr {$top - 3.5}] [expr {$top - 1.5}]
    channel {enbb enb} [expr {$top - 5.0}] [expr {$top - 4.5}]
    channel {nbb nb} [expr {$top - 6.2}] [expr {$top - 5.7}]
    channel {enqb enq} [expr {$top - 7.4}] [expr {$top - 6.9}]

    # ------------------------------------------------------------ capacitors
    capacitors $ax $ay $pitch
    plates $ax $ay $pitch $width $top

    # The supplies, VSS and EN trunks reach the cell's edges.
    set bottom [expr {$ay - 3.3}]
    set ceiling [expr {$top + 3.3}]
    extend vddb $ceiling
    foreach name {vssb vsub en} {extend $name $bottom}
    trunks

    # ------------------------------------------------------------ ports
    port RAIL m7 [expr {$ax - 6.0}] [expr {$ay + 20.0}] [expr {$ax - 0.9}] [expr {$ay + 30.0}] 1
    set index 2
    foreach {name net y} [list VDDQ vddb [expr {$ceiling - 0.5}] VSSQ vssb [expr {$bottom - 0.3}] \
            VSS vsub [expr {$bottom - 0.3}] EN en [expr {$bottom - 0.3}]] {
        lassign [span $net] x1 x2
        port $name m4 $x1 $y $x2 [expr {$y + 0.8}] $index
        incr index
    }
    select clear
    box values 0 0 0 0
}

decap::draw
