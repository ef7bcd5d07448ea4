# ------------------------------------------------------------------
# gatetables.tcl: Liberty figures of a clock gate from its runs
# ------------------------------------------------------------------

# Results are kept in Liberty units (ns, pF, pJ, nW), to six digits.

# ------------------------------------------------------------------
# Session
# ------------------------------------------------------------------

proc char::gate::session {name corner entry netlist models folder slews loads} {
    set plan [plan $name $entry $corner $slews $loads]
    set wanted [wanted $entry $corner $plan]
    set text [char::ngspice::run $folder char [deck $name $entry $corner $plan $netlist $models]]
    set values [char::ngspice::values $text $wanted]
    assemble $name $entry $corner $plan $values $slews $loads
}

# The output must sit at its level at the end of every phase of a run
proc char::gate::check_levels {name entry corner run values copy} {
    lassign [phases $entry] start phases
    set swing [char::high_level $entry $corner [output $entry]]
    set index 0
    foreach phase $phases {
        set level [dict get $phase level]
        set volts [dict get $values end${index}_$copy]
        if {abs($volts - $level * $swing) > $::char::settled * $swing} {
            error [format "%s: %s of copy %d is %.4g V at the end of phase %d of run %s (%s), not within %g %% of %g V; the window of %g ns is too short or the latch did not hold" \
                $name [output $entry] $copy $volts $index [dict get $run id] [describe $run] \
                [expr {100 * $::char::settled}] [expr {$level * $swing}] [dict get $entry window]]
        }
        incr index
    }
}

# ------------------------------------------------------------------
# Clock arc, pin power and capacitance
# ------------------------------------------------------------------

# Pin figures from copy 1 of the table runs, which carries the first
# load: {power pins}. The clock's own energy is that of the edges with
# the output still; a control's is that of each edge in its block, with
# the clock low (when !CLK) and high (when CLK).
proc char::gate::pin_figures {name entry corner plan values slews} {
    set clock [clock $entry]
    set still [phase_indices $entry still]
    set pin_power [dict create]
    set pins [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "table"} {
            continue
        }
        set i [dict get $run i]
        set run_values [dict get $values [dict get $run id]]
        foreach edge {rise fall} {
            set energies [lmap phase [dict get $still $edge] {char::flop::energy $entry $corner $run_values 1 $phase}]
            dict set pin_power $clock "" ${edge}_power $i [char::round [expr {[char::flop::mean $energies] * 1e12}]]
        }
        foreach pin [controls $entry] {
            foreach {when roles} [list "!$clock" {set clear} $clock held] {
                dict for {edge indices} [phase_indices $entry $roles $pin] {
                    set energies [lmap phase $indices {char::flop::energy $entry $corner $run_values 1 $phase}]
                    dict set pin_power $pin $when ${edge}_power $i [char::round [expr {[char::flop::mean $energies] * 1e12}]]
                }
            }
        }

        # Largest charge over swing of the phases that move each pin
        if {[dict get $run charge]} {
            set moves [dict create $clock [phase_indices $entry {arc still}]]
            foreach pin [controls $entry] {
                dict set moves $pin [phase_indices $entry {set clear held} $pin]
            }
            dict for {pin edges} $moves {
                set high [char::high_level $entry $corner $pin]
                set figures [dict create]
                dict for {edge indices} $edges {
                    dict set figures ${edge}_capacitance [char::round [char::flop::largest [lmap phase $indices {
                        expr {[char::flop::input_charge $entry $run_values $pin 1 $phase] / $high * 1e12}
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

# The clock arc from the table runs, the output following each clock
# edge with the enable latched at 1. The clock pin's own energy of the
# same edge, which Liberty adds to the output's, is taken off, and so
# is the load's CV2 on a rise.
proc char::gate::clock_arc {name entry corner plan values slews loads} {
    set output [output $entry]
    set swing [char::high_level $entry $corner $output]
    set arcs [phase_indices $entry arc]
    set still [phase_indices $entry still]

    set points [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "table"} {
            continue
        }
        set i [dict get $run i]
        set run_values [dict get $values [dict get $run id]]
        for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
            check_levels $name $entry $corner $run $run_values $copy
            set load [lindex [dict get $run loads] [expr {$copy - 1}]]
            foreach edge {rise fall} {
                set phase [lindex [dict get $arcs $edge] 0]
                set own [char::flop::mean [lmap other [dict get $still $edge] {
                    char::flop::energy $entry $corner $run_values $copy $other
                }]]
                set energy [expr {[char::flop::energy $entry $corner $run_values $copy $phase] - $own}]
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
                    error "no table run gave the output's $edge at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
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
    dict create from [clock $entry] to $output type combinational sense positive_unate tables $tables
}

# ------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------

proc char::gate::constraint_tables {name entry corner plan values} {
    set related $::char::flop::related_slews
    set constrained $::char::flop::constrained_slews
    set found [dict create]
    set pulses [dict create]
    set nominal {}
    foreach run $plan {
        set run_values [dict get $values [dict get $run id]]
        switch -- [dict get $run kind] {
            reference {
                for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
                    lappend nominal [char::round [expr {[dict get $run_values nominal_$copy] * 1e9}]]
                }
            }
            constraint {
                set pin [dict get $run pin]
                set check [dict get $run check]
                set edge [dict get $run edge]
                set matrix {}
                for {set clock_index 0} {$clock_index < 3} {incr clock_index} {
                    set row {}
                    for {set data_index 0} {$data_index < 3} {incr data_index} {
                        set copy [expr {3 * $clock_index + $data_index + 1}]
                        lappend row [char::flop::bisected $run_values $copy \
                            "$name: $check of the $pin $edge at clock slew [lindex $related $clock_index] ns, $pin slew [lindex $constrained $data_index] ns"]
                    }
                    lappend matrix $row
                }
                dict set found $check $pin $edge $matrix
            }
            pulse {
                for {set copy 1} {$copy <= [used_copies $run]} {incr copy} {
                    lassign [char::flop::pulse_point $copy] level index
                    dict set pulses $level $index [char::flop::bisected $run_values $copy \
                        "$name: $level pulse of the clock at slew [lindex $related $index] ns"]
                }
            }
        }
    }
    foreach check {setup hold} {
        foreach pin [controls $entry] {
            foreach edge {rise fall} {
                if {![dict exists $found $check $pin $edge]} {
                    error "no run gave the $check of the $pin $edge"
                }
            }
        }
    }
    set widths [dict create]
    foreach level {high low} {
        set row {}
        for {set index 0} {$index < [llength $related]} {incr index} {
            if {![dict exists $pulses $level $index]} {
                error "no run gave the $level pulse width at clock slew [lindex $related $index] ns"
            }
            lappend row [dict get $pulses $level $index]
        }
        dict set widths $level $row
    }
    if {[llength $nominal] != [llength $related]} {
        error "no reference run gave the nominal delays"
    }
    dict create \
        related_slews     $related \
        constrained_slews $constrained \
        band              $::char::flop::band \
        pushout           $::char::flop::pushout \
        steps             $::char::flop::steps \
        nominal           $nominal \
        setup             [dict get $found setup] \
        hold              [dict get $found hold] \
        pulse             $widths
}

# ------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------

proc char::gate::leakage {name entry corner plan values} {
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
            set when [char::logic::when $state [dict keys $state]]
            set level [expr {[dict get $state $output] * $swing}]
            set volts [dict get $run_values level_$copy]
            if {abs($volts - $level) > $::char::settled * $swing} {
                error [format "%s: %s is %.4g V in state %s of run %s, not at %g V" \
                    $name $output $volts $when [dict get $run id] $level]
            }
            set watts 0.0
            dict for {port volts} [char::supply_levels $entry $corner] {
                if {$volts != 0} {
                    set watts [expr {$watts - $volts * [dict get $run_values a_[char::flop::supply_source $port $copy]]}]
                }
            }
            if {$watts <= 0} {
                error [format "%s: the supplies deliver %.4g W in state %s of run %s, which is no leakage" \
                    $name $watts $when [dict get $run id]]
            }
            lappend states [dict create state $state value [char::round [expr {$watts * 1e9}]]]
        }
    }
    if {[llength $states] != [llength [leak_states $entry]]} {
        error "the leakage runs gave [llength $states] states, not the [llength [leak_states $entry]] of the clock, controls and output"
    }
    return $states
}

# ------------------------------------------------------------------
# Whole result
# ------------------------------------------------------------------

proc char::gate::assemble {name entry corner plan values slews loads} {
    lassign [pin_figures $name $entry $corner $plan $values $slews] power pins
    set arcs [list [clock_arc $name $entry $corner $plan $values $slews $loads]]
    dict create \
        cell        $name \
        corner      $corner \
        supplies    [char::supply_levels $entry $corner] \
        slews       $slews \
        loads       $loads \
        thresholds  $::char::thresholds \
        gate        [dict get $entry gate] \
        arcs        $arcs \
        pins        $pins \
        power       $power \
        constraints [constraint_tables $name $entry $corner $plan $values] \
        leakage     [leakage $name $entry $corner $plan $values]
}
