# ------------------------------------------------------------------
# gds.tcl: GDS of the routed block from its DEF
# ------------------------------------------------------------------

# Run as: magic -dnull -noconsole -rcfile MAGICRC flow/route/gds.tcl DEF GDS CELL.gds ...
#
# The cells' GDS are read first, as they are, so that the DEF places
# them instead of LEF abstracts.  Fixed vias of the DEF come from the
# kit's technology LEF.

set start [::tcl::clock::milliseconds]
set first [lsearch -glob $argv *.def]
if {$first < 0} {
    puts stderr "gds.tcl: no DEF given"
    exit 1
}
set def    [lindex $argv $first]
set gds    [lindex $argv [expr {$first + 1}]]
set cells  [lrange $argv [expr {$first + 2}] end]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set techlef [file join $pdk sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]

if {[tech name] ne "sky130A"} {
    puts stderr "gds.tcl: Magic runs tech '[tech name]', not sky130A"
    exit 1
}
foreach path [list $def $techlef {*}$cells] {
    if {![file isfile $path]} {
        puts stderr "gds.tcl: $path does not exist"
        exit 1
    }
}
if {$gds eq "" || ![llength $cells]} {
    puts stderr "gds.tcl: usage: gds.tcl DEF GDS CELL.gds ..."
    exit 1
}

# ------------------------------------------------------------------
# Cells, technology LEF and DEF
# ------------------------------------------------------------------

drc off
gds readonly true
gds rescale false
foreach path $cells {
    gds read $path
}
lef read $techlef

# Magic drops a component whose cell it does not know, with only a
# message, so every master named in the DEF must have come from a GDS.
set channel [open $def r]
set text [read $channel]
close $channel
if {![regexp {\nCOMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $text -> count components]} {
    puts stderr "gds.tcl: $def has no COMPONENTS section"
    exit 1
}
set masters [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $components]
if {[llength $masters] / 2 != $count} {
    puts stderr "gds.tcl: $def lists $count components and [expr {[llength $masters] / 2}] can be read"
    exit 1
}
set known [cellname list allcells]
set missing {}
foreach {- master} $masters {
    if {$master ni $known && $master ni $missing} {
        lappend missing $master
    }
}
if {[llength $missing]} {
    puts stderr "gds.tcl: no GDS for [join [lsort $missing] {, }]"
    exit 1
}
def read $def

set top [file rootname [file tail $def]]
load $top
select top cell
if {[cellname list self] ne $top} {
    puts stderr "gds.tcl: the DEF did not make cell $top"
    exit 1
}

# Magic would otherwise add implant to the top cell where subcells
# meet, as it does for its own layouts; the cells' GDS are final.
cif *hier write disable
cif *array write disable
gds write $gds
puts [format "gds.tcl: wrote %s in %.1f s" $gds [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
quit -noprompt
