#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# timing.tcl: typical delay and pin capacitance table from Liberty
# ------------------------------------------------------------------

# Run from anywhere:
#   tclsh doc/timing.tcl LIBERTY OUT.rst

# The Liberty reader and the middle-entry rule are the ones of the
# Verilog specify blocks, so the table and the models agree.
source [file join [file dirname [file normalize [info script]]] .. verilog specify.tcl]

namespace eval timing {
    variable generator doc/timing.tcl
    variable farads {ff 1e-15 pf 1e-12 nf 1e-9}

    # Delay arcs are tabulated, constraint arcs are left out, and any
    # other timing type stops the run.
    variable delayTypes {combinational rising_edge falling_edge}
    variable constraintTypes {
        setup_rising setup_falling hold_rising hold_falling
        recovery_rising recovery_falling removal_rising removal_falling
        min_pulse_width minimum_period
        nochange_high_high nochange_high_low nochange_low_high nochange_low_low
        skew_rising skew_falling
        non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling
    }
}

# ------------------------------------------------------------------
# Units
# ------------------------------------------------------------------

# Farads in one capacitive_load_unit, written (1, "pf") and the like
proc timing::capacitanceUnit {library} {
    variable farads
    set name [specify::named $library]
    set unit [specify::attribute $library capacitive_load_unit]
    if {$unit eq ""} {
        error "library $name states no capacitive_load_unit"
    }
    lassign $unit count prefix
    set prefix [string tolower $prefix]
    if {[llength $unit] != 2 || ![string is double -strict $count] || $count <= 0
            || ![dict exists $farads $prefix]} {
        error "capacitive_load_unit ([join $unit {, }]) of $name is not read"
    }
    expr {$count * [dict get $farads $prefix]}
}

# ------------------------------------------------------------------
# Typical point
# ------------------------------------------------------------------

# The slew and load of a delay table's middle entry, in the library's
# units. The template says which index is the slew, so a table whose
# indices are swapped still names its point correctly.
proc timing::point {library table what} {
    set where "$what, line [dict get $table line]"
    set template [specify::named $table]
    set templates [lmap group [specify::children $library lu_table_template] {
        if {[specify::named $group] ne $template} continue
        set group
    }]
    if {[llength $templates] == 0} {
        error "$where: no lu_table_template $template"
    }
    set templateGroup [lindex $templates 0]

    set point [dict create]
    foreach index {index_1 index_2} variable {variable_1 variable_2} {
        set kind [specify::attribute $templateGroup $variable]
        switch -- $kind {
            input_net_transition         { set name slew }
            total_output_net_capacitance { set name load }
            default {
                error "$where: $variable of template $template is '$kind', not the input slew or output load"
            }
        }
        if {[dict exists $point $name]} {
            error "$where: template $template indexes $kind twice"
        }
        if {[dict exists $table attributes $index]} {
            set text [lindex [dict get $table attributes $index] 0]
        } else {
            set text [specify::templateIndex $library $template $index $where]
        }
        if {[llength $text] != 1} {
            error "$where: $index holds [llength $text] strings, not one"
        }
        set values [specify::numbers [lindex $text 0] "$where, $index"]
        if {[llength $values] == 0} {
            error "$where: $index is empty"
        }
        dict set point $name [lindex $values [specify::middle [llength $values]]]
        dict set point ${name}Position [expr {[specify::middle [llength $values]] + 1}]
        dict set point ${name}Count [llength $values]
    }
    return $point
}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

proc timing::number {text what} {
    if {![regexp $::specify::number $text]} {
        error "$what: '$text' is no number"
    }
    expr {double($text)}
}

# One row per delay arc, each with the capacitance of its input pin,
# and one row for an input that starts no delay arc
proc timing::cellRows {library cell timeUnit capacitanceUnit pointName} {
    variable delayTypes
    variable constraintTypes
    upvar 1 $pointName point
    set cellName [specify::named $cell]
    foreach type {bus bundle} {
        if {[llength [specify::children $cell $type]]} {
            error "cell $cellName has a $type group, which is not read"
        }
    }

    set inputs {}
    set capacitances [dict create]
    set arcs [dict create]
    foreach pin [specify::children $cell pin] {
        set pinName [specify::named $pin]
        set direction [specify::attribute $pin direction]
        if {$direction eq "input"} {
            set text [specify::attribute $pin capacitance]
            if {$text eq ""} {
                error "$cellName, input $pinName: no capacitance"
            }
            set value [number $text "$cellName, input $pinName, capacitance"]
            if {$value <= 0} {
                error "$cellName, input $pinName: capacitance $text is not positive"
            }
            lappend inputs $pinName
            dict set capacitances $pinName [expr {$value * $capacitanceUnit / 1e-15}]
        }

        foreach timing [specify::children $pin timing] {
            set line [dict get $timing line]
            set related [specify::attribute $timing related_pin]
            if {$related eq ""} {
                error "$cellName, pin $pinName: the timing group at line $line has no related_pin"
            }
            set type [specify::attribute $timing timing_type combinational]
            if {$type in $constraintTypes} {
                continue
            }
            if {$type ni $delayTypes} {
                error "$cellName, pin $pinName: timing_type $type at line $line is not read"
            }
            set when [specify::attribute $timing when]

            set tables [dict create]
            foreach table [dict get $timing groups] {
                dict set tables [dict get $table type] $table
            }
            foreach from $related {
                set what "$cellName, arc from $from to $pinName"
                set delays {}
                foreach tableType {cell_rise cell_fall} {
                    if {![dict exists $tables $tableType]} {
                        error "$what: no $tableType"
                    }
                    set table [dict get $tables $tableType]
                    set value [specify::entry $library $table "$what, $tableType"]
                    lappend delays [expr {$value * $timeUnit / 1e-9}]

                    # Every table must share one typical point
                    set here [point $library $table "$what, $tableType"]
                    if {![dict exists $point slew]} {
                        set point $here
                        dict set point from "$what, $tableType"
                    }
                    foreach name {slew load} {
                        if {[dict get $here $name] != [dict get $point $name]} {
                            error "$what, $tableType: the middle $name is [dict get $here $name],\
                                and [dict get $point from] has [dict get $point $name]"
                        }
                    }
                }

                set arc "$from to $pinName"
                switch -- $type {
                    rising_edge  { set arc "$from rise to $pinName" }
                    falling_edge { set arc "$from fall to $pinName" }
                }
                if {$when ne ""} {
                    append arc " when $when"
                }
                dict lappend arcs $from [list $arc {*}$delays]
            }
        }
    }

    set rows {}
    foreach input $inputs {
        set capacitance [dict get $capacitances $input]
        if {![dict exists $arcs $input]} {
            lappend rows [list $cellName "$input, no delay arc" {} {} $capacitance]
            continue
        }
        foreach arc [dict get $arcs $input] {
            lappend rows [list $cellName {*}$arc $capacitance]
        }
        dict unset arcs $input
    }
    dict for {from found} $arcs {
        error "$cellName: an arc starts at $from, which is not an input pin"
    }
    return $rows
}

proc timing::rows {library} {
    set name [specify::named $library]
    set timeText [specify::attribute $library time_unit]
    if {$timeText eq ""} {
        error "library $name states no time_unit"
    }
    set timeUnit [specify::unitSeconds $timeText "time_unit of $name"]
    set capacitanceUnit [capacitanceUnit $library]

    set cells [specify::children $library cell]
    if {![llength $cells]} {
        error "library $name holds no cell"
    }
    set point [dict create]
    set rows {}
    set seen {}
    foreach cell $cells {
        set cellName [specify::named $cell]
        if {$cellName in $seen} {
            error "library $name holds cell $cellName twice"
        }
        lappend seen $cellName
        lappend rows {*}[cellRows $library $cell $timeUnit $capacitanceUnit point]
    }
    if {![dict exists $point slew]} {
        error "library $name holds no delay arc"
    }
    dict set point slew [expr {[dict get $point slew] * $timeUnit / 1e-9}]
    dict set point load [expr {[dict get $point load] * $capacitanceUnit / 1e-15}]
    list $rows $point
}

# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

# Words of a paragraph on lines of at most 76 characters
proc timing::wrap {paragraph} {
    set text ""
    set line ""
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            append text $line \n
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        append text $line \n
    }
    return $text
}

proc timing::render {path library rows point} {
    variable generator
    set name [specify::named $library]
    set slew [format %.3f [dict get $point slew]]
    set load [format %.2f [dict get $point load]]
    set position "entry [dict get $point slewPosition] of [dict get $point slewCount] in the slew index\
        and entry [dict get $point loadPosition] of [dict get $point loadCount] in the load index"

    set text ".. Generated by $generator from the Liberty [file tail $path]. Rebuild it rather than edit it.\n\n"
    append text [wrap "The typical delays below are read from the Liberty of $name at\
        an input slew of $slew ns and a load of $load fF, which is $position\
        of each table. Rise and fall name the edge of the output, and the\
        capacitance is that of the arc's input pin."]
    append text "\n"
    append text ".. list-table::\n"
    append text "   :header-rows: 1\n"
    append text "   :widths: 22 30 14 14 20\n\n"
    append text "   * - Cell\n"
    append text "     - Arc\n"
    append text "     - Rise (ns)\n"
    append text "     - Fall (ns)\n"
    append text "     - Input capacitance (fF)\n"
    foreach row $rows {
        lassign $row cell arc rise fall capacitance
        append text "   * - $cell\n"
        append text "     - $arc\n"
        foreach delay [list $rise $fall] {
            if {$delay eq ""} {
                append text "     -\n"
            } else {
                append text "     - [format %.3f $delay]\n"
            }
        }
        append text "     - [format %.2f $capacitance]\n"
    }
    return $text
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc timing::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh doc/timing.tcl LIBERTY OUT.rst"
    }
    lassign $arguments path out
    if {[file extension $out] ne ".rst"} {
        error "output must be an .rst file: $out"
    }

    # A failed run leaves no table, so a stale one is never taken for
    # a fresh build
    file delete $out

    set library [specify::parse $path]
    lassign [rows $library] rows point
    set text [render $path $library $rows $point]

    set partial "$out.[pid].tmp"
    try {
        set channel [open $partial w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $out
    } on error {message} {
        catch {file delete $partial}
        error "cannot write $out: $message"
    }
    puts "timing.tcl: wrote $out, [llength $rows] rows"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {timing::main $::argv} message]} {
        puts stderr "timing.tcl: $message"
        exit 1
    }
}
