# ------------------------------------------------------------------
# build.tcl: paints one cell in Magic and writes its views
# ------------------------------------------------------------------

# Run as: magic -dnull -noconsole -rcfile MAGICRC cells/build.tcl CELL OUTDIR

set here [file dirname [file normalize [info script]]]
set arguments [lrange $argv end-1 end]
lassign $arguments cell outdir
if {$cell eq "" || ![file exists [file join $here $cell.tcl]]} {
    puts stderr "build.tcl: no source cells/$cell.tcl"
    exit 1
}

if {[catch {
    source [file join $here template.tcl]
    source [file join $here $cell.tcl]
    $cell $outdir
} message]} {
    puts stderr "build.tcl: $cell: $message\n$::errorInfo"
    exit 1
}

# Magic's own rule count, for the log only; sign-off runs both decks.
drc on
drc check
drc catchup
set errors [drc listall why]
puts "build.tcl: $cell: [llength [join [dict values $errors]]] Magic DRC tiles"
foreach {rule boxes} $errors {
    puts "  $rule"
    foreach b [lrange $boxes 0 3] {
        puts "    [lmap v $b {format %.3f [expr {$v / 200.0}]}]"
    }
}
quit -noprompt
