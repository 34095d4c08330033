# ============================================================================
# hokdec_core.tcl    HOKDEC core cell, decaps, gain stages and receiver
# ============================================================================

namespace eval core {
    variable here [file dirname [file normalize [info script]]]
    variable present
    variable labels
    variable trunks
}

# ---------------------------------------------------------------- blocks
# Each block script draws its cell and leaves it loaded. Label boxes, the
# cell's box and the shared trunk record are read while it is still the
# edit cell, because the next script starts over.

proc core::block {cell ports nets} {
    variable here
    variable present
    variable labels
    variable trunks
    set script [file join $here $cell.tcl]
    dict set present $cell [file exists $script]
    if {![dict get $present $cell]} {return}
    uplevel #0 [list source $script]
    load $cell
    select top cell
    dict set labels $cell box [box values]
    foreach name $ports {
        findlabel $name
        dict set labels $cell $name [box values]
    }
    foreach name $nets {
        set heights [dict get $draw::reach $name]
        dict set trunks $cell $name [list {*}[draw::span $name] \
            [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]
    }
    select clear
}

core::block decap {} {vsub vssb en vddb out gn nb pb sense su}
core::block lna {RFIN OUTP OUTN VDD VSS ENV Y TRIM0 TRIM1 TRIM2 TRIM3} {VGN.1 NB.1 SU.2 SRC.4 G3.4}
core::block en_receiver {EN ENV ENQ VDD VSS VDDQ VSSQ} {}

# ---------------------------------------------------------------- drawing

# Place one instance of CELL named NAME with its box starting at X Y
proc core::instance {cell name x y {orientation {}}} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    foreach step $orientation {$step}
    return [draw::place $name $x $y]
}

# Metal3 bus and Metal4 stub joined by Via3 where they cross
proc core::drop {x1 x2 y1 y2 bus1 bus2} {
    draw::rect m4 $x1 $y1 $x2 $y2
    draw::rect via3 [expr {$x1 + 0.1}] [expr {$bus1 + 0.1}] [expr {$x2 - 0.1}] [expr {$bus2 - 0.1}]
}

# Via stack from Metal3 up to Metal5 over an area
proc core::up_to_m5 {x1 y1 x2 y2} {
    draw::rect m3 $x1 $y1 $x2 $y2
    draw::rect m4 $x1 $y1 $x2 $y2
    draw::rect m5 $x1 $y1 $x2 $y2
    draw::rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    draw::rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ---------------------------------------------------------------- trunks
# A trunk of a block, as its script left it: x1 x2 and the lowest and
# highest heights that reach it.

proc core::trunk {cell net} {
    variable trunks
    return [dict get $trunks $cell $net]
}

# ---------------------------------------------------------------- transforms
# A block placed upside down with its box at X0 Y0: a point of the block's
# own coordinates in the core.

proc core::flipped {cell x0 y0 x y} {
    variable labels
    lassign [dict get $labels $cell box] bx1 by1 bx2 by2
    return [list [expr {$x0 + $x - $bx1}] [expr {$y0 + $by2 - $y}]]
}

proc core::flipped_box {cell x0 y0 rect} {
    lassign $rect x1 y1 x2 y2
    lassign [flipped $cell $x0 $y0 $x1 $y1] a1 b1
    lassign [flipped $cell $x0 $y0 $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}

# TopMetal1 and TopMetal2 over a Metal5 rail, with TopVia1 and TopVia2 in
# alternating pieces 4 um long; the vias keep 0.5 um inside every metal.
proc core::top_band {x1 y1 x2 y2} {
    draw::rect m6 $x1 $y1 $x2 $y2
    draw::rect m7 $x1 $y1 $x2 $y2
    set layer via5
    for {set x [expr {$x1 + 0.5}]} {$x + 3.0 <= $x2 - 0.5} {set x [expr {$x + 5.0}]} {
        draw::rect $layer $x [expr {$y1 + 0.5}] [expr {min($x + 4.0, $x2 - 0.5)}] [expr {$y2 - 0.5}]
        set layer [expr {$layer eq "via5" ? "via6" : "via5"}]
    }
}

# ---------------------------------------------------------------- the cell

proc core::draw {} {
    variable present
    variable labels

    lassign [dict get $labels decap box] bx1 by1 bx2 by2
    set decap_width [expr {$bx2 - $bx1}]
    set decap_height [expr {$by2 - $by1}]

    cellname create hokdec_core
    load hokdec_core
    units microns
    snap internal
    tech unlock *

    # ------------------------------------------------------------ floorplan
    # Both decaps side by side on the lower edge, over a channel that holds
    # the VSS, VSSQ and ENQ buses. The gain stages lie upside down along the
    # upper edge at the right, so that RFIN, OUTP and OUTN leave at that
    # edge, and the receiver sits left of them. The margin on the left
    # carries the receiver's risers down to the channel.
    set margin 8.0
    set channel 17.6
    set gap 14.0
    set vdd_x $margin
    set vss_x [expr {$vdd_x + $decap_width + $gap}]
    set width [expr {$vss_x + $decap_width}]
    set decap_top [expr {$channel + $decap_height}]
    instance decap xdecap_vdd $vdd_x $channel
    instance decap xdecap_vss $vss_x $channel

    # ------------------------------------------------------------ lower channel
    # Metal3 buses, each decap's Metal4 trunk dropping to its own bus
    set enq_bus  {0.0 1.0}
    set vssq_bus {1.8 11.8}
    set vss_bus  {12.6 15.6}
    set overlap [expr {$channel + 0.5}]
    draw::rect m3 0.0 [lindex $enq_bus 0] [expr {$vss_x + 168.0}] [lindex $enq_bus 1]
    draw::rect m3 0.0 [lindex $vssq_bus 0] [expr {$vss_x + 76.0}] [lindex $vssq_bus 1]
    draw::rect m3 6.0 [lindex $vss_bus 0] [expr {$vss_x + 70.0}] [lindex $vss_bus 1]
    foreach x0 [list $vdd_x $vss_x] {
        lassign [trunk decap vsub] t1 t2
        drop [expr {$x0 + $t1}] [expr {$x0 + $t2}] [lindex $vss_bus 0] $overlap {*}$vss_bus
        lassign [trunk decap vssb] t1 t2
        drop [expr {$x0 + $t1}] [expr {$x0 + $t2}] [lindex $vssq_bus 0] $overlap {*}$vssq_bus
        lassign [trunk decap en] t1 t2
        drop [expr {$x0 + $t1}] [expr {$x0 + $t2}] [lindex $enq_bus 0] $overlap {*}$enq_bus
    }

    # VSS bus up to the Metal5 of the VSS decap's left RAIL side
    up_to_m5 [expr {$vss_x + 0.5}] [lindex $vss_bus 0] [expr {$vss_x + 6.0}] [lindex $vss_bus 1]
    draw::rect m5 [expr {$vss_x + 0.5}] [lindex $vss_bus 0] [expr {$vss_x + 6.0}] [expr {$channel + 4.0}]

    # ------------------------------------------------------------ VDDQ bus
    # Above both decaps, fed by each decap's VDDQ trunk at its upper edge
    set vddq_bus [list [expr {$decap_top + 3.0}] [expr {$decap_top + 13.0}]]
    lassign [trunk decap vddb] t1 t2
    draw::rect m3 0.0 {*}[lindex $vddq_bus 0] [expr {$vss_x + $t2 + 1.0}] [lindex $vddq_bus 1]
    foreach x0 [list $vdd_x $vss_x] {
        drop [expr {$x0 + $t1}] [expr {$x0 + $t2}] [expr {$decap_top - 0.8}] [lindex $vddq_bus 1] {*}$vddq_bus
    }
    set stages_y [expr {[lindex $vddq_bus 1] + 2.0}]
    set height [expr {[lindex $vddq_bus 1] + 3.0}]

    # ------------------------------------------------------------ supply straps
    # TopMetal2 from the outer RAIL side of each decap: VDD rises from the
    # right side of the VDD decap, VSS from the right side of the VSS decap
    # to the upper edge. A decap's RAIL sides span 0 to 5.1 um and 180.18 um
    # to its right edge.
    set vdd_strap [list [expr {$vdd_x + 180.18}] [expr {$vdd_x + $decap_width}]]
    set vss_strap [list [expr {$vss_x + 180.18}] $width]

    # ------------------------------------------------------------ gain stages
    if {[dict get $present lna]} {
        lassign [dict get $labels lna box] bx1 by1 bx2 by2
        set lna_x [expr {$width - ($bx2 - $bx1)}]
        instance lna xlna $lna_x $stages_y upsidedown
        set height [expr {$stages_y + $by2 - $by1}]
        set rail $lna::rail

        # VDD band on the stages' lower rail, joined to the VDD strap and
        # on to the left RAIL side of the VDD decap without vias
        set vdd_band [list $stages_y [expr {$stages_y + $rail - 0.5}]]
        top_band [expr {$lna_x + 1.0}] [lindex $vdd_band 0] [expr {[lindex $vss_strap 0] - 2.5}] [lindex $vdd_band 1]
        draw::rect m7 [lindex $vdd_strap 0] [expr {$decap_top - 4.0}] [lindex $vdd_strap 1] [lindex $vdd_band 1]
        foreach layer {m6 m7} {
            draw::rect $layer $vdd_x [lindex $vdd_band 0] [expr {$lna_x + 1.0}] [lindex $vdd_band 1]
        }
        draw::rect m7 $vdd_x [expr {$decap_top - 4.0}] [expr {$vdd_x + 5.1}] [lindex $vdd_band 1]

        # VSS band on the upper rail, clear of the RF exits
        set exits {}
        foreach name {RFIN OUTP OUTN} {
            set box [flipped_box lna $lna_x $stages_y [dict get $labels lna $name]]
            dict set exits $name $box
        }
        set left [tcl::mathfunc::min {*}[lmap {name box} $exits {lindex $box 0}]]
        set right [tcl::mathfunc::max {*}[lmap {name box} $exits {lindex $box 2}]]
        set band [expr {$height - $rail + 0.5}]
        top_band [expr {$lna_x + 1.0}] $band [expr {$left - 2.5}] $height
        top_band [expr {$right + 2.5}] $band $width $height
        draw::rect m7 {*}[lindex $vss_strap 0] [expr {$decap_top - 4.0}] [lindex $vss_strap 1] $height

        set index 1
        dict for {name box} $exits {
            lassign $box x1 - x2 -
            draw::port $name m6 $x1 [expr {$height - 2.0}] $x2 $height $index
            incr index
        }
        draw::port y m3 {*}[flipped_box lna $lna_x $stages_y [dict get $labels lna Y]]
        foreach name {TRIM0 TRIM1 TRIM2 TRIM3} index {9 10 11 12} {
            draw::port [string tolower $name] m5 {*}[flipped_box lna $lna_x $stages_y [dict get $labels lna $name]] $index
        }
        draw::port env m5 {*}[flipped_box lna $lna_x $stages_y [dict get $labels lna ENV]]
        foreach {trunk net} {VGN.1 xinput_vgn NB.1 xinput_nb SU.2 xinput_su SRC.4 xstage3_src G3.4 xstage3_g3} {
            lassign [trunk lna $trunk] x1 x2 low high
            set y [expr {($low + $high) / 2.0}]
            draw::port $net m4 {*}[flipped_box lna $lna_x $stages_y [list $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]]]
        }
    }

    # ------------------------------------------------------------ receiver
    # Above the VDDQ bus, left of the stages, with its ports on Metal4 at
    # its lower edge. Metal3 tracks under it carry ENQ, VSSQ and VSS to the
    # risers in the left margin, EN to the left edge and ENV to the stages.
    if {[dict get $present en_receiver] && [dict get $present lna]} {
        set tracks [dict create \
            ENQ  [list $stages_y [expr {$stages_y + 1.0}]] \
            VSSQ [list [expr {$stages_y + 1.8}] [expr {$stages_y + 3.8}]] \
            VSS  [list [expr {$stages_y + 4.6}] [expr {$stages_y + 6.6}]] \
            EN   [list [expr {$stages_y + 7.4}] [expr {$stages_y + 8.4}]] \
            ENV  [list [expr {$stages_y + 9.2}] [expr {$stages_y + 10.2}]]]
        set receiver_x [expr {$margin + 4.0}]
        set receiver_y [expr {$stages_y + 12.0}]
        lassign [dict get $labels en_receiver box] bx1 by1 bx2 by2
        instance en_receiver xenable $receiver_x $receiver_y
        set foot [expr {$receiver_y + 0.3}]
        foreach name {EN ENV ENQ VDD VSS VDDQ VSSQ} {
            lassign [dict get $labels en_receiver $name] x1 - x2 -
            dict set pins $name [list [expr {$receiver_x + $x1 - $bx1}] [expr {$receiver_x + $x2 - $bx1}]]
        }

        # risers in the margin, from the lower channel to the tracks
        foreach {name x1 x2 bus} [list ENQ 0.5 1.5 $enq_bus VSSQ 2.3 5.3 $vssq_bus VSS 6.1 7.6 $vss_bus] {
            lassign [dict get $tracks $name] y1 y2
            draw::rect m4 $x1 [lindex $bus 0] $x2 $y2
            draw::rect via3 [expr {$x1 + 0.1}] [expr {[lindex $bus 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $bus 1] - 0.1}]
            draw::rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
            draw::rect m3 $x1 $y1 [lindex [dict get $pins $name] 1] $y2
        }

        # each port falls to its own track
        foreach name {ENQ VSSQ VSS EN ENV} {
            lassign [dict get $pins $name] x1 x2
            lassign [dict get $tracks $name] y1 y2
            drop $x1 $x2 $y1 $foot $y1 $y2
        }
        lassign [dict get $tracks EN] y1 y2
        draw::rect m3 0.0 $y1 [lindex [dict get $pins EN] 1] $y2
        draw::port EN m3 0.0 $y1 1.0 $y2 8
        lassign [dict get $pins VDDQ] x1 x2
        drop $x1 $x2 [lindex $vddq_bus 0] $foot {*}$vddq_bus

        # VDD up to the TopMetal1 band through a Metal5 pad
        lassign [dict get $pins VDD] x1 x2
        lassign $vdd_band y1 y2
        draw::rect m4 $x1 $y1 $x2 $foot
        draw::rect m5 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] $y2
        draw::rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.5}] [expr {$x2 - 0.1}] [expr {$y2 - 0.5}]
        draw::rect via5 [expr {$x1 - 0.1}] [expr {$y1 + 0.6}] [expr {$x2 + 0.1}] [expr {$y2 - 0.6}]

        # ENV along its track to a riser beside the stages, then on Metal5
        # into the stages' own ENV lane
        lassign [dict get $tracks ENV] y1 y2
        lassign [flipped_box lna $lna_x $stages_y [dict get $labels lna ENV]] - e1 - e2
        set riser [expr {$lna_x - 4.5}]
        draw::rect m3 [lindex [dict get $pins ENV] 0] $y1 [expr {$riser + 1.0}] $y2
        draw::rect m4 $riser $y1 [expr {$riser + 1.0}] $e2
        draw::rect via3 [expr {$riser + 0.1}] [expr {$y1 + 0.1}] [expr {$riser + 0.9}] [expr {$y2 - 0.1}]
        draw::rect m5 $riser $e1 [expr {$lna_x + 1.0}] $e2
        draw::rect via4 [expr {$riser + 0.1}] [expr {$e1 + 0.1}] [expr {$riser + 0.9}] [expr {$e2 - 0.1}]
    }

    # ------------------------------------------------------------ ports
    # VDD leaves on TopMetal2 from the left RAIL side of the VDD decap, VSS
    # on its strap at the right edge.
    set rail_y [expr {$channel + 100.0}]
    draw::rect m7 0.0 $rail_y [expr {$vdd_x + 5.1}] [expr {$rail_y + 20.0}]
    draw::port VDD m7 0.0 $rail_y 1.0 [expr {$rail_y + 20.0}] 4
    draw::port VSS m7 [expr {$width - 1.0}] $rail_y $width [expr {$rail_y + 20.0}] 5
    draw::port VDDQ m3 0.0 [lindex $vddq_bus 0] 1.0 [lindex $vddq_bus 1] 6
    draw::port VSSQ m3 0.0 [lindex $vssq_bus 0] 1.0 [lindex $vssq_bus 1] 7

    # ------------------------------------------------------------ inner nets
    # Labels on the decaps' own trunks name the nets that benches read.
    draw::port enq m3 [expr {$vdd_x + $decap_width + 1.0}] [lindex $enq_bus 0] [expr {$vdd_x + $decap_width + 2.0}] [lindex $enq_bus 1]
    foreach {instance x0} [list xdecap_vdd $vdd_x xdecap_vss $vss_x] {
        foreach net {out gn nb pb sense su} {
            lassign [trunk decap $net] t1 t2 low high
            set y [expr {$channel + ($low + $high) / 2.0}]
            draw::port ${instance}_$net m4 [expr {$x0 + $t1}] [expr {$y - 0.3}] [expr {$x0 + $t2}] [expr {$y + 0.3}]
        }
    }

    select clear
    box values 0 0 0 0
    puts "hokdec_core: [format %.2f $width] um by [format %.2f $height] um"
}

core::draw
