# ------------------------------------------------------------------
# release.tcl: glitch of a clamping cell when SLEEP falls
# ------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder spice.tcl]
source [file join [file dirname $bench_folder] char deck.tcl]

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

# ports: in the order of the subcircuit
# clamp: level of X while SLEEP is 1
# input: rail of A, VPWR or VDDL
# Once SLEEP is 0, X follows A in every clamping cell.
namespace eval release {
    variable cells {
        axlift_iso0_1   {ports {A SLEEP VGND VNB VPB VPWR X}  clamp 0  input VPWR}
        axlift_lsiso_1  {ports {A SLEEP VDDL VGND VPWR X}     clamp 0  input VDDL}
        axlift_iso1_1   {ports {A SLEEP VGND VNB VPB VPWR X}  clamp 1  input VPWR}
        axlift_lsiso1_1 {ports {A SLEEP VDDL VGND VPWR X}     clamp 1  input VDDL}
    }
}

# ------------------------------------------------------------------
# Timing, ns
# ------------------------------------------------------------------

# The wake order of the datasheet. SLEEP rises while VDDL is good, VDDL
# is then taken to 0 V or cut off, and after the dwell it is restored
# and settles before SLEEP falls. Cells without VDDL keep the same
# times, so every deck releases at the same instant.
#
# A node that floats in sleep barely moves in the dwell: N1 of lsiso_1
# falls by 10 mV in 10 us at ss_100C_1v60, towards 0.67 V. The long
# cases therefore start with SLEEP at 1 in the operating point, which is
# the state that an unbounded sleep with VDDL held leaves. The default
# gmin of 1e-12 S takes part in that state at the cold corners, where
# the devices leak less.
set enter_ns    5
set edge_ns     0.1
set off_ns      20
set supply_ns   10
set dwell_ns    1000
set settle_ns   50
set window_ns   40

# A floating VDDL is cut off through this resistance, and its switch
# closes again with the supply at its full level.
set off_ohm     1e12
set on_ohm      1

# Largest time step after the SLEEP fall: step_ps until fine_ns after
# the fastest ramp ends, then the slowest ramp over ramp_steps until
# fine_ns after that ramp ends. The steps are set by breakpoints of a
# spare source, because ngspice applies its tmax to the whole run, and
# the dwell would then cost half a million steps.
set step_ps     2
set ramp_steps  100
set fine_ns     1

# Fastest and slowest slew, lightest and heaviest load of the index
# that the characteriser uses
set slews       [list [lindex $::char::slews 0] [lindex $::char::slews end]]
set loads       [list [lindex $::char::loads 0] [lindex $::char::loads end]]

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

proc release::entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "$cell is no clamping cell of this bench (it has [join [dict keys $cells] {, }])"
    }
    set entry [dict get $cells $cell]
    if {[dict get $entry clamp] ni {0 1}} {
        error "$cell: clamp must be 0 or 1"
    }
    if {[dict get $entry input] ni {VPWR VDDL}} {
        error "$cell: A must be at VPWR or VDDL"
    }
    foreach port {A SLEEP VGND VPWR X} {
        if {$port ni [dict get $entry ports]} {
            error "$cell: the ports hold no $port"
        }
    }
    if {([dict get $entry input] eq "VDDL") != ("VDDL" in [dict get $entry ports])} {
        error "$cell: A is at [dict get $entry input], which the ports do not match"
    }
    return $entry
}

# Every case of a cell: A, slew, load and the sleep before the release.
# short: SLEEP rises in the run; zero, float: it rises and VDDL is taken
# to 0 V or cut off; long: SLEEP is 1 from the operating point.
proc release::cases {entry} {
    global slews loads
    set supplies [expr {[dict get $entry input] eq "VDDL" ? {zero float long} : {short long}}]
    set cases {}
    foreach level {0 1} {
        foreach slew $slews pace {fast slow} {
            foreach load $loads weight {light heavy} {
                foreach supply $supplies {
                    set name a${level}_${pace}_${weight}_$supply
                    lappend cases [dict create name $name level $level slew $slew \
                        load $load supply $supply]
                }
            }
        }
    }
    return $cases
}

# ------------------------------------------------------------------
# Timeline, ns
# ------------------------------------------------------------------

proc release::times {} {
    global enter_ns off_ns supply_ns dwell_ns settle_ns window_ns fine_ns slews
    set on [expr {$off_ns + $supply_ns + $dwell_ns}]
    set release [expr {$on + $supply_ns + $settle_ns}]
    set shortest [char::ramp [tcl::mathfunc::min {*}$slews]]
    set longest [char::ramp [tcl::mathfunc::max {*}$slews]]
    dict create enter $enter_ns off $off_ns on $on release $release \
        fast [expr {$release + $shortest + $fine_ns}] \
        slow [expr {$release + $longest + $fine_ns}] \
        end [expr {$release + $longest + $window_ns}] \
        stop [expr {$release + $longest + $window_ns + 1}]
}

proc release::ns {value} {
    format %.12gn $value
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# Node of a port in one case
proc release::node {port case} {
    set name [dict get $case name]
    switch -- $port {
        VGND - VNB  { return 0 }
        VPB         { return vpwr_$name }
        default     { return [string tolower $port]_$name }
    }
}

proc release::case_lines {cell entry case vpwr vddl} {
    global edge_ns supply_ns
    set times [times]
    set name [dict get $case name]
    set enter [dict get $times enter]
    set release [dict get $times release]
    set ramp [char::ramp [dict get $case slew]]

    set lines [list "* $name"]
    lappend lines "Vpwr_$name vpwr_$name 0 $vpwr"
    set fall "[ns $release] $vpwr [ns [expr {$release + $ramp}]] 0"
    if {[dict get $case supply] eq "long"} {
        lappend lines "Vsleep_$name sleep_$name 0 pwl(0 $vpwr $fall)"
    } else {
        lappend lines "Vsleep_$name sleep_$name 0 pwl(0 0 [ns $enter] 0\
            [ns [expr {$enter + $edge_ns}]] $vpwr $fall)"
    }

    if {[dict get $entry input] eq "VDDL"} {
        set off [dict get $times off]
        set on [dict get $times on]
        set level "pwl(0 $vddl [ns $off] $vddl [ns [expr {$off + $supply_ns}]] 0\
            [ns $on] 0 [ns [expr {$on + $supply_ns}]] $vddl)"
        switch -- [dict get $case supply] {
            long {
                lappend lines "Vvddl_$name vddl_$name 0 $vddl"
            }
            zero {
                lappend lines "Vvddl_$name vddl_$name 0 $level"
            }
            float {
                lappend lines "Vsupply_$name supply_$name 0 $vddl"
                lappend lines "Vcut_$name cut_$name 0 pwl(0 1 [ns $off] 1\
                    [ns [expr {$off + $edge_ns}]] 0 [ns $on] 0 [ns [expr {$on + $edge_ns}]] 1)"
                lappend lines "Scut_$name supply_$name vddl_$name cut_$name 0 cutoff"
            }
        }
        # A comes from the island, so it follows the island's VDDL
        lappend lines "Ba_$name a_$name 0 V = [dict get $case level] * v(vddl_$name)"
    } else {
        lappend lines "Va_$name a_$name 0 [expr {[dict get $case level] * $vpwr}]"
    }

    set pins [lmap port [dict get $entry ports] {node $port $case}]
    lappend lines "X$name [join $pins] $cell"
    lappend lines "Cload_$name x_$name 0 [format %.12g [expr {[dict get $case load] * 1e-12}]]"
    return $lines
}

# Points of the spare source, alternately 0 V and 1 V: one every step
# from the SLEEP fall to the end of the fast span, then one every
# ramp_steps-th of the slowest ramp to the end of the slow span. scale
# divides both steps, for the check against a smaller one.
proc release::pacer {scale} {
    global step_ps ramp_steps slews
    set times [times]
    set fine [expr {$step_ps * 1e-3 / $scale}]
    set coarse [expr {max($fine, [char::ramp [tcl::mathfunc::max {*}$slews]] / $ramp_steps / $scale)}]
    set at [dict get $times release]
    set points [list 0 0 [ns $at] 0]
    set level 0
    foreach {to spacing} [list [dict get $times fast] $fine [dict get $times slow] $coarse] {
        set from $at
        set count [expr {int(ceil(($to - $from) / $spacing))}]
        for {set k 1} {$k <= $count} {incr k} {
            set at [expr {$from + $k * $spacing}]
            set level [expr {1 - $level}]
            lappend points [ns $at] $level
        }
    }
    return $points
}

proc release::deck {cell entry cases header netlist vpwr vddl scale} {
    global off_ohm on_ohm
    set times [times]
    set release [ns [dict get $times release]]
    set end [ns [dict get $times end]]
    set stop [ns [dict get $times stop]]

    set lines [list "* release: glitch of $cell when SLEEP falls" \
        "* generated by benches/release.tcl" \
        ".include \"$header\"" ".include \"$netlist\"" ""]
    foreach case $cases {
        lappend lines {*}[case_lines $cell $entry $case $vpwr $vddl] ""
    }
    lappend lines ".model cutoff sw vt=0.5 vh=0 ron=$on_ohm roff=$off_ohm"
    lappend lines "Vpacer pacer 0 pwl([join [pacer $scale]])"
    lappend lines "Rpacer pacer 0 1k" ""

    lappend lines ".control" "set num_threads=1"
    lappend lines "* Gear damps the trapezoidal ringing that a stiff DCVS pair shows"
    lappend lines "option method=gear"
    lappend lines "tran 1n $stop"
    foreach case $cases {
        set name [dict get $case name]
        set node x_$name
        lappend lines \
            "meas tran m_${name}_before find v($node) at=$release" \
            "meas tran m_${name}_top max v($node) from=$release to=$end" \
            "meas tran m_${name}_bottom min v($node) from=$release to=$end" \
            "meas tran m_${name}_top_at max_at v($node) from=$release to=$end" \
            "meas tran m_${name}_bottom_at min_at v($node) from=$release to=$end" \
            "meas tran m_${name}_end find v($node) at=$end"
        foreach value {before top bottom top_at bottom_at end} {
            lappend lines "echo \"${name}_$value = \$&m_${name}_$value\""
        }
    }
    lappend lines "destroy all" ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Share of VPWR, in %, by which X left the span from its clamp value
# to its final value; 0 when it stayed inside
proc release::excursion {clamp final vpwr top bottom} {
    set low [expr {min($clamp, $final) * $vpwr}]
    set high [expr {max($clamp, $final) * $vpwr}]
    expr {100.0 * max(0.0, $top - $high, $low - $bottom) / $vpwr}
}

# One result per case: {name pct ps}, ps being the time of the worst
# point after the SLEEP fall starts. X must sit at its clamp value
# when SLEEP starts to fall and at A's value at the end of the window.
proc release::figures {text entry cases vpwr} {
    set names {}
    foreach case $cases {
        foreach value {before top bottom top_at bottom_at end} {
            lappend names [dict get $case name]_$value
        }
    }
    set values [spice::figures $text $names]
    set release [expr {[dict get [times] release] * 1e-9}]
    set clamp [dict get $entry clamp]

    set results {}
    foreach case $cases {
        set name [dict get $case name]
        set final [dict get $case level]
        foreach value {before top bottom top_at bottom_at end} {
            set $value [dict get $values [string tolower ${name}_$value]]
        }
        if {![spice::at_rail $before [expr {$clamp * $vpwr}] $vpwr]} {
            error [format "%s: X is %.3f V when SLEEP starts to fall, not at its clamp value of %g V" \
                $name $before [expr {$clamp * $vpwr}]]
        }
        if {![spice::at_rail $end [expr {$final * $vpwr}] $vpwr]} {
            error [format "%s: X is %.3f V at the end of the window, not at A's value of %g V" \
                $name $end [expr {$final * $vpwr}]]
        }
        set above [excursion $clamp $final $vpwr $top $vpwr]
        set below [excursion $clamp $final $vpwr 0 $bottom]
        set when [expr {$above >= $below ? $top_at : $bottom_at}]
        if {$when < $release} {
            error "$name: ngspice placed the worst point of X before the SLEEP fall"
        }
        set share [excursion $clamp $final $vpwr $top $bottom]
        set after [expr {($when - $release) * 1e12}]
        lappend results [list $name $share $after]
        set line [format "release: %-20s X %.3f V to %.3f V, within %.3f V and %.3f V" \
            $name $before $end $bottom $top]
        if {[format %.3f $share] > 0} {
            append line [format ", %.3f %% of VPWR past them %.0f ps after SLEEP starts to fall" $share $after]
        }
        puts stderr $line
    }
    return $results
}

# The result with the largest share; the first of equal ones
proc release::worst {results} {
    if {![llength $results]} {
        error "no cases to compare"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[lindex $result 1] > [lindex $chosen 1]} {
            set chosen $result
        }
    }
    return $chosen
}

# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

# Every case of the cell in one deck, or the case only; returns the
# per-case results. scale divides the largest steps.
proc release::measure {cell header netlist vpwr vddl {scale 1} {only ""}} {
    set entry [entry $cell]
    set cases [cases $entry]
    if {$only ne ""} {
        set cases [lsearch -all -inline -index 1 -exact $cases $only]
        if {$cases eq {}} {
            error "$cell has no case $only"
        }
    }
    set text [spice::run release [deck $cell $entry $cases $header $netlist $vpwr $vddl $scale]]
    figures $text $entry $cases $vpwr
}

# Cases with A at the clamp value give held_pct, where X must stay at
# that value, and the others moved_pct, where X moves to A's value.
proc release::split {results clamp} {
    set held {}
    set moved {}
    foreach result $results {
        if {![regexp {^a([01])_} [lindex $result 0] -> level]} {
            error "case [lindex $result 0] names no level of A"
        }
        if {$level == $clamp} {
            lappend held $result
        } else {
            lappend moved $result
        }
    }
    list $held $moved
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/release.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set entry [release::entry $cell]
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set vpwr    [spice::volts vdd]
    set vddl    [expr {[dict get $entry input] eq "VDDL" ? [spice::volts vddl] : 0}]

    set results [release::measure $cell $header $netlist $vpwr $vddl]
    foreach figure {held moved} group [release::split $results [dict get $entry clamp]] {
        lassign [release::worst $group] name share when
        if {[format %.3f $share] > 0} {
            puts stderr [format "release: %s, A %s, is worst in case %s, %.3f %% of VPWR %.0f ps after SLEEP starts to fall" \
                $cell $figure $name $share $when]
        } else {
            puts stderr "release: $cell, A $figure, keeps X between its clamp and final values in every case"
        }
        lappend lines [format "%s_pct = %.3f" $figure $share]
    }
    puts [join $lines \n]
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $::argv} message]} {
        puts stderr "release: $message"
        exit 1
    }
}
