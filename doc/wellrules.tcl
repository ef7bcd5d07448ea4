#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# wellrules.tcl: n-well rule table from the kit's KLayout decks
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Wanted rules
# ------------------------------------------------------------------

# The well side says which operand must be the nwell layer: the
# checked layer itself, or the layer it is measured against.

#   rule        checks               well side  constrains
set wanted {
    nwell.1     {width}              layer      "Width of the island n-well"
    nwell.2a    {space isolated}     layer      "Island to any other n-well, the VPWR wells of the cell and its neighbours included"
    difftap.8   {enclosing}          layer      "Island edge around the p+ diffusion of its pfets"
    difftap.9   {separation}         other      "N+ diffusion of any nfet to the island edge"
    difftap.10  {enclosing}          layer      "Island edge around its own n+ tap"
    difftap.11  {separation}         other      "P+ substrate tap to the island edge"
}

set rules [dict create]
foreach {name checks side constrains} $wanted {
    dict set rules $name [list $checks $side]
}

# ------------------------------------------------------------------
# Deck line forms
# ------------------------------------------------------------------

# Only these two forms are read. Any other line that names a wanted
# rule is refused, so a rewritten deck cannot slip a value past.
set layerExpr  {[A-Za-z_][A-Za-z0-9_.()]*}
set singleForm "^($layerExpr)\\.(width|space|isolated)\\((\[^,()\]*), euclidian\\)\\.output\\(\"(\[^\"\]*)\", \"(\[^\"\]*)\"\\)\$"
set pairForm   "^($layerExpr)\\.(separation|enclosing)\\(($layerExpr), (\[^,()\]*), euclidian\\)\\.output\\(\"(\[^\"\]*)\", \"(\[^\"\]*)\"\\)\$"
set numberForm {^[0-9]+(\.[0-9]+)?$}
set messageForm {^(\S+) : (.+) : ([0-9]+(?:\.[0-9]+)?)um$}

proc fail {message} {
    puts stderr "wellrules: $message"
    exit 1
}

# ------------------------------------------------------------------
# One rule line
# ------------------------------------------------------------------

proc parseRule {name text where} {
    global rules singleForm pairForm numberForm messageForm

    set other ""
    if {(![regexp $singleForm $text -> layer check value output message]
            && ![regexp $pairForm $text -> layer check other value output message])
            || $output ne $name} {
        fail "$where: $name is written in a form this script does not read: $text"
    }

    if {![regexp $numberForm $value]} {
        fail "$where: value '$value' of $name is not a number"
    }
    if {$value == 0} {
        fail "$where: value of $name is zero"
    }

    lassign [dict get $rules $name] checks side
    if {$check ni $checks} {
        fail "$where: $name is a $check check, expected [join $checks { or }]"
    }
    set wellOperand [expr {$side eq "layer" ? $layer : $other}]
    if {$wellOperand ne "nwell"} {
        fail "$where: $name measures '$wellOperand' where the nwell layer is expected"
    }

    if {![regexp $messageForm $message -> messageName description stated]} {
        fail "$where: message of $name is not of the form '$name : text : VALUEum': $message"
    }
    if {$messageName ne $name} {
        fail "$where: message of $name names $messageName"
    }
    if {$stated != $value} {
        fail "$where: $name checks $value but its message states ${stated}um"
    }

    set call "$layer.$check"
    if {$other ne ""} {
        append call "($other)"
    }
    return [dict create value $value call $call]
}

# ------------------------------------------------------------------
# One deck
# ------------------------------------------------------------------

proc readDeck {path} {
    global wanted

    if {![file isfile $path]} {
        fail "deck not found: $path"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set content [read $channel]
        close $channel
    } problem]} {
        fail "cannot read deck $path: $problem"
    }

    set deck [file tail $path]
    set found [dict create]
    set number 0
    foreach line [split $content \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        foreach {name checks side constrains} $wanted {
            if {[string first "\"$name\"" $text] < 0 && [string first "'$name'" $text] < 0} {
                continue
            }
            if {[dict exists $found $name]} {
                set first [dict get $found $name line]
                fail "$name is written twice in $deck (lines $first and $number)"
            }
            set rule [parseRule $name $text "$deck line $number"]
            dict set rule deck $deck
            dict set rule line $number
            dict set found $name $rule
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

proc merge {decks} {
    global wanted

    set perDeck {}
    foreach path $decks {
        lappend perDeck [readDeck $path]
    }

    set rows {}
    foreach {name checks side constrains} $wanted {
        set sources {}
        foreach found $perDeck {
            if {[dict exists $found $name]} {
                lappend sources [dict get $found $name]
            }
        }
        if {[llength $sources] == 0} {
            set names [lmap path $decks {file tail $path}]
            fail "$name is in none of the decks: [join $names {, }]"
        }
        set first [lindex $sources 0]
        foreach source [lrange $sources 1 end] {
            if {[dict get $source value] != [dict get $first value]} {
                fail "$name differs between decks:\
                    [dict get $first value] in [dict get $first deck] line [dict get $first line],\
                    [dict get $source value] in [dict get $source deck] line [dict get $source line]"
            }
        }
        lappend rows [list $name $constrains [dict get $first value] $sources]
    }
    return $rows
}

proc render {decks rows} {
    set names [lmap path $decks {file tail $path}]
    set text ".. Generated by doc/wellrules.tcl from the KLayout decks [join $names { and }]. Rebuild it rather than edit it.\n\n"
    append text ".. list-table::\n"
    append text "   :header-rows: 1\n"
    append text "   :widths: 12 42 10 36\n\n"
    append text "   * - Rule\n"
    append text "     - Constrains\n"
    append text "     - Value (um)\n"
    append text "     - Deck check\n"
    foreach row $rows {
        lassign $row name constrains value sources
        append text "   * - $name\n"
        append text "     - $constrains\n"
        append text "     - $value\n"
        set lead "     - "
        foreach source $sources {
            append text "$lead| ``[dict get $source call]`` in [dict get $source deck] line [dict get $source line]\n"
            set lead "       "
        }
    }
    return $text
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc main {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh doc/wellrules.tcl DECK ?DECK ...? OUT"
    }
    set decks [lrange $arguments 0 end-1]
    set out   [lindex $arguments end]

    # A forgotten OUT would make the last deck the output.
    if {[file extension $out] ne ".rst"} {
        fail "output must be an .rst file: $out"
    }

    set text [render $decks [merge $decks]]

    # Write beside OUT and rename, so a failed write leaves no partial table.
    set temporary "$out.[pid].tmp"
    if {[catch {
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $out
    } problem]} {
        catch {file delete $temporary}
        fail "cannot write $out: $problem"
    }
}

if {[catch {main $argv} problem]} {
    fail "internal error: $problem"
}
