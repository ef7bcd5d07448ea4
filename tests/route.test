# ------------------------------------------------------------------
# route.test: the routed block's netlist, VDDL vias and checks
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set route   [file join $root flow route]
set cases   [file join $root tests cases route]
set pdk     [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rcfile  [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] route-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $route vddl.tcl]
source [file join $route stack.tcl]
source [file join $route slack.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# A case file without its comment lines
proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n
}

# Vias of a VDDL case, or {error message}
proc vias {name} {
    set data [case $name]
    if {[catch {vddl::crossings [dict get $data tracks] [dict get $data straps] \
            [dict get $data via]} result]} {
        return [list error $result]
    }
    return $result
}

# Counts and verdict of a stacking case: {counts pass} or {counts message}
proc stacking {name} {
    set cells [lsearch -all -inline -not -exact [split [case $name] \n] ""]
    if {[catch {stack::count $cells} counts]} {
        return [list error $counts]
    }
    if {[catch {stack::judge $counts} message]} {
        return [list $counts $message]
    }
    return [list $counts pass]
}

# Runs the netlist writer on a lane case and returns {status output}
proc netlist {lanes args} {
    set out [file join $::scratch [file rootname $lanes].v]
    set status [catch {
        exec tclsh [file join $::route netlist.tcl] -lanes [file join $::cases $lanes] \
            -lef [file join $::cases lef] -out $out {*}$args 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# VDDL vias
# ------------------------------------------------------------------

test route-1.1 {a via at the centre of each strap over the track} -body {
    vias vddl_cross.txt
} -result {{shift 2840 1360} {shift 2840 4080}}

test route-1.2 {a strap exactly as tall as the via's met3 takes a via} -body {
    vias vddl_thin_limit.txt
} -result {{shift 2840 1360}}

test route-1.3 {a strap 10 nm thinner fails} -body {
    vias vddl_thin.txt
} -result {error {strap 0 1200 10000 1520 on track shift: the strap is thinner than the via's met3}}

test route-1.4 {a via whose met2 reaches exactly to the track's end is kept} -body {
    vias vddl_end_limit.txt
} -result {{shift 2840 255}}

test route-1.5 {a strap that misses the track's end by 5 nm fails} -body {
    vias vddl_end.txt
} -result {error {strap 0 85 10000 415 on track shift: the via's met2 would pass the end of the track}}

test route-1.6 {a track that no strap crosses fails} -body {
    vias vddl_none.txt
} -result {error {track clamp 9060 70 9320 5370: no strap crosses it}}

test route-1.7 {a strap that ends on the track fails} -body {
    vias vddl_ends_on.txt
} -result {error {strap 2900 1060 10000 1660 on track shift: the strap ends on the track}}

test route-1.8 {a track exactly as wide as the via cut takes a via} -body {
    vias vddl_narrow_limit.txt
} -result {{shift 2840 1360}}

test route-1.9 {a track 10 nm narrower than the cut fails} -body {
    vias vddl_narrow.txt
} -result {error {strap 0 1060 10000 1660 on track shift: the track is narrower than the via cut}}

test route-1.10 {a via centre off the 5 nm grid fails} -body {
    vias vddl_offgrid.txt
} -result {error {strap 0 1060 10000 1665 on track shift: the via centre falls off the 5 grid}}

test route-1.11 {a coordinate in um fails} -body {
    vias vddl_garbled.txt
} -result {error {track shift: '2.71 70 2970 5370' holds a coordinate that is not an integer}}

test route-1.12 {a via without its met3 size fails} -body {
    vias vddl_no_met3.txt
} -result {error {via has no met3 size}}

test route-1.13 {a track's box in each orientation of a row cell} -body {
    lmap orient {R0 MX MY R180} {
        vddl::place [list $orient 10000 5440 5520 5440] 2710 70 2970 5370
    }
} -result {{12710 5510 12970 10810} {12710 5510 12970 10810} {12550 5510 12810 10810} {12550 5510 12810 10810}}

test route-1.14 {an orientation that no row cell takes fails} -body {
    list [catch {vddl::place {R90 0 0 5520 5440} 2710 70 2970 5370} message] $message
} -result {1 {orientation R90 is not one of a row cell}}

# ------------------------------------------------------------------
# Island cells among kit cells
# ------------------------------------------------------------------

test route-2.1 {stacked, flipped and beside a kit cell over three double rows} -body {
    stacking stack_good.txt
} -result {{rows 3 stacked 2 flipped 1 upright 2 beside 1} pass}

test route-2.2 {islands 5 nm apart are not stacked} -body {
    stacking stack_gap.txt
} -result {{rows 3 stacked 0 flipped 1 upright 2 beside 1} {island cells: stacked 0 (at least 1)}}

test route-2.3 {a kit cell 5 nm away is not beside} -body {
    stacking stack_apart.txt
} -result {{rows 3 stacked 2 flipped 1 upright 2 beside 0} {island cells: beside 0 (at least 1)}}

test route-2.4 {a filler or a project cell beside does not count} -body {
    stacking stack_filler.txt
} -result {{rows 3 stacked 2 flipped 1 upright 2 beside 0} {island cells: beside 0 (at least 1)}}

test route-2.5 {two double rows are one too few} -body {
    stacking stack_two_rows.txt
} -result {{rows 2 stacked 1 flipped 1 upright 1 beside 1} {island cells: rows 2 (at least 3)}}

test route-2.6 {no flipped island fails} -body {
    stacking stack_upright.txt
} -result {{rows 3 stacked 2 flipped 0 upright 3 beside 1} {island cells: flipped 0 (at least 1)}}

test route-2.7 {a box in um fails} -body {
    stacking stack_garbled.txt
} -result {error {cell b: '5.44' is not an integer coordinate}}

test route-2.8 {an unknown kind fails} -body {
    stacking stack_kind.txt
} -result {error {cell k: kind 'macro' is not island, kit, filler or other}}

# ------------------------------------------------------------------
# Slack verdict
# ------------------------------------------------------------------

test route-3.1 {zero slack passes} -body {
    slack::judge 0.000 0.000
} -result {}

test route-3.2 {a negative setup or hold slack fails, in either place} -body {
    list [catch {slack::judge -0.001 0.500} first] $first \
         [catch {slack::judge 0.500 -0.001} second] $second
} -result {1 {negative slack: setup -0.001 ns} 1 {negative slack: hold -0.001 ns}}

test route-3.3 {an unconstrained slack fails} -body {
    list [catch {slack::judge 1e30 0.5} message] $message
} -result {1 {setup slack 1e30 ns: no constrained path}}

test route-3.4 {a slack that is not a number fails} -body {
    list [catch {slack::judge 0.5 INF} message] $message
} -result {1 {hold slack 'INF' is not a number}}

# ------------------------------------------------------------------
# Netlist of the lanes
# ------------------------------------------------------------------

test route-4.1 {the lanes give the structural netlist} -body {
    lassign [netlist lanes_good.txt case_shift_1 case_clamp_1] status output
    list $status $output [string equal [read_file [file join $scratch lanes_good.v]] \
        [read_file [file join $cases lanes_good.v]]]
} -match glob -result {0 {netlist.tcl: wrote *lanes_good.v, 5 lanes, 6 row cells} 1}

test route-4.2 {a cell in one lane is one short of two} -body {
    netlist lanes_good.txt case_shift_1 case_flop_1
} -match glob -result {1 {netlist.tcl: *lanes_good.txt: fewer than 2 instances of case_flop_1 (1)}}

test route-4.3 {the same cell passes at one use} -body {
    lindex [netlist lanes_good.txt -uses 1 case_flop_1] 0
} -result 0

test route-4.4 {a line that is no lane fails} -body {
    netlist lanes_garbled.txt
} -match glob -result {1 {netlist.tcl: *lanes_garbled.txt:3: cannot read 'lanes two case_shift_1'}}

test route-4.5 {a lane name given twice fails} -body {
    netlist lanes_twice.txt
} -match glob -result {1 {netlist.tcl: *lanes_twice.txt:3: lane one is given twice}}

test route-4.6 {a cell with two data inputs fails} -body {
    netlist lanes_two_inputs.txt
} -match glob -result {1 {netlist.tcl: *case_two_1.lef: cell case_two_1 has data inputs A, B, and a lane takes one}}

test route-4.7 {a cell without a LEF fails} -body {
    netlist lanes_absent.txt
} -match glob -result {1 {netlist.tcl: no LEF *case_absent_1.lef for cell case_absent_1}}

test route-4.8 {a cell after one without an output fails} -body {
    netlist lanes_after_tap.txt
} -result {1 {netlist.tcl: lane one: case_shift_1 follows a cell without an output}}

test route-4.9 {a table without lanes fails} -body {
    netlist lanes_empty.txt
} -match glob -result {1 {netlist.tcl: *lanes_empty.txt: no lanes}}

test route-4.10 {a pin whose USE cannot be read fails} -body {
    netlist lanes_nouse.txt
} -match glob -result {1 {netlist.tcl: *case_nouse_1.lef: pin X has no DIRECTION or USE that can be read}}

test route-4.11 {a missing lane table fails} -body {
    netlist lanes_absent_file.txt
} -match glob -result {1 {netlist.tcl: *lanes_absent_file.txt does not exist}}

test route-4.12 {a clock gate's output clocks two lanes and their end registers} -body {
    lassign [netlist lanes_clocked.txt -uses 1 case_gate_1] status output
    list $status $output [string equal [read_file [file join $scratch lanes_clocked.v]] \
        [read_file [file join $cases lanes_clocked.v]]]
} -match glob -result {0 {netlist.tcl: wrote *lanes_clocked.v, 3 lanes, 3 row cells} 1}

test route-4.13 {a lane given two clocks fails} -body {
    netlist lanes_clock_twice.txt
} -match glob -result {1 {netlist.tcl: *lanes_clock_twice.txt:6: lane flop is given a clock twice}}

test route-4.14 {a lane that clocks itself fails} -body {
    netlist lanes_clock_self.txt
} -match glob -result {1 {netlist.tcl: *lanes_clock_self.txt:3: lane gate cannot clock itself}}

test route-4.15 {a clock from a lane that does not exist fails} -body {
    netlist lanes_clock_absent.txt
} -match glob -result {1 {netlist.tcl: *lanes_clock_absent.txt:3: no lane gate}}

test route-4.16 {a gated clock gated again fails} -body {
    netlist lanes_clock_chain.txt
} -match glob -result {1 {netlist.tcl: *lanes_clock_chain.txt:6: lane inner is itself clocked by lane gate, and a gated clock is not gated again}}

test route-4.17 {a clock from a lane without an output fails} -body {
    netlist lanes_clock_tap.txt
} -result {1 {netlist.tcl: lane tap ends in case_tap_1, which has no output to clock lane flop}}

test route-4.18 {a clock line with three lanes fails} -body {
    netlist lanes_clock_garbled.txt
} -match glob -result {1 {netlist.tcl: *lanes_clock_garbled.txt:4: cannot read 'clock flop  gate gate'}}

# ------------------------------------------------------------------
# Flow scripts on bad input
# ------------------------------------------------------------------

# Runs a flow script and returns {status lines}, lines being those that
# match pattern
proc flow {pattern environment command} {
    set saved [array get ::env]
    array set ::env $environment
    set status [catch {exec {*}$command < /dev/null 2>@1} output options]
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    list $status [lsearch -all -inline -regexp [split $output \n] $pattern]
}

test route-5.1 {route.tcl stops on a garbled netlist} -setup {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set channel [open [file join $folder axlift_routed.v] w]
    puts $channel "module axlift_routed (clk;\n  input clk\nendmodule"
    close $channel
} -body {
    lassign [flow {^stage } [list BLOCK_DIR $folder] \
        [list openroad -exit [file join $route route.tcl]]] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {stage read failed: *}}

test route-5.2 {route.tcl stops on a missing netlist} -body {
    lassign [flow {^stage } [list BLOCK_DIR [file join $scratch empty]] \
        [list openroad -exit [file join $route route.tcl]]] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {stage read failed: *}}

test route-5.3 {timing.tcl stops without a corner} -body {
    flow {^timing\.tcl: } [list CORNER "" RULES nom BLOCK_DIR $scratch] \
        [list openroad -exit [file join $route timing.tcl]]
} -result {1 {{timing.tcl: CORNER is not set}}}

test route-5.4 {timing.tcl stops on a missing database} -body {
    lassign [flow {^stage } [list CORNER tt_025C_1v80 RULES nom BLOCK_DIR [file join $scratch empty]] \
        [list openroad -exit [file join $route timing.tcl]]] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {stage read failed: *axlift_routed.odb does not exist}}

test route-5.5 {gds.tcl stops on a missing DEF} -body {
    flow {^gds\.tcl: } {} [list magic -dnull -noconsole -rcfile $rcfile [file join $route gds.tcl] \
        [file join $scratch absent.def] [file join $scratch absent.gds] [file join $scratch absent_cell.gds]]
} -match glob -result {1 {{gds.tcl: *absent.def does not exist}}}

test route-5.6 {gds.tcl stops on a DEF that names a cell of no GDS} -setup {
    set def [file join $scratch garbled.def]
    set channel [open $def w]
    puts $channel "VERSION 5.8 ;\nDESIGN garbled ;\nCOMPONENTS 1 ;\n  - x nocell + PLACED ( 0 0 ) N ;\nEND COMPONENTS\nEND DESIGN"
    close $channel
    set cell [file join $scratch cell.gds]
    close [open $cell w]
} -body {
    flow {^gds\.tcl: } {} [list magic -dnull -noconsole -rcfile $rcfile \
        [file join $route gds.tcl] $def [file join $scratch garbled.gds] $cell]
} -result {1 {{gds.tcl: no GDS for nocell}}}

# ------------------------------------------------------------------
# OpenSTA's arc delay against the Liberty table
# ------------------------------------------------------------------

# Linear interpolation in both indices of a table, inside its range
proc interpolate {slews loads rows slew load} {
    foreach {axis value} [list $slews $slew $loads $load] name {low_slew low_load} {
        if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
            error "$value lies outside the index [lindex $axis 0] to [lindex $axis end]"
        }
        set at 0
        while {$at < [llength $axis] - 2 && $value > [lindex $axis [expr {$at + 1}]]} {
            incr at
        }
        set $name $at
    }
    set i $low_slew
    set j $low_load
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set c0 [lindex $loads $j]
    set c1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $c0) / ($c1 - $c0)}]
    set row0 [lindex $rows $i]
    set row1 [lindex $rows [expr {$i + 1}]]
    expr {(1 - $u) * (1 - $v) * [lindex $row0 $j] + (1 - $u) * $v * [lindex $row0 [expr {$j + 1}]]
        + $u * (1 - $v) * [lindex $row1 $j] + $u * $v * [lindex $row1 [expr {$j + 1}]]}
}

# The table of one arc of a cell, as {slews loads rows}
proc libertyTable {path cell related kind} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set text [string range $text $start end]
    set timing [string first "related_pin : \"$related\";" $text]
    set table [string first "$kind (" $text $timing]
    if {$timing < 0 || $table < 0} {
        error "$cell in $path has no $kind from $related"
    }
    set body [string range $text $table [string first "\}" $text $table]]
    set found [regexp -all -inline {(index_1|index_2|values) \(([^;]*)\);} $body]
    if {[llength $found] != 9} {
        error "the $kind table of $cell is not index_1, index_2 and values"
    }
    lassign [lmap {all name value} $found {string map {\" "" \\ "" , " " \n " "} $value}] slews loads values
    set size [llength $loads]
    set rows {}
    for {set k 0} {$k < [llength $values]} {incr k $size} {
        lappend rows [lrange $values $k [expr {$k + $size - 1}]]
    }
    list $slews $loads $rows
}

# The slew into a cell, its load and delay on the reported path
proc reportedArc {path instance} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set before ""
    foreach line $lines {
        if {[regexp "^\\s*(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+\\S+ (\\^|v) $instance/X " $line -> load slew delay edge]} {
            if {![regexp {^\s*\S+\s+(\S+)\s} $before -> input]} {
                error "$path gives no slew before $instance"
            }
            return [list $input $load $delay $edge]
        }
        set before $line
    }
    error "$path has no arc of $instance"
}

# The instance of a cell on the reported path; which lane's lsiso_1
# the worst path takes depends on the placement.
proc reportedInstance {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*\\S+\\s+\\S+\\s+\\S+\\s+\\S+ (?:\\^|v) (\\S+)/X \\($cell\\)" $text -> instance]} {
        error "$path has no arc of a $cell"
    }
    return $instance
}

test timing-lib-1 {OpenSTA's lsiso_1 arc at ss_n40C_1v60 matches the Liberty table within 1 %} -body {
    set report [file join $root build block timing_ss_n40C_1v60.rpt]
    lassign [reportedArc $report [reportedInstance $report axlift_lsiso_1]] slew load delay edge
    set kind [expr {$edge eq "v" ? "cell_fall" : "cell_rise"}]
    lassign [libertyTable [file join $root lib axlift__ss_n40C_1v60.lib] axlift_lsiso_1 A $kind] slews loads rows
    set table [interpolate $slews $loads $rows $slew $load]
    list $kind [expr {abs($delay / $table - 1) <= 0.01 ? "agree" : "OpenSTA $delay ns, table $table ns"}]
} -result {cell_fall agree}

test timing-lib-2 {interpolation between unequal corners, in both directions} -body {
    list [interpolate {0 1} {0 1} {{1 2} {3 5}} 0.5 0.5] [interpolate {0 1} {0 1} {{5 3} {2 1}} 0.5 0.5]
} -result {2.75 2.75}

test timing-lib-3 {a point outside the index fails} -body {
    interpolate {0.01 1.5} {0.0005 0.16} {{1 2} {3 4}} 1.6 0.01
} -returnCodes error -result {1.6 lies outside the index 0.01 to 1.5}

test timing-lib-4 {a report without the arc fails} -body {
    set path [file join $scratch empty.rpt]
    close [open $path w]
    reportedArc $path clamp1_1
} -returnCodes error -match glob -result {*empty.rpt has no arc of clamp1_1}

file delete -force $scratch
cleanupTests
