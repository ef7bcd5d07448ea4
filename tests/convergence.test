# ------------------------------------------------------------------
# convergence.test: pass-deciding transients at a finer step
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] convergence-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $benches spice.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Figures of the step check must agree within 10 % of the finer run
set tolerance 0.10

proc runFolder {} {
    set path [file join $::scratch run[incr ::runCount]]
    file mkdir $path
    return $path
}

# Model header of a corner, as the characteriser loads the models
proc header {process temp} {
    set path [file join $::scratch header_${process}_$temp.spice]
    set channel [open $path w]
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process\n.temp $temp"
    close $channel
    return $path
}

# The extracted netlist that signoff simulates; the test fails, never
# skips, when it has not been built
proc extracted {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "$path does not exist; run make extracted first"
    }
    return $path
}

# Runs a bench's main with each step setting divided by divisor, and
# returns the figures that it printed
proc runDivided {bench settings divisor corner} {
    set script [list source [file join $::benches $bench.tcl]]
    foreach name $settings {
        append script "\nset $name \[expr {\$$name / double($divisor)}\]"
    }
    append script "\nif {\[catch main message\]} {puts stderr \$message; exit 1}"
    set assigned {}
    dict for {name value} [dict merge $corner [dict create DIR [runFolder]]] {
        lappend assigned SIGNOFF_$name=$value
    }
    set text [exec env {*}$assigned [info nameofexecutable] << $script 2> [file join $::scratch $bench.err]]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc agreeAll {coarse fine {floor 0}} {
    dict for {name value} $fine {
        spice::agree $name [dict get $coarse $name] $value $::tolerance $floor
    }
    return [dict keys $fine]
}

# ------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------

test agree-1 {figures 10 % apart agree, in both orders} -body {
    list [spice::agree delay 11.0 10.0 0.10] [spice::agree delay 9.0 10.0 0.10]
} -result {1 1}

test agree-2 {figures just past 10 % apart fail, in both orders} -body {
    list [catch {spice::agree delay 11.01 10.0 0.10}] [catch {spice::agree delay 8.99 10.0 0.10}]
} -result {1 1}

test agree-3 {a halved figure fails} -body {
    spice::agree fall_ns 25.6 51.2 0.10
} -returnCodes error -result {fall_ns is 25.6 at the bench's step and 51.2 at a five times smaller one}

test agree-4 {figures near zero agree within the floor} -body {
    spice::agree x_pct 0.004 0.001 0.10 0.01
} -result 1

test agree-5 {a garbled figure fails} -body {
    spice::agree fall_ns 51.2O 51.2 0.10
} -returnCodes error -result {fall_ns: '51.2O' is no number}

# ------------------------------------------------------------------
# Lowest switching VDDL of lslh_1
# ------------------------------------------------------------------

# At tt the search finds 0.81 V with its 50 ps step. The point and the
# one below it must give the same verdict and times at a 10 ps step;
# a 1 ns step had read 38 ns at 0.80 V where converged runs read 52 ns.
proc floorTimes {vddl step} {
    set child [interp create]
    $child eval [list namespace eval vmin {
        variable bench lslh_vmin
        variable cell  axlift_lslh_1
        variable pins  "A VDDL 0 VPWR X"
        variable extra ""
    }]
    $child eval [list source [file join $::benches vmin.tcl]]
    $child eval [list set ::env(SIGNOFF_DIR) [runFolder]]
    set deck [$child eval [list point_deck [header tt 25] [extracted axlift_lslh_1] 1.8 $vddl $step]]
    set text [$child eval [list spice::run floor $deck]]
    set bench_step [$child eval {set max_step_ps}]
    set window [$child eval {set window_ns}]
    interp delete $child
    list [spice::figures $text {fall_ns rise_ns}] $bench_step $window
}

foreach {number vddl} {1 0.81 2 0.80} {
    test floor-$number "lslh_1 at $vddl V and tt: the same verdict and times at a five times smaller step" -body {
        lassign [floorTimes $vddl 50] coarse bench_step window
        lassign [floorTimes $vddl 10] fine
        set verdicts {}
        foreach times [list $coarse $fine] {
            lappend verdicts [expr {max([dict get $times fall_ns], [dict get $times rise_ns]) <= $window}]
        }
        list $bench_step [lindex $verdicts 0] [expr {[lindex $verdicts 0] == [lindex $verdicts 1]}] [agreeAll $coarse $fine]
    } -result [list 50 [expr {$vddl > 0.805}] 1 {fall_ns rise_ns}]
}

# ------------------------------------------------------------------
# Lowest VDDL at which lsdff_1 captures D
# ------------------------------------------------------------------

# At ss_n40C_1v60 the search finds 0.76 V. At that point Q must move as
# fast at both steps; one step below it the search's verdicts must
# agree, since Q then never moves and has no time to compare.
proc lsdffPoint {vddl step} {
    set child [interp create]
    $child eval [list source [file join $::benches lsdff_vmin.tcl]]
    $child eval [list set ::env(SIGNOFF_DIR) [runFolder]]
    set deck [$child eval [list point_deck [header ss -40] [extracted axlift_lsdff_1] 1.6 $vddl $step]]
    set text [$child eval [list spice::run floor $deck]]
    interp delete $child
    spice::figures $text {fall_ns rise_ns}
}

proc lsdffVerdicts {start step} {
    set child [interp create]
    $child eval [list source [file join $::benches lsdff_vmin.tcl]]
    $child eval [list set ::env(SIGNOFF_DIR) [runFolder]]
    $child eval [list set max_step_ps $step]
    set deck [$child eval [list vmin_deck [header ss -40] [extracted axlift_lsdff_1] 1.6 $start 2]]
    set text [$child eval [list spice::run floor $deck]]
    set lowest [$child eval [list lowest_switching $text $start 1.6 2]]
    interp delete $child
    return $lowest
}

test floor-3 {lsdff_1 at 0.76 V and ss_n40C_1v60: the same times at a five times smaller step} -body {
    agreeAll [lsdffPoint 0.76 50] [lsdffPoint 0.76 10]
} -result {fall_ns rise_ns}

test floor-4 {lsdff_1 at ss_n40C_1v60: 0.76 V captures and 0.75 V does not, at both steps} -body {
    list [lsdffVerdicts 0.76 50] [lsdffVerdicts 0.76 10]
} -result {0.76 0.76}

# ------------------------------------------------------------------
# Sleep and stall benches
# ------------------------------------------------------------------

set ss_cold [dict create CORNER ss_n40C_1v60 PROCESS ss VDD 1.6 TEMP -40 VDDL 1.0 SEED 1]

# X in sleep lies near 0.1 % of VPWR, so a floor of 0.01 % stands for
# agreement there; the current must agree within the tolerance.
test sleep-1 {lsiso_1 in sleep at ss_n40C_1v60: the same figures at a five times smaller step} -body {
    set corner [dict merge $ss_cold [dict create HEADER [header ss -40] NETLIST [extracted axlift_lsiso_1]]]
    set coarse [runDivided lsiso_sleep {max_step_ps} 1 $corner]
    set fine [runDivided lsiso_sleep {max_step_ps} 5 $corner]
    spice::agree iq_vpwr_na [dict get $coarse iq_vpwr_na] [dict get $fine iq_vpwr_na] $tolerance
    spice::agree x_pct [dict get $coarse x_pct] [dict get $fine x_pct] $tolerance 0.01
} -result 1

test sleep-2 {lsdff_1 with CLK low at ss_n40C_1v60: the same current at a five times smaller step} -body {
    set corner [dict merge $ss_cold [dict create HEADER [header ss -40] NETLIST [extracted axlift_lsdff_1]]]
    set coarse [runDivided lsdff_sleep {max_step_ps} 1 $corner]
    set fine [runDivided lsdff_sleep {max_step_ps} 5 $corner]
    spice::agree iq_vpwr_max_na [dict get $coarse iq_vpwr_max_na] [dict get $fine iq_vpwr_max_na] $tolerance
} -result 1

# The stall at ss_n40C_1v60 is the long one, some 570 us
test stall-1 {lslh_1 stall at ss_n40C_1v60: the same figures at five times smaller steps} -body {
    set corner [dict merge $ss_cold [dict create HEADER [header ss -40] NETLIST [extracted axlift_lslh_1]]]
    set coarse [runDivided lslh_stall {window_step_ns long_step_us} 1 $corner]
    set fine [runDivided lslh_stall {window_step_ns long_step_us} 5 $corner]
    list [dict get $coarse stall_capped] [agreeAll $coarse $fine]
} -result {0 {iq_stall_na stall_us stall_capped}}

# ------------------------------------------------------------------
# Quiescent current against the Liberty leakage
# ------------------------------------------------------------------

# Leakage power of one state of a cell in a Liberty file, nW
proc libertyLeakage {path cell when} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set body [string range $text $start end]
    set pattern [string map [list @WHEN@ [string map {! \\!} $when]] \
        {leakage_power \(\) \{\s*when : "@WHEN@";\s*value : (\S+);}]
    if {![regexp $pattern $body -> value]} {
        error "$cell in $path has no leakage state $when"
    }
    return $value
}

# The bench's supply currents of state A = 0, times their supplies,
# against the Liberty's leakage of !A at tt. The default gmin read
# three times the Liberty figure here.
test leakage-1 {lslh_1 quiescent power with A at 0 matches its tt Liberty leakage} -body {
    set corner [dict create CORNER tt_025C_1v80 PROCESS tt VDD 1.8 TEMP 25 VDDL 1.0 SEED 1 \
        HEADER [header tt 25] NETLIST [extracted axlift_lslh_1]]
    set figures [runDivided lslh_iq {} 1 $corner]
    set bench_nw [expr {[dict get $figures iq_vpwr_a0_na] * 1.8 + [dict get $figures iq_vddl_a0_na] * 1.0}]
    set liberty_nw [libertyLeakage [file join $root lib axlift__tt_025C_1v80.lib] axlift_lslh_1 !A]
    expr {abs($bench_nw / $liberty_nw - 1) <= 0.05 ? "agree" : "bench $bench_nw nW, Liberty $liberty_nw nW"}
} -result agree

test leakage-2 {a cell that the Liberty lacks fails} -body {
    libertyLeakage [file join $root lib axlift__tt_025C_1v80.lib] axlift_nocell_1 !A
} -returnCodes error -match glob -result {*axlift__tt_025C_1v80.lib has no cell axlift_nocell_1}

file delete -force $scratch
cleanupTests
