# ------------------------------------------------------------------
# benches.test: lslh_1 spec-row benches against stand-in cells
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set cases   [file join $root tests cases benches]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] benches-[pid]]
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
# settings say otherwise, and returns {status stdout stderr}. A setting
# with an empty value is left out of the environment.
proc runBench {bench netlist args} {
    set settings [dict create \
        CORNER tt_025C_1v80 PROCESS tt VDD 1.8 TEMP 25 VDDL 1.0 SEED 1 \
        HEADER [case header.spice] NETLIST $netlist DIR [runFolder]]
    set settings [dict merge $settings $args]
    set unset [lmap name [array names ::env SIGNOFF_*] {list -u $name}]
    set assigned {}
    dict for {name value} $settings {
        if {$name eq "PATH"} {
            lappend assigned PATH=$value
        } elseif {$value ne ""} {
            lappend assigned SIGNOFF_$name=$value
        }
    }
    set command [list env {*}[concat {*}$unset] {*}$assigned]
    set out [file join $::scratch out[incr ::runCount]]
    set status [catch {
        exec {*}$command [info nameofexecutable] [file join $::benches $bench.tcl] > $out.stdout 2> $out.stderr
    }]
    list $status [readText $out.stdout] [readText $out.stderr]
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string trim $text
}

# The figures that a run printed, as "name value" pairs
proc printed {run} {
    set pairs {}
    foreach line [split [lindex $run 1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return $pairs
}

# A bench loaded into its own interpreter, for its procs alone
proc benchInterp {bench} {
    set child [interp create]
    $child eval [list source [file join $::benches $bench.tcl]]
    return $child
}

# A fake ngspice that prints its case file, on a PATH of its own
proc fakePath {script} {
    set folder [file join $::scratch fake[incr ::runCount]]
    file mkdir $folder
    file copy [case $script] [file join $folder ngspice]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder:$::env(PATH)
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------
# Shared ngspice code
# ------------------------------------------------------------------

source [file join $benches spice.tcl]

test spice-figures-1 {figures read "name = number" lines in any case} -body {
    spice::figures "Circuit: x\nLOW_0 = 4.5E-09\nhigh_0   =   1.8\nother = nan" {low_0 high_0}
} -result {low_0 4.5e-9 high_0 1.8}

test spice-figures-2 {a missing figure fails} -body {
    spice::figures "low_0 = 1" {low_0 high_0}
} -returnCodes error -result {ngspice printed no line 'high_0 = number'}

test spice-figures-3 {a figure printed twice fails} -body {
    spice::figures "low_0 = 1\nlow_0 = 2" {low_0}
} -returnCodes error -result {low_0 is printed more than once}

test spice-figures-4 {a value that is no number fails} -body {
    spice::figures "low_0 = 1.8E+0O" {low_0}
} -returnCodes error -result {unparsed figure line 'low_0 = 1.8E+0O'}

test spice-figures-5 {nan fails} -body {
    spice::figures "low_0 = nan" {low_0}
} -returnCodes error -result {unparsed figure line 'low_0 = nan'}

test spice-figures-6 {a value past the double range fails} -body {
    spice::figures "low_0 = 1e400" {low_0}
} -returnCodes error -result {unparsed figure line 'low_0 = 1e400'}

test spice-figures-7 {words after the value fail} -body {
    spice::figures "low_0 = 1.0 at= 2e-08" {low_0}
} -returnCodes error -result {unparsed figure line 'low_0 = 1.0 at= 2e-08'}

test spice-figures-8 {an empty value fails} -body {
    spice::figures "low_0 = " {low_0}
} -returnCodes error -result {unparsed figure line 'low_0 ='}

test spice-rail-1 {a level 10 % of VPWR from its rail is at it} -body {
    list [spice::at_rail 0.179 0 1.8] [spice::at_rail 1.621 1.8 1.8]
} -result {1 1}

test spice-rail-2 {a level just past 10 % of VPWR is not} -body {
    list [spice::at_rail 0.181 0 1.8] [spice::at_rail 1.619 1.8 1.8]
} -result {0 0}

test spice-run-1 {a folder that does not exist fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $scratch absent]
} -body {
    spice::run probe "* probe\n.end\n"
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR names */absent, which is no writable folder}

# ------------------------------------------------------------------
# Lowest switching VDDL: the search
# ------------------------------------------------------------------

test vmin-1 {a stand-in whose rising edge stops first} -body {
    printed [runBench lslh_vmin [case rise_first.spice]]
} -result {vddl_min_v 0.740}

test vmin-2 {a stand-in whose falling edge stops first} -body {
    printed [runBench lslh_vmin [case fall_first.spice]]
} -result {vddl_min_v 0.740}

test vmin-3 {a stand-in just past the 0.90 V limit reads above it} -body {
    set figure [dict get [printed [runBench lslh_vmin [case past_limit.spice]]] vddl_min_v]
    list $figure [expr {$figure > 0.90}]
} -result {0.910 1}

test vmin-4 {a stand-in that never stops switching fails} -body {
    lassign [runBench lslh_vmin [case never_stops.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: axlift_lslh_1 still switched at 0.010 V, the last of 100 steps, so the search found no edge}}

test vmin-5 {an edge at the last step of the count from 1.80 V} -body {
    printed [runBench lslh_vmin [case last_step.spice] VDDL 1.80]
} -result {vddl_min_v 0.320}

test vmin-6 {an edge one step past the count fails} -body {
    lassign [runBench lslh_vmin [case past_last_step.spice] VDDL 1.80] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: axlift_lslh_1 still switched at 0.310 V, the last of 150 steps, so the search found no edge}}

test vmin-7 {X at 90 % of VPWR 39 ns after each edge switches} -body {
    printed [runBench lslh_vmin [case slew_39ns.spice]]
} -result {vddl_min_v 0.700}

test vmin-8 {X at 90 % of VPWR 41 ns after each edge does not} -body {
    lassign [runBench lslh_vmin [case slew_41ns.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_vmin: axlift_lslh_1 does not switch at the starting VDDL of 1.000 V (X is * V after the fall and * V after the rise)}}

test vmin-9 {a cell stuck at 0 fails at the start} -body {
    lassign [runBench lslh_vmin [case stuck.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: axlift_lslh_1 does not switch at the starting VDDL of 1.000 V (X is 0.000 V after the fall and 0.000 V after the rise)}}

test vmin-10 {steps that switch after one that missed are refused} -setup {
    set child [benchInterp lslh_vmin]
} -body {
    $child eval {lowest_switching "steps = 2\nvddl_0 = 1\nlow_0 = 1.8\nhigh_0 = 1.8\nvddl_1 = 0.99\nlow_1 = 0\nhigh_1 = 1.8" 1.0 1.8 100}
} -cleanup {
    interp delete $child
} -returnCodes error -result {ngspice went on after step 0, where X missed a rail}

test vmin-11 {a search that ends early without a miss is refused} -setup {
    set child [benchInterp lslh_vmin]
} -body {
    $child eval {lowest_switching "steps = 1\nvddl_0 = 1\nlow_0 = 0\nhigh_0 = 1.8" 1.0 1.8 100}
} -cleanup {
    interp delete $child
} -returnCodes error -result {ngspice stopped after 1 steps, although X reached both rails in each}

test vmin-12 {a step at another VDDL than the search's is refused} -setup {
    set child [benchInterp lslh_vmin]
} -body {
    $child eval {lowest_switching "steps = 2\nvddl_0 = 1\nlow_0 = 0\nhigh_0 = 1.8\nvddl_1 = 0.9\nlow_1 = 1.8\nhigh_1 = 1.8" 1.0 1.8 100}
} -cleanup {
    interp delete $child
} -returnCodes error -result {step 1 ran at 0.9 V, not at 0.990 V}

# ------------------------------------------------------------------
# Lowest switching VDDL: missing and garbled inputs
# ------------------------------------------------------------------

test vmin-input-1 {a missing netlist fails} -body {
    lassign [runBench lslh_vmin [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_vmin: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test vmin-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lslh_vmin [case rise_first.spice] PATH [fakePath garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: unparsed figure line 'high_0 = 1.8E+0O'}}

test vmin-input-3 {a netlist without the cell fails on the ngspice error} -body {
    lassign [runBench lslh_vmin [case no_cell.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_vmin: ngspice: Error: unknown subckt: * (see */lslh_vmin.log)}}

test vmin-input-4 {an unset corner VDDL fails} -body {
    lassign [runBench lslh_vmin [case rise_first.spice] VDDL {}] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: SIGNOFF_VDDL is not set}}

test vmin-input-5 {a corner VDDL with a unit fails} -body {
    lassign [runBench lslh_vmin [case rise_first.spice] VDDL 1.0V] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: SIGNOFF_VDDL is '1.0V', which is no number of volts}}

test vmin-input-6 {ngspice missing from PATH fails} -body {
    lassign [runBench lslh_vmin [case rise_first.spice] PATH [file join $scratch empty]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin: ngspice is not on PATH}}

# ------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------

test iq-1 {a known leakage reads back in its own state only} -body {
    set figures [printed [runBench lslh_iq [case iq_leak.spice]]]
    list [near [dict get $figures iq_vpwr_a0_na] 150 0.5] \
         [near [dict get $figures iq_vddl_a1_na] 101 0.5] \
         [near [dict get $figures iq_vpwr_a1_na] 0 0.01] \
         [near [dict get $figures iq_vddl_a0_na] 0 0.01] \
         [dict size $figures]
} -result {1 1 1 1 4}

test iq-2 {current that VDDL sinks is printed as a magnitude} -body {
    set figures [printed [runBench lslh_iq [case iq_backfeed.spice]]]
    dict map {name value} $figures {near $value 100 0.5}
} -result {iq_vpwr_a0_na 1 iq_vddl_a0_na 1 iq_vpwr_a1_na 1 iq_vddl_a1_na 1}

test iq-3 {a cell that never reaches state a1 fails} -body {
    lassign [runBench lslh_iq [case stuck.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_iq: X is 0.000 V at the end of state a1, not within 10 % of 1.8 V}}

test iq-input-1 {a missing netlist fails} -body {
    lassign [runBench lslh_iq [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_iq: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test iq-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lslh_iq [case iq_leak.spice] PATH [fakePath garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lslh_iq: unparsed figure line 'current_vddl_a0 = -1.02293E-1Z'}}

test iq-input-3 {a missing header fails} -body {
    lassign [runBench lslh_iq [case iq_leak.spice] HEADER [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_iq: SIGNOFF_HEADER names */absent.spice, which is no readable file}}

# ------------------------------------------------------------------
# Quiescent current against operating points
# ------------------------------------------------------------------

# The transistor stand-in at tt, 25 C. Each state's operating point is
# unique at VDDL = 1.00 V, so .op needs no nodeset. The two states
# differ by 13 % from VPWR and by a factor of 37 from VDDL.
test iq-op-1 {transient quiescent currents match .op in both states} -setup {
    set header [file join $scratch tt_header.spice]
    set channel [open $header w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25"
    close $channel
    set netlist [case axlift_lslh_1.spice]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [runFolder]
} -body {
    set figures [printed [runBench lslh_iq $netlist HEADER $header]]
    set text [spice::run operating_point [string map [list @HEADER@ $header @NETLIST@ $netlist] {* operating-point supply currents of axlift_lslh_1
.include "@HEADER@"
.include "@NETLIST@"
Vpwr   VPWR  0  1.8
Vvddl  VDDL  0  1.0
Va     A     0  1.0
Xdut   A VDDL 0 VPWR X  axlift_lslh_1
.control
set num_threads=1
op
let vpwr_a1 = -i(vpwr)
let vddl_a1 = -i(vvddl)
echo "op_vpwr_a1 = $&vpwr_a1"
echo "op_vddl_a1 = $&vddl_a1"
destroy all
alter va dc = 0
op
let vpwr_a0 = -i(vpwr)
let vddl_a0 = -i(vvddl)
echo "op_vpwr_a0 = $&vpwr_a0"
echo "op_vddl_a0 = $&vddl_a0"
destroy all
.endc
.end
}]]
    set reference [spice::figures $text {op_vpwr_a1 op_vddl_a1 op_vpwr_a0 op_vddl_a0}]
    set ratios {}
    foreach state {a0 a1} {
        foreach supply {vpwr vddl} {
            set transient [dict get $figures iq_${supply}_${state}_na]
            set operating [expr {[dict get $reference op_${supply}_$state] * 1e9}]
            lappend ratios ${supply}_$state [near [expr {$transient / $operating}] 1 0.02]
        }
    }
    return $ratios
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {vpwr_a0 1 vddl_a0 1 vpwr_a1 1 vddl_a1 1}

file delete -force $scratch
cleanupTests
