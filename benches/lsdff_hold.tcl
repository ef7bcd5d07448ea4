# ------------------------------------------------------------------
# lsdff_hold.tcl: hold of axlift_lsdff_1 at the Liberty's hold times
# ------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder spice.tcl]
source [file join [file dirname $bench_folder] char deck.tcl]
source [file join [file dirname $bench_folder] verilog specify.tcl]

namespace eval hold {
    variable cell    axlift_lsdff_1
    variable pins    "CLK D VDDL 0 VPWR Q"
    variable clock   CLK
    variable data    D
    variable output  Q
    variable load_f  5e-15

    # Times of every copy, ns. The run starts from the operating point
    # with CLK low, D at its old level and Q set by .ic to the level
    # that the judged capture must overwrite. That is the state that an
    # unbounded low phase leaves: the master's tail node charges while
    # CLK is low, and the longer it has, the longer the master needs to
    # decide. .ic holds Q only while the operating point is found; the
    # slave latch holds it from there.
    variable clock_ns   5
    variable judge_ns   20

    # Largest time step. The judged edges lie within one slew of each
    # other, and the copies settle for judge_ns.
    variable max_step_ps 2

    # The run ends this many largest steps after the judged instant plus
    # 1 ns. ngspice-45 stopped with "Timestep too small" on the very last
    # point at three of six corners when the stop was a whole number of
    # largest steps (26 ns at 2 ps), and ended cleanly at 26.0011 ns.
    variable stop_steps 0.55
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

# The hold tables of the data pin against the clock rise, as a list of
# {edge clock_slew data_slew hold_ns}: edge is the data pin's, rise or
# fall, and the slews are the indices of the 3 x 3 grid.
proc hold::points {path} {
    variable cell
    variable clock
    variable data
    set library [specify::parse $path]
    set unit [specify::unitSeconds [specify::attribute $library time_unit] "$path: time_unit"]
    set cells [lmap group [specify::children $library cell] {
        if {[specify::named $group] ne $cell} continue
        set group
    }]
    if {[llength $cells] != 1} {
        error "$path holds no cell $cell"
    }
    set pin {}
    foreach group [specify::children [lindex $cells 0] pin] {
        if {[specify::named $group] eq $data} {
            set pin $group
        }
    }
    if {$pin eq {}} {
        error "$cell in $path has no pin $data"
    }
    set timing {}
    foreach group [specify::children $pin timing] {
        if {[specify::attribute $group related_pin] eq $clock
                && [specify::attribute $group timing_type] eq "hold_rising"} {
            lappend timing $group
        }
    }
    if {[llength $timing] != 1} {
        error "$cell in $path has [llength $timing] hold_rising groups of $data against $clock, not one"
    }
    set timing [lindex $timing 0]

    set points {}
    foreach {kind edge} {rise_constraint rise fall_constraint fall} {
        set tables [specify::children $timing $kind]
        if {[llength $tables] != 1} {
            error "$cell in $path has no $kind of its hold"
        }
        foreach point [grid $library [lindex $tables 0] "$cell $kind"] {
            lassign $point clock_slew data_slew value
            lappend points [list $edge [nanoseconds $clock_slew $unit] \
                [nanoseconds $data_slew $unit] [nanoseconds $value $unit]]
        }
    }
    return $points
}

proc hold::nanoseconds {value unit} {
    format %.6g [expr {$value * $unit * 1e9}]
}

# Every entry of a two-index table as {first second value}, first and
# second being the indices of the template variables named in axes, in
# that order whatever order the template gives them. A constraint
# table gives {clock_slew data_slew value}.
proc hold::grid {library table what {axes {related_pin_transition constrained_pin_transition}}} {
    set template [specify::named $table]
    set groups [lmap group [specify::children $library lu_table_template] {
        if {[specify::named $group] ne $template} continue
        set group
    }]
    if {[llength $groups] != 1} {
        error "$what: no lu_table_template $template"
    }
    set variables {}
    set indices {}
    foreach index {1 2} {
        set variable [specify::attribute [lindex $groups 0] variable_$index]
        if {$variable ni $axes} {
            error "$what: template variable_$index is '$variable'"
        }
        lappend variables $variable
        set text [specify::attribute $table index_$index]
        if {$text eq {}} {
            set text [specify::attribute [lindex $groups 0] index_$index]
        }
        lappend indices [specify::numbers [lindex $text 0] "$what, index_$index"]
    }
    if {[lsort -unique $variables] ne [lsort $variables]} {
        error "$what: both template variables are [lindex $variables 0]"
    }
    set rows [specify::attribute $table values]
    lassign $indices first second
    if {[llength $rows] != [llength $first]} {
        error "$what: [llength $rows] rows of values, and index_1 holds [llength $first]"
    }
    set entries {}
    foreach row $rows one $first {
        set values [specify::numbers $row "$what, values"]
        if {[llength $values] != [llength $second]} {
            error "$what: a row holds [llength $values] values, and index_2 holds [llength $second]"
        }
        foreach value $values two $second {
            set point [dict create [lindex $variables 0] $one [lindex $variables 1] $two]
            lappend entries [list [dict get $point [lindex $axes 0]] [dict get $point [lindex $axes 1]] $value]
        }
    }
    return $entries
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# A ramp whose 50 % point is at mid, 20 % to 80 % in slew, as pwl points
proc hold::edge {mid slew from to} {
    set ramp [char::ramp $slew]
    list [format %.6gn [expr {$mid - $ramp / 2}]] $from [format %.6gn [expr {$mid + $ramp / 2}]] $to
}

# The node of a port of copy k: its own clock, data and output, shared
# supplies
proc hold::nodeOf {pin k} {
    set own {CLK clock D data Q out}
    expr {[dict exists $own $pin] ? "[dict get $own $pin]$k" : $pin}
}

# One copy for each point: Q is first set to the level that D then
# moves to, D takes the old level, CLK rises at clock_ns and D moves
# back to the new level at the point's hold time after it.
proc hold::deck {header netlist vpwr vddl points} {
    variable pins
    variable cell
    variable load_f
    variable clock_ns
    variable judge_ns
    variable max_step_ps
    variable stop_steps
    set lines [list "* lsdff_hold: $cell at the Liberty's hold times" \
        "* generated by benches/lsdff_hold.tcl" ".include \"$header\"" ".include \"$netlist\"" "" \
        "Vpwr  VPWR  0  $vpwr" "Vvddl VDDL  0  $vddl"]

    set measures {}
    set k 0
    set judge [expr {$clock_ns + $judge_ns}]
    set stop [format %.6g [expr {$judge + 1 + $stop_steps * $max_step_ps / 1000.0}]]
    set start {}
    foreach point $points {
        lassign $point edge clock_slew data_slew hold_ns
        set new [expr {$edge eq "rise" ? $vddl : 0}]
        set old [expr {$edge eq "rise" ? 0 : $vddl}]
        set wrong [expr {$edge eq "rise" ? $vpwr : 0}]
        set clock [concat {0 0} [edge $clock_ns $clock_slew 0 $vpwr]]
        set drive [concat [list 0 $old] [edge [expr {$clock_ns + $hold_ns}] $data_slew $old $new]]
        lappend lines "" "Vclock$k  clock$k  0  pwl([join $clock])" \
            "Vdata$k   data$k   0  pwl([join $drive])" \
            "Xdut$k    [lmap pin $pins {nodeOf $pin $k}]  $cell" \
            "Cload$k   out$k    0  $load_f"
        lappend start "v(out$k)=$wrong"
        lappend measures "meas tran level$k find v(out$k) at=${judge}n" "echo \"level_$k = \$&level$k\""
        incr k
    }
    lappend lines "" ".ic [join $start]" "" ".control" "set num_threads=1" "option method=gear" \
        "tran ${max_step_ps}p ${stop}n 0 ${max_step_ps}p" {*}$measures ".endc" ".end"
    join $lines \n
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Points at which Q took the level that D moved to after the hold time
proc hold::misses {text points vpwr} {
    set names {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        lappend names level_$k
    }
    set values [spice::figures $text $names]
    set misses 0
    set k 0
    foreach point $points {
        lassign $point edge clock_slew data_slew hold_ns
        set level [dict get $values level_$k]
        set old [expr {$edge eq "rise" ? 0 : $vpwr}]
        if {![spice::at_rail $level $old $vpwr]} {
            incr misses
            puts stderr [format "lsdff_hold: D %s, CLK slew %.4g ns, D slew %.4g ns, hold %.1f ps: Q is %.3f V, not its old %g V" \
                $edge $clock_slew $data_slew [expr {$hold_ns * 1000}] $level $old]
        }
        incr k
    }
    return $misses
}

proc main {} {
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set vpwr    [spice::volts vdd]
    set vddl    [spice::volts vddl]
    set corner  [spice::setting corner]

    set root [file dirname $::bench_folder]
    set points [hold::points [file join $root lib axlift__$corner.lib]]
    if {[llength $points] != 18} {
        error "the hold tables give [llength $points] points, not the 3 x 3 grid for each edge of D"
    }
    set text [spice::run lsdff_hold [hold::deck $header $netlist $vpwr $vddl $points]]
    puts "hold_misses = [hold::misses $text $points $vpwr]"
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch main message]} {
        puts stderr "lsdff_hold: $message"
        exit 1
    }
}
