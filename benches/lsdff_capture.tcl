# ------------------------------------------------------------------
# lsdff_capture.tcl: axlift_lsdff_1 capturing D at VDDL = 0.90 V
# ------------------------------------------------------------------

# One step of the lowest-VDDL search, held at the specification's
# floor of 0.90 V whatever the corner's VDDL, for the mismatch samples
# of the master's offset.
namespace eval vmin {
    variable bench lsdff_capture
    variable cell  axlift_lsdff_1
    variable pins  "CLK A VDDL 0 VPWR X"
    variable extra ""
    variable clock CLK
}
source [file join [file dirname [file normalize [info script]]] vmin.tcl]

set capture_v 0.90

# Returns 0 where Q took both levels of D, else 1
proc capture_missed {text vpwr} {
    set values [spice::figures $text {steps vddl_0 low_0 high_0}]
    if {[dict get $values steps] != 1} {
        error "ngspice ran [dict get $values steps] steps, not one"
    }
    set low [dict get $values low_0]
    set high [dict get $values high_0]
    if {[switched $vpwr $low $high]} {
        return 0
    }
    puts stderr [format "$vmin::bench: Q is %.3f V after D fell and %.3f V after it rose" $low $high]
    return 1
}

proc capture_main {} {
    global capture_v
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set vpwr    [spice::volts vdd]
    set text [spice::run $vmin::bench [vmin_deck $header $netlist $vpwr $capture_v 1]]
    puts "missed = [capture_missed $text $vpwr]"
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch capture_main message]} {
        puts stderr "$vmin::bench: $message"
        exit 1
    }
}
