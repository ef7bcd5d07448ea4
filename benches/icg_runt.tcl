# ------------------------------------------------------------------
# icg_runt.tcl: runt pulses of a clock gate near the CLK rise
# ------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder spice.tcl]
source [file join $bench_folder lsdff_hold.tcl]
source [file join [file dirname $bench_folder] char deck.tcl]
source [file join [file dirname $bench_folder] verilog specify.tcl]

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

# ports: in the order of the subcircuit
# stepped: the enabling inputs, each stepped with the others held
# enabling (GATE at VPWR, SLEEP at 0)
namespace eval runt {
    variable cells {
        axlift_icgiso_1            {ports {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}  stepped {GATE SLEEP}}
        sky130_fd_sc_hd__dlclkp_1  {ports {CLK GATE VGND VNB VPB VPWR GCLK}        stepped {GATE}}
    }
    variable enabling {GATE 1 SLEEP 0}

    # Shares of VPWR: a full pulse lies above full for at least the
    # Liberty's minimum CLK high pulse width, a gated one below low.
    variable full 0.9
    variable low  0.1

    variable step_ps 10

    # The lightest load of the index, which lets the narrowest runt
    # through at its full height
    variable load_pf [lindex $::char::loads 0]

    variable lead_ns   0.5
    variable margin_ns 0.5
    variable settle_ns 0.5

    # Largest time step
    variable max_step_ps 2
}

proc runt::entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "$cell is no clock gate of this bench (it has [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell]
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

proc runt::cellGroup {library path cell} {
    set groups [lmap group [specify::children $library cell] {
        if {[specify::named $group] ne $cell} continue
        set group
    }]
    if {[llength $groups] != 1} {
        error "$path holds [llength $groups] cells $cell, not one"
    }
    lindex $groups 0
}

proc runt::pinGroup {cellGroup path cell pin} {
    set groups [lmap group [specify::children $cellGroup pin] {
        if {[specify::named $group] ne $pin} continue
        set group
    }]
    if {[llength $groups] != 1} {
        error "$cell in $path has [llength $groups] pins $pin, not one"
    }
    lindex $groups 0
}

# The one timing group of a pin against CLK of the given type
proc runt::timingGroup {pinGroup path cell pin type} {
    set groups {}
    foreach group [specify::children $pinGroup timing] {
        if {[specify::attribute $group related_pin] eq "CLK"
                && [specify::attribute $group timing_type] eq $type} {
            lappend groups $group
        }
    }
    if {[llength $groups] != 1} {
        error "$cell in $path has [llength $groups] $type groups of $pin against CLK, not one"
    }
    lindex $groups 0
}

proc runt::oneTable {timing kind what} {
    set tables [specify::children $timing $kind]
    if {[llength $tables] != 1} {
        error "$what has no $kind"
    }
    lindex $tables 0
}

# The CLK high pulse width of the min_pulse_width group, as {slew width}
# pairs in ns over its index
proc runt::widths {library path cell unit} {
    set clock [pinGroup [cellGroup $library $path $cell] $path $cell CLK]
    set timing [timingGroup $clock $path $cell CLK min_pulse_width]
    set table [oneTable $timing rise_constraint "the CLK min_pulse_width of $cell in $path"]
    set what "$cell CLK min_pulse_width"
    set template [specify::named $table]
    set groups [lmap group [specify::children $library lu_table_template] {
        if {[specify::named $group] ne $template} continue
        set group
    }]
    if {[llength $groups] != 1} {
        error "$what: no lu_table_template $template"
    }
    if {[specify::attribute [lindex $groups 0] variable_1] ne "related_pin_transition"} {
        error "$what: template variable_1 is not related_pin_transition"
    }
    set index [specify::attribute $table index_1]
    if {$index eq {}} {
        set index [specify::attribute [lindex $groups 0] index_1]
    }
    set slews [specify::numbers [lindex $index 0] "$what, index_1"]
    set values [specify::numbers [join [specify::attribute $table values]] "$what, values"]
    if {[llength $values] != [llength $slews] || [llength $slews] == 0} {
        error "$what: [llength $values] values against [llength $slews] index entries"
    }
    set pairs {}
    foreach slew $slews value $values {
        if {$value <= 0} {
            error "$what: a width of $value leaves no pulse"
        }
        lappend pairs [hold::nanoseconds $slew $unit] [hold::nanoseconds $value $unit]
    }
    return $pairs
}

# Linear between index entries, never past the ends
proc runt::widthAt {pairs slew} {
    set slews [dict keys $pairs]
    if {$slew < [lindex $slews 0] - 1e-9 || $slew > [lindex $slews end] + 1e-9} {
        error "a CLK slew of $slew ns lies outside the min_pulse_width index ($slews)"
    }
    set previous {}
    foreach {at width} $pairs {
        if {abs($at - $slew) <= 1e-9} {
            return $width
        }
        if {$previous ne {} && $at > $slew} {
            lassign $previous before value
            return [expr {$value + ($width - $value) * ($slew - $before) / ($at - $before)}]
        }
        set previous [list $at $width]
    }
    error "a CLK slew of $slew ns lies outside the min_pulse_width index ($slews)"
}

# Every window of the stepped pins, as dicts of pin, edge, clock_slew,
# data_slew, setup and hold (ns) and width, the CLK high pulse width at
# that clock slew. Setup and hold must cover the same grid.
proc runt::windows {path cell entry} {
    set library [specify::parse $path]
    set unit [specify::unitSeconds [specify::attribute $library time_unit] "$path: time_unit"]
    set group [cellGroup $library $path $cell]
    set widths [widths $library $path $cell $unit]

    set windows {}
    foreach pin [dict get $entry stepped] {
        set pinGroup [pinGroup $group $path $cell $pin]
        foreach {kind edge} {rise_constraint rise fall_constraint fall} {
            set grids {}
            foreach type {setup_rising hold_rising} {
                set timing [timingGroup $pinGroup $path $cell $pin $type]
                set table [oneTable $timing $kind "the $type of $pin in $cell"]
                set values {}
                foreach point [hold::grid $library $table "$cell $pin $type $kind"] {
                    lassign $point clock_slew data_slew value
                    dict set values [list [hold::nanoseconds $clock_slew $unit] \
                        [hold::nanoseconds $data_slew $unit]] [hold::nanoseconds $value $unit]
                }
                dict set grids $type $values
            }
            set setups [dict get $grids setup_rising]
            set holds [dict get $grids hold_rising]
            if {[lsort [dict keys $setups]] ne [lsort [dict keys $holds]]} {
                error "$cell in $path: the setup and hold of $pin ($kind) cover different slews"
            }
            dict for {slews setup} $setups {
                lassign $slews clock_slew data_slew
                lappend windows [dict create pin $pin edge $edge clock_slew $clock_slew \
                    data_slew $data_slew setup $setup hold [dict get $holds $slews] \
                    width [widthAt $widths $clock_slew]]
            }
        }
    }
    return $windows
}

# ------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------

# Offsets of the stepped edge from the CLK rise, 50 % to 50 %, in ns:
# step_ps apart over twice the window from setup before the rise to
# hold after it, about the window's middle, and one step either side
# at least.
proc runt::offsets {setup hold} {
    variable step_ps
    set step [expr {$step_ps / 1000.0}]
    set middle [expr {($hold - $setup) / 2.0}]
    set count [expr {max(1, int(ceil(($setup + $hold) / $step - 1e-9)))}]
    set offsets {}
    for {set k -$count} {$k <= $count} {incr k} {
        lappend offsets [format %.6g [expr {$middle + $k * $step}]]
    }
    return $offsets
}

# One copy for each offset of each window
proc runt::copies {windows} {
    set copies {}
    foreach window $windows {
        foreach offset [offsets [dict get $window setup] [dict get $window hold]] {
            lappend copies [dict merge $window [dict create offset $offset]]
        }
    }
    return $copies
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# Times of one copy, ns: the CLK rise comes lead_ns after the earlier
# of the two ramps starts, CLK stays high for the pulse width, its own
# ramp and margin_ns, and the run ends settle_ns after the fall ramp.
proc runt::times {copy} {
    variable lead_ns
    variable margin_ns
    variable settle_ns
    set clock [char::ramp [dict get $copy clock_slew]]
    set data [char::ramp [dict get $copy data_slew]]
    set rise [expr {$lead_ns + max($clock / 2, $data / 2 - [dict get $copy offset])}]
    set fall [expr {$rise + [dict get $copy width] + $clock + $margin_ns}]
    dict create rise $rise fall $fall stop [expr {$fall + $clock / 2 + $settle_ns}]
}

# A ramp through mid as pwl points, in a vector for alter
proc runt::ramp {mid slew from to} {
    hold::edge $mid $slew $from $to
}

# One instance, and one transient for each copy in the same session:
# the sources are altered between runs, and every run writes GCLK to a
# file of its own. A copy costs as much alone as among the others in
# one transient, and alone it takes only its own time steps.
proc runt::deck {cell entry header netlist vpwr copies} {
    variable enabling
    variable load_pf
    variable max_step_ps
    set lines [list "* icg_runt: $cell with GATE and SLEEP stepped across the CLK rise" \
        "* generated by benches/icg_runt.tcl" ".include \"$header\"" ".include \"$netlist\"" "" \
        "Vpwr   VPWR   0  $vpwr" "Vclock clock  0  pwl(0 0)"]
    set nodes {}
    foreach port [dict get $entry ports] {
        switch -- $port {
            CLK        { lappend nodes clock }
            VGND - VNB { lappend nodes 0 }
            VPWR - VPB { lappend nodes VPWR }
            GCLK       { lappend nodes gclk }
            default {
                if {![dict exists $enabling $port]} {
                    error "$cell: port $port is no pin this bench drives"
                }
                set node [string tolower $port]
                lappend nodes $node
                lappend lines [format "V%-5s %-6s 0  pwl(0 0)" $node $node]
            }
        }
    }
    lappend lines "Xgate  $nodes  $cell" "Cload  gclk   0  ${load_pf}p" "" \
        ".control" "set num_threads=1" "option method=gear" "set wr_singlescale" "set wr_vecnames"

    set k 0
    foreach copy $copies {
        set times [times $copy]
        set slew [dict get $copy clock_slew]
        set clock [concat {0 0} [ramp [dict get $times rise] $slew 0 $vpwr] \
            [ramp [dict get $times fall] $slew $vpwr 0]]
        lappend lines "alter @vclock\[pwl\] = \[ $clock \]"
        foreach port [dict keys $enabling] {
            if {$port ni [dict get $entry ports]} continue
            set held [expr {[dict get $enabling $port] ? $vpwr : 0}]
            if {$port eq [dict get $copy pin]} {
                set after [expr {[dict get $copy edge] eq "rise" ? $vpwr : 0}]
                set before [expr {[dict get $copy edge] eq "rise" ? 0 : $vpwr}]
                set mid [expr {[dict get $times rise] + [dict get $copy offset]}]
                set points [concat [list 0 $before] [ramp $mid [dict get $copy data_slew] $before $after]]
            } else {
                set points [list 0 $held 1n $held]
            }
            lappend lines "alter @v[string tolower $port]\[pwl\] = \[ $points \]"
        }
        lappend lines [format "tran %gp %.6gn 0 %gp" $max_step_ps [dict get $times stop] $max_step_ps] \
            "wrdata icg_runt_$k.data v(gclk)" "destroy all"
        incr k
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

# The time and GCLK columns of one copy's wrdata file
proc runt::waveform {path} {
    if {![file isfile $path]} {
        error "ngspice wrote no waveform file [file tail $path]"
    }
    set channel [open $path r]
    set header [regexp -all -inline {\S+} [gets $channel]]
    if {[string tolower $header] ne {time v(gclk)}} {
        close $channel
        error "[file tail $path] names the columns '$header', not time and v(gclk)"
    }
    set times {}
    set values {}
    set line 1
    while {[gets $channel text] >= 0} {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {$fields eq {}} continue
        if {[llength $fields] != 2 || ![spice::is_number [lindex $fields 0]]
                || ![spice::is_number [lindex $fields 1]]} {
            close $channel
            error "[file tail $path]:$line: unparsed line '[string trim $text]'"
        }
        lappend times [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
    }
    close $channel
    if {[llength $times] < 2} {
        error "[file tail $path] holds no waveform"
    }
    list $times $values
}

# Spans above a level as {from to} pairs, crossings placed linearly.
# A span open at either end of the run runs to that end.
proc runt::spans {times values level} {
    set spans {}
    set from {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        set v [expr {double($v)}]
        if {$previous_t eq {}} {
            if {$v > $level} {
                set from $t
            }
        } elseif {$from eq {} && $v > $level} {
            set from [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
        } elseif {$from ne {} && $v <= $level} {
            lappend spans [list $from [expr {$previous_t + ($t - $previous_t) * ($previous_v - $level) / ($previous_v - $v)}]]
            set from {}
        }
        set previous_t $t
        set previous_v $v
    }
    if {$from ne {}} {
        lappend spans [list $from $previous_t]
    }
    return $spans
}

# full, gated or runt, and the reason. A full pulse is one span above
# low that starts and ends inside the run, holding one span above full
# at least width long; a gated output never reaches low.
proc runt::judge {times values vpwr width_ns} {
    variable full
    variable low
    set peak [tcl::mathfunc::max {*}$values]
    if {$peak < $low * $vpwr} {
        return [list gated [format "peak %.3f V" $peak]]
    }
    set feet [spans $times $values [expr {$low * $vpwr}]]
    set tops [spans $times $values [expr {$full * $vpwr}]]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {[llength $feet] != 1} {
        return [list runt [format "%d pulses above %g %% of VPWR, peak %.3f V" [llength $feet] [expr {$low * 100}] $peak]]
    }
    lassign [lindex $feet 0] from to
    if {$from == $first || $to == $last} {
        return [list runt [format "GCLK is above %g %% of VPWR at the %s of the run" \
            [expr {$low * 100}] [expr {$from == $first ? "start" : "end"}]]]
    }
    if {[llength $tops] == 0} {
        return [list runt [format "peak %.3f V, between %g %% and %g %% of VPWR" \
            $peak [expr {$low * 100}] [expr {$full * 100}]]]
    }
    if {[llength $tops] != 1} {
        return [list runt [format "%d spans above %g %% of VPWR, peak %.3f V" [llength $tops] [expr {$full * 100}] $peak]]
    }
    lassign [lindex $tops 0] top_from top_to
    set above [expr {($top_to - $top_from) * 1e9}]
    if {$above < $width_ns} {
        return [list runt [format "%.1f ps above %g %% of VPWR, against a minimum pulse width of %.1f ps" \
            [expr {$above * 1000}] [expr {$full * 100}] [expr {$width_ns * 1000}]]]
    }
    return [list full [format "%.1f ps above %g %% of VPWR" [expr {$above * 1000}] [expr {$full * 100}]]]
}

# The count of runts over every copy; each runt is named on stderr
proc runt::count {folder copies vpwr} {
    set runts 0
    set k 0
    foreach copy $copies {
        lassign [waveform [file join $folder icg_runt_$k.data]] times values
        lassign [judge $times $values $vpwr [dict get $copy width]] verdict reason
        if {$verdict eq "runt"} {
            incr runts
            puts stderr [format "icg_runt: %s %s %+.1f ps from the CLK rise, CLK slew %g ns, %s slew %g ns: %s" \
                [dict get $copy pin] [dict get $copy edge] [expr {[dict get $copy offset] * 1000}] \
                [dict get $copy clock_slew] [dict get $copy pin] [dict get $copy data_slew] $reason]
        }
        incr k
    }
    return $runts
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc runt::measure {cell header netlist vpwr liberty} {
    set entry [entry $cell]
    set copies [copies [windows $liberty $cell $entry]]
    spice::run icg_runt [deck $cell $entry $header $netlist $vpwr $copies]
    dict create runts [count [spice::folder] $copies $vpwr] copies [llength $copies]
}

proc runt::main {arguments} {
    if {[llength $arguments] != 1} {
        error "name one cell; the bench knows [join [dict keys $runt::cells] {, }]"
    }
    set cell [lindex $arguments 0]
    entry $cell
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set vpwr    [spice::volts vdd]
    set corner  [spice::setting corner]
    set liberty [file join lib axlift__$corner.lib]

    set result [measure $cell $header $netlist $vpwr $liberty]
    puts stderr "icg_runt: $cell, [dict get $result copies] edges, [dict get $result runts] runts"
    puts "runts = [dict get $result runts]"
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {runt::main $::argv} message]} {
        puts stderr "icg_runt: $message"
        exit 1
    }
}
