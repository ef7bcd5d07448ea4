# ------------------------------------------------------------------
# tables.tcl: Liberty figures from the measured runs
# ------------------------------------------------------------------

# Results are kept in Liberty units (ns, pF, pJ, nW), to six digits.

proc char::round {value} {
    expr {double([format %.6g $value])}
}

# ------------------------------------------------------------------
# Run figures
# ------------------------------------------------------------------

proc char::window_length {entry run window} {
    lassign [lindex [dict get [timeline $entry $run] windows] [expr {$window - 1}]] from to
    expr {$to - $from}
}

# Joules that the supplies deliver in a window, less their standing
# current at its end
proc char::supply_energy {entry corner run values window} {
    set length [window_length $entry $run $window]
    set energy 0.0
    dict for {port volts} [supply_levels $entry $corner] {
        if {$volts != 0} {
            set charge [dict get $values q_[node $port]$window]
            set standing [dict get $values i_[node $port]$window]
            # ngspice counts current into a source's + terminal
            set energy [expr {$energy - $volts * ($charge - $standing * $length)}]
        }
    }
    return $energy
}

proc char::input_charge {entry run values window} {
    set length [window_length $entry $run $window]
    expr {abs([dict get $values q_in$window] - [dict get $values i_in$window] * $length)}
}

proc char::settled {entry corner run values window rail} {
    variable settled
    set output [dict get $run output]
    set swing [high_level $entry $corner $output]
    set level [dict get $values end$window]
    set target [expr {$rail * $swing}]
    if {abs($level - $target) > $settled * $swing} {
        error [format "%s: %s is %.4g V at the end of window %d of run %s (%s), not within %g %% of %g V; the window of %g ns is too short" \
            [dict get $run cell] $output $level $window [dict get $run id] [describe $run] \
            [expr {100 * $settled}] $target [dict get $entry window]]
    }
}

# ------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------

# Figures of one arc run by output edge:
# {rise {delay slew energy} fall {delay slew energy}}, ns, ns, pJ
proc char::arc_figures {entry corner run values} {
    set output [dict get $run output]
    set swing [high_level $entry $corner $output]
    set effect [logic::effect [function $entry $output] [dict get $run pin] [dict get $run side]]
    set figures [dict create]
    foreach window {1 2} input [edges $run] {
        set edge [expr {($input eq "rise") == ($effect > 0) ? "rise" : "fall"}]
        settled $entry $corner $run $values $window [expr {$edge eq "rise" ? 1 : 0}]
        set energy [supply_energy $entry $corner $run $values $window]
        if {$edge eq "rise"} {
            # the load's CV2, charged from the supply on a rise
            set energy [expr {$energy - [dict get $run load] * 1e-12 * $swing * $swing}]
        }
        dict set figures $edge [list \
            [round [expr {[dict get $values delay$window] * 1e9}]] \
            [round [expr {[dict get $values slew$window] * 1e9}]] \
            [round [expr {$energy * 1e12}]]]
    }
    return $figures
}

# The side state with the longest delay, by index. Figures is a list,
# one per side state, of {delay slew energy}.
proc char::slowest {figures} {
    set chosen 0
    for {set k 1} {$k < [llength $figures]} {incr k} {
        if {[lindex $figures $k 0] > [lindex $figures $chosen 0]} {
            set chosen $k
        }
    }
    return $chosen
}

proc char::arc_tables {entry corner plan values slews loads arc_index} {
    lassign [lindex [dict get $entry arcs] $arc_index] from to states
    set points [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "arc" || [dict get $run arc] != $arc_index} {
            continue
        }
        set figures [arc_figures $entry $corner $run [dict get $values [dict get $run id]]]
        dict for {edge triple} $figures {
            dict set points $edge [dict get $run i] [dict get $run j] [dict get $run state] $triple
        }
    }

    set tables [dict create]
    foreach edge {rise fall} {
        set delays {}
        set transitions {}
        set energies {}
        set chosen {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            set chosen_row {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set figures {}
                for {set k 0} {$k < [llength $states]} {incr k} {
                    if {![dict exists $points $edge $i $j $k]} {
                        error "no $edge run of arc $from to $to at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
                    }
                    lappend figures [dict get $points $edge $i $j $k]
                }
                set k [slowest $figures]
                lassign [lindex $figures $k] delay transition energy
                lappend delay_row $delay
                lappend transition_row $transition
                lappend energy_row $energy
                lappend chosen_row $k
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend energies $energy_row
            lappend chosen $chosen_row
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $transitions
        dict set tables ${edge}_power $energies
        dict set tables ${edge}_state $chosen
    }

    set function [function $entry $to]
    dict create from $from to $to states $states \
        sense [logic::sense $function $from $states] tables $tables
}

# ------------------------------------------------------------------
# Pins, quiet energy and leakage
# ------------------------------------------------------------------

proc char::capacitances {entry corner plan values} {
    set found [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "arc" || ![dict get $run charge]} {
            continue
        }
        set pin [dict get $run pin]
        set swing [high_level $entry $corner $pin]
        set run_values [dict get $values [dict get $run id]]
        foreach window {1 2} edge [edges $run] {
            set farads [expr {[input_charge $entry $run $run_values $window] / $swing}]
            set picofarads [round [expr {$farads * 1e12}]]
            if {![dict exists $found $pin $edge] || $picofarads > [dict get $found $pin $edge]} {
                dict set found $pin $edge $picofarads
            }
        }
    }
    set pins [dict create]
    foreach pin [inputs $entry] {
        if {![dict exists $found $pin]} {
            variable capacitance_point
            error "no run measured the capacitance of $pin: the grid must hold slew [lindex $capacitance_point 0] ns and load [lindex $capacitance_point 1] pF"
        }
        set rise [dict get $found $pin rise]
        set fall [dict get $found $pin fall]
        dict set pins $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [round [expr {($rise + $fall) / 2.0}]]]
    }
    return $pins
}

# Largest excursion of the outputs from their level, as a share of the
# swing; past quiet_band the run was no quiet one
proc char::glitch {entry corner run values} {
    variable quiet_band
    variable settled
    set largest 0.0
    foreach output [outputs $entry] {
        set swing [high_level $entry $corner $output]
        set level [expr {[logic::value [function $entry $output] \
            [dict merge [dict get $run side] [dict create [dict get $run pin] 0]]] * $swing}]
        foreach window {1 2} {
            foreach bound {top bottom} {
                set volts [dict get $values $bound${window}_[node $output]]
                set share [expr {abs($volts - $level) / $swing}]
                if {$share > $quiet_band} {
                    error [format "%s: %s moved to %.4g V in run %s (%s), which should leave it at %g V" \
                        [dict get $run cell] $output $volts [dict get $run id] [describe $run] $level]
                }
                set largest [expr {max($largest, $share)}]
            }
            set volts [dict get $values end${window}_[node $output]]
            if {abs($volts - $level) > $settled * $swing} {
                error [format "%s: %s is %.4g V at the end of window %d of run %s (%s), not back at %g V" \
                    [dict get $run cell] $output $volts $window [dict get $run id] [describe $run] $level]
            }
        }
    }
    return $largest
}

proc char::quiet_tables {entry corner plan values slews} {
    set found [dict create]
    set glitches [dict create]
    foreach run $plan {
        if {[dict get $run kind] ne "quiet"} {
            continue
        }
        set run_values [dict get $values [dict get $run id]]
        set share [glitch $entry $corner $run $run_values]
        set pin [dict get $run pin]
        if {![dict exists $glitches $pin] || $share > [dict get $glitches $pin]} {
            dict set glitches $pin $share
        }
        foreach window {1 2} edge [edges $run] {
            dict set found [dict get $run pin] $edge [dict get $run i] \
                [round [expr {[supply_energy $entry $corner $run $run_values $window] * 1e12}]]
        }
    }
    set tables [dict create]
    dict for {pin state} [dict get $entry quiet] {
        dict set tables $pin state $state
        dict set tables $pin glitch [round [dict get $glitches $pin]]
        foreach edge {rise fall} {
            set row {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                if {![dict exists $found $pin $edge $i]} {
                    error "no quiet run of $pin at slew [lindex $slews $i] ns"
                }
                lappend row [dict get $found $pin $edge $i]
            }
            dict set tables $pin ${edge}_power $row
        }
    }
    return $tables
}

proc char::leakage {entry corner plan values} {
    variable settled
    set states {}
    foreach run $plan {
        if {[dict get $run kind] ne "leak"} {
            continue
        }
        set run_values [dict get $values [dict get $run id]]
        foreach output [outputs $entry] {
            set swing [high_level $entry $corner $output]
            set level [expr {[logic::value [function $entry $output] [dict get $run side]] * $swing}]
            set volts [dict get $run_values level_[node $output]]
            if {abs($volts - $level) > $settled * $swing} {
                error [format "%s: %s is %.4g V in run %s (%s), not at %g V" \
                    [dict get $run cell] $output $volts [dict get $run id] [describe $run] $level]
            }
        }
        set watts 0.0
        dict for {port volts} [supply_levels $entry $corner] {
            if {$volts != 0} {
                set watts [expr {$watts - $volts * [dict get $run_values a_[node $port]]}]
            }
        }
        if {$watts <= 0} {
            error [format "%s: the supplies deliver %.4g W in run %s (%s), which is no leakage" \
                [dict get $run cell] $watts [dict get $run id] [describe $run]]
        }
        lappend states [dict create state [dict get $run side] value [round [expr {$watts * 1e9}]]]
    }
    if {$states eq {}} {
        error "no leakage run"
    }
    return $states
}

# ------------------------------------------------------------------
# Whole result
# ------------------------------------------------------------------

proc char::assemble {name entry corner plan values slews loads} {
    variable thresholds
    set labelled {}
    foreach run $plan {
        dict set run cell $name
        lappend labelled $run
    }
    set plan $labelled

    set arcs {}
    for {set a 0} {$a < [llength [dict get $entry arcs]]} {incr a} {
        lappend arcs [arc_tables $entry $corner $plan $values $slews $loads $a]
    }
    dict create \
        cell        $name \
        corner      $corner \
        supplies    [supply_levels $entry $corner] \
        slews       $slews \
        loads       $loads \
        thresholds  $thresholds \
        arcs        $arcs \
        pins        [capacitances $entry $corner $plan $values] \
        quiet       [quiet_tables $entry $corner $plan $values $slews] \
        leakage     [leakage $entry $corner $plan $values]
}
