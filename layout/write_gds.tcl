# ============================================================================
# write_gds.tcl    Magic batch run that writes one block's GDS
# ============================================================================
#
# Run as: BLOCK=decap GDS=out.gds magic -dnull -noconsole -rcfile RC write_gds.tcl

set here [file dirname [file normalize [info script]]]
if {[catch {source [file join $here $::env(BLOCK).tcl]} message]} {
    puts stderr "error: $::env(BLOCK).tcl: $message"
    exit 1
}
load $::env(BLOCK)
gds write $::env(GDS)
quit -noprompt
