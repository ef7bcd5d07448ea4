# ------------------------------------------------------------------
# lsdff_vmin.tcl: lowest VDDL at which axlift_lsdff_1 captures D
# ------------------------------------------------------------------

# D takes node A of the search and Q node X. Each level of D is taken
# on a CLK rise one window after D moves, and Q is judged one window
# after that rise.
namespace eval vmin {
    variable bench lsdff_vmin
    variable cell  axlift_lsdff_1
    variable pins  "CLK A VDDL 0 VPWR X"
    variable extra ""
    variable clock CLK
}
source [file join [file dirname [file normalize [info script]]] vmin.tcl]

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch main message]} {
        puts stderr "$vmin::bench: $message"
        exit 1
    }
}
