# ------------------------------------------------------------------
# build.tcl: paints one cell in Magic and writes its views
# ------------------------------------------------------------------

# Run as: magic -dnull -noconsole -rcfile MAGICRC cells/build.tcl CELL OUTDIR

set here [file dirname [file normalize [info script]]]
set arguments [lrange $argv end-1 end]
lassign $arguments cell outdir
set technology sky130A

# A failed build leaves none of its views behind, so that a later make
# never takes a partial view for a built one.
proc fail {message} {
    global cell outdir
    foreach {folder extension} {mag mag gds gds lef lef} {
        file delete -force [file join $outdir $folder $cell.$extension]
    }
    puts stderr "build.tcl: $cell: $message"
    exit 1
}

if {$cell eq "" || ![file exists [file join $here $cell.tcl]]} {
    puts stderr "build.tcl: no source cells/$cell.tcl"
    exit 1
}

# Without its startup file Magic runs on its minimum technology, and
# writes empty GDS and pinless LEF with no error.
if {[tech name] ne $technology} {
    fail "Magic loaded technology '[tech name]', not $technology; check that PDK_ROOT holds sky130A and its magicrc"
}

# ------------------------------------------------------------------
# Paint and write
# ------------------------------------------------------------------

if {[catch {
    source [file join $here template.tcl]
    source [file join $here $cell.tcl]
    $cell $outdir
} message]} {
    fail "$message\n$::errorInfo"
}

# ------------------------------------------------------------------
# Written views
# ------------------------------------------------------------------

foreach folder {mag gds lef} {
    set path [file join $outdir $folder $cell.$folder]
    if {![file exists $path] || [file size $path] == 0} {
        fail "Magic wrote no $folder view $path"
    }
}

# ------------------------------------------------------------------
# Magic DRC
# ------------------------------------------------------------------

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
