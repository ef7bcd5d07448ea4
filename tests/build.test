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

file delete -force $scratch
cleanupTests
