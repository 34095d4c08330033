# ============================================================================
# en_receiver.tcl    Enable receiver: Schmitt trigger, buffers, level shifter
# ============================================================================
#
# Sourced into a Magic session started with the kit's magicrc, it draws the
# cell en_receiver and leaves it loaded.

if {![namespace exists draw]} {
    source [file join [file dirname [info script]] draw.tcl]
}

namespace eval en_receiver {}

proc en_receiver::draw {} {
    draw::start en_receiver

    # ------------------------------------------------------------ fields
    # Column A holds the Schmitt trigger and the VDD buffers, column B the
    # level shifter on VDDQ. Sources and rings go left, drains and gates
    # right.
    set columna [expr {[draw::fields 0.0 {VSS.a 1.0 VDD.a 1.0 nm.a 0.6 pm.a 0.6}] + 0.2}]
    set x [draw::fields [expr {$columna + 6.0}] {EN.b 0.6 s.b 0.6 pm.b 0.6 nm.b 0.6 VSS.b 0.6 \
        VDD.b 0.6 ENV.b 0.6 envb.b 0.6 VSS.c 1.0 VSSQ.c 1.0 VDDQ.c 1.0}]
    set columnb [expr {$x + 0.2}]
    draw::fields [expr {$columnb + 6.6}] {ENV.d 0.6 envb.d 0.6 nb.d 0.6 na.d 0.6 VDD.d 0.6 ENQ.d 0.6}

    # ------------------------------------------------------------ column A
    set y 3.0
    foreach {name type w l drain gatenet source bulk} {
        mn1  nmos 0.3 2    nm   EN   VSS {}
        mn2  nmos 0.3 2    s    EN   nm  VSS
        mn3  nmos 0.3 1.5  VDD  s    nm  VSS
        mp1  pmos 0.6 2    pm   EN   VDD {}
        mp2  pmos 0.6 2    s    EN   pm  VDD
        mp3  pmos 0.3 2    VSS  s    pm  VDD
        mb1n nmos 1   0.13 ENV  s    VSS {}
        mb1p pmos 2   0.13 ENV  s    VDD {}
        mb2n nmos 0.5 0.13 envb ENV  VSS {}
        mb2p pmos 1   0.13 envb ENV  VDD {}
    } {
        if {$bulk ne {}} {set bulk $bulk.a}
        lassign [draw::single $name $type $w $l $columna $y $drain.b $gatenet.b $source.a 1 $bulk] d y
    }
    set tops [list $y]

    # ------------------------------------------------------------ column B
    set y 3.0
    foreach {name type w l drain gatenet source bulk} {
        mla nmos 2    0.13 nb  ENV  VSSQ VSS
        mlb nmos 2    0.13 na  envb VSSQ VSS
        mpa pmos 0.3  0.13 na  nb   VDDQ {}
        mpb pmos 0.3  0.13 nb  na   VDDQ {}
        mpr pmos 0.15 4    nb  VDD  VDDQ {}
        mqn nmos 1    0.13 ENQ nb   VSSQ VSS
        mqp pmos 2    0.13 ENQ nb   VDDQ {}
    } {
        if {$bulk ne {}} {set bulk $bulk.c}
        lassign [draw::single $name $type $w $l $columnb $y $drain.d $gatenet.d $source.c 1 $bulk] d y
    }
    lappend tops $y

    # ------------------------------------------------------------ straps
    set top [tcl::mathfunc::max {*}$tops]
    set lane {}
    for {set k 0} {$k < 6} {incr k} {
        set y1 [expr {$top + 0.4 + 2.6 * $k}]
        lappend lane [list $y1 [expr {$y1 + 2.0}]]
    }
    draw::strap {pm.a pm.b} {*}[lindex $lane 0]
    draw::strap {nm.a nm.b} {*}[lindex $lane 1]
    draw::strap {VDD.a VDD.b VDD.d} {*}[lindex $lane 2]
    draw::strap {VSS.a VSS.b VSS.c} {*}[lindex $lane 3]
    draw::strap {ENV.b ENV.d} {*}[lindex $lane 4]
    draw::strap {envb.b envb.d} {*}[lindex $lane 5]

    # ------------------------------------------------------------ capacitors
    # CS above column A, CDLY above column B; each top plate falls to a
    # lane of its own, each bottom plate to one below it.
    set capy [expr {[lindex $lane 5 1] + 2.6 * 4 + 1.0}]
    set cs [draw::cap cs 5 5 $columna $capy s VSS]
    set cdly [draw::cap cdly 10 10 [expr {$columnb - 2.0}] $capy nb VSSQ]
    set row [expr {[lindex $lane 5 1] + 0.6}]
    set lanes {}
    for {set k 0} {$k < 4} {incr k} {
        set y1 [expr {$row + 2.6 * $k}]
        lappend lanes [list $y1 [expr {$y1 + 2.0}]]
    }
    draw::cap_top $cs s.b [expr {[dict get $cs x1] + 2.5}] {*}[lindex $lanes 1]
    draw::cap_bottom $cs VSS.a [expr {[dict get $cs x1] + 0.8}] {*}[lindex $lanes 3]
    draw::cap_top $cdly nb.d [expr {[dict get $cdly x2] - 3.0}] {*}[lindex $lanes 0]
    draw::cap_bottom $cdly VSSQ.c [expr {[dict get $cdly x1] + 0.8}] {*}[lindex $lanes 2]

    # ------------------------------------------------------------ ports
    # Every port leaves at the lower edge on its Metal4 trunk.
    set ports {EN EN.b ENV ENV.d ENQ ENQ.d VDD VDD.a VSS VSS.a VDDQ VDDQ.c VSSQ VSSQ.c}
    foreach {port name} $ports {draw::extend $name 0.3}
    draw::trunks
    draw::check 0.21
    set index 1
    foreach {port name} $ports {
        lassign [draw::span $name] x1 x2
        draw::port $port m4 $x1 0.0 $x2 1.0 $index
        incr index
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "en_receiver: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

en_receiver::draw
