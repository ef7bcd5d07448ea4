# ------------------------------------------------------------------
# gate.tcl: runs and ngspice deck of a clock gate
# ------------------------------------------------------------------

# A clock gate is run as copies of the cell in one circuit, as a
# flip-flop is, and shares the flip-flop's grid, copies, bisection,
# meters and pulse clock. Its constraints and pulse widths judge the
# pulse that the output gives on a clock rise: a full pulse where the
# latched enable is 1, none where it is 0.

namespace eval char::gate {
    # Constraint and reference runs, ns: the judged clock rise, and the
    # time that the clock then stays high until the run ends. The
    # widest range of the grid puts the earliest control edge at
    # 1.55 ns; a rise at 10 ns gave the same figures 5 % slower.
    variable rise 6.0
    variable high 5.0

    # Pulse runs, ns after first and second: the enable pin moves while
    # the clock is low before a high pulse, and while it is high before
    # a low one
    variable high_changes {5.0 6.5}
    variable low_changes  {2.0 4.5}

    # Table runs take the tolerances of a combinational cell's tables.
    # At the flip-flop's trtol of 3 the solver left so few points on a
    # GCLK edge of 40 ps to 70 ps, behind a CLK ramp of up to 2.5 ns,
    # that its transition read up to 3.6 ps long.
    variable table_options $::char::options
}

# ------------------------------------------------------------------
# Names and levels
# ------------------------------------------------------------------

proc char::gate::clock {entry} {
    dict get $entry gate clock
}

proc char::gate::output {entry} {
    lindex [char::outputs $entry] 0
}

proc char::gate::next_state {entry} {
    dict get $entry gate next_state
}

# Inputs that the latch takes, the enable pin first
proc char::gate::controls {entry} {
    set enable [dict get $entry gate enable]
    set others [lsearch -all -inline -not -exact [char::inputs $entry] [clock $entry]]
    concat [list $enable] [lsearch -all -inline -not -exact $others $enable]
}

# Levels of the other controls in which pin moves the latched enable,
# the first such state
proc char::gate::side {entry pin} {
    set others [lsearch -all -inline -not -exact [controls $entry] $pin]
    foreach state [char::logic::states $others] {
        if {[char::logic::effect [next_state $entry] $pin $state] != 0} {
            return $state
        }
    }
    error "$pin never moves the latched enable of '[next_state $entry]'"
}

# Level of pin that sets the enable, the others at its side state
proc char::gate::asserting {entry pin} {
    expr {[char::logic::effect [next_state $entry] $pin [side $entry $pin]] > 0 ? 1 : 0}
}

# Enable that pin at level latches, the others at its side state
proc char::gate::enable_at {entry pin level} {
    char::logic::value [next_state $entry] [dict merge [side $entry $pin] [dict create $pin $level]]
}

proc char::gate::edge {level} {
    expr {$level ? "rise" : "fall"}
}

# ------------------------------------------------------------------
# Table phases
# ------------------------------------------------------------------

# {start phases}: the level of every input at the operating point, and
# the phases of a table run, one edge each. Each control in turn, the
# others at its side state, sets the enable while the clock is low; the
# clock rises and falls through the output; the control clears the
# enable; the clock rises and falls with the output still; the control
# moves both ways while the clock is high. Between blocks the others
# move while the clock is low, in an order that keeps the enable at 0.
# A phase is {pin edge role block level}, level being the output's
# after it.
proc char::gate::phases {entry} {
    set clock [clock $entry]
    set next [next_state $entry]
    set first [lindex [controls $entry] 0]
    set levels [dict merge [side $entry $first] [dict create $first [expr {1 - [asserting $entry $first]}]]]
    set start [dict merge [dict create $clock 0] $levels]

    set phases {}
    foreach pin [controls $entry] {
        set on [asserting $entry $pin]
        set wanted [dict merge [side $entry $pin] [dict create $pin [expr {1 - $on}]]]
        set pending {}
        dict for {other level} $wanted {
            if {[dict get $levels $other] != $level} {
                lappend pending $other
            }
        }
        while {$pending ne {}} {
            set moved ""
            foreach other $pending {
                set trial [dict replace $levels $other [dict get $wanted $other]]
                if {[char::logic::value $next $trial] == 0} {
                    set moved $other
                    break
                }
            }
            if {$moved eq ""} {
                error "no order of [join $pending {, }] keeps the enable at 0 between blocks"
            }
            lappend phases [dict create pin $moved edge [edge [dict get $wanted $moved]] role move block $pin level 0]
            set levels $trial
            set pending [lsearch -all -inline -not -exact $pending $moved]
        }

        set setting [edge $on]
        set clearing [edge [expr {1 - $on}]]
        foreach {moving edge role level} [list \
                $pin   $setting  set   0 \
                $clock rise      arc   1 \
                $clock fall      arc   0 \
                $pin   $clearing clear 0 \
                $clock rise      still 0 \
                $pin   $setting  held  0 \
                $pin   $clearing held  0 \
                $clock fall      still 0] {
            lappend phases [dict create pin $moving edge $edge role $role block $pin level $level]
        }
    }
    list $start $phases
}

# Phase indices of a role in the first block, or in pin's block, by
# edge: {rise {...} fall {...}}
proc char::gate::phase_indices {entry role {pin ""}} {
    lassign [phases $entry] start phases
    if {$pin eq ""} {
        set pin [lindex [controls $entry] 0]
    }
    set found [dict create rise {} fall {}]
    set index 0
    foreach phase $phases {
        if {[dict get $phase block] eq $pin && [dict get $phase role] in $role} {
            dict lappend found [dict get $phase edge] $index
        }
        incr index
    }
    return $found
}

# PWL points of pin through the phases, from its start level
proc char::gate::phase_points {entry pin start phases ramp high stop} {
    set level [expr {[dict get $start $pin] * $high}]
    set points [list 0 $level]
    set index 0
    foreach phase $phases {
        if {[dict get $phase pin] eq $pin} {
            set time [char::flop::phase_time $entry $index]
            set after [expr {[dict get $phase edge] eq "rise" ? $high : 0.0}]
            lappend points $time $level [expr {$time + $ramp}] $after
            set level $after
        }
        incr index
    }
    lappend points $stop $level
}

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------

# Every run of the session, in order: a table run for each slew, the
# reference delays, setup and hold of each edge of each control, the
# pulse widths and the leakage runs, at most one state a copy
proc char::gate::plan {name entry corner slews loads} {
    set copies $::char::flop::copies
    set runs [char::flop::table_runs $name $slews $loads]
    lappend runs [dict create kind reference]
    foreach pin [controls $entry] {
        foreach check {setup hold} {
            foreach edge {rise fall} {
                lappend runs [dict create kind constraint pin $pin check $check edge $edge]
            }
        }
    }
    lappend runs [dict create kind pulse]
    set states [leak_states $entry]
    for {set from 0} {$from < [llength $states]} {incr from $copies} {
        lappend runs [dict create kind leak states [lrange $states $from [expr {$from + $copies - 1}]]]
    }

    set count 0
    set numbered {}
    foreach run $runs {
        dict set run id r[incr count]
        lappend numbered $run
    }
    return $numbered
}

# Every state of the clock, the controls and the output: the output is
# 0 while the clock is low, and either latched enable while it is high
proc char::gate::leak_states {entry} {
    set clock [clock $entry]
    set output [output $entry]
    set states {}
    foreach level {0 1} {
        foreach controls [char::logic::states [controls $entry]] {
            foreach enable [expr {$level ? {0 1} : {0}}] {
                set state [dict create $clock $level]
                foreach pin [char::inputs $entry] {
                    if {$pin ne $clock} {
                        dict set state $pin [dict get $controls $pin]
                    }
                }
                dict set state $output $enable
                lappend states $state
            }
        }
    }
    return $states
}

proc char::gate::used_copies {run} {
    if {[dict get $run kind] eq "reference"} {
        return [llength $::char::flop::related_slews]
    }
    char::flop::used_copies $run
}

# ------------------------------------------------------------------
# Table runs
# ------------------------------------------------------------------

# Charge meters of a run, as pairs {source phase}: the supplies of
# each copy of a table run in the first block's clock phases, those of
# copy 1 in every phase where a control moves, and, where the run
# measures the capacitances, the clock of copy 1 in the first block's
# clock phases and each control of copy 1 in its own block
proc char::gate::metered {entry corner run} {
    set pairs {}
    if {[dict get $run kind] ne "table"} {
        return $pairs
    }
    lassign [phases $entry] start phases
    set clock_phases {}
    set control_phases {}
    set own [dict create]
    set index 0
    set first [lindex [controls $entry] 0]
    foreach phase $phases {
        set role [dict get $phase role]
        if {$role in {arc still} && [dict get $phase block] eq $first} {
            lappend clock_phases $index
        } elseif {$role in {set clear held}} {
            lappend control_phases $index
            dict lappend own [dict get $phase pin] $index
        }
        incr index
    }
    for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
        set metered $clock_phases
        if {$copy == 1} {
            set metered [lsort -integer [concat $clock_phases $control_phases]]
        }
        foreach port [char::flop::powered $entry $corner] {
            foreach phase $metered {
                lappend pairs [list [char::flop::supply_source $port $copy] $phase]
            }
        }
    }
    if {[dict get $run charge]} {
        foreach phase $clock_phases {
            lappend pairs [list [char::flop::input_source [clock $entry] 1] $phase]
        }
        dict for {pin indices} $own {
            foreach phase $indices {
                lappend pairs [list [char::flop::input_source $pin 1] $phase]
            }
        }
    }
    return $pairs
}

# A table run drives every used copy through the phases at the run's
# slew, and copy k carries load k
proc char::gate::table_run {entry corner run} {
    variable table_options
    set thresholds $::char::thresholds
    lassign [phases $entry] start phases
    set ramp [char::flop::ns [char::ramp [dict get $run slew]]]
    set stop [char::flop::phase_time $entry [llength $phases]]
    set used [used_copies $run]
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]

    set lines [list "option $table_options"]
    for {set copy 1} {$copy <= $::char::flop::copies} {incr copy} {
        if {$copy > $used} {
            lappend lines {*}[char::flop::still $entry $copy $stop]
            continue
        }
        foreach pin [char::inputs $entry] {
            lappend lines {*}[char::flop::drive [char::flop::input_source $pin $copy] \
                [phase_points $entry $pin $start $phases $ramp [char::high_level $entry $corner $pin] $stop]]
        }
        lappend lines [char::flop::load_line $copy [lindex [dict get $run loads] [expr {$copy - 1}]]]
    }
    set step [char::number [char::flop::step $entry]]
    lappend lines "tran $step [char::number $stop] 0 $step"

    set names {}
    set arcs [phase_indices $entry arc]
    for {set copy 1} {$copy <= $used} {incr copy} {
        set node [char::flop::net $output $copy]
        dict for {direction indices} $arcs {
            set phase [lindex $indices 0]
            set edge [char::flop::phase_time $entry $phase]
            set crossing [expr {$edge + $ramp * [dict get $thresholds input]}]
            foreach {label share} [list mid [dict get $thresholds output] \
                    low [dict get $thresholds slew_lower] high [dict get $thresholds slew_upper]] {
                lappend lines "meas tran ${label}${phase}_$copy when v($node)=[char::number [expr {$share * $swing}]] $direction=1 td=[char::number $edge]"
            }
            lappend lines "let delay${phase}_$copy = mid${phase}_$copy - [char::number $crossing]" \
                "let slew${phase}_$copy = abs(high${phase}_$copy - low${phase}_$copy)"
            lappend names delay${phase}_$copy slew${phase}_$copy
        }
        for {set phase 0} {$phase < [llength $phases]} {incr phase} {
            lappend lines "meas tran end${phase}_$copy find v($node) at=[char::number [lindex [char::flop::window $entry $phase] 1]]"
            lappend names end${phase}_$copy
        }
    }
    lassign [char::flop::meter_measures $entry $corner $run ::char::gate] measured metered
    lappend lines {*}$measured
    lappend names {*}$metered
    list $lines $names
}

# ------------------------------------------------------------------
# Reference delays
# ------------------------------------------------------------------

# Time from the judged clock rise to the output within band of VPWR,
# the enable latched at 1 long before, at each clock slew
proc char::gate::reference_run {entry corner run} {
    variable rise
    variable high
    set related $::char::flop::related_slews
    set band $::char::flop::band
    set stop [char::flop::ns [expr {$rise + $high}]]
    set clock [clock $entry]
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]
    set enable [lindex [controls $entry] 0]
    set levels [dict merge [side $entry $enable] [dict create $enable [asserting $entry $enable]]]
    set used [used_copies $run]

    set lines [list "option $::char::flop::constraint_options"]
    for {set copy 1} {$copy <= $::char::flop::copies} {incr copy} {
        lappend lines "let nominal_$copy = 0"
    }
    for {set copy 1} {$copy <= $::char::flop::copies} {incr copy} {
        if {$copy > $used} {
            lappend lines {*}[char::flop::still $entry $copy $stop]
            continue
        }
        set ramp [char::flop::ns [char::ramp [lindex $related [expr {$copy - 1}]]]]
        lappend lines {*}[judged_clock $entry $corner $copy $ramp $stop]
        dict for {pin level} $levels {
            lappend lines {*}[held $entry $corner $pin $copy $level $stop]
        }
        lappend lines [char::flop::load_line $copy $::char::flop::load]
    }
    set step [char::number [char::flop::constraint_step]]
    lappend lines "tran $step [char::number $stop] 0 $step"
    set level [char::number [expr {(1 - $band) * $swing}]]
    for {set copy 1} {$copy <= $used} {incr copy} {
        set ramp [char::flop::ns [char::ramp [lindex $related [expr {$copy - 1}]]]]
        lappend lines "meas tran reach_$copy when v([char::flop::net $output $copy])=$level rise=1 td=[char::number [expr {[char::flop::ns $rise] - $ramp / 2}]]" \
            "let const.nominal_$copy = reach_$copy - [char::number [char::flop::ns $rise]]"
    }
    lappend lines "destroy all"
    set names {}
    for {set copy 1} {$copy <= $used} {incr copy} {
        lappend names nominal_$copy
    }
    list $lines $names
}

# Lines that hold pin of a copy at level
proc char::gate::held {entry corner pin copy level stop} {
    set volts [expr {$level * [char::high_level $entry $corner $pin]}]
    char::flop::drive [char::flop::input_source $pin $copy] [list 0 $volts $stop $volts]
}

# The clock of a constraint or reference copy: low from the operating
# point, so that the latch has long been open, then the judged rise
proc char::gate::judged_clock {entry corner copy ramp stop} {
    variable rise
    set clock [clock $entry]
    char::flop::drive [char::flop::input_source $clock $copy] [char::flop::crossing_points 0.0 \
        [list [char::flop::ns $rise] [char::high_level $entry $corner $clock] $ramp] $stop]
}

# Instant by which the output must have reached VPWR: the judged rise
# at ns plus the reference delay of the clock slew, stretched by pushout
proc char::gate::check_time {at slew_index} {
    set pushout $::char::flop::pushout
    return "[char::number [char::flop::ns $at]] + nominal_[expr {$slew_index + 1}] * [char::number [expr {1 + $pushout}]]"
}

# ------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------

# Setup: the control takes its new level the tried time before the
# judged clock rise. Hold: the control, at its old level since the
# operating point, leaves it the tried time after that rise. The other
# controls sit at its side state. A step passes where the output gives
# a full pulse of the enable that must be latched, within band of VPWR
# from the nominal delay stretched by pushout to the end of the run, or
# no pulse at all, within band of 0 from the start of the clock ramp to
# the end. edge is that of the control.
proc char::gate::constraint_run {entry corner run} {
    variable rise
    variable high
    set related $::char::flop::related_slews
    set constrained $::char::flop::constrained_slews
    set pin [dict get $run pin]
    set check [dict get $run check]
    set edge [dict get $run edge]
    set stop [char::flop::ns [expr {$rise + $high}]]
    set pin_high [char::high_level $entry $corner $pin]
    set old_level [expr {$edge eq "rise" ? 0 : 1}]
    set new_level [expr {1 - $old_level}]
    set latched [enable_at $entry $pin [expr {$check eq "setup" ? $new_level : $old_level}]]
    set used [used_copies $run]
    set last [char::number [char::flop::last_instant $stop]]

    set fixed [list "option $::char::flop::constraint_options"]
    set ranges {}
    set checks {}
    for {set copy 1} {$copy <= $::char::flop::copies} {incr copy} {
        if {$copy > $used} {
            lappend fixed {*}[char::flop::still $entry $copy $stop]
            continue
        }
        lassign [char::flop::grid_point $copy] clock_index data_index
        set clock_ramp [char::flop::ns [char::ramp [lindex $related $clock_index]]]
        set data_ramp [char::flop::ns [char::ramp [lindex $constrained $data_index]]]
        lappend fixed {*}[judged_clock $entry $corner $copy $clock_ramp $stop]
        dict for {other level} [side $entry $pin] {
            lappend fixed {*}[held $entry $corner $other $copy $level $stop]
        }
        lappend fixed [char::flop::load_line $copy $::char::flop::load]
        lappend ranges [char::flop::range $check [list $clock_ramp $data_ramp]]
        if {$latched} {
            lappend checks [list [check_time $rise $clock_index] $last 1]
        } else {
            lappend checks [list [char::number [expr {[char::flop::ns $rise] - $clock_ramp / 2}]] $last 0]
        }
    }

    set old [char::number [expr {$old_level * $pin_high}]]
    set new [char::number [expr {$new_level * $pin_high}]]
    set at [char::number [char::flop::ns $rise]]
    set end [char::number $stop]
    set sign [expr {$check eq "setup" ? "-" : "+"}]
    set sources {
        set step_lines {}
        for {set copy 1} {$copy <= $used} {incr copy} {
            lassign [char::flop::grid_point $copy] clock_index data_index
            set ramp [char::flop::ns [char::ramp [lindex $constrained $data_index]]]
            set half [char::number [expr {$ramp / 2}]]
            set source [char::flop::input_source $pin $copy]
            lappend step_lines \
                "let d0_$copy = $at $sign t_$copy - $half" \
                "let d1_$copy = $at $sign t_$copy + $half" \
                "alter $source dc=$old" \
                "alter @$source\[pwl\] = \[ 0 $old \$&d0_$copy $old \$&d1_$copy $new $end $new \]"
        }
        set step_lines
    }
    lassign [char::flop::bisection $entry $corner $run $ranges $checks $stop $sources] lines names
    list [concat $fixed $lines] $names
}

# ------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------

# A high pulse of the tried width follows a long low phase in which
# the enable pin set the enable, and must give a full pulse, reaching
# within band of VPWR and back within band of 0 5 ns after it starts;
# the pin then clears the enable and a second pulse must give nothing.
# A low pulse comes after a long high phase in which the pin cleared
# the enable, and the output must then stay within band of 0 from the
# nominal delay stretched by pushout after the clock rise; the pin then
# sets the enable in the next high phase, and after a second low pulse
# the output must stay within band of VPWR. The clock is that of a
# flip-flop's pulse run.
proc char::gate::pulse_run {entry corner run} {
    variable high_changes
    variable low_changes
    set related $::char::flop::related_slews
    set first $::char::flop::first
    set second $::char::flop::second
    set third $::char::flop::third
    set stop [char::flop::ns [expr {$third + $::char::flop::tail}]]
    set clock [clock $entry]
    set clock_high [char::high_level $entry $corner $clock]
    set enable [lindex [controls $entry] 0]
    set enable_high [char::high_level $entry $corner $enable]
    set on [asserting $entry $enable]
    set used [used_copies $run]
    set fast [char::flop::setup_ramp]
    set last [char::number [char::flop::last_instant $stop]]

    set fixed [list "option $::char::flop::constraint_options"]
    set ranges {}
    set checks {}
    for {set copy 1} {$copy <= $::char::flop::copies} {incr copy} {
        if {$copy > $used} {
            lappend fixed {*}[char::flop::still $entry $copy $stop]
            continue
        }
        lassign [char::flop::pulse_point $copy] level index
        set ramp [char::flop::ns [char::ramp [lindex $related $index]]]
        if {$level eq "high"} {
            set levels [list [expr {1 - $on}] $on [expr {1 - $on}]]
            set changes [list [expr {$first + [lindex $high_changes 0]}] [expr {$second + [lindex $high_changes 1]}]]
            set back [char::number [char::flop::ns [expr {$second + 5.0}]]]
            set checks_of_copy [list \
                [char::number [expr {[char::flop::ns $second] - $ramp / 2}]] $back reach \
                $back $back 0 \
                [char::number [expr {[char::flop::ns $third] - $ramp / 2}]] $last 0]
        } else {
            set levels [list $on [expr {1 - $on}] $on]
            set changes [list [expr {$first + [lindex $low_changes 0]}] [expr {$second + [lindex $low_changes 1]}]]
            set checks_of_copy [list \
                [check_time $second $index] [char::number [char::flop::ns [expr {$second + [lindex $low_changes 1] - 0.5}]]] 0 \
                [check_time $third $index] $last 1]
        }
        lappend fixed {*}[char::flop::drive [char::flop::input_source $enable $copy] \
            [char::flop::crossing_points [expr {[lindex $levels 0] * $enable_high}] [list \
                [char::flop::ns [lindex $changes 0]] [expr {[lindex $levels 1] * $enable_high}] $fast \
                [char::flop::ns [lindex $changes 1]] [expr {[lindex $levels 2] * $enable_high}] $fast] $stop]]
        dict for {other other_level} [side $entry $enable] {
            lappend fixed {*}[held $entry $corner $other $copy $other_level $stop]
        }
        lappend fixed [char::flop::load_line $copy $::char::flop::load]
        lappend ranges [char::flop::range pulse [list $ramp]]
        lappend checks $checks_of_copy
    }

    set sources {
        set step_lines {}
        for {set copy 1} {$copy <= $used} {incr copy} {
            lassign [char::flop::pulse_point $copy] level index
            set ramp [char::flop::ns [char::ramp [lindex $related $index]]]
            lappend step_lines {*}[char::flop::pulse_clock [char::flop::input_source $clock $copy] \
                $copy $level $ramp $clock_high $stop]
        }
        set step_lines
    }
    lassign [char::flop::bisection $entry $corner $run $ranges $checks $stop $sources] lines names
    list [concat $fixed $lines] $names
}

# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

# Copy k holds the k-th state of the run. Where the clock is high, the
# controls first latch the state's enable while the clock is low, the
# clock rises at 1 ns and the controls move to their levels at 5 ns;
# where it is low, the controls sit at their levels throughout. The
# currents are read after leak_hold, by which time every node has
# settled.
proc char::gate::leak_run {entry corner run} {
    set hold $::char::flop::leak_hold
    set clock [clock $entry]
    set output [output $entry]
    set controls [controls $entry]
    set states [dict get $run states]
    set ramp [char::flop::setup_ramp]
    set stop $hold
    set last [char::number [char::flop::last_instant $stop]]

    set lines [list "option $::char::flop::constraint_options" "option gmin=[char::number $::char::ngspice::leak_gmin]"]
    for {set copy 1} {$copy <= $::char::flop::copies} {incr copy} {
        if {$copy > [llength $states]} {
            lappend lines {*}[char::flop::still $entry $copy $stop]
            continue
        }
        set state [lindex $states [expr {$copy - 1}]]
        set writing $state
        if {[dict get $state $clock]} {
            foreach levels [char::logic::states $controls] {
                if {[char::logic::value [next_state $entry] $levels] == [dict get $state $output]} {
                    set writing $levels
                    break
                }
            }
            lappend lines {*}[char::flop::drive [char::flop::input_source $clock $copy] [char::flop::crossing_points 0.0 \
                [list [char::flop::ns 1.0] [char::high_level $entry $corner $clock] $ramp] $stop]]
        } else {
            lappend lines {*}[held $entry $corner $clock $copy 0 $stop]
        }
        foreach pin $controls {
            set high [char::high_level $entry $corner $pin]
            lappend lines {*}[char::flop::drive [char::flop::input_source $pin $copy] [char::flop::crossing_points \
                [expr {[dict get $writing $pin] * $high}] \
                [list [char::flop::ns 5.0] [expr {[dict get $state $pin] * $high}] $ramp] $stop]]
        }
        lappend lines [char::flop::load_line $copy $::char::flop::load]
    }
    lappend lines "tran [char::number [char::flop::ns 0.1]] [char::number $stop] 0 [char::number $::char::flop::leak_step]"
    lassign [char::flop::leak_measures $entry $corner [llength $states] $output $last] measures names
    list [concat $lines $measures] $names
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc char::gate::run_lines {entry corner run} {
    switch -- [dict get $run kind] {
        table      { table_run $entry $corner $run }
        reference  { reference_run $entry $corner $run }
        constraint { constraint_run $entry $corner $run }
        pulse      { pulse_run $entry $corner $run }
        leak       { leak_run $entry $corner $run }
        default    { error "no run of kind [dict get $run kind]" }
    }
}

proc char::gate::describe {run} {
    switch -- [dict get $run kind] {
        table      { return "clock to output, slew [dict get $run slew] ns, loads [join [dict get $run loads] {, }] pF" }
        reference  { return "reference delays" }
        constraint { return "[dict get $run check] of the [dict get $run pin] [dict get $run edge]" }
        pulse      { return "pulse widths" }
        leak       { return "leakage in [llength [dict get $run states]] states" }
    }
}

proc char::gate::deck {name entry corner plan netlist models} {
    char::flop::deck $name $entry $corner $plan $netlist $models ::char::gate
}

# {id names} of every value that the deck echoes
proc char::gate::wanted {entry corner plan} {
    set wanted [dict create]
    foreach run $plan {
        dict set wanted [dict get $run id] [lindex [run_lines $entry $corner $run] 1]
    }
    return $wanted
}
