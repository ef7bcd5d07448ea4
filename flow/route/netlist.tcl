#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# netlist.tcl: structural Verilog of the routed block
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh flow/route/netlist.tcl ?-lanes FILE? ?-lef DIR? ?-out FILE? ?-uses N? CELL ...
#
# Every CELL named must stand in the lanes at least N times.

namespace eval netlist {
    variable defaults {
        -lanes flow/route/lanes.txt
        -lef   lef
        -out   build/block/axlift_routed.v
        -uses  2
    }
    variable generator flow/route/netlist.tcl
    variable module    axlift_routed
    variable register  sky130_fd_sc_hd__dfxtp_1
    variable buffer    sky130_fd_sc_hd__buf_2
}

# ------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------

# A list of {name cells clock}, in the order of the file. clock is the
# lane whose output clocks the lane's CLK pins and its end register, or
# "" for the block's clock, from a line "clock LANE SOURCE".
proc netlist::read_lanes {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lanes {}
    set names {}
    set clocks [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^clock\s} $line]} {
            if {![regexp {^clock\s+([A-Za-z][A-Za-z0-9]*)\s+([A-Za-z][A-Za-z0-9]*)$} $line -> target source]} {
                error "$path:$number: cannot read '$line'"
            }
            if {[dict exists $clocks $target]} {
                error "$path:$number: lane $target is given a clock twice"
            }
            if {$target eq $source} {
                error "$path:$number: lane $target cannot clock itself"
            }
            dict set clocks $target [list $source $number]
            continue
        }
        if {![regexp {^lane\s+([A-Za-z][A-Za-z0-9]*)\s+(\S.*)$} $line -> name cells]} {
            error "$path:$number: cannot read '$line'"
        }
        foreach cell $cells {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
                error "$path:$number: '$cell' is no cell name"
            }
        }
        if {$name in $names} {
            error "$path:$number: lane $name is given twice"
        }
        lappend names $name
        lappend lanes [list $name $cells]
    }
    if {![llength $lanes]} {
        error "$path: no lanes"
    }
    dict for {target entry} $clocks {
        lassign $entry source number
        foreach lane [list $target $source] {
            if {$lane ni $names} {
                error "$path:$number: no lane $lane"
            }
        }
        if {[dict exists $clocks $source]} {
            error "$path:$number: lane $source is itself clocked by lane [lindex [dict get $clocks $source] 0], and a gated clock is not gated again"
        }
    }
    lmap lane $lanes {
        set name [lindex $lane 0]
        lappend lane [expr {[dict exists $clocks $name] ? [lindex [dict get $clocks $name] 0] : ""}]
    }
}

# ------------------------------------------------------------------
# Cell pins
# ------------------------------------------------------------------

# Signal pins of a cell from its LEF, as a dict with the keys data
# (its one data input or ""), output ("" if none) and sleep and clock
# (1 where the pin exists).  Supply pins are joined by the flow.
proc netlist::read_pins {folder cell} {
    set path [file join $folder $cell.lef]
    if {![file isfile $path]} {
        error "no LEF $path for cell $cell"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*MACRO $cell\\s*$" $text]} {
        error "$path holds no MACRO $cell"
    }

    set pins [dict create data "" output "" sleep 0 clock 0]
    set inputs {}
    foreach {- name body} [regexp -all -inline -lineanchor \
            {^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$} $text] {
        if {![regexp {DIRECTION (INPUT|OUTPUT|INOUT) ;} $body -> direction]
                || ![regexp {USE (SIGNAL|CLOCK|POWER|GROUND) ;} $body -> use]} {
            error "$path: pin $name has no DIRECTION or USE that can be read"
        }
        if {$use in {POWER GROUND}} {
            continue
        }
        switch -- $name {
            SLEEP   { dict set pins sleep 1 }
            CLK     { dict set pins clock 1 }
            default {
                switch -- $direction {
                    INPUT  { lappend inputs $name }
                    OUTPUT {
                        if {[dict get $pins output] ne ""} {
                            error "$path: cell $cell has more than one output"
                        }
                        dict set pins output $name
                    }
                    default { error "$path: signal pin $name is INOUT" }
                }
            }
        }
    }
    if {[llength $inputs] > 1} {
        error "$path: cell $cell has data inputs [join $inputs {, }], and a lane takes one"
    }
    dict set pins data [lindex $inputs 0]
    return $pins
}

# ------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------

proc netlist::connection {pin net} {
    return ".$pin\($net\)"
}

proc netlist::instance {cell name connections} {
    return "  $cell $name ([join $connections {, }]);"
}

# Verilog text of the block
proc netlist::write_block {lanes folder header} {
    variable module
    variable register
    variable buffer

    set ports   {clk sleep}
    set inputs  {clk sleep}
    set outputs {}
    set wires   {sleep_q sleep_b}
    set body    {}

    lappend body "  // Registered sleep, for every SLEEP pin"
    lappend body [instance $register sleep_reg [list [connection CLK clk] \
        [connection D sleep] [connection Q sleep_q]]]
    lappend body [instance $buffer sleep_buf [list [connection A sleep_q] [connection X sleep_b]]]

    # The clock of each lane, and the lanes whose output is a clock
    set sources [dict create]
    foreach lane $lanes {
        lassign $lane name cells source
        if {$source ne ""} {
            dict lappend sources $source $name
        }
    }
    set clockOf [dict create]
    foreach lane $lanes {
        lassign $lane name cells source
        if {$source eq ""} {
            dict set clockOf $name clk
            continue
        }
        foreach other $lanes {
            if {[lindex $other 0] eq $source} {
                set last [lindex $other 1 end]
                if {[dict get [read_pins $folder $last] output] eq ""} {
                    error "lane $source ends in $last, which has no output to clock lane $name"
                }
                dict set clockOf $name ${source}_n[llength [lindex $other 1]]
            }
        }
    }

    foreach lane $lanes {
        lassign $lane name cells source
        set clock [dict get $clockOf $name]
        lappend body "" "  // Lane $name[expr {$source eq {} ? {} : ", clocked by lane $source"}]"
        set net ""
        set stage 0
        foreach cell $cells {
            incr stage
            set pins [read_pins $folder $cell]
            set connections {}
            set data [dict get $pins data]
            if {$data ne ""} {
                if {$net eq ""} {
                    if {$stage > 1} {
                        error "lane $name: $cell follows a cell without an output"
                    }
                    set net d_$name
                    lappend ports $net
                    lappend inputs $net
                }
                lappend connections [connection $data $net]
            } elseif {$net ne ""} {
                error "lane $name: $cell has no data input for the cell before it"
            }
            if {[dict get $pins sleep]} {
                lappend connections [connection SLEEP sleep_b]
            }
            if {[dict get $pins clock]} {
                lappend connections [connection CLK $clock]
            }
            set output [dict get $pins output]
            set net ""
            if {$output ne ""} {
                set net ${name}_n$stage
                lappend wires $net
                lappend connections [connection $output $net]
            }
            lappend body [instance $cell ${name}_$stage $connections]
        }
        if {$net ne "" && [dict exists $sources $name]} {
            lappend body "  // its output clocks lane[expr {[llength [dict get $sources $name]] > 1 ? {s} : {}}] [join [dict get $sources $name] {, }]"
        } elseif {$net ne ""} {
            lappend wires ${name}_q
            lappend ports q_$name
            lappend outputs q_$name
            lappend body [instance $register ${name}_reg [list [connection CLK $clock] \
                [connection D $net] [connection Q ${name}_q]]]
            lappend body [instance $buffer ${name}_buf [list [connection A ${name}_q] \
                [connection X q_$name]]]
        }
    }

    set text {}
    lappend text "// $header"
    lappend text "module $module ([join $ports {, }]);"
    foreach port $inputs {
        lappend text "  input  $port;"
    }
    foreach port $outputs {
        lappend text "  output $port;"
    }
    foreach wire $wires {
        lappend text "  wire   $wire;"
    }
    lappend text ""
    lappend text {*}$body
    lappend text "endmodule"
    return [join $text \n]\n
}

# Number of instances of each cell in the lanes
proc netlist::uses {lanes} {
    set counts [dict create]
    foreach lane $lanes {
        foreach cell [lindex $lane 1] {
            dict incr counts $cell
        }
    }
    return $counts
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc netlist::main {arguments} {
    variable defaults
    set options $defaults
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[dict exists $defaults $word]} {
            if {![llength $arguments]} {
                error "$word needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        } else {
            lappend cells $word
        }
    }
    set least [dict get $options -uses]
    if {![string is integer -strict $least] || $least < 1} {
        error "-uses must be a whole number of 1 or more, not '$least'"
    }
    variable generator
    set out   [dict get $options -out]
    set lanes [dict get $options -lanes]

    set table  [read_lanes $lanes]
    set counts [uses $table]
    set short  {}
    foreach cell $cells {
        set count [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$count < $least} {
            lappend short "$cell ($count)"
        }
    }
    if {[llength $short]} {
        error "$lanes: fewer than $least instances of [join $short {, }]"
    }

    set header "[file tail $out]: written by $generator from [file tail $lanes]"
    set text [write_block $table [dict get $options -lef] $header]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    set total 0
    dict for {cell count} $counts {
        incr total $count
    }
    puts "netlist.tcl: wrote $out, [llength $table] lanes, $total row cells"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {netlist::main $argv} message]} {
        puts stderr "netlist.tcl: $message"
        exit 1
    }
}
