# ------------------------------------------------------------------
# liberty.tcl: writes the Liberty of one corner
# ------------------------------------------------------------------

set char_folder [file dirname [file normalize [info script]]]
foreach part {corners logic cells deck flop gate files} {
    source [file join $char_folder $part.tcl]
}

namespace eval char::liberty {
    variable root [file dirname $::char_folder]

    # Library supplies and the corner level of each
    variable voltages {VPWR vdd VGND 0 VDDL vddl VPB vdd VNB 0}

    variable indent ""
    variable lines {}
}

# ------------------------------------------------------------------
# Text
# ------------------------------------------------------------------

proc char::liberty::line {text} {
    variable indent
    variable lines
    lappend lines [expr {$text eq "" ? "" : "$indent$text"}]
}

proc char::liberty::open_group {text} {
    variable indent
    line "$text \{"
    append indent "    "
}

proc char::liberty::close_group {} {
    variable indent
    set indent [string range $indent 4 end]
    line "\}"
}

proc char::liberty::attribute {name value} {
    line "$name : $value;"
}

proc char::liberty::quoted {name value} {
    line "$name : \"$value\";"
}

proc char::liberty::number {value} {
    format %.6g $value
}

proc char::liberty::row {values} {
    join [lmap value $values {number $value}] ", "
}

proc char::liberty::table {kind template index_1 index_2 values} {
    open_group "$kind (\"$template\")"
    line "index_1 (\"[row $index_1]\");"
    if {$index_2 ne ""} {
        line "index_2 (\"[row $index_2]\");"
        set rows [lmap values_row $values {string cat \" [row $values_row] \"}]
        line "values ([join $rows ", \\\n$::char::liberty::indent        "]);"
    } else {
        line "values (\"[row $values]\");"
    }
    close_group
}

# ------------------------------------------------------------------
# Inputs of the writer
# ------------------------------------------------------------------

# Cell area from the SIZE of its LEF macro, um2
proc char::liberty::area {path name} {
    set text [char::read_text $path]
    if {![regexp "(?n)^\\s*MACRO\\s+$name\\s*$" $text]} {
        error "$path has no MACRO $name"
    }
    set sizes [regexp -all -inline -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $text]
    if {[llength $sizes] != 3} {
        error "$path does not hold exactly one SIZE line"
    }
    lassign $sizes -> width height
    if {![char::finite $width] || ![char::finite $height] || $width <= 0 || $height <= 0} {
        error "$path has SIZE $width BY $height"
    }
    expr {$width * $height}
}

# Levels of the library supplies at the corner, from the limits file
proc char::liberty::voltage_map {corner} {
    variable voltages
    set map [dict create]
    dict for {port level} $voltages {
        dict set map $port [char::corners::volts $corner $level]
    }
    return $map
}

# A result must come from the corner that the limits file gives now,
# and its supplies must sit where the voltage map puts them.
proc char::liberty::check_conditions {result corner map} {
    set name [dict get $result cell]
    set made [dict get $result corner]
    foreach key {process vdd temp} {
        if {[dict get $made $key] != [dict get $corner $key]} {
            error "$name was characterised with $key [dict get $made $key], and the limits file gives [dict get $corner $key] at [dict get $corner name]"
        }
    }
    dict for {port volts} [dict get $result supplies] {
        if {![dict exists $map $port]} {
            error "$name has supply $port, which is not in the voltage map"
        }
        if {abs($volts - [dict get $map $port]) > 1e-9} {
            error "$name was characterised with $port at $volts V, and the limits file gives [dict get $map $port] V at [dict get $corner name]"
        }
    }
}

# A result must hold what the cell table now asks of the cell
proc char::liberty::check_entry {name entry result} {
    set kind [expr {[char::is_flop $entry] ? "a flip-flop" : [char::is_gate $entry] ? "a clock gate" : "combinational"}]
    if {[char::is_flop $entry] != [dict exists $result flop] || [char::is_gate $entry] != [dict exists $result gate]} {
        error "$name is $kind in the cell table, and its result is not"
    }
    if {[char::is_flop $entry]} {
        return [check_flop_entry $name $entry $result]
    }
    if {[char::is_gate $entry]} {
        return [check_gate_entry $name $entry $result]
    }
    set wanted [lmap arc [dict get $entry arcs] {lrange $arc 0 1}]
    set found [lmap arc [dict get $result arcs] {list [dict get $arc from] [dict get $arc to]}]
    if {$found ne $wanted} {
        error "$name has arcs $found in its result, and the cell table gives $wanted"
    }
    set inputs [char::inputs $entry]
    if {[lsort [dict keys [dict get $result pins]]] ne [lsort $inputs]} {
        error "$name has capacitances of [dict keys [dict get $result pins]] in its result, and inputs $inputs in the cell table"
    }
    if {[lsort [dict keys [dict get $result quiet]]] ne [lsort [dict keys [dict get $entry quiet]]]} {
        error "$name has quiet energy of [dict keys [dict get $result quiet]] in its result, and of [dict keys [dict get $entry quiet]] in the cell table"
    }
    set states [lmap state [dict get $result leakage] {char::logic::when [dict get $state state] $inputs}]
    set every [lmap state [char::logic::states $inputs] {char::logic::when $state $inputs}]
    if {[lsort $states] ne [lsort $every]} {
        error "$name has leakage in states [join $states {, }], not in every state of its inputs"
    }
}

proc char::liberty::check_flop_entry {name entry result} {
    if {[dict merge {} [dict get $result flop]] ne [dict merge {} [dict get $entry flop]]} {
        error "$name has flop [dict get $result flop] in its result, and [dict get $entry flop] in the cell table"
    }
    set arc [lindex [dict get $result arcs] 0]
    set wanted [list [dict get $entry flop clock] [char::flop::output $entry]]
    if {[list [dict get $arc from] [dict get $arc to]] ne $wanted} {
        error "$name has its clock arc from [dict get $arc from] to [dict get $arc to], and the cell table gives $wanted"
    }
    set inputs [char::inputs $entry]
    if {[lsort [dict keys [dict get $result pins]]] ne [lsort $inputs]} {
        error "$name has capacitances of [dict keys [dict get $result pins]] in its result, and inputs $inputs in the cell table"
    }
    set pins [concat $inputs [char::outputs $entry]]
    set states [lmap state [dict get $result leakage] {char::logic::when [dict get $state state] $pins}]
    set every [lmap state [char::flop::leak_states $entry] {char::logic::when $state $pins}]
    if {[lsort $states] ne [lsort $every]} {
        error "$name has leakage in states [join $states {, }], not in every state of its clock, data and output"
    }
}

proc char::liberty::check_gate_entry {name entry result} {
    if {[dict merge {} [dict get $result gate]] ne [dict merge {} [dict get $entry gate]]} {
        error "$name has gate [dict get $result gate] in its result, and [dict get $entry gate] in the cell table"
    }
    set arc [lindex [dict get $result arcs] 0]
    set wanted [list [char::gate::clock $entry] [char::gate::output $entry]]
    if {[list [dict get $arc from] [dict get $arc to]] ne $wanted} {
        error "$name has its clock arc from [dict get $arc from] to [dict get $arc to], and the cell table gives $wanted"
    }
    set inputs [char::inputs $entry]
    if {[lsort [dict keys [dict get $result pins]]] ne [lsort $inputs]} {
        error "$name has capacitances of [dict keys [dict get $result pins]] in its result, and inputs $inputs in the cell table"
    }
    foreach check {setup hold} {
        if {[lsort [dict keys [dict get $result constraints $check]]] ne [lsort [char::gate::controls $entry]]} {
            error "$name has $check of [dict keys [dict get $result constraints $check]] in its result, and controls [char::gate::controls $entry] in the cell table"
        }
    }
    set pins [concat $inputs [char::outputs $entry]]
    set states [lmap state [dict get $result leakage] {char::logic::when [dict get $state state] $pins}]
    set every [lmap state [char::gate::leak_states $entry] {char::logic::when $state $pins}]
    if {[lsort $states] ne [lsort $every]} {
        error "$name has leakage in states [join $states {, }], not in every state of its clock, controls and output"
    }
}

# voltage_map lines of text against the limits file, read again
proc char::liberty::check_written {text limits corner_name} {
    set map [voltage_map [char::corners::corner $limits $corner_name]]
    set found [dict create]
    foreach {-> port volts} [regexp -all -inline -line {^\s*voltage_map\s*\(\s*"(\w+)"\s*,\s*(\S+?)\s*\)\s*;\s*$} $text] {
        dict set found $port $volts
    }
    dict for {port volts} $map {
        if {![dict exists $found $port]} {
            error "the Liberty has no voltage_map $port"
        }
        if {abs([dict get $found $port] - $volts) > 1e-9} {
            error "voltage_map $port would be [dict get $found $port] V, and the limits file gives $volts V at $corner_name"
        }
    }
    if {[dict size $found] != [dict size $map]} {
        error "the Liberty has voltage_map entries beyond [join [dict keys $map] {, }]"
    }
}

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

proc char::liberty::header {corner map {constraints 0}} {
    set name [dict get $corner name]
    set thresholds $::char::thresholds
    open_group "library (\"axlift__$name\")"
    line "technology (\"cmos\");"
    quoted delay_model table_lookup
    quoted bus_naming_style {%s[%d]}
    quoted time_unit 1ns
    quoted voltage_unit 1V
    quoted current_unit 1mA
    quoted leakage_power_unit 1nW
    quoted pulling_resistance_unit 1kohm
    line "capacitive_load_unit (1, \"pf\");"
    attribute default_cell_leakage_power 0
    attribute default_input_pin_cap 0
    attribute default_output_pin_cap 0
    attribute default_max_transition [number [lindex $::char::slews end]]

    line ""
    attribute nom_process 1
    attribute nom_temperature [number [dict get $corner temp]]
    attribute nom_voltage [number [dict get $corner vdd]]
    open_group "operating_conditions (\"$name\")"
    attribute process 1
    attribute temperature [number [dict get $corner temp]]
    attribute voltage [number [dict get $corner vdd]]
    quoted tree_type balanced_tree
    close_group
    quoted default_operating_conditions $name

    line ""
    dict for {port volts} $map {
        line "voltage_map (\"$port\", [number $volts]);"
    }

    line ""
    line "/* Inputs are driven by a straight ramp from rail to rail, the default driver"
    line "   waveform, whose time from 20 % to 80 % of the swing is the index slew. */"
    foreach edge {rise fall} {
        attribute input_threshold_pct_$edge [number [expr {100 * [dict get $thresholds input]}]]
        attribute output_threshold_pct_$edge [number [expr {100 * [dict get $thresholds output]}]]
        attribute slew_lower_threshold_pct_$edge [number [expr {100 * [dict get $thresholds slew_lower]}]]
        attribute slew_upper_threshold_pct_$edge [number [expr {100 * [dict get $thresholds slew_upper]}]]
    }
    attribute slew_derate_from_library 1

    line ""
    open_group "lu_table_template (\"del_1_7_7\")"
    quoted variable_1 input_net_transition
    quoted variable_2 total_output_net_capacitance
    line "index_1 (\"1, 2, 3, 4, 5, 6, 7\");"
    line "index_2 (\"1, 2, 3, 4, 5, 6, 7\");"
    close_group
    open_group "power_lut_template (\"power_inputs_1\")"
    quoted variable_1 input_transition_time
    line "index_1 (\"1, 2, 3, 4, 5, 6, 7\");"
    close_group
    open_group "power_lut_template (\"power_outputs_1\")"
    quoted variable_1 input_transition_time
    quoted variable_2 total_output_net_capacitance
    line "index_1 (\"1, 2, 3, 4, 5, 6, 7\");"
    line "index_2 (\"1, 2, 3, 4, 5, 6, 7\");"
    close_group

    # Constraint templates of the kit's flip-flops and clock gates
    if {$constraints} {
        open_group "lu_table_template (\"vio_3_3_1\")"
        quoted variable_1 related_pin_transition
        quoted variable_2 constrained_pin_transition
        line "index_1 (\"1, 2, 3\");"
        line "index_2 (\"1, 2, 3\");"
        close_group
        open_group "lu_table_template (\"constraint_3_0_1\")"
        quoted variable_1 related_pin_transition
        line "index_1 (\"1, 2, 3\");"
        close_group
    }
}

# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

proc char::liberty::cell {name entry result area ranges} {
    if {[char::is_flop $entry]} {
        return [flop_cell $name $entry $result $area $ranges]
    }
    if {[char::is_gate $entry]} {
        return [gate_cell $name $entry $result $area]
    }
    set inputs [char::inputs $entry]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set supplies [dict get $entry supplies]

    line ""
    open_group "cell (\"$name\")"
    attribute area [number $area]

    set total 0.0
    foreach state [dict get $result leakage] {
        set total [expr {$total + [dict get $state value]}]
    }
    attribute cell_leakage_power [number [expr {$total / [llength [dict get $result leakage]]}]]
    foreach state [dict get $result leakage] {
        open_group "leakage_power ()"
        quoted when [char::logic::when [dict get $state state] $inputs]
        attribute value [number [dict get $state value]]
        close_group
    }

    if {[dict exists $entry shifter]} {
        attribute is_level_shifter true
        attribute level_shifter_type [dict get $entry shifter type]
        lassign [dict get $ranges input] low high
        line "input_voltage_range ([number $low], [number $high]);"
        lassign [dict get $ranges output] low high
        line "output_voltage_range ([number $low], [number $high]);"
    }
    if {[dict exists $entry isolation]} {
        attribute is_isolation_cell true
    }

    pg_pins $supplies

    foreach pin $inputs {
        input_pin $name $entry $result $pin
    }
    foreach pin [char::outputs $entry] {
        output_pin $name $entry $result $pin
    }
    close_group
}

proc char::liberty::input_pin {name entry result pin} {
    set rail [char::rail $entry $pin]
    set figures [dict get $result pins $pin]
    open_group "pin (\"$pin\")"
    attribute direction input
    foreach key {capacitance rise_capacitance fall_capacitance} {
        attribute $key [number [dict get $figures $key]]
    }
    attribute max_transition [number [lindex $::char::slews end]]
    quoted related_power_pin $rail
    quoted related_ground_pin VGND
    if {$rail ne "VPWR"} {
        quoted input_signal_level $rail
    }
    if {[dict exists $entry shifter] && [dict get $entry shifter data] eq $pin} {
        attribute level_shifter_data_pin true
    }
    if {[dict exists $entry shifter enable] && [dict get $entry shifter enable] eq $pin} {
        attribute level_shifter_enable_pin true
    }
    if {[dict exists $entry isolation]} {
        if {[dict get $entry isolation enable] eq $pin} {
            attribute isolation_cell_enable_pin true
        }
        if {[dict get $entry isolation data] eq $pin} {
            attribute isolation_cell_data_pin true
        }
    }
    if {[dict exists $result quiet $pin]} {
        set quiet [dict get $result quiet $pin]
        open_group "internal_power ()"
        quoted when [char::logic::when [dict get $quiet state] [char::inputs $entry]]
        foreach edge {rise fall} {
            table ${edge}_power power_inputs_1 [dict get $result slews] "" [dict get $quiet ${edge}_power]
        }
        close_group
    }
    close_group
}

proc char::liberty::output_pin {name entry result pin} {
    lassign [dict get $entry pins $pin] -> rail function power_down
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    open_group "pin (\"$pin\")"
    attribute direction output
    quoted function $function
    attribute max_capacitance [number [lindex $loads end]]
    quoted power_down_function $power_down
    quoted related_power_pin $rail
    quoted related_ground_pin VGND

    foreach arc [dict get $result arcs] {
        if {[dict get $arc to] ne $pin} {
            continue
        }
        set tables [dict get $arc tables]
        open_group "timing ()"
        quoted related_pin [dict get $arc from]
        attribute timing_sense [dict get $arc sense]
        attribute timing_type combinational
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            table $kind del_1_7_7 $slews $loads [dict get $tables $kind]
        }
        close_group
    }
    foreach arc [dict get $result arcs] {
        if {[dict get $arc to] ne $pin} {
            continue
        }
        set tables [dict get $arc tables]
        open_group "internal_power ()"
        quoted related_pin [dict get $arc from]
        foreach edge {rise fall} {
            table ${edge}_power power_outputs_1 $slews $loads [dict get $tables ${edge}_power]
        }
        close_group
    }
    close_group
}

# ------------------------------------------------------------------
# Flip-flop
# ------------------------------------------------------------------

proc char::liberty::pg_pins {supplies} {
    set bias [dict create]
    dict for {port fields} $supplies {
        switch -- [lindex $fields 0] {
            nwell { dict set bias primary_power $port }
            pwell { dict set bias primary_ground $port }
        }
    }
    dict for {port fields} $supplies {
        set type [lindex $fields 0]
        open_group "pg_pin (\"$port\")"
        attribute pg_type $type
        quoted voltage_name $port
        if {$type in {nwell pwell}} {
            attribute physical_connection device_layer
        } elseif {$port in {VPWR VGND} && [dict exists $bias $type]} {
            quoted related_bias_pin [dict get $bias $type]
        }
        close_group
    }
}

proc char::liberty::flop_cell {name entry result area ranges} {
    set flop [dict get $entry flop]
    set clock [dict get $flop clock]
    set data [dict get $flop data]
    set output [char::flop::output $entry]
    set pins [list $clock $data $output]

    line ""
    open_group "cell (\"$name\")"
    attribute area [number $area]

    set total 0.0
    foreach state [dict get $result leakage] {
        set total [expr {$total + [dict get $state value]}]
    }
    attribute cell_leakage_power [number [expr {$total / [llength [dict get $result leakage]]}]]
    foreach state [dict get $result leakage] {
        open_group "leakage_power ()"
        quoted when [char::logic::when [dict get $state state] $pins]
        attribute value [number [dict get $state value]]
        close_group
    }

    if {[dict exists $entry shifter]} {
        attribute is_level_shifter true
        attribute level_shifter_type [dict get $entry shifter type]
        lassign [dict get $ranges input] low high
        line "input_voltage_range ([number $low], [number $high]);"
        lassign [dict get $ranges output] low high
        line "output_voltage_range ([number $low], [number $high]);"
    }

    lassign [dict get $flop state] state complement
    open_group "ff (\"$state\", \"$complement\")"
    quoted clocked_on $clock
    quoted next_state [dict get $flop next_state]
    close_group

    pg_pins [dict get $entry supplies]

    set constraints [dict get $result constraints]
    set related [dict get $constraints related_slews]
    set constrained [dict get $constraints constrained_slews]
    foreach pin [list $clock $data] {
        set figures [dict get $result pins $pin]
        set rail [char::rail $entry $pin]
        open_group "pin (\"$pin\")"
        attribute direction input
        if {$pin eq $clock} {
            attribute clock true
        }
        foreach key {capacitance rise_capacitance fall_capacitance} {
            attribute $key [number [dict get $figures $key]]
        }
        attribute max_transition [number [lindex $::char::slews end]]
        quoted related_power_pin $rail
        quoted related_ground_pin VGND
        if {$rail ne "VPWR"} {
            quoted input_signal_level $rail
        }
        if {[dict exists $entry shifter] && [dict get $entry shifter data] eq $pin} {
            attribute level_shifter_data_pin true
        }
        foreach group [dict get $result power] {
            if {[dict get $group pin] ne $pin} {
                continue
            }
            open_group "internal_power ()"
            if {[dict get $group when] ne ""} {
                quoted when [dict get $group when]
            }
            foreach edge {rise fall} {
                table ${edge}_power power_inputs_1 [dict get $result slews] "" [dict get $group ${edge}_power]
            }
            close_group
        }
        if {$pin eq $clock} {
            open_group "timing ()"
            quoted related_pin $clock
            attribute timing_type min_pulse_width
            foreach edge {rise fall} level {high low} {
                table ${edge}_constraint constraint_3_0_1 $related "" [dict get $constraints pulse $level]
            }
            close_group
        } else {
            foreach check {setup hold} {
                open_group "timing ()"
                quoted related_pin $clock
                attribute timing_type ${check}_rising
                foreach edge {rise fall} {
                    table ${edge}_constraint vio_3_3_1 $related $constrained [dict get $constraints $check $edge]
                }
                close_group
            }
        }
        close_group
    }

    lassign [dict get $entry pins $output] -> rail function power_down
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set arc [lindex [dict get $result arcs] 0]
    set tables [dict get $arc tables]
    open_group "pin (\"$output\")"
    attribute direction output
    quoted function $function
    attribute max_capacitance [number [lindex $loads end]]
    quoted power_down_function $power_down
    quoted related_power_pin $rail
    quoted related_ground_pin VGND
    open_group "timing ()"
    quoted related_pin $clock
    attribute timing_sense [dict get $arc sense]
    attribute timing_type [dict get $arc type]
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        table $kind del_1_7_7 $slews $loads [dict get $tables $kind]
    }
    close_group
    open_group "internal_power ()"
    quoted related_pin $clock
    foreach edge {rise fall} {
        table ${edge}_power power_outputs_1 $slews $loads [dict get $tables ${edge}_power]
    }
    close_group
    close_group
    close_group
}

# ------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------

proc char::liberty::input_power {result pin} {
    foreach group [dict get $result power] {
        if {[dict get $group pin] ne $pin} {
            continue
        }
        open_group "internal_power ()"
        if {[dict get $group when] ne ""} {
            quoted when [dict get $group when]
        }
        foreach edge {rise fall} {
            table ${edge}_power power_inputs_1 [dict get $result slews] "" [dict get $group ${edge}_power]
        }
        close_group
    }
}

# Statetable rows of the latch: the next state of every level of the
# controls while the clock is low, and no change while it is high
proc char::liberty::statetable_rows {entry} {
    set controls [char::gate::controls $entry]
    set order [lsearch -all -inline -not -exact [char::inputs $entry] [char::gate::clock $entry]]
    set rows {}
    foreach state [char::logic::states $order] {
        set levels [lmap pin $order {expr {[dict get $state $pin] ? "H" : "L"}}]
        set next [expr {[char::logic::value [char::gate::next_state $entry] $state] ? "H" : "L"}]
        lappend rows "L [join $levels { }] : - : $next"
    }
    lappend rows "H [join [lrepeat [llength $order] -] { }] : - : N"
    return $rows
}

# The clock-gating form of the kit's sky130_fd_sc_hd__dlclkp_1: the
# latch as a statetable on an internal pin, the output's state_function
# of the clock and that pin, and the clock_gate pin attributes
proc char::liberty::gate_cell {name entry result area} {
    set gate [dict get $entry gate]
    set clock [dict get $gate clock]
    set enable [dict get $gate enable]
    set state [dict get $gate state]
    set output [char::gate::output $entry]
    set inputs [char::inputs $entry]
    set controls [lsearch -all -inline -not -exact $inputs $clock]
    set pins [concat $inputs [list $output]]

    line ""
    open_group "cell (\"$name\")"
    attribute area [number $area]
    quoted clock_gating_integrated_cell [dict get $gate style]

    set total 0.0
    foreach leak [dict get $result leakage] {
        set total [expr {$total + [dict get $leak value]}]
    }
    attribute cell_leakage_power [number [expr {$total / [llength [dict get $result leakage]]}]]
    foreach leak [dict get $result leakage] {
        open_group "leakage_power ()"
        quoted when [char::logic::when [dict get $leak state] $pins]
        attribute value [number [dict get $leak value]]
        close_group
    }

    pg_pins [dict get $entry supplies]

    set constraints [dict get $result constraints]
    set related [dict get $constraints related_slews]
    set constrained [dict get $constraints constrained_slews]
    foreach pin $inputs {
        set figures [dict get $result pins $pin]
        open_group "pin (\"$pin\")"
        attribute direction input
        if {$pin eq $clock} {
            attribute clock true
            attribute clock_gate_clock_pin true
        } elseif {$pin eq $enable} {
            attribute clock_gate_enable_pin true
        }
        foreach key {capacitance rise_capacitance fall_capacitance} {
            attribute $key [number [dict get $figures $key]]
        }
        attribute max_transition [number [lindex $::char::slews end]]
        quoted related_power_pin [char::rail $entry $pin]
        quoted related_ground_pin VGND
        input_power $result $pin
        if {$pin eq $clock} {
            open_group "timing ()"
            quoted related_pin $clock
            attribute timing_type min_pulse_width
            foreach edge {rise fall} level {high low} {
                table ${edge}_constraint constraint_3_0_1 $related "" [dict get $constraints pulse $level]
            }
            close_group
        } else {
            foreach check {setup hold} {
                open_group "timing ()"
                quoted related_pin $clock
                attribute timing_type ${check}_rising
                foreach edge {rise fall} {
                    table ${edge}_constraint vio_3_3_1 $related $constrained [dict get $constraints $check $pin $edge]
                }
                close_group
            }
        }
        close_group
    }

    lassign [dict get $entry pins $output] -> rail function power_down
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set arc [lindex [dict get $result arcs] 0]
    set tables [dict get $arc tables]
    open_group "pin (\"$output\")"
    attribute direction output
    attribute clock_gate_out_pin true
    quoted state_function $function
    attribute max_capacitance [number [lindex $loads end]]
    quoted power_down_function $power_down
    quoted related_power_pin $rail
    quoted related_ground_pin VGND
    open_group "timing ()"
    quoted related_pin $clock
    attribute timing_sense [dict get $arc sense]
    attribute timing_type [dict get $arc type]
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        table $kind del_1_7_7 $slews $loads [dict get $tables $kind]
    }
    close_group
    open_group "internal_power ()"
    quoted related_pin $clock
    foreach edge {rise fall} {
        table ${edge}_power power_outputs_1 $slews $loads [dict get $tables ${edge}_power]
    }
    close_group
    close_group

    open_group "pin (\"$state\")"
    attribute direction internal
    quoted internal_node $state
    quoted related_power_pin VPWR
    quoted related_ground_pin VGND
    close_group
    open_group "statetable (\"[join [concat [list $clock] $controls] { }]\", \"$state\")"
    quoted table [join [statetable_rows $entry] ", "]
    close_group
    close_group
}

# ------------------------------------------------------------------
# Whole file
# ------------------------------------------------------------------

# Text of the Liberty of corner_name from the result of every cell
proc char::liberty::build {corner_name limits cells results lefs} {
    variable lines
    variable indent
    set lines {}
    set indent ""

    set corners [char::corners::read $limits]
    if {![dict exists $corners $corner_name]} {
        error "$limits has no corner $corner_name (it has [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $corner_name]
    set map [voltage_map $corner]

    # Range of each side of a shifter over every corner of the specification
    set vddl {}
    set vdd {}
    dict for {other fields} $corners {
        lappend vddl [char::corners::volts $fields vddl]
        lappend vdd [dict get $fields vdd]
    }
    set ranges [dict create \
        input  [list [tcl::mathfunc::min {*}$vddl] [tcl::mathfunc::max {*}$vddl]] \
        output [list [tcl::mathfunc::min {*}$vdd] [tcl::mathfunc::max {*}$vdd]]]

    if {$cells eq {}} {
        error "no cell to write"
    }
    set found {}
    foreach name $cells {
        set entry [char::entry $name]
        set result [char::read_result [file join $results $name $corner_name result.tcl] $name]
        check_conditions $result $corner $map
        check_entry $name $entry $result
        if {[dict get $result thresholds] ne $::char::thresholds} {
            error "$name was measured with thresholds [dict get $result thresholds], not $::char::thresholds"
        }
        lappend found [list $name $entry $result [area [file join $lefs $name.lef] $name]]
    }

    set constraints 0
    foreach item $found {
        if {[char::is_flop [lindex $item 1]] || [char::is_gate [lindex $item 1]]} {
            set constraints 1
        }
    }
    line "/* generated by char/liberty.tcl from the ngspice runs of char/char.tcl, corner $corner_name */"
    header $corner $map $constraints
    foreach item $found {
        cell {*}$item $ranges
    }
    close_group
    return [join $lines \n]\n
}

proc char::liberty::write {corner_name limits cells results lefs target} {
    # A failed write leaves no Liberty behind to be taken for this one
    file delete -force $target
    set text [build $corner_name $limits $cells $results $lefs]
    check_written $text $limits $corner_name
    char::write_atomic $target $text
    return $target
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER"
        exit 2
    }
    set corner_name [lindex $::argv 0]
    set root $char::liberty::root
    if {[catch {
        char::liberty::write $corner_name [file join $root signoff axlift.limits.toml] \
            $char::library [file join $root build char] [file join $root lef] \
            [file join $root build lib axlift__$corner_name.lib]
    } message]} {
        puts stderr "liberty: $corner_name: $message"
        exit 1
    }
    puts "liberty: wrote $message"
}
