# ------------------------------------------------------------------
# seqchar.test: flip-flop characterisation, Liberty and models
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases seqchar]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] seqchar-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root char char.tcl]
source [file join $root char liberty.tcl]
source [file join $root verilog specify.tcl]
source [file join $root verilog blackbox.tcl]

set tt [char::corners::corner [file join $root signoff axlift.limits.toml] tt_025C_1v80]
set kit sky130_fd_sc_hd__dfxtp_1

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

# A PATH whose ngspice is the named stand-in script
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

# The behavioural stand-in of tests/cases/seqchar
char::cell axlift_test_flop {
    ports    {CLK D VGND VPWR Q}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
    }
    pins {
        CLK {input  VPWR}
        D   {input  VPWR}
        Q   {output VPWR IQ {!VPWR + VGND}}
    }
    flop {
        state      {IQ IQ_N}
        clock      CLK
        edge       rise
        data       D
        next_state D
    }
    window   10
}

# An entry with one key changed
proc changed {name key value} {
    set entry [dict get $char::cells $name]
    dict set entry {*}$key $value
    return $entry
}

# Deck of the kit's flop at tt on the kit index, with no ngspice run
proc kitDeck {} {
    set entry [char::entry $::kit]
    set plan [char::flop::plan $::kit $entry $::tt $char::slews $char::loads]
    list $plan [char::flop::deck $::kit $entry $::tt $plan kit.spice models.lib]
}

# Lines of a deck from the comment of a run to the next run's
proc runText {deck id} {
    set lines [split $deck \n]
    set start [lsearch -regexp $lines "^\\* $id:"]
    set stop [lsearch -start [expr {$start + 1}] -regexp $lines {^\* r[0-9]+:|^\.endc}]
    lrange $lines $start [expr {$stop - 1}]
}

# ------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------

test seq-table-1 {the flop entries pass their checks; D of lsdff_1 swings to VDDL} -body {
    set entry [char::entry axlift_lsdff_1]
    char::entry $kit
    list [char::is_flop $entry] [char::high_level $entry $tt D] [char::high_level $entry $tt CLK] \
        [char::flop::leak_states $entry]
} -result {1 1.0 1.8 {{CLK 0 D 0 Q 0} {CLK 0 D 0 Q 1} {CLK 0 D 1 Q 0} {CLK 0 D 1 Q 1} {CLK 1 D 0 Q 0} {CLK 1 D 0 Q 1} {CLK 1 D 1 Q 0} {CLK 1 D 1 Q 1}}}

test seq-table-2 {an output whose function is not the state fails} -body {
    char::check_flop axlift_lsdff_1 [changed axlift_lsdff_1 {pins Q} {output VPWR D {!VPWR + VGND}}]
} -returnCodes error -result {axlift_lsdff_1: the function of Q is 'D', not the flop state IQ or IQ_N}

test seq-table-3 {a falling clock is refused} -body {
    char::check_flop axlift_lsdff_1 [changed axlift_lsdff_1 {flop edge} fall]
} -returnCodes error -result {axlift_lsdff_1: clock edge 'fall' is not read; only a rising clock is characterised}

test seq-table-4 {a next state that names the clock fails} -body {
    char::check_flop axlift_lsdff_1 [changed axlift_lsdff_1 {flop next_state} D&CLK]
} -returnCodes error -result {axlift_lsdff_1: next_state 'D&CLK' must name the data pin D alone}

test seq-table-5 {a flop with arcs of its own fails} -body {
    char::check_flop axlift_lsdff_1 [changed axlift_lsdff_1 arcs {{D Q {{}}}}]
} -returnCodes error -result {axlift_lsdff_1: a flip-flop takes no arcs; its runs follow from its flop key}

test seq-table-6 {ports that are not the supplies and pins fail} -body {
    char::check_flop axlift_lsdff_1 [changed axlift_lsdff_1 ports {CLK D VGND VPWR Q}]
} -returnCodes error -match glob -result {axlift_lsdff_1: ports CLK D VGND VPWR Q are not its supplies and pins *}

# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

# Index lines of a template of the kit's tt Liberty
proc kitTemplate {name} {
    set path [file join [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set text [readText $path]
    set cell [string first "cell (\"$::kit\")" $text]
    set at [string first "(\"$name\")" $text $cell]
    set indices {}
    foreach index {index_1 index_2} {
        if {[regexp -start $at "$index\\(\"(\[^\"\]*)\"\\)" $text -> values]} {
            lappend indices [lmap value [split $values ,] {expr {double([string trim $value])}}]
        }
    }
    return $indices
}

test seq-grid-1 {the constraint grid is that of the kit's dfxtp_1: clock slew by data slew} -body {
    set grid [list [lmap value $char::flop::related_slews {expr {double($value)}}] \
                   [lmap value $char::flop::constrained_slews {expr {double($value)}}]]
    list [expr {[kitTemplate vio_3_3_1] eq $grid}] \
         [expr {[lindex [kitTemplate constraint_3_0_1] 0] eq [lindex $grid 0]}]
} -result {1 1}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

test seq-deck-1 {one session: models once, one control block, one thread, nine copies} -body {
    lassign [kitDeck] plan deck
    list [regexp -all -line {^\.lib } $deck] [regexp -all -line {^\.control$} $deck] \
         [regexp -all -line {^set num_threads=1$} $deck] [regexp -all -line "^x\[0-9\]+ .* $kit$" $deck]
} -result {1 1 1 9}

test seq-deck-2 {a constraint is one loop of one transient that alters the data of all nine copies} -body {
    lassign [kitDeck] plan deck
    set found {}
    foreach run $plan {
        if {[dict get $run kind] ne "constraint"} {
            continue
        }
        set text [runText $deck [dict get $run id]]
        set start [lsearch -regexp $text {^repeat }]
        set stop [lsearch -start $start -exact $text end]
        set loop [lrange $text $start $stop]
        lappend found [list [lindex $loop 0] \
            [llength [lsearch -all -regexp $text {^tran }]] \
            [llength [lsearch -all -regexp $loop {^tran }]] \
            [llength [lsearch -all -regexp $loop {^alter @vin_d_[1-9]\[pwl\]}]] \
            [lindex $loop end-1]]
    }
    set found
} -result [lrepeat 4 [list "repeat [dict get $char::flop::steps constraint]" 1 1 9 {destroy all}]]

test seq-deck-3 {every transient ends in destroy all before the next} -body {
    lassign [kitDeck] plan deck
    set open 0
    set misses 0
    foreach line [split $deck \n] {
        if {[string match "tran *" $line]} {
            incr misses $open
            set open 1
        } elseif {$line eq "destroy all"} {
            set open 0
        }
    }
    list $misses $open
} -result {0 0}

test seq-deck-4 {copy k of a constraint takes clock slew (k - 1) / 3 and data slew (k - 1) mod 3} -body {
    lassign [kitDeck] plan deck
    set text [runText $deck r9]
    set found {}
    foreach copy {1 2 3 4 5 6 7 8 9} {
        set clock [lsearch -inline -regexp $text "^alter @vin_clk_$copy\\\[pwl\\\]"]
        set times [lrange [regexp -inline {\[ (.*) \]} $clock] 1 1]
        set points [lindex $times 0]
        set ramp [expr {[lindex $points end-3] - [lindex $points end-5]}]
        set half [lindex [regexp -inline "let d1_$copy = \\S+ - t_$copy \\+ (\\S+)" [join $text \n]] 1]
        lappend found [format "%.4g %.4g" [expr {$ramp * 0.6e9}] [expr {2 * $half * 0.6e9}]]
    }
    set found
} -result {{0.01 0.01} {0.01 0.5} {0.01 1.5} {0.5 0.01} {0.5 0.5} {0.5 1.5} {1.5 0.01} {1.5 0.5} {1.5 1.5}}

proc stepsDeck {count} {
    set saved $char::flop::steps
    dict set char::flop::steps constraint $count
    try {
        kitDeck
    } finally {
        set char::flop::steps $saved
    }
}

test seq-deck-5 {a bisection of 12 steps is written} -body {
    lassign [stepsDeck 12] plan deck
    regexp -all -line {^repeat 12$} $deck
} -result 4

test seq-deck-6 {a bisection of 13 steps, just past the limit, is refused} -body {
    stepsDeck 13
} -returnCodes error -result {a bisection of 13 steps is more than 12}

test seq-deck-7 {more loads than copies are refused} -body {
    char::flop::plan $kit [char::entry $kit] $tt {0.0531329} {0.0005 0.00130921 0.00342807 0.00897616 0.0235034 0.0615419 0.161143 0.0005 0.0005 0.0005}
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1: 10 loads are more than the 9 copies of the deck}

test seq-deck-8 {slews without the capacitance point are refused} -body {
    char::flop::plan $kit [char::entry $kit] $tt {0.01} {0.0005}
} -returnCodes error -result {sky130_fd_sc_hd__dfxtp_1: no run measures the pin capacitances: the slews must hold 0.0531329 ns}

# ------------------------------------------------------------------
# Figures from values
# ------------------------------------------------------------------

test seq-bisect-1 {a copy that never passed fails} -body {
    char::flop::bisected {hi_4 2.5e-9 lo_4 2.49e-9 passed_4 0 failed_4 10} 4 "setup of copy 4"
} -returnCodes error -result {setup of copy 4: no step passed, so the flop was not shown to work below 2.5 ns, the top of the range}

test seq-bisect-2 {a copy that never failed fails} -body {
    char::flop::bisected {hi_4 -2.49e-9 lo_4 -2.5e-9 passed_4 10 failed_4 0} 4 "hold of copy 4"
} -returnCodes error -result {hold of copy 4: every step passed, so the least value lies at or below -2.5 ns, the bottom of the range}

test seq-bisect-3 {a copy that passed and failed gives its least passing value in ns} -body {
    char::flop::bisected {hi_4 1.5625e-10 lo_4 1.5381e-10 passed_4 4 failed_4 6} 4 "setup of copy 4"
} -result 0.15625

# Zero for every value of a plan of the stand-in at one slew and two
# loads, Q at its level in every phase and state
proc zeroValues {} {
    set entry [char::entry axlift_test_flop]
    set plan [char::flop::plan axlift_test_flop $entry $::tt {0.0531329} {0.0005 0.00130921}]
    set values [dict create]
    dict for {id names} [char::flop::wanted $entry $::tt $plan] {
        foreach name $names {
            dict set values $id $name 0.0
        }
    }
    foreach copy {1 2} {
        set phase 0
        foreach level $char::flop::levels {
            dict set values r1 end${phase}_$copy [expr {$level * 1.8}]
            incr phase
        }
    }
    list $entry $plan $values
}

proc clockCapacitance {charges} {
    lassign [zeroValues] entry plan values
    foreach phase {3 5 10} charge $charges {
        dict set values r1 q_vin_clk_1_$phase $charge
    }
    dict get [lindex [char::flop::pin_figures axlift_test_flop $entry $::tt $plan $values {0.0531329}] 1] CLK rise_capacitance
}

test seq-pick-1 {the clock takes its largest charge over swing, the last phase largest} -body {
    clockCapacitance {-1.8e-15 -2.7e-15 -3.6e-15}
} -result 0.002

test seq-pick-2 {the clock takes its largest charge over swing, the first phase largest} -body {
    clockCapacitance {-3.6e-15 -2.7e-15 -1.8e-15}
} -result 0.002

test seq-levels-1 {Q 0.9 % short of its rail at the end of a phase has settled} -body {
    lassign [zeroValues] entry plan values
    dict set values r1 end3_2 [expr {1.8 * 0.991}]
    llength [char::flop::clock_arc axlift_test_flop $entry $tt $plan $values {0.0531329} {0.0005 0.00130921}]
} -result 10

test seq-levels-2 {Q 1.1 % short of its rail has not} -body {
    lassign [zeroValues] entry plan values
    dict set values r1 end3_2 [expr {1.8 * 0.989}]
    char::flop::clock_arc axlift_test_flop $entry $tt $plan $values {0.0531329} {0.0005 0.00130921}
} -returnCodes error -match glob -result {axlift_test_flop: Q of copy 2 is 1.78 V at the end of phase 3 of run r1 *}

test seq-leak-1 {a state whose Q is off its level fails} -body {
    lassign [zeroValues] entry plan values
    set id [dict get [lindex $plan end] id]
    foreach copy {1 2 3 4 5 6 7 8} {
        dict set values $id a_vsup_vpwr_$copy -1e-12
    }
    char::flop::leakage axlift_test_flop $entry $tt $plan $values
} -returnCodes error -result {axlift_test_flop: Q is 0 V in state !CLK&!D&Q of run r8, not at 1.8 V}

test seq-leak-2 {a state in which the supplies take power back fails} -body {
    lassign [zeroValues] entry plan values
    set id [dict get [lindex $plan end] id]
    set copy 0
    foreach state [char::flop::leak_states $entry] {
        incr copy
        dict set values $id level_$copy [expr {[dict get $state Q] * 1.8}]
        dict set values $id a_vsup_vpwr_$copy [expr {$copy == 5 ? 1e-12 : -1e-12}]
    }
    char::flop::leakage axlift_test_flop $entry $tt $plan $values
} -returnCodes error -match glob -result {axlift_test_flop: the supplies deliver -1.8e-12 W in state CLK&!D&!Q of run r8, which is no leakage}

# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

proc standInSession {script} {
    withPath [fakePath $script] {
        char::session axlift_test_flop $::tt [char::entry axlift_test_flop] net.spice models.lib \
            [scratchFolder] {0.0531329} {0.0005}
    }
}

test seq-session-1 {an ngspice that prints nothing fails} -body {
    standInSession ngspice_silent.sh
} -returnCodes error -result {ngspice printed none of the values asked for}

test seq-session-2 {a garbled value fails} -body {
    standInSession ngspice_garbled.sh
} -returnCodes error -result {ngspice printed '2.9E-1O' for delay3_1 in run r1, which is no finite number}

test seq-session-3 {a bisected value left out fails} -body {
    standInSession ngspice_missing.sh
} -returnCodes error -result {ngspice printed no level_8 for run r8}

# ------------------------------------------------------------------
# Stand-in flop of known setup and hold
# ------------------------------------------------------------------

# The stand-in's own samples land 10 mV inside the clock ramp Rc; see
# its netlist for how setup and hold follow
proc expected {check edge related constrained} {
    set rc [expr {[lindex $char::flop::related_slews $related] / 0.6 * 1e3}]
    set rd [expr {[lindex $char::flop::constrained_slews $constrained] / 0.6 * 1e3}]
    set s [expr {$rc * (0.5 - 0.01 / 1.8)}]
    set q [expr {$rd / 4}]
    switch -- $check,$edge {
        setup,rise { expr {max($s - $q, -$s)} }
        setup,fall { expr {$s + $q} }
        hold,rise  { expr {max($s, $q - $s)} }
        hold,fall  { expr {$s} }
    }
}

proc standIn {} {
    global standInResult
    if {![info exists standInResult]} {
        set standInResult [char::session axlift_test_flop $::tt [char::entry axlift_test_flop] \
            [case axlift_test_flop.spice] [file join $::root tests cases char standin_models.lib] \
            [scratchFolder] {0.0531329} {0.0005 0.00130921}]
    }
    return $standInResult
}

# Misses of the stand-in's constraints beyond the bisection's step, in
# ps, and a margin for its own samples of 0.3 % of the clock ramp and
# 1 ps. A figure below the expected one is a miss whatever its size.
test seq-standin-1 {setup and hold of the stand-in at all nine points, within the step} -body {
    set constraints [dict get [standIn] constraints]
    set misses {}
    foreach check {setup hold} {
        foreach edge {rise fall} {
            for {set related 0} {$related < 3} {incr related} {
                for {set constrained 0} {$constrained < 3} {incr constrained} {
                    set found [expr {[lindex [dict get $constraints $check $edge] $related $constrained] * 1e3}]
                    set known [expected $check $edge $related $constrained]
                    set rc [expr {[lindex $char::flop::related_slews $related] / 0.6 * 1e3}]
                    set rd [expr {[lindex $char::flop::constrained_slews $constrained] / 0.6 * 1e3}]
                    set step [expr {2 * ([dict get $char::flop::spans $check] * 1e3 + ($rc + $rd) / 2) / 2 ** [dict get $char::flop::steps constraint]}]
                    set margin [expr {$step + 0.003 * $rc + 1}]
                    if {$found < $known - 0.003 * $rc - 1 || $found > $known + $margin} {
                        lappend misses [format "%s %s %d %d: %.1f ps, expected %.1f ps" $check $edge $related $constrained $found $known]
                    }
                }
            }
        }
    }
    set misses
} -result {}

test seq-standin-2 {pin capacitances and leakage of the stand-in} -body {
    set result [standIn]
    list [dict get $result pins CLK capacitance] [dict get $result pins D capacitance] \
        [lsort -unique [lmap state [dict get $result leakage] {dict get $state value}]]
} -result {0.002 0.021 3.24324}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

# A results folder with the stand-in's result under name, its supplies
# set for that entry
proc resultsOf {name supplies} {
    set folder [scratchFolder]
    set result [standIn]
    dict set result cell $name
    dict set result supplies $supplies
    writeText [file join $folder $name tt_025C_1v80 result.tcl] [char::result_text $result]
    return $folder
}

proc flopLiberty {name supplies} {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    char::liberty::write tt_025C_1v80 [file join $::root signoff axlift.limits.toml] [list $name] \
        [resultsOf $name $supplies] $::cases $target
}

test seq-liberty-1 {a flop's Liberty holds its ff group, clock pin, constraints and power groups} -body {
    set text [readText [flopLiberty axlift_test_flop {VPWR 1.8 VGND 0.0}]]
    lmap pattern {
        {ff \("IQ", "IQ_N"\)} {clocked_on : "CLK";} {next_state : "D";} {clock : true;}
        {timing_type : min_pulse_width;} {timing_type : setup_rising;} {timing_type : hold_rising;}
        {timing_type : rising_edge;} {timing_sense : non_unate;} {lu_table_template \("vio_3_3_1"\)}
        {rise_constraint \("vio_3_3_1"\)} {rise_constraint \("constraint_3_0_1"\)} {when : "CLK";}
        {when : "!CLK";} {when : "!CLK&!D&!Q";}
    } {regexp -all -- $pattern $text}
} -result {1 1 1 1 1 1 1 1 1 1 2 1 1 1 1}

test seq-liberty-2 {lsdff_1: D at VDDL, a level shifter, and OpenSTA and Yosys read it without a word} -body {
    set path [flopLiberty axlift_lsdff_1 {VPWR 1.8 VDDL 1.0 VGND 0.0}]
    set text [readText $path]
    set script [writeText [file join [scratchFolder] read.tcl] \
        "read_liberty $path\nputs \"CELLS \[llength \[get_lib_cells */*\]\]\"\nexit\n"]
    set said [exec sta -no_init -no_splash -exit $script 2>@1]
    set yosys [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    list [regexp {pin \("D"\) \{[^\}]*input_signal_level : "VDDL";} $text] \
         [regexp {is_level_shifter : true;} $text] [regexp {level_shifter_data_pin : true;} $text] \
         [regexp -all -line -nocase {^\s*\[?(warning|error)} $said] [regexp -inline {CELLS \d+} $said] \
         $yosys
} -result {1 1 1 0 {{CELLS 1}} {}}

test seq-liberty-3 {a flop's result against a combinational entry fails} -body {
    set result [standIn]
    char::liberty::check_entry axlift_iso0_1 [char::entry axlift_iso0_1] $result
} -returnCodes error -result {axlift_iso0_1 is combinational in the cell table, and its result is not}

test seq-liberty-4 {a library without a flop has no constraint template} -body {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    char::liberty::write tt_025C_1v80 [file join $root tests cases char limits_good.toml] \
        {axlift_lslh_1 axlift_iso0_1} [file join $root tests cases char results] [file join $root lef] $target
    regexp {vio_3_3_1|constraint_3_0_1} [readText $target]
} -result 0

test seq-liberty-5 {a garbled flop result fails} -body {
    set result [standIn]
    dict set result constraints setup rise {{0.1 0.1} {0.1 0.1}}
    char::check_flop_result $result axlift_test_flop
} -returnCodes error -result {setup rise does not have 3 rows}

# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

test seq-specify-1 {lsdff_1 gets its clock path, setuphold and widths, and compiles} -body {
    set out [scratchFolder]
    set path [flopLiberty axlift_lsdff_1 {VPWR 1.8 VDDL 1.0 VGND 0.0}]
    specify::main [list -liberty $path -source [file join $root verilog] -out $out axlift_lsdff_1]
    set text [readText [file join $out axlift_lsdff_1.v]]
    lmap pattern {
        {\(posedge CLK => \(Q : CLK\)\) = \(}
        {\$setuphold\(posedge CLK, posedge D, }
        {\$setuphold\(posedge CLK, negedge D, }
        {\$width\(posedge CLK, }
        {\$width\(negedge CLK, }
    } {regexp -all -- $pattern $text}
} -result {1 1 1 1 1}

test seq-blackbox-1 {the blackbox of lsdff_1 has its signals and, under power pins, VDDL} -body {
    set text [readText [file join $root verilog axlift_lsdff_1.v]]
    blackbox::ports $text axlift_lsdff_1.v axlift_lsdff_1
} -result {signals {Q output CLK input D input} power {VDDL input VPWR input VGND input} supplies {VDDL supply1 VPWR supply1 VGND supply0}}

test seq-blackbox-2 {an output declared reg is read as an output} -body {
    set text [readText [case output_reg.v]]
    dict get [blackbox::ports $text output_reg.v axlift_case_dff_1] signals
} -result {Q output CLK input D input}

test seq-blackbox-3 {an input declared reg is refused} -body {
    set text [string map {"input      CLK;" "input  reg CLK;"} [readText [case output_reg.v]]]
    blackbox::ports $text output_reg.v axlift_case_dff_1
} -returnCodes error -result {output_reg.v:20: input reg of axlift_case_dff_1 is not read; only an output is a reg}

test seq-blackbox-4 {yosys reads the blackbox of lsdff_1 both ways} -body {
    set out [file join [scratchFolder] axlift__blackbox.v]
    blackbox::main [list -source [file join $root verilog] -out $out axlift_lsdff_1]
    file exists $out
} -result 1

# Runs the clock and supply sequence of the bench on the model
proc sequence {defines} {
    set binary [file join [scratchFolder] bench]
    exec iverilog -gspecify {*}$defines -o $binary [case lsdff_bench.v] [file join $::root verilog axlift_lsdff_1.v] 2>@1
    set printed [exec vvp -n $binary]
    lmap line [split $printed \n] {
        if {![regexp {^(\w+) Q=([01xz])$} $line -> label level]} continue
        string cat $label=$level
    }
}

test seq-model-1 {power pins: Q goes unknown only on a clock rise with VDDL off, and holds through sleep} -body {
    sequence -DUSE_POWER_PINS
} -result {write1=1 sleep=1 sleep_dx=1 sleep_d0=1 sleep_clock=x wake_write0=0 write1_again=1 float_clock=x wake_write1=1 vpwr_off=x vpwr_back=x write0=0}

test seq-model-2 {without power pins Q takes D on each clock rise} -body {
    sequence {}
} -result {write1=1 sleep=1 sleep_dx=1 sleep_d0=1 sleep_clock=0 wake_write0=0 write1_again=1 float_clock=1 wake_write1=1 vpwr_off=1 vpwr_back=1 write0=0}

# ------------------------------------------------------------------
# Second simulation of the kit's flop
# ------------------------------------------------------------------

# The extracted netlist of the kit's flop, written by signoff extract
# where the build has none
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

# The reference delays and the setup of a rising D alone, bisected as
# the characteriser does; returns the figure of copy 2 (clock 10 ps,
# data 500 ps) and its range, in ns
proc kitSetup {{step {}}} {
    set saved $char::flop::constraint_step
    if {$step ne ""} {
        set char::flop::constraint_step $step
    }
    try {
        set entry [char::entry $::kit]
        set plan {}
        foreach run [char::flop::plan $::kit $entry $::tt {0.0531329} {0.0005}] {
            if {[dict get $run kind] eq "reference" || ([dict get $run kind] eq "constraint"
                    && [dict get $run check] eq "setup" && [dict get $run edge] eq "rise")} {
                lappend plan $run
            }
        }
        set wanted [char::flop::wanted $entry $::tt $plan]
        set text [char::ngspice::run [scratchFolder] char \
            [char::flop::deck $::kit $entry $::tt $plan [kitNetlist] [char::models_file]]]
        set values [char::ngspice::values $text $wanted]
    } finally {
        set char::flop::constraint_step $saved
    }
    set id [dict get [lindex $plan 1] id]
    set run [dict get $values $id]
    list [char::flop::bisected $run 2 "setup of copy 2"] \
         [expr {([dict get $run hi_2] - [dict get $run lo_2]) * 1e9}] \
         [expr {[dict get $values [dict get [lindex $plan 0] id] nominal_1] * 1e9}]
}

# One copy, the solver options of the arcs check, tighter than the
# characteriser's, and a step five times smaller: Q of a rising D the
# given time before a 10 ps clock rise, at the nominal delay stretched
# by 20 % and by 25 %, and at the end, with the nominal delay from a D
# that rose 3 ns before. These options put the 20 % push-out of the
# kit's flop 4 ps (2.5 %) later than the characteriser's, so the
# stated setup is held to 25 %, and 30 % short of it to 20 %.
proc directSetup {setup} {
    set half [expr {0.5 / 0.6 / 2}]
    set lines [list "* direct setup of $::kit" ".lib \"[char::models_file]\" tt" ".temp 25" \
        ".include \"[kitNetlist]\"" "vpwr vpwr 0 1.8" "vpb vpb 0 1.8" "vgnd vgnd 0 0" "vnb vnb 0 0" \
        "vclk clk 0 pwl(0 0 1.99167n 0 2.00833n 1.8 5.99167n 1.8 6.00833n 0 9.99167n 0 10.00833n 1.8 16n 1.8)" \
        "vd d 0 dc 0 pwl(0 0 1 0)" "x1 clk d vgnd vnb vpb vpwr q $::kit" "cload q 0 0.5f" \
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15" ".control" "set num_threads=1" \
        "let nominal = 0" \
        "alter @vd\[pwl\] = \[ 0 0 [expr {7 - $half}]n 0 [expr {7 + $half}]n 1.8 16n 1.8 \]" \
        "tran 1p 16n 0 0.1n" "meas tran reach when v(q)=1.62 rise=1 td=9.9n" \
        "let const.nominal = reach - 10n" "destroy all" \
        "let check = 10n + nominal * 1.2" "let slack = 10n + nominal * 1.25" \
        "echo \"@ nominal \$&nominal 0 0\""]
    foreach label {stated short} value [list $setup [expr {$setup * 0.7}]] {
        lappend lines \
            "alter @vd\[pwl\] = \[ 0 0 [expr {10 - $value - $half}]n 0 [expr {10 - $value + $half}]n 1.8 16n 1.8 \]" \
            "tran 1p 16n 0 0.1n" "meas tran at_check find v(q) at=\$&check" "meas tran at_slack find v(q) at=\$&slack" \
            "meas tran at_end find v(q) at=15.99n" "echo \"@ $label \$&at_check \$&at_slack \$&at_end\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    set text [char::ngspice::run [scratchFolder] direct [join $lines \n]\n]
    set found [dict create]
    foreach {-> label first second third} [regexp -all -inline -line {^@ (\w+) (\S+) (\S+) (\S+)$} $text] {
        dict set found $label [list $first $second $third]
    }
    return $found
}

# Both runs of the characteriser's bisection are made once
proc kitSetupOnce {{step {}}} {
    global kitSetups
    if {![info exists kitSetups($step)]} {
        set kitSetups($step) [kitSetup $step]
    }
    return $kitSetups($step)
}

test seq-second-1 {setup of the kit's flop at clock 10 ps, data 500 ps: Q follows at the figure, not 30 % short} -body {
    lassign [kitSetupOnce] setup range nominal
    set direct [directSetup $setup]
    lassign [dict get $direct stated] check slack end
    lassign [dict get $direct short] short_check
    list [expr {$slack >= 1.62 && $end >= 1.62}] [expr {$short_check < 1.62}] \
        [expr {abs([lindex [dict get $direct nominal] 0] * 1e9 - $nominal) < 0.02 * $nominal}] \
        [format "setup %.1f ps: Q %.3f V at 20 %%, %.3f V at 25 %%, %.3f V at the end; 30 %% short %.3f V" \
            [expr {$setup * 1e3}] $check $slack $end $short_check]
} -match glob -result {1 1 1 *}

test seq-second-2 {the setup bisected with a step five times smaller lands within two steps} -body {
    lassign [kitSetupOnce] setup range
    lassign [kitSetupOnce [expr {$char::flop::constraint_step / 5.0}]] finer
    list [expr {abs($finer - $setup) <= 2 * $range}] [format "%.2f ps and %.2f ps, step %.2f ps" \
        [expr {$setup * 1e3}] [expr {$finer * 1e3}] [expr {$range * 1e3}]]
} -match glob -result {1 *}

file delete -force $scratch
cleanupTests
