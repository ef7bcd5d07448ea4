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

# ------------------------------------------------------------------
# The kit's dfxtp_1 against its own Liberty
# ------------------------------------------------------------------

# With D still, the cell's energy in a cycle is that of its two CLK
# edges, which the kit's Liberty gives as the CLK pin's rise_power and
# fall_power. The bench's 50 ps edges are a 30 ps slew (20 % to 80 %),
# which lies between the index's second and third entries.
proc kitClockEnergy {slew} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string range $text [string first {cell ("sky130_fd_sc_hd__dfxtp_1")} $text] end]
    set text [string range $text [string first {pin ("CLK")} $text] end]
    set total 0.0
    foreach kind {fall_power rise_power} {
        set at [string first "$kind (" $text]
        if {![regexp {index_1\("([^"]*)"\);\s*values\("([^"]*)"\);} [string range $text $at end] -> index values]} {
            error "no $kind of CLK in $path"
        }
        set index [split [string map {" " ""} $index] ,]
        set values [split [string map {" " ""} $values] ,]
        set k 0
        while {[lindex $index [expr {$k + 1}]] < $slew} {
            incr k
        }
        set share [expr {($slew - [lindex $index $k]) / ([lindex $index [expr {$k + 1}]] - [lindex $index $k])}]
        set total [expr {$total + (1 - $share) * [lindex $values $k] + $share * [lindex $values [expr {$k + 1}]]}]
    }
    expr {$total * 1000}
}

test energy-kit-1 {dfxtp_1 with D still draws its Liberty's CLK energy within 10 % at tt} -body {
    set netlist [file join $root build extracted sky130_fd_sc_hd__dfxtp_1.spice]
    set figures [energy::measure sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 $netlist [folder]]
    set bench [dict get $figures still_VPWR]
    set liberty [kitClockEnergy 0.03]
    expr {abs($bench / $liberty - 1) <= 0.10 ? "agree" : "bench $bench fJ, Liberty $liberty fJ"}
} -result agree

test energy-kit-2 {the Liberty reading interpolates between unequal entries} -body {
    format %.1f [kitClockEnergy 0.0230506]
} -result 40.3

file delete -force $scratch
cleanupTests
