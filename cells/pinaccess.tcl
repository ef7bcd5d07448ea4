# ------------------------------------------------------------------
# pinaccess.tcl: finds a via landing on each li1 signal pin
# ------------------------------------------------------------------

# Run as: magic -dnull -noconsole -rcfile MAGICRC cells/pinaccess.tcl CELL.mag ...
#
# A landing is an mcon on li1 inside the pin's label box, with its
# metal 1 pad in either orientation.  It is free when no metal 1 of the
# cell lies within the spacing of the pad, the pad stays inside the
# cell boundary, and Magic's DRC finds no new fault once it is painted
# in.  The minimum metal 1 area is not asked of the pad, because the
# wire that a router joins to it makes up the area.

namespace eval pinaccess {
    variable unit     0.005
    variable mcon     34
    variable spacing  28
    variable pads     {{6 12} {12 6}}
    variable ignored  {met1.6}

    # Magic layers that carry li1
    variable li_layers {
        locali viali ndiffc pdiffc nsubdiffcont psubdiffcont polycont
    }
}

# ------------------------------------------------------------------
# Reading the .mag
# ------------------------------------------------------------------

# Header, boundary and labels of a cell, read from its text.  Every
# line must be one that Magic writes, so that a damaged file fails
# here instead of loading in part.
proc pinaccess::read_mag {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        error "$path: first line is not 'magic'"
    }
    set cell(tech) ""
    set cell(scale) ""
    set cell(bbox) ""
    set cell(labels) {}
    set cell(li) {}
    set ended 0
    set last ""
    set layer ""
    foreach line [lrange $lines 1 end] {
        if {$ended} {
            error "$path: text after << end >>"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- $line {
            {^tech \S+$}           { set cell(tech) [lindex $words 1] }
            {^magscale \d+ \d+$}   { set cell(scale) [lrange $words 1 2] }
            {^timestamp \d+$}      {}
            {^<< end >>$}          { set ended 1 }
            {^<< [\w.]+ >>$}       { set layer [lindex $words 1] }
            {^rect -?\d+ -?\d+ -?\d+ -?\d+$} {
                if {$layer in $::pinaccess::li_layers} {
                    lappend cell(li) [lrange $words 1 4]
                }
            }
            {^string FIXED_BBOX -?\d+ -?\d+ -?\d+ -?\d+$} {
                set cell(bbox) [lrange $words 2 5]
            }
            {^string \S+( .*)?$}   {}
            {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ \S+$} {
                lassign $words - labelled x0 y0 x1 y1 - name
                set last [list $name $labelled [list $x0 $y0 $x1 $y1]]
            }
            {^flabel \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ \d+ \S+ \d+ \d+ -?\d+ -?\d+ \S+$} {
                set offset [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                lassign [lrange $words $offset [expr {$offset + 3}]] x0 y0 x1 y1
                set last [list [lindex $words end] [lindex $words 1] [list $x0 $y0 $x1 $y1]]
            }
            {^port \d+ \w+( \w+)*$} {
                if {$last eq ""} {
                    error "$path: port line with no label before it: $line"
                }
                lappend cell(labels) [list {*}$last [lrange $words 3 end]]
                set last ""
            }
            {^use \S+ \S+( \S+)?$} - {^array .*$} - {^transform( -?\d+){6}$} - {^box( -?\d+){4}$} {
                error "$path: holds subcells, and only flat cells are checked"
            }
            default {
                error "$path: cannot read line '$line'"
            }
        }
    }
    if {!$ended} {
        error "$path: no << end >>, so the file is cut short"
    }
    if {$cell(tech) ne "sky130A"} {
        error "$path: tech is '$cell(tech)', not sky130A"
    }
    if {$cell(scale) ne {1 2}} {
        error "$path: magscale is '$cell(scale)', not 1 2"
    }
    if {$cell(bbox) eq ""} {
        error "$path: no FIXED_BBOX, so the cell boundary is unknown"
    }
    return [array get cell]
}

# Signal pins as name {layer box} ..., from the labels that are ports
proc pinaccess::signal_pins {labels} {
    set pins [dict create]
    foreach label $labels {
        lassign $label name layer box use
        if {"signal" in $use} {
            dict lappend pins $name [list $layer $box]
        }
    }
    return $pins
}

# ------------------------------------------------------------------
# Geometry in Magic
# ------------------------------------------------------------------

proc pinaccess::load_cell {path} {
    set name [file rootname [file tail $path]]
    drc off
    if {$name in [cellname list allcells]} {
        load pinaccess_scratch -silent
        cellname delete $name
    }
    load [file normalize $path] -silent
    select top cell

    # Box values in internal units (5 nm), as the .mag holds them
    snap internal
    return $name
}

# 1 when any metal 1 lies inside the box (internal units)
proc pinaccess::metal_in {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area metal1
    set found [expr {[lindex [what -list] 0] ne ""}]
    select clear
    return $found
}

# Fault counts by rule inside the box
proc pinaccess::faults {x0 y0 x1 y1} {
    variable ignored
    box values $x0 $y0 $x1 $y1
    drc on
    drc check
    drc catchup
    set counts [dict create]
    foreach {why boxes} [drc listall why] {
        if {![regexp {\(([^()]+)\)\s*$} $why -> rule]} {
            set rule $why
        }
        if {$rule ni $ignored} {
            dict incr counts $rule [llength $boxes]
        }
    }
    drc off
    return $counts
}

# Rules with more faults in after than in before
proc pinaccess::new_faults {before after} {
    set found {}
    dict for {rule count} $after {
        set old [expr {[dict exists $before $rule] ? [dict get $before $rule] : 0}]
        if {$count > $old} {
            lappend found $rule
        }
    }
    return $found
}

# 1 when the rectangles cover the box whole, by the area of their
# union inside it
proc pinaccess::covered {rects x0 y0 x1 y1} {
    set clipped {}
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        set cx0 [expr {max($rx0, $x0)}]
        set cy0 [expr {max($ry0, $y0)}]
        set cx1 [expr {min($rx1, $x1)}]
        set cy1 [expr {min($ry1, $y1)}]
        if {$cx0 < $cx1 && $cy0 < $cy1} {
            lappend clipped [list $cx0 $cy0 $cx1 $cy1]
            lappend xs $cx0 $cx1
            lappend ys $cy0 $cy1
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            foreach rect $clipped {
                lassign $rect cx0 cy0 cx1 cy1
                if {$cx0 <= $xa && $xb <= $cx1 && $cy0 <= $ya && $yb <= $cy1} {
                    incr area [expr {($xb - $xa) * ($yb - $ya)}]
                    break
                }
            }
        }
    }
    expr {$area == ($x1 - $x0) * ($y1 - $y0)}
}

# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

# First free landing on one label box, scanning from the lower left,
# as {x y pad_x pad_y} in internal units, or "".  The cell is reloaded
# from path after every landing painted in for DRC.
proc pinaccess::search {path bbox li box} {
    variable mcon
    variable spacing
    variable pads
    lassign $bbox bx0 by0 bx1 by1
    lassign $box lx0 ly0 lx1 ly1
    set near {}
    foreach rect $li {
        lassign $rect rx0 ry0 rx1 ry1
        if {$rx0 < $lx1 && $rx1 > $lx0 && $ry0 < $ly1 && $ry1 > $ly0} {
            lappend near $rect
        }
    }

    for {set y $ly0} {$y + $mcon <= $ly1} {incr y} {
        for {set x $lx0} {$x + $mcon <= $lx1} {incr x} {
            if {![covered $near $x $y [expr {$x + $mcon}] [expr {$y + $mcon}]]} {
                continue
            }
            foreach pad $pads {
                lassign $pad ex ey
                set px0 [expr {$x - $ex}]
                set py0 [expr {$y - $ey}]
                set px1 [expr {$x + $mcon + $ex}]
                set py1 [expr {$y + $mcon + $ey}]
                if {$px0 < $bx0 || $py0 < $by0 || $px1 > $bx1 || $py1 > $by1} {
                    continue
                }
                if {[metal_in [expr {$px0 - $spacing}] [expr {$py0 - $spacing}] \
                              [expr {$px1 + $spacing}] [expr {$py1 + $spacing}]]} {
                    continue
                }

                # Confirm by DRC on the painted landing
                set area [list [expr {$px0 - 200}] [expr {$py0 - 200}] \
                               [expr {$px1 + 200}] [expr {$py1 + 200}]]
                set before [faults {*}$area]
                box values $x $y [expr {$x + $mcon}] [expr {$y + $mcon}]
                paint viali
                box values $px0 $py0 $px1 $py1
                paint metal1
                set added [new_faults $before [faults {*}$area]]
                load_cell $path
                if {$added eq ""} {
                    return [list $x $y $ex $ey]
                }
            }
        }
    }
    return ""
}

proc pinaccess::um {values} {
    variable unit
    lmap value $values {format %.3f [expr {$value * $unit}]}
}

# Lines of the report for one cell, and the count of its pins that
# have no free landing
proc pinaccess::check_cell {path} {
    variable mcon
    array set cell [read_mag $path]
    set pins [signal_pins $cell(labels)]
    set name [load_cell $path]
    set lines {}
    set blocked 0
    if {[dict size $pins] == 0} {
        lappend lines "$name: no signal pins"
    }
    dict for {pin shapes} $pins {
        set found ""
        set boxes {}
        foreach shape $shapes {
            lassign $shape layer box
            if {$layer ne "locali"} {
                continue
            }
            lappend boxes [um $box]
            set found [search $path $cell(bbox) $cell(li) $box]
            if {$found ne ""} {
                break
            }
        }
        if {$boxes eq {}} {
            lappend lines "$name $pin: blocked, no label on li1"
            incr blocked
        } elseif {$found eq ""} {
            lappend lines "$name $pin: blocked, no free landing in li1 label [join $boxes {, }]"
            incr blocked
        } else {
            lassign $found x y ex ey
            set pad [um [list [expr {2 * $ex + $mcon}] [expr {2 * $ey + $mcon}]]]
            lappend lines "$name $pin: free, mcon at [join [um [list $x $y]] { }] um, pad [join $pad { x }] um"
        }
    }
    return [list $lines $blocked]
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc pinaccess::main {paths} {
    if {$paths eq {}} {
        puts stderr "pinaccess.tcl: no .mag files given"
        return 2
    }
    if {[tech name] ne "sky130A"} {
        puts stderr "pinaccess.tcl: Magic runs tech '[tech name]', not sky130A; give it the kit's magicrc"
        return 2
    }
    set status 0
    set blocked 0
    set checked 0
    foreach path $paths {
        if {[catch {check_cell $path} result]} {
            puts stderr "pinaccess.tcl: $result"
            set status 2
            continue
        }
        lassign $result lines count
        foreach line $lines {
            puts "pinaccess: $line"
        }
        incr checked [llength [lsearch -all -not $lines {*: no signal pins}]]
        incr blocked $count
    }
    if {$status == 0 && $blocked > 0} {
        set status 1
    }
    puts "pinaccess: [expr {$checked - $blocked}] of $checked signal pins free[expr {$status == 2 ? ", and some cells could not be read" : ""}]"
    return $status
}

set script [file tail [info script]]
set paths [lrange $argv [expr {[lsearch -glob $argv *$script] + 1}] end]
if {[catch {pinaccess::main $paths} status]} {
    puts stderr "pinaccess.tcl: $status\n$::errorInfo"
    set status 2
}
exit $status
