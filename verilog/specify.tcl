#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# specify.tcl: Verilog specify blocks from the tt Liberty
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh verilog/specify.tcl ?-liberty FILE? ?-source DIR? ?-out DIR? ?CELL ...?

namespace eval specify {
    variable defaults {
        -liberty build/lib/axlift__tt_025C_1v80.lib
        -source  verilog
        -out     build/verilog
    }
    variable generator verilog/specify.tcl
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable seconds {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
}

# ------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------

# Tokens as {kind text line}, kind one of word string punct
proc specify::tokens {text path} {
    set tokens {}
    set line 1
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {[regexp -start $index {\A\s+} $text run]} {
            incr line [regexp -all {\n} $run]
            incr index [string length $run]
        } elseif {[string range $text $index $index+1] eq "/*"} {
            set close [string first "*/" $text [expr {$index + 2}]]
            if {$close < 0} {
                error "$path:$line: comment that never ends"
            }
            incr line [regexp -all {\n} [string range $text $index $close]]
            set index [expr {$close + 2}]
        } elseif {[regexp -start $index {\A\\\r?\n} $text run]} {
            incr line
            incr index [string length $run]
        } elseif {$char eq "\""} {
            if {![regexp -start $index {\A"((?:[^"\\\n]|\\.)*)"} $text run value]} {
                error "$path:$line: string that never ends"
            }
            lappend tokens [list string $value $line]
            incr line [regexp -all {\n} $run]
            incr index [string length $run]
        } elseif {[string first $char "()\{\}:;,"] >= 0} {
            lappend tokens [list punct $char $line]
            incr index
        } elseif {[regexp -start $index {\A[^\s(){}:;,"\\]+} $text run]} {
            lappend tokens [list word $run $line]
            incr index [string length $run]
        } else {
            error "$path:$line: stray '$char'"
        }
    }
    return $tokens
}

# A group is a dict: type args line attributes groups. Each attribute
# maps to {value line}; a complex one's value is its argument list.
proc specify::parse {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tokens [tokens $text $path]
    set position 0
    set groups [statements $tokens position $path 1]
    if {$position < [llength $tokens]} {
        error "$path:[lindex $tokens $position 2]: '[lindex $tokens $position 1]' after the end of the library"
    }
    set libraries [lmap group $groups {
        if {[dict get $group type] ne "library"} continue
        set group
    }]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

proc specify::take {tokens positionName path {wanted {}}} {
    upvar 1 $positionName position
    if {$position >= [llength $tokens]} {
        set last [lindex $tokens end 2]
        error "$path:[expr {$last eq {} ? 1 : $last}]: the file ends inside a group or statement"
    }
    set token [lindex $tokens $position]
    if {$wanted ne {} && [lindex $token 1] ne $wanted} {
        error "$path:[lindex $token 2]: expected '$wanted', found '[lindex $token 1]'"
    }
    incr position
    return $token
}

proc specify::peek {tokens position} {
    lindex $tokens $position 1
}

# Returns the groups and attributes up to the closing brace (or the
# end of the file at the top level) as {groups attributes}
proc specify::statements {tokens positionName path {top 0}} {
    upvar 1 $positionName position
    set groups {}
    set attributes [dict create]
    while {1} {
        if {$top && $position >= [llength $tokens]} {
            break
        }
        if {!$top && [peek $tokens $position] eq "\}"} {
            break
        }
        lassign [take $tokens position $path] kind name line
        if {$kind ne "word"} {
            error "$path:$line: expected an attribute or group name, found '$name'"
        }
        set next [take $tokens position $path]
        switch -- [lindex $next 1] {
            : {
                lassign [take $tokens position $path] valueKind value valueLine
                if {$valueKind eq "punct"} {
                    error "$path:$valueLine: attribute $name has no value"
                }
                if {[peek $tokens $position] eq ";"} {
                    incr position
                } elseif {[peek $tokens $position] ne "\}"} {
                    error "$path:$valueLine: expected ';' after $name : $value"
                }
                dict set attributes $name [list $value $line]
            }
            ( {
                set arguments [arguments $tokens position $path $name]
                if {[peek $tokens $position] eq "\{"} {
                    incr position
                    lassign [statements $tokens position $path] inner innerAttributes
                    take $tokens position $path "\}"
                    lappend groups [dict create type $name args $arguments line $line \
                        attributes $innerAttributes groups $inner]
                } else {
                    if {[peek $tokens $position] eq ";"} {
                        incr position
                    }
                    dict set attributes $name [list $arguments $line]
                }
            }
            default {
                error "$path:[lindex $next 2]: expected ':' or '(' after $name, found '[lindex $next 1]'"
            }
        }
    }
    if {$top} {
        return $groups
    }
    list $groups $attributes
}

proc specify::arguments {tokens positionName path name} {
    upvar 1 $positionName position
    set arguments {}
    set expectValue 1
    while {1} {
        lassign [take $tokens position $path] kind text line
        if {$kind eq "punct" && $text eq ")"} {
            break
        }
        if {$kind eq "punct" && $text eq ","} {
            if {$expectValue} {
                error "$path:$line: empty argument of $name"
            }
            set expectValue 1
            continue
        }
        if {$kind eq "punct" || !$expectValue} {
            error "$path:$line: unexpected '$text' in the arguments of $name"
        }
        lappend arguments $text
        set expectValue 0
    }
    return $arguments
}

# ------------------------------------------------------------------
# Group access
# ------------------------------------------------------------------

proc specify::attribute {group name {default {}}} {
    if {[dict exists $group attributes $name]} {
        return [lindex [dict get $group attributes $name] 0]
    }
    return $default
}

proc specify::children {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }
}

proc specify::named {group} {
    lindex [dict get $group args] 0
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

proc specify::numbers {text what} {
    variable number
    set values {}
    foreach word [split [string map {, " "} $text]] {
        if {$word eq ""} continue
        if {![regexp $number $word]} {
            error "$what: '$word' is no number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

# The middle entry of each index, the lower of the two middle ones
# where an index has an even count
proc specify::middle {count} {
    expr {($count - 1) / 2}
}

# Returns the middle entry of a table group, in the library's unit
proc specify::entry {library table what} {
    set where "$what, line [dict get $table line]"
    set template [named $table]
    set indices {}
    foreach index {index_1 index_2 index_3} {
        set text {}
        if {[dict exists $table attributes $index]} {
            set text [lindex [dict get $table attributes $index] 0]
        } elseif {$template ne "scalar"} {
            set text [templateIndex $library $template $index $where]
        }
        if {$text eq {}} {
            break
        }
        if {[llength $text] != 1} {
            error "$where: $index holds [llength $text] strings, not one"
        }
        set values [numbers [lindex $text 0] "$where, $index"]
        if {[llength $values] == 0} {
            error "$where: $index is empty"
        }
        lappend indices $values
    }
    if {[llength $indices] > 2} {
        error "$where: a table of three indices is not read"
    }
    if {![dict exists $table attributes values]} {
        error "$where: no values"
    }
    set rows [lindex [dict get $table attributes values] 0]

    switch [llength $indices] {
        0 {
            set values [numbers [join $rows ,] "$where, values"]
            if {[llength $values] != 1} {
                error "$where: a scalar table holds [llength $values] values"
            }
            return [lindex $values 0]
        }
        1 {
            set values [numbers [join $rows ,] "$where, values"]
            set count [llength [lindex $indices 0]]
            if {[llength $values] != $count} {
                error "$where: [llength $values] values, and index_1 holds $count"
            }
            return [lindex $values [middle $count]]
        }
        2 {
            lassign $indices first second
            if {[llength $rows] != [llength $first]} {
                error "$where: [llength $rows] rows of values, and index_1 holds [llength $first]"
            }
            set k 0
            foreach row $rows {
                incr k
                set values [numbers $row "$where, values row $k"]
                if {[llength $values] != [llength $second]} {
                    error "$where: row $k holds [llength $values] values, and index_2 holds [llength $second]"
                }
            }
            set row [numbers [lindex $rows [middle [llength $first]]] "$where, values"]
            return [lindex $row [middle [llength $second]]]
        }
    }
}

proc specify::templateIndex {library template index where} {
    set found {}
    foreach group [children $library lu_table_template] {
        if {[named $group] eq $template} {
            lappend found $group
        }
    }
    if {[llength $found] == 0} {
        error "$where: no lu_table_template $template"
    }
    set group [lindex $found 0]
    if {[dict exists $group attributes $index]} {
        return [lindex [dict get $group attributes $index] 0]
    }
    return {}
}

# ------------------------------------------------------------------
# Units
# ------------------------------------------------------------------

# Seconds in one unit written as "1ns", "10ps" and the like
proc specify::unitSeconds {text what} {
    variable seconds
    if {![regexp {^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$} $text -> count prefix]} {
        error "$what '$text' is not a unit of time"
    }
    expr {$count * [dict get $seconds $prefix]}
}

# Verilog unit and precision in seconds, from the model's `timescale
proc specify::timescale {text path} {
    set found [regexp -all -inline {`timescale\s+[^\n]*} $text]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] `timescale lines, not one"
    }
    if {![regexp {`timescale\s+(\S+?)\s*/\s*(\S+)} [lindex $found 0] -> unit precision]} {
        error "$path: cannot read [lindex $found 0]"
    }
    list [unitSeconds $unit "$path: `timescale unit"] [unitSeconds $precision "$path: `timescale precision"]
}

# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------

# Liberty condition to Verilog. Liberty's space for AND and its
# trailing ' for NOT have no Verilog form here and are refused.
proc specify::condition {when what} {
    if {![regexp {^[A-Za-z0-9_!&|^*+() ]+$} $when]} {
        error "$what: when \"$when\" holds a character that is not read"
    }
    if {[regexp {[A-Za-z0-9_)]\s+[A-Za-z0-9_!(]} $when]} {
        error "$what: when \"$when\" uses a space for AND, which is not read"
    }
    string map {* & + | " " ""} $when
}

# Every arc of a cell as a dict: kind (path edge check width), line
# text without the delays, the delay values in ns and a sort key
proc specify::arcs {library cell timeUnit} {
    set cellName [named $cell]
    set arcs {}
    set checks [dict create]
    foreach type {bus bundle} {
        if {[llength [children $cell $type]]} {
            error "cell $cellName has a $type group, which is not read"
        }
    }
    foreach pin [children $cell pin] {
        set pinName [named $pin]
        foreach attribute {min_pulse_width_high min_pulse_width_low} {
            if {[dict exists $pin attributes $attribute]} {
                error "pin $pinName of $cellName states $attribute as an attribute, which is not read (a min_pulse_width timing group is)"
            }
        }
        foreach timing [children $pin timing] {
            set line [dict get $timing line]
            set related [attribute $timing related_pin]
            if {$related eq ""} {
                error "$cellName, pin $pinName: the timing group at line $line has no related_pin"
            }
            set type [attribute $timing timing_type combinational]
            set when [attribute $timing when]
            foreach from $related {
                set what "$cellName, arc from $from to $pinName ($type)"
                set prefix ""
                if {$when ne ""} {
                    set prefix "if ([condition $when $what]) "
                }
                set tables [dict create]
                foreach table [dict get $timing groups] {
                    set tableType [dict get $table type]
                    if {[dict exists $tables $tableType]} {
                        error "$what: $tableType stated twice, at lines [dict get $tables $tableType line] and [dict get $table line]"
                    }
                    dict set tables $tableType $table
                }
                set rise [tableValue $library $tables cell_rise $what $timeUnit]
                set fall [tableValue $library $tables cell_fall $what $timeUnit]
                switch -- $type {
                    combinational {
                        # Verilog takes the rise or fall delay by the edge of the
                        # path's output, as Liberty's cell_rise and cell_fall are
                        # taken, so a negative path keeps (cell_rise, cell_fall)
                        # and only its arrow changes.
                        set sense [attribute $timing timing_sense]
                        switch -- $sense {
                            positive_unate { set arrow "+=>" }
                            negative_unate { set arrow "-=>" }
                            non_unate      { set arrow "=>" }
                            ""             { error "$what: no timing_sense" }
                            default        { error "$what: timing_sense '$sense' is not read" }
                        }
                        set delays [delayPair $rise $fall $what]
                        lappend arcs [dict create kind path key [list 0 $pinName $from $when] \
                            text "$prefix\($from $arrow $pinName)" values $delays]
                    }
                    rising_edge - falling_edge {
                        set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                        set delays [delayPair $rise $fall $what]
                        lappend arcs [dict create kind edge key [list 0 $pinName $from $when] \
                            text "$prefix\($edge $from => ($pinName : $from))" values $delays]
                    }
                    setup_rising - setup_falling - hold_rising - hold_falling {
                        if {$when ne ""} {
                            error "$what: a when on a constraint is not read"
                        }
                        lassign [split $type _] check clockEdge
                        set clock [expr {$clockEdge eq "rising" ? "posedge" : "negedge"}]
                        foreach dataEdge {rise fall} verilogEdge {posedge negedge} {
                            set limit [tableValue $library $tables ${dataEdge}_constraint $what $timeUnit]
                            if {$limit eq ""} continue
                            set key [list $clock $from $verilogEdge $pinName]
                            if {[dict exists $checks $key $check]} {
                                error "$what: a second $check for the $dataEdge of $pinName"
                            }
                            dict set checks $key $check $limit
                        }
                    }
                    min_pulse_width {
                        if {$from ne $pinName} {
                            error "$what: a pulse width must relate the pin to itself"
                        }
                        foreach level {rise fall} edge {posedge negedge} {
                            set width [tableValue $library $tables ${level}_constraint $what $timeUnit]
                            if {$width eq ""} continue
                            if {$width < 0} {
                                error "$what: ${level}_constraint is negative"
                            }
                            lappend arcs [dict create kind width key [list 2 $pinName $edge] \
                                text "\$width($edge $pinName" values [list $width]]
                        }
                    }
                    default {
                        error "$what: timing_type $type is not written into specify blocks"
                    }
                }
            }
        }
    }

    # Setup and hold of one data edge go into one $setuphold
    dict for {key pair} $checks {
        lassign $key clock from dataEdge pinName
        foreach check {setup hold} {
            if {![dict exists $pair $check]} {
                error "$cellName: $pinName has no $check to $clock $from for its [expr {$dataEdge eq "posedge" ? "rise" : "fall"}], and \$setuphold needs both"
            }
        }
        lappend arcs [dict create kind check key [list 1 $pinName $from $dataEdge] \
            text "\$setuphold($clock $from, $dataEdge $pinName" \
            values [list [dict get $pair setup] [dict get $pair hold]]]
    }
    set sorted [lsort -index 1 -dictionary [lmap arc $arcs {list $arc [dict get $arc key]}]]
    lmap pair $sorted {lindex $pair 0}
}

# The middle entry of one table of an arc in ns, or {} without it
proc specify::tableValue {library tables tableType what timeUnit} {
    if {![dict exists $tables $tableType]} {
        return {}
    }
    expr {[entry $library [dict get $tables $tableType] "$what, $tableType"] * $timeUnit / 1e-9}
}

proc specify::delayPair {rise fall what} {
    if {$rise eq "" && $fall eq ""} {
        error "$what: neither cell_rise nor cell_fall"
    }
    if {$rise eq "" || $fall eq ""} {
        error "$what: [expr {$rise eq "" ? "cell_rise" : "cell_fall"}] is missing, and a path needs both edges"
    }
    foreach delay [list $rise $fall] name {cell_rise cell_fall} {
        if {$delay < 0} {
            error "$what: $name is negative at its middle entry, and a path delay cannot be"
        }
    }
    list $rise $fall
}

# ------------------------------------------------------------------
# Specify block
# ------------------------------------------------------------------

proc specify::block {arcs libraryName unit precision} {
    variable generator
    set digits [expr {max(0, int(round(log10($unit / $precision))))}]
    set scale [expr {1e-9 / $unit}]
    set lines {}
    foreach arc $arcs {
        set values [lmap value [dict get $arc values] {format %.${digits}f [expr {$value * $scale}]}]
        switch [dict get $arc kind] {
            path - edge { lappend lines [list [dict get $arc text] " = ([join $values {, }]);"] }
            check       { lappend lines [list [dict get $arc text] ", [join $values {, }]);"] }
            width       { lappend lines [list [dict get $arc text] ", [lindex $values 0]);"] }
        }
    }
    set width 0
    foreach line $lines {
        if {[string match { = *} [lindex $line 1]]} {
            set width [expr {max($width, [string length [lindex $line 0]])}]
        }
    }
    set block [list "    specify" \
        "        // generated by $generator from the Liberty of $libraryName, middle entry of each table"]
    # Yosys 0.69 knows no $width rule, even with -specify, and stops at
    # it; the widths stand outside its reading, as YOSYS is defined only
    # there.
    set widths {}
    foreach line $lines {
        lassign $line head tail
        if {[string match { = *} $tail]} {
            set head [format %-${width}s $head]
        }
        if {[string match {$width(*} $head]} {
            lappend widths "        $head$tail"
        } else {
            lappend block "        $head$tail"
        }
    }
    if {[llength $widths]} {
        lappend block "`ifndef YOSYS" {*}$widths "`endif"
    }
    lappend block "    endspecify"
    return $block
}

# Returns the model text with its specify block replaced, inserted
# before endmodule, or taken out where the cell has no arcs
proc specify::model {text path cellName block} {
    set lines [split $text \n]
    set modules [lsearch -all -regexp $lines "^\\s*module\\s+$cellName\\M"]
    if {[llength $modules] != 1} {
        error "$path holds [llength $modules] modules $cellName, not one"
    }
    if {[llength [lsearch -all -regexp $lines {^\s*module\M}]] != 1} {
        error "$path holds more than one module"
    }
    set ends [lsearch -all -regexp $lines {^\s*endmodule\M}]
    if {[llength $ends] != 1} {
        error "$path holds [llength $ends] endmodule lines, not one"
    }
    set starts [lsearch -all -regexp $lines {^\s*specify\s*$}]
    set stops  [lsearch -all -regexp $lines {^\s*endspecify\s*$}]
    set code [lmap line $lines {regsub {//.*$} $line ""}]
    if {[llength [lsearch -all -regexp $code {\mspecify\M}]] != [llength $starts]
            || [llength [lsearch -all -regexp $code {\mendspecify\M}]] != [llength $stops]} {
        error "$path has specify or endspecify on a line with other text"
    }
    if {[llength $starts] > 1 || [llength $starts] != [llength $stops]} {
        error "$path holds [llength $starts] specify and [llength $stops] endspecify lines, not at most one of each"
    }

    if {[llength $starts] == 1} {
        set start [lindex $starts 0]
        set stop [lindex $stops 0]
        if {$start < [lindex $modules 0] || $stop < $start || $stop > [lindex $ends 0]} {
            error "$path: its specify block does not lie inside module $cellName"
        }
        if {[llength $block]} {
            set lines [lreplace $lines $start $stop {*}$block]
        } else {
            # The blank line that insertion adds goes with the block
            if {[string trim [lindex $lines $stop+1]] eq ""} {
                incr stop
            }
            set lines [lreplace $lines $start $stop]
        }
    } elseif {[llength $block]} {
        set end [lindex $ends 0]
        set lines [linsert $lines $end {*}$block ""]
    }
    join $lines \n
}

# ------------------------------------------------------------------
# Compile check
# ------------------------------------------------------------------

# Without -gspecify Icarus skips the specify block unread
proc specify::compile {path name} {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on PATH, so the models cannot be compiled"
    }
    foreach defines {{} {-DUSE_POWER_PINS}} {
        if {[catch {exec iverilog -gspecify -o /dev/null {*}$defines $path 2>@1} message]} {
            set mode [expr {$defines eq "" ? "without" : "with"}]
            error "iverilog refuses the model $name $mode USE_POWER_PINS:\n$message"
        }
    }
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc specify::options {argv} {
    variable defaults
    set options $defaults
    set cells {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {[dict exists $defaults $word]} {
            if {$k + 1 >= [llength $argv]} {
                error "$word needs a value"
            }
            dict set options $word [lindex $argv [incr k]]
        } elseif {[string match -* $word]} {
            error "unknown option $word; usage: tclsh verilog/specify.tcl ?-liberty FILE? ?-source DIR? ?-out DIR? ?CELL ...?"
        } elseif {![regexp {^[A-Za-z0-9_]+$} $word]} {
            error "'$word' is not a plain cell name"
        } else {
            lappend cells $word
        }
    }
    list $options $cells
}

proc specify::main {argv} {
    variable seconds
    lassign [options $argv] options cells
    set source [dict get $options -source]
    set out    [dict get $options -out]
    if {[file normalize $source] eq [file normalize $out]} {
        error "the out folder $out is the source folder, whose models would be overwritten"
    }

    # A failed run leaves no model behind, so a stale one is never
    # taken for a fresh build
    if {[llength $cells]} {
        foreach cell $cells {
            file delete [file join $out $cell.v]
        }
    } else {
        foreach stale [glob -nocomplain -directory $out *.v] {
            file delete $stale
        }
    }

    set library [parse [dict get $options -liberty]]
    set libraryName [named $library]
    set timeText [attribute $library time_unit]
    if {$timeText eq ""} {
        error "library $libraryName states no time_unit"
    }
    set timeUnit [unitSeconds $timeText "time_unit of $libraryName"]

    set groups [dict create]
    foreach cell [children $library cell] {
        set name [named $cell]
        if {[dict exists $groups $name]} {
            error "library $libraryName holds cell $name twice"
        }
        dict set groups $name $cell
    }
    if {![llength $cells]} {
        set cells [dict keys $groups]
        if {![llength $cells]} {
            error "library $libraryName holds no cell"
        }
    }

    # Every model is made before any is written
    set models [dict create]
    foreach cell $cells {
        if {![dict exists $groups $cell]} {
            error "cell $cell is not in library $libraryName ([dict get $options -liberty])"
        }
        set path [file join $source $cell.v]
        if {![file isfile $path]} {
            error "cell $cell has no model $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        lassign [timescale $text $path] unit precision
        set arcs [arcs $library [dict get $groups $cell] $timeUnit]
        set block {}
        if {[llength $arcs]} {
            set block [block $arcs $libraryName $unit $precision]
        }
        dict set models $cell [model $text $path $cell $block]
    }

    file mkdir $out
    set partials {}
    try {
        dict for {cell text} $models {
            set partial [file join $out $cell.v.[pid]]
            lappend partials $partial
            set channel [open $partial w]
            puts -nonewline $channel $text
            close $channel
            compile $partial [file join $out $cell.v]
        }
    } on error {message options} {
        foreach partial $partials {
            file delete $partial
        }
        return -options $options $message
    }
    dict for {cell text} $models {
        file rename -force [file join $out $cell.v.[pid]] [file join $out $cell.v]
        puts "specify.tcl: wrote [file join $out $cell.v]"
    }
}

# Sourced by the tests, run by make
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {specify::main $::argv} message]} {
        puts stderr "specify.tcl: $message"
        exit 1
    }
}
