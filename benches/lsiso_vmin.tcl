# ------------------------------------------------------------------
# lsiso_vmin.tcl: lowest VDDL at which axlift_lsiso_1 switches
# ------------------------------------------------------------------

namespace eval vmin {
    variable bench lsiso_vmin
    variable cell  axlift_lsiso_1
    variable pins  "A SLEEP VDDL 0 VPWR X"
    variable extra "Vsleep  SLEEP  0  0"
}
source [file join [file dirname [file normalize [info script]]] vmin.tcl]

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch main message]} {
        puts stderr "$vmin::bench: $message"
        exit 1
    }
}
