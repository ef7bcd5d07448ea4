# ------------------------------------------------------------------
# gatechar.test: clock-gate characterisation and Liberty
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases gatechar]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gatechar-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root char char.tcl]
source [file join $root char liberty.tcl]

set limits [file join $root signoff axlift.limits.toml]
set tt  [char::corners::corner $limits tt_025C_1v80]
set kit sky130_fd_sc_hd__dlclkp_1

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc case {args} {
    file join $::cases {*}$args
}

proc scratchFolder {} {
    set path [file join $::scratch run[incr ::runCount]]
    file mkdir $path
    return $path
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc fakePath {script} {
    set folder [scratchFolder]
    file copy [case $script] [file join $folder ngspice]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder:$::env(PATH)
}

proc withPath {path body} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

# The behavioural stand-in of tests/cases/gatechar, with the ports and
# gate key of axlift_icgiso_1
char::cell axlift_test_icg {
    ports    {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
        VPB  {nwell          vdd}
        VNB  {pwell          0}
    }
    pins {
        CLK   {input  VPWR}
        GATE  {input  VPWR}
        SLEEP {input  VPWR}
        GCLK  {output VPWR CLK&M0 {!VPWR + VGND}}
    }
    gate {
        style      latch_posedge
        state      M0
        clock      CLK
        enable     GATE
        next_state GATE&!SLEEP
    }
    window   10
}

proc changed {name key value} {
    set entry [dict get $char::cells $name]
    dict set entry {*}$key $value
    return $entry
}

proc gateDeck {name {slews {}} {loads {}}} {
    set entry [char::entry $name]
    set plan [char::gate::plan $name $entry $::tt \
        [expr {$slews eq {} ? $char::slews : $slews}] [expr {$loads eq {} ? $char::loads : $loads}]]
    list $plan [char::gate::deck $name $entry $::tt $plan cell.spice models.lib]
}

proc runText {deck id} {
    set lines [split $deck \n]
    set start [lsearch -regexp $lines "^\\* $id:"]
    set stop [lsearch -start [expr {$start + 1}] -regexp $lines {^\* r[0-9]+:|^\.endc}]
    lrange $lines $start [expr {$stop - 1}]
}

# ------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------

test gate-table-1 {the clock-gate entries pass their checks; SLEEP clears the enable} -body {
    set entry [char::entry axlift_icgiso_1]
    char::entry $kit
    list [char::is_gate $entry] [char::gate::controls $entry] [char::gate::side $entry GATE] \
        [char::gate::side $entry SLEEP] [char::gate::asserting $entry SLEEP]
} -result {1 {GATE SLEEP} {SLEEP 0} {GATE 1} 0}

test gate-table-2 {an output that is not the clock AND the state fails} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 {pins GCLK} {output VPWR CLK|M0 {!VPWR + VGND}}]
} -returnCodes error -result {axlift_icgiso_1: the function of GCLK is 'CLK|M0', not CLK&M0}

test gate-table-3 {a next state that leaves out SLEEP fails} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 {gate next_state} GATE]
} -returnCodes error -result {axlift_icgiso_1: next_state 'GATE' must name exactly the inputs apart from the clock (GATE, SLEEP)}

test gate-table-4 {a control that moves the enable both ways fails} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 {gate next_state} GATE^SLEEP]
} -returnCodes error -result {axlift_icgiso_1: next_state 'GATE^SLEEP' moves both ways with GATE}

test gate-table-5 {an enable pin of negative sense fails} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 {gate next_state} !GATE&!SLEEP]
} -returnCodes error -result {axlift_icgiso_1: next_state '!GATE&!SLEEP' does not follow the enable pin GATE}

test gate-table-6 {a style other than latch_posedge is refused} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 {gate style} latch_negedge]
} -returnCodes error -result {axlift_icgiso_1: gate style 'latch_negedge' is not read; only latch_posedge is characterised}

test gate-table-7 {a garbled next state fails} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 {gate next_state} {GATE & SLEEP'}]
} -returnCodes error -result {axlift_icgiso_1: next_state: function 'GATE & SLEEP'' holds ''', which is not read}

test gate-table-8 {a gate with arcs of its own fails} -body {
    char::check_gate axlift_icgiso_1 [changed axlift_icgiso_1 arcs {{GATE GCLK {{}}}}]
} -returnCodes error -result {axlift_icgiso_1: a clock gate takes no arcs; its runs follow from its gate key}

test gate-table-9 {a gate key without a clock fails} -body {
    char::check_gate axlift_icgiso_1 [dict remove [dict get $char::cells axlift_icgiso_1] gate]
} -returnCodes error -result {axlift_icgiso_1: the cell table gives no gate}

# ------------------------------------------------------------------
# Phases and deck
# ------------------------------------------------------------------

proc phaseText {name} {
    lassign [char::gate::phases [char::entry $name]] start phases
    list $start [lmap phase $phases {string cat [dict get $phase pin] " " [dict get $phase edge] " " [dict get $phase role] " " [dict get $phase level]}]
}

test gate-phases-1 {dlclkp_1: GATE sets, the clock passes, GATE clears, the clock moves alone, GATE moves while CLK is high} -body {
    phaseText $kit
} -result {{CLK 0 GATE 0} {{GATE rise set 0} {CLK rise arc 1} {CLK fall arc 0} {GATE fall clear 0} {CLK rise still 0} {GATE rise held 0} {GATE fall held 0} {CLK fall still 0}}}

test gate-phases-2 {icgiso_1: SLEEP rises before GATE between blocks, so the enable stays 0} -body {
    lrange [lindex [phaseText axlift_icgiso_1] 1] 8 11
} -result {{SLEEP rise move 0} {GATE rise move 0} {SLEEP fall set 0} {CLK rise arc 1}}

test gate-deck-1 {icgiso_1: one session, nine copies, eight constraints each one loop of one transient over nine copies} -body {
    lassign [gateDeck axlift_icgiso_1] plan deck
    set found {}
    foreach run $plan {
        if {[dict get $run kind] ne "constraint"} {
            continue
        }
        set text [runText $deck [dict get $run id]]
        set start [lsearch -regexp $text {^repeat }]
        set stop [lsearch -start $start -exact $text end]
        set loop [lrange $text $start $stop]
        lappend found [list [dict get $run pin] [llength [lsearch -all -regexp $loop {^tran }]] \
            [llength [lsearch -all -regexp $loop "^alter @vin_[string tolower [dict get $run pin]]_\[1-9\]\\\[pwl\\\]"]]]
    }
    list [regexp -all -line {^\.lib } $deck] [regexp -all -line {^\.control$} $deck] \
        [regexp -all -line "^x\[0-9\]+ .* axlift_icgiso_1$" $deck] $found
} -result {1 1 9 {{GATE 1 9} {GATE 1 9} {GATE 1 9} {GATE 1 9} {SLEEP 1 9} {SLEEP 1 9} {SLEEP 1 9} {SLEEP 1 9}}}

# The windows of the GATE runs: a pulse must stay at VPWR from the
# stretched nominal delay, no pulse must stay at 0 from the clock ramp
test gate-deck-2 {setup of a GATE rise wants a pulse, of a fall none; hold the other way round; SLEEP opposite} -body {
    lassign [gateDeck axlift_icgiso_1] plan deck
    lmap run [lsearch -all -inline -regexp $plan {kind constraint}] {
        set text [join [runText $deck [dict get $run id]] \n]
        string cat [dict get $run pin] " " [dict get $run check] " " [dict get $run edge] " " \
            [expr {[regexp {meas tran q1_1 min v\(gclk_1\)} $text] ? "pulse" : [regexp {meas tran q1_1 max v\(gclk_1\)} $text] ? "none" : "?"}]
    }
} -result {{GATE setup rise pulse} {GATE setup fall none} {GATE hold rise none} {GATE hold fall pulse} {SLEEP setup rise none} {SLEEP setup fall pulse} {SLEEP hold rise pulse} {SLEEP hold fall none}}

test gate-deck-3 {icgiso_1: twelve leakage states in two runs, nine and three, after every transient} -body {
    lassign [gateDeck axlift_icgiso_1] plan deck
    set leaks [lsearch -all -inline -regexp $plan {kind leak}]
    list [lmap run $leaks {llength [dict get $run states]}] [dict get [lindex $plan end] kind] \
        [dict get [lindex $plan end-1] kind] [dict get [lindex $plan end-2] kind]
} -result {{9 3} leak leak pulse}

proc stepsDeck {count} {
    set saved $char::flop::steps
    dict set char::flop::steps constraint $count
    try {
        gateDeck axlift_icgiso_1
    } finally {
        set char::flop::steps $saved
    }
}

test gate-deck-4 {a bisection of 12 steps is written} -body {
    lassign [stepsDeck 12] plan deck
    regexp -all -line {^repeat 12$} $deck
} -result 8

test gate-deck-5 {a bisection of 13 steps, just past the limit, is refused} -body {
    stepsDeck 13
} -returnCodes error -result {a bisection of 13 steps is more than 12}

test gate-deck-6 {nine loads fill the copies} -body {
    llength [lindex [gateDeck $kit {0.0531329} [lrepeat 9 0.0005]] 0]
} -result 8

test gate-deck-7 {ten loads, one more than the copies, are refused} -body {
    gateDeck $kit {0.0531329} [lrepeat 10 0.0005]
} -returnCodes error -result {sky130_fd_sc_hd__dlclkp_1: 10 loads are more than the 9 copies of the deck}

test gate-deck-8 {a slew just past the index is refused} -body {
    gateDeck $kit {0.0531329 1.51} {0.0005}
} -returnCodes error -result {input slew 1.51 ns lies outside the index (0.01 to 1.5 ns)}

test gate-deck-9 {slews without the capacitance point are refused} -body {
    gateDeck $kit {0.01} {0.0005}
} -returnCodes error -result {sky130_fd_sc_hd__dlclkp_1: no run measures the pin capacitances: the slews must hold 0.0531329 ns}

test gate-deck-10 {a transient after a leakage run is refused} -body {
    set entry [char::entry $kit]
    set plan [char::gate::plan $kit $entry $tt {0.0531329} {0.0005}]
    set leak [lindex $plan end]
    set plan [linsert [lrange $plan 0 end-1] 1 $leak]
    char::gate::deck $kit $entry $tt $plan cell.spice models.lib
} -returnCodes error -result {sky130_fd_sc_hd__dlclkp_1: run r2 comes after a leakage run, which lowers gmin}

# ------------------------------------------------------------------
# Figures from values
# ------------------------------------------------------------------

# Zero for every value of a stand-in plan at one slew and one load,
# GCLK at its level in every phase and leakage state
proc zeroValues {} {
    set entry [char::entry axlift_test_icg]
    set plan [char::gate::plan axlift_test_icg $entry $::tt {0.0531329} {0.0005}]
    set values [dict create]
    dict for {id names} [char::gate::wanted $entry $::tt $plan] {
        foreach name $names {
            dict set values $id $name 0.0
        }
    }
    lassign [char::gate::phases $entry] start phases
    set index 0
    foreach phase $phases {
        dict set values r1 end${index}_1 [expr {[dict get $phase level] * 1.8}]
        incr index
    }
    list $entry $plan $values
}

test gate-levels-1 {GCLK 0.9 % short of VPWR at the end of a phase has settled} -body {
    lassign [zeroValues] entry plan values
    dict set values r1 end1_1 [expr {1.8 * 0.991}]
    dict get [char::gate::clock_arc axlift_test_icg $entry $tt $plan $values {0.0531329} {0.0005}] type
} -result combinational

test gate-levels-2 {GCLK 1.1 % short has not} -body {
    lassign [zeroValues] entry plan values
    dict set values r1 end11_1 [expr {1.8 * 0.989}]
    char::gate::clock_arc axlift_test_icg $entry $tt $plan $values {0.0531329} {0.0005}
} -returnCodes error -match glob -result {axlift_test_icg: GCLK of copy 1 is 1.78 V at the end of phase 11 of run r1 *}

proc clockCapacitance {charges} {
    lassign [zeroValues] entry plan values
    set phases [dict get [char::gate::phase_indices $entry {arc still}] rise]
    foreach phase $phases charge $charges {
        dict set values r1 q_vin_clk_1_$phase $charge
    }
    list $phases [dict get [lindex [char::gate::pin_figures axlift_test_icg $entry $::tt $plan $values {0.0531329}] 1] CLK rise_capacitance]
}

test gate-pick-1 {the clock takes its largest charge over swing, the first rise largest} -body {
    clockCapacitance {-3.6e-15 -1.8e-15}
} -result {{1 4} 0.002}

test gate-pick-2 {the clock takes its largest charge over swing, the second rise largest} -body {
    clockCapacitance {-1.8e-15 -3.6e-15}
} -result {{1 4} 0.002}

# Every leakage state at its level, drawing 1 pA from VPWR
proc leakValues {} {
    lassign [zeroValues] entry plan values
    foreach run [lsearch -all -inline -regexp $plan {kind leak}] {
        set id [dict get $run id]
        set copy 0
        foreach state [dict get $run states] {
            incr copy
            dict set values $id level_$copy [expr {[dict get $state GCLK] * 1.8}]
            dict set values $id a_vsup_vpwr_$copy -1e-12
            dict set values $id a_vsup_vpb_$copy 0.0
        }
    }
    list $entry $plan $values
}

test gate-leak-1 {twelve states at their levels give their leakage} -body {
    lassign [leakValues] entry plan values
    lsort -unique [lmap state [char::gate::leakage axlift_test_icg $entry $tt $plan $values] {dict get $state value}]
} -result 0.0018

test gate-leak-2 {a state whose GCLK is off its level fails} -body {
    lassign [leakValues] entry plan values
    dict set values r13 level_1 0.0
    char::gate::leakage axlift_test_icg $entry $tt $plan $values
} -returnCodes error -result {axlift_test_icg: GCLK is 0 V in state CLK&GATE&!SLEEP&GCLK of run r13, not at 1.8 V}

test gate-leak-3 {a state in which the supplies take power back fails} -body {
    lassign [leakValues] entry plan values
    dict set values r12 a_vsup_vpwr_4 1e-12
    char::gate::leakage axlift_test_icg $entry $tt $plan $values
} -returnCodes error -result {axlift_test_icg: the supplies deliver -1.8e-12 W in state !CLK&GATE&SLEEP&!GCLK of run r12, which is no leakage}

test gate-leak-4 {a leakage run that gives one state too few fails} -body {
    lassign [leakValues] entry plan values
    set last [lindex $plan end]
    dict set last states [lrange [dict get $last states] 0 end-1]
    char::gate::leakage axlift_test_icg $entry $tt [lreplace $plan end end $last] $values
} -returnCodes error -result {the leakage runs gave 11 states, not the 12 of the clock, controls and output}

# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

proc standInSession {script} {
    withPath [fakePath $script] {
        char::session axlift_test_icg $::tt [char::entry axlift_test_icg] net.spice models.lib \
            [scratchFolder] {0.0531329} {0.0005}
    }
}

test gate-session-1 {an ngspice that prints nothing fails} -body {
    standInSession ../seqchar/ngspice_silent.sh
} -returnCodes error -result {ngspice printed none of the values asked for}

test gate-session-2 {a garbled value fails} -body {
    standInSession ngspice_garbled.sh
} -returnCodes error -result {ngspice printed '1.2E-1O' for delay1_1 in run r1, which is no finite number}

test gate-session-3 {a leakage value left out fails} -body {
    standInSession ngspice_missing.sh
} -returnCodes error -result {ngspice printed no level_3 for run r13}

test gate-session-4 {a cell without an extracted netlist fails before any run} -body {
    char::characterise axlift_test_icg tt_025C_1v80
} -returnCodes error -match glob -result {*/build/extracted/axlift_test_icg.spice does not exist; run signoff extract first}

# ------------------------------------------------------------------
# Stand-in clock gate of known setup and hold
# ------------------------------------------------------------------

proc standIn {} {
    global standInResult
    if {![info exists standInResult]} {
        set standInResult [char::session axlift_test_icg $::tt [char::entry axlift_test_icg] \
            [case axlift_test_icg.spice] [file join $::root tests cases char standin_models.lib] \
            [scratchFolder] {0.0531329} {0.0005 0.00130921}]
    }
    return $standInResult
}

# Setup 0.4944 Rc and hold -0.4944 Rc for each edge of each control,
# within the bisection's step above and a margin of 0.3 % of the clock
# ramp and 1 ps either side. A figure below the known one is a miss
# whatever its size.
test gate-standin-1 {setup and hold of GATE and SLEEP of the stand-in at all nine points} -body {
    set constraints [dict get [standIn] constraints]
    set misses {}
    foreach check {setup hold} {
        foreach pin {GATE SLEEP} {
            foreach edge {rise fall} {
                for {set related 0} {$related < 3} {incr related} {
                    for {set constrained 0} {$constrained < 3} {incr constrained} {
                        set found [expr {[lindex [dict get $constraints $check $pin $edge] $related $constrained] * 1e3}]
                        set rc [expr {[lindex $char::flop::related_slews $related] / 0.6 * 1e3}]
                        set rd [expr {[lindex $char::flop::constrained_slews $constrained] / 0.6 * 1e3}]
                        set known [expr {($check eq "setup" ? 1 : -1) * $rc * (0.5 - 0.01 / 1.8)}]
                        set step [expr {2 * ([dict get $char::flop::spans $check] * 1e3 + ($rc + $rd) / 2) / 2 ** [dict get $char::flop::steps constraint]}]
                        if {$found < $known - 0.003 * $rc - 1 || $found > $known + $step + 0.003 * $rc + 1} {
                            lappend misses [format "%s %s %s %d %d: %.1f ps, expected %.1f ps" $check $pin $edge $related $constrained $found $known]
                        }
                    }
                }
            }
        }
    }
    set misses
} -result {}

# A high pulse must reach 90 % of the triangle's top, 0.8 Rc; a low
# one must reach the latch's 10 mV, 0.9889 Rc; both plus the 1 ps top
test gate-standin-2 {pulse widths of the stand-in at the three clock slews} -body {
    set pulse [dict get [standIn] constraints pulse]
    set misses {}
    foreach level {high low} share {0.8 0.98889} {
        for {set index 0} {$index < 3} {incr index} {
            set rc [expr {[lindex $char::flop::related_slews $index] / 0.6 * 1e3}]
            set known [expr {$share * $rc + 1}]
            set found [expr {[lindex [dict get $pulse $level] $index] * 1e3}]
            set step [expr {(1.5e3 + $rc / 2) / 2 ** [dict get $char::flop::steps pulse]}]
            if {$found < $known - 0.003 * $rc - 1 || $found > $known + $step + 0.003 * $rc + 1} {
                lappend misses [format "%s %d: %.1f ps, expected %.1f ps" $level $index $found $known]
            }
        }
    }
    set misses
} -result {}

test gate-standin-3 {pin capacitances and leakage of the stand-in} -body {
    set result [standIn]
    list [dict get $result pins CLK capacitance] [dict get $result pins GATE capacitance] \
        [dict get $result pins SLEEP capacitance] [llength [dict get $result leakage]] \
        [lsort -unique [lmap state [dict get $result leakage] {dict get $state value}]]
} -result {0.002 0.001 0.0015 12 3.24}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

proc resultsOf {name} {
    set folder [scratchFolder]
    set result [standIn]
    dict set result cell $name
    writeText [file join $folder $name tt_025C_1v80 result.tcl] [char::result_text $result]
    return $folder
}

proc gateLiberty {name} {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    char::liberty::write tt_025C_1v80 $::limits [list $name] [resultsOf $name] $::cases $target
}

test gate-liberty-1 {icgiso_1: the clock-gating form of the kit's dlclkp_1, with SLEEP's setup and hold} -body {
    set text [readText [gateLiberty axlift_icgiso_1]]
    lmap pattern {
        {clock_gating_integrated_cell : "latch_posedge";}
        {pin \("CLK"\) \{\s*direction : input;\s*clock : true;\s*clock_gate_clock_pin : true;}
        {pin \("GATE"\) \{\s*direction : input;\s*clock_gate_enable_pin : true;}
        {pin \("GCLK"\) \{\s*direction : output;\s*clock_gate_out_pin : true;\s*state_function : "CLK&M0";}
        {pin \("M0"\) \{\s*direction : internal;\s*internal_node : "M0";}
        {statetable \("CLK GATE SLEEP", "M0"\) \{\s*table : "L L L : - : L, L L H : - : L, L H L : - : H, L H H : - : L, H - - : - : N";}
        {timing_type : setup_rising;} {timing_type : hold_rising;} {timing_type : min_pulse_width;}
        {timing_type : combinational;} {timing_sense : positive_unate;} {when : "!CLK";}
        {when : "CLK&GATE&!SLEEP&GCLK";} {clock_gate_test_pin}
    } {regexp -all -- $pattern $text}
} -result {1 1 1 1 1 1 2 2 1 1 1 2 1 0}

test gate-liberty-2 {OpenSTA, OpenROAD and Yosys read the clock gate without a word, and OpenSTA sees its arcs} -body {
    set path [gateLiberty axlift_icgiso_1]
    set script [writeText [file join [scratchFolder] read.tcl] \
        "read_liberty $path\nreport_lib_cell \[get_lib_cells */axlift_icgiso_1\]\nexit\n"]
    set said [exec sta -no_init -no_splash -exit $script 2>@1]
    set routed [exec openroad -no_init -no_splash -exit $script 2>@1]
    set yosys [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    set arcs {}
    foreach {-> from to kind} [regexp -all -inline -line {^ (\w+) -> (\w+)\n  (\w+)$} $said] {
        lappend arcs "$from $to $kind"
    }
    list [regexp -all -line -nocase {^\s*\[?(warning|error)} $said] \
         [regexp -all -line -nocase {^\s*\[?(warning|error)} $routed] $yosys $arcs
} -result {0 0 {} {{CLK CLK width} {CLK GATE setup} {CLK GATE hold} {CLK SLEEP setup} {CLK SLEEP hold} {CLK GCLK combinational}}}

test gate-liberty-3 {a clock gate's result against a flip-flop entry fails} -body {
    char::liberty::check_entry axlift_lsdff_1 [char::entry axlift_lsdff_1] [standIn]
} -returnCodes error -result {axlift_lsdff_1 is a flip-flop in the cell table, and its result is not}

test gate-liberty-4 {a result without the SLEEP constraints fails against icgiso_1} -body {
    set result [standIn]
    dict set result cell axlift_icgiso_1
    dict unset result constraints setup SLEEP
    dict unset result constraints hold SLEEP
    char::liberty::check_entry axlift_icgiso_1 [char::entry axlift_icgiso_1] $result
} -returnCodes error -result {axlift_icgiso_1 has setup of GATE in its result, and controls GATE SLEEP in the cell table}

test gate-result-1 {a garbled setup matrix fails} -body {
    set result [standIn]
    dict set result constraints setup SLEEP fall {{0.1 0.1} {0.1 0.1}}
    char::check_gate_result $result axlift_test_icg
} -returnCodes error -result {setup fall does not have 3 rows (with the constraints of SLEEP)}

test gate-result-2 {a clock arc of the flip-flop kind fails} -body {
    set result [standIn]
    dict set result arcs [list [dict merge [lindex [dict get $result arcs] 0] {type rising_edge}]]
    char::check_gate_result $result axlift_test_icg
} -returnCodes error -result {its clock arc is rising_edge, positive_unate, not combinational, positive_unate}

test gate-result-3 {a result file with a hold and no setup is garbled} -body {
    set result [standIn]
    dict unset result constraints setup
    set path [writeText [file join [scratchFolder] result.tcl] [char::result_text $result]]
    char::read_result $path axlift_test_icg
} -returnCodes error -match glob -result {*result.tcl is garbled: its constraints have no setup}

# ------------------------------------------------------------------
# The kit's dlclkp_1 against its Liberty and a second simulation
# ------------------------------------------------------------------

proc kitNetlist {} {
    set path [file join $::root build extracted $::kit.spice]
    if {![file isfile $path]} {
        set here [pwd]
        cd $::root
        try {
            exec signoff extract [file join signoff axlift.toml] $::kit 2>@1
        } finally {
            cd $here
        }
    }
    return $path
}

# The whole characterisation of dlclkp_1 at tt, and its seconds
proc kitResult {} {
    global kitResult
    if {![info exists kitResult]} {
        set start [clock milliseconds]
        set result [char::session $::kit $::tt [char::entry $::kit] [kitNetlist] [char::models_file] \
            [scratchFolder] $char::slews $char::loads]
        set kitResult [list $result [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    return $kitResult
}

# Group of a pin's timing of the kit's tt Liberty, from its timing_type
# line back to the opening of the group
proc kitText {} {
    set path [file join [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set text [readText $path]
    set start [string first "cell (\"$::kit\")" $text]
    set stop [string first "cell (\"sky130_fd_sc_hd__dlclkp_2\")" $text $start]
    string range $text $start $stop
}

proc kitTable {pin type kind} {
    set text [kitText]
    set at [string first "pin (\"$pin\")" $text]
    set typed [string first "timing_type : \"$type\"" $text $at]
    set group [string last "timing ()" $text $typed]
    set start [string first "$kind (" $text $group]
    if {$start < 0 || $start > $typed} {
        error "no $kind in the $type timing of $pin"
    }
    set table [string range $text $start [string first "\}" $text $start]]
    set indices {}
    foreach index {index_1 index_2} {
        if {[regexp "$index\\(\"(\[^\"\]*)\"\\)" $table -> values]} {
            lappend indices [lmap value [split $values ,] {expr {double($value)}}]
        }
    }
    regexp {values\((.*)\);} $table -> values
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {lmap value [split [string trim $row \"] ,] {expr {double($value)}}}]
    list {*}$indices $rows
}

# Bilinear value of a table at x (index_1) and y (index_2)
proc interpolate {first second rows x y} {
    foreach name {i j} index [list $first $second] at [list $x $y] {
        set k 0
        while {$k < [llength $index] - 2 && [lindex $index [expr {$k + 1}]] < $at} {
            incr k
        }
        set $name $k
        set ${name}_share [expr {($at - [lindex $index $k]) / ([lindex $index [expr {$k + 1}]] - [lindex $index $k])}]
    }
    set value 0.0
    foreach di {0 1} wi [list [expr {1 - $i_share}] $i_share] {
        foreach dj {0 1} wj [list [expr {1 - $j_share}] $j_share] {
            set value [expr {$value + $wi * $wj * [lindex $rows [expr {$i + $di}] [expr {$j + $dj}]]}]
        }
    }
    return $value
}

# Slew 0.0531329 ns (index 2) and load 0.0615419 pF (index 5), where the
# rise is 1.6 times the fall, so a swapped edge misses by far more
# than the 15 % allowed. The seconds are printed and gate nothing,
# because they follow the load of the machine; the budget of a corner
# stands in the open list.
test gate-kit-1 {dlclkp_1 at tt: CLK to GCLK within 15 % of the kit's Liberty, both edges} -body {
    lassign [kitResult] result seconds
    set tables [dict get [lindex [dict get $result arcs] 0] tables]
    set found {}
    foreach kind {cell_rise cell_fall} {
        lassign [kitTable GCLK combinational $kind] first second rows
        set theirs [interpolate $first $second $rows 0.0531329 0.0615419]
        set ours [lindex [dict get $tables $kind] 2 5]
        lappend found [expr {abs($ours / $theirs - 1) < 0.15}]
        puts [format "gatechar.test: dlclkp_1 %s %.4f ns, kit %.4f ns" $kind $ours $theirs]
    }
    puts [format "gatechar.test: dlclkp_1 at tt characterised in %.1f s" $seconds]
    set found
} -result {1 1}

# The rising GATE is judged alike here and by the kit; at the middle
# point both figures lie within 15 ps of the kit's, about a tenth of
# either
test gate-kit-2 {dlclkp_1 at tt: setup and hold of a GATE rise at clock and GATE slews of 0.5 ns against the kit} -body {
    lassign [kitResult] result seconds
    set found {}
    foreach check {setup hold} {
        lassign [kitTable GATE ${check}_rising rise_constraint] first second rows
        set theirs [interpolate $first $second $rows 0.5 0.5]
        set ours [lindex [dict get $result constraints $check GATE rise] 1 1]
        lappend found [expr {abs($ours - $theirs) < 0.015}]
        puts [format "gatechar.test: dlclkp_1 %s of a GATE rise %.4f ns, kit %.4f ns" $check $ours $theirs]
    }
    set found
} -result {1 1}

# One copy at a step five times smaller than the characteriser's:
# GATE moves at each stated setup or hold of the middle grid point,
# later by late ns, and 30 % short of it. Returns {name kind level}
# for each, kind being the pulse that must follow and level the least
# (pulse) or greatest (none) GCLK over its window.
proc directConstraints {result options late} {
    set constraints [dict get $result constraints]
    set nominal [lindex [dict get $constraints nominal] 1]
    set ramp [expr {0.5 / 0.6}]
    set half [expr {$ramp / 2}]
    set lines [list "* direct constraints of $::kit" ".lib \"[char::models_file]\" tt" ".temp 25" \
        ".include \"[kitNetlist]\"" "vpwr vpwr 0 1.8" "vpb vpb 0 1.8" "vgnd vgnd 0 0" "vnb vnb 0 0" \
        "vclk clk 0 pwl(0 0 [expr {10 - $half}]n 0 [expr {10 + $half}]n 1.8 15n 1.8)" \
        "vgate gate 0 dc 0 pwl(0 0 1 0)" "x1 clk gate vgnd vnb vpb vpwr gclk $::kit" "cload gclk 0 0.5f" \
        ".option $options" ".control" "set num_threads=1"]
    set cases {}
    foreach check {setup hold} {
        foreach edge {rise fall} {
            set value [lindex [dict get $constraints $check GATE $edge] 1 1]
            set pulse [expr {($check eq "setup") == ($edge eq "rise")}]
            foreach label {stated short} tried [list [expr {$value + $late}] [expr {$value - 0.3 * abs($value)}]] {
                set at [expr {$check eq "setup" ? 10 - $tried : 10 + $tried}]
                set old [expr {$edge eq "rise" ? 0 : 1.8}]
                set new [expr {1.8 - $old}]
                set name ${check}_${edge}_$label
                set window [expr {$pulse ? "min v(gclk) from=[expr {10 + 1.2 * $nominal}]n" : "max v(gclk) from=[expr {10 - $half}]n"}]
                lappend lines "alter vgate dc=$old" \
                    "alter @vgate\[pwl\] = \[ 0 $old [expr {$at - $half}]n $old [expr {$at + $half}]n $new 15n $new \]" \
                    "tran 0.1n 15n 0 0.1n" "meas tran level $window to=14.99n" "echo \"@ $name \$&level\"" "destroy all"
                lappend cases $name [expr {$pulse ? "pulse" : "none"}]
            }
        }
    }
    lappend lines ".endc" ".end"
    set text [char::ngspice::run [scratchFolder] direct [join $lines \n]\n]
    set found {}
    foreach {name kind} $cases {
        if {![regexp -line "^@ $name (\\S+)$" $text -> level]} {
            error "the direct run printed no $name"
        }
        lappend found $name $kind $level
    }
    return $found
}

# Cases that do not work where they must or work where they must not
proc misses {found} {
    set misses {}
    foreach {name kind level} $found {
        set works [expr {$kind eq "pulse" ? $level >= 1.62 : $level <= 0.18}]
        if {$works != [string match *_stated $name]} {
            lappend misses [format "%s: GCLK %s %.3f V" $name [expr {$kind eq "pulse" ? "least" : "greatest"}] $level]
        }
    }
    return $misses
}

test gate-second-1 {dlclkp_1 at tt, the characteriser's options at a 5x smaller step: GCLK gives a full pulse or none at each stated GATE setup and hold, and is disturbed 30 % short} -body {
    lassign [kitResult] result seconds
    misses [directConstraints $result "klu method=gear reltol=1e-3 $char::flop::constraint_options" 0.0]
} -result {}

# The options of the flip-flop arcs test, chgtol 1e-16 and trtol 0.15,
# put the GATE boundary up to 7 ps later than the characteriser's
# chgtol 1e-15 and trtol 3 (3 ps for a rise, 7 ps for a fall at the
# middle point, against figures of 150 ps and 258 ps), so the stated
# figures are held to 10 ps later; the figures at the stated value
# itself are printed
test gate-second-2 {dlclkp_1 at tt, tight solver options: GCLK works 10 ps past each stated GATE setup and hold, and is disturbed 30 % short} -body {
    lassign [kitResult] result seconds
    set options "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    foreach {name kind level} [directConstraints $result $options 0.0] {
        if {[string match *_stated $name]} {
            puts [format "gatechar.test: dlclkp_1 %s at the stated figure, tight options: GCLK %s %.3f V" \
                $name [expr {$kind eq "pulse" ? "least" : "greatest"}] $level]
        }
    }
    misses [directConstraints $result $options 0.010]
} -result {}

file delete -force $scratch
cleanupTests
