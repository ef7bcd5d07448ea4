# ------------------------------------------------------------------
# build.test: cell builds that must stop and leave nothing
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases build]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] build-[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# A copy of the Makefile and cell sources, with the case cells added,
# and stale views of cell that are older than its source
proc project {cell} {
    set folder [file join $::scratch project[incr ::projectCount]]
    file mkdir $folder
    file copy [file join $::root Makefile] [file join $::root cells] $folder
    foreach source [glob -nocomplain [file join $::cases *.tcl]] {
        file copy $source [file join $folder cells]
    }
    foreach view {mag gds lef} {
        set path [file join $folder build $view $cell.$view]
        file mkdir [file dirname $path]
        close [open $path w]
        file mtime $path [expr {[file mtime [file join $folder cells $cell.tcl]] - 60}]
    }
    return $folder
}

# Runs make for the GDS of cell and returns {status message views},
# views being those of the cell that are left in build/
proc build {folder cell args} {
    set status [catch {
        exec make --no-print-directory -C $folder {*}$args build/gds/$cell.gds 2>@1
    } message]
    set views [lsort [glob -nocomplain -directory [file join $folder build] -tails "{mag,gds,lef}/$cell.*"]]
    list $status $message $views
}

# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

test build-1 {a PDK_ROOT without sky130A stops the cell and leaves no view} -body {
    set folder [project axlift_iso0_1]
    lassign [build $folder axlift_iso0_1 PDK_ROOT=[file join $scratch nokit]] status message views
    list $status [string match "*Magic loaded technology 'minimum', not sky130A*" $message] $views
} -result {1 1 {}}

test build-2 {an unknown layer stops the cell, names the layer and leaves no view} -body {
    set folder [project axlift_badlayer_1]
    lassign [build $folder axlift_badlayer_1] status message views
    list $status [string match "*unknown layer 'metall' in cell axlift_badlayer_1*" $message] $views
} -result {1 1 {}}

test build-3 {the same cell builds all three views with the kit} -body {
    set folder [project axlift_iso0_1]
    lassign [build $folder axlift_iso0_1] status message views
    set sizes [lmap view $views {expr {[file size [file join $folder build $view]] > 0}}]
    list $status $views $sizes
} -result {0 {gds/axlift_iso0_1.gds lef/axlift_iso0_1.lef mag/axlift_iso0_1.mag} {1 1 1}}

# Other cells and the routed block rely on this order
test build-4 {the clock gate builds clean, with its pins in the fixed port order} -body {
    set folder [project axlift_icgiso_1]
    lassign [build $folder axlift_icgiso_1] status message views
    set channel [open [file join $folder build lef axlift_icgiso_1.lef]]
    set pins [regexp -all -inline -line {^\s*PIN\s+\S+} [read $channel]]
    close $channel
    list $status [regexp {axlift_icgiso_1: 0 Magic DRC tiles} $message] \
        [lmap pin $pins {lindex $pin 1}]
} -result {0 1 {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}}

# ------------------------------------------------------------------
# Cuts in the LEF obstructions
# ------------------------------------------------------------------

test build-5 {every cut of a built cell stands in its LEF obstructions, a via1 as its cut} -body {
    set folder [project axlift_lsdff_1]
    lassign [build $folder axlift_lsdff_1] status
    set channel [open [file join $folder build lef axlift_lsdff_1.lef]]
    set text [read $channel]
    close $channel
    set obs [string range $text [string first "  OBS" $text] end]
    list $status \
        [regexp {LAYER mcon ;\n(\s+RECT [^\n]*\n)*\s+RECT 6.780 1.075 6.950 1.245 ;} $obs] \
        [regexp {LAYER via ;\n\s+RECT 3.500 4.110 3.650 4.260 ;} $obs] \
        [regexp -all {\n  OBS\n} $text]
} -result {0 1 1 1}

# The obstruction writer alone, on LEF text without Magic
proc obstructed {text cuts} {
    set child [interp create]
    try {
        $child eval [list source [file join $::root cells template.tcl]]
        $child eval [list set axlift::cell axlift_case_1]
        $child eval [list set axlift::cuts $cuts]
        set path [file join $::scratch case[incr ::caseCount].lef]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set status [catch {$child eval [list axlift::add_cut_obstructions $path]} message]
        if {$status} {
            return [list error $message]
        }
        set channel [open $path r]
        set result [read $channel]
        close $channel
        return $result
    } finally {
        interp delete $child
    }
}
set caseCount 0

test build-6 {a LEF without obstructions gets a block of its cuts, each once} -body {
    obstructed "MACRO axlift_case_1\n  PIN A\n  END A\nEND axlift_case_1\nEND LIBRARY\n" \
        {{mcon 0.1 0.2 0.27 0.37} {mcon 0.1 0.2 0.27 0.37} {via 1 1 1.15 1.15}}
} -result "MACRO axlift_case_1\n  PIN A\n  END A\n  OBS\n      LAYER mcon ;\n        RECT 0.100 0.200 0.270 0.370 ;\n      LAYER via ;\n        RECT 1.000 1.000 1.150 1.150 ;\n  END\nEND axlift_case_1\nEND LIBRARY\n"

test build-7 {the cuts join the end of an existing obstruction block} -body {
    obstructed "MACRO axlift_case_1\n  OBS\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n  END\nEND axlift_case_1\nEND LIBRARY\n" \
        {{mcon 0.1 0.2 0.27 0.37}}
} -result "MACRO axlift_case_1\n  OBS\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n      LAYER mcon ;\n        RECT 0.100 0.200 0.270 0.370 ;\n  END\nEND axlift_case_1\nEND LIBRARY\n"

test build-8 {a LEF that never ends its macro fails} -body {
    obstructed "MACRO axlift_case_1\n  PIN A\n  END A\n" {{mcon 0.1 0.2 0.27 0.37}}
} -result {error {axlift: the LEF of axlift_case_1 has no END axlift_case_1}}

test build-9 {Magic's via1 is recorded as its cut, 0.055 um inside} -body {
    set child [interp create]
    $child eval [list source [file join $::root cells template.tcl]]
    $child eval {axlift::cut via1 1.0 2.0 1.26 2.26; axlift::cut metal1 0 0 1 1; set axlift::cuts}
} -result {{via 1.055 2.055 1.205 2.205}}

file delete -force $scratch
cleanupTests
