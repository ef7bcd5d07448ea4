# ------------------------------------------------------------------
# icg_transition.tcl: GCLK transitions of a clock gate against Liberty
# ------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join $bench_folder spice.tcl]
source [file join $bench_folder lsdff_hold.tcl]
source [file join $bench_folder clock_cap.tcl]
source [file join [file dirname $bench_folder] char deck.tcl]
source [file join [file dirname $bench_folder] verilog specify.tcl]

# ------------------------------------------------------------------
# Cells and points
# ------------------------------------------------------------------

# ports: in the order of the subcircuit
# held: the enabling inputs, as shares of VPWR
namespace eval transition {
    variable cells {
        axlift_icgiso_1  {ports {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}  held {GATE 1 SLEEP 0}}
    }

    # Index entries re-simulated: CLK slews (ns) by GCLK loads (pF)
    variable slews {0.650743 1.5}
    variable loads {0.0005 0.00130921}

    # Band of the Liberty entry: share of it, or the floor, the wider
    variable share    0.05
    variable floor_ns 0.002

    # CLK edges cross half of VPWR at rise_ns and fall_ns
    variable rise_ns 3.0
    variable fall_ns 8.0
    variable stop_ns 11.0

    # Largest step, with the solver's default options. At 0.2 ps the
    # transitions at ss_n40C_1v60 moved by 0.14 ps at most.
    variable max_step_ps 1
}

proc transition::entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "$cell is no clock gate of this bench (it has [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell]
}

# Every point as {edge slew load}, edge being that of GCLK
proc transition::points {} {
    variable slews
    variable loads
    set points {}
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach load $loads {
                lappend points [list $edge $slew $load]
            }
        }
    }
    return $points
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

proc transition::only {groups what} {
    if {[llength $groups] != 1} {
        error "$what: [llength $groups] found, not one"
    }
    lindex $groups 0
}

proc transition::named {group type name} {
    lmap child [specify::children $group $type] {
        if {[specify::named $child] ne $name} continue
        set child
    }
}

# The rise_transition or fall_transition table of GCLK against CLK, as
# a dict of {slew load} in ns and pF to the entry in ns
proc transition::table {path cell edge} {
    set library [specify::parse $path]
    set seconds [specify::unitSeconds [specify::attribute $library time_unit] "$path: time_unit"]
    set picofarads [expr {[load_unit_ff $library $path] / 1000.0}]

    set group [only [named $library cell $cell] "cells $cell in $path"]
    set pin [only [named $group pin GCLK] "pins GCLK of $cell in $path"]
    set timings [lmap timing [specify::children $pin timing] {
        if {[specify::attribute $timing related_pin] ne "CLK"} continue
        if {[specify::attribute $timing timing_type combinational] ne "combinational"} continue
        set timing
    }]
    set timing [only $timings "combinational timing groups of GCLK against CLK in $cell, $path"]
    set what "${edge}_transition of GCLK in $cell, $path"
    set table [only [specify::children $timing ${edge}_transition] $what]

    set entries [dict create]
    foreach entry [hold::grid $library $table $what {input_net_transition total_output_net_capacitance}] {
        lassign $entry slew load value
        dict set entries [list [expr {$slew * $seconds * 1e9}] [expr {$load * $picofarads}]] \
            [expr {$value * $seconds * 1e9}]
    }
    return $entries
}

# The entry at an index point; the point must be one of the index
proc transition::stated {entries slew load what} {
    dict for {key value} $entries {
        lassign $key at_slew at_load
        if {abs($at_slew - $slew) <= 1e-6 * $slew && abs($at_load - $load) <= 1e-6 * $load} {
            return $value
        }
    }
    error "$what: no entry at a slew of $slew ns and a load of $load pF"
}

# ------------------------------------------------------------------
# Band
# ------------------------------------------------------------------

# {inside error_pct band_ns}: the measured transition lies within the
# band of the stated one, which is the share of it or the floor
proc transition::judge {measured stated} {
    variable share
    variable floor_ns
    if {![spice::is_number $measured] || $measured <= 0} {
        error "a measured transition of '$measured' ns is no transition"
    }
    if {![spice::is_number $stated] || $stated <= 0} {
        error "a Liberty transition of '$stated' ns is no transition"
    }
    set band [expr {max($share * $stated, $floor_ns)}]
    set distance [expr {$measured - $stated}]
    list [expr {abs($distance) <= $band}] [expr {100.0 * $distance / $stated}] $band
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

# One copy of the cell for each slew and load, each with its own CLK,
# in one transient from the operating point with CLK low, so that the
# latch has long been open and holds E at 1
proc transition::deck {cell entry header netlist vpwr} {
    variable slews
    variable loads
    variable rise_ns
    variable fall_ns
    variable stop_ns
    variable max_step_ps
    set lines [list "* icg_transition: GCLK transitions of $cell" \
        "* generated by benches/icg_transition.tcl" ".include \"$header\"" ".include \"$netlist\"" "" \
        "Vpwr VPWR 0 $vpwr"]
    foreach slew $slews {
        if {[char::ramp $slew] / 2 >= $rise_ns || $rise_ns + [char::ramp $slew] >= $fall_ns} {
            error "a CLK slew of $slew ns does not fit between the edges at $rise_ns ns and $fall_ns ns"
        }
    }
    set held [dict get $entry held]
    dict for {port level} $held {
        lappend lines [format "V%s %s 0 %.6g" [string tolower $port] [string tolower $port] [expr {$level * $vpwr}]]
    }

    set measures {}
    set k 0
    set low [format %.6g [expr {0.2 * $vpwr}]]
    set high [format %.6g [expr {0.8 * $vpwr}]]
    foreach slew $slews {
        foreach load $loads {
            incr k
            set nodes {}
            foreach port [dict get $entry ports] {
                switch -- $port {
                    CLK        { lappend nodes clock$k }
                    GCLK       { lappend nodes gclk$k }
                    VGND - VNB { lappend nodes 0 }
                    VPWR - VPB { lappend nodes VPWR }
                    default {
                        if {![dict exists $held $port]} {
                            error "$cell: port $port is no pin this bench drives"
                        }
                        lappend nodes [string tolower $port]
                    }
                }
            }
            set clock [concat {0 0} [hold::edge $rise_ns $slew 0 $vpwr] [hold::edge $fall_ns $slew $vpwr 0]]
            lappend lines "" "Vclock$k clock$k 0 pwl([join $clock])" \
                "Xgate$k [join $nodes] $cell" [format "Cload$k gclk$k 0 %.6gp" $load]
            lappend measures \
                "meas tran before$k find v(gclk$k) at=[format %.6gn [expr {$rise_ns / 2}]]" \
                "meas tran top$k find v(gclk$k) at=[format %.6gn [expr {($rise_ns + $fall_ns) / 2}]]" \
                "meas tran after$k find v(gclk$k) at=[format %.6gn $stop_ns]" \
                "meas tran rlow$k when v(gclk$k)=$low rise=1" \
                "meas tran rhigh$k when v(gclk$k)=$high rise=1" \
                "meas tran fhigh$k when v(gclk$k)=$high fall=1" \
                "meas tran flow$k when v(gclk$k)=$low fall=1" \
                "let rise$k = (rhigh$k - rlow$k) * 1e9" \
                "let fall$k = (flow$k - fhigh$k) * 1e9" \
                "echo \"copy $k \$&before$k \$&top$k \$&after$k \$&rise$k \$&fall$k\""
        }
    }
    lappend lines "" ".control" "set num_threads=1" \
        [format "tran %gp %gn 0 %gp" $max_step_ps $stop_ns $max_step_ps] {*}$measures ".endc" ".end"
    join $lines \n
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# A dict by copy number of {before top after rise fall}. GCLK must be
# low before the CLK rise, high between the edges and low at the end.
proc transition::copies {text count vpwr} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*copy\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 || ![string is integer -strict [lindex $fields 1]]} {
            error "unparsed line '[string trim $line]'"
        }
        set k [lindex $fields 1]
        set values [lrange $fields 2 end]
        foreach value $values {
            if {![spice::is_number $value]} {
                error "unparsed line '[string trim $line]'"
            }
        }
        if {$k < 1 || $k > $count || [dict exists $found $k]} {
            error "line '[string trim $line]' names no copy, or one printed before"
        }
        lassign $values before top after
        foreach {name level rail} [list before $before 0 top $top $vpwr after $after 0] {
            if {![spice::at_rail $level $rail $vpwr]} {
                error [format "GCLK of copy %d is %.3f V %s, not at %g V" $k $level \
                    [dict get {before "before the CLK rise" top "between the CLK edges" after "at the end"} $name] $rail]
            }
        }
        dict set found $k [lmap value $values {expr {double($value)}}]
    }
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $found $k]} {
            error "ngspice printed no figures of copy $k"
        }
    }
    return $found
}

# The count of entries outside their band; each entry is named on
# stderr
proc transition::misses {copies tables} {
    variable slews
    variable loads
    set misses 0
    foreach point [points] {
        lassign $point edge slew load
        set k [expr {[lsearch -exact $slews $slew] * [llength $loads] + [lsearch -exact $loads $load] + 1}]
        set measured [lindex [dict get $copies $k] [expr {$edge eq "rise" ? 3 : 4}]]
        set stated [stated [dict get $tables $edge] $slew $load "${edge}_transition of GCLK"]
        lassign [judge $measured $stated] inside error band
        if {!$inside} {
            incr misses
        }
        puts stderr [format "icg_transition: GCLK %s, CLK slew %g ns, %g fF: %.2f ps against %.2f ps in the Liberty, %+.1f %%, band %.2f ps%s" \
            $edge $slew [expr {$load * 1000}] [expr {$measured * 1000}] [expr {$stated * 1000}] $error \
            [expr {$band * 1000}] [expr {$inside ? "" : ": outside"}]]
    }
    return $misses
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc transition::main {arguments} {
    variable slews
    variable loads
    if {[llength $arguments] != 1} {
        error "name one cell; the bench knows [join [dict keys $transition::cells] {, }]"
    }
    set cell [lindex $arguments 0]
    set entry [entry $cell]
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set vpwr    [spice::volts vdd]
    set corner  [spice::setting corner]
    set liberty [file join lib axlift__$corner.lib]
    if {![file isfile $liberty]} {
        error "no Liberty file $liberty"
    }

    # The Liberty is read first, so that a missing table fails at once
    set tables [dict create]
    foreach edge {rise fall} {
        dict set tables $edge [table $liberty $cell $edge]
    }
    set text [spice::run icg_transition [deck $cell $entry $header $netlist $vpwr]]
    set copies [copies $text [expr {[llength $slews] * [llength $loads]}] $vpwr]
    set misses [misses $copies $tables]
    puts stderr "icg_transition: $cell, [llength [points]] entries, $misses outside their band"
    puts "misses = $misses"
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {transition::main $::argv} message]} {
        puts stderr "icg_transition: $message"
        exit 1
    }
}
