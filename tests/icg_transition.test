# ------------------------------------------------------------------
# icg_transition.test: GCLK transition bench of the clock gate
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches icg_transition.tcl]
set cases   [file join $root tests cases icg]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] icg-transition-[pid]]
set pdk     [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
file delete -force $scratch
file mkdir $scratch

source $bench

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
    writeText [file join $::scratch edited[incr ::runCount]-[file tail $name]] $edited
}

# Runs the bench as signoff would, from a project folder whose lib/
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

# The count of misses that a run printed
proc misses {run} {
    lassign $run status output message
    if {$status || ![regexp {^misses = (\d+)$} $output -> count]} {
        error "the bench printed '$output' ($message)"
    }
    return $count
}

# The status, stdout and last stderr line of a run
proc failure {run} {
    lassign $run status output message
    list $status $output [lindex [split $message \n] end]
}

# Measured transitions in ps of a run's stderr, by edge, slew and load
proc measured {run} {
    set found {}
    foreach line [split [lindex $run 2] \n] {
        if {[regexp {GCLK (rise|fall), CLK slew (\S+) ns, (\S+) fF: (\S+) ps against} $line -> edge slew load ps]} {
            lappend found [list $edge $slew $load $ps]
        }
    }
    return $found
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
# Band
# ------------------------------------------------------------------

test transition-band-1 {5 % of a 60 ps entry: just inside is met, just past misses, long or short} -body {
    lmap measured {0.0629 0.0631 0.0571 0.0569} {
        lindex [transition::judge $measured 0.060] 0
    }
} -result {1 0 1 0}

test transition-band-2 {below 40 ps the band is 2 ps: just inside is met, just past misses, long or short} -body {
    lmap measured {0.0319 0.0321 0.0281 0.0279} {
        lindex [transition::judge $measured 0.030] 0
    }
} -result {1 0 1 0}

test transition-band-3 {the error is signed against the Liberty entry, the band is that of the entry} -body {
    lassign [transition::judge 0.055 0.05808] inside error band
    list $inside [format %.1f $error] [format %.2f [expr {$band * 1000}]]
} -result {0 -5.3 2.90}

test transition-band-4 {a measured transition that is no number fails} -body {
    transition::judge nan 0.05
} -returnCodes error -result {a measured transition of 'nan' ns is no transition}

test transition-band-5 {a Liberty entry of 0 fails} -body {
    transition::judge 0.05 0
} -returnCodes error -result {a Liberty transition of '0' ns is no transition}

# ------------------------------------------------------------------
# The RC stand-in against R C ln 4
# ------------------------------------------------------------------

# R C ln 4 with C = 40 fF + the load: 1 kohm up, 500 ohm down
test transition-rc-1 {the stand-in's transitions are R C ln 4 within 0.5 %, rise and fall apart} -body {
    set run [runBench axlift_icgiso_1 [case rc_gate.spice] [case transition.lib]]
    set checked {}
    foreach point [measured $run] {
        lassign $point edge slew load ps
        set ohms [expr {$edge eq "rise" ? 1000.0 : 500.0}]
        set expected [expr {$ohms * (40.0 + $load) * 1e-15 * log(4) * 1e12}]
        lappend checked [near $ps $expected 0.005]
    }
    list [misses $run] [llength $checked] [lsort -unique $checked]
} -result {0 8 1}

test transition-rc-2 {the Liberty of transposed indices in ps and fF reads alike} -body {
    misses [runBench axlift_icgiso_1 [case rc_gate.spice] [case transposed.lib]]
} -result 0

test transition-rc-3 {a Liberty with rise and fall swapped misses every entry} -body {
    set liberty [edited transition.lib {rise_transition fall_transition fall_transition rise_transition}]
    misses [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -result 8

# The stand-in's rise of 56.145 ps is 4.8 % and 5.2 % short of these
# entries; the 28 ps falls stay within 2 ps
test transition-rc-4 {rise entries that the edge is 4.8 % short of are met, 5.2 % short miss} -body {
    set inside [edited transition.lib {"0.056145, 0.057267" "0.058976, 0.060154"}]
    set outside [edited transition.lib {"0.056145, 0.057267" "0.059225, 0.060408"}]
    list [misses [runBench axlift_icgiso_1 [case rc_gate.spice] $inside]] \
        [misses [runBench axlift_icgiso_1 [case rc_gate.spice] $outside]]
} -result {0 4}

test transition-rc-5 {fall entries 1.9 ps long are met, 2.1 ps long miss} -body {
    set inside [edited transition.lib {"0.028072, 0.028633" "0.029972, 0.030533"}]
    set outside [edited transition.lib {"0.028072, 0.028633" "0.030172, 0.030733"}]
    list [misses [runBench axlift_icgiso_1 [case rc_gate.spice] $inside]] \
        [misses [runBench axlift_icgiso_1 [case rc_gate.spice] $outside]]
} -result {0 4}

test transition-rc-6 {a GCLK that never rises fails} -body {
    set netlist [edited rc_gate.spice {"vt=1.2 vh=0 ron=1k" "vt=9 vh=0 ron=1k"}]
    failure [runBench axlift_icgiso_1 $netlist [case transition.lib]]
} -match glob -result {1 {} {icg_transition: ngspice: meas tran rlow1 when v(gclk1)=0.36 rise=1 failed!*}}

test transition-rc-7 {a GCLK that falls on the CLK rise fails} -body {
    set netlist [edited rc_gate.spice {
        "Sup     VPWR  GCLK  CLK   VGND  up"   "Sup     VPWR  GCLK  VPWR  CLK   up"
        "Sdown   GCLK  VGND  VPWR  CLK   down" "Sdown   GCLK  VGND  CLK   VGND  down"}]
    failure [runBench axlift_icgiso_1 $netlist [case transition.lib]]
} -result {1 {} {icg_transition: GCLK of copy 1 is 1.800 V before the CLK rise, not at 0 V}}

# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

test transition-input-1 {a missing Liberty fails} -body {
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] ""]
} -result {1 {} {icg_transition: no Liberty file lib/axlift__tt_025C_1v80.lib}}

test transition-input-2 {a garbled entry fails} -body {
    set liberty [edited transition.lib {0.057267 0.O57267}]
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -result {1 {} {icg_transition: rise_transition of GCLK in axlift_icgiso_1, lib/axlift__tt_025C_1v80.lib, values: '0.O57267' is no number}}

test transition-input-3 {a Liberty without the fall transition fails} -body {
    set liberty [edited transition.lib {fall_transition fall_power}]
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -result {1 {} {icg_transition: fall_transition of GCLK in axlift_icgiso_1, lib/axlift__tt_025C_1v80.lib: 0 found, not one}}

test transition-input-4 {an index without the slew of a point fails} -body {
    set liberty [edited transition.lib {0.650743 0.65}]
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -result {1 {} {icg_transition: rise_transition of GCLK: no entry at a slew of 0.650743 ns and a load of 0.0005 pF}}

test transition-input-13 {a template of constraint variables fails} -body {
    set liberty [edited transition.lib {"input_net_transition" "related_pin_transition"}]
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -result {1 {} {icg_transition: rise_transition of GCLK in axlift_icgiso_1, lib/axlift__tt_025C_1v80.lib: template variable_1 is 'related_pin_transition'}}

test transition-input-5 {a Liberty without the cell fails} -body {
    set liberty [edited transition.lib {{cell ("axlift_icgiso_1")} {cell ("axlift_icg_1")}}]
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -result {1 {} {icg_transition: cells axlift_icgiso_1 in lib/axlift__tt_025C_1v80.lib: 0 found, not one}}

test transition-input-6 {a Liberty cut short fails} -body {
    set liberty [writeText [file join $scratch cut.lib] [string range [readText [case transition.lib]] 0 700]]
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] $liberty]
} -match glob -result {1 {} {icg_transition: lib/axlift__tt_025C_1v80.lib:*}}

test transition-input-7 {a cell that the bench does not know fails} -body {
    failure [runBench nokit_dlclkp_1 [case rc_gate.spice] [case transition.lib]]
} -result {1 {} {icg_transition: nokit_dlclkp_1 is no clock gate of this bench (it has axlift_icgiso_1)}}

test transition-input-8 {a run without a cell fails} -body {
    failure [runBench {} [case rc_gate.spice] [case transition.lib]]
} -result {1 {} {icg_transition: name one cell; the bench knows axlift_icgiso_1}}

test transition-input-9 {a missing netlist fails} -body {
    failure [runBench axlift_icgiso_1 [file join $scratch absent.spice] [case transition.lib]]
} -match glob -result {1 {} {icg_transition: SIGNOFF_NETLIST names */absent.spice, which is no readable file}}

test transition-input-10 {a garbled transition from ngspice fails} -body {
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] [case transition.lib] PATH [fakePath transition_ngspice.sh]]
} -result {1 {} {icg_transition: unparsed line 'copy 2 0 1.8 0 0.O57 0.029'}}

test transition-input-11 {ngspice that prints nothing fails} -body {
    failure [runBench axlift_icgiso_1 [case rc_gate.spice] [case transition.lib] PATH [fakePath quiet_ngspice.sh]]
} -result {1 {} {icg_transition: ngspice printed no figures of copy 1}}

test transition-input-12 {an ngspice error fails} -body {
    set netlist [edited rc_gate.spice {".model down sw" ".model down nosw"}]
    lassign [failure [runBench axlift_icgiso_1 $netlist [case transition.lib]]] status output message
    list $status $output [string match "icg_transition: ngspice*" $message]
} -result {1 {} 1}

# ------------------------------------------------------------------
# Step on the extracted cell
# ------------------------------------------------------------------

# make extracts the cell before the unit tests run; a run of this file
# alone extracts it here.
proc extracted {cell} {
    set built [file join $::root build extracted $cell.spice]
    if {[file isfile $built] && [file size $built] > 0} {
        return $built
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH, so $cell cannot be extracted"
    }
    set here [pwd]
    cd $::root
    try {
        exec signoff extract signoff/axlift.toml $cell 2>@1
    } finally {
        cd $here
    }
    return $built
}

# Transitions of the slowest CLK into the lightest load at ss_n40C_1v60,
# the entry whose Liberty figure read long, at a largest step of step_ps
proc slowPoint {step_ps} {
    set child [interp create]
    set folder [runFolder]
    try {
        $child eval [list source $::bench]
        $child eval [list set transition::max_step_ps $step_ps]
        $child eval {set transition::slews {1.5}; set transition::loads {0.0005}}
        set header [writeText [file join $folder header.spice] \
            ".lib $::pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp -40\n"]
        set ::env(SIGNOFF_DIR) $folder
        set text [$child eval [list spice::run icg_transition [$child eval [list transition::deck axlift_icgiso_1 \
            [$child eval {transition::entry axlift_icgiso_1}] $header [extracted axlift_icgiso_1] 1.6]]]]
        set copies [$child eval [list transition::copies $text 1 1.6]]
    } finally {
        interp delete $child
        unset -nocomplain ::env(SIGNOFF_DIR)
    }
    lrange [dict get $copies 1] 3 4
}

test transition-step {icgiso_1 at ss_n40C_1v60, 1.5 ns into 0.5 fF: a five times smaller step agrees within 0.5 %} -body {
    lassign [slowPoint 1] rise fall
    lassign [slowPoint 0.2] fine_rise fine_fall
    puts [format "icg_transition.test: GCLK rise %.2f ps and fall %.2f ps at 1 ps, %.2f ps and %.2f ps at 0.2 ps" \
        [expr {$rise * 1000}] [expr {$fall * 1000}] [expr {$fine_rise * 1000}] [expr {$fine_fall * 1000}]]
    list [spice::agree rise $rise $fine_rise 0.005] [spice::agree fall $fall $fine_fall 0.005]
} -result {1 1}

file delete -force $scratch
cleanupTests
