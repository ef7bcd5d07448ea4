# ------------------------------------------------------------------
# floptables.tcl: Liberty figures of a flip-flop from its runs
# ------------------------------------------------------------------

# Results are kept in Liberty units (ns, pF, pJ, nW), to six digits.

# ------------------------------------------------------------------
# Session
# ------------------------------------------------------------------

proc char::flop::session {name corner entry netlist models folder slews loads} {
    set plan [plan $name $entry $corner $slews $loads]
    set wanted [wanted $entry $corner $plan]
    set text [char::ngspice::run $folder char [deck $name $entry $corner $plan $netlist $models]]
    set values [char::ngspice::values $text $wanted]
    assemble $name $entry $corner $plan $values $slews $loads
}

# ------------------------------------------------------------------
# Run figures
# ------------------------------------------------------------------

proc char::flop::window_length {entry phase} {
    lassign [window $entry $phase] from to
    expr {$to - $from}
}

# Joules that the supplies of a copy deliver in a phase, less their
# standing current at its end
proc char::flop::energy {entry corner values copy phase} {
    set length [window_length $entry $phase]
    set energy 0.0
    dict for {port volts} [char::supply_levels $entry $corner] {
        if {$volts != 0} {
            set label [supply_source $port $copy]_$phase
            set charge [dict get $values q_$label]
            set standing [dict get $values i_$label]
            # ngspice counts current into a source's + terminal
            set energy [expr {$energy - $volts * ($charge - $standing * $length)}]
        }
    }
    return $energy
}

# Coulombs that an input of a copy takes in a phase
proc char::flop::input_charge {entry values pin copy phase} {
    set label [input_source $pin $copy]_$phase
    expr {abs([dict get $values q_$label] - [dict get $values i_$label] * [window_length $entry $phase])}
}

# Q must sit at its level at the end of every phase of a run
proc char::flop::check_levels {name entry corner run values copy levels} {
    set swing [char::high_level $entry $corner [output $entry]]
    set phase 0
    foreach level $levels {
        set volts [dict get $values end${phase}_$copy]
        if {abs($volts - $level * $swing) > $::char::settled * $swing} {
            error [format "%s: %s of copy %d is %.4g V at the end of phase %d of run %s (%s), not within %g %% of %g V; the window of %g ns is too short or the flop did not store" \
                $name [output $entry] $copy $volts $phase [dict get $run id] [describe $run] \
                [expr {100 * $::char::settled}] [expr {$level * $swing}] [dict get $entry window]]
        }
        incr phase
    }
}

# ------------------------------------------------------------------
# Clock to Q, pin power and capacitance
# ------------------------------------------------------------------

# Largest of values
proc char::flop::largest {values} {
    set found [lindex $values 0]
    foreach value $values {
        if {$value > $found} {
            set found $value
        }
    }
    return $found
}

proc char::flop::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Pin figures from copy 1 of the table runs, which carries the first
# load: {power pins}
proc char::flop::pin_figures {name entry corner plan values slews} {
    variable still_phases
    variable clock_falls
    variable data_phases
    variable charge_phases
    set clock [clock $entry]
    set data [data $entry]

    set pin_power [dict create]
    set pins [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "table"} {
            continue
        }
        set i [dict get $run i]
        set run_values [dict get $values [dict get $run id]]
        set rises [lmap phase [dict values $still_phases] {energy $entry $corner $run_values 1 $phase}]
        set falls [lmap phase $clock_falls {energy $entry $corner $run_values 1 $phase}]
        dict set pin_power $clock "" rise_power $i [char::round [expr {[mean $rises] * 1e12}]]
        dict set pin_power $clock "" fall_power $i [char::round [expr {[mean $falls] * 1e12}]]
        dict for {level edges} $data_phases {
            set when [expr {$level eq "high" ? $clock : "!$clock"}]
            dict for {edge phase} $edges {
                dict set pin_power $data $when ${edge}_power $i \
                    [char::round [expr {[energy $entry $corner $run_values 1 $phase] * 1e12}]]
            }
        }

        # Largest charge over swing of the phases that move each pin
        if {[dict get $run charge]} {
            dict for {role edges} $charge_phases {
                set pin [expr {$role eq "clock" ? $clock : $data}]
                set high [char::high_level $entry $corner $pin]
                set figures [dict create]
                dict for {edge phases} $edges {
                    dict set figures ${edge}_capacitance [char::round [largest [lmap phase $phases {
                        expr {[input_charge $entry $run_values $pin 1 $phase] / $high * 1e12}
                    }]]]
                }
                dict set figures capacitance [char::round [expr {([dict get $figures rise_capacitance] + [dict get $figures fall_capacitance]) / 2.0}]]
                dict set pins $pin $figures
            }
        }
    }
    if {[dict size $pins] == 0} {
        error "no run measured the pin capacitances: the slews must hold [lindex $::char::capacitance_point 0] ns"
    }

    # One group for each pin and clock state: {pin when rise_power fall_power}
    set power {}
    dict for {pin groups} $pin_power {
        dict for {when figures} $groups {
            set group [dict create pin $pin when $when]
            foreach key {rise_power fall_power} {
                set row {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    if {![dict exists $figures $key $i]} {
                        error "no table run gave the $key of $pin at slew [lindex $slews $i] ns"
                    }
                    lappend row [dict get $figures $key $i]
                }
                dict set group $key $row
            }
            lappend power $group
        }
    }
    list $power $pins
}

# The clock arc from the table runs. The clock rise that leaves Q
# still is the clock pin's own energy, which Liberty adds to that of Q,
# so each copy's own is taken off Q's.
proc char::flop::clock_arc {name entry corner plan values slews loads} {
    variable q_phases
    variable still_phases
    variable levels
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]

    set points [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "table"} {
            continue
        }
        set i [dict get $run i]
        set run_values [dict get $values [dict get $run id]]
        for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
            check_levels $name $entry $corner $run $run_values $copy $levels
            set load [lindex [dict get $run loads] [expr {$copy - 1}]]
            foreach edge {rise fall} {
                set phase [dict get $q_phases $edge]
                set energy [expr {[energy $entry $corner $run_values $copy $phase]
                    - [energy $entry $corner $run_values $copy [dict get $still_phases rise]]}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * 1e-12 * $swing * $swing}]
                }
                dict set points $edge $i [expr {$copy - 1}] [list \
                    [char::round [expr {[dict get $run_values delay${phase}_$copy] * 1e9}]] \
                    [char::round [expr {[dict get $run_values slew${phase}_$copy] * 1e9}]] \
                    [char::round [expr {$energy * 1e12}]]]
            }
        }
    }

    set tables [dict create]
    foreach edge {rise fall} {
        foreach key [list cell_$edge ${edge}_transition ${edge}_power] {
            dict set tables $key {}
        }
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set rows [dict create]
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {![dict exists $points $edge $i $j]} {
                    error "no table run gave Q's $edge at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
                }
                lassign [dict get $points $edge $i $j] delay transition power
                dict lappend rows cell_$edge $delay
                dict lappend rows ${edge}_transition $transition
                dict lappend rows ${edge}_power $power
            }
            dict for {key row} $rows {
                dict lappend tables $key $row
            }
        }
    }
    dict create from [clock $entry] to $output type rising_edge sense non_unate tables $tables
}

# ------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------

# The least passing value of a bisected copy, ns. A copy that never
# passed was never shown to work anywhere in its range, and one that
# never failed has its least value below the range.
proc char::flop::bisected {values copy what} {
    foreach key {hi lo passed failed} {
        set $key [dict get $values ${key}_$copy]
    }
    if {$passed < 0.5} {
        error "$what: no step passed, so the flop was not shown to work below [format %.6g [expr {$hi * 1e9}]] ns, the top of the range"
    }
    if {$failed < 0.5} {
        error "$what: every step passed, so the least value lies at or below [format %.6g [expr {$lo * 1e9}]] ns, the bottom of the range"
    }
    char::round [expr {$hi * 1e9}]
}

proc char::flop::constraint_tables {name entry corner plan values} {
    variable related_slews
    variable constrained_slews
    variable band
    variable pushout
    set found [dict create]
    set pulses [dict create]
    set nominal [dict create]
    foreach run $plan {
        set run_values [dict get $values [dict get $run id]]
        switch -- [dict get $run kind] {
            reference {
                foreach edge {rise fall} {
                    for {set index 0} {$index < [llength $related_slews]} {incr index} {
                        dict lappend nominal $edge [char::round [expr {[dict get $run_values nominal_[reference_copy $index $edge]] * 1e9}]]
                    }
                }
            }
            constraint {
                set check [dict get $run check]
                set edge [dict get $run edge]
                set matrix {}
                for {set related 0} {$related < 3} {incr related} {
                    set row {}
                    for {set constrained 0} {$constrained < 3} {incr constrained} {
                        set copy [expr {3 * $related + $constrained + 1}]
                        lappend row [bisected $run_values $copy \
                            "$name: $check of the data $edge at clock slew [lindex $related_slews $related] ns, data slew [lindex $constrained_slews $constrained] ns"]
                    }
                    lappend matrix $row
                }
                dict set found $check $edge $matrix
            }
            pulse {
                for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
                    lassign [pulse_point $copy] level index
                    dict set pulses $level $index [bisected $run_values $copy \
                        "$name: $level pulse of the clock at slew [lindex $related_slews $index] ns"]
                }
            }
        }
    }
    foreach check {setup hold} {
        foreach edge {rise fall} {
            if {![dict exists $found $check $edge]} {
                error "no run gave the $check of the data $edge"
            }
        }
    }
    set widths [dict create]
    foreach level {high low} {
        set row {}
        for {set index 0} {$index < [llength $related_slews]} {incr index} {
            if {![dict exists $pulses $level $index]} {
                error "no run gave the $level pulse width at clock slew [lindex $related_slews $index] ns"
            }
            lappend row [dict get $pulses $level $index]
        }
        dict set widths $level $row
    }
    if {[dict size $nominal] != 2} {
        error "no reference run gave the nominal delays"
    }
    dict create \
        related_slews     $related_slews \
        constrained_slews $constrained_slews \
        band              $band \
        pushout           $pushout \
        steps             $::char::flop::steps \
        nominal           $nominal \
        setup             [dict get $found setup] \
        hold              [dict get $found hold] \
        pulse             $widths
}

# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

proc char::flop::leakage {name entry corner plan values} {
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]
    set states {}
    foreach run $plan {
        if {[dict get $run kind] ne "leak"} {
            continue
        }
        set run_values [dict get $values [dict get $run id]]
        set copy 0
        foreach state [dict get $run states] {
            incr copy
            set level [expr {[dict get $state $output] * $swing}]
            set volts [dict get $run_values level_$copy]
            if {abs($volts - $level) > $::char::settled * $swing} {
                error [format "%s: %s is %.4g V in state %s of run %s, not at %g V" \
                    $name $output $volts [char::logic::when $state [dict keys $state]] [dict get $run id] $level]
            }
            set watts 0.0
            dict for {port volts} [char::supply_levels $entry $corner] {
                if {$volts != 0} {
                    set watts [expr {$watts - $volts * [dict get $run_values a_[supply_source $port $copy]]}]
                }
            }
            if {$watts <= 0} {
                error [format "%s: the supplies deliver %.4g W in state %s of run %s, which is no leakage" \
                    $name $watts [char::logic::when $state [dict keys $state]] [dict get $run id]]
            }
            lappend states [dict create state $state value [char::round [expr {$watts * 1e9}]]]
        }
    }
    if {$states eq {}} {
        error "no leakage run"
    }
    return $states
}

# ------------------------------------------------------------------
# Whole result
# ------------------------------------------------------------------

proc char::flop::assemble {name entry corner plan values slews loads} {
    lassign [pin_figures $name $entry $corner $plan $values $slews] power pins
    set arcs [list [clock_arc $name $entry $corner $plan $values $slews $loads]]
    dict create \
        cell        $name \
        corner      $corner \
        supplies    [char::supply_levels $entry $corner] \
        slews       $slews \
        loads       $loads \
        thresholds  $::char::thresholds \
        flop        [dict get $entry flop] \
        arcs        $arcs \
        pins        $pins \
        power       $power \
        constraints [constraint_tables $name $entry $corner $plan $values] \
        leakage     [leakage $name $entry $corner $plan $values]
}
