# ------------------------------------------------------------------
# models.test: power-aware Verilog models against the transistors
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases models]
set faults  [file join $root tests faults]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] models-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root char ngspice.tcl]
source [file join $root char corners.tcl]

set cells {axlift_lslh_1 axlift_iso0_1 axlift_lsiso_1}

# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

# Runs the supply bench on the models in folder and returns a dict of
# "cell PIN=level ..." to the level of X. A state printed twice with
# two levels of X would mean that X still depended on the state before.
proc simulate {folder defines} {
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog or vvp is not on PATH"
    }
    set binary [file join $::scratch bench[incr ::runCount]]
    set models [lmap cell $::cells {file join $folder $cell.v}]
    exec iverilog -gspecify {*}$defines -o $binary [file join $::cases supplies_bench.v] {*}$models 2>@1
    set printed [exec vvp -n $binary]

    set levels [dict create]
    foreach line [split $printed \n] {
        if {[string trim $line] eq "" || [string match {*\$finish*} $line]} {
            continue
        }
        if {![regexp {^(axlift_\w+)((?: \w+=[01xz])+) X=([01xz])$} $line -> cell pins level]} {
            error "unparsed bench line '$line'"
        }
        set key "$cell[string trimright $pins]"
        if {[dict exists $levels $key] && [dict get $levels $key] ne $level} {
            error "$key gave X=[dict get $levels $key] and X=$level"
        }
        dict set levels $key $level
    }
    if {![dict size $levels]} {
        error "the bench printed no state"
    }
    return $levels
}

# A key's pins as a dict
proc pins {key} {
    set pins [dict create]
    foreach field [lrange [split $key] 1 end] {
        lassign [split $field =] pin level
        dict set pins $pin $level
    }
    return $pins
}

# Each printed state must match exactly one row, whose X it must give,
# and each row must match a state. Returns the misses.
proc compare {levels table} {
    set misses {}
    set used [dict create]
    dict for {key level} $levels {
        set cell [lindex $key 0]
        set pins [pins $key]
        set matched {}
        set k 0
        foreach row $table {
            lassign $row rowCell pattern expected
            if {$rowCell eq $cell && [matches $pattern $pins]} {
                lappend matched $k
            }
            incr k
        }
        foreach index $matched {
            dict set used $index 1
        }
        if {[llength $matched] != 1} {
            lappend misses "$key matches [llength $matched] rows"
            continue
        }
        set expected [lindex $table [lindex $matched 0] 2]
        if {$level ne $expected} {
            lappend misses "$key gives X=$level, the table X=$expected"
        }
    }
    set k 0
    foreach row $table {
        if {![dict exists $used $k]} {
            lappend misses "row [lrange $row 0 1] matches no state"
        }
        incr k
    }
    return $misses
}

proc matches {pattern pins} {
    if {[lsort [dict keys $pattern]] ne [lsort [dict keys $pins]]} {
        return 0
    }
    dict for {pin allowed} $pattern {
        if {$allowed ne "*" && [string first [dict get $pins $pin] $allowed] < 0} {
            return 0
        }
    }
    return 1
}

# A copy of the committed models with a patch applied
proc patched {patch} {
    set folder [file join $::scratch patched[incr ::runCount]]
    file mkdir [file join $folder verilog]
    foreach cell $::cells {
        file copy [file join $::root verilog $cell.v] [file join $folder verilog $cell.v]
    }
    exec patch -s -p1 -d $folder -i [file join $::faults $patch]
    file join $folder verilog
}

# ------------------------------------------------------------------
# Expected levels
# ------------------------------------------------------------------

# Levels are 1 (on), 0 (off, or VGND at ground), z (floating) and x.
# Each row gives a pattern of allowed levels, X, and the measurement
# that X stands for. ngspice STATE names a case of the supply deck
# below, at tt_025C_1v80 on the extracted netlist.
set powered {
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL 1 A 0} 0
        {ngspice awake: X at 0 V from either history; the logic check of signoff at every corner}
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL 1 A 1} 1
        {ngspice awake: X at VPWR from either history}
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL 1 A xz} x
        {an input of no known level}
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL 0z A 0} x
        {ngspice vddl_zero and vddl_float, A at 0: X stays at 1.80 V or 0 V, where its history left it}
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL 0z A 1} x
        {ngspice vddl_zero and vddl_float, A at 1: X rises only because the deck forces A to 1.00 V; a driver in an island that is off gives no 1}
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL 0z A xz} x
        {an input of no known level}
    axlift_lslh_1 {VPWR 1 VGND 0 VDDL x A *} x
        {a supply of no known level}
    axlift_lslh_1 {VPWR 0zx VGND * VDDL * A *} x
        {ngspice vpwr_zero and vpwr_float: X keeps up to 0.41 V from its history, or sags with a floating VPWR}
    axlift_lslh_1 {VPWR 1 VGND 1zx VDDL * A *} x
        {ngspice vgnd_high and vgnd_float: X sits between 1.6 V and 1.9 V whatever A is, or a floating VGND follows it up}

    axlift_iso0_1 {VPWR 1 VGND 0 SLEEP 1 A *} 0
        {ngspice awake, SLEEP at 1: X at 0 V from either history}
    axlift_iso0_1 {VPWR 1 VGND 0 SLEEP 0 A 0} 0
        {ngspice awake: X at 0 V}
    axlift_iso0_1 {VPWR 1 VGND 0 SLEEP 0 A 1} 1
        {ngspice awake: X at VPWR}
    axlift_iso0_1 {VPWR 1 VGND 0 SLEEP 0 A xz} x
        {an input of no known level}
    axlift_iso0_1 {VPWR 1 VGND 0 SLEEP xz A 0} 0
        {ngspice awake, A at 0: X at 0 V with SLEEP at either level}
    axlift_iso0_1 {VPWR 1 VGND 0 SLEEP xz A 1xz} x
        {an input of no known level}
    axlift_iso0_1 {VPWR 0zx VGND * SLEEP * A *} x
        {ngspice vpwr_zero and vpwr_float: X keeps up to 0.43 V from its history, or sags with a floating VPWR}
    axlift_iso0_1 {VPWR 1 VGND 1zx SLEEP * A *} x
        {ngspice vgnd_high and vgnd_float: X sits between 1.4 V and 2.0 V whatever the inputs are, or a floating VGND follows it up}

    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL * SLEEP 1 A *} 0
        {the clamp: bench lsiso_sleep (X within 10 % of VGND with VDDL at 0 V or floating while A moves), and ngspice awake, vddl_zero and vddl_float with SLEEP at 1}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 1 SLEEP 0 A 0} 0
        {ngspice awake: X at 0 V}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 1 SLEEP 0 A 1} 1
        {ngspice awake: X at VPWR}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 1 SLEEP 0 A xz} x
        {an input of no known level}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 1 SLEEP xz A 0} 0
        {ngspice awake, A at 0: X at 0 V with SLEEP at either level}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 1 SLEEP xz A 1xz} x
        {an input of no known level}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 0z SLEEP 0 A 0} x
        {ngspice vddl_zero and vddl_float, SLEEP at 0, A at 0: X stays at 1.80 V or 0 V, where its history left it}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 0z SLEEP 0 A 1} x
        {ngspice vddl_zero and vddl_float, SLEEP at 0, A at 1: X rises only because the deck forces A to 1.00 V; a driver in an island that is off gives no 1}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 0z SLEEP 0 A xz} x
        {an input of no known level}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL 0zx SLEEP xz A *} x
        {SLEEP of no known level, and with SLEEP at 0 X is undefined while VDDL is off}
    axlift_lsiso_1 {VPWR 1 VGND 0 VDDL x SLEEP 0 A *} x
        {a supply of no known level}
    axlift_lsiso_1 {VPWR 0zx VGND * VDDL * SLEEP * A *} x
        {ngspice vpwr_zero and vpwr_float: X keeps up to 0.44 V from its history, or sags with a floating VPWR}
    axlift_lsiso_1 {VPWR 1 VGND 1zx VDDL * SLEEP * A *} x
        {ngspice vgnd_high and vgnd_float: X sits between 1.4 V and 1.9 V whatever the inputs are, or a floating VGND follows it up}
}

# Without power pins the models keep the function that the logic
# check of signoff compares at every corner
set plain {
    axlift_lslh_1  {A 0} 0 {logic check}
    axlift_lslh_1  {A 1} 1 {logic check}
    axlift_lslh_1  {A x} x {an input of no known level}
    axlift_lslh_1  {A z} z {a floating input passes, as in the first model}
    axlift_iso0_1  {SLEEP 1 A *} 0 {logic check; an unknown A is clamped}
    axlift_iso0_1  {SLEEP 0 A 0} 0 {logic check}
    axlift_iso0_1  {SLEEP 0 A 1} 1 {logic check}
    axlift_iso0_1  {SLEEP 0 A xz} x {an input of no known level}
    axlift_iso0_1  {SLEEP xz A 0} 0 {A at 0 gives 0 whatever SLEEP is}
    axlift_iso0_1  {SLEEP xz A 1xz} x {an input of no known level}
    axlift_lsiso_1 {SLEEP 1 A *} 0 {logic check; an unknown A is clamped}
    axlift_lsiso_1 {SLEEP 0 A 0} 0 {logic check}
    axlift_lsiso_1 {SLEEP 0 A 1} 1 {logic check}
    axlift_lsiso_1 {SLEEP 0 A xz} x {an input of no known level}
    axlift_lsiso_1 {SLEEP xz A 0} 0 {A at 0 gives 0 whatever SLEEP is}
    axlift_lsiso_1 {SLEEP xz A 1xz} x {an input of no known level}
}

proc rows {table} {
    set rows {}
    foreach {cell pattern level reason} $table {
        lappend rows [list $cell $pattern $level $reason]
    }
    return $rows
}

# ------------------------------------------------------------------
# Models against the tables
# ------------------------------------------------------------------

test models-1 {with power pins every supply and input state gives its X} -body {
    compare [simulate [file join $root verilog] -DUSE_POWER_PINS] [rows $powered]
} -result {}

test models-2 {without power pins the function is the one the logic check compares} -body {
    compare [simulate [file join $root verilog] {}] [rows $plain]
} -result {}

test models-3 {a table row that no state matches is reported} -body {
    compare [simulate [file join $root verilog] {}] \
        [concat [rows $plain] [list {axlift_lslh_1 {A 2} 0 {none}}]]
} -result {{row axlift_lslh_1 {A 2} matches no state}}

test models-4 {a state that two rows match is reported} -body {
    compare [simulate [file join $root verilog] {}] \
        [concat [rows $plain] [list {axlift_lslh_1 {A 0} 0 {twice}}]]
} -result {{axlift_lslh_1 A=0 matches 2 rows}}

# ------------------------------------------------------------------
# Supply deck
# ------------------------------------------------------------------

# Each case holds one cell in one supply state with one input vector,
# twice: once after X was at VPWR (history 1) and once after X was at
# 0 V (history 0). SLEEP moves first, the supply then changes as in
# the sleep order of the island, A moves last, and X is read 100 ns
# later. A is driven between 0 V and its own rail's nominal level
# whatever that rail does, as charge on the island's wires would hold
# it. A switch that opens leaves 1 Tohm.
namespace eval deck {
    variable corner   tt_025C_1v80
    variable load_f   5e-15
    variable edge_ns  0.1
    variable sleep_ns 20
    variable off_ns   30
    variable ramp_ns  10
    variable move_ns  60
    variable hold_ns  100
    variable off_ohm  1e12

    # Largest time step of each run, the second five times smaller
    variable steps {coarse 2n fine 0.4n}

    variable states {
        awake      {}
        vpwr_zero  {VPWR 0}
        vpwr_float {VPWR z}
        vgnd_high  {VGND 1}
        vgnd_float {VGND z}
        vddl_zero  {VDDL 0}
        vddl_float {VDDL z}
    }
    variable ports {
        axlift_lslh_1  {A VDDL VGND VPWR X}
        axlift_iso0_1  {A SLEEP VGND VNB VPB VPWR X}
        axlift_lsiso_1 {A SLEEP VDDL VGND VPWR X}
    }
}

proc deck::inputs {cell} {
    variable ports
    lsearch -all -inline -regexp [dict get $ports $cell] {^(A|SLEEP)$}
}

proc deck::cell_states {cell} {
    variable states
    variable ports
    lmap state [dict keys $states] {
        if {[string match vddl_* $state] && "VDDL" ni [dict get $ports $cell]} continue
        set state
    }
}

# Input vectors as dicts, A first
proc deck::vectors {cell} {
    if {[inputs $cell] eq "A"} {
        return {{A 0} {A 1}}
    }
    return {{A 0 SLEEP 0} {A 0 SLEEP 1} {A 1 SLEEP 0} {A 1 SLEEP 1}}
}

proc deck::cases {} {
    variable ports
    set cases {}
    foreach cell [dict keys $ports] {
        foreach state [cell_states $cell] {
            foreach vector [vectors $cell] {
                lappend cases [list $cell $state $vector]
            }
        }
    }
    return $cases
}

proc deck::pwl {from to at} {
    variable edge_ns
    format "pwl(0 %g %gn %g %gn %g)" $from $at $from [expr {$at + $edge_ns}] $to
}

proc deck::text {header netlists vdd vddl} {
    variable load_f
    variable sleep_ns
    variable off_ns
    variable ramp_ns
    variable move_ns
    variable hold_ns
    variable off_ohm
    variable steps
    variable ports

    set end_ns [expr {$move_ns + $hold_ns}]
    set off_end [expr {$off_ns + $ramp_ns}]
    set lines [list "* supply states of the axlift models" $header]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines "" \
        "Vvdd       vdd        0  $vdd" \
        "Vvddl      vddl       0  $vddl" \
        "Vvss       vss        0  0" \
        "Vvpwr_zero vpwr_zero  0  pwl(0 $vdd ${off_ns}n $vdd ${off_end}n 0)" \
        "Vvgnd_high vgnd_high  0  pwl(0 0 ${off_ns}n 0 ${off_end}n $vdd)" \
        "Vvddl_zero vddl_zero  0  pwl(0 $vddl ${off_ns}n $vddl ${off_end}n 0)" \
        "Vopen      open       0  pwl(0 1 ${off_ns}n 1 ${off_end}n 0)" \
        ".model switch_off sw vt=0.5 vh=0 ron=1 roff=$off_ohm" ""

    set measures {}
    set k 0
    foreach case [cases] {
        lassign $case cell state vector
        foreach history {1 0} {
            incr k
            set vpwr vdd
            set vgnd vss
            set island vddl
            switch -- $state {
                vpwr_zero  { set vpwr vpwr_zero }
                vgnd_high  { set vgnd vgnd_high }
                vddl_zero  { set island vddl_zero }
                vpwr_float { set vpwr p$k; lappend lines "S$k vdd p$k open 0 switch_off" }
                vgnd_float { set vgnd g$k; lappend lines "S$k vss g$k open 0 switch_off" }
                vddl_float { set island l$k; lappend lines "S$k vddl l$k open 0 switch_off" }
            }
            set rail [expr {"VDDL" in [dict get $ports $cell] ? $vddl : $vdd}]
            set nodes {}
            foreach port [dict get $ports $cell] {
                switch -- $port {
                    A {
                        lappend lines "Va$k a$k 0 [pwl [expr {$history * $rail}] [expr {[dict get $vector A] * $rail}] $move_ns]"
                        lappend nodes a$k
                    }
                    SLEEP {
                        lappend lines "Vs$k s$k 0 [pwl 0 [expr {[dict get $vector SLEEP] * $vdd}] $sleep_ns]"
                        lappend nodes s$k
                    }
                    VPWR - VPB { lappend nodes $vpwr }
                    VGND - VNB { lappend nodes $vgnd }
                    VDDL       { lappend nodes $island }
                    X          { lappend nodes x$k }
                }
            }
            lappend lines "X$k [join $nodes] $cell" "C$k x$k 0 $load_f"
            foreach {name node} [list x x$k vpwr $vpwr vgnd $vgnd] {
                lappend measures [list ${name}_$k $node]
            }
        }
    }

    lappend lines "" ".control" "option method=gear"
    dict for {run step} $steps {
        lappend lines "tran 0.1n ${end_ns}n 0 $step"
        foreach measure $measures {
            lassign $measure name node
            lappend lines "meas tran m_$name find v($node) at=${end_ns}n" "echo \"@ $run $name \$&m_$name\""
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# ------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------

# A case is defined when VPWR and VGND are at their rails and X is at
# the same rail after both histories, each within 10 % of VPWR
proc deck::class {values vdd} {
    set band [expr {0.1 * $vdd}]
    set levels {}
    foreach history {1 0} {
        lassign [dict get $values $history] x vpwr vgnd
        if {abs($vpwr - $vdd) > $band || abs($vgnd) > $band} {
            return undefined
        }
        if {abs($x) <= $band} {
            lappend levels 0
        } elseif {abs($x - $vdd) <= $band} {
            lappend levels 1
        } else {
            return undefined
        }
    }
    if {[lindex $levels 0] ne [lindex $levels 1]} {
        return undefined
    }
    lindex $levels 0
}

# Returns {run {case {class values}}}
proc deck::measure {} {
    variable corner
    variable steps
    variable ports
    set limits [file join $::root signoff axlift.limits.toml]
    set settings [char::corners::corner $limits $corner]
    set vdd  [dict get $settings vdd]
    set vddl [dict get $settings params vddl]
    set header [format ".lib \"%s\" %s\n.temp %g" \
        [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        [dict get $settings process] [dict get $settings temp]]
    set netlists {}
    foreach cell $::cells {
        set netlist [file join $::root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "$netlist does not exist; run make and signoff extract first"
        }
        set found [regexp -all -inline -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [char::ngspice::read_text $netlist]]
        if {[llength $found] != 2 || [string trim [lindex $found 1]] ne [dict get $ports $cell]} {
            error "$netlist does not hold .subckt $cell [dict get $ports $cell]"
        }
        lappend netlists $netlist
    }

    set text [char::ngspice::run [file join $::scratch deck] supplies [text $header $netlists $vdd $vddl]]
    set count [expr {2 * [llength [cases]]}]
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names x_$k vpwr_$k vgnd_$k
    }
    set wanted [dict create]
    foreach run [dict keys $steps] {
        dict set wanted $run $names
    }
    set values [char::ngspice::values $text $wanted]

    set result [dict create]
    foreach run [dict keys $steps] {
        set k 0
        foreach case [cases] {
            set pair [dict create]
            foreach history {1 0} {
                incr k
                dict set pair $history [lmap name {x vpwr vgnd} {dict get $values $run ${name}_$k}]
            }
            dict set result $run $case [list [class $pair $vdd] $pair]
        }
    }
    return $result
}

# ------------------------------------------------------------------
# Models against the transistors
# ------------------------------------------------------------------

# The Verilog key of a deck case
proc deck::key {case} {
    variable states
    variable ports
    lassign $case cell state vector
    set levels [dict merge {VPWR 1 VGND 0 VDDL 1} [dict get $states $state]]
    set pins {}
    foreach pin {VPWR VGND VDDL SLEEP A} {
        if {$pin eq "VDDL" && "VDDL" ni [dict get $ports $cell]} continue
        if {$pin eq "SLEEP" && ![dict exists $vector SLEEP]} continue
        set level [expr {[dict exists $vector $pin] ? [dict get $vector $pin] : [dict get $levels $pin]}]
        lappend pins $pin=$level
    }
    return "$cell [join $pins]"
}

# A model must give x wherever the transistors are undefined, and the
# transistors' level wherever it gives one. It may give x where they
# hold a level only with VPWR or VGND away from its rail, or with A
# forced high while VDDL is off. Returns the misses.
proc deck::judge {measured levels} {
    set misses {}
    dict for {case result} $measured {
        lassign $case cell state vector
        set class [lindex $result 0]
        set key [key $case]
        if {![dict exists $levels $key]} {
            lappend misses "$key was not simulated"
            continue
        }
        set level [dict get $levels $key]
        if {$class eq "undefined"} {
            if {$level ne "x"} {
                lappend misses "$key gives X=$level where the transistors are undefined"
            }
        } elseif {$level in {0 1}} {
            if {$level ne $class} {
                lappend misses "$key gives X=$level where the transistors give $class"
            }
        } elseif {![regexp {^(vpwr|vgnd)_} $state]
                  && !([string match vddl_* $state] && [dict get $vector A] == 1)} {
            lappend misses "$key gives X=$level where the transistors give $class"
        }
    }
    return $misses
}

proc transistors {} {
    if {![info exists ::measured]} {
        set ::measured [deck::measure]
    }
    return $::measured
}

# Classes of every case in a run, a cell and state a line. With fold,
# a floating VPWR or VGND gives only whether any vector is undefined,
# because the level it sags to decides the others.
proc summary {run {fold 0}} {
    set lines {}
    set last {}
    dict for {case result} [dict get [transistors] $run] {
        lassign $case cell state vector
        if {"$cell $state" ne $last} {
            lappend lines [list $cell $state]
            set last "$cell $state"
        }
        lset lines end [concat [lindex $lines end] [lindex $result 0]]
    }
    if {$fold} {
        set lines [lmap line $lines {
            lassign $line cell state
            if {$state in {vpwr_float vgnd_float}} {
                set line [list $cell $state [expr {"undefined" in [lrange $line 2 end] ? "undefined somewhere" : "defined"}]]
            }
            set line
        }]
    }
    return $lines
}

# X of each deck case as the table gives it
proc tabled {table} {
    set levels [dict create]
    foreach case [deck::cases] {
        set key [deck::key $case]
        foreach row $table {
            lassign $row cell pattern level
            if {$cell eq [lindex $key 0] && [matches $pattern [pins $key]]} {
                dict set levels $key $level
                break
            }
        }
    }
    return $levels
}

test deck-class-1 {X within 10 % of either rail after both histories gives that level} -body {
    list [deck::class {1 {0.179 1.8 0} 0 {0 1.8 0}} 1.8] \
         [deck::class {1 {1.621 1.8 0} 0 {1.8 1.8 0}} 1.8]
} -result {0 1}

test deck-class-2 {X just past 10 % is undefined, after either history} -body {
    list [deck::class {1 {0.181 1.8 0} 0 {0 1.8 0}} 1.8] \
         [deck::class {1 {0 1.8 0} 0 {0.181 1.8 0}} 1.8] \
         [deck::class {1 {1.619 1.8 0} 0 {1.8 1.8 0}} 1.8]
} -result {undefined undefined undefined}

test deck-class-3 {two histories at two rails are undefined, in both orders} -body {
    list [deck::class {1 {1.8 1.8 0} 0 {0 1.8 0}} 1.8] \
         [deck::class {1 {0 1.8 0} 0 {1.8 1.8 0}} 1.8]
} -result {undefined undefined}

test deck-class-4 {VPWR or VGND just past 10 % of its rail is undefined} -body {
    list [deck::class {1 {0 1.619 0} 0 {0 1.8 0}} 1.8] \
         [deck::class {1 {0 1.8 0} 0 {0 1.8 0.181}} 1.8] \
         [deck::class {1 {0 1.621 0} 0 {0 1.8 0.179}} 1.8]
} -result {undefined undefined 0}

test deck-judge-1 {a model that gives 1 where the transistors are undefined is a miss} -body {
    deck::judge {{axlift_lslh_1 vddl_zero {A 0}} {undefined {}}} \
        {{axlift_lslh_1 VPWR=1 VGND=0 VDDL=0 A=0} 1}
} -result {{axlift_lslh_1 VPWR=1 VGND=0 VDDL=0 A=0 gives X=1 where the transistors are undefined}}

test deck-judge-2 {x is allowed where only a forced A holds X, and not when awake} -body {
    deck::judge {{axlift_lslh_1 vddl_zero {A 1}} {1 {}} {axlift_lslh_1 awake {A 1}} {1 {}}} \
        {{axlift_lslh_1 VPWR=1 VGND=0 VDDL=0 A=1} x {axlift_lslh_1 VPWR=1 VGND=0 VDDL=1 A=1} x}
} -result {{axlift_lslh_1 VPWR=1 VGND=0 VDDL=1 A=1 gives X=x where the transistors give 1}}

test deck-judge-3 {a case that the bench did not simulate is a miss} -body {
    deck::judge {{axlift_iso0_1 awake {A 0 SLEEP 0}} {0 {}}} {}
} -result {{axlift_iso0_1 VPWR=1 VGND=0 SLEEP=0 A=0 was not simulated}}

test deck-1 {the transistors in each supply state} -body {
    join [summary coarse 1] \n
} -result [join {
    {axlift_lslh_1 awake 0 1}
    {axlift_lslh_1 vpwr_zero undefined undefined}
    {axlift_lslh_1 vpwr_float {undefined somewhere}}
    {axlift_lslh_1 vgnd_high undefined undefined}
    {axlift_lslh_1 vgnd_float {undefined somewhere}}
    {axlift_lslh_1 vddl_zero undefined 1}
    {axlift_lslh_1 vddl_float undefined 1}
    {axlift_iso0_1 awake 0 0 1 0}
    {axlift_iso0_1 vpwr_zero undefined undefined undefined undefined}
    {axlift_iso0_1 vpwr_float {undefined somewhere}}
    {axlift_iso0_1 vgnd_high undefined undefined undefined undefined}
    {axlift_iso0_1 vgnd_float {undefined somewhere}}
    {axlift_lsiso_1 awake 0 0 1 0}
    {axlift_lsiso_1 vpwr_zero undefined undefined undefined undefined}
    {axlift_lsiso_1 vpwr_float {undefined somewhere}}
    {axlift_lsiso_1 vgnd_high undefined undefined undefined undefined}
    {axlift_lsiso_1 vgnd_float {undefined somewhere}}
    {axlift_lsiso_1 vddl_zero undefined 0 1 0}
    {axlift_lsiso_1 vddl_float undefined 0 1 0}
} \n]

test deck-2 {a five times smaller time step gives the same class in every case} -body {
    string equal [summary coarse] [summary fine]
} -result 1

test deck-3 {the models give x wherever the transistors are undefined} -body {
    deck::judge [dict get [transistors] coarse] [simulate [file join $root verilog] -DUSE_POWER_PINS]
} -result {}

test deck-4 {the table agrees with the transistors in every deck case} -body {
    deck::judge [dict get [transistors] coarse] [tabled [rows $powered]]
} -result {}

# ------------------------------------------------------------------
# Planted bugs
# ------------------------------------------------------------------

test deck-fault-1 {lsiso_1 that ignores VDDL is caught where SLEEP is 0 and A at 0} -body {
    deck::judge [dict get [transistors] coarse] \
        [simulate [patched lsiso_1_model_ignores_vddl.patch] -DUSE_POWER_PINS]
} -result {{axlift_lsiso_1 VPWR=1 VGND=0 VDDL=0 SLEEP=0 A=0 gives X=0 where the transistors are undefined} {axlift_lsiso_1 VPWR=1 VGND=0 VDDL=z SLEEP=0 A=0 gives X=0 where the transistors are undefined}}

test deck-fault-2 {lslh_1 that ignores VDDL is caught where A is at 0} -body {
    deck::judge [dict get [transistors] coarse] \
        [simulate [patched lslh_1_model_ignores_vddl.patch] -DUSE_POWER_PINS]
} -result {{axlift_lslh_1 VPWR=1 VGND=0 VDDL=0 A=0 gives X=0 where the transistors are undefined} {axlift_lslh_1 VPWR=1 VGND=0 VDDL=z A=0 gives X=0 where the transistors are undefined}}

test deck-fault-3 {the same bugs fail the table} -body {
    list [llength [compare [simulate [patched lsiso_1_model_ignores_vddl.patch] -DUSE_POWER_PINS] [rows $powered]]] \
         [llength [compare [simulate [patched lslh_1_model_ignores_vddl.patch] -DUSE_POWER_PINS] [rows $powered]]]
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]*$}

# ------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------

# icgiso_1 runs through one sequence of CLK phases, in Icarus and in
# ngspice on the extracted netlist at tt. Each phase starts with its
# CLK edge, its inputs or VPWR change change_ns later, and GCLK is read
# at read_ns. The inputs start at the levels of start. VNB follows
# VGND and VPB follows VPWR, as in the supply deck.
namespace eval gate {
    variable cell      axlift_icgiso_1
    variable ports     {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}
    variable corner    tt_025C_1v80
    variable phase_ns  10
    variable change_ns 2
    variable read_ns   8
    variable edge_ns   0.1
    variable ramp_ns   1
    variable load_f    5e-15

    # Largest time step of each run, the second five times smaller
    variable steps {coarse 0.1n fine 0.02n}

    variable start {GATE 1 SLEEP 0 VPWR 1 VGND 0}
    variable phases {
        open           0 {}
        enabled        1 {}
        gate_low       0 {GATE 0}
        disabled       1 {}
        gate_high      0 {GATE 1}
        gate_in_pulse  1 {GATE 0}
        gate_back      0 {GATE 1}
        sleep_in_pulse 1 {SLEEP 1}
        sleep_low      0 {}
        asleep         1 {}
        asleep_low     0 {}
        wake_in_pulse  1 {SLEEP 0}
        wake_low       0 {}
        awake          1 {}
        vpwr_off_low   0 {VPWR 0}
        vpwr_off       1 {}
        vpwr_back_low  0 {VPWR 1}
        vpwr_back      1 {}
        vgnd_high_low  0 {VGND 1}
        vgnd_high      1 {}
        vgnd_back_low  0 {VGND 0}
        vgnd_back      1 {}
    }
}

proc gate::labels {} {
    variable phases
    lmap {label clock changes} $phases {set label}
}

# Each signal's changes as {time_ns level ...}, from the start
proc gate::waves {} {
    variable start
    variable phases
    variable phase_ns
    variable change_ns
    set waves [dict create CLK {0 0}]
    dict for {pin level} $start {
        dict set waves $pin [list 0 $level]
    }
    set k 0
    foreach {label clock changes} $phases {
        set begin [expr {$k * $phase_ns}]
        if {$clock != [lindex [dict get $waves CLK] end]} {
            dict lappend waves CLK $begin $clock
        }
        dict for {pin level} $changes {
            dict lappend waves $pin [expr {$begin + $change_ns}] $level
        }
        incr k
    }
    return $waves
}

# Times at which GCLK is read, by label
proc gate::reads {} {
    variable phase_ns
    variable read_ns
    set reads [dict create]
    set k 0
    foreach label [labels] {
        dict set reads $label [expr {$k * $phase_ns + $read_ns}]
        incr k
    }
    return $reads
}

# The Icarus bench of the sequence
proc gate::bench {} {
    variable cell
    set lines [list "`timescale 1ns / 1ps" "`default_nettype none" "" "module icgiso_bench;" ""]
    foreach pin {CLK GATE SLEEP VPWR VGND} {
        lappend lines "    reg  $pin;"
    }
    lappend lines "    wire GCLK;" "" "`ifdef USE_POWER_PINS" \
        "    $cell dut (.GCLK(GCLK), .CLK(CLK), .GATE(GATE), .SLEEP(SLEEP)," \
        "        .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));" \
        "`else" \
        "    $cell dut (.GCLK(GCLK), .CLK(CLK), .GATE(GATE), .SLEEP(SLEEP));" \
        "`endif" ""

    # Events in time order, reads after changes at the same time
    set events {}
    dict for {pin wave} [waves] {
        foreach {time level} $wave {
            lappend events [list $time 0 "$pin = 1'b$level;"]
        }
    }
    dict for {label time} [reads] {
        lappend events [list $time 1 "\$display(\"$label GCLK=%b\", GCLK);"]
    }
    set events [lsort -real -index 0 [lsort -integer -index 1 $events]]
    lappend lines "    initial begin"
    set now 0
    foreach event $events {
        lassign $event time order statement
        if {$time > $now} {
            lappend lines "        #[expr {$time - $now}];"
            set now $time
        }
        lappend lines "        $statement"
    }
    lappend lines "        \$finish;" "    end" "" "endmodule" "" "`default_nettype wire"
    join $lines \n
}

# Runs the bench on the model in folder and returns {label level ...}
proc gate::simulate {folder defines} {
    variable cell
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog or vvp is not on PATH"
    }
    set bench [file join $::scratch icgiso_bench[incr ::runCount].v]
    char::ngspice::write_text $bench [bench]
    set binary [file join $::scratch icgiso_bench$::runCount]
    exec iverilog -gspecify {*}$defines -o $binary $bench [file join $folder $cell.v] 2>@1
    set levels [dict create]
    foreach line [split [exec vvp -n $binary] \n] {
        if {[string trim $line] eq "" || [string match {*\$finish*} $line]} {
            continue
        }
        if {![regexp {^(\w+) GCLK=([01xz])$} $line -> label level]} {
            error "unparsed bench line '$line'"
        }
        dict set levels $label $level
    }
    if {[dict keys $levels] ne [labels]} {
        error "the bench printed [join [dict keys $levels] {, }], not every phase in order"
    }
    return $levels
}

# The deck of the sequence, a run for each time step
proc gate::deck {header netlist vdd} {
    variable cell
    variable edge_ns
    variable ramp_ns
    variable load_f
    variable steps
    variable phase_ns
    set lines [list "* clock gate sequence of $cell" $header ".include \"$netlist\"" ""]
    dict for {pin wave} [waves] {
        set edge [expr {$pin in {VPWR VGND} ? $ramp_ns : $edge_ns}]
        set last [expr {[lindex $wave 1] * $vdd}]
        set points [list 0 $last]
        foreach {time level} [lrange $wave 2 end] {
            set volts [expr {$level * $vdd}]
            lappend points ${time}n $last [format %gn [expr {$time + $edge}]] $volts
            set last $volts
        }
        lappend lines "V[string tolower $pin] [string tolower $pin] 0 pwl([join $points])"
    }
    lappend lines "Xgate clk gate sleep vgnd vgnd vpwr vpwr gclk $cell" "Cload gclk 0 $load_f" ""

    set end_ns [expr {[llength [labels]] * $phase_ns}]
    lappend lines ".control" "option method=gear"
    dict for {run step} $steps {
        lappend lines "tran 0.01n ${end_ns}n 0 $step"
        dict for {label time} [reads] {
            foreach node {gclk vpwr vgnd} {
                lappend lines "meas tran m_${node}_$label find v($node) at=${time}n" \
                    "echo \"@ $run ${node}_$label \$&m_${node}_$label\""
            }
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Returns {run {label {class gclk vpwr vgnd}}}, each class 0, 1 or undefined
# as deck::class gives it for one reading
proc gate::measure {} {
    variable cell
    variable ports
    variable corner
    variable steps
    set limits [file join $::root signoff axlift.limits.toml]
    set settings [char::corners::corner $limits $corner]
    set vdd [dict get $settings vdd]
    set header [format ".lib \"%s\" %s\n.temp %g" \
        [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        [dict get $settings process] [dict get $settings temp]]
    set netlist [file join $::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist does not exist; run make views and signoff extract first"
    }
    set found [regexp -all -inline -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [char::ngspice::read_text $netlist]]
    if {[llength $found] != 2 || [string trim [lindex $found 1]] ne $ports} {
        error "$netlist does not hold .subckt $cell $ports"
    }

    set text [char::ngspice::run [file join $::scratch gate] sequence [deck $header $netlist $vdd]]
    set names [concat {*}[lmap label [labels] {list gclk_$label vpwr_$label vgnd_$label}]]
    set wanted [dict create]
    foreach run [dict keys $steps] {
        dict set wanted $run $names
    }
    set values [char::ngspice::values $text $wanted]

    set result [dict create]
    foreach run [dict keys $steps] {
        foreach label [labels] {
            set reading [lmap node {gclk vpwr vgnd} {dict get $values $run ${node}_$label}]
            set class [deck::class [dict create 1 $reading 0 $reading] $vdd]
            dict set result $run $label [list $class {*}$reading]
        }
    }
    return $result
}

# A model must give x where the transistors are undefined, and their
# level everywhere else. Returns the misses.
proc gate::judge {measured levels} {
    set misses {}
    dict for {label result} $measured {
        set class [lindex $result 0]
        if {![dict exists $levels $label]} {
            lappend misses "$label was not simulated"
            continue
        }
        set level [dict get $levels $label]
        set expected [expr {$class eq "undefined" ? "x" : $class}]
        if {$level ne $expected} {
            lappend misses "$label gives GCLK=$level where the transistors give $class"
        }
    }
    return $misses
}

proc gate::transistors {} {
    if {![info exists ::gateMeasured]} {
        set ::gateMeasured [measure]
    }
    return $::gateMeasured
}

# Classes of one run as {label class ...}
proc gate::classes {run} {
    set classes {}
    dict for {label result} [dict get [transistors] $run] {
        lappend classes $label [lindex $result 0]
    }
    return $classes
}

# A copy of the committed icgiso_1 model with a patch applied
proc gate::patched {patch} {
    variable cell
    set folder [file join $::scratch patched[incr ::runCount]]
    file mkdir [file join $folder verilog]
    file copy [file join $::root verilog $cell.v] [file join $folder verilog $cell.v]
    exec patch -s -p1 -d $folder -i [file join $::faults $patch]
    file join $folder verilog
}

test gate-bench-1 {the sequence has CLK alternate from low, a phase each} -body {
    set clock [dict get [gate::waves] CLK]
    list [llength [gate::labels]] [lrange $clock 0 5] [lrange $clock end-1 end]
} -result {22 {0 0 10 1 20 0} {210 1}}

test gate-bench-2 {changes land inside their phase, before its read} -body {
    list [dict get [gate::waves] SLEEP] [dict get [gate::reads] sleep_in_pulse] [dict get [gate::waves] VPWR]
} -result {{0 0 72 1 112 0} 78 {0 1 142 0 162 1}}

test gate-judge-1 {a level where the transistors are undefined is a miss, and x where they hold one} -body {
    gate::judge {vpwr_off {undefined 0.3 0.0} enabled {1 1.8 1.8} disabled {0 0.0 1.8}} \
        {vpwr_off 0 enabled x disabled 0}
} -result {{vpwr_off gives GCLK=0 where the transistors give undefined} {enabled gives GCLK=x where the transistors give 1}}

test gate-judge-2 {a phase that Icarus did not print is a miss} -body {
    gate::judge {enabled {1 1.8 1.8}} {}
} -result {{enabled was not simulated}}

test gate-1 {the transistors through the sequence} -body {
    gate::classes coarse
} -result {open 0 enabled 1 gate_low 0 disabled 0 gate_high 0 gate_in_pulse 1 gate_back 0 sleep_in_pulse 1 sleep_low 0 asleep 0 asleep_low 0 wake_in_pulse 0 wake_low 0 awake 1 vpwr_off_low undefined vpwr_off undefined vpwr_back_low 0 vpwr_back 1 vgnd_high_low undefined vgnd_high undefined vgnd_back_low 0 vgnd_back 1}

test gate-2 {a five times smaller time step gives the same class in every phase} -body {
    string equal [gate::classes coarse] [gate::classes fine]
} -result 1

test gate-3 {the power-pin model of icgiso_1 agrees with the transistors} -body {
    gate::judge [dict get [gate::transistors] coarse] [gate::simulate [file join $root verilog] -DUSE_POWER_PINS]
} -result {}

test gate-4 {with power pins GCLK is x while VPWR is off and returns with the open latch} -body {
    gate::simulate [file join $root verilog] -DUSE_POWER_PINS
} -result {open 0 enabled 1 gate_low 0 disabled 0 gate_high 0 gate_in_pulse 1 gate_back 0 sleep_in_pulse 1 sleep_low 0 asleep 0 asleep_low 0 wake_in_pulse 0 wake_low 0 awake 1 vpwr_off_low x vpwr_off x vpwr_back_low 0 vpwr_back 1 vgnd_high_low x vgnd_high x vgnd_back_low 0 vgnd_back 1}

test gate-5 {without power pins GCLK is CLK & E throughout} -body {
    gate::simulate [file join $root verilog] {}
} -result {open 0 enabled 1 gate_low 0 disabled 0 gate_high 0 gate_in_pulse 1 gate_back 0 sleep_in_pulse 1 sleep_low 0 asleep 0 asleep_low 0 wake_in_pulse 0 wake_low 0 awake 1 vpwr_off_low 0 vpwr_off 1 vpwr_back_low 0 vpwr_back 1 vgnd_high_low 0 vgnd_high 1 vgnd_back_low 0 vgnd_back 1}

test gate-fault-1 {icgiso_1 whose SLEEP bypasses the latch is caught where SLEEP rises in a pulse} -body {
    gate::judge [dict get [gate::transistors] coarse] \
        [gate::simulate [gate::patched icgiso_1_model_sleep_cuts_pulse.patch] -DUSE_POWER_PINS]
} -result {{sleep_in_pulse gives GCLK=0 where the transistors give 1}}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

test models-bad-1 {a missing model fails} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    file copy [file join $root verilog axlift_lslh_1.v] $folder
    simulate $folder -DUSE_POWER_PINS
} -returnCodes error -match glob -result {*axlift_iso0_1.v*}

test models-bad-2 {a bench line that is not read fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    foreach cell $cells {
        set channel [open [file join $root verilog $cell.v] r]
        set text [read $channel]
        close $channel
        set channel [open [file join $folder $cell.v] w]
        puts -nonewline $channel [string map {{endmodule} {initial #1 $display("axlift_lslh_1 A=0 X=2");
endmodule}} $text]
        close $channel
    }
    simulate $folder {}
} -returnCodes error -result {unparsed bench line 'axlift_lslh_1 A=0 X=2'}

test models-bad-3 {a missing extracted netlist fails the deck} -setup {
    set saved $root
    set root [file join $scratch noroot]
    file mkdir [file join $root signoff]
    file copy [file join $saved signoff axlift.limits.toml] [file join $root signoff]
} -body {
    deck::measure
} -cleanup {
    set root $saved
} -returnCodes error -match glob -result {*/build/extracted/axlift_lslh_1.spice does not exist; run make and signoff extract first}

test models-bad-4 {an extracted netlist with other ports fails the deck} -setup {
    set saved $root
    set root [file join $scratch otherports]
    file mkdir [file join $root signoff] [file join $root build extracted]
    file copy [file join $saved signoff axlift.limits.toml] [file join $root signoff]
    set channel [open [file join $root build extracted axlift_lslh_1.spice] w]
    puts $channel ".subckt axlift_lslh_1 A VGND VDDL VPWR X\n.ends"
    close $channel
} -body {
    deck::measure
} -cleanup {
    set root $saved
} -returnCodes error -match glob -result {*/axlift_lslh_1.spice does not hold .subckt axlift_lslh_1 A VDDL VGND VPWR X}

test models-bad-5 {the clock-gate sequence without its extracted netlist fails} -setup {
    set saved $root
    set root [file join $scratch nogate]
    file mkdir [file join $root signoff]
    file copy [file join $saved signoff axlift.limits.toml] [file join $root signoff]
} -body {
    gate::measure
} -cleanup {
    set root $saved
} -returnCodes error -match glob -result {*/build/extracted/axlift_icgiso_1.spice does not exist; run make views and signoff extract first}

test models-bad-6 {an icgiso_1 netlist with its ports in another order fails} -setup {
    set saved $root
    set root [file join $scratch gateports]
    file mkdir [file join $root signoff] [file join $root build extracted]
    file copy [file join $saved signoff axlift.limits.toml] [file join $root signoff]
    set channel [open [file join $root build extracted axlift_icgiso_1.spice] w]
    puts $channel ".subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK_N\n.ends"
    close $channel
} -body {
    gate::measure
} -cleanup {
    set root $saved
} -returnCodes error -match glob -result {*/axlift_icgiso_1.spice does not hold .subckt axlift_icgiso_1 CLK GATE SLEEP VGND VNB VPB VPWR GCLK}

test models-bad-7 {a clock-gate bench that skips a phase fails} -body {
    set folder [file join $scratch skipped]
    file mkdir $folder
    set channel [open [file join $root verilog axlift_icgiso_1.v] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder axlift_icgiso_1.v] w]
    puts -nonewline $channel [string map {{endmodule} {initial #1 $display("early GCLK=0");
endmodule}} $text]
    close $channel
    gate::simulate $folder {}
} -returnCodes error -match glob -result {the bench printed early, open, enabled, *, vgnd_back, not every phase in order}

file delete -force $scratch
cleanupTests
