# ------------------------------------------------------------------
# flop.tcl: runs and ngspice deck of a flip-flop
# ------------------------------------------------------------------

# A flip-flop is run as copies of the cell in one circuit, so that the
# nine points of a constraint grid share each transient of their
# bisection. The table runs put one load on each copy, the pulse run
# one clock slew and leakage one state.

namespace eval char::flop {
    # Constraint grid of the kit's sky130_fd_sc_hd__dfxtp_1, template
    # vio_3_3_1: related (clock) slew by constrained (data) slew, ns.
    # Pulse widths take the clock slews alone (constraint_3_0_1).
    variable related_slews     {0.01 0.5 1.5}
    variable constrained_slews {0.01 0.5 1.5}

    # One copy of the cell for each grid point
    variable copies 9

    # Bisection steps of each kind, at most 12. A pulse width is long
    # enough that a coarser end serves.
    variable steps {constraint 9 pulse 7}

    # Range searched, ns: span beyond the ramps of the grid point
    variable spans {setup 0.7 hold 0.7 pulse 1.5}

    # A step passes where Q lies within band of its new rail, as a share
    # of the swing, both at its nominal delay to that level stretched by
    # pushout and at the end of the run.
    variable band    0.1
    variable pushout 0.2

    # Load on Q in the constraint runs, pF
    variable load 0.0005

    # Constraint runs, ns: the clock rise that writes the old state, the
    # one that is judged, the second one that the pulse run judges, and
    # the end of a run after its last
    variable first  2.0
    variable second 10.0
    variable third  20.0
    variable tail   6.0

    # Largest step of a constraint run, ns
    variable constraint_step 0.5

    # Solver options. A chgtol of 1e-14 leaves the charge of the small
    # inner nodes of a flop unchecked: the setup of the kit's dfxtp_1
    # then came out 27 ps short, where it no longer captured in a run at
    # chgtol 1e-16 and trtol 0.15, and its delay 20 % long. The
    # constraint runs take 1e-15 and trtol 3, whose setup stayed within
    # 3 ps of that run. The fastest Q slew of a table came out 1.6 ps
    # long at 1e-15 and trtol 1, and 0.9 ps long at 1e-16 and trtol 3.
    variable options            {klu method=gear reltol=1e-3 chgtol=1e-16 trtol=3}
    variable constraint_options {chgtol=1e-15 trtol=3}

    # Leakage: seconds that each state is held before its currents are
    # read, and the largest step of that run
    variable leak_hold 1e-3
    variable leak_step 2e-5

    # Table runs: phase of each edge, one phase a window. Q is written
    # low, rises and falls; between, the data pin moves once each way in
    # a high and in a low clock phase, and the clock rises and falls
    # once with the data at Q's level, so that Q stays.
    variable events {
        clock {0 rise 2 fall 3 rise 4 fall 5 rise 7 fall 10 rise}
        data  {1 rise 6 fall 8 rise 9 fall}
    }
    variable levels       {0 0 0 1 1 1 1 1 1 1 0}
    variable q_phases     {rise 3 fall 10}
    variable still_phases {rise 5}
    variable clock_falls  {4}
    variable data_phases  {high {rise 1 fall 6} low {rise 8 fall 9}}

    # Phases whose charge gives the pin capacitances
    variable charge_phases {
        clock {rise {3 5 10} fall {2 4 7}}
        data  {rise {1 8} fall {6 9}}
    }
}

# ------------------------------------------------------------------
# Names
# ------------------------------------------------------------------

proc char::flop::net {port copy} {
    return "[string tolower $port]_$copy"
}

proc char::flop::supply_source {port copy} {
    return "vsup_[string tolower $port]_$copy"
}

proc char::flop::input_source {pin copy} {
    return "vin_[string tolower $pin]_$copy"
}

proc char::flop::output {entry} {
    lindex [char::outputs $entry] 0
}

proc char::flop::clock {entry} {
    dict get $entry flop clock
}

proc char::flop::data {entry} {
    dict get $entry flop data
}

proc char::flop::ns {value} {
    expr {$value * 1e-9}
}

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------

# The table runs of a sequential cell, one for each slew with every load
# on its own copy, after the slews and loads are checked. The run at the
# capacitance point also measures the pin charges. Shared by the clock
# gate's plan.
proc char::flop::table_runs {name slews loads} {
    variable copies
    foreach slew $slews {
        char::within_index "input slew" $slew $::char::slews ns
    }
    foreach load $loads {
        char::within_index "load" $load $::char::loads pF
    }
    if {$slews eq {} || $loads eq {}} {
        error "$name: no slew or no load to run"
    }
    if {[llength $loads] > $copies} {
        error "$name: [llength $loads] loads are more than the $copies copies of the deck"
    }
    if {[lsearch -exact -real $slews [lindex $::char::capacitance_point 0]] < 0} {
        error "$name: no run measures the pin capacitances: the slews must hold [lindex $::char::capacitance_point 0] ns"
    }

    set runs {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set slew [lindex $slews $i]
        lappend runs [dict create kind table i $i slew $slew loads $loads \
            charge [expr {$slew == [lindex $::char::capacitance_point 0]}]]
    }
    return $runs
}

# Every run of the session, in order: a table run for each slew with
# one load on each copy, the reference delays, the four constraints,
# the pulse widths and leakage
proc char::flop::plan {name entry corner slews loads} {
    set runs [table_runs $name $slews $loads]
    lappend runs [dict create kind reference]
    foreach check {setup hold} {
        foreach edge {rise fall} {
            lappend runs [dict create kind constraint check $check edge $edge]
        }
    }
    lappend runs [dict create kind pulse]
    lappend runs [dict create kind leak states [leak_states $entry]]

    set count 0
    set numbered {}
    foreach run $runs {
        dict set run id r[incr count]
        lappend numbered $run
    }
    return $numbered
}

# Every state of the clock, the data and the output, the clock slowest
proc char::flop::leak_states {entry} {
    char::logic::states [list [clock $entry] [data $entry] [output $entry]]
}

# Grid point of a constraint copy: {related constrained} slew indices
proc char::flop::grid_point {copy} {
    list [expr {($copy - 1) / 3}] [expr {($copy - 1) % 3}]
}

# Pulse copies: 1 to 3 high at each clock slew, 4 to 6 low
proc char::flop::pulse_point {copy} {
    list [expr {$copy <= 3 ? "high" : "low"}] [expr {($copy - 1) % 3}]
}

# Reference copies: each clock slew with Q rising, then falling
proc char::flop::reference_copy {slew_index edge} {
    expr {2 * $slew_index + ($edge eq "rise" ? 1 : 2)}
}

# Copies that a run drives; the others stay still
proc char::flop::used_copies {run} {
    variable copies
    switch -- [dict get $run kind] {
        table      { set count [llength [dict get $run loads]] }
        reference  { set count 6 }
        constraint { set count 9 }
        pulse      { set count 6 }
        leak       { set count [llength [dict get $run states]] }
    }
    if {$count > $copies} {
        error "a [dict get $run kind] run needs $count copies, and the deck has $copies"
    }
    return $count
}

# ------------------------------------------------------------------
# Timing, seconds
# ------------------------------------------------------------------

proc char::flop::phase_time {entry phase} {
    expr {[ns $::char::lead] + $phase * [ns [dict get $entry window]]}
}

# Window of a phase, from just before its edge to just before the next
proc char::flop::window {entry phase} {
    set margin [ns $::char::guard]
    list [expr {[phase_time $entry $phase] - $margin}] [expr {[phase_time $entry [expr {$phase + 1}]] - $margin}]
}

proc char::flop::step {entry} {
    expr {[ns [dict get $entry window]] / 10.0}
}

# PWL points of a pin that starts at 0 and takes each edge of events,
# {phase rise|fall ...}, as a straight ramp from its phase time
proc char::flop::event_points {entry events ramp high stop} {
    set level 0.0
    set points [list 0 0.0]
    foreach {phase edge} $events {
        set time [phase_time $entry $phase]
        set after [expr {$edge eq "rise" ? $high : 0.0}]
        lappend points $time $level [expr {$time + $ramp}] $after
        set level $after
    }
    lappend points $stop $level
}

# PWL points of a pin whose edges cross half its swing at the given
# times, {time level ramp ...} with level the one after the edge
proc char::flop::crossing_points {start crossings stop} {
    set points [list 0 $start]
    set level $start
    foreach {time after ramp} $crossings {
        lappend points [expr {$time - $ramp / 2}] $level [expr {$time + $ramp / 2}] $after
        set level $after
    }
    lappend points $stop $level
}

# Full ramp of the edges that only set a state up: the first slew of
# the grid, so that every copy takes them together
proc char::flop::setup_ramp {} {
    variable related_slews
    ns [char::ramp [lindex $related_slews 0]]
}

# Clock of a constraint copy: a rise that writes the old state and a
# fall, both at the setup ramp, then the judged rise at the copy's ramp
proc char::flop::judged_clock {high ramp stop} {
    variable first
    variable second
    set fast [setup_ramp]
    crossing_points 0.0 [list [ns $first] $high $fast [ns [expr {$first + 4.0}]] 0.0 $fast \
        [ns $second] $high $ramp] $stop
}

proc char::flop::constraint_stop {} {
    variable second
    variable tail
    ns [expr {$second + $tail}]
}

# A find at the very stop time can fall out of the run by rounding
proc char::flop::last_instant {stop} {
    expr {$stop - [ns $::char::guard]}
}

proc char::flop::constraint_step {} {
    variable constraint_step
    ns $constraint_step
}

# Range of a bisected copy, seconds: span beyond half of each ramp on
# both sides, and from 0 for a pulse width
proc char::flop::range {kind ramps} {
    variable spans
    set reach [expr {[ns [dict get $spans $kind]] + [tcl::mathop::+ {*}$ramps] / 2}]
    if {$kind eq "pulse"} {
        return [list 0.0 $reach]
    }
    list [expr {-$reach}] $reach
}

# ------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------

proc char::flop::pwl {points} {
    join [lmap value $points {char::number $value}] " "
}

# Lines that set a source to points, the operating point to the first
# level
proc char::flop::drive {source points} {
    list "alter $source dc=[char::number [lindex $points 1]]" \
         "alter @$source\[pwl\] = \[ [pwl $points] \]"
}

proc char::flop::still {entry copy stop} {
    set lines {}
    foreach pin [char::inputs $entry] {
        lappend lines {*}[drive [input_source $pin $copy] [list 0 0.0 $stop 0.0]]
    }
    return $lines
}

proc char::flop::load_line {copy load} {
    return "alter cload_$copy = [char::number [expr {$load * 1e-12}]]"
}

proc char::flop::echo {id names} {
    lmap value $names {string cat "echo \"@ $id $value \$&$value\""}
}

proc char::flop::powered {entry corner} {
    set found {}
    dict for {port volts} [char::supply_levels $entry $corner] {
        if {$volts != 0} {
            lappend found $port
        }
    }
    return $found
}

# Charge meters of a run, as pairs {source phase}: the supplies of
# each copy of a table run where Q switches and where the clock rises
# with Q still, those of copy 1 in the other clock and data phases, and
# the inputs of copy 1 in the charge phases where the run measures the
# capacitances
proc char::flop::metered {entry corner run} {
    variable q_phases
    variable still_phases
    variable clock_falls
    variable data_phases
    variable charge_phases
    set pairs {}
    if {[dict get $run kind] ne "table"} {
        return $pairs
    }
    set own [concat [dict values $q_phases] [dict values $still_phases]]
    set first $clock_falls
    dict for {level edges} $data_phases {
        lappend first {*}[dict values $edges]
    }
    for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
        set phases $own
        if {$copy == 1} {
            lappend phases {*}$first
        }
        foreach port [powered $entry $corner] {
            foreach phase [lsort -integer $phases] {
                lappend pairs [list [supply_source $port $copy] $phase]
            }
        }
    }
    if {[dict get $run charge]} {
        dict for {role edges} $charge_phases {
            set pin [expr {$role eq "clock" ? [clock $entry] : [data $entry]}]
            foreach phase [lsort -integer [concat {*}[dict values $edges]]] {
                lappend pairs [list [input_source $pin 1] $phase]
            }
        }
    }
    return $pairs
}

# Each meter is the source's current copied into a capacitor that a
# switch holds at 0 V outside its window, which is read at its end. ns
# is the namespace whose metered gives the meters of a run.
proc char::flop::meter_lines {entry corner plan {ns ::char::flop}} {
    set lines [list ".model meter_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e16)"]
    set phases {}
    set seen {}
    foreach run $plan {
        foreach pair [${ns}::metered $entry $corner $run] {
            if {$pair in $seen} {
                continue
            }
            lappend seen $pair
            lassign $pair source phase
            if {$phase ni $phases} {
                lappend phases $phase
            }
            set meter meter_${source}_$phase
            lappend lines "f$meter 0 $meter $source 1" "c$meter $meter 0 [char::number $::char::meter_farads]" \
                "s$meter $meter 0 meter_$phase 0 meter_switch"
        }
    }
    foreach phase [lsort -integer $phases] {
        lassign [window $entry $phase] opens closes
        set closes [expr {$closes + [ns $::char::guard]}]
        lappend lines "vmeter_$phase meter_$phase 0 dc 1 pwl(0 1 [char::number $opens] 1 [char::number [expr {$opens + 1e-12}]] 0 [char::number $closes] 0 [char::number [expr {$closes + 1e-12}]] 1)"
    }
    return $lines
}

# Lines that measure a run's meters, and the names they leave
proc char::flop::meter_measures {entry corner run {ns ::char::flop}} {
    set lines {}
    set names {}
    foreach pair [${ns}::metered $entry $corner $run] {
        lassign $pair source phase
        set to [char::number [lindex [window $entry $phase] 1]]
        set label ${source}_$phase
        lappend lines "meas tran v_$label find v(meter_$label) at=$to" \
            "let q_$label = v_$label * [char::number $::char::meter_farads]" \
            "meas tran i_$label find i($source) at=$to"
        lappend names q_$label i_$label
    }
    list $lines $names
}

# ------------------------------------------------------------------
# Table and pin runs
# ------------------------------------------------------------------

# A table run drives every used copy through the phases at the run's
# slew, and copy k carries load k
proc char::flop::table_run {entry corner run} {
    variable events
    variable levels
    variable q_phases
    variable copies
    variable options
    set thresholds $::char::thresholds
    set ramp [ns [char::ramp [dict get $run slew]]]
    set stop [phase_time $entry [llength $levels]]
    set used [used_copies $run]
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]

    set lines [list "option [lrange $options 1 end]"]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {$copy > $used} {
            lappend lines {*}[still $entry $copy $stop]
            continue
        }
        foreach role {clock data} {
            set pin [$role $entry]
            lappend lines {*}[drive [input_source $pin $copy] \
                [event_points $entry [dict get $events $role] $ramp [char::high_level $entry $corner $pin] $stop]]
        }
        lappend lines [load_line $copy [lindex [dict get $run loads] [expr {$copy - 1}]]]
    }
    set step [char::number [step $entry]]
    lappend lines "tran $step [char::number $stop] 0 $step"

    set names {}
    for {set copy 1} {$copy <= $used} {incr copy} {
        set node [net $output $copy]
        dict for {direction phase} $q_phases {
            set edge [phase_time $entry $phase]
            set crossing [expr {$edge + $ramp * [dict get $thresholds input]}]
            foreach {label share} [list mid [dict get $thresholds output] \
                    low [dict get $thresholds slew_lower] high [dict get $thresholds slew_upper]] {
                lappend lines "meas tran ${label}${phase}_$copy when v($node)=[char::number [expr {$share * $swing}]] $direction=1 td=[char::number $edge]"
            }
            lappend lines "let delay${phase}_$copy = mid${phase}_$copy - [char::number $crossing]" \
                "let slew${phase}_$copy = abs(high${phase}_$copy - low${phase}_$copy)"
            lappend names delay${phase}_$copy slew${phase}_$copy
        }
        for {set phase 0} {$phase < [llength $levels]} {incr phase} {
            lappend lines "meas tran end${phase}_$copy find v($node) at=[char::number [lindex [window $entry $phase] 1]]"
            lappend names end${phase}_$copy
        }
    }
    lassign [meter_measures $entry $corner $run] measured metered
    lappend lines {*}$measured
    lappend names {*}$metered
    list $lines $names
}

# ------------------------------------------------------------------
# Reference delays
# ------------------------------------------------------------------

# Time from the judged clock rise to Q within band of its new rail,
# with the data long settled, at each clock slew and Q edge. The
# constraint and pulse runs are judged against these, with the same
# solver options.
proc char::flop::reference_run {entry corner run} {
    variable related_slews
    variable copies
    variable first
    variable second
    variable band
    variable constraint_options
    set stop [constraint_stop]
    set clock [clock $entry]
    set data [data $entry]
    set output [output $entry]
    set clock_high [char::high_level $entry $corner $clock]
    set data_high [char::high_level $entry $corner $data]
    set swing [char::high_level $entry $corner $output]
    set used [used_copies $run]

    set lines [list "option $constraint_options"]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines "let nominal_$copy = 0"
    }
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {$copy > $used} {
            lappend lines {*}[still $entry $copy $stop]
            continue
        }
        set index [expr {($copy - 1) / 2}]
        set edge [expr {$copy % 2 ? "rise" : "fall"}]
        set ramp [ns [char::ramp [lindex $related_slews $index]]]
        lappend lines {*}[drive [input_source $clock $copy] [judged_clock $clock_high $ramp $stop]]
        set old [expr {$edge eq "rise" ? 0.0 : $data_high}]
        set new [expr {$edge eq "rise" ? $data_high : 0.0}]
        lappend lines {*}[drive [input_source $data $copy] \
            [crossing_points $old [list [ns [expr {$first + 5.0}]] $new [setup_ramp]] $stop]]
        lappend lines [load_line $copy $::char::flop::load]
    }
    set step [char::number [constraint_step]]
    lappend lines "tran $step [char::number $stop] 0 $step"
    for {set copy 1} {$copy <= $used} {incr copy} {
        set index [expr {($copy - 1) / 2}]
        set edge [expr {$copy % 2 ? "rise" : "fall"}]
        set ramp [ns [char::ramp [lindex $related_slews $index]]]
        set level [expr {$edge eq "rise" ? (1 - $band) * $swing : $band * $swing}]
        lappend lines "meas tran reach_$copy when v([net $output $copy])=[char::number $level] $edge=1 td=[char::number [expr {[ns $second] - $ramp / 2}]]" \
            "let const.nominal_$copy = reach_$copy - [char::number [ns $second]]"
    }
    lappend lines "destroy all"
    set names {}
    for {set copy 1} {$copy <= $used} {incr copy} {
        lappend names nominal_$copy
    }
    list $lines $names
}

# ------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------

# Check time of a copy: the judged clock rise at ns plus the reference
# delay of its clock slew and Q edge, stretched by pushout
proc char::flop::check_time {at slew_index edge} {
    variable pushout
    set reference [reference_copy $slew_index $edge]
    return "[char::number [ns $at]] + nominal_$reference * [char::number [expr {1 + $pushout}]]"
}

# Lines that bisect every used copy at once. Vectors lo, hi, passed and
# failed of the run live in the const plot, so that they outlive each
# step's plot. ranges holds {low high} of each copy in seconds; checks
# holds for each copy triples {from to level}: the output must be
# within band of level (1 or 0) at from, where from and to are the
# same ngspice expression, or else all the way from one to the other,
# and at level reach it must come within band of 1 somewhere between;
# sources is a
# script run in the caller for the lines that drive the copies from
# t_COPY, the value tried in a step. A pass lowers hi and a miss raises
# lo, so that hi ends on the least value that passed.
proc char::flop::bisection {entry corner run ranges checks stop sources} {
    variable steps
    variable band
    set id [dict get $run id]
    set used [used_copies $run]
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]

    set lines {}
    foreach vector {lo hi passed failed tried} {
        lappend lines "let ${vector}_$id = vector($used) * 0"
    }
    for {set copy 1} {$copy <= $used} {incr copy} {
        set index [expr {$copy - 1}]
        lassign [lindex $ranges $index] low high
        lappend lines "let lo_$id\[$index\] = [char::number $low]" "let hi_$id\[$index\] = [char::number $high]"
        set count 0
        foreach {from to level} [lindex $checks $index] {
            incr count
            lappend lines "let check${copy}_$count = $from"
            if {$from ne $to} {
                lappend lines "let until${copy}_$count = $to"
            }
        }
    }

    set step_lines [list "let tried_$id = (lo_$id + hi_$id) / 2"]
    for {set copy 1} {$copy <= $used} {incr copy} {
        lappend step_lines "let t_$copy = tried_$id\[[expr {$copy - 1}]\]"
    }
    lappend step_lines {*}[uplevel 1 $sources]
    set step [char::number [constraint_step]]
    lappend step_lines "tran $step [char::number $stop] 0 $step"
    lappend step_lines "let pass_$id = vector($used) * 0"
    set upper [char::number [expr {(1 - $band) * $swing}]]
    set lower [char::number [expr {$band * $swing}]]
    for {set copy 1} {$copy <= $used} {incr copy} {
        set node [net $output $copy]
        set index [expr {$copy - 1}]
        set terms {}
        set count 0
        foreach {from to level} [lindex $checks $index] {
            set label q${copy}_[incr count]
            if {$from eq $to} {
                lappend step_lines "meas tran $label find v($node) at=\$&check${copy}_$count"
            } else {
                set measure [expr {$level eq "reach" ? "max" : $level ? "min" : "max"}]
                lappend step_lines "meas tran $label $measure v($node) from=\$&check${copy}_$count to=\$&until${copy}_$count"
            }
            lappend terms [expr {$level eq "reach" || $level ? "($label ge $upper)" : "($label le $lower)"}]
        }
        lappend step_lines "let pass_$id\[$index\] = [join $terms { * }]"
    }
    lappend step_lines \
        "let const.hi_$id = pass_$id * const.tried_$id + (1 - pass_$id) * const.hi_$id" \
        "let const.lo_$id = pass_$id * const.lo_$id + (1 - pass_$id) * const.tried_$id" \
        "let const.passed_$id = const.passed_$id + pass_$id" \
        "let const.failed_$id = const.failed_$id + 1 - pass_$id" \
        "destroy all"

    set count [dict get $steps [dict get $run kind]]
    if {$count > 12} {
        error "a bisection of $count steps is more than 12"
    }
    lappend lines "repeat $count" {*}$step_lines "end"

    set names {}
    for {set copy 1} {$copy <= $used} {incr copy} {
        set index [expr {$copy - 1}]
        foreach vector {hi lo passed failed} {
            lappend lines "let ${vector}_$copy = ${vector}_$id\[$index\]"
            lappend names ${vector}_$copy
        }
    }
    list $lines $names
}

# Setup: D takes its new level the tried time before the judged clock
# rise, and Q must follow. Hold: D, at its old level since the first
# clock cycle, leaves it the tried time after that rise, and Q must
# keep the old level. edge is that of D.
proc char::flop::constraint_run {entry corner run} {
    variable related_slews
    variable constrained_slews
    variable copies
    variable first
    variable second
    set check [dict get $run check]
    set edge [dict get $run edge]
    set stop [constraint_stop]
    set clock [clock $entry]
    set data [data $entry]
    set clock_high [char::high_level $entry $corner $clock]
    set data_high [char::high_level $entry $corner $data]
    set rising [expr {$edge eq "rise"}]
    set used [used_copies $run]

    set fixed [list "option $::char::flop::constraint_options"]
    set ranges {}
    set checks {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {$copy > $used} {
            lappend fixed {*}[still $entry $copy $stop]
            continue
        }
        lassign [grid_point $copy] related constrained
        set clock_ramp [ns [char::ramp [lindex $related_slews $related]]]
        set data_ramp [ns [char::ramp [lindex $constrained_slews $constrained]]]
        lappend fixed {*}[drive [input_source $clock $copy] [judged_clock $clock_high $clock_ramp $stop]]
        lappend fixed [load_line $copy $::char::flop::load]
        set q_edge [expr {$check eq "setup" ? $edge : ($rising ? "fall" : "rise")}]
        set level [expr {$q_edge eq "rise"}]
        lappend ranges [range $check [list $clock_ramp $data_ramp]]
        set last [char::number [last_instant $stop]]
        lappend checks [list [check_time $second $related $q_edge] [check_time $second $related $q_edge] $level \
            $last $last $level]
    }

    set old [char::number [expr {$rising ? 0.0 : $data_high}]]
    set new [char::number [expr {$rising ? $data_high : 0.0}]]
    set at [char::number [ns $second]]
    set end [char::number $stop]
    set sources {
        set step_lines {}
        for {set copy 1} {$copy <= $used} {incr copy} {
            lassign [grid_point $copy] related constrained
            set ramp [ns [char::ramp [lindex $constrained_slews $constrained]]]
            set source [input_source $data $copy]
            set half [char::number [expr {$ramp / 2}]]
            if {$check eq "setup"} {
                lappend step_lines \
                    "let d0_$copy = $at - t_$copy - $half" \
                    "let d1_$copy = $at - t_$copy + $half" \
                    "alter $source dc=$old" \
                    "alter @$source\[pwl\] = \[ 0 $old \$&d0_$copy $old \$&d1_$copy $new $end $new \]"
            } else {
                set settle [ns [expr {$first + 2.5}]]
                set fast [setup_ramp]
                set settle_start [char::number [expr {$settle - $fast / 2}]]
                set settle_end [char::number [expr {$settle + $fast / 2}]]
                lappend step_lines \
                    "let d0_$copy = $at + t_$copy - $half" \
                    "let d1_$copy = $at + t_$copy + $half" \
                    "alter $source dc=$new" \
                    "alter @$source\[pwl\] = \[ 0 $new $settle_start $new $settle_end $old \$&d0_$copy $old \$&d1_$copy $new $end $new \]"
            }
        }
        set step_lines
    }
    lassign [bisection $entry $corner $run $ranges $checks $stop $sources] lines names
    list [concat $fixed $lines] $names
}

# Pulse widths. A high pulse of the tried width follows a long low
# phase in which D changed; a low pulse comes after a long high phase in
# which D changed. Each copy takes two pulses, the first writing a 1
# and the second a 0, and passes only where Q follows both, so that the
# width found serves both edges of Q. The ramps keep the clock slew,
# so a pulse narrower than its ramp is a triangle whose edges cross
# half the swing the tried width apart.
proc char::flop::pulse_run {entry corner run} {
    variable related_slews
    variable copies
    variable first
    variable second
    variable third
    variable tail
    set stop [ns [expr {$third + $tail}]]
    set clock [clock $entry]
    set data [data $entry]
    set clock_high [char::high_level $entry $corner $clock]
    set data_high [char::high_level $entry $corner $data]
    set used [used_copies $run]
    set fast [setup_ramp]

    set fixed [list "option $::char::flop::constraint_options"]
    set ranges {}
    set checks {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {$copy > $used} {
            lappend fixed {*}[still $entry $copy $stop]
            continue
        }
        lassign [pulse_point $copy] level index
        # D moves while the master is open before a high pulse, and
        # while it is shut before a low one
        set changes [expr {$level eq "high" ? [list [expr {$first + 5.0}] [expr {$second + 6.5}]] \
            : [list [expr {$first + 2.0}] [expr {$second + 4.5}]]}]
        lappend fixed {*}[drive [input_source $data $copy] [crossing_points 0.0 \
            [list [ns [lindex $changes 0]] $data_high $fast [ns [lindex $changes 1]] 0.0 $fast] $stop]]
        lappend fixed [load_line $copy $::char::flop::load]
        lappend ranges [range pulse [list [ns [char::ramp [lindex $related_slews $index]]]]]
        set settled [char::number [ns [expr {$second + 5.0}]]]
        set last [char::number [last_instant $stop]]
        lappend checks [list \
            [check_time $second $index rise] [check_time $second $index rise] 1 $settled $settled 1 \
            [check_time $third $index fall] [check_time $third $index fall] 0 $last $last 0]
    }

    set sources {
        set step_lines {}
        for {set copy 1} {$copy <= $used} {incr copy} {
            lassign [pulse_point $copy] level index
            set ramp [ns [char::ramp [lindex $related_slews $index]]]
            lappend step_lines {*}[pulse_clock [input_source $clock $copy] $copy $level $ramp $clock_high $stop]
        }
        set step_lines
    }
    lassign [bisection $entry $corner $run $ranges $checks $stop $sources] lines names
    list [concat $fixed $lines] $names
}

# Step lines that set a clock source to the pulse run's waveform: a
# rise at first, and for high pulses a fall 4 ns later, then pulses of
# width t_COPY at second and third, high ones starting there and low
# ones ending there
proc char::flop::pulse_clock {source copy level ramp clock_high stop} {
    variable first
    variable second
    variable third
    set fast [setup_ramp]
    set flat 1e-12
    set high [char::number $clock_high]
    set end [char::number $stop]
    set rise_start [char::number [expr {[ns $first] - $fast / 2}]]
    set rise_end [char::number [expr {[ns $first] + $fast / 2}]]
    set fall_start [char::number [expr {[ns [expr {$first + 4.0}]] - $fast / 2}]]
    set fall_end [char::number [expr {[ns [expr {$first + 4.0}]] + $fast / 2}]]
    set step_lines {}

    set half [char::number [expr {$ramp / 2}]]
    set full [char::number $ramp]
    # m: half the ramp, or where the pulse is a triangle half its
    # width less the 1 ps top that keeps the PWL times rising
    set wide [char::number [expr {$ramp + $flat}]]
    set narrow "(t_$copy - [char::number $flat]) * (t_$copy gt [char::number $flat]) / 2"
    lappend step_lines \
        "let m_$copy = (t_$copy ge $wide) * $half + (t_$copy lt $wide) * $narrow" \
        "let e_$copy = t_$copy - 2 * m_$copy"
    set points [list 0 0 $rise_start 0 $rise_end $high]
    if {$level eq "high"} {
        lappend step_lines "let top_$copy = $high * (0.5 + m_$copy / $full)"
        lappend points $fall_start $high $fall_end 0
        foreach at [list [ns $second] [ns $third]] pulse {a b} {
            lappend step_lines \
                "let ${pulse}0_$copy = [char::number $at] - $half" \
                "let ${pulse}1_$copy = [char::number $at] + m_$copy" \
                "let ${pulse}2_$copy = ${pulse}1_$copy + e_$copy" \
                "let ${pulse}3_$copy = [char::number $at] + t_$copy + $half"
            lappend points \$&${pulse}0_$copy 0 \$&${pulse}1_$copy \$&top_$copy \
                \$&${pulse}2_$copy \$&top_$copy \$&${pulse}3_$copy 0
        }
        lappend points $end 0
    } else {
        lappend step_lines "let bottom_$copy = $high * (0.5 - m_$copy / $full)"
        foreach at [list [ns $second] [ns $third]] pulse {a b} {
            lappend step_lines \
                "let ${pulse}0_$copy = [char::number $at] - t_$copy - $half" \
                "let ${pulse}1_$copy = [char::number $at] - t_$copy + m_$copy" \
                "let ${pulse}2_$copy = ${pulse}1_$copy + e_$copy" \
                "let ${pulse}3_$copy = [char::number $at] + $half"
            lappend points \$&${pulse}0_$copy $high \$&${pulse}1_$copy \$&bottom_$copy \
                \$&${pulse}2_$copy \$&bottom_$copy \$&${pulse}3_$copy $high
        }
        lappend points $end $high
    }
    lappend step_lines "alter $source dc=0" "alter @$source\[pwl\] = \[ [join $points { }] \]"
    return $step_lines
}

# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

# Copy k holds the k-th state: Q is written by a clock rise with D at
# its level, then the clock and D move to theirs, and the currents are
# read after leak_hold, by which time every node has settled
proc char::flop::leak_run {entry corner run} {
    variable copies
    variable leak_hold
    variable leak_step
    variable constraint_options
    set clock [clock $entry]
    set data [data $entry]
    set output [output $entry]
    set states [dict get $run states]
    set ramp [setup_ramp]
    set stop $leak_hold
    set last [char::number [last_instant $stop]]
    set clock_high [char::high_level $entry $corner $clock]
    set data_high [char::high_level $entry $corner $data]

    set lines [list "option $constraint_options" "option gmin=[char::number $::char::ngspice::leak_gmin]"]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        if {$copy > [llength $states]} {
            lappend lines {*}[still $entry $copy $stop]
            continue
        }
        set state [lindex $states [expr {$copy - 1}]]
        set written [expr {[dict get $state $output] * $data_high}]
        set clock_points [list [ns 1.0] $clock_high $ramp]
        if {![dict get $state $clock]} {
            lappend clock_points [ns 3.0] 0.0 $ramp
        }
        lappend lines {*}[drive [input_source $clock $copy] [crossing_points 0.0 $clock_points $stop]]
        lappend lines {*}[drive [input_source $data $copy] \
            [crossing_points $written [list [ns 5.0] [expr {[dict get $state $data] * $data_high}] $ramp] $stop]]
        lappend lines [load_line $copy $::char::flop::load]
    }
    lappend lines "tran [char::number [ns 0.1]] [char::number $stop] 0 [char::number $leak_step]"
    lassign [leak_measures $entry $corner [llength $states] $output $last] measures names
    list [concat $lines $measures] $names
}

# Measures of a leakage run: each supply's current and the output's
# level of the first count copies, at last. Returns {lines names}.
proc char::flop::leak_measures {entry corner count output last} {
    set lines {}
    set names {}
    for {set copy 1} {$copy <= $count} {incr copy} {
        foreach port [powered $entry $corner] {
            set source [supply_source $port $copy]
            lappend lines "meas tran a_$source find i($source) at=$last"
            lappend names a_$source
        }
        lappend lines "meas tran level_$copy find v([net $output $copy]) at=$last"
        lappend names level_$copy
    }
    list $lines $names
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc char::flop::run_lines {entry corner run} {
    switch -- [dict get $run kind] {
        table      { table_run $entry $corner $run }
        reference  { reference_run $entry $corner $run }
        constraint { constraint_run $entry $corner $run }
        pulse      { pulse_run $entry $corner $run }
        leak       { leak_run $entry $corner $run }
        default    { error "no run of kind [dict get $run kind]" }
    }
}

proc char::flop::describe {run} {
    switch -- [dict get $run kind] {
        table      { return "clock to Q, slew [dict get $run slew] ns, loads [join [dict get $run loads] {, }] pF" }
        reference  { return "reference delays" }
        constraint { return "[dict get $run check] of the data [dict get $run edge]" }
        pulse      { return "pulse widths" }
        leak       { return "leakage in [llength [dict get $run states]] states" }
    }
}

# ns is the namespace whose run_lines, describe and metered give the
# runs, a flip-flop's or a clock gate's
proc char::flop::deck {name entry corner plan netlist models {ns ::char::flop}} {
    variable copies
    variable options
    set supplies [char::supply_levels $entry $corner]
    set lines [list \
        "* $name at [dict get $corner name]" \
        "* generated by char/char.tcl" \
        ".lib \"$models\" [dict get $corner process]" \
        ".temp [char::number [dict get $corner temp]]" \
        ".include \"$netlist\""]

    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines "" "* copy $copy"
        dict for {port volts} $supplies {
            lappend lines "[supply_source $port $copy] [net $port $copy] 0 [char::number $volts]"
        }
        foreach pin [char::inputs $entry] {
            lappend lines "[input_source $pin $copy] [net $pin $copy] 0 dc 0 pwl(0 0 1 0)"
        }
        lappend lines "x$copy [join [lmap port [dict get $entry ports] {net $port $copy}] { }] $name"
        lappend lines "cload_$copy [net [output $entry] $copy] 0 1e-15"
    }

    lappend lines "" "* charge meters"
    lappend lines {*}[meter_lines $entry $corner $plan $ns]

    lappend lines "" ".option $options" ".control" "set num_threads=1"
    set leaking 0
    foreach run $plan {
        set id [dict get $run id]
        lappend lines "" "* $id: [${ns}::describe $run]"
        if {[dict get $run kind] eq "leak"} {
            set leaking 1
        } elseif {$leaking} {
            error "$name: run $id comes after a leakage run, which lowers gmin"
        }
        lassign [${ns}::run_lines $entry $corner $run] measured names
        lappend lines {*}$measured
        lappend lines {*}[echo $id $names]
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# {id names} of every value that the deck echoes
proc char::flop::wanted {entry corner plan} {
    set wanted [dict create]
    foreach run $plan {
        dict set wanted [dict get $run id] [lindex [run_lines $entry $corner $run] 1]
    }
    return $wanted
}
