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

# Q is also read over the first settle_ns after each judged CLK rise.
# Its area there, as a share of the swing, is the delay of a step with
# the same area: an analog figure that the mismatch samples move.
set settle_ns 2

proc capture_deck {header netlist vpwr} {
    global capture_v window_ns fall_ns rise_ns max_step_ps settle_ns
    set fell [vmin_moves $fall_ns]
    set rose [vmin_moves $rise_ns]
    set stop [expr {$rose + $window_ns + 1}]
    return [vmin_circuit $header $netlist $vpwr $capture_v][string map [list \
        @VPWR@ $vpwr @MAXSTEP@ ${max_step_ps}p @STOP@ ${stop}n \
        @FELL@ ${fell}n @FELLEND@ [expr {$fell + $settle_ns}]n \
        @ROSE@ ${rose}n @ROSEEND@ [expr {$rose + $settle_ns}]n \
        @LOWAT@ [expr {$fell + $window_ns}]n @HIGHAT@ [expr {$rose + $window_ns}]n] {
.control
set num_threads=1
option method=gear
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
meas tran m_low find v(x) at=@LOWAT@
meas tran m_high find v(x) at=@HIGHAT@
meas tran m_fall integ v(x) from=@FELL@ to=@FELLEND@
meas tran m_rise integ v(x) from=@ROSE@ to=@ROSEEND@
let fall_step = m_fall / @VPWR@ * 1e9
let rise_step = (@VPWR@ * (@ROSEEND@ - @ROSE@) - m_rise) / @VPWR@ * 1e9
echo "low = $&m_low"
echo "high = $&m_high"
echo "fall_ns = $&fall_step"
echo "rise_ns = $&rise_step"
.endc
.end
}]
}

# Returns {missed fall_ns rise_ns}: missed is 0 where Q took both levels
# of D, else 1
proc capture_figures {text vpwr} {
    set values [spice::figures $text {low high fall_ns rise_ns}]
    set low [dict get $values low]
    set high [dict get $values high]
    set missed [expr {![switched $vpwr $low $high]}]
    if {$missed} {
        puts stderr [format "$vmin::bench: Q is %.3f V after D fell and %.3f V after it rose" $low $high]
    }
    list $missed [dict get $values fall_ns] [dict get $values rise_ns]
}

proc capture_main {} {
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set vpwr    [spice::volts vdd]
    lassign [capture_figures [spice::run $vmin::bench [capture_deck $header $netlist $vpwr]] $vpwr] \
        missed fall rise
    puts "missed = $missed"
    puts [format "fall_ns = %.4f" $fall]
    puts [format "rise_ns = %.4f" $rise]
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch capture_main message]} {
        puts stderr "$vmin::bench: $message"
        exit 1
    }
}
