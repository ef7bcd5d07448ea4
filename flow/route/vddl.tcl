# ------------------------------------------------------------------
# vddl.tcl: met2-to-met3 vias where VDDL straps cross tracks
# ------------------------------------------------------------------

# Sourced by route.tcl in OpenROAD and by the tests in tclsh.  Every
# length is in database units.

namespace eval vddl {}

# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

# tracks: {name x0 y0 x1 y1} for each cell's VDDL met2 track
# straps: {x0 y0 x1 y1} for each VDDL met3 strap
# via:    dict of the via's cut, met2 and met3 sizes, each {width height}
# grid:   the manufacturing grid
#
# Returns {name x y} for each via, centred on its track and strap.  A
# strap that touches a track without holding a whole via on it is an
# error, and so is a track that no strap crosses.
proc vddl::crossings {tracks straps via {grid 5}} {
    foreach layer {cut met2 met3} {
        if {![dict exists $via $layer]} {
            error "via has no $layer size"
        }
        lassign [dict get $via $layer] width height
        if {![string is integer -strict $width] || ![string is integer -strict $height]
                || $width <= 0 || $height <= 0} {
            error "via $layer size '[dict get $via $layer]' is not two positive integers"
        }
        set half($layer,x) [expr {$width / 2.0}]
        set half($layer,y) [expr {$height / 2.0}]
    }
    foreach strap $straps {
        box $strap strap
    }

    set vias {}
    foreach track $tracks {
        set name [lindex $track 0]
        lassign [box [lrange $track 1 end] "track $name"] tx0 ty0 tx1 ty1
        set found 0
        foreach strap $straps {
            lassign $strap sx0 sy0 sx1 sy1
            if {$sx1 <= $tx0 || $sx0 >= $tx1 || $sy1 <= $ty0 || $sy0 >= $ty1} {
                continue
            }
            set x [expr {($tx0 + $tx1) / 2}]
            set y [expr {($sy0 + $sy1) / 2}]
            set where "strap $sx0 $sy0 $sx1 $sy1 on track $name"
            if {($tx0 + $tx1) % (2 * $grid) != 0 || ($sy0 + $sy1) % (2 * $grid) != 0} {
                error "$where: the via centre falls off the $grid grid"
            }
            if {$tx1 - $tx0 < 2 * $half(cut,x)} {
                error "$where: the track is narrower than the via cut"
            }
            if {$sx0 > $x - $half(met3,x) || $sx1 < $x + $half(met3,x)} {
                error "$where: the strap ends on the track"
            }
            if {$sy1 - $sy0 < 2 * $half(met3,y)} {
                error "$where: the strap is thinner than the via's met3"
            }
            if {$ty0 > $y - $half(met2,y) || $ty1 < $y + $half(met2,y)} {
                error "$where: the via's met2 would pass the end of the track"
            }
            lappend vias [list $name $x $y]
            set found 1
        }
        if {!$found} {
            error "track $name $tx0 $ty0 $tx1 $ty1: no strap crosses it"
        }
    }
    return $vias
}

# A rectangle as four integers, lower left first
proc vddl::box {values what} {
    if {[llength $values] != 4} {
        error "$what: '$values' is not four coordinates"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$what: '$values' holds a coordinate that is not an integer"
        }
    }
    lassign $values x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$what: '$values' is empty"
    }
    return $values
}

# ------------------------------------------------------------------
# Database
# ------------------------------------------------------------------

# Drops a via of tech via via_name wherever a met3 strap of net crosses
# a cell's met2 pin of the same name, and returns how many.  Runs in
# OpenROAD on a placed block whose grid is built.
proc vddl::drop {block net_name via_name} {
    set net [$block findNet $net_name]
    if {$net eq "NULL"} {
        error "the block has no net $net_name"
    }
    set tech [[$block getDb] getTech]
    set via [$tech findVia $via_name]
    if {$via eq "NULL"} {
        error "the technology has no via $via_name"
    }

    # Via sizes from its boxes
    set sizes [dict create]
    foreach box [$via getBoxes] {
        set layer [$box getTechLayer]
        set width  [expr {[$box xMax] - [$box xMin]}]
        set height [expr {[$box yMax] - [$box yMin]}]
        switch -- [$layer getType] {
            CUT     { dict set sizes cut [list $width $height] }
            ROUTING { dict set sizes [$layer getName] [list $width $height] }
        }
    }

    set tracks [tracks $block $net_name]

    # Straps of the net
    set straps {}
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia] || [[$box getTechLayer] getName] ne "met3"} {
                continue
            }
            lappend straps [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }

    set grid [$tech getManufacturingGrid]
    set vias [crossings $tracks $straps $sizes $grid]
    set wire [odb::dbSWire_create $net ROUTED]
    foreach placed $vias {
        lassign $placed name x y
        odb::dbSBox_create $wire $via $x $y STRIPE
    }
    return [llength $vias]
}

# Met2 shapes of every instance pin named net_name, as tracks
proc vddl::tracks {block net_name} {
    set tracks {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set mterm  [$master findMTerm $net_name]
        if {$mterm eq "NULL"} {
            continue
        }
        set bbox   [$inst getBBox]
        set placed [list [$inst getOrient] [$bbox xMin] [$bbox yMin] \
            [$master getWidth] [$master getHeight]]
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[[$box getTechLayer] getName] ne "met2"} {
                    continue
                }
                set rect [place $placed [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                lappend tracks [list [$inst getName] {*}$rect]
            }
        }
    }
    return $tracks
}

# Met2 obstructions over the tracks, widened by margin um on each
# side, so that the grid generator keeps its rail via stacks off them.
# It does not see instance pins, and a VPWR or VGND stack there would
# short the rail to VDDL.  Returns the obstructions.
proc vddl::guard {block tracks margin} {
    set layer  [[[$block getDb] getTech] findLayer met2]
    set margin [expr {round($margin * [$block getDbUnitsPerMicron])}]
    set guards {}
    foreach track $tracks {
        lassign $track name x0 y0 x1 y1
        lappend guards [odb::dbObstruction_create $block $layer \
            [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
            [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    }
    return $guards
}

proc vddl::unguard {guards} {
    foreach guard $guards {
        odb::dbObstruction_destroy $guard
    }
}

# A master's rectangle in the block, for an instance placed as
# {orient x y width height}, x and y being its lower left corner
proc vddl::place {placed x0 y0 x1 y1} {
    lassign $placed orient x y width height
    switch -- $orient {
        R0   { list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}] }
        MX   { list [expr {$x + $x0}] [expr {$y + $height - $y1}] [expr {$x + $x1}] [expr {$y + $height - $y0}] }
        MY   { list [expr {$x + $width - $x1}] [expr {$y + $y0}] [expr {$x + $width - $x0}] [expr {$y + $y1}] }
        R180 { list [expr {$x + $width - $x1}] [expr {$y + $height - $y1}] [expr {$x + $width - $x0}] [expr {$y + $height - $y0}] }
        default { error "orientation $orient is not one of a row cell" }
    }
}
