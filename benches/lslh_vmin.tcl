# ------------------------------------------------------------------
# lslh_vmin.tcl: lowest VDDL at which axlift_lslh_1 switches
# ------------------------------------------------------------------

namespace eval vmin {
    variable bench lslh_vmin
    variable cell  axlift_lslh_1
    variable pins  "A VDDL 0 VPWR X"
    variable extra ""
}
source [file join [file dirname [file normalize [info script]]] vmin.tcl]

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch main message]} {
        puts stderr "$vmin::bench: $message"
        exit 1
    }
}
