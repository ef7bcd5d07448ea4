# ------------------------------------------------------------------
# stack.tcl: how island cells sit among kit cells
# ------------------------------------------------------------------

# Sourced by route.tcl in OpenROAD and by the tests in tclsh.  Every
# length is in database units.

namespace eval stack {
    # Least count of each arrangement the block must show
    variable least {
        rows    3
        stacked 1
        flipped 1
        upright 1
        beside  1
    }
}

# ------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------

# cells: {name kind orient x0 y0 x1 y1}, kind being island, kit,
# filler or other.  Returns a dict of
#   rows     double rows that hold an island cell
#   stacked  pairs of island cells one on the other
#   flipped  island cells placed MX (FS in DEF)
#   upright  island cells placed R0 (N in DEF)
#   beside   island cells that abut a kit cell, other than a filler, on the left or right
proc stack::count {cells} {
    set islands {}
    set kits {}
    foreach cell $cells {
        if {[llength $cell] != 7} {
            error "'$cell' is not {name kind orient x0 y0 x1 y1}"
        }
        lassign $cell name kind orient x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is integer -strict $value]} {
                error "cell $name: '$value' is not an integer coordinate"
            }
        }
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "cell $name: empty box $x0 $y0 $x1 $y1"
        }
        switch -- $kind {
            island  { lappend islands $cell }
            kit     { lappend kits $cell }
            filler  -
            other   {}
            default { error "cell $name: kind '$kind' is not island, kit, filler or other" }
        }
    }

    set counts [dict create rows 0 stacked 0 flipped 0 upright 0 beside 0]
    set bottoms {}
    foreach cell $islands {
        lassign $cell name kind orient x0 y0 x1 y1
        lappend bottoms $y0
        switch -- $orient {
            MX      { dict incr counts flipped }
            R0      { dict incr counts upright }
            default { error "island cell $name is placed $orient" }
        }
        foreach other $islands {
            lassign $other - - - ox0 oy0 ox1 oy1
            if {$oy0 == $y1 && $ox0 < $x1 && $ox1 > $x0} {
                dict incr counts stacked
            }
        }
        foreach other $kits {
            lassign $other - - - ox0 oy0 ox1 oy1
            if {($ox1 == $x0 || $ox0 == $x1) && $oy0 >= $y0 && $oy1 <= $y1} {
                dict incr counts beside
                break
            }
        }
    }
    dict set counts rows [llength [lsort -unique -integer $bottoms]]
    return $counts
}

# Errors unless every count reaches its least
proc stack::judge {counts} {
    variable least
    set short {}
    dict for {key value} $least {
        if {![dict exists $counts $key]} {
            error "no count of $key"
        }
        if {[dict get $counts $key] < $value} {
            lappend short "$key [dict get $counts $key] (at least $value)"
        }
    }
    if {[llength $short]} {
        error "island cells: [join $short {, }]"
    }
}

# ------------------------------------------------------------------
# Database
# ------------------------------------------------------------------

# Every placed instance, as count takes them.  An island cell is one
# with a VDDL pin, and a filler is a kit cell named fill.
proc stack::cells {block {prefix sky130_fd_sc_hd__}} {
    set cells {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set box    [$inst getBBox]
        if {[$master findMTerm VDDL] ne "NULL"} {
            set kind island
        } elseif {![string match $prefix* [$master getName]]} {
            set kind other
        } elseif {[string match ${prefix}fill_* [$master getName]]} {
            set kind filler
        } else {
            set kind kit
        }
        lappend cells [list [$inst getName] $kind [$inst getOrient] \
            [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
    return $cells
}
