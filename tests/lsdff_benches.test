# ------------------------------------------------------------------
# lsdff_benches.test: spec-row benches of lsdff_1 on stand-in cells
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set cases   [file join $root tests cases lsdff]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lsdff-[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc case {name} {
    file join $::cases $name
}

proc runFolder {} {
    set path [file join $::scratch run[incr ::runCount]]
    file mkdir $path
    return $path
}

# Runs a bench as signoff would, at a 1.80 V and 25 C corner unless
# settings say otherwise, and returns {status stdout last-stderr-line}
proc runBench {bench netlist args} {
    set settings [dict create \
        CORNER tt_025C_1v80 PROCESS tt VDD 1.8 TEMP 25 VDDL 1.0 SEED 1 \
        HEADER [file join $::root tests cases benches header.spice] NETLIST $netlist DIR [runFolder]]
    set settings [dict merge $settings $args]
    set unset [lmap name [array names ::env SIGNOFF_*] {list -u $name}]
    set assigned {}
    dict for {name value} $settings {
        if {$value ne ""} {
            lappend assigned SIGNOFF_$name=$value
        }
    }
    set out [file join $::scratch out[incr ::runCount]]
    set status [catch {
        exec env {*}[concat {*}$unset] {*}$assigned [info nameofexecutable] \
            [file join $::benches $bench.tcl] > $out.stdout 2> $out.stderr
    }]
    list $status [readText $out.stdout] [lindex [split [readText $out.stderr] \n] end]
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string trim $text
}

# The hold bench in its own interpreter, for its procs alone
proc holdInterp {} {
    set child [interp create]
    $child eval [list source [file join $::benches lsdff_hold.tcl]]
    return $child
}

# ------------------------------------------------------------------
# Lowest VDDL at which D is captured
# ------------------------------------------------------------------

test vmin-1 {a stand-in that captures down to 0.74 V reads 0.740} -body {
    runBench lsdff_vmin [case floor_074.spice]
} -result {0 {vddl_min_v = 0.740} {lsdff_vmin: at 0.730 V X is 0.000 V after the fall and 0.000 V after the rise}}

test vmin-2 {a stand-in that captures only above 0.95 V reads past the 0.90 V limit} -body {
    lrange [runBench lsdff_vmin [case floor_095.spice]] 0 1
} -result {0 {vddl_min_v = 0.950}}

test vmin-3 {a missing netlist fails} -body {
    runBench lsdff_vmin [file join $scratch absent.spice]
} -match glob -result {1 {} {lsdff_vmin: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

# ------------------------------------------------------------------
# Capture at 0.90 V
# ------------------------------------------------------------------

# The stand-in's Q follows with a time constant of 20 ps once CLK has
# crossed half of VPWR, 50 ps into its 0.1 ns edge, so the step of the
# same area lies about 70 ps after the edge starts, for either edge.
test capture-1 {a stand-in that captures above 0.85 V does not miss} -body {
    lassign [runBench lsdff_capture [case floor_085.spice]] status output
    set lines [split $output \n]
    regexp {fall_ns = (\S+)} $output -> fall
    regexp {rise_ns = (\S+)} $output -> rise
    list $status [lindex $lines 0] [expr {abs($fall - 0.07) < 0.01}] [expr {abs($rise - 0.07) < 0.01}]
} -result {0 {missed = 0} 1 1}

test capture-2 {a stand-in that captures only above 0.95 V misses} -body {
    lassign [runBench lsdff_capture [case floor_095.spice]] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {missed = 1}}

test capture-3 {a corner VDDL does not move the capture level} -body {
    lassign [runBench lsdff_capture [case floor_085.spice] VDDL 1.8] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {missed = 0}}

# ------------------------------------------------------------------
# Hold tables
# ------------------------------------------------------------------

# The case's template names the constrained pin first, so a reader that
# took index_1 as the clock slew would swap the slews of every point.
test hold-points-1 {every point of both tables, slews placed by the template} -setup {
    set child [holdInterp]
} -body {
    set points [$child eval [list hold::points [case hold.lib]]]
    list [llength $points] [lindex $points 0] [lindex $points 5] [lindex $points 9]
} -cleanup {
    interp delete $child
} -result {18 {rise 0.02 0.01 0.11} {rise 1.4 0.5 0.23} {fall 0.02 0.05 -0.11}}

test hold-points-2 {a Liberty without hold tables fails} -setup {
    set child [holdInterp]
} -body {
    $child eval [list hold::points [case setup_only.lib]]
} -cleanup {
    interp delete $child
} -returnCodes error -result {axlift_lsdff_1 in */setup_only.lib has 0 hold_rising groups of D against CLK, not one} -match glob

test hold-points-3 {a garbled table value fails} -setup {
    set child [holdInterp]
} -body {
    $child eval [list hold::points [case garbled.lib]]
} -cleanup {
    interp delete $child
} -returnCodes error -match glob -result {*'0.2x' is no number}

test hold-points-4 {a missing Liberty fails} -setup {
    set child [holdInterp]
} -body {
    $child eval [list hold::points [file join $scratch absent.lib]]
} -cleanup {
    interp delete $child
} -returnCodes error -match glob -result {no Liberty file */absent.lib}

# ------------------------------------------------------------------
# Hold deck on the stand-in
# ------------------------------------------------------------------

# The stand-in takes D at the CLK rise. D moved back 0.5 ns after it is
# not captured; D moved 0.5 ns before it is.
proc holdRun {points} {
    set child [holdInterp]
    try {
        $child eval [list set ::env(SIGNOFF_DIR) [runFolder]]
        set deck [$child eval [list hold::deck [file join $::root tests cases benches header.spice] \
            [case floor_085.spice] 1.8 1.0 $points]]
        set text [$child eval [list spice::run lsdff_hold $deck]]
        $child eval [list hold::misses $text $points 1.8]
    } finally {
        interp delete $child
    }
}

test hold-deck-1 {no point misses when D moves 0.5 ns after CLK} -body {
    holdRun {{rise 0.01 0.01 0.5} {fall 1.5 1.5 0.5} {rise 1.5 0.01 0.5} {fall 0.01 1.5 0.5}}
} -result 0

test hold-deck-2 {one point of D moving 0.5 ns before CLK is one miss, in either place} -body {
    list [holdRun {{rise 0.01 0.01 -0.5} {fall 1.5 1.5 0.5}}] \
         [holdRun {{rise 0.01 0.01 0.5} {fall 1.5 1.5 -0.5}}]
} -result {1 1}

test hold-deck-3 {Q starts by .ic at the level to overwrite, and the run stops off the step grid} -setup {
    set child [holdInterp]
} -body {
    set deck [$child eval [list hold::deck header.spice cells.spice 1.8 1.0 \
        {{rise 0.01 0.01 0.5} {fall 1.5 1.5 0.5}}]]
    list [regexp -all -line {^\.ic v\(out0\)=1\.8 v\(out1\)=0$} $deck] \
        [regexp -all -line {^tran 2p 26\.0011n 0 2p$} $deck] \
        [regexp -all -line {^Vclock0  clock0  0  pwl\(0 0 } $deck]
} -cleanup {
    interp delete $child
} -result {1 1 1}

# ------------------------------------------------------------------
# VPWR current with CLK low
# ------------------------------------------------------------------

test sleep-1 {99 nA of leakage reads below the 100 nA limit} -body {
    lassign [runBench lsdff_sleep [case leak_099.spice]] status output
    regexp {^iq_vpwr_max_na = (\S+)$} $output -> value
    list $status [expr {abs($value - 99) < 0.5}] [expr {$value <= 100}]
} -result {0 1 1}

test sleep-2 {101 nA reads above it} -body {
    lassign [runBench lsdff_sleep [case leak_101.spice]] status output
    regexp {^iq_vpwr_max_na = (\S+)$} $output -> value
    list $status [expr {$value > 100}]
} -result {0 1}

test sleep-3 {an unset corner VDDL fails} -body {
    runBench lsdff_sleep [case leak_099.spice] VDDL {}
} -result {1 {} {lsdff_sleep: SIGNOFF_VDDL is not set}}

file delete -force $scratch
cleanupTests
