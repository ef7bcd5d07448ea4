# ------------------------------------------------------------------
# template.tcl: row geometry and painting procedures
# ------------------------------------------------------------------

namespace eval axlift {
    namespace export rect
    variable site   0.46
    variable row    2.72
    variable cell   ""
    variable width  0
    variable height 0

    # rails of the kit's unithd rows
    variable rail_half    0.24
    variable li_rail_half 0.085
    variable mcon_pitch   0.46
}

# ------------------------------------------------------------------
# Units and painting
# ------------------------------------------------------------------

# Every coordinate is in um and must fall on the 5 nm grid.
proc axlift::grid {value} {
    set units [expr {round($value * 200.0)}]
    if {abs($units - $value * 200.0) > 1e-6} {
        error "axlift: $value um is off the 5 nm grid in cell $axlift::cell"
    }
    return $units
}

proc axlift::box {x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "axlift: empty box $x0 $y0 $x1 $y1 in cell $axlift::cell"
    }
    set coords {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend coords [grid $value]
    }
    magic::box values {*}$coords
}

# Magic paints an unknown layer as nothing, with only a message, so the
# name is checked first.
proc axlift::layer {name} {
    if {[magic::tech layers $name] eq ""} {
        error "axlift: unknown layer '$name' in cell $axlift::cell (technology [magic::tech name])"
    }
    return $name
}

proc axlift::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    magic::paint [layer $layer]
    cut $layer $x0 $y0 $x1 $y1
}

# Every contact cut of the cell, as {LEF-layer x0 y0 x1 y1} in um. Magic
# draws a via1 with its 0.055 um enclosure, and an mcon as its cut.
proc axlift::cut {layer x0 y0 x1 y1} {
    variable cuts
    switch -- $layer {
        viali {
            lappend cuts [list mcon $x0 $y0 $x1 $y1]
        }
        via1 {
            set e 0.055
            lappend cuts [list via {*}[lmap v [list [expr {$x0 + $e}] [expr {$y0 + $e}] \
                [expr {$x1 - $e}] [expr {$y1 - $e}]] {format %.3f $v}]]
        }
    }
}

# ------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------

# Poly contact with its poly pad (0.05 enclosure along x, 0.08 along y)
# and an li pad (0.08 enclosure along x).
proc axlift::polycontact {x0 y0} {
    set x1 [expr {$x0 + 0.17}]
    set y1 [expr {$y0 + 0.17}]
    rect poly     [expr {$x0 - 0.05}] [expr {$y0 - 0.08}] \
                   [expr {$x1 + 0.05}] [expr {$y1 + 0.08}]
    rect polycont $x0 $y0 $x1 $y1
    rect li       [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
}

# mcon with met1 (0.06 enclosure along y, 0.03 along x)
proc axlift::mcon {x0 y0 {met1_x 0.03} {met1_y 0.06}} {
    set x1 [expr {$x0 + 0.17}]
    set y1 [expr {$y0 + 0.17}]
    rect viali $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - $met1_x}] [expr {$y0 - $met1_y}] \
                 [expr {$x1 + $met1_x}] [expr {$y1 + $met1_y}]
}

# via1 as Magic draws it (cut plus its 0.055 um enclosure), with met1
# and met2 grown a further 0.03 um along y
proc axlift::via1 {x0 y0} {
    set x1 [expr {$x0 + 0.26}]
    set y1 [expr {$y0 + 0.26}]
    rect via1   $x0 $y0 $x1 $y1
    rect metal1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect metal2 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
}

# ------------------------------------------------------------------
# Cell frame
# ------------------------------------------------------------------

proc axlift::begin {name sites rows order} {
    variable cell   $name
    variable port_order $order
    variable port_labels {}
    variable hints {}
    variable cuts {}
    variable width  [expr {$sites * $axlift::site}]
    variable height [expr {$rows * $axlift::row}]
    drc off

    # The kit's standard-cell devices are locked types in Magic; they
    # carry the areaid.standardc marker and the rules of the kit's cells.
    foreach device {scnfet scpfet scpfethvt} {
        tech unlock $device
    }
    load $name -silent
    select top cell
    snap internal
}

# Rail at height y on met1, with li beneath and one mcon a site.  The
# li rail may be cut where a signal crosses it (gaps as {x0 x1}).
proc axlift::rail {y {gaps {}}} {
    variable width
    variable rail_half
    variable li_rail_half
    rect metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]

    set segments [list [list 0 $width]]
    foreach gap $gaps {
        lassign $gap gx0 gx1
        set next {}
        foreach segment $segments {
            lassign $segment sx0 sx1
            if {$gx1 <= $sx0 || $gx0 >= $sx1} {
                lappend next $segment
                continue
            }
            if {$gx0 > $sx0} { lappend next [list $sx0 $gx0] }
            if {$gx1 < $sx1} { lappend next [list $gx1 $sx1] }
        }
        set segments $next
    }
    foreach segment $segments {
        lassign $segment sx0 sx1
        rect li $sx0 [expr {$y - $li_rail_half}] $sx1 [expr {$y + $li_rail_half}]
        for {set x 0.145} {$x + 0.17 <= $sx1 + 1e-9} {set x [expr {$x + $axlift::mcon_pitch}]} {
            if {$x >= $sx0 - 1e-9} {
                rect viali $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
            }
        }
    }
}

# ------------------------------------------------------------------
# Implant and marker bands
# ------------------------------------------------------------------

# Magic grows implants around each device only.  The kit's cells carry
# bands to their edges instead, so that rows abut with no implant gap;
# these bands go into the GDS as Magic mask hints.
proc axlift::band {layer x0 y0 x1 y1} {
    variable hints
    foreach value [list $x0 $y0 $x1 $y1] {
        dict lappend hints $layer [grid $value]
    }
}

# ------------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------------

# Labels are recorded first and made ports in the order given to begin,
# which is the order of the schematic's .subckt line.  A label box must
# hold no other label.
proc axlift::port {name layer x0 y0 x1 y1 class use {shape ""}} {
    variable port_order
    variable port_labels
    if {[lsearch -exact $port_order $name] < 0} {
        error "axlift: port $name is not in the port order of $axlift::cell"
    }
    lappend port_labels [list $name $layer $x0 $y0 $x1 $y1 $class $use $shape]
}

proc axlift::make_ports {} {
    variable port_order
    variable port_labels
    foreach name $port_order {
        set found 0
        foreach record $port_labels {
            lassign $record label layer x0 y0 x1 y1 class use shape
            if {$label ne $name} {
                continue
            }
            box $x0 $y0 $x1 $y1
            magic::label $name c [layer $layer]

            # Magic makes a port of the one label under the box, so the
            # box shrinks to the label's lower-left corner.
            box $x0 $y0 [expr {$x0 + 0.01}] [expr {$y0 + 0.01}]
            magic::port make
            magic::port class $class
            magic::port use $use
            if {$shape ne ""} {
                magic::port shape $shape
            }
            set found 1
        }
        if {!$found} {
            error "axlift: port $name of $axlift::cell has no label"
        }
    }
}

# ------------------------------------------------------------------
# Writing the views
# ------------------------------------------------------------------

proc axlift::finish {outdir class site} {
    variable cell
    variable width
    variable height
    set w [grid $width]
    set h [grid $height]
    make_ports
    property FIXED_BBOX "0 0 $w $h"
    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y R90"

    foreach sub {mag gds lef} {
        file mkdir [file join $outdir $sub]
    }
    select top cell
    set start [pwd]
    cd [file join $outdir mag]
    magic::save $cell
    cd $start

    # Mask hints set by the property command reached the GDS only in part
    # (Magic 8.3.629), so they are written into the .mag and the cell is
    # read back from it, as the kit's own cells carry them.
    set mag [file normalize [file join $outdir mag $cell.mag]]
    add_hints $mag
    load axlift_scratch -silent
    cellname delete $cell
    load $mag -silent
    select top cell
    gds write [file join $outdir gds $cell.gds]
    # Without -hide, as the kit's LEF is: -hide covers the inner metal 1
    # with one obstruction, and the router then found no access to A.
    set lef [file join $outdir lef $cell.lef]
    lef write $lef
    add_cut_obstructions $lef
    header $lef "# $cell.lef: written by Magic lef write from cells/$cell.tcl, with the cells' cuts added as obstructions"
}

# Magic's LEF holds no cut layer, so a router that reaches a pin on li
# drops its own mcon without seeing the cell's. In the routed block one
# landed 0.05 um from an inner mcon of lsdff_1's CLK (mcon.2). Every cut
# of the cell is therefore added to its obstructions.
proc axlift::add_cut_obstructions {path} {
    variable cell
    variable cuts
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach layer {mcon via} {
        set rects [lsort -unique [lmap c $cuts {
            if {[lindex $c 0] ne $layer} continue
            format "        RECT %.3f %.3f %.3f %.3f ;" {*}[lrange $c 1 end]
        }]]
        if {[llength $rects]} {
            lappend lines "      LAYER $layer ;" {*}$rects
        }
    }
    if {![llength $lines]} {
        return
    }
    set block [join $lines \n]
    set close "\n  END\nEND $cell\n"
    if {[string first "\n  OBS\n" $text] >= 0 && [string first $close $text] >= 0} {
        set at [string last $close $text]
        set text "[string range $text 0 $at]$block$close[string range $text [expr {$at + [string length $close]}] end]"
    } elseif {[string first "\nEND $cell\n" $text] >= 0} {
        set at [string last "\nEND $cell\n" $text]
        set tail [string range $text [expr {$at + [string length "\nEND $cell\n"]}] end]
        set text "[string range $text 0 $at]  OBS\n$block\n  END\nEND $cell\n$tail"
    } else {
        error "axlift: the LEF of $cell has no END $cell"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc axlift::add_hints {mag} {
    variable hints
    set channel [open $mag r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel

    set text {}
    foreach line $lines {
        if {[regexp {^string MASKHINTS_} $line]} {
            continue
        }
        if {$line eq "<< end >>"} {
            dict for {layer values} $hints {
                lappend text "string MASKHINTS_$layer [join $values " "]"
            }
        }
        lappend text $line
    }
    set channel [open $mag w]
    puts $channel [join $text "\n"]
    close $channel
}

# Generated views carry a first line that names their generator.
proc axlift::header {path line} {
    set channel [open $path r]
    set body [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel $line
    puts -nonewline $channel $body
    close $channel
}
