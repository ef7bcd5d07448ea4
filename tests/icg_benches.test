# ------------------------------------------------------------------
# icg_benches.test: runt and clock-charge benches of the clock gate
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches icg_runt.tcl]
set cases   [file join $root tests cases icg]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] icg-[pid]]
set pdk     [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
file delete -force $scratch
file mkdir $scratch

source [file join $root compare clock_charge.tcl]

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

# Runs the runt bench as signoff would, from a project folder whose lib/
# holds the given Liberty at tt_025C_1v80 (none where it is empty).
# Returns {status stdout stderr}.
proc runBench {cell netlist liberty args} {
    set settings [dict create \
        CORNER tt_025C_1v80 PROCESS tt VDD 1.8 TEMP 25 VDDL 1.0 SEED 1 \
        HEADER [file join $::root tests cases benches header.spice] NETLIST $netlist DIR [runFolder]]
    set settings [dict merge $settings $args]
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
            exec env {*}[concat {*}$unset] {*}$assigned [info nameofexecutable] $::bench {*}$cell \
                > $out.stdout 2> $out.stderr
        }]
    } finally {
        cd $here
    }
    list $status [readText $out.stdout] [readText $out.stderr]
}

# The count of runts that a run printed
proc runts {run} {
    lassign $run status output message
    if {$status || ![regexp {^runts = (\d+)$} $output -> count]} {
        error "the bench printed '$output' ($message)"
    }
    return $count
}

# The status, stdout and last stderr line of a run
proc failure {run} {
    lassign $run status output message
    list $status $output [lindex [split $message \n] end]
}

# The bench loaded into its own interpreter, for its procs alone
proc benchInterp {} {
    set child [interp create]
    $child eval [list source $::bench]
    return $child
}

# A fake ngspice from a case file, on a PATH of its own
proc fakePath {script} {
    set folder [file join $::scratch fake[incr ::runCount]]
    file mkdir $folder
    file copy [case $script] [file join $folder ngspice]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder:$::env(PATH)
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# ------------------------------------------------------------------
# Runts on the behavioural stand-ins
# ------------------------------------------------------------------

# The stand-in Liberty gives one slew of each pin, and windows of 50 ps,
# so each edge of GATE and SLEEP is stepped 11 times.
test runt-standin-1 {a gate whose held enable scales GCLK gives runts} -body {
    set run [runBench axlift_icgiso_1 [case runty.spice] [case icgiso_1.lib]]
    list [expr {[runts $run] >= 1}] [regexp {axlift_icgiso_1, 44 edges, \d+ runts} [lindex $run 2]] \
        [regexp {GATE rise -15.0 ps from the CLK rise, CLK slew 0.01 ns, GATE slew 0.01 ns: peak 0.970 V} [lindex $run 2]]
} -result {1 1 1}

test runt-standin-2 {a gate that gives full pulses or none passes} -body {
    runts [runBench axlift_icgiso_1 [case clean.spice] [case icgiso_1.lib]]
} -result 0

test runt-standin-3 {the kit's pin order steps GATE alone} -body {
    set liberty [edited icgiso_1.lib {axlift_icgiso_1 sky130_fd_sc_hd__dlclkp_1}]
    set run [runBench sky130_fd_sc_hd__dlclkp_1 [case runty.spice] $liberty]
    list [expr {[runts $run] >= 1}] [regexp {22 edges} [lindex $run 2]] [regexp {SLEEP} [lindex $run 2]]
} -result {1 1 0}

# Every enabled copy reaches top times VPWR, every gated one leak times
# it. 20 of the 44 copies end enabled: E passes 0.5 within 15 ps to 25 ps
# of the GATE or SLEEP edge, and the latch holds at the CLK rise.
foreach {name netlist expected} {
    top-1   top_089.spice   20
    top-2   top_091.spice   0
    leak-1  leak_099.spice  0
    leak-2  leak_101.spice  24
} {
    test runt-$name "[file rootname $netlist]: $expected runts" -body {
        runts [runBench axlift_icgiso_1 [case $netlist] [case icgiso_1.lib]]
    } -result $expected
}

# ------------------------------------------------------------------
# Judging one waveform
# ------------------------------------------------------------------

# A trapezoid from 0 to level and back: rises from 1 ns over 0.1 ns,
# stays for flat ns, falls over 0.1 ns, all within 0 to 10 ns
proc pulse {level flat} {
    set top_from 1.1e-9
    set top_to [expr {1.1e-9 + $flat * 1e-9}]
    list [list 0 1e-9 $top_from $top_to [expr {$top_to + 0.1e-9}] 10e-9] \
        [list 0 0 $level $level 0 0]
}

proc judged {level flat {width 1.0}} {
    set child [benchInterp]
    try {
        lassign [pulse $level $flat] times values
        lindex [$child eval [list runt::judge $times $values 1.8 $width]] 0
    } finally {
        interp delete $child
    }
}

test runt-judge-1 {a peak just under 10 % of VPWR is gated, just past it a runt} -body {
    list [judged [expr {0.0999 * 1.8}] 2] [judged [expr {0.1001 * 1.8}] 2]
} -result {gated runt}

test runt-judge-2 {a pulse just past 90 % of VPWR is full, just under it a runt} -body {
    list [judged [expr {0.9001 * 1.8}] 2] [judged [expr {0.8999 * 1.8}] 2]
} -result {full runt}

# Above 90 % for flat plus a tenth of each ramp
test runt-judge-3 {a pulse just longer than the minimum width is full, just shorter a runt} -body {
    list [judged 1.8 0.99 1.0] [judged 1.8 0.97 1.0]
} -result {full runt}

test runt-judge-4 {two full pulses are a runt} -body {
    set child [benchInterp]
    set times  {0 1e-9 1.1e-9 3e-9 3.1e-9 4e-9 4.1e-9 6e-9 6.1e-9 10e-9}
    set values {0 0    1.8    1.8  0      0    1.8    1.8  0      0}
    $child eval [list runt::judge $times $values 1.8 1.0]
} -cleanup {
    interp delete $child
} -result {runt {2 pulses above 10 % of VPWR, peak 1.800 V}}

test runt-judge-5 {a full pulse with a dip below 90 % is a runt} -body {
    set child [benchInterp]
    set times  {0 1e-9 1.1e-9 2e-9 2.1e-9 2.2e-9 4e-9 4.1e-9 10e-9}
    set values {0 0    1.8    1.8  1.0    1.8    1.8  0      0}
    lindex [$child eval [list runt::judge $times $values 1.8 0.5]] 0
} -cleanup {
    interp delete $child
} -result runt

test runt-judge-6 {GCLK still high at the end of the run is a runt} -body {
    set child [benchInterp]
    $child eval [list runt::judge {0 1e-9 1.1e-9 10e-9} {0 0 1.8 1.8} 1.8 1.0]
} -cleanup {
    interp delete $child
} -result {runt {GCLK is above 10 % of VPWR at the end of the run}}

test runt-judge-7 {crossings are placed between samples} -body {
    set child [benchInterp]
    $child eval {runt::spans {0 1 2 3 4} {0 2 2 0 0} 1}
} -cleanup {
    interp delete $child
} -result {{0.5 2.5}}

# ------------------------------------------------------------------
# Steps and times
# ------------------------------------------------------------------

test runt-offsets-1 {twice a 50 ps window about its middle, in 10 ps steps} -setup {
    set child [benchInterp]
} -body {
    $child eval {runt::offsets 0.03 0.02}
} -cleanup {
    interp delete $child
} -result {-0.055 -0.045 -0.035 -0.025 -0.015 -0.005 0.005 0.015 0.025 0.035 0.045}

test runt-offsets-2 {a window of 5 ps is stepped once either side of its middle} -setup {
    set child [benchInterp]
} -body {
    $child eval {runt::offsets 0.1265 -0.1213}
} -cleanup {
    interp delete $child
} -result {-0.1339 -0.1239 -0.1139}

test runt-times-1 {CLK stays high for the width, its ramp and the margin} -setup {
    set child [benchInterp]
} -body {
    set times [$child eval {runt::times {clock_slew 0.6 data_slew 0.06 offset -0.2 width 1.0}}]
    lmap name {rise fall stop} {format %.4g [dict get $times $name]}
} -cleanup {
    interp delete $child
} -result {1 3.5 4.5}

test runt-width-1 {a CLK pulse narrower than the Liberty width makes every enabled copy a runt} -body {
    set child [benchInterp]
    set ::env(SIGNOFF_DIR) [runFolder]
    $child eval {set runt::margin_ns -0.1}
    set result [$child eval [list runt::measure axlift_icgiso_1 [file join $root tests cases benches header.spice] \
        [case clean.spice] 1.8 [case icgiso_1.lib]]]
    dict get $result runts
} -cleanup {
    interp delete $child
    unset ::env(SIGNOFF_DIR)
} -result 20

test runt-width-2 {the width is taken between index entries} -setup {
    set child [benchInterp]
} -body {
    $child eval {list [runt::widthAt {0.01 0.2 0.5 0.8 1.5 2.5} 0.255] [runt::widthAt {0.01 0.2 0.5 0.8} 0.5]}
} -cleanup {
    interp delete $child
} -result {0.5 0.8}

# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

test runt-input-1 {a missing Liberty fails} -body {
    failure [runBench axlift_icgiso_1 [case clean.spice] ""]
} -result {1 {} {icg_runt: no Liberty file lib/axlift__tt_025C_1v80.lib}}

test runt-input-2 {a garbled setup value fails} -body {
    set liberty [edited icgiso_1.lib {{values ("0.03");} {values ("0.O3");}}]
    failure [runBench axlift_icgiso_1 [case clean.spice] $liberty]
} -match glob -result {1 {} {icg_runt: *'0.O3' is no number}}

test runt-input-3 {a Liberty without the CLK pulse width fails} -body {
    set liberty [edited icgiso_1.lib {min_pulse_width min_period}]
    failure [runBench axlift_icgiso_1 [case clean.spice] $liberty]
} -result {1 {} {icg_runt: axlift_icgiso_1 in lib/axlift__tt_025C_1v80.lib has 0 min_pulse_width groups of CLK against CLK, not one}}

test runt-input-4 {a Liberty without the hold of SLEEP fails} -body {
    set text [readText [case icgiso_1.lib]]
    set at [string last hold_rising $text]
    set liberty [writeText [file join $scratch no_hold.lib] \
        [string replace $text $at [expr {$at + 10}] hold_fallin]]
    failure [runBench axlift_icgiso_1 [case clean.spice] $liberty]
} -result {1 {} {icg_runt: axlift_icgiso_1 in lib/axlift__tt_025C_1v80.lib has 0 hold_rising groups of SLEEP against CLK, not one}}

test runt-input-5 {a Liberty without the cell fails} -body {
    set liberty [edited icgiso_1.lib {{cell ("axlift_icgiso_1")} {cell ("axlift_icg_1")}}]
    failure [runBench axlift_icgiso_1 [case clean.spice] $liberty]
} -result {1 {} {icg_runt: lib/axlift__tt_025C_1v80.lib holds 0 cells axlift_icgiso_1, not one}}

test runt-input-6 {a Liberty cut short fails} -body {
    set liberty [writeText [file join $scratch cut.lib] [string range [readText [case icgiso_1.lib]] 0 900]]
    failure [runBench axlift_icgiso_1 [case clean.spice] $liberty]
} -match glob -result {1 {} {icg_runt: lib/axlift__tt_025C_1v80.lib:*}}

test runt-input-7 {a cell that the bench does not know fails} -body {
    failure [runBench nokit_dlclkp_1 [case clean.spice] [case icgiso_1.lib]]
} -result {1 {} {icg_runt: nokit_dlclkp_1 is no clock gate of this bench (it has axlift_icgiso_1, sky130_fd_sc_hd__dlclkp_1)}}

test runt-input-8 {a run without a cell fails} -body {
    failure [runBench {} [case clean.spice] [case icgiso_1.lib]]
} -result {1 {} {icg_runt: name one cell; the bench knows axlift_icgiso_1, sky130_fd_sc_hd__dlclkp_1}}

test runt-input-9 {a missing netlist fails} -body {
    failure [runBench axlift_icgiso_1 [file join $scratch absent.spice] [case icgiso_1.lib]]
} -match glob -result {1 {} {icg_runt: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test runt-input-10 {ngspice that writes no waveform fails} -body {
    failure [runBench axlift_icgiso_1 [case clean.spice] [case icgiso_1.lib] PATH [fakePath quiet_ngspice.sh]]
} -result {1 {} {icg_runt: ngspice wrote no waveform file icg_runt_0.data}}

test runt-input-11 {a garbled waveform line fails} -body {
    failure [runBench axlift_icgiso_1 [case clean.spice] [case icgiso_1.lib] PATH [fakePath garbled_ngspice.sh]]
} -result {1 {} {icg_runt: icg_runt_0.data:3: unparsed line '2.0e-12 1.8e-O3'}}

test runt-input-12 {an ngspice error fails} -body {
    set netlist [edited clean.spice {"linear=0" "linear=0 bogus=1"}]
    lassign [failure [runBench axlift_icgiso_1 $netlist [case icgiso_1.lib]]] status output message
    list $status $output [string match "icg_runt: ngspice*" $message]
} -result {1 {} 1}

# ------------------------------------------------------------------
# The kit's dlclkp_1, extracted by signoff
# ------------------------------------------------------------------

set dlclkp sky130_fd_sc_hd__dlclkp_1

# make extracts it before the unit tests run; a run of this file alone
# extracts it here.
proc extractedDlclkp {} {
    set built [file join $::root build extracted $::dlclkp.spice]
    if {[file isfile $built] && [file size $built] > 0} {
        return $built
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH, so dlclkp_1 cannot be extracted"
    }
    set here [pwd]
    cd $::root
    try {
        exec signoff extract signoff/axlift.toml $::dlclkp 2>@1
    } finally {
        cd $here
    }
    return $built
}

proc kitHeader {process temp} {
    writeText [file join $::scratch header_$process$temp.spice] \
        ".lib $::pdk/sky130A/libs.tech/combined/sky130.lib.spice $process\n.temp $temp\n"
}

# Verdicts and widths above 90 % of the GATE rise at the fastest slews,
# at a largest step of step_ps
proc kitRise {step_ps} {
    set child [benchInterp]
    set ::env(SIGNOFF_DIR) [runFolder]
    try {
        $child eval [list set runt::max_step_ps $step_ps]
        $child eval [list set liberty [case dlclkp_1.lib]]
        set copies [$child eval {
            set entry [runt::entry sky130_fd_sc_hd__dlclkp_1]
            set windows [lmap window [runt::windows $liberty sky130_fd_sc_hd__dlclkp_1 $entry] {
                if {[dict get $window edge] ne "rise" || [dict get $window clock_slew] != 0.01
                    || [dict get $window data_slew] != 0.01} continue
                set window
            }]
            runt::copies $windows
        }]
        $child eval [list spice::run icg_runt [$child eval [list runt::deck $::dlclkp \
            [$child eval {set entry}] [kitHeader tt 25] [extractedDlclkp] 1.8 $copies]]]
        set results {}
        set k 0
        foreach copy $copies {
            lassign [$child eval [list runt::waveform [file join $::env(SIGNOFF_DIR) icg_runt_$k.data]]] times values
            lappend results [$child eval [list runt::judge $times $values 1.8 [dict get $copy width]]]
            incr k
        }
    } finally {
        interp delete $child
        unset ::env(SIGNOFF_DIR)
    }
    return $results
}

proc widthPs {reason} {
    if {![regexp {^([0-9.]+) ps above} $reason -> width]} {
        return 0
    }
    return $width
}

test runt-kit-step {dlclkp_1 at tt: the GATE rise at a five times smaller step gives the same verdicts and widths within 2 %} -body {
    set coarse [kitRise 2]
    set fine [kitRise 0.4]
    set agreed 1
    foreach one $coarse other $fine {
        if {[lindex $one 0] ne [lindex $other 0]} {
            set agreed "[lindex $one 0] at 2 ps, [lindex $other 0] at 0.4 ps"
            break
        }
        spice::agree width [widthPs [lindex $one 1]] [widthPs [lindex $other 1]] 0.02
    }
    puts "icg_benches.test: dlclkp_1 GATE rise verdicts at 2 ps: [lmap one $coarse {lindex $one 0}]"
    list $agreed [lsort -unique [lmap one $coarse {lindex $one 0}]]
} -result {1 {full gated}}

# ------------------------------------------------------------------
# Clock-driver charge
# ------------------------------------------------------------------

# The switch stand-in charges the load and 5 fF of its own from VPWR
# through 10 kohm, and switches at 1.2 V up and 0.6 V down.
proc standinCharge {corner load_ff} {
    charge::measure axlift_icgiso_1 $corner [case switch_gate.spice] [runFolder] $load_ff
}

test charge-1 {loaded less bare charge is C times V of the load, the own charge that of 5 fF} -body {
    set figures [standinCharge tt_025C_1v80 46.084]
    list [near [dict get $figures load_fc] [expr {46.084 * 1.8}] 0.01] \
        [near [dict get $figures own_fc] [expr {5 * 1.8}] 0.02] \
        [near [dict get $figures load_over_cv] 1.0 0.01]
} -result {1 1 1}

test charge-2 {the corner's VPWR sets C times V} -body {
    set figures [standinCharge ss_n40C_1v60 26]
    list [format %.2f [dict get $figures cv_fc]] [near [dict get $figures load_fc] 41.6 0.01]
} -result {41.60 1}

# 50 % of the RC rise after 0.693 R C, plus the time that CLK takes
# from 0.9 V to 1.2 V on its 50 ps edge
test charge-3 {CLK to GCLK is the switch's RC delay} -body {
    set figures [standinCharge tt_025C_1v80 46.084]
    set expected [expr {log(2) * 10e3 * 46.084e-15 * 1e12 + 0.3 / 1.8 * 50}]
    list [near [dict get $figures clk_to_gclk_rise_ps] $expected 0.01] \
        [near [dict get $figures clk_to_gclk_fall_ps] $expected 0.01]
} -result {1 1}

test charge-4 {the load is eight CLK pins of lsdff_1 from the tt Liberty and 10 fF} -body {
    format %.3f [charge::load_ff]
} -result [format %.3f [expr {8 * (0.00452228 + 0.00449863) / 2 * 1000 + 10}]]

test charge-5 {a cell that the bench does not know fails} -body {
    charge::measure nokit_dlclkp_1 tt_025C_1v80 [case switch_gate.spice] [runFolder] 26
} -returnCodes error -result {nokit_dlclkp_1 is no clock gate of this bench (it has axlift_icgiso_1, sky130_fd_sc_hd__dlclkp_1)}

test charge-6 {a missing netlist fails} -body {
    charge::measure axlift_icgiso_1 tt_025C_1v80 [file join $scratch absent.spice] [runFolder] 26
} -returnCodes error -match glob -result {*absent.spice does not exist*}

test charge-7 {a load that is no capacitance fails} -body {
    list [catch {standinCharge tt_025C_1v80 0} one] $one [catch {standinCharge tt_025C_1v80 26f} two] $two
} -result {1 {a load of '0' fF leaves nothing to drive} 1 {a load of '26f' fF leaves nothing to drive}}

test charge-8 {garbled ngspice output fails} -body {
    charge::figures "charge_loaded = -1e-13\ncharge_bare = -1e-14\ndelay_rise = 1e-10\ndelay_fall = 1.O" 1.8 26
} -returnCodes error -result {unparsed figure line 'delay_fall = 1.O'}

test charge-9 {a corner that the limits lack fails} -body {
    charge::measure axlift_icgiso_1 nokit_corner [case switch_gate.spice] [runFolder] 26
} -returnCodes error -match glob -result {*has no corner nokit_corner*}

# The review's figure of dlclkp_1 driving 26 fF at tt was taken on the
# kit's shipped SPICE netlist, which has no wiring and no junction
# areas; the netlist extracted from the kit's layout draws more.
proc shippedDlclkp {} {
    set path [file join $::pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [readText $path]
    set from [string first ".subckt $::dlclkp " $text]
    set to [string first ".ends" $text $from]
    if {$from < 0 || $to < 0} {
        error "$path holds no $::dlclkp"
    }
    writeText [file join $::scratch shipped_dlclkp_1.spice] \
        ".option scale=1e-6\n[string range $text $from [expr {$to + 4}]]\n"
}

test charge-kit-1 {dlclkp_1 as shipped draws the review's 62.2 fC a cycle with 26 fF at tt} -body {
    set figures [charge::measure $dlclkp tt_025C_1v80 [shippedDlclkp] [runFolder] 26]
    puts [format "icg_benches.test: shipped dlclkp_1, 26 fF at tt: %.2f fC a cycle, own %.2f fC, load %.2f fC against %.2f fC" \
        [dict get $figures total_fc] [dict get $figures own_fc] [dict get $figures load_fc] [dict get $figures cv_fc]]
    list [near [dict get $figures total_fc] 62.2 0.01] [format %.1f [dict get $figures cv_fc]]
} -result {1 46.8}

test charge-kit-2 {dlclkp_1 extracted: the charge at a five times smaller step agrees within 0.5 %} -body {
    set coarse [charge::measure $dlclkp tt_025C_1v80 [extractedDlclkp] [runFolder] 26]
    set saved $charge::max_step_ps
    set charge::max_step_ps [expr {$saved / 5.0}]
    try {
        set fine [charge::measure $dlclkp tt_025C_1v80 [extractedDlclkp] [runFolder] 26]
    } finally {
        set charge::max_step_ps $saved
    }
    puts [format "icg_benches.test: extracted dlclkp_1, 26 fF at tt: %.2f fC a cycle, own %.2f fC" \
        [dict get $coarse total_fc] [dict get $coarse own_fc]]
    lmap name {total_fc own_fc clk_to_gclk_rise_ps clk_to_gclk_fall_ps} {
        spice::agree $name [dict get $coarse $name] [dict get $fine $name] 0.005
    }
} -result {1 1 1 1}

# ------------------------------------------------------------------
# Done
# ------------------------------------------------------------------

file delete -force $scratch
cleanupTests
