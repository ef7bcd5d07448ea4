# ------------------------------------------------------------------
# release.test: release-glitch bench of the clamping cells
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches release.tcl]
set cases   [file join $root tests cases release]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] release-[pid]]
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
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

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string trim $text
}

# Runs the bench as signoff would, at a 1.80 V and 25 C corner unless
# settings say otherwise, and returns {status stdout stderr}. A setting
# with an empty value is left out of the environment.
proc runBench {arguments netlist args} {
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
    set out [file join $::scratch out[incr ::runCount]]
    set status [catch {
        exec env {*}[concat {*}$unset] {*}$assigned [info nameofexecutable] $::bench {*}$arguments \
            > $out.stdout 2> $out.stderr
    }]
    list $status [readText $out.stdout] [readText $out.stderr]
}

# The status, stdout and last stderr line of a run
proc failure {run} {
    lassign $run status output message
    list $status $output [lindex [split $message \n] end]
}

# The figure of the cases with A at the clamp value, or of the others
proc glitch {run {figure held}} {
    lassign $run status output message
    if {$status || ![regexp -line "^${figure}_pct = (\\S+)$" $output -> value]} {
        error "the bench printed '$output' ($message)"
    }
    return $value
}

# The bench loaded into its own interpreter, for its procs alone. Its
# lines on stderr are dropped, so that they do not fill the test log.
proc benchInterp {} {
    set child [interp create]
    $child eval [list source $::bench]
    $child eval {
        rename puts puts_all
        proc puts {args} {
            if {"stderr" ni [lrange $args 0 end-1]} {
                puts_all {*}$args
            }
        }
    }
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

# ngspice lines of one case, as the deck echoes them
proc caseText {name before top bottom end {at 1.09002e-06}} {
    join [list "${name}_before = $before" "${name}_top = $top" "${name}_bottom = $bottom" \
        "${name}_top_at = $at" "${name}_bottom_at = $at" "${name}_end = $end"] \n
}

proc tinyCase {name level} {
    dict create name $name level $level slew 0.01 load 0.0005 supply short
}

# ------------------------------------------------------------------
# Cell entries and cases
# ------------------------------------------------------------------

test release-entry-1 {a cell without an entry fails} -body {
    failure [runBench axlift_nocell_1 [case iso_clean.spice]]
} -result {1 {} {release: axlift_nocell_1 is no clamping cell of this bench (it has axlift_iso0_1, axlift_lsiso_1, axlift_iso1_1, axlift_lsiso1_1)}}

test release-entry-2 {a run without a cell name fails} -body {
    failure [runBench {} [case iso_clean.spice]]
} -result {1 {} {release: usage: tclsh benches/release.tcl CELL}}

test release-entry-3 {A at VDDL on a cell without a VDDL port fails} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        dict set release::cells axlift_test_iso1 {ports {A SLEEP VGND VPWR X} clamp 1 input VDDL}
        release::entry axlift_test_iso1
    }
} -cleanup {
    interp delete $child
} -returnCodes error -result {axlift_test_iso1: A is at VDDL, which the ports do not match}

test release-entry-4 {a clamp value other than 0 or 1 fails} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        dict set release::cells axlift_test_iso1 {ports {A SLEEP VGND VPWR X} clamp 0.5 input VPWR}
        release::entry axlift_test_iso1
    }
} -cleanup {
    interp delete $child
} -returnCodes error -result {axlift_test_iso1: clamp must be 0 or 1}

test release-cases-1 {a cell with VDDL has the zero, float and long sleeps} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        set names [lmap case [release::cases [release::entry axlift_lsiso_1]] {dict get $case name}]
        list [llength $names] [lrange $names 0 2]
    }
} -cleanup {
    interp delete $child
} -result {24 {a0_fast_light_zero a0_fast_light_float a0_fast_light_long}}

test release-cases-2 {slews and loads are the ends of the characteriser's index} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        set found {}
        foreach case [release::cases [release::entry axlift_iso0_1]] {
            dict set found [dict get $case slew] [dict get $case load] 1
        }
        lsort [lmap {slew loads} $found {list $slew [lsort -real [dict keys $loads]]}]
    }
} -cleanup {
    interp delete $child
} -result {{0.01 {0.0005 0.161143}} {1.5 {0.0005 0.161143}}}

test release-deck-1 {the SLEEP ramp is the slew over 60 % of the swing} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        set entry [release::entry axlift_iso0_1]
        set cases [lrange [release::cases $entry] 0 0]
        set deck [release::deck axlift_iso0_1 $entry $cases h.spice n.spice 1.8 0 1]
        regexp -line {^Vsleep_a0_fast_light_short .*$} $deck line
        set line
    }
} -cleanup {
    interp delete $child
} -result {Vsleep_a0_fast_light_short sleep_a0_fast_light_short 0 pwl(0 0 5n 0 5.1n 1.8 1090n 1.8 1090.01666667n 0)}

test release-deck-2 {the spare source steps 2 ps, then 25 ps, and a fifth of each} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        set spans {}
        foreach scale {1 5} {
            set times [lmap {at level} [release::pacer $scale] {string trimright $at n}]
            set steps {}
            for {set k 2} {$k < [llength $times]} {incr k} {
                set step [format %.1f [expr {1000 * ([lindex $times $k] - [lindex $times $k-1])}]]
                if {$step ni $steps} {
                    lappend steps $step
                }
            }
            lappend spans $steps [lindex $times 1] [lindex $times end]
        }
        return $spans
    }
} -cleanup {
    interp delete $child
} -result {{2.0 25.0} 1090 1093.518 {0.4 5.0} 1090 1093.5018}

# ------------------------------------------------------------------
# Figure reader
# ------------------------------------------------------------------

test release-excursion-1 {X inside the span reads 0} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        list [release::excursion 0 0 1.8 0 0] [release::excursion 0 1 1.8 1.8 0] [release::excursion 1 0 1.8 1.8 0]
    }
} -cleanup {
    interp delete $child
} -result {0.0 0.0 0.0}

test release-excursion-2 {past either end, as a share of VPWR} -setup {
    set child [benchInterp]
} -body {
    $child eval {
        lmap value [list [release::excursion 0 0 1.8 0.18 0] [release::excursion 0 1 1.8 1.8 -0.36] \
            [release::excursion 0 1 1.6 1.76 0] [release::excursion 1 1 1.6 1.6 1.2]] {format %.3f $value}
    }
} -cleanup {
    interp delete $child
} -result {10.000 20.000 10.000 25.000}

test release-figures-1 {a glitch just past 10 % reads above the limit} -setup {
    set child [benchInterp]
} -body {
    set result [$child eval [list release::figures [caseText a0_fast_light_short 0 0.1802 0 0] \
        [dict create clamp 0] [list [tinyCase a0_fast_light_short 0]] 1.8]]
    lassign [lindex $result 0] name share after
    list $name [format %.3f $share] [expr {$share > 10}] [format %.0f $after]
} -cleanup {
    interp delete $child
} -result {a0_fast_light_short 10.011 1 20}

test release-figures-2 {a glitch just under 10 % reads below it} -setup {
    set child [benchInterp]
} -body {
    set result [$child eval [list release::figures [caseText a1_fast_light_short 0 1.8 -0.1798 1.8] \
        [dict create clamp 0] [list [tinyCase a1_fast_light_short 1]] 1.8]]
    set share [lindex $result 0 1]
    list [format %.3f $share] [expr {$share > 10}]
} -cleanup {
    interp delete $child
} -result {9.989 0}

test release-figures-3 {a missing line fails} -setup {
    set child [benchInterp]
} -body {
    set text [join [lrange [split [caseText a0_fast_light_short 0 0 0 0] \n] 0 end-1] \n]
    $child eval [list release::figures $text [dict create clamp 0] [list [tinyCase a0_fast_light_short 0]] 1.8]
} -cleanup {
    interp delete $child
} -returnCodes error -result {ngspice printed no line 'a0_fast_light_short_end = number'}

test release-figures-4 {a garbled line fails} -setup {
    set child [benchInterp]
} -body {
    $child eval [list release::figures [caseText a0_fast_light_short 0 0.2O 0 0] \
        [dict create clamp 0] [list [tinyCase a0_fast_light_short 0]] 1.8]
} -cleanup {
    interp delete $child
} -returnCodes error -result {unparsed figure line 'a0_fast_light_short_top = 0.2O'}

test release-figures-5 {X away from its clamp value at the SLEEP fall fails} -setup {
    set child [benchInterp]
} -body {
    $child eval [list release::figures [caseText a1_fast_light_short 0.19 1.8 0 1.8] \
        [dict create clamp 0] [list [tinyCase a1_fast_light_short 1]] 1.8]
} -cleanup {
    interp delete $child
} -returnCodes error -result {a1_fast_light_short: X is 0.190 V when SLEEP starts to fall, not at its clamp value of 0 V}

test release-figures-6 {X away from A at the end of the window fails} -setup {
    set child [benchInterp]
} -body {
    $child eval [list release::figures [caseText a1_fast_light_short 0 1.8 0 1.61] \
        [dict create clamp 0] [list [tinyCase a1_fast_light_short 1]] 1.8]
} -cleanup {
    interp delete $child
} -returnCodes error -result {a1_fast_light_short: X is 1.610 V at the end of the window, not at A's value of 1.8 V}

test release-figures-7 {a worst point before the SLEEP fall fails} -setup {
    set child [benchInterp]
} -body {
    $child eval [list release::figures [caseText a0_fast_light_short 0 0.3 0 0 1.0e-06] \
        [dict create clamp 0] [list [tinyCase a0_fast_light_short 0]] 1.8]
} -cleanup {
    interp delete $child
} -returnCodes error -result {a0_fast_light_short: ngspice placed the worst point of X before the SLEEP fall}

# ------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------

test release-worst-1 {the larger share wins, first in the list} -setup {
    set child [benchInterp]
} -body {
    $child eval {release::worst {{a 12.5 20} {b 3.0 90}}}
} -cleanup {
    interp delete $child
} -result {a 12.5 20}

test release-worst-2 {the larger share wins, last in the list} -setup {
    set child [benchInterp]
} -body {
    $child eval {release::worst {{b 3.0 90} {a 12.5 20}}}
} -cleanup {
    interp delete $child
} -result {a 12.5 20}

test release-split-1 {cases with A at a clamp of 0 are held, the others moved} -setup {
    set child [benchInterp]
} -body {
    $child eval {release::split {{a1_fast_light_short 9.0 20} {a0_fast_light_short 3.0 90}} 0}
} -cleanup {
    interp delete $child
} -result {{{a0_fast_light_short 3.0 90}} {{a1_fast_light_short 9.0 20}}}

test release-split-2 {with a clamp of 1 the groups swap} -setup {
    set child [benchInterp]
} -body {
    $child eval {release::split {{a1_fast_light_short 9.0 20} {a0_fast_light_short 3.0 90}} 1}
} -cleanup {
    interp delete $child
} -result {{{a1_fast_light_short 9.0 20}} {{a0_fast_light_short 3.0 90}}}

test release-split-3 {a case that names no level of A fails} -setup {
    set child [benchInterp]
} -body {
    $child eval {release::split {{fast_light_short 9.0 20}} 0}
} -cleanup {
    interp delete $child
} -returnCodes error -result {case fast_light_short names no level of A}

test release-worst-3 {no cases fail} -setup {
    set child [benchInterp]
} -body {
    $child eval {release::worst {}}
} -cleanup {
    interp delete $child
} -returnCodes error -result {no cases to compare}

# ------------------------------------------------------------------
# Behavioural stand-ins
# ------------------------------------------------------------------

test release-standin-1 {a 10.1 % glitch reads above the 10 % limit} -body {
    set value [glitch [runBench axlift_iso0_1 [case iso_fall_101.spice]]]
    list $value [expr {$value > 10}]
} -result {10.100 1}

test release-standin-2 {a 9.9 % glitch reads below it} -body {
    set value [glitch [runBench axlift_iso0_1 [case iso_fall_099.spice]]]
    list $value [expr {$value > 10}]
} -result {9.900 0}

test release-standin-3 {a dip below the clamp value is a glitch} -body {
    glitch [runBench axlift_iso0_1 [case iso_fall_under.spice]]
} -result 20.000

# The same dip lies between the old and new values where A is 1
test release-standin-3a {a dip that stays between clamp and final values is none} -body {
    glitch [runBench axlift_iso0_1 [case iso_fall_under.spice]] moved
} -result 0.000

# The window starts where SLEEP starts to fall. A bench that measured
# from the SLEEP rise would read 30 % here.
test release-standin-4 {a glitch after the SLEEP rise alone reads 0} -body {
    failure [runBench axlift_iso0_1 [case iso_rise_only.spice]]
} -result {0 {held_pct = 0.000
moved_pct = 0.000} {release: axlift_iso0_1, A moved, keeps X between its clamp and final values in every case}}

test release-standin-5 {a clean cell reads 0} -body {
    glitch [runBench axlift_iso0_1 [case iso_clean.spice]]
} -result 0.000

test release-standin-6 {a cell with VDDL runs every sleep and names the worst case} -body {
    lassign [runBench axlift_lsiso_1 [case lsiso_fall_120.spice]] status output message
    set lines [split $message \n]
    list $status $output [llength [lsearch -all $lines {release: a[01]_*}]] [lindex $lines end-1]
} -match glob -result {0 {held_pct = 12.000
moved_pct = 12.000} 24 {release: axlift_lsiso_1, A held, is worst in case a0_fast_light_zero, 12.000 % of VPWR * ps after SLEEP starts to fall}}

test release-standin-7 {a clamp-to-1 cell needs only its entry} -setup {
    set child [benchInterp]
    set folder [runFolder]
} -body {
    $child eval [list set ::env(SIGNOFF_DIR) $folder]
    $child eval [list dict set release::cells axlift_test_iso1 \
        {ports {A SLEEP VGND VNB VPB VPWR X} clamp 1 input VPWR}]
    set results [$child eval [list release::measure axlift_test_iso1 [case header.spice] \
        [case iso1_fall_under.spice] 1.8 0]]
    lassign [$child eval [list release::worst $results]] name share
    list [llength $results] $name [format %.3f $share]
} -cleanup {
    interp delete $child
} -result {16 a0_fast_light_short 12.000}

test release-standin-8 {a cell that stays at 0 fails on A=1} -body {
    failure [runBench axlift_iso0_1 [case iso_stuck.spice]]
} -result {1 {} {release: a1_fast_light_short: X is 0.000 V at the end of the window, not at A's value of 1.8 V}}

test release-standin-9 {a cell that ignores SLEEP fails on its clamp} -body {
    failure [runBench axlift_iso0_1 [case iso_no_clamp.spice]]
} -result {1 {} {release: a1_fast_light_short: X is 1.800 V when SLEEP starts to fall, not at its clamp value of 0 V}}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

test release-input-1 {a garbled ngspice line fails} -body {
    failure [runBench axlift_iso0_1 [case iso_clean.spice] PATH [fakePath garbled_ngspice.sh]]
} -result {1 {} {release: unparsed figure line 'a1_slow_light_long_top = 1.8E+0O'}}

test release-input-2 {a missing ngspice line fails} -body {
    failure [runBench axlift_iso0_1 [case iso_clean.spice] PATH [fakePath missing_ngspice.sh]]
} -result {1 {} {release: ngspice printed no line 'a0_fast_heavy_short_end = number'}}

test release-input-3 {a netlist without the cell fails on the ngspice error} -body {
    failure [runBench axlift_iso0_1 [case no_cell.spice]]
} -match glob -result {1 {} {release: ngspice: * (see */release.log)}}

test release-input-4 {a cell with VDDL and no SIGNOFF_VDDL fails} -body {
    failure [runBench axlift_lsiso_1 [case lsiso_fall_120.spice] VDDL {}]
} -result {1 {} {release: SIGNOFF_VDDL is not set}}

test release-input-5 {a missing netlist fails} -body {
    failure [runBench axlift_iso0_1 [file join $scratch absent.spice]]
} -match glob -result {1 {} {release: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

# ------------------------------------------------------------------
# Transistor-level cells at tt
# ------------------------------------------------------------------

proc extracted {cell} {
    set path [file join $::root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "$path is missing; run make and signoff extract signoff/axlift.toml $cell"
    }
    return $path
}

proc ttHeader {} {
    set path [file join $::scratch tt_header.spice]
    set channel [open $path w]
    puts $channel ".lib $::pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25"
    close $channel
    return $path
}

# {name share ps} of one case at tt, with the bench's largest steps
# divided by scale, on the extracted cell unless a netlist is given
proc realCase {cell name {scale 1} {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [extracted $cell]
    }
    set child [benchInterp]
    try {
        $child eval [list set ::env(SIGNOFF_DIR) [runFolder]]
        lindex [$child eval [list release::measure $cell [ttHeader] $netlist 1.8 1.0 $scale $name]] 0
    } finally {
        interp delete $child
    }
}

# The bench's steps against steps five times smaller, within 0.5 % of
# VPWR, on the case of each cell that failed the row first
proc converged {coarse fine} {
    lassign $coarse name coarse_share
    lassign $fine name fine_share
    if {abs($coarse_share - $fine_share) > 0.5} {
        return [format "%s: %.3f %% at the bench's steps, %.3f %% at a fifth of them" $name $coarse_share $fine_share]
    }
    return converged
}

test release-converged-1 {iso0_1 at tt, A=0, fastest slew, lightest load} -body {
    converged [realCase axlift_iso0_1 a0_fast_light_short] [realCase axlift_iso0_1 a0_fast_light_short 5]
} -result converged

test release-converged-2 {iso0_1 at tt, A=0, slowest slew, lightest load} -body {
    converged [realCase axlift_iso0_1 a0_slow_light_short] [realCase axlift_iso0_1 a0_slow_light_short 5]
} -result converged

test release-converged-3 {lsiso_1 at tt, A=1, fastest slew, lightest load, VDDL at 0 V} -body {
    converged [realCase axlift_lsiso_1 a1_fast_light_zero] [realCase axlift_lsiso_1 a1_fast_light_zero 5]
} -result converged

# A deck written apart from the bench: SLEEP at 1 in the operating point, then a
# fall of 10 ps from 20 % to 80 % at 1 ns, A=0, 0.5 fF, 1 ps steps. It
# matches the long case of the bench, whose window must start at the
# fall and find the same peak at the same time. The cell is the first
# iso0_1 drawing, which glitches, so that the peak has a place.
test release-hand-1 {two-NOR2 iso0_1 at tt against a hand-made run} -body {
    set netlist [case nor2_iso0_1.spice]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [runFolder]
    source [file join $root benches spice.tcl]
    try {
        set text [spice::run hand [string map [list @HEADER@ [ttHeader] @NETLIST@ $netlist] {* hand-made release of axlift_iso0_1
.include "@HEADER@"
.include "@NETLIST@"
Vpwr    VPWR   0  1.8
Vsleep  SLEEP  0  pwl(0 1.8 1n 1.8 1.0166667n 0)
Va      A      0  0
Xdut    A SLEEP 0 0 VPWR VPWR X  axlift_iso0_1
Cload   X      0  0.5f
.control
set num_threads=1
option method=gear
tran 1p 42n 0 1p
meas tran peak max v(x) from=1n to=41n
meas tran peak_at max_at v(x) from=1n to=41n
echo "hand_peak = $&peak"
echo "hand_at = $&peak_at"
.endc
.end
}]]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set hand [spice::figures $text {hand_peak hand_at}]
    set share [expr {100 * [dict get $hand hand_peak] / 1.8}]
    set after [expr {([dict get $hand hand_at] - 1e-9) * 1e12}]
    lassign [realCase axlift_iso0_1 a0_fast_light_long 1 $netlist] name bench_share bench_after
    if {$share > 10 && abs($share - $bench_share) <= 0.5 && abs($after - $bench_after) <= 10} {
        return agree
    }
    format "hand %.2f %% at %.0f ps, bench %.2f %% at %.0f ps" $share $after $bench_share $bench_after
} -result agree

file delete -force $scratch
cleanupTests
