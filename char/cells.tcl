# ------------------------------------------------------------------
# cells.tcl: cell table of the characterised cells
# ------------------------------------------------------------------

namespace eval char {
    variable cells [dict create]

    # Cells that the Liberty holds, in its order
    variable library {axlift_lslh_1 axlift_iso0_1 axlift_lsiso_1 axlift_lsdff_1 axlift_icgiso_1}
}

proc char::cell {name body} {
    variable cells
    dict set cells $name $body
}

# ------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------

# supplies:   port {pg_type level}, level being vdd, a corner parameter or 0
# pins:       input {input rail}, output {output rail function power_down}
# arcs:       {from to side_states}, every side state that sensitises it;
#             an arc from the only input has the one empty state {}
# quiet:      input {side_state} in which it moves and the output stays
# shifter:    type, data pin and enable pin of a level shifter
# isolation:  enable and data pins of an isolation cell
# window:     ns that each edge is given to settle

char::cell axlift_lslh_1 {
    ports    {A VDDL VGND VPWR X}
    supplies {
        VPWR {primary_power  vdd}
        VDDL {primary_power  vddl}
        VGND {primary_ground 0}
    }
    pins {
        A {input  VDDL}
        X {output VPWR A {!VDDL + !VPWR + VGND}}
    }
    arcs {
        {A X {{}}}
    }
    quiet    {}
    shifter  {type LH data A}
    window   40
}

char::cell axlift_iso0_1 {
    ports    {A SLEEP VGND VNB VPB VPWR X}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
        VPB  {nwell          vdd}
        VNB  {pwell          0}
    }
    pins {
        A     {input  VPWR}
        SLEEP {input  VPWR}
        X     {output VPWR A&!SLEEP {!VPWR + VGND}}
    }
    arcs {
        {A     X {{SLEEP 0}}}
        {SLEEP X {{A 1}}}
    }
    quiet {
        A     {SLEEP 1}
        SLEEP {A 0}
    }
    isolation {enable SLEEP data A}
    window    40
}

# The clamp holds X at 0 in sleep whatever VDDL does, so VDDL is left
# out of its power-down function.
char::cell axlift_lsiso_1 {
    ports    {A SLEEP VDDL VGND VPWR X}
    supplies {
        VPWR {primary_power  vdd}
        VDDL {primary_power  vddl}
        VGND {primary_ground 0}
    }
    pins {
        A     {input  VDDL}
        SLEEP {input  VPWR}
        X     {output VPWR A&!SLEEP {!VPWR + VGND}}
    }
    arcs {
        {A     X {{SLEEP 0}}}
        {SLEEP X {{A 1}}}
    }
    quiet {
        A     {SLEEP 1}
        SLEEP {A 0}
    }
    shifter   {type LH data A enable SLEEP}
    isolation {enable SLEEP data A}
    window    40
}

# ------------------------------------------------------------------
# Flip-flop entries
# ------------------------------------------------------------------

# A flip-flop gives flop in place of arcs and quiet:
# flop:       state {IQ IQ_N}, the clock pin and its edge, the data pin
#             and the next_state function; the output's function is
#             the state
# window:     ns that each phase of a clock run is given to settle

char::cell axlift_lsdff_1 {
    ports    {CLK D VDDL VGND VPWR Q}
    supplies {
        VPWR {primary_power  vdd}
        VDDL {primary_power  vddl}
        VGND {primary_ground 0}
    }
    pins {
        CLK {input  VPWR}
        D   {input  VDDL}
        Q   {output VPWR IQ {!VPWR + VGND}}
    }
    flop {
        state      {IQ IQ_N}
        clock      CLK
        edge       rise
        data       D
        next_state D
    }
    shifter  {type LH data D}

    # Q rises into 161 fF through the slave's NAND2 alone, which took
    # more than 10 ns at ss_n40C_1v60
    window   16
}

# The kit's flip-flop, on which the tests run the characteriser
char::cell sky130_fd_sc_hd__dfxtp_1 {
    ports    {CLK D VGND VNB VPB VPWR Q}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
        VPB  {nwell          vdd}
        VNB  {pwell          0}
    }
    pins {
        CLK {input  VPWR}
        D   {input  VPWR}
        Q   {output VPWR IQ {!VPWR + VGND}}
    }
    flop {
        state      {IQ IQ_N}
        clock      CLK
        edge       rise
        data       D
        next_state D
    }
    window   10
}

# ------------------------------------------------------------------
# Clock-gate entries
# ------------------------------------------------------------------

# A clock gate gives gate in place of arcs and quiet:
# gate:       the clock_gating_integrated_cell style, the latch state,
#             the clock and enable pins, and next_state, the function
#             of the inputs that the latch takes while the clock is
#             low; the output's function is the clock AND the state
# window:     ns that each phase of a clock run is given to settle

char::cell axlift_icgiso_1 {
    ports    {CLK GATE SLEEP VGND VNB VPB VPWR GCLK}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
        VPB  {nwell          vdd}
        VNB  {pwell          0}
    }
    pins {
        CLK   {input  VPWR}
        GATE  {input  VPWR}
        SLEEP {input  VPWR}
        GCLK  {output VPWR CLK&M0 {!VPWR + VGND}}
    }
    gate {
        style      latch_posedge
        state      M0
        clock      CLK
        enable     GATE
        next_state GATE&!SLEEP
    }
    window   10
}

# The kit's clock gate, on which the tests run the characteriser
char::cell sky130_fd_sc_hd__dlclkp_1 {
    ports    {CLK GATE VGND VNB VPB VPWR GCLK}
    supplies {
        VPWR {primary_power  vdd}
        VGND {primary_ground 0}
        VPB  {nwell          vdd}
        VNB  {pwell          0}
    }
    pins {
        CLK  {input  VPWR}
        GATE {input  VPWR}
        GCLK {output VPWR CLK&M0 {!VPWR + VGND}}
    }
    gate {
        style      latch_posedge
        state      M0
        clock      CLK
        enable     GATE
        next_state GATE
    }
    window   10
}

# ------------------------------------------------------------------
# Access and checks
# ------------------------------------------------------------------

proc char::entry {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "$name is not in the cell table (it has [join [dict keys $cells] {, }])"
    }
    set entry [dict get $cells $name]
    if {[is_flop $entry]} {
        check_flop $name $entry
    } elseif {[is_gate $entry]} {
        check_gate $name $entry
    } else {
        check_entry $name $entry
    }
    return $entry
}

proc char::is_flop {entry} {
    dict exists $entry flop
}

proc char::is_gate {entry} {
    dict exists $entry gate
}

proc char::inputs {entry} {
    set found {}
    dict for {pin fields} [dict get $entry pins] {
        if {[lindex $fields 0] eq "input"} {
            lappend found $pin
        }
    }
    return $found
}

proc char::outputs {entry} {
    set found {}
    dict for {pin fields} [dict get $entry pins] {
        if {[lindex $fields 0] eq "output"} {
            lappend found $pin
        }
    }
    return $found
}

proc char::rail {entry pin} {
    lindex [dict get $entry pins $pin] 1
}

proc char::function {entry pin} {
    lindex [dict get $entry pins $pin] 2
}

# Enable pins of the shifter and isolation keys
proc char::enables {entry} {
    set found {}
    foreach key {shifter isolation} {
        if {[dict exists $entry $key enable]} {
            set pin [dict get $entry $key enable]
            if {$pin ni $found} {
                lappend found $pin
            }
        }
    }
    return $found
}

# Level at which an enable pin holds every output whatever the other
# inputs do
proc char::asserted {entry pin} {
    set others [lsearch -all -inline -not -exact [inputs $entry] $pin]
    set levels {}
    foreach level {0 1} {
        set held 1
        foreach output [outputs $entry] {
            set values {}
            foreach state [logic::states $others] {
                set value [logic::value [function $entry $output] [dict merge $state [dict create $pin $level]]]
                if {$value ni $values} {
                    lappend values $value
                }
            }
            if {[llength $values] > 1} {
                set held 0
            }
        }
        if {$held} {
            lappend levels $level
        }
    }
    if {[llength $levels] != 1} {
        error "enable pin $pin holds the outputs at [expr {$levels eq {} ? "neither level" : "both levels"}]"
    }
    return [lindex $levels 0]
}

# Level of an input before the first edge of its runs. An enable pin
# starts asserted, at the operating point, so that its release is
# measured from the state that a long assertion leaves. A node that
# floats while the pin is asserted (N1 of lsiso_1) has by then leaked
# to its own level and is recharged on release, whereas a run that
# asserts the pin first leaves the node where the edge put it.
proc char::start_level {entry pin} {
    expr {$pin in [enables $entry] ? [asserted $entry $pin] : 0}
}

# The entry must agree with itself and with its function: ports are
# exactly its supplies and pins, each side state sensitises its arc,
# and an arc lists every state that does.
proc char::check_entry {name entry} {
    foreach key {ports supplies pins arcs quiet window} {
        if {![dict exists $entry $key]} {
            error "$name: the cell table gives no $key"
        }
    }
    set supplies [dict keys [dict get $entry supplies]]
    set named [concat $supplies [dict keys [dict get $entry pins]]]
    if {[lsort $named] ne [lsort [dict get $entry ports]]} {
        error "$name: ports [dict get $entry ports] are not its supplies and pins ($named)"
    }
    dict for {port fields} [dict get $entry supplies] {
        if {[llength $fields] != 2 || [lindex $fields 0] ni {primary_power primary_ground nwell pwell}} {
            error "$name: supply $port is not {pg_type level}"
        }
    }

    set inputs [inputs $entry]
    set outputs [outputs $entry]
    dict for {pin fields} [dict get $entry pins] {
        set rail [lindex $fields 1]
        if {$rail ni $supplies || [lindex [dict get $entry supplies $rail] 0] ne "primary_power"} {
            error "$name: pin $pin is related to $rail, which is no primary supply of the cell"
        }
        if {[lindex $fields 0] eq "output"} {
            if {[llength $fields] != 4} {
                error "$name: output $pin is not {output rail function power_down}"
            }
            foreach used [logic::names [lindex $fields 2]] {
                if {$used ni $inputs} {
                    error "$name: the function of $pin names $used, which is no input"
                }
            }
        } elseif {[lindex $fields 0] ne "input" || [llength $fields] != 2} {
            error "$name: pin $pin is neither {input rail} nor an output"
        }
    }
    if {$inputs eq {} || $outputs eq {}} {
        error "$name: a combinational cell needs inputs and outputs"
    }

    foreach arc [dict get $entry arcs] {
        if {[llength $arc] != 3} {
            error "$name: arc '$arc' is not {from to side_states}"
        }
        lassign $arc from to states
        if {$from ni $inputs || $to ni $outputs} {
            error "$name: arc $from to $to does not run from an input to an output"
        }
        set function [function $entry $to]
        set others [lsearch -all -inline -not -exact $inputs $from]
        foreach state $states {
            if {[lsort [dict keys $state]] ne [lsort $others]} {
                error "$name: side state {$state} of arc $from to $to does not set exactly [join $others {, }]"
            }
            if {[logic::effect $function $from $state] == 0} {
                error "$name: side state {$state} does not let $from move $to"
            }
        }
        foreach state [logic::states $others] {
            if {[logic::effect $function $from $state] != 0 && ![has_state $states $state]} {
                error "$name: arc $from to $to leaves out side state {$state}, in which $from moves $to"
            }
        }
    }
    dict for {pin state} [dict get $entry quiet] {
        if {$pin ni $inputs} {
            error "$name: quiet state of $pin, which is no input"
        }
        foreach output $outputs {
            set others [lsearch -all -inline -not -exact $inputs $pin]
            if {[lsort [dict keys $state]] ne [lsort $others]} {
                error "$name: quiet state {$state} of $pin does not set exactly [join $others {, }]"
            }
            if {[logic::effect [function $entry $output] $pin $state] != 0} {
                error "$name: in quiet state {$state}, $pin moves $output"
            }
        }
    }
    foreach pin [enables $entry] {
        if {$pin ni $inputs} {
            error "$name: enable pin $pin is no input"
        }
        if {[catch {asserted $entry $pin} message]} {
            error "$name: $message"
        }
    }
    if {![string is double -strict [dict get $entry window]] || [dict get $entry window] <= 0} {
        error "$name: window must be a number of ns above 0"
    }
}

proc char::has_state {states wanted} {
    foreach state $states {
        set same 1
        dict for {pin level} $wanted {
            if {![dict exists $state $pin] || [dict get $state $pin] != $level} {
                set same 0
            }
        }
        if {$same && [dict size $state] == [dict size $wanted]} {
            return 1
        }
    }
    return 0
}

# A flip-flop entry gets the checks of a combinational one that apply
# to it, and its flop key must agree with its pins: a rising clock that
# is an input, a data pin that the next state names, and one output
# whose function is the state or its complement.
proc char::check_flop {name entry} {
    foreach key {ports supplies pins flop window} {
        if {![dict exists $entry $key]} {
            error "$name: the cell table gives no $key"
        }
    }
    foreach key {arcs quiet isolation} {
        if {[dict exists $entry $key]} {
            error "$name: a flip-flop takes no $key; its runs follow from its flop key"
        }
    }
    set supplies [dict keys [dict get $entry supplies]]
    set named [concat $supplies [dict keys [dict get $entry pins]]]
    if {[lsort $named] ne [lsort [dict get $entry ports]]} {
        error "$name: ports [dict get $entry ports] are not its supplies and pins ($named)"
    }
    dict for {port fields} [dict get $entry supplies] {
        if {[llength $fields] != 2 || [lindex $fields 0] ni {primary_power primary_ground nwell pwell}} {
            error "$name: supply $port is not {pg_type level}"
        }
    }

    set flop [dict get $entry flop]
    foreach key {state clock edge data next_state} {
        if {![dict exists $flop $key]} {
            error "$name: its flop key gives no $key"
        }
    }
    set state [dict get $flop state]
    if {[llength $state] != 2 || [lindex $state 0] eq [lindex $state 1]} {
        error "$name: flop state '$state' is not two names, the state and its complement"
    }
    foreach variable $state {
        if {$variable in $named} {
            error "$name: flop state $variable is also a port"
        }
    }

    set inputs [inputs $entry]
    set outputs [outputs $entry]
    dict for {pin fields} [dict get $entry pins] {
        set rail [lindex $fields 1]
        if {$rail ni $supplies || [lindex [dict get $entry supplies $rail] 0] ne "primary_power"} {
            error "$name: pin $pin is related to $rail, which is no primary supply of the cell"
        }
        if {[lindex $fields 0] eq "output"} {
            if {[llength $fields] != 4} {
                error "$name: output $pin is not {output rail function power_down}"
            }
            if {[lindex $fields 2] ni $state} {
                error "$name: the function of $pin is '[lindex $fields 2]', not the flop state [lindex $state 0] or [lindex $state 1]"
            }
        } elseif {[lindex $fields 0] ne "input" || [llength $fields] != 2} {
            error "$name: pin $pin is neither {input rail} nor an output"
        }
    }
    if {[llength $outputs] != 1} {
        error "$name: a flip-flop needs exactly one output, and it has [llength $outputs]"
    }

    set clock [dict get $flop clock]
    set data [dict get $flop data]
    if {$clock ni $inputs} {
        error "$name: clock pin $clock is no input"
    }
    if {$data ni $inputs || $data eq $clock} {
        error "$name: data pin $data is no input apart from the clock"
    }
    if {[dict get $flop edge] ne "rise"} {
        error "$name: clock edge '[dict get $flop edge]' is not read; only a rising clock is characterised"
    }
    if {[llength $inputs] != 2} {
        error "$name: a flip-flop has its clock and data pins only, and it has inputs [join $inputs {, }]"
    }
    set next [dict get $flop next_state]
    if {[logic::names $next] ne [list $data]} {
        error "$name: next_state '$next' must name the data pin $data alone"
    }
    if {[logic::effect $next $data {}] != 1} {
        error "$name: next_state '$next' does not follow $data"
    }

    if {[dict exists $entry shifter]} {
        if {![dict exists $entry shifter data] || [dict get $entry shifter data] ne $data} {
            error "$name: the shifter's data pin is not the data pin $data"
        }
        if {[dict exists $entry shifter enable]} {
            error "$name: a shifting flip-flop takes no enable pin"
        }
    }
    if {![string is double -strict [dict get $entry window]] || [dict get $entry window] <= 0} {
        error "$name: window must be a number of ns above 0"
    }
}

# A clock-gate entry must agree with its pins: a clock and an enable
# among its inputs, a next state that names every other input and moves
# one way with each, and one output that is the clock AND the state.
proc char::check_gate {name entry} {
    foreach key {ports supplies pins gate window} {
        if {![dict exists $entry $key]} {
            error "$name: the cell table gives no $key"
        }
    }
    foreach key {arcs quiet flop shifter isolation} {
        if {[dict exists $entry $key]} {
            error "$name: a clock gate takes no $key; its runs follow from its gate key"
        }
    }
    set supplies [dict keys [dict get $entry supplies]]
    set named [concat $supplies [dict keys [dict get $entry pins]]]
    if {[lsort $named] ne [lsort [dict get $entry ports]]} {
        error "$name: ports [dict get $entry ports] are not its supplies and pins ($named)"
    }
    dict for {port fields} [dict get $entry supplies] {
        if {[llength $fields] != 2 || [lindex $fields 0] ni {primary_power primary_ground nwell pwell}} {
            error "$name: supply $port is not {pg_type level}"
        }
    }

    set gate [dict get $entry gate]
    foreach key {style state clock enable next_state} {
        if {![dict exists $gate $key]} {
            error "$name: its gate key gives no $key"
        }
    }
    if {[dict get $gate style] ne "latch_posedge"} {
        error "$name: gate style '[dict get $gate style]' is not read; only latch_posedge is characterised"
    }
    set state [dict get $gate state]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $state] || $state in $named} {
        error "$name: gate state '$state' is no name apart from the ports"
    }

    set inputs [inputs $entry]
    set outputs [outputs $entry]
    dict for {pin fields} [dict get $entry pins] {
        set rail [lindex $fields 1]
        if {$rail ni $supplies || [lindex [dict get $entry supplies $rail] 0] ne "primary_power"} {
            error "$name: pin $pin is related to $rail, which is no primary supply of the cell"
        }
        if {[lindex $fields 0] eq "output"} {
            if {[llength $fields] != 4} {
                error "$name: output $pin is not {output rail function power_down}"
            }
        } elseif {[lindex $fields 0] ne "input" || [llength $fields] != 2} {
            error "$name: pin $pin is neither {input rail} nor an output"
        }
    }
    if {[llength $outputs] != 1} {
        error "$name: a clock gate needs exactly one output, and it has [llength $outputs]"
    }

    set clock [dict get $gate clock]
    set enable [dict get $gate enable]
    if {$clock ni $inputs} {
        error "$name: clock pin $clock is no input"
    }
    if {$enable ni $inputs || $enable eq $clock} {
        error "$name: enable pin $enable is no input apart from the clock"
    }
    set controls [lsearch -all -inline -not -exact $inputs $clock]
    set next [dict get $gate next_state]
    if {[catch {logic::names $next} used]} {
        error "$name: next_state: $used"
    }
    if {[lsort $used] ne [lsort $controls]} {
        error "$name: next_state '$next' must name exactly the inputs apart from the clock ([join $controls {, }])"
    }
    foreach pin $controls {
        set others [lsearch -all -inline -not -exact $controls $pin]
        set sense [logic::sense $next $pin [logic::states $others]]
        if {$sense eq "non_unate"} {
            error "$name: next_state '$next' moves both ways with $pin"
        }
        if {$pin eq $enable && $sense ne "positive_unate"} {
            error "$name: next_state '$next' does not follow the enable pin $enable"
        }
    }

    set output [lindex $outputs 0]
    set function [function $entry $output]
    if {[catch {logic::names $function} used] || [lsort $used] ne [lsort [list $clock $state]]} {
        error "$name: the function of $output is '$function', not $clock&$state"
    }
    foreach levels [logic::states [list $clock $state]] {
        if {[logic::value $function $levels] != ([dict get $levels $clock] && [dict get $levels $state])} {
            error "$name: the function of $output is '$function', not $clock&$state"
        }
    }
    if {![string is double -strict [dict get $entry window]] || [dict get $entry window] <= 0} {
        error "$name: window must be a number of ns above 0"
    }
}
