# ------------------------------------------------------------------
# flop_energy.test: energy per clock cycle of the flip-flop bench
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases lsdff]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] energy-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root compare flop_energy.tcl]

proc folder {} {
    file join $::scratch run[incr ::runCount]
}

# The stand-in draws a steady 101 nA from VPWR and nothing from VDDL, so
# a cycle of 10 ns at 1.80 V takes 1.818 fJ, with D still or toggling.
test energy-1 {a steady current reads as current times VPWR times the period} -body {
    set figures [energy::measure axlift_lsdff_1 tt_025C_1v80 [file join $cases leak_101.spice] [folder]]
    lmap name {still_VPWR toggle_VPWR still_VDDL toggle_VDDL} {format %.3f [expr {abs([dict get $figures $name]) < 5e-4 ? 0.0 : [dict get $figures $name]}]}
} -result {1.818 1.818 0.000 0.000}

# At ss the supply is 1.60 V, so the same current gives 1.616 fJ
test energy-2 {the corner's VPWR sets the energy} -body {
    set figures [energy::measure axlift_lsdff_1 ss_n40C_1v60 [file join $cases leak_101.spice] [folder]]
    format %.3f [dict get $figures still_VPWR]
} -result 1.616

test energy-3 {a cell that the bench does not know fails} -body {
    energy::measure axlift_nocell_1 tt_025C_1v80 [file join $cases leak_101.spice] [folder]
} -returnCodes error -result {axlift_nocell_1 is no flip-flop of this bench (it has axlift_lsdff_1, sky130_fd_sc_hd__dfxtp_1)}

test energy-4 {a missing netlist fails} -body {
    energy::measure axlift_lsdff_1 tt_025C_1v80 [file join $scratch absent.spice] [folder]
} -returnCodes error -match glob -result {*absent.spice does not exist*}

test energy-5 {a corner that the limits lack fails} -body {
    energy::measure axlift_lsdff_1 nokit_corner [file join $cases leak_101.spice] [folder]
} -returnCodes error -match glob -result {*has no corner nokit_corner*}

test energy-6 {garbled ngspice output fails} -body {
    energy::figures "charge_vpwr_still = 1.0e-15\ncharge_vpwr_toggle = 1.O\n" {supplies VPWR} 1.8 1.0
} -returnCodes error -result {unparsed figure line 'charge_vpwr_toggle = 1.O'}

file delete -force $scratch
cleanupTests
