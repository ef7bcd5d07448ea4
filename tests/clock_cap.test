# ------------------------------------------------------------------
# clock_cap.test: swept AC clock-pin capacitance bench
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches clock_cap.tcl]
set cases   [file join $root tests cases clock_cap]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] clock_cap-[pid]]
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
    return $text
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of a case with some text replaced, in the scratch folder
proc edited {name map} {
    set text [readText [case $name]]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "the edit changed nothing in $name"
    }
    writeText [file join $::scratch edited[incr ::runCount]-$name] $edited
}

# The case Liberty with the CLK pin of lsdff_1 stating lines instead
proc clockLiberty {lines} {
    edited axlift.lib [list {            capacitance : 0.002;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0021;
} $lines]
}

# Runs the bench as signoff would, from a project folder whose lib/
# holds the given Liberty at tt_025C_1v80 (none where it is empty).
# A setting with an empty value is left out; CELLS, the cells named on
# the command line, is no setting. Returns {status stdout stderr}.
proc runBench {netlist liberty args} {
    set settings [dict create \
        CORNER tt_025C_1v80 PROCESS tt VDD 1.8 TEMP 25 VDDL 1.0 SEED 1 \
        HEADER [case header.spice] NETLIST $netlist DIR [runFolder] \
        CELLS {axlift_lsdff_1 axlift_icgiso_1}]
    set settings [dict merge $settings $args]
    set cells [dict get $settings CELLS]
    dict unset settings CELLS
    set project [runFolder]
    file mkdir [file join $project lib]
    if {$liberty ne ""} {
        file copy $liberty [file join $project lib axlift__tt_025C_1v80.lib]
    }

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
    set here [pwd]
    cd $project
    try {
        set status [catch {
            exec env {*}[concat {*}$unset] {*}$assigned [info nameofexecutable] $::bench {*}$cells \
                > $out.stdout 2> $out.stderr
        }]
    } finally {
        cd $here
    }
    list $status [string trim [readText $out.stdout]] [string trim [readText $out.stderr]]
}

# The figures that a run printed, as "name value" pairs in order
proc printed {run} {
    set pairs {}
    foreach line [split [lindex $run 1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return $pairs
}

# The bench loaded into its own interpreter, for its procs alone
proc benchInterp {} {
    set child [interp create]
    $child eval [list source $::bench]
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
# Linear stand-ins
# ------------------------------------------------------------------

test clock-cap-linear-1 {plain capacitors read back within 1 %, both cells in table order} -body {
    set run [runBench [case linear.spice] [case axlift.lib]]
    set figures [printed $run]
    list [lindex $run 0] [lmap {name value} $figures {set name}] \
        [near [lindex $figures 1] 2.0 0.02] [near [lindex $figures 7] 1.5 0.015]
} -result {0 {clock_cap_ff liberty_ff error_pct clock_cap_ff liberty_ff error_pct} 1 1}

test clock-cap-linear-2 {the Liberty value is the mean of rise and fall, and the error is zero} -body {
    set figures [printed [runBench [case linear.spice] [case axlift.lib]]]
    lrange $figures 0 5
} -result {clock_cap_ff 2.0000 liberty_ff 2.0000 error_pct 0.000}

test clock-cap-linear-3 {the run names the Liberty form it used} -body {
    set run [runBench [case linear.spice] [case axlift.lib]]
    regexp {axlift_lsdff_1 CLK over 0 to 1.8 V: mean 2.0000 fF, .*\(mean of rise_capacitance and fall_capacitance\)} \
        [lindex $run 2]
} -result 1

test clock-cap-linear-4 {the deck is one session with one control block, one thread and destroyed plots} -setup {
    set child [benchInterp]
} -body {
    set ports {axlift_lsdff_1 {CLK D VDDL VGND VPWR Q} axlift_icgiso_1 {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}}
    set deck [$child eval [list sweep_deck header.spice linear.spice {axlift_lsdff_1 axlift_icgiso_1} \
        [$child eval {set cells}] $ports {vpwr 1.8 vddl 1.0}]]
    list [regexp -all {(?m)^\.control$} $deck] [regexp -all {(?m)^set num_threads=1$} $deck] \
        [regexp -all {(?m)^  destroy all$} $deck] [regexp -all {(?m)^  alter vclock\d dc = \$&bias$} $deck] \
        [regexp {(?m)^while index <= 90$} $deck] [regexp {(?m)^  let bias = index \* 0.02$} $deck] \
        [regexp {(?m)^Xcell1 +clock1 0 rail_vddl 0 rail_vpwr cell1_q axlift_lsdff_1$} $deck] \
        [regexp {(?m)^Xcell2 +clock2 rail_vpwr 0 0 0 rail_vpwr rail_vpwr cell2_gclk axlift_icgiso_1$} $deck]
} -cleanup {
    interp delete $child
} -result {1 1 1 2 1 1 1 1}

# ------------------------------------------------------------------
# Bias dependence
# ------------------------------------------------------------------

# The mean of the Miller-like stand-in is 1.3939 fF, its value at
# mid-rail 2.4715 fF and its peak 5 fF at 0.80 V
test clock-cap-miller-1 {a peaked pin reads its mean over the sweep, not its mid-rail value} -setup {
    set child [benchInterp]
    set ::env(SIGNOFF_DIR) [runFolder]
} -body {
    set figures [$child eval [list measure miller [case header.spice] [case miller.spice] \
        axlift_lsdff_1 [$child eval {set cells}] {vpwr 1.8 vddl 1.0}]]
    set values [dict get $figures axlift_lsdff_1]
    list [near [dict get $values mean_ff] 1.3939 0.0139] \
        [expr {abs([dict get $values mean_ff] - 2.4715) > 1.0}] \
        [near [dict get $values peak_ff] 5.0 0.001] [dict get $values peak_v]
} -cleanup {
    interp delete $child
    unset ::env(SIGNOFF_DIR)
} -result {1 1 1 0.8}

test clock-cap-miller-2 {the mean over the sweep is trapezoidal} -setup {
    set child [benchInterp]
} -body {
    # 1, 3 and 2 fF at 0, 0.9 and 1.8 V: (0.5 + 3 + 1) / 2
    format %.4g [$child eval {bias_mean {1e-15 3e-15 2e-15} 0.9 1.8}]
} -cleanup {
    interp delete $child
} -result 2.25e-15

test clock-cap-miller-3 {a pin that cannot follow the sweep frequency fails} -body {
    lassign [runBench [case slow.spice] [case axlift.lib]] status output message
    list $status $output $message
} -match glob -result {1 {} {clock_cap: axlift_lsdff_1 reads 0.99* fF at 1000 Hz and 1.98* fF at a tenth of it, so the sweep frequency is not low enough}}

test clock-cap-miller-4 {a capacitance that turns negative fails} -body {
    lassign [runBench [case negative.spice] [case axlift.lib]] status output message
    list $status $output $message
} -match glob -result {1 {} {clock_cap: axlift_lsdff_1 reads -*fF at *V; a capacitance that is not positive comes from an unstable operating point}}

test clock-cap-miller-5 {the peak is the greatest point, first or last} -setup {
    set child [benchInterp]
} -body {
    set first [$child eval {sweep_figures cell {{0 3e-15 3e-15} {0.9 1e-15 1e-15} {1.8 2e-15 2e-15}} 0.9 1.8}]
    set last [$child eval {sweep_figures cell {{0 2e-15 2e-15} {0.9 1e-15 1e-15} {1.8 3e-15 3e-15}} 0.9 1.8}]
    list [format %.4g [dict get $first peak_ff]] [dict get $first peak_v] \
        [format %.4g [dict get $last peak_ff]] [dict get $last peak_v]
} -cleanup {
    interp delete $child
} -result {3 0 3 1.8}

test clock-cap-miller-6 {a VPWR that is no multiple of 20 mV is swept in equal steps below 20 mV} -setup {
    set child [benchInterp]
} -body {
    list [$child eval {bias_steps 1.8}] [$child eval {bias_steps 1.6}] [$child eval {bias_steps 1.95}]
} -cleanup {
    interp delete $child
} -result {90 80 98}

# ------------------------------------------------------------------
# Error against Liberty
# ------------------------------------------------------------------

# The stand-in reads 2.0000 fF. Each Liberty value puts the error just
# under or just past 10 %, from below and from above.
foreach {name stated expected side} {
    1 0.0018198 9.90  under
    2 0.0018180 10.01 past
    3 0.0022198 9.90  under
    4 0.0022230 10.03 past
} {
    test clock-cap-error-$name "error_pct just $side 10 % with the Liberty at $stated pF" -body {
        set liberty [clockLiberty "            capacitance : $stated;\n"]
        set figures [printed [runBench [case linear.spice] $liberty]]
        set error [dict get [lrange $figures 0 5] error_pct]
        list [near $error $expected 0.01] [expr {$error > 10}]
    } -result [list 1 [expr {$side eq "past"}]]
}

test clock-cap-error-5 {capacitance alone is taken where rise and fall are absent} -body {
    set liberty [clockLiberty "            capacitance : 0.0025;\n"]
    lrange [printed [runBench [case linear.spice] $liberty]] 0 5
} -result {clock_cap_ff 2.0000 liberty_ff 2.5000 error_pct 20.000}

test clock-cap-error-6 {a Liberty in ff is read in ff} -body {
    set liberty [edited axlift.lib {{(1, "pf")} {(1, "ff")} 0.0019 1.9 0.0021 2.1 "0.002;" "2.0;" 0.0015 1.5 0.0012 1.2}]
    lrange [printed [runBench [case linear.spice] $liberty]] 0 5
} -result {clock_cap_ff 2.0000 liberty_ff 2.0000 error_pct 0.000}

# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

test clock-cap-input-1 {a Liberty without the cell fails} -body {
    set liberty [edited axlift.lib {{cell ("axlift_icgiso_1")} {cell ("axlift_icg_1")}}]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: lib/axlift__tt_025C_1v80.lib holds 0 cells axlift_icgiso_1, not one}}

test clock-cap-input-2 {a Liberty without the clock pin fails} -body {
    set pin "            direction : \"input\";\n            clock : \"true\";\n            capacitance : 0.002;"
    set liberty [edited axlift.lib [list "pin (\"CLK\") \{\n$pin" "pin (\"CLK_N\") \{\n$pin"]]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: lib/axlift__tt_025C_1v80.lib holds 0 pins CLK in axlift_lsdff_1, not one}}

test clock-cap-input-3 {a garbled capacitance fails} -body {
    set liberty [clockLiberty "            capacitance : 0.00O2;\n"]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: axlift_lsdff_1/CLK in lib/axlift__tt_025C_1v80.lib states capacitance '0.00O2', which is no capacitance}}

test clock-cap-input-4 {a garbled rise capacitance fails although capacitance reads well} -body {
    set liberty [edited axlift.lib {"rise_capacitance : 0.0019;" "rise_capacitance : 1.9e-3e1;"}]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: axlift_lsdff_1/CLK in lib/axlift__tt_025C_1v80.lib states rise_capacitance '1.9e-3e1', which is no capacitance}}

test clock-cap-input-5 {a rise capacitance without a fall one fails} -body {
    set liberty [clockLiberty "            rise_capacitance : 0.002;\n"]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: axlift_lsdff_1/CLK in lib/axlift__tt_025C_1v80.lib states only one of rise_capacitance and fall_capacitance}}

test clock-cap-input-6 {a capacitance that disagrees with rise and fall fails} -body {
    set liberty [edited axlift.lib {"capacitance : 0.002;" "capacitance : 0.001;"}]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: axlift_lsdff_1/CLK in lib/axlift__tt_025C_1v80.lib states capacitance 1.0000 fF against 2.0000 fF as the mean of rise and fall}}

test clock-cap-input-7 {a pin without any capacitance fails} -body {
    set liberty [clockLiberty ""]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: axlift_lsdff_1/CLK in lib/axlift__tt_025C_1v80.lib states no capacitance}}

test clock-cap-input-8 {a Liberty without a capacitance unit fails} -body {
    set liberty [edited axlift.lib {{    capacitive_load_unit (1, "pf");
} {}}]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -result {1 {} {clock_cap: lib/axlift__tt_025C_1v80.lib states no capacitive_load_unit}}

test clock-cap-input-9 {a missing Liberty fails} -body {
    lassign [runBench [case linear.spice] ""] status output message
    list $status $output $message
} -result {1 {} {clock_cap: no Liberty file lib/axlift__tt_025C_1v80.lib}}

test clock-cap-input-10 {a Liberty that ends inside a group fails} -body {
    set liberty [writeText [file join $scratch cut.lib] [string range [readText [case axlift.lib]] 0 600]]
    lassign [runBench [case linear.spice] $liberty] status output message
    list $status $output $message
} -match glob -result {1 {} {clock_cap: lib/axlift__tt_025C_1v80.lib:*}}

test clock-cap-input-11 {a missing netlist fails} -body {
    lassign [runBench [file join $scratch absent.spice] [case axlift.lib]] status output message
    list $status $output $message
} -match glob -result {1 {} {clock_cap: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test clock-cap-input-12 {a netlist without one of the cells fails} -body {
    lassign [runBench [case no_icgiso.spice] [case axlift.lib]] status output message
    list $status $output $message
} -match glob -result {1 {} {clock_cap: */no_icgiso.spice defines no subcircuit axlift_icgiso_1}}

test clock-cap-input-15 {a run with no cell named fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] CELLS {}] status output message
    list $status $output $message
} -result {1 {} {clock_cap: no cell named; the table holds axlift_lsdff_1, axlift_icgiso_1, sky130_fd_sc_hd__dlclkp_1}}

test clock-cap-input-16 {a cell that the table does not hold fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] CELLS {axlift_lsdff_1 nokit_dfxtp_1}] status output message
    list $status $output $message
} -result {1 {} {clock_cap: nokit_dfxtp_1 is not in the bench's table, which holds axlift_lsdff_1, axlift_icgiso_1, sky130_fd_sc_hd__dlclkp_1}}

test clock-cap-input-17 {a cell named twice fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] CELLS {axlift_lsdff_1 axlift_lsdff_1}] status output message
    list $status $output $message
} -result {1 {} {clock_cap: a cell is named twice: axlift_lsdff_1 axlift_lsdff_1}}

test clock-cap-linear-5 {one cell named is swept alone, from a netlist without the other} -body {
    set run [runBench [case no_icgiso.spice] [case axlift.lib] CELLS axlift_lsdff_1]
    list [lindex $run 0] [lrange [printed $run] 0 5] [regexp -all {error_pct} [lindex $run 1]]
} -result {0 {clock_cap_ff 2.0000 liberty_ff 2.0000 error_pct 0.000} 1}

test clock-cap-input-13 {a pin that the table does not know fails} -body {
    lassign [runBench [case extra_pin.spice] [case axlift.lib]] status output message
    list $status $output $message
} -result {1 {} {clock_cap: pin RESET_B of axlift_lsdff_1 has no level in the bench's table}}

test clock-cap-input-14 {a table pin that the cell lacks fails} -setup {
    set child [benchInterp]
} -body {
    $child eval {port_levels axlift_lsdff_1 [dict get $cells axlift_lsdff_1] {CLK VDDL VGND VPWR Q}}
} -cleanup {
    interp delete $child
} -returnCodes error -result {axlift_lsdff_1 has no pin D; its ports are CLK VDDL VGND VPWR Q}

test clock-cap-input-15 {a cell with VDDL and no VDDL setting fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] VDDL ""] status output message
    list $status $output $message
} -result {1 {} {clock_cap: SIGNOFF_VDDL is not set}}

test clock-cap-input-16 {garbled ngspice output fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] PATH [fakePath garbled_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {clock_cap: unparsed sweep line 'point 1 1 2E-15 2E-1S'}}

test clock-cap-input-17 {ngspice output that stops early fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] PATH [fakePath short_ngspice.sh]] status output message
    list $status $output $message
} -result {1 {} {clock_cap: ngspice printed no point 2 of cell 1}}

test clock-cap-input-18 {an ngspice error fails} -body {
    set netlist [edited linear.spice {"Cclock  CLK  VGND  2f" "Cclock  CLK  VGND  2f  bogus=1"}]
    lassign [runBench $netlist [case axlift.lib]] status output message
    list $status $output [string match "clock_cap: ngspice*" $message]
} -result {1 {} 1}

test clock-cap-input-19 {a missing header fails} -body {
    lassign [runBench [case linear.spice] [case axlift.lib] HEADER [file join $scratch absent.spice]] status output message
    list $status $output $message
} -match glob -result {1 {} {clock_cap: SIGNOFF_HEADER names */absent.spice, which is no readable file}}

# ------------------------------------------------------------------
# The kit's dfxtp_1, extracted by signoff
# ------------------------------------------------------------------

# The sweep sees every charge that the pin gives while the cell stays
# at its operating point, so it is held to the charge over a whole
# half period, after which every inner node has settled. The ramp
# alone misses the charge that the clock inverters return through the
# pin once the ramp has ended, 14 % to 22 % of the total, and 3 % both
# tells the two windows apart and catches a factor of 2.
set dfxtp      sky130_fd_sc_hd__dfxtp_1
set tolerance  0.03

# make extracts it before the unit tests run; a run of this file alone
# extracts it here.
proc extractedDfxtp {} {
    if {[info exists ::dfxtpNetlist]} {
        return $::dfxtpNetlist
    }
    set built [file join $::root build extracted $::dfxtp.spice]
    if {[file isfile $built] && [file size $built] > 0} {
        return [set ::dfxtpNetlist $built]
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH, so dfxtp_1 cannot be extracted"
    }
    set here [pwd]
    cd $::root
    try {
        exec signoff extract signoff/axlift.toml $::dfxtp 2>@1
    } finally {
        cd $here
    }
    set ::dfxtpNetlist [file join $::root build extracted $::dfxtp.spice]
}

proc kitHeader {process temp} {
    writeText [file join $::scratch header_$process$temp.spice] \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process\n.temp $temp\n"
}

# Swept figures of dfxtp_1 with D at 0, and the seconds the run took
proc dfxtpSweep {process temp vpwr {step 0.02}} {
    if {[dict exists $::dfxtpSweeps $process $step]} {
        return [dict get $::dfxtpSweeps $process $step]
    }
    set child [benchInterp]
    set ::env(SIGNOFF_DIR) [runFolder]
    try {
        $child eval [list set step_v $step]
        set start [clock milliseconds]
        set figures [$child eval [list measure clock_cap [kitHeader $process $temp] [extractedDfxtp] \
            $::dfxtp [list $::dfxtp {clock CLK inputs {D 0} outputs {Q}}] [list vpwr $vpwr]]]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    } finally {
        interp delete $child
        unset ::env(SIGNOFF_DIR)
    }
    dict set ::dfxtpSweeps $process $step [list [dict get $figures $::dfxtp] $seconds]
    return [dict get $::dfxtpSweeps $process $step]
}
set dfxtpSweeps {}

# Charge over swing of dfxtp_1 as {step {rise_ramp rise_half
# fall_ramp fall_half} ...} in fF, at each transient step
proc dfxtpCharge {process temp vpwr steps} {
    if {[dict exists $::dfxtpCharges $process $steps]} {
        return [dict get $::dfxtpCharges $process $steps]
    }
    set deck [string map [list @HEADER@ [kitHeader $process $temp] @NETLIST@ [extractedDfxtp] \
        @VPWR@ $vpwr "foreach step 2p 0.4p" "foreach step $steps"] [readText [case dfxtp_1_charge.sp]]]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [runFolder]
    try {
        set text [spice::run dfxtp_charge $deck]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    set charges {}
    foreach line [split $text \n] {
        if {[regexp {^charge (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> step rise_ramp rise_half fall_ramp fall_half]} {
            dict set charges $step [lmap value [list $rise_ramp $rise_half $fall_ramp $fall_half] {
                expr {$value * 1e15}
            }]
        }
    }
    if {[dict size $charges] != [llength $steps]} {
        error "the charge run printed [dict size $charges] of [llength $steps] steps"
    }
    dict set ::dfxtpCharges $process $steps $charges
    return $charges
}
set dfxtpCharges {}

source [file join $root benches spice.tcl]

foreach {corner process temp vpwr steps} {
    tt_025C_1v80 tt 25  1.8 {2p 0.4p}
    ss_n40C_1v60 ss -40 1.6 {2p}
} {
    test clock-cap-dfxtp-$corner "dfxtp_1 at $corner: the sweep matches the charge over a half period, not over the ramp" -body {
        lassign [dfxtpSweep $process $temp $vpwr] swept seconds
        set charges [dfxtpCharge $process $temp $vpwr $steps]
        lassign [dict get $charges 2p] rise_ramp rise_half fall_ramp fall_half
        set mean [dict get $swept mean_ff]
        set half [expr {($rise_half + $fall_half) / 2.0}]
        puts [format "clock_cap.test: dfxtp_1 at %s: swept %.4f fF, peak %.3f fF at %.2f V, in %.1f s; charge over the ramp %.4f fF rising, %.4f fF falling, over a half period %.4f fF" \
            $corner $mean [dict get $swept peak_ff] [dict get $swept peak_v] $seconds $rise_ramp $fall_ramp $half]
        list [expr {abs($mean - $half) <= $tolerance * $half}] \
            [expr {abs($mean - $rise_ramp) > $tolerance * $rise_ramp}] \
            [expr {abs($rise_half - $fall_half) <= 0.005 * $half}]
    } -result {1 1 1}
}

test clock-cap-dfxtp-step {dfxtp_1 at tt: the charge at a five times smaller time step agrees within 0.5 %} -body {
    set charges [dfxtpCharge tt 25 1.8 {2p 0.4p}]
    set results {}
    foreach coarse [dict get $charges 2p] fine [dict get $charges 0.4p] {
        lappend results [spice::agree charge $coarse $fine 0.005]
    }
    return $results
} -result {1 1 1 1}

# At ss_n40C_1v60 the Miller peak is 11.8 fF high and 0.1 V wide,
# the sharpest of the two corners
test clock-cap-dfxtp-bias-step {dfxtp_1 at ss_n40C_1v60: a 4 mV sweep agrees with the 20 mV one within 2 %} -body {
    set coarse [dict get [lindex [dfxtpSweep ss -40 1.6] 0] mean_ff]
    set fine [dict get [lindex [dfxtpSweep ss -40 1.6 0.004] 0] mean_ff]
    puts [format "clock_cap.test: dfxtp_1 at ss_n40C_1v60: %.4f fF in 20 mV steps, %.4f fF in 4 mV steps" $coarse $fine]
    spice::agree mean $coarse $fine 0.02
} -result 1

# ------------------------------------------------------------------
# Done
# ------------------------------------------------------------------

file delete -force $scratch
cleanupTests
