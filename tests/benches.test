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
option gmin=1e-15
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

# ------------------------------------------------------------------
# Lowest switching VDDL: DC fights
# ------------------------------------------------------------------

test dc-1 {a stand-in whose N1 fight needs the higher VDDL} -body {
    printed [runBench lslh_vmin_dc [case dc_rise_first.spice]]
} -result {vddl_dc_rise_v 0.743 vddl_dc_fall_v 0.622 vddl_dc_v 0.743}

test dc-2 {a stand-in whose N2 fight needs the higher VDDL} -body {
    printed [runBench lslh_vmin_dc [case dc_fall_first.spice]]
} -result {vddl_dc_rise_v 0.622 vddl_dc_fall_v 0.743 vddl_dc_v 0.743}

test dc-3 {a pull-down that never wins below VPWR fails} -body {
    lassign [runBench lslh_vmin_dc [case dc_never_wins.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin_dc: N1 is still 0.369 V at VDDL = 1.800 V, above the band of VGND at 0.180 V, so the pull-down never wins}}

test dc-4 {a node already at VGND when VDDL is 0 V fails} -body {
    lassign [runBench lslh_vmin_dc [case dc_won_at_start.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin_dc: N1 is 0.002 V at VDDL = 0.000 V, already within the band of VGND at the start of the sweep}}

test dc-input-1 {a missing netlist fails} -body {
    lassign [runBench lslh_vmin_dc [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_vmin_dc: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test dc-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lslh_vmin_dc [case dc_rise_first.spice] PATH [fakePath garbled_fight_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lslh_vmin_dc: unparsed figure line 'rise_1 = 1.7999E+0O'}}

test dc-input-3 {a netlist without the pair nodes fails on the ngspice error} -body {
    lassign [runBench lslh_vmin_dc [case stuck.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_vmin_dc: ngspice: Warning from checkvalid: vector xrise.n1 is not available * (see */lslh_vmin_dc.log)}}

# ------------------------------------------------------------------
# Lowest switching VDDL: transient against DC
# ------------------------------------------------------------------

test compare-1 {figures 0.060 V apart agree, in both orders} -setup {
    set child [benchInterp lslh_vmin_dc]
} -body {
    list [$child eval {compare_transient 0.870 0.810}] [$child eval {compare_transient 0.870 0.930}]
} -cleanup {
    interp delete $child
} -result {0.060 0.060}

test compare-2 {figures 0.061 V apart fail, in both orders} -setup {
    set child [benchInterp lslh_vmin_dc]
} -body {
    list [catch {$child eval {compare_transient 0.870 0.809}} below] $below \
         [catch {$child eval {compare_transient 0.870 0.931}} above] $above
} -cleanup {
    interp delete $child
} -result {1 {vddl_dc_v of 0.809 V lies 0.061 V from vddl_min_v of 0.870 V, more than 0.060 V} 1 {vddl_dc_v of 0.931 V lies 0.061 V from vddl_min_v of 0.870 V, more than 0.060 V}}

test compare-3 {a halved figure fails} -setup {
    set child [benchInterp lslh_vmin_dc]
} -body {
    $child eval {compare_transient 0.870 0.435}
} -cleanup {
    interp delete $child
} -returnCodes error -result {vddl_dc_v of 0.435 V lies 0.435 V from vddl_min_v of 0.870 V, more than 0.060 V}

# The cell's own schematic at ss_n40C_1v60, netlisted afresh from
# xschem/ into the scratch folder, once for both tests below
proc coldFigures {} {
    if {[info exists ::coldFigures]} {
        return $::coldFigures
    }
    set work [file join $::scratch schematic]
    file mkdir [file join $work home]
    file copy [file join $::root xschem] $work
    set here [pwd]
    cd $work
    try {
        exec env HOME=[file join $work home] [info nameofexecutable] xschem/netlist.tcl axlift_lslh_1 2>@1
    } finally {
        cd $here
    }
    set netlist [file join $work build spice axlift_lslh_1.spice]

    set header [file join $::scratch ss_n40C_header.spice]
    set channel [open $header w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp -40"
    close $channel

    set corner [list HEADER $header CORNER ss_n40C_1v60 PROCESS ss VDD 1.6 TEMP -40 VDDL 1.0]
    set transient [dict get [printed [runBench lslh_vmin $netlist {*}$corner]] vddl_min_v]
    set dc [dict get [printed [runBench lslh_vmin_dc $netlist {*}$corner]] vddl_dc_v]
    set ::coldFigures [list $transient $dc]
}

test compare-cold-1 {the schematic's DC and transient figures agree at ss_n40C_1v60} -setup {
    set child [benchInterp lslh_vmin_dc]
} -body {
    lassign [coldFigures] transient dc
    expr {[$child eval [list compare_transient $transient $dc]] <= 0.06}
} -cleanup {
    interp delete $child
} -result 1

test compare-cold-2 {the schematic's transient figure moved 0.061 V past the DC one fails} -setup {
    set child [benchInterp lslh_vmin_dc]
} -body {
    lassign [coldFigures] transient dc
    set results {}
    foreach sign {1 -1} {
        set moved [expr {$dc + $sign * 0.061}]
        lappend results [catch {$child eval [list compare_transient $moved $dc]}]
    }
    return $results
} -cleanup {
    interp delete $child
} -result {1 1}

# ------------------------------------------------------------------
# Stall at low VDDL
# ------------------------------------------------------------------

# A stand-in's stall reads within 0.1 us of its set time, because the
# edge takes 50 ns and the stall end is the last loud sample.
proc stallFigures {netlist} {
    set figures [printed [runBench lslh_stall [case $netlist]]]
    list [format %.0f [dict get $figures iq_stall_na]] \
         [format %.1f [dict get $figures stall_us]] \
         [dict get $figures stall_capped]
}

test stall-1 {the rising edge stalls longer and the falling one draws more} -body {
    stallFigures stall_rise_first.spice
} -result {6000 3.0 0}

test stall-2 {the falling edge stalls longer and the rising one draws more} -body {
    stallFigures stall_fall_first.spice
} -result {6000 3.0 0}

test stall-3 {a stand-in that flips within 10 ns reads no stall} -body {
    stallFigures stall_none.spice
} -result {0 0.0 0}

test stall-4 {a stall of 990 us reads below the cap} -body {
    set run [runBench lslh_stall [case stall_below_cap.spice]]
    set figures [printed $run]
    list [near [dict get $figures stall_us] 990 0.1] [dict get $figures stall_capped]
} -result {1 0}

test stall-5 {a stall of 1010 us reads as the cap, and says so} -body {
    set run [runBench lslh_stall [case stall_past_cap.spice]]
    list [printed $run] [string match {*VPWR still draws 4000 nA 1000 us after the rising edge, so stall_us is the cap*} [lindex $run 2]]
} -result {{iq_stall_na 6000 stall_us 1000.000 stall_capped 1} 1}

test stall-6 {90 nA of leakage lies below the quiet level} -body {
    stallFigures stall_leak_below.spice
} -result {6090 3.0 0}

test stall-7 {110 nA of leakage never falls below it} -body {
    stallFigures stall_leak_above.spice
} -result {6110 1000.0 1}

test stall-8 {a stall of 1.1 us reads above 1 us} -body {
    set stall [dict get [printed [runBench lslh_stall [case stall_past_limit.spice]]] stall_us]
    list [expr {$stall > 1.0}] [near $stall 1.1 0.1]
} -result {1 1}

test stall-9 {a stall current of 101 nA reads above 100 nA} -body {
    set current [dict get [printed [runBench lslh_stall [case stall_iq_past_limit.spice]]] iq_stall_na]
    list [expr {$current > 100}] [near $current 101 0.5]
} -result {1 1}

test stall-10 {a stall that ends without X flipping fails} -body {
    lassign [runBench lslh_stall [case stall_no_flip.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_stall: X is 0.000 V 1000 us after the rising edge, not at 1.8 V, although VPWR draws less than 100 nA}}

test stall-11 {a cell stuck at 0 fails before its falling edge} -body {
    lassign [runBench lslh_stall [case stuck.spice]] status output message
    list $status $output $message
} -result {1 {} {lslh_stall: X is 0.000 V before the falling edge, not at its old level of 1.8 V}}

test stall-input-1 {a missing netlist fails} -body {
    lassign [runBench lslh_stall [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_stall: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test stall-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lslh_stall [case stall_rise_first.spice] PATH [fakePath garbled_stall_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lslh_stall: unparsed figure line 'rise_current = -5.80912E-O6'}}

test stall-input-3 {a netlist without the cell fails on the ngspice error} -body {
    lassign [runBench lslh_stall [case no_cell.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lslh_stall: ngspice: Error: unknown subckt: * (see */lslh_stall.log)}}

# ------------------------------------------------------------------
# axlift_lsiso_1: lowest switching VDDL
# ------------------------------------------------------------------

test lsiso-vmin-1 {a stand-in whose rising edge stops first} -body {
    printed [runBench lsiso_vmin [case lsiso_rise_first.spice]]
} -result {vddl_min_v 0.740}

test lsiso-vmin-2 {a stand-in whose falling edge stops first} -body {
    printed [runBench lsiso_vmin [case lsiso_fall_first.spice]]
} -result {vddl_min_v 0.740}

test lsiso-vmin-3 {a stand-in just past the 0.90 V limit reads above it} -body {
    set figure [dict get [printed [runBench lsiso_vmin [case lsiso_past_limit.spice]]] vddl_min_v]
    list $figure [expr {$figure > 0.90}]
} -result {0.910 1}

test lsiso-vmin-4 {a cell stuck at 0 fails at the start} -body {
    lassign [runBench lsiso_vmin [case lsiso_stuck.spice]] status output message
    list $status $output $message
} -result {1 {} {lsiso_vmin: axlift_lsiso_1 does not switch at the starting VDDL of 1.000 V (X is 0.000 V after the fall and 0.000 V after the rise)}}

test lsiso-vmin-input-1 {a missing netlist fails} -body {
    lassign [runBench lsiso_vmin [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lsiso_vmin: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test lsiso-vmin-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lsiso_vmin [case lsiso_rise_first.spice] PATH [fakePath garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lsiso_vmin: unparsed figure line 'high_0 = 1.8E+0O'}}

test lsiso-vmin-input-3 {a netlist without the cell fails on the ngspice error} -body {
    lassign [runBench lsiso_vmin [case no_cell.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lsiso_vmin: ngspice: Error: unknown subckt: * (see */lsiso_vmin.log)}}

# ------------------------------------------------------------------
# axlift_lsiso_1: quiescent current
# ------------------------------------------------------------------

# The state that drew the most, from a run's last stderr line
proc largestState {run} {
    regexp {largest from (\S+) in state (\S+)$} [lindex $run 2] -> supply state
    list $supply $state
}

test lsiso-iq-1 {VPWR draws more, in a sleep state} -body {
    set run [runBench lsiso_iq [case lsiso_iq_vpwr.spice]]
    list [format %.1f [dict get [printed $run] iq_max_na]] [largestState $run]
} -result {150.0 {VPWR a1_s1_by_sleep}}

test lsiso-iq-2 {VDDL draws more, in an awake state} -body {
    set run [runBench lsiso_iq [case lsiso_iq_vddl.spice]]
    list [format %.1f [dict get [printed $run] iq_max_na]] [largestState $run]
} -result {150.0 {VDDL a1_s0_by_a}}

test lsiso-iq-3 {101 nA reads above the 100 nA limit} -body {
    set current [dict get [printed [runBench lsiso_iq [case lsiso_iq_past_limit.spice]]] iq_max_na]
    list [expr {$current > 100}] [near $current 101 0.5]
} -result {1 1}

test lsiso-iq-4 {99 nA reads below it} -body {
    set current [dict get [printed [runBench lsiso_iq [case lsiso_iq_below_limit.spice]]] iq_max_na]
    list [expr {$current <= 100}] [near $current 99 0.5]
} -result {1 1}

test lsiso-iq-5 {the largest current is picked in either order of states and supplies} -setup {
    set child [benchInterp lsiso_iq]
} -body {
    list [$child eval {largest_current {one {vpwr -2e-9 vddl 1e-9} two {vpwr 1e-9 vddl -3e-9}}}] \
         [$child eval {largest_current {two {vddl -3e-9 vpwr 1e-9} one {vddl 1e-9 vpwr -2e-9}}}] \
         [$child eval {largest_current {one {vpwr -3e-9 vddl 1e-9} two {vpwr 1e-9 vddl -2e-9}}}]
} -cleanup {
    interp delete $child
} -result {{3.0 vddl two} {3.0 vddl two} {3.0 vpwr one}}

test lsiso-iq-6 {a cell stuck at 0 fails in its first state} -body {
    lassign [runBench lsiso_iq [case lsiso_stuck.spice]] status output message
    list $status $output [lindex [split $message \n] end]
} -result {1 {} {lsiso_iq: X is 0.000 V at the end of state a1_s0_by_a, not within 10 % of 1.8 V}}

test lsiso-iq-7 {a cell that ignores SLEEP fails in the first sleep state} -body {
    lassign [runBench lsiso_iq [case lsiso_no_clamp.spice]] status output message
    list $status $output [lindex [split $message \n] end]
} -result {1 {} {lsiso_iq: X is 1.800 V at the end of state a1_s1_by_sleep, not within 10 % of 0 V}}

test lsiso-iq-input-1 {a missing netlist fails} -body {
    lassign [runBench lsiso_iq [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lsiso_iq: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test lsiso-iq-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lsiso_iq [case lsiso_iq_vpwr.spice] PATH [fakePath lsiso_garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lsiso_iq: unparsed figure line 'current_vpwr_a1_s0_by_a = -1.01605E-1I'}}

test lsiso-iq-input-3 {an unset corner VDDL fails} -body {
    lassign [runBench lsiso_iq [case lsiso_iq_vpwr.spice] VDDL {}] status output message
    list $status $output $message
} -result {1 {} {lsiso_iq: SIGNOFF_VDDL is not set}}

# The schematic at tt, 25 C, netlisted afresh from xschem/ into the
# scratch folder. Only the awake states are compared: in sleep N1 or
# N2 floats, and 100 ns after the edge its decay still outweighs the
# leakage that .op finds.
proc lsisoSchematic {} {
    if {[info exists ::lsisoNetlist]} {
        return $::lsisoNetlist
    }
    set work [file join $::scratch lsiso_schematic]
    file mkdir [file join $work home]
    file copy [file join $::root xschem] $work
    set here [pwd]
    cd $work
    try {
        exec env HOME=[file join $work home] [info nameofexecutable] xschem/netlist.tcl axlift_lsiso_1 2>@1
    } finally {
        cd $here
    }
    set ::lsisoNetlist [file join $work build spice axlift_lsiso_1.spice]
}

test lsiso-iq-op-1 {awake quiescent currents of the schematic match .op} -setup {
    set header [file join $scratch lsiso_tt_header.spice]
    set channel [open $header w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25"
    close $channel
    set netlist [lsisoSchematic]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [runFolder]
} -body {
    set run [runBench lsiso_iq $netlist HEADER $header]
    set transient {}
    foreach line [split [lindex $run 2] \n] {
        if {[regexp {^lsiso_iq: (a[01]_s0_by_a) from (VPWR|VDDL), (\S+) nA$} $line -> state supply value]} {
            dict set transient [string range $state 0 1]_[string tolower $supply] $value
        }
    }
    set text [spice::run lsiso_operating_point [string map [list @HEADER@ $header @NETLIST@ $netlist] {* operating-point supply currents of axlift_lsiso_1
.include "@HEADER@"
.include "@NETLIST@"
Vpwr   VPWR   0  1.8
Vvddl  VDDL   0  1.0
Va     A      0  1.0
Vsleep SLEEP  0  0
Xdut   A SLEEP VDDL 0 VPWR X  axlift_lsiso_1
.control
set num_threads=1
option gmin=1e-15
op
let vpwr_a1 = -i(vpwr)
let vddl_a1 = -i(vvddl)
echo "op_a1_vpwr = $&vpwr_a1"
echo "op_a1_vddl = $&vddl_a1"
destroy all
alter va dc = 0
op
let vpwr_a0 = -i(vpwr)
let vddl_a0 = -i(vvddl)
echo "op_a0_vpwr = $&vpwr_a0"
echo "op_a0_vddl = $&vddl_a0"
destroy all
.endc
.end
}]]
    set reference [spice::figures $text {op_a1_vpwr op_a1_vddl op_a0_vpwr op_a0_vddl}]
    set ratios {}
    foreach key {a0_vpwr a0_vddl a1_vpwr a1_vddl} {
        set operating [expr {[dict get $reference op_$key] * 1e9}]
        lappend ratios $key [near [expr {[dict get $transient $key] / $operating}] 1 0.02]
    }
    return $ratios
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {a0_vpwr 1 a0_vddl 1 a1_vpwr 1 a1_vddl 1}

# ------------------------------------------------------------------
# axlift_lsiso_1: clamp with VDDL switched off
# ------------------------------------------------------------------

proc sleepFigures {netlist} {
    set figures [printed [runBench lsiso_sleep [case $netlist]]]
    list [format %.2f [dict get $figures x_pct]] [format %.1f [dict get $figures iq_vpwr_na]]
}

test lsiso-sleep-1 {a clean clamp reads 0 % and 0 nA} -body {
    sleepFigures lsiso_sleep_clean.spice
} -result {0.00 0.0}

test lsiso-sleep-2 {VDDL at 0 V is the worse case} -body {
    sleepFigures lsiso_sleep_zero_worse.spice
} -result {12.00 150.0}

test lsiso-sleep-3 {floating VDDL is the worse case} -body {
    sleepFigures lsiso_sleep_float_worse.spice
} -result {12.00 150.0}

test lsiso-sleep-4 {10.1 % and 101 nA read above their limits} -body {
    lassign [sleepFigures lsiso_sleep_past_limit.spice] share current
    list $share [expr {$share > 10}] $current [expr {$current > 100}]
} -result {10.10 1 101.0 1}

test lsiso-sleep-5 {a fault that shows only while A is high is found} -body {
    sleepFigures lsiso_sleep_a_high.spice
} -result {20.00 200.0}

test lsiso-sleep-6 {a cell that ignores SLEEP reads X at VPWR} -body {
    sleepFigures lsiso_no_clamp.spice
} -result {100.00 0.0}

test lsiso-sleep-7 {a cell stuck at 0 fails before SLEEP rises} -body {
    lassign [runBench lsiso_sleep [case lsiso_stuck.spice]] status output message
    list $status $output $message
} -result {1 {} {lsiso_sleep: X of the zero instance is 0.000 V before SLEEP rises, not at VPWR of 1.8 V}}

test lsiso-sleep-input-1 {a missing netlist fails} -body {
    lassign [runBench lsiso_sleep [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lsiso_sleep: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test lsiso-sleep-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lsiso_sleep [case lsiso_sleep_clean.spice] PATH [fakePath lsiso_garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lsiso_sleep: unparsed figure line 'zero_top = 8.8227E-O4'}}

test lsiso-sleep-input-3 {a netlist without the cell fails on the ngspice error} -body {
    lassign [runBench lsiso_sleep [case no_cell.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lsiso_sleep: ngspice: Error: unknown subckt: * (see */lsiso_sleep.log)}}

# ------------------------------------------------------------------
# axlift_lsiso_1: VDDL above VPWR
# ------------------------------------------------------------------

# A stand-in's delay is about half its ramp, so 2 ns and 4 ns ramps
# read within 0.1 ns of 1 ns and 2 ns, and a swapped edge would read
# the other.
proc aboveFigures {netlist args} {
    printed [runBench lsiso_above [case $netlist] {*}$args]
}

test lsiso-above-1 {a fast rise and a slow fall keep their own delays} -body {
    set figures [aboveFigures lsiso_rise_fast.spice]
    list [dict get $figures swing_pct] \
         [near [dict get $figures delay_rise_ns] 1.0 0.1] [near [dict get $figures delay_fall_ns] 2.0 0.1]
} -result {100.00 1 1}

test lsiso-above-2 {a slow rise and a fast fall keep their own delays} -body {
    set figures [aboveFigures lsiso_fall_fast.spice]
    list [dict get $figures swing_pct] \
         [near [dict get $figures delay_rise_ns] 2.0 0.1] [near [dict get $figures delay_fall_ns] 1.0 0.1]
} -result {100.00 1 1}

test lsiso-above-3 {a swing of 89 % reads below the 90 % limit} -body {
    set swing [dict get [printed [runBench lsiso_above [case lsiso_swing_89.spice]]] swing_pct]
    list $swing [expr {$swing < 90}]
} -result {89.00 1}

test lsiso-above-4 {a swing of 91 % reads above it} -body {
    set swing [dict get [printed [runBench lsiso_above [case lsiso_swing_91.spice]]] swing_pct]
    list $swing [expr {$swing >= 90}]
} -result {91.00 1}

test lsiso-above-5 {VDDL is VPWR plus 0.20 V, whatever the corner's vddl} -body {
    list [dict get [aboveFigures lsiso_above_1v90.spice VDDL 1.0] swing_pct] \
         [dict get [aboveFigures lsiso_above_1v90.spice VDD 1.6 VDDL 1.8] swing_pct]
} -result {100.00 0.00}

test lsiso-above-6 {a cell stuck at 0 reads no swing and no delays} -body {
    lassign [runBench lsiso_above [case lsiso_stuck.spice]] status output message
    list $status $output [lindex [split $message \n] 0]
} -result {0 {swing_pct = 0.00} {lsiso_above: X is 0.000 V after the fall and 0.000 V after the rise, so no delay is measured}}

test lsiso-above-input-1 {a missing netlist fails} -body {
    lassign [runBench lsiso_above [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {lsiso_above: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test lsiso-above-input-2 {garbled ngspice output fails} -body {
    lassign [runBench lsiso_above [case lsiso_rise_fast.spice] PATH [fakePath lsiso_garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {lsiso_above: unparsed figure line 'high = 1.8E+0O'}}

test lsiso-above-input-3 {a corner VDD with a unit fails} -body {
    lassign [runBench lsiso_above [case lsiso_rise_fast.spice] VDD 1.8V] status output message
    list $status $output $message
} -result {1 {} {lsiso_above: SIGNOFF_VDD is '1.8V', which is no number of volts}}

file delete -force $scratch
cleanupTests
