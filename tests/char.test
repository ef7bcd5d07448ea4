# ------------------------------------------------------------------
# char.test: characteriser and Liberty writer
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases char]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] char-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root char char.tcl]
source [file join $root char liberty.tcl]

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

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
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

set tt [char::corners::corner [file join $root signoff axlift.limits.toml] tt_025C_1v80]

# Stand-in cell whose arc from A has three side states, so that the
# slowest of them and the largest pin capacitance can be told apart
char::cell axlift_test_andor {
    ports    {A B C VGND VPWR X}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
    }
    pins {
        A {input  VPWR}
        B {input  VPWR}
        C {input  VPWR}
        X {output VPWR A&(B|C) {!VPWR + VGND}}
    }
    arcs {
        {A X {{B 1 C 0} {B 1 C 1} {B 0 C 1}}}
        {B X {{A 1 C 0}}}
        {C X {{A 1 B 0}}}
    }
    quiet    {}
    window   40
}

# Values of every measure of a plan, settled and with no energy, as a
# finished session would echo them. In the runs of the arc from A,
# delay1 of side state k is the k-th of delays and slew1 the k-th of
# slews.
proc standInValues {entry corner plan delays slews} {
    set values [dict create]
    foreach run $plan {
        set id [dict get $run id]
        foreach name [lindex [char::measures $entry $corner $run] 1] {
            dict set values $id $name 0.0
        }
        if {[dict get $run kind] eq "arc"} {
            set state [expr {[dict get $run arc] == 0 ? [dict get $run state] : 0}]
            dict set values $id delay1 [lindex $delays $state]
            dict set values $id slew1 [lindex $slews $state]
            dict set values $id delay2 50e-12
            dict set values $id slew2 30e-12
            dict set values $id end1 [dict get $corner vdd]
        }
        if {[dict get $run kind] eq "leak"} {
            dict set values $id a_vpwr -1e-12
            set level [char::logic::value A&(B|C) [dict get $run side]]
            dict set values $id level_x [expr {$level * [dict get $corner vdd]}]
        }
    }
    return $values
}

proc standInPlan {{slew 0.01}} {
    lmap run [char::plan axlift_test_andor [char::entry axlift_test_andor] $::tt $slew {0.0005}] {
        dict set run cell axlift_test_andor
    }
}

# ------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------

test corners-1 {the locked limits give six corners, each with its VDDL} -body {
    set corners [char::corners::read [file join $root signoff axlift.limits.toml]]
    lmap name [dict keys $corners] {list $name [dict get $corners $name params vddl]}
} -result {{tt_025C_1v80 1.0} {ss_100C_1v60 1.0} {ss_n40C_1v60 1.0} {tt_025C_1v80_vddl1v80 1.8} {ss_100C_1v60_vddl1v80 1.8} {ss_n40C_1v60_vddl1v80 1.8}}

test corners-2 {goals and comments are read and passed over} -body {
    set corner [char::corners::corner [case limits_good.toml] tt_025C_1v80_vddl1v80]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner params]
} -result {tt 1.8 25.0 {vddl 1.8}}

test corners-3 {a garbled corner fails} -body {
    char::corners::read [case limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml:11: '1.80V' is no string or number}

test corners-4 {a corner key that is not read fails} -body {
    char::corners::read [case limits_unknown_key.toml]
} -returnCodes error -match glob -result {*limits_unknown_key.toml:8: \[\[corner\]\] key res is not read by the characteriser}

test corners-5 {a corner without temp fails} -body {
    char::corners::read [case limits_no_temp.toml]
} -returnCodes error -match glob -result {*limits_no_temp.toml:8: \[\[corner\]\] has no temp}

test corners-6 {a list value fails} -body {
    char::corners::read [case limits_array.toml]
} -returnCodes error -match glob -result {*limits_array.toml:14: '\["build/lib/axlift__tt_025C_1v80.lib"\]' is no string or number}

test corners-7 {a string left open fails} -body {
    char::corners::read [case limits_open_string.toml]
} -returnCodes error -match glob -result {*limits_open_string.toml:9: a string is not closed}

test corners-8 {a process with no transistor corner fails} -body {
    char::corners::read [case limits_process.toml]
} -returnCodes error -match glob -result {*: corner tt_025C_1v80 has process 'hh', not one of tt ss ff sf fs}

test corners-9 {a corner given twice fails} -body {
    char::corners::read [case limits_twice.toml]
} -returnCodes error -match glob -result {*limits_twice.toml:15: corner tt_025C_1v80 is given twice}

test corners-10 {limits of another kit fail} -body {
    char::corners::read [case limits_nokit.toml]
} -returnCodes error -match glob -result {*limits_nokit.toml names kit nokit, and the characteriser loads the models of sky130}

test corners-11 {a corner that is not there fails} -body {
    char::corners::corner [case limits_good.toml] ss_n40C_1v60
} -returnCodes error -match glob -result {*limits_good.toml has no corner ss_n40C_1v60 (it has tt_025C_1v80, tt_025C_1v80_vddl1v80)}

test corners-12 {a missing limits file fails} -body {
    char::corners::read [case absent.toml]
} -returnCodes error -match glob -result {limits file */absent.toml does not exist}

# ------------------------------------------------------------------
# Functions and the cell table
# ------------------------------------------------------------------

test logic-1 {senses follow the function} -body {
    list [char::logic::sense A&!SLEEP A {{SLEEP 0}}] \
         [char::logic::sense A&!SLEEP SLEEP {{A 1}}] \
         [char::logic::sense A^B A {{B 0} {B 1}}]
} -result {positive_unate negative_unate non_unate}

test logic-2 {a space for AND is refused} -body {
    char::logic::value {A B} {A 1 B 1}
} -returnCodes error -result {function 'A B' has two operands with no operator between them}

test logic-3 {a postfix negation is refused} -body {
    char::logic::value A' {A 1}
} -returnCodes error -result {function 'A'' holds ''', which is not read}

test table-1 {the entries of the three cells agree with their functions} -body {
    lmap name {axlift_lslh_1 axlift_iso0_1 axlift_lsiso_1 axlift_test_andor} {
        llength [dict get [char::entry $name] arcs]
    }
} -result {1 2 2 3}

test table-2 {an arc that leaves out a side state fails} -body {
    set entry [dict get $char::cells axlift_test_andor]
    dict set entry arcs {{A X {{B 1 C 1} {B 0 C 1}}} {B X {{A 1 C 0}}} {C X {{A 1 B 0}}}}
    char::check_entry axlift_test_andor $entry
} -returnCodes error -result {axlift_test_andor: arc A to X leaves out side state {B 1 C 0}, in which A moves X}

test table-3 {a side state that does not sensitise its arc fails} -body {
    set entry [dict get $char::cells axlift_iso0_1]
    dict set entry arcs {{A X {{SLEEP 1}}} {SLEEP X {{A 1}}}}
    char::check_entry axlift_iso0_1 $entry
} -returnCodes error -result {axlift_iso0_1: side state {SLEEP 1} does not let A move X}

test table-4 {a quiet state in which the output moves fails} -body {
    set entry [dict get $char::cells axlift_iso0_1]
    dict set entry quiet {A {SLEEP 0}}
    char::check_entry axlift_iso0_1 $entry
} -returnCodes error -result {axlift_iso0_1: in quiet state {SLEEP 0}, A moves X}

test table-5 {ports that are not the supplies and pins fail} -body {
    set entry [dict get $char::cells axlift_lslh_1]
    dict set entry ports {A VDDL VGND VPWR VPB X}
    char::check_entry axlift_lslh_1 $entry
} -returnCodes error -result {axlift_lslh_1: ports A VDDL VGND VPWR VPB X are not its supplies and pins (VPWR VDDL VGND A X)}

test table-6 {a cell that is not in the table fails} -body {
    char::entry axlift_nocell_1
} -returnCodes error -match glob -result {axlift_nocell_1 is not in the cell table (it has axlift_lslh_1, *)}

# ------------------------------------------------------------------
# Plan and deck
# ------------------------------------------------------------------

test plan-1 {the last slew of the index is run} -body {
    llength [char::plan axlift_lslh_1 [char::entry axlift_lslh_1] $tt {1.5} {0.0005}]
} -result 3

test plan-2 {a slew just past the index fails} -body {
    char::plan axlift_lslh_1 [char::entry axlift_lslh_1] $tt {1.5001} {0.0005}
} -returnCodes error -result {input slew 1.5001 ns lies outside the index (0.01 to 1.5 ns)}

test plan-3 {a slew just short of the index fails} -body {
    char::plan axlift_lslh_1 [char::entry axlift_lslh_1] $tt {0.0099} {0.0005}
} -returnCodes error -result {input slew 0.0099 ns lies outside the index (0.01 to 1.5 ns)}

test plan-4 {a load just past the index fails} -body {
    char::plan axlift_lslh_1 [char::entry axlift_lslh_1] $tt {0.01} {0.161144}
} -returnCodes error -result {load 0.161144 pF lies outside the index (0.0005 to 0.161143 pF)}

test deck-1 {a VDDL input ramps from 0 to VDDL, 20 to 80 % in the slew} -body {
    set entry [char::entry axlift_lslh_1]
    set plan [char::plan axlift_lslh_1 $entry $tt {0.0531329} {0.0005}]
    set deck [char::deck axlift_lslh_1 $entry $tt $plan net.spice models.spice]
    regexp -line {^alter @vin_a\[pwl\] = \[ (.*) \]$} $deck -> points
    lassign $points -> - start low end high
    list $low $high [format %.6f [expr {($end - $start) * 0.6e9}]]
} -result {0 1 0.053133}

test deck-2 {a VDDL input switches at half of VDDL} -body {
    set entry [char::entry axlift_lslh_1]
    set plan [char::plan axlift_lslh_1 $entry $tt {0.0531329} {0.0005}]
    set deck [char::deck axlift_lslh_1 $entry $tt $plan net.spice models.spice]
    regexp -line {^let delay1 = mid1 - (\S+)$} $deck -> crossing
    format %.6f [expr {($crossing - 1e-9) * 1e9 / (0.0531329 / 0.6)}]
} -result 0.500000

test deck-3 {at the fourth corner the VDDL input swings to 1.80 V} -body {
    set corner [char::corners::corner [file join $root signoff axlift.limits.toml] tt_025C_1v80_vddl1v80]
    set entry [char::entry axlift_lslh_1]
    set plan [char::plan axlift_lslh_1 $entry $corner {0.01} {0.0005}]
    set deck [char::deck axlift_lslh_1 $entry $corner $plan net.spice models.spice]
    list [lindex [regexp -inline -line {^vsup_vddl .*$} $deck] 0] \
         [lindex [regexp -inline -line {^alter @vin_a\[pwl\].*$} $deck] 0 9]
} -result {{vsup_vddl vddl 0 1.8} 1.8}

test deck-4 {lsiso_1 drives A to VDDL and SLEEP to VPWR} -body {
    set entry [char::entry axlift_lsiso_1]
    set plan [char::plan axlift_lsiso_1 $entry $tt {0.01} {0.0005}]
    set deck [char::deck axlift_lsiso_1 $entry $tt $plan net.spice models.spice]
    set highest {}
    foreach pin {a sleep} {
        set points {}
        foreach {-> listed} [regexp -all -inline -line [format {^alter @vin_%s\[pwl\] = \[ (.*) \]$} $pin] $deck] {
            lappend points {*}$listed
        }
        lappend highest [tcl::mathfunc::max {*}$points]
    }
    set highest
} -result {1 1.8}

test deck-5 {one session: models once, one control block, a plot destroyed after each run} -body {
    set entry [char::entry axlift_iso0_1]
    set plan [char::plan axlift_iso0_1 $entry $tt {0.01 1.5} {0.0005}]
    set deck [char::deck axlift_iso0_1 $entry $tt $plan net.spice /kit/sky130.lib.spice]
    list [regexp -all -line {^\.lib "/kit/sky130.lib.spice" tt$} $deck] \
         [regexp -all -line {^\.control$} $deck] \
         [regexp -all -line {^set num_threads=1$} $deck] \
         [regexp -all -line {^\.temp 25$} $deck] \
         [expr {[regexp -all -line {^destroy all$} $deck] == [llength $plan]}]
} -result {1 1 1 1 1}

test deck-6 {an input that starts high is high at the operating point too} -body {
    set entry [char::entry axlift_iso0_1]
    set plan [char::plan axlift_iso0_1 $entry $tt {0.01} {0.0005}]
    set deck [char::deck axlift_iso0_1 $entry $tt $plan net.spice models.spice]
    regexp {\* r2: arc SLEEP from 1 to X, A=1[^\n]*\n([^\n]*)\n} $deck -> first
    set first
} -result {alter vin_a dc=1.8}

# ------------------------------------------------------------------
# Enable pins
# ------------------------------------------------------------------

# Entry of iso0_1 with another function and pins
proc isolationEntry {enable function arcs} {
    set entry [dict get $char::cells axlift_iso0_1]
    dict set entry ports [list A $enable VGND VNB VPB VPWR X]
    dict set entry pins [dict create A {input VPWR} $enable {input VPWR} X [list output VPWR $function {!VPWR + VGND}]]
    dict set entry arcs $arcs
    dict set entry quiet {}
    dict set entry isolation [dict create enable $enable data A]
    return $entry
}

test enable-1 {an enable that clamps while high is asserted at 1} -body {
    char::asserted [char::entry axlift_lsiso_1] SLEEP
} -result 1

test enable-2 {an enable that clamps while low is asserted at 0} -body {
    set entry [isolationEntry SLEEP_B A&SLEEP_B {{A X {{SLEEP_B 1}}} {SLEEP_B X {{A 1}}}}]
    char::check_entry axlift_iso0_1 $entry
    list [char::asserted $entry SLEEP_B] [char::start_level $entry SLEEP_B] [char::start_level $entry A]
} -result {0 0 0}

test enable-3 {an enable that clamps at neither level fails} -body {
    set entry [isolationEntry SLEEP A^SLEEP {{A X {{SLEEP 0} {SLEEP 1}}} {SLEEP X {{A 0} {A 1}}}}]
    char::check_entry axlift_iso0_1 $entry
} -returnCodes error -result {axlift_iso0_1: enable pin SLEEP holds the outputs at neither level}

test enable-4 {an enable that is no input fails} -body {
    set entry [dict get $char::cells axlift_iso0_1]
    dict set entry isolation {enable SLEEP_B data A}
    char::check_entry axlift_iso0_1 $entry
} -returnCodes error -result {axlift_iso0_1: enable pin SLEEP_B is no input}

test enable-5 {every run of SLEEP starts asserted, every run of A low} -body {
    set entry [char::entry axlift_lsiso_1]
    set plan [char::plan axlift_lsiso_1 $entry $tt {0.01 1.5} {0.0005}]
    lsort -unique [lmap run $plan {
        if {[dict get $run kind] eq "leak"} continue
        list [dict get $run kind] [dict get $run pin] [dict get $run start]
    }]
} -result {{arc A 0} {arc SLEEP 1} {quiet A 0} {quiet SLEEP 1}}

test enable-6 {a run of SLEEP is released from the operating point with SLEEP asserted} -body {
    set entry [char::entry axlift_lsiso_1]
    set plan [char::plan axlift_lsiso_1 $entry $tt {0.01} {0.0005}]
    set deck [char::deck axlift_lsiso_1 $entry $tt $plan net.spice models.spice]
    regexp {\* r4: quiet SLEEP from 1, A=0[^\n]*\n[^\n]*\n[^\n]*\n([^\n]*)\nalter @vin_sleep\[pwl\] = \[ ([^]]*) \]} $deck -> operating points
    list $operating [lmap value $points {format %.4g $value}]
} -result {{alter vin_sleep dc=1.8} {0 1.8 1e-09 1.8 1.017e-09 0 4.1e-08 0 4.102e-08 1.8 8.1e-08 1.8}}

# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

test values-1 {echoed values are read by run and name} -body {
    char::ngspice::values "Circuit: x\n@ r1 delay1 1.5E-10\n@ r2 delay1 -2e-12\n" {r1 delay1 r2 delay1}
} -result {r1 {delay1 1.5e-10} r2 {delay1 -2e-12}}

test values-2 {a value that is no number fails} -body {
    char::ngspice::values "@ r1 delay1 1.2E-1O\n" {r1 delay1}
} -returnCodes error -result {ngspice printed '1.2E-1O' for delay1 in run r1, which is no finite number}

test values-3 {an empty value fails} -body {
    char::ngspice::values "@ r1 delay1 \n" {r1 delay1}
} -returnCodes error -result {ngspice printed no value of delay1 in run r1}

test values-4 {a value left out fails} -body {
    char::ngspice::values "@ r1 delay1 1e-10\n" {r1 {delay1 slew1}}
} -returnCodes error -result {ngspice printed no slew1 for run r1}

test values-5 {a value printed twice fails} -body {
    char::ngspice::values "@ r1 delay1 1e-10\n@ r1 delay1 1e-10\n" {r1 delay1}
} -returnCodes error -result {ngspice printed delay1 of run r1 twice}

test values-6 {no values at all fail} -body {
    char::ngspice::values "Circuit: x\n" {r1 delay1}
} -returnCodes error -result {ngspice printed none of the values asked for}

test values-7 {words after a value fail} -body {
    char::ngspice::values "@ r1 delay1 1e-10 targ=2e-10\n" {r1 delay1}
} -returnCodes error -result {unparsed ngspice line '@ r1 delay1 1e-10 targ=2e-10'}

test values-8 {nan fails} -body {
    char::ngspice::values "@ r1 delay1 nan\n" {r1 delay1}
} -returnCodes error -result {ngspice printed 'nan' for delay1 in run r1, which is no finite number}

proc standInSession {script} {
    set entry [char::entry axlift_test_andor]
    set folder [scratchFolder]
    withPath [fakePath $script] {
        char::session axlift_test_andor $::tt $entry net.spice models.spice $folder {0.01} {0.0005}
    }
}

test session-1 {an ngspice that prints nothing fails} -body {
    standInSession ngspice_silent.sh
} -returnCodes error -result {ngspice printed none of the values asked for}

test session-2 {garbled ngspice output fails} -body {
    standInSession ngspice_garbled.sh
} -returnCodes error -result {ngspice printed '1.2E-1O' for delay1 in run r1, which is no finite number}

test session-3 {a failed measure fails} -body {
    standInSession ngspice_failed_measure.sh
} -returnCodes error -match glob -result {ngspice: Error: measure  mid1  when(WHEN) : out of interval (*char.log:2)}

test session-4 {a failed exit fails} -body {
    standInSession ngspice_exit.sh
} -returnCodes error -match glob -result {ngspice exited with 3 (see *char.log)}

test session-5 {an error line fails} -body {
    standInSession ngspice_deck_error.sh
} -returnCodes error -match glob -result {ngspice: Error: Could not find include file build/extracted/axlift_test_andor.spice (*)}

# Each of these lines is caught by the pattern for an error word with
# no colon alone, so that the pattern has a case of its own
test session-11 {a bare "Error on line N" fails} -body {
    standInSession ngspice_bare_error.sh
} -returnCodes error -match glob -result {ngspice: Error on line 12 (*char.log:2)}

test session-12 {a bare ERROR fails} -body {
    standInSession ngspice_upper_error.sh
} -returnCodes error -match glob -result {ngspice: ERROR (*char.log:2)}

test session-13 {Fatal with no colon fails} -body {
    standInSession ngspice_fatal.sh
} -returnCodes error -match glob -result {ngspice: Fatal internal error in the solver (*char.log:2)}

test session-14 {only the bare error-word pattern catches those lines} -body {
    lmap line {{Error on line 12} ERROR {Fatal internal error in the solver}} {
        lsearch -all [lmap pattern $char::ngspice::faults {regexp -- $pattern $line}] 1
    }
} -result {0 0 0}

test session-15 {an error line on stderr fails, named with its file} -body {
    withPath [fakePath ngspice_stderr_error.sh] {
        char::ngspice::run [scratchFolder] char "* deck\n"
    }
} -returnCodes error -match glob -result {ngspice: Error: singular matrix (*char.err:1)}

test session-16 {a note on stderr leaves the values on stdout whole} -body {
    set text [withPath [fakePath ngspice_stderr_note.sh] {
        char::ngspice::run [scratchFolder] char "* deck\n"
    }]
    char::ngspice::values $text {r1 delay1}
} -result {r1 {delay1 1.5e-10}}

test session-6 {no ngspice on PATH fails} -body {
    set entry [char::entry axlift_test_andor]
    withPath [scratchFolder] {
        char::session axlift_test_andor $::tt $entry net.spice models.spice [scratchFolder] {0.01} {0.0005}
    }
} -returnCodes error -result {ngspice is not on PATH}

test session-8 {a failed session leaves no result behind} -setup {
    set savedRoot $char::root
    set char::root [scratchFolder]
    file mkdir [file join $char::root signoff] [file join $char::root build extracted]
    file copy [file join $root signoff axlift.limits.toml] [file join $char::root signoff]
    char::write_atomic [file join $char::root build extracted axlift_test_andor.spice] "* stand-in\n"
    set stale [file join $char::root build char axlift_test_andor tt_025C_1v80 result.tcl]
    char::write_atomic $stale "cell axlift_test_andor\n"
} -body {
    set status [catch {
        withPath [fakePath ngspice_garbled.sh] {char::characterise axlift_test_andor tt_025C_1v80}
    } message]
    list $status $message [file exists $stale]
} -cleanup {
    set char::root $savedRoot
} -result {1 {ngspice printed '1.2E-1O' for delay1 in run r1, which is no finite number} 0}

test session-9 {char.tcl names the cell and corner of a failure and exits 1} -body {
    set status [catch {exec [info nameofexecutable] [file join $root char char.tcl] axlift_lslh_1 tt_100C_1v80} message options]
    list [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 {char: axlift_lslh_1 tt_100C_1v80: */signoff/axlift.limits.toml has no corner tt_100C_1v80 (it has tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60, tt_025C_1v80_vddl1v80, ss_100C_1v60_vddl1v80, ss_n40C_1v60_vddl1v80)}}

test session-10 {liberty.tcl with no corner prints its usage and exits 2} -body {
    set status [catch {exec [info nameofexecutable] [file join $root char liberty.tcl]} message options]
    list [lindex [dict get $options -errorcode] 2] $message
} -result {2 {usage: tclsh char/liberty.tcl CORNER}}

test session-7 {a missing netlist fails before ngspice runs} -body {
    char::netlist_file axlift_nocell_1
} -returnCodes error -match glob -result {*/build/extracted/axlift_nocell_1.spice does not exist; run signoff extract first}

# ------------------------------------------------------------------
# Tables from runs
# ------------------------------------------------------------------

test slowest-1 {the slower of two side states, second slower} -body {
    char::slowest {{0.10 0.05 0.01} {0.12 0.04 0.02}}
} -result 1

test slowest-2 {the slower of two side states, first slower} -body {
    char::slowest {{0.12 0.04 0.02} {0.10 0.05 0.01}}
} -result 0

proc andTables {delays slews} {
    set entry [char::entry axlift_test_andor]
    set plan [standInPlan]
    set values [standInValues $entry $::tt $plan $delays $slews]
    set arc [char::arc_tables $entry $::tt $plan $values {0.01} {0.0005} 0]
    lmap key {cell_rise rise_transition rise_state} {dict get $arc tables $key}
}

test slowest-3 {an arc takes the delay and slew of its slowest side state, the second} -body {
    andTables {100e-12 120e-12 110e-12} {50e-12 40e-12 45e-12}
} -result {0.12 0.04 1}

test slowest-4 {an arc takes the delay and slew of its slowest side state, the first} -body {
    andTables {120e-12 100e-12 110e-12} {40e-12 50e-12 45e-12}
} -result {0.12 0.04 0}

# Charge of the runs of A at the capacitance point, one per side state
proc capacitanceOfA {charges} {
    set entry [char::entry axlift_test_andor]
    set plan [standInPlan 0.0531329]
    set values [standInValues $entry $::tt $plan {1e-10 1e-10 1e-10} {5e-11 5e-11 5e-11}]
    foreach run [lrange $plan 0 2] charge $charges {
        dict set values [dict get $run id] q_in1 [expr {-$charge}]
        dict set values [dict get $run id] q_in2 $charge
    }
    dict get [char::capacitances $entry $::tt $plan $values] A
}

test capacitance-2 {a pin takes its largest charge over swing, the second run largest} -body {
    capacitanceOfA {2.7e-15 3.6e-15 1.8e-15}
} -result {rise_capacitance 0.002 fall_capacitance 0.002 capacitance 0.002}

test capacitance-3 {a pin takes its largest charge over swing, the first run largest} -body {
    capacitanceOfA {3.6e-15 2.7e-15 1.8e-15}
} -result {rise_capacitance 0.002 fall_capacitance 0.002 capacitance 0.002}

proc settleRun {share} {
    set entry [char::entry axlift_test_andor]
    set plan [standInPlan]
    set values [standInValues $entry $::tt $plan {100e-12 100e-12 100e-12} {50e-12 50e-12 50e-12}]
    dict set values r1 end1 [expr {1.8 * (1 - $share)}]
    char::arc_figures $entry $::tt [lindex $plan 0] [dict get $values r1]
}

test settle-1 {an output 0.9 % short of its rail at the end of a window has settled} -body {
    dict get [settleRun 0.009] rise
} -result {0.1 0.05 -0.00162}

test settle-2 {an output 1.1 % short of its rail has not} -body {
    settleRun 0.011
} -returnCodes error -result {axlift_test_andor: X is 1.78 V at the end of window 1 of run r1 (arc A to X, B=1 C=0, slew 0.01 ns, load 0.0005 pF), not within 1 % of 1.8 V; the window of 40 ns is too short}

proc quietRun {share} {
    set entry [char::entry axlift_iso0_1]
    set run [lindex [char::plan axlift_iso0_1 $entry $::tt {0.01} {0.0005}] 2]
    dict set run cell axlift_iso0_1
    set values [dict create top1_x [expr {$share * 1.8}] bottom1_x 0 end1_x 0 top2_x 0 bottom2_x 0 end2_x 0]
    list [dict get $run kind] [format %.2f [char::glitch $entry $::tt $run $values]]
}

test quiet-1 {a quiet run may glitch to 49 % of the swing} -body {
    quietRun 0.49
} -result {quiet 0.49}

test quiet-2 {a glitch to 51 % of the swing is a switch} -body {
    quietRun 0.51
} -returnCodes error -result {axlift_iso0_1: X moved to 0.918 V in run r3 (quiet A, SLEEP=1, slew 0.01 ns, load 0.0005 pF), which should leave it at 0 V}

test leak-1 {a leakage state whose output is off its level fails} -body {
    set entry [char::entry axlift_test_andor]
    set plan [standInPlan]
    set values [standInValues $entry $::tt $plan {1e-10 1e-10 1e-10} {5e-11 5e-11 5e-11}]
    dict set values r6 level_x 0.9
    char::leakage $entry $::tt $plan $values
} -returnCodes error -result {axlift_test_andor: X is 0.9 V in run r6 (leak, A=0 B=0 C=0), not at 0 V}

test leak-2 {a state in which the supplies take power back fails} -body {
    set entry [char::entry axlift_test_andor]
    set plan [standInPlan]
    set values [standInValues $entry $::tt $plan {1e-10 1e-10 1e-10} {5e-11 5e-11 5e-11}]
    dict set values r7 a_vpwr 1e-12
    char::leakage $entry $::tt $plan $values
} -returnCodes error -result {axlift_test_andor: the supplies deliver -1.8e-12 W in run r7 (leak, A=0 B=0 C=1), which is no leakage}

test capacitance-1 {a grid without the capacitance point fails} -body {
    set entry [char::entry axlift_test_andor]
    set plan [standInPlan]
    char::capacitances $entry $::tt $plan [standInValues $entry $::tt $plan {1e-10 1e-10 1e-10} {5e-11 5e-11 5e-11}]
} -returnCodes error -result {no run measured the capacitance of A: the grid must hold slew 0.0531329 ns and load 0.0005 pF}

# ------------------------------------------------------------------
# Edges of runs that start asserted
# ------------------------------------------------------------------

# Plan of lsiso_1 at the capacitance point, with every measure at 0
proc lsisoRuns {} {
    set entry [char::entry axlift_lsiso_1]
    set plan [lmap run [char::plan axlift_lsiso_1 $entry $::tt {0.0531329} {0.0005}] {
        dict set run cell axlift_lsiso_1
    }]
    set values [dict create]
    foreach run $plan {
        foreach name [lindex [char::measures $entry $::tt $run] 1] {
            dict set values [dict get $run id] $name 0.0
        }
    }
    list $entry $plan $values
}

test order-1 {SLEEP falls first, so its arc takes the rise of X from the first window} -body {
    lassign [lsisoRuns] entry plan values
    set run [lindex $plan 1]
    set run_values [dict merge [dict get $values r2] {delay1 100e-12 slew1 40e-12 end1 1.8 delay2 50e-12 slew2 30e-12 end2 0}]
    set figures [char::arc_figures $entry $::tt $run $run_values]
    list [dict get $run pin] [lrange [dict get $figures rise] 0 1] [lrange [dict get $figures fall] 0 1]
} -result {SLEEP {0.1 0.04} {0.05 0.03}}

test order-2 {A rises first, so its arc takes the rise of X from the first window} -body {
    lassign [lsisoRuns] entry plan values
    set run [lindex $plan 0]
    set run_values [dict merge [dict get $values r1] {delay1 50e-12 slew1 30e-12 end1 1.8 delay2 100e-12 slew2 40e-12 end2 0}]
    set figures [char::arc_figures $entry $::tt $run $run_values]
    list [dict get $run pin] [lrange [dict get $figures rise] 0 1] [lrange [dict get $figures fall] 0 1]
} -result {A {0.05 0.03} {0.1 0.04}}

test order-3 {the first window of SLEEP gives its fall capacitance} -body {
    lassign [lsisoRuns] entry plan values
    dict set values r2 q_in1 -1.8e-15
    dict set values r2 q_in2 3.6e-15
    dict get [char::capacitances $entry $::tt $plan $values] SLEEP
} -result {rise_capacitance 0.002 fall_capacitance 0.001 capacitance 0.0015}

test order-4 {the first window of SLEEP gives its fall_power} -body {
    lassign [lsisoRuns] entry plan values
    dict set values r4 q_vpwr1 -1e-15
    dict set values r4 q_vpwr2 -2e-15
    set quiet [dict get [char::quiet_tables $entry $::tt $plan $values {0.0531329}] SLEEP]
    list [dict get $quiet fall_power] [dict get $quiet rise_power]
} -result {0.0018 0.0036}

# ------------------------------------------------------------------
# Release from a long assertion
# ------------------------------------------------------------------

# Two stand-ins whose node N is charged from VPWR while SLEEP is low.
# In sleep N floats and leaks away in one, and is pulled to VGND in the
# other. Either way the release recharges 10 fF, C V2 = 32.4 fJ at
# 1.8 V, and the assertion draws nothing.
foreach name {axlift_test_float axlift_test_driven} {
    char::cell $name {
        ports    {A SLEEP VGND VPWR X}
        supplies {
            VPWR {primary_power  vdd}
            VGND {primary_ground 0}
        }
        pins {
            A     {input  VPWR}
            SLEEP {input  VPWR}
            X     {output VPWR A&!SLEEP {!VPWR + VGND}}
        }
        arcs {
            {A     X {{SLEEP 0}}}
            {SLEEP X {{A 1}}}
        }
        quiet {
            A     {SLEEP 1}
            SLEEP {A 0}
        }
        isolation {enable SLEEP data A}
        window    40
    }
}

proc releaseEnergy {name} {
    set result [char::session $name $::tt [char::entry $name] [case $name.spice] \
        [case standin_models.lib] [scratchFolder] {0.0531329} {0.0005}]
    set quiet [dict get $result quiet SLEEP]
    list [lindex [dict get $quiet fall_power] 0] [lindex [dict get $quiet rise_power] 0]
}

test release-1 {a node left floating in sleep is recharged on release} -body {
    lassign [releaseEnergy axlift_test_float] fall rise
    list [near $fall 0.0324 0.02] [expr {abs($rise) < 0.0003}] $fall $rise
} -match glob -result {1 1 *}

test release-2 {a node driven low in sleep costs the same on release} -body {
    lassign [releaseEnergy axlift_test_driven] fall rise
    list [near $fall 0.0324 0.02] [expr {abs($rise) < 0.0003}] $fall $rise
} -match glob -result {1 1 *}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

proc writeLiberty {limits results {target ""}} {
    if {$target eq ""} {
        set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    }
    char::liberty::write tt_025C_1v80 $limits {axlift_lslh_1 axlift_iso0_1} \
        $results [file join $::root lef] $target
}

test liberty-1 {stand-in results give a Liberty whose first line names its generator} -body {
    set text [readText [writeLiberty [case limits_good.toml] [case results]]]
    lindex [split $text \n] 0
} -result {/* generated by char/liberty.tcl from the ngspice runs of char/char.tcl, corner tt_025C_1v80 */}

test liberty-2 {voltage_map gives VDDL of the corner and every supply} -body {
    set text [readText [writeLiberty [case limits_good.toml] [case results]]]
    regexp -all -inline -line {^ *voltage_map.*$} $text
} -result {{    voltage_map ("VPWR", 1.8);} {    voltage_map ("VGND", 0);} {    voltage_map ("VDDL", 1);} {    voltage_map ("VPB", 1.8);} {    voltage_map ("VNB", 0);}}

test liberty-3 {limits whose VDDL differs from the results fail, and no Liberty is left} -body {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    set status [catch {writeLiberty [case limits_vddl090.toml] [case results] $target} message]
    list $status $message [file exists $target]
} -result {1 {axlift_lslh_1 was characterised with VDDL at 1.0 V, and the limits file gives 0.9 V at tt_025C_1v80} 0}

test liberty-4 {a result made at 0.90 V fails against limits of 1.00 V} -body {
    writeLiberty [case limits_good.toml] [case results_vddl090]
} -returnCodes error -result {axlift_lslh_1 was characterised with VDDL at 0.9 V, and the limits file gives 1.0 V at tt_025C_1v80}

test liberty-5 {a voltage_map written apart from the limits fails} -body {
    char::liberty::check_written "voltage_map (\"VPWR\", 1.8);\nvoltage_map (\"VGND\", 0);\nvoltage_map (\"VDDL\", 0.9);\nvoltage_map (\"VPB\", 1.8);\nvoltage_map (\"VNB\", 0);\n" \
        [file join $root signoff axlift.limits.toml] tt_025C_1v80
} -returnCodes error -result {voltage_map VDDL would be 0.9 V, and the limits file gives 1.0 V at tt_025C_1v80}

test liberty-6 {a garbled result fails, and a stale Liberty is removed} -body {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    writeLiberty [case limits_good.toml] [case results] $target
    set status [catch {writeLiberty [case limits_good.toml] [case garbled] $target} message]
    list $status $message [file exists $target] [glob -nocomplain -directory [file dirname $target] *]
} -match glob -result {1 {*garbled/axlift_lslh_1/tt_025C_1v80/result.tcl is garbled: cell_fall of arc A to X holds '1.O85', which is no finite number} 0 {}}

test liberty-7 {a missing result fails, and no Liberty is written} -body {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    set status [catch {writeLiberty [case limits_good.toml] [scratchFolder] $target} message]
    list $status $message [file exists $target]
} -match glob -result {1 {*/axlift_lslh_1/tt_025C_1v80/result.tcl does not exist} 0}

test liberty-8 {limits with a garbled corner write no Liberty} -body {
    set target [file join [scratchFolder] axlift__tt_025C_1v80.lib]
    set status [catch {writeLiberty [case limits_garbled.toml] [case results] $target} message]
    list $status $message [file exists $target]
} -match glob -result {1 {*limits_garbled.toml:11: '1.80V' is no string or number} 0}

test liberty-16 {a result that leaves out a leakage state fails} -body {
    set result [char::read_result [case results axlift_iso0_1 tt_025C_1v80 result.tcl] axlift_iso0_1]
    dict set result leakage [lrange [dict get $result leakage] 0 2]
    char::liberty::check_entry axlift_iso0_1 [char::entry axlift_iso0_1] $result
} -returnCodes error -result {axlift_iso0_1 has leakage in states !A&!SLEEP, !A&SLEEP, A&!SLEEP, not in every state of its inputs}

test liberty-17 {a result with other arcs than the cell table fails} -body {
    set result [char::read_result [case results axlift_iso0_1 tt_025C_1v80 result.tcl] axlift_iso0_1]
    dict set result arcs [lrange [dict get $result arcs] 0 0]
    char::liberty::check_entry axlift_iso0_1 [char::entry axlift_iso0_1] $result
} -returnCodes error -result {axlift_iso0_1 has arcs {A X} in its result, and the cell table gives {A X} {SLEEP X}}

proc ranges {limits} {
    set text [readText [writeLiberty [case $limits] [case results]]]
    regexp -all -inline {(input|output)_voltage_range \([^)]*\);} $text
}

test liberty-18 {shifter ranges span every corner, lower corners first} -body {
    lsort -unique [ranges limits_ranges_low_first.toml]
} -result {input {input_voltage_range (1, 1.8);} output {output_voltage_range (1.6, 1.8);}}

test liberty-19 {shifter ranges span every corner, higher corners first} -body {
    lsort -unique [ranges limits_ranges_high_first.toml]
} -result {input {input_voltage_range (1, 1.8);} output {output_voltage_range (1.6, 1.8);}}

test liberty-9 {a LEF with two SIZE lines fails} -body {
    char::liberty::area [case two_sizes.lef] axlift_iso0_1
} -returnCodes error -match glob -result {*two_sizes.lef does not hold exactly one SIZE line}

test liberty-10 {a LEF of another macro fails} -body {
    char::liberty::area [case other_macro.lef] axlift_iso0_1
} -returnCodes error -match glob -result {*other_macro.lef has no MACRO axlift_iso0_1}

test liberty-11 {areas come from the LEF SIZE} -body {
    lmap name {axlift_lslh_1 axlift_iso0_1} {
        format %.4f [char::liberty::area [file join $root lef $name.lef] $name]
    }
} -result {30.0288 7.5072}

test liberty-12 {the shifter and isolation attributes are stated} -body {
    set text [readText [writeLiberty [case limits_good.toml] [case results]]]
    lmap pattern {
        {is_level_shifter : true;} {level_shifter_type : LH;} {input_voltage_range (1, 1.8);}
        {output_voltage_range (1.8, 1.8);} {input_signal_level : "VDDL";} {level_shifter_data_pin : true;}
        {is_isolation_cell : true;} {isolation_cell_enable_pin : true;} {isolation_cell_data_pin : true;}
        {power_down_function : "!VDDL + !VPWR + VGND";} {power_down_function : "!VPWR + VGND";}
        {pg_type : nwell;} {pg_type : pwell;} {related_bias_pin : "VPB";}
    } {regexp -all -- [string map {( \\( ) \\) + \\+ . \\.} $pattern] $text}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test liberty-13 {leakage is stated in every input state, and the cell figure is their mean} -body {
    set text [readText [writeLiberty [case limits_good.toml] [case results]]]
    regexp {cell \("axlift_iso0_1"\).*?cell_leakage_power : (\S+);} $text -> mean
    set states {}
    foreach {-> when} [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]*)";} $text] {
        lappend states $when
    }
    list $mean $states
} -result {0.0023415 {!A A !A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP}}

# Limits rather than simulated figures, so the check is that they are
# the ends of the index
test liberty-14 {max_capacitance and max_transition are the last index entries} -body {
    set text [readText [writeLiberty [case limits_good.toml] [case results]]]
    list [lsort -unique [regexp -all -inline {max_capacitance : [^;]*;} $text]] \
         [lsort -unique [regexp -all -inline {max_transition : [^;]*;} $text]]
} -result {{{max_capacitance : 0.161143;}} {{max_transition : 1.5;}}}

test liberty-15 {OpenSTA reads the Liberty with no warning, and Yosys reads it} -body {
    set path [writeLiberty [case limits_good.toml] [case results]]
    set script [file join [scratchFolder] read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $path\nputs \"CELLS \[llength \[get_lib_cells */*\]\]\"\nexit"
    close $channel
    set said [exec sta -no_init -no_splash -exit $script 2>@1]
    exec yosys -q -p "read_liberty -lib $path" 2>@1
    list [regexp -all -line -nocase {^\s*\[?(warning|error)} $said] [regexp -inline {CELLS \d+} $said]
} -result {0 {{CELLS 2}}}

# ------------------------------------------------------------------
# Second method
# ------------------------------------------------------------------

# The arcs check of signoff simulates delay, slew, pin capacitance and
# leakage again, but energy only as rise plus fall at one point, and
# leakage in three states within a factor of 1.35. The split of each
# energy between its edges and every leakage state are compared here
# with a bench of their own: trapezoidal integration of the summed
# supply power at a 2 ps step, and leakage as a transient average. The
# edges come from the same start level, in the same order and windows
# as the characteriser's, because a floating node of iso0_1 holds
# charge from edge to edge.

proc secondDeck {name corner netlist models} {
    set entry [char::entry $name]
    set levels [char::supply_levels $entry $corner]
    set ramp [expr {0.0531329 / 0.6e9}]
    set lines [list "* second method for $name" \
        ".lib \"$models\" [dict get $corner process]" ".temp [dict get $corner temp]" ".include \"$netlist\""]
    set power {}
    dict for {port volts} $levels {
        lappend lines "v$port $port 0 $volts"
        lappend power "-v($port)*i(v$port)"
    }
    foreach pin [char::inputs $entry] {
        lappend lines "vi$pin $pin 0 dc 0 pwl(0 0 1 0)"
    }
    lappend lines "xdut [dict get $entry ports] $name" "cload X 0 0.5f" \
        ".option method=trap reltol=1e-4" ".control" "set num_threads=1"

    # pulses: moving pin, side state, label
    lassign [lindex [dict get $entry arcs] 0] from - states
    set pulses [list [list $from [lindex $states 0] arc]]
    dict for {pin state} [dict get $entry quiet] {
        lappend pulses [list $pin $state quiet_$pin]
    }
    foreach pulse $pulses {
        lassign $pulse moving state label
        set start [char::start_level $entry $moving]
        foreach pin [char::inputs $entry] {
            set high [char::high_level $entry $corner $pin]
            if {$pin eq $moving} {
                set before [expr {$start * $high}]
                set after [expr {$high - $before}]
                set points "0 $before 1n $before [expr {1e-9 + $ramp}] $after 41n $after [expr {41e-9 + $ramp}] $before"
                lappend lines "alter vi$pin dc=$before"
            } else {
                set volts [expr {[dict get $state $pin] * $high}]
                set points "0 $volts 1 $volts"
                lappend lines "alter vi$pin dc=$volts"
            }
            lappend lines "alter @vi$pin\[pwl\] = \[ $points \]"
        }
        lappend lines "tran 2p 81n 0 2p" "let p = [join $power { }]"
        foreach edge [expr {$start ? {fall rise} : {rise fall}}] from {0.99n 40.99n} to {40.99n 81n} {
            lappend lines "meas tran e_$edge integ p from=$from to=$to" "meas tran s_$edge find p at=$to" \
                "echo \"@ ${label}_$edge \$&e_$edge \$&s_$edge\""
        }
        lappend lines "destroy all"
    }

    lappend lines "option gmin=1e-15"
    foreach state [char::logic::states [char::inputs $entry]] {
        set label leak_[join [dict values $state] {}]
        dict for {pin level} $state {
            set volts [expr {$level * [char::high_level $entry $corner $pin]}]
            lappend lines "alter vi$pin dc=$volts" "alter @vi$pin\[pwl\] = \[ 0 $volts 1 $volts \]"
        }
        lappend lines "tran 10n 1u" "let p = [join $power { }]" \
            "meas tran a_$label avg p from=0 to=1u" "echo \"@ $label \$&a_$label 0\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# {label {joules standing_watts}} from the second bench
proc secondMethod {name corner} {
    set folder [scratchFolder]
    set text [char::ngspice::run $folder second [secondDeck $name $corner \
        [char::netlist_file $name] [char::models_file]]]
    set found [dict create]
    foreach {-> label first second} [regexp -all -inline -line {^@ (\S+) (\S+) (\S+)$} $text] {
        dict set found $label [list $first $second]
    }
    return $found
}

# The characteriser on the one grid point that is compared
proc firstMethod {name corner} {
    char::session $name $corner [char::entry $name] [char::netlist_file $name] \
        [char::models_file] [scratchFolder] {0.0531329} {0.0005}
}

# pJ of an edge: energy less standing power over its window of 40 ns
proc edgeEnergy {pair} {
    lassign $pair joules watts
    expr {($joules - $watts * 40e-9) * 1e12}
}

# Both methods run once for each cell, when a test first asks
proc measured {name} {
    global characterised benched tt
    if {![info exists characterised($name)]} {
        set characterised($name) [firstMethod $name $tt]
        set benched($name) [secondMethod $name $tt]
    }
}

foreach name {axlift_iso0_1 axlift_lslh_1} {
    test second-$name-1 "$name: rise_power of the first arc, less the load's CV2" -body {
        measured $name
        set tables [dict get [lindex [dict get $characterised($name) arcs] 0] tables]
        set swing [dict get $tt vdd]
        set expected [expr {[edgeEnergy [dict get $benched($name) arc_rise]] - 0.5e-3 * $swing * $swing}]
        set stated [lindex [dict get $tables rise_power] 0 0]
        list [near $stated $expected 0.05] $stated [format %.6g $expected]
    } -match glob -result {1 *}

    test second-$name-2 "$name: fall_power of the first arc" -body {
        measured $name
        set tables [dict get [lindex [dict get $characterised($name) arcs] 0] tables]
        set expected [edgeEnergy [dict get $benched($name) arc_fall]]
        set stated [lindex [dict get $tables fall_power] 0 0]
        list [near $stated $expected 0.05] $stated [format %.6g $expected]
    } -match glob -result {1 *}

    test second-$name-3 "$name: leakage in every input state, from a transient average" -body {
        measured $name
        set misses {}
        foreach state [dict get $characterised($name) leakage] {
            set label leak_[join [dict values [dict get $state state]] {}]
            set expected [expr {[lindex [dict get $benched($name) $label] 0] * 1e9}]
            if {![near [dict get $state value] $expected 0.05]} {
                lappend misses [list [dict get $state state] [dict get $state value] $expected]
            }
        }
        set misses
    } -result {}
}

test second-quiet-1 {axlift_iso0_1: internal power of A and SLEEP by edge, where X stays} -body {
    measured axlift_iso0_1
    set misses {}
    dict for {pin figures} [dict get $characterised(axlift_iso0_1) quiet] {
        foreach edge {rise fall} {
            set expected [edgeEnergy [dict get $benched(axlift_iso0_1) quiet_${pin}_$edge]]
            set stated [lindex [dict get $figures ${edge}_power] 0]
            if {![near $stated $expected 0.05]} {
                lappend misses [list $pin $edge $stated $expected]
            }
        }
    }
    set misses
} -result {}

file delete -force $scratch
cleanupTests
