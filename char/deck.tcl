# ------------------------------------------------------------------
# deck.tcl: run plan and ngspice deck of one cell
# ------------------------------------------------------------------

namespace eval char {
    # Kit index: input slew in ns, output load in pF
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable loads {0.0005 0.00130921 0.00342807 0.00897616 0.0235034 0.0615419 0.161143}

    # Shares of the related rail
    variable thresholds {input 0.5 output 0.5 slew_lower 0.2 slew_upper 0.8}

    # Pin capacitance: slew (ns) and load (pF) of its runs
    variable capacitance_point {0.0531329 0.0005}

    # Timeline, ns
    variable lead  1.0
    variable guard 0.01

    # Largest time step as a share of the window
    variable steps 40

    # An output within this share of its swing from the rail has settled
    variable settled 0.01

    # A quiet run may glitch its output, as a NOR stage does when both
    # inputs cross, but past half the swing the output has switched
    variable quiet_band 0.5

    variable options {method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15}

    # Charge meters: each source's current, copied into a capacitor that
    # a switch holds at 0 V until its window opens. Integrating sampled
    # currents instead missed up to 1.7 fJ of a 2.4 fJ edge, because the
    # solver's own charge steps are not trapezoids.
    variable meter_farads 1e-14
}

# ------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------

# Volts of every supply port at the corner
proc char::supply_levels {entry corner} {
    set levels [dict create]
    dict for {port fields} [dict get $entry supplies] {
        dict set levels $port [corners::volts $corner [lindex $fields 1]]
    }
    return $levels
}

proc char::high_level {entry corner pin} {
    dict get [supply_levels $entry $corner] [rail $entry $pin]
}

# Straight ramp whose slew_lower to slew_upper time is the slew
proc char::ramp {slew} {
    variable thresholds
    expr {$slew / ([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower])}
}

proc char::node {port} {
    string tolower $port
}

proc char::within_index {what value index unit} {
    set low [lindex $index 0]
    set high [lindex $index end]
    if {![string is double -strict $value] || $value < $low || $value > $high} {
        error "$what $value $unit lies outside the index ($low to $high $unit)"
    }
}

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------

# Every run of the session, in order. slews and loads must lie within
# the kit index, because Liberty tables are not extrapolated here.
proc char::plan {name entry corner slews loads} {
    variable capacitance_point
    foreach slew $slews {
        within_index "input slew" $slew $::char::slews ns
    }
    foreach load $loads {
        within_index "load" $load $::char::loads pF
    }
    if {$slews eq {} || $loads eq {}} {
        error "$name: no slew or no load to run"
    }

    set runs {}
    set arc_index 0
    foreach arc [dict get $entry arcs] {
        lassign $arc from to states
        set state_index 0
        foreach state $states {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set slew [lindex $slews $i]
                    set load [lindex $loads $j]
                    set charge [expr {$slew == [lindex $capacitance_point 0] && $load == [lindex $capacitance_point 1]}]
                    lappend runs [dict create kind arc arc $arc_index state $state_index \
                        pin $from start [start_level $entry $from] output $to side $state \
                        slew $slew load $load i $i j $j charge $charge]
                }
            }
            incr state_index
        }
        incr arc_index
    }

    dict for {pin state} [dict get $entry quiet] {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend runs [dict create kind quiet pin $pin start [start_level $entry $pin] \
                side $state slew [lindex $slews $i] load [lindex $loads 0] i $i charge 0]
        }
    }

    foreach state [logic::states [inputs $entry]] {
        lappend runs [dict create kind leak side $state]
    }

    set count 0
    set numbered {}
    foreach run $runs {
        dict set run id r[incr count]
        lappend numbered $run
    }
    return $numbered
}

# ------------------------------------------------------------------
# Timing of one run, seconds
# ------------------------------------------------------------------

proc char::timeline {entry run} {
    variable lead
    variable guard
    variable steps
    set ns 1e-9
    set ramp [expr {[ramp [dict get $run slew]] * $ns}]
    set first [expr {$lead * $ns}]
    set window [expr {[dict get $entry window] * $ns}]
    set second [expr {$first + $window}]
    set stop [expr {$second + $window}]
    set margin [expr {$guard * $ns}]
    dict create ramp $ramp first $first second $second stop $stop \
        windows [list [list [expr {$first - $margin}] [expr {$second - $margin}]] \
                      [list [expr {$second - $margin}] $stop]] \
        step [expr {$window / $steps}]
}

# Input edges of a transient run, by window
proc char::edges {run} {
    expr {[dict get $run start] ? {fall rise} : {rise fall}}
}

# PWL points of every input source of a transient run
proc char::sources {entry corner run} {
    set times [timeline $entry $run]
    set stop [dict get $times stop]
    set ramp [dict get $times ramp]
    set points [dict create]
    foreach pin [inputs $entry] {
        set high [high_level $entry $corner $pin]
        if {$pin eq [dict get $run pin]} {
            set first [dict get $times first]
            set second [dict get $times second]
            set before [expr {[dict get $run start] * $high}]
            set after [expr {$high - $before}]
            dict set points $pin [list 0 $before $first $before [expr {$first + $ramp}] $after \
                $second $after [expr {$second + $ramp}] $before $stop $before]
        } else {
            set level [expr {[dict get $run side $pin] * $high}]
            dict set points $pin [list 0 $level $stop $level]
        }
    }
    return $points
}

# ------------------------------------------------------------------
# Measures of one run
# ------------------------------------------------------------------

proc char::number {value} {
    format %.12g $value
}

# {lines names}: ngspice lines that measure the run, and the names
# that they leave for echo
proc char::measures {entry corner run} {
    variable thresholds
    set supplies [supply_levels $entry $corner]
    set lines {}
    set names {}

    if {[dict get $run kind] eq "leak"} {
        dict for {port volts} $supplies {
            if {$volts != 0} {
                lappend lines "let a_[node $port] = i(vsup_[node $port])"
                lappend names a_[node $port]
            }
        }
        foreach output [outputs $entry] {
            lappend lines "let level_[node $output] = v([node $output])"
            lappend names level_[node $output]
        }
        return [list $lines $names]
    }

    set times [timeline $entry $run]
    set pin [dict get $run pin]
    set source vin_[node $pin]
    set ramp [dict get $times ramp]
    set input_share [dict get $thresholds input]
    set window 0
    foreach edge [list [dict get $times first] [dict get $times second]] \
            range [dict get $times windows] input [edges $run] {
        incr window
        set rising [expr {$input eq "rise"}]
        lassign $range from to
        set from [number $from]
        set to [number $to]

        if {[dict get $run kind] eq "arc"} {
            set output [dict get $run output]
            set node [node $output]
            set swing [high_level $entry $corner $output]
            set effect [logic::effect [function $entry $output] $pin [dict get $run side]]
            set direction [expr {($rising ? $effect : -$effect) > 0 ? "rise" : "fall"}]
            set crossing [expr {$edge + $ramp * ($rising ? $input_share : 1 - $input_share)}]
            foreach {label share} [list mid [dict get $thresholds output] \
                    low [dict get $thresholds slew_lower] high [dict get $thresholds slew_upper]] {
                set level [number [expr {$share * $swing}]]
                lappend lines "meas tran ${label}$window when v($node)=$level $direction=1 td=[number $edge]"
            }
            lappend lines "let delay$window = mid$window - [number $crossing]"
            lappend lines "let slew$window = abs(high$window - low$window)"
            lappend lines "meas tran end$window find v($node) at=$to"
            lappend names delay$window slew$window end$window
        } else {
            foreach output [outputs $entry] {
                set node [node $output]
                lappend lines "meas tran top${window}_$node max v($node) from=$from to=$to"
                lappend lines "meas tran bottom${window}_$node min v($node) from=$from to=$to"
                lappend lines "meas tran end${window}_$node find v($node) at=$to"
                lappend names top${window}_$node bottom${window}_$node end${window}_$node
            }
        }

        dict for {port volts} $supplies {
            if {$volts != 0} {
                set supply vsup_[node $port]
                lappend lines "meas tran v_[node $port]$window find v(meter_${supply}_$window) at=$to"
                lappend lines "let q_[node $port]$window = v_[node $port]$window * [number $::char::meter_farads]"
                lappend lines "meas tran i_[node $port]$window find i($supply) at=$to"
                lappend names q_[node $port]$window i_[node $port]$window
            }
        }
        if {[dict get $run charge]} {
            lappend lines "meas tran v_in$window find v(meter_${source}_$window) at=$to"
            lappend lines "let q_in$window = v_in$window * [number $::char::meter_farads]"
            lappend lines "meas tran i_in$window find i($source) at=$to"
            lappend names q_in$window i_in$window
        }
    }
    return [list $lines $names]
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc char::pwl {points} {
    join [lmap value $points {number $value}] " "
}

proc char::describe {run} {
    set text [dict get $run kind]
    if {[dict get $run kind] ne "leak"} {
        append text " [dict get $run pin]"
        if {[dict get $run start]} {
            append text " from 1"
        }
    }
    if {[dict get $run kind] eq "arc"} {
        append text " to [dict get $run output]"
    }
    set side [dict get $run side]
    if {[dict size $side] > 0} {
        append text ", [join [lmap {pin level} $side {string cat $pin=$level}] { }]"
    }
    if {[dict get $run kind] ne "leak"} {
        append text ", slew [dict get $run slew] ns, load [dict get $run load] pF"
    }
    return $text
}

proc char::deck {name entry corner plan netlist models} {
    variable options
    set leak_gmin $ngspice::leak_gmin
    set supplies [supply_levels $entry $corner]
    set section [dict get $corner process]
    set lines [list \
        "* $name at [dict get $corner name]" \
        "* generated by char/char.tcl" \
        ".lib \"$models\" $section" \
        ".temp [number [dict get $corner temp]]" \
        ".include \"$netlist\"" \
        "" \
        "* supplies"]
    dict for {port volts} $supplies {
        lappend lines "vsup_[node $port] [node $port] 0 [number $volts]"
    }

    # Every run sets its own sources and loads
    lappend lines "" "* inputs"
    foreach pin [inputs $entry] {
        lappend lines "vin_[node $pin] [node $pin] 0 dc 0 pwl(0 0 1 0)"
    }

    lappend lines "" "* cell and loads"
    lappend lines "xdut [join [lmap port [dict get $entry ports] {node $port}] { }] $name"
    foreach output [outputs $entry] {
        lappend lines "cload_[node $output] [node $output] 0 1e-15"
    }

    lappend lines "" "* charge meters"
    lappend lines {*}[meter_lines $entry $corner $plan]

    lappend lines "" ".option $options" ".control" "set num_threads=1"
    set leaking 0
    foreach run $plan {
        set id [dict get $run id]
        lappend lines "" "* $id: [describe $run]"
        if {[dict get $run kind] eq "leak"} {
            if {!$leaking} {
                lappend lines "option gmin=[number $leak_gmin]"
                set leaking 1
            }
            foreach pin [inputs $entry] {
                set volts [expr {[dict get $run side $pin] * [high_level $entry $corner $pin]}]
                lappend lines "alter vin_[node $pin] dc=[number $volts]"
            }
            lappend lines op
        } else {
            if {$leaking} {
                error "$name: transient run $id comes after the leakage runs, which lower gmin"
            }
            transient_lines $entry $corner $run lines
        }
        lassign [measures $entry $corner $run] measured names
        lappend lines {*}$measured
        foreach value $names {
            lappend lines "echo \"@ $id $value \$&$value\""
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Every transient run of a cell shares its windows, so the meters'
# switches open at the same times in each
proc char::meter_lines {entry corner plan} {
    variable meter_farads
    set windows {}
    foreach run $plan {
        if {[dict get $run kind] ne "leak"} {
            set windows [dict get [timeline $entry $run] windows]
            break
        }
    }
    if {$windows eq {}} {
        return {}
    }
    set sources {}
    dict for {port volts} [supply_levels $entry $corner] {
        if {$volts != 0} {
            lappend sources vsup_[node $port]
        }
    }
    foreach pin [inputs $entry] {
        lappend sources vin_[node $pin]
    }
    set lines [list ".model meter_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e16)"]
    set window 0
    foreach range $windows {
        incr window
        set opens [lindex $range 0]
        lappend lines "vmeter_$window meter_$window 0 dc 1 pwl(0 1 [number $opens] 1 [number [expr {$opens + 1e-12}]] 0)"
        foreach source $sources {
            set meter meter_${source}_$window
            lappend lines "f$meter 0 $meter $source 1" "c$meter $meter 0 [number $meter_farads]" \
                "s$meter $meter 0 meter_$window 0 meter_switch"
        }
    }
    return $lines
}

proc char::transient_lines {entry corner run name} {
    upvar $name lines
    set times [timeline $entry $run]
    dict for {pin points} [sources $entry $corner $run] {
        # the operating point takes the dc value, not the first PWL point
        lappend lines "alter vin_[node $pin] dc=[number [lindex $points 1]]"
        lappend lines "alter @vin_[node $pin]\[pwl\] = \[ [pwl $points] \]"
    }
    foreach output [outputs $entry] {
        lappend lines "alter cload_[node $output] = [number [expr {[dict get $run load] * 1e-12}]]"
    }
    set step [number [dict get $times step]]
    lappend lines "tran $step [number [dict get $times stop]] 0 $step"
}
