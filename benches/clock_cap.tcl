# ------------------------------------------------------------------
# clock_cap.tcl: clock-pin capacitance swept over DC bias
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join [file dirname $here] verilog specify.tcl]

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

# The swept pin of each cell and the levels of its other inputs, each
# 0, vpwr or vddl. Outputs are left open. icgiso_1 is enabled (GATE
# high, SLEEP low), so that GCLK follows CLK as in its clock arcs, and
# so is the kit's dlclkp_1, the reference of the comparison.
#
# Each bias point finds its operating point afresh, so a latch that
# holds may settle either way from one point to the next. On dfxtp_1
# that moved the mean by less than 0.01 % between D at 0 and D at 1,
# because no clock-driven device there has a stored node on its drain.
set cells {
    axlift_lsdff_1             {clock CLK  inputs {D 0}                outputs {Q}}
    axlift_icgiso_1            {clock CLK  inputs {GATE vpwr SLEEP 0}  outputs {GCLK}}
    sky130_fd_sc_hd__dlclkp_1  {clock CLK  inputs {GATE vpwr}          outputs {GCLK}}
}

# Supply and well pins, by name, wherever a cell has them
set rails {
    VPWR  vpwr
    VPB   vpwr
    VDDL  vddl
    VGND  0
    VNB   0
}

# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------

# Largest bias step, V
set step_v 0.02

# The capacitance is read at two frequencies a decade apart. At the
# cold corner the clock inverter's output pole of dfxtp_1 lies near
# 1 MHz, where the Miller peak reads 9.0 fF against 11.8 fF at 10 kHz,
# so a sweep whose two means differ by more than the agreement share
# was taken above the pin's low-frequency limit. lsdff_1 has a slower
# node: at ss_n40C_1v60 its mean read 4.4394 fF from 1 Hz to 100 Hz,
# 4.4379 fF at 1 kHz, 4.415 fF at 10 kHz and 4.329 fF at 100 kHz (an AC
# run over those decades on the extracted netlist), so the sweep is
# read at 1 kHz and checked at 100 Hz.
set hertz     1e3
set agreement 0.005

# Liberty capacitances given both ways must agree within this share
set liberty_agreement 0.005

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

# Ports of every subcircuit in a SPICE netlist, as a dict
proc subcircuits {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    # Continuation lines join the line above
    regsub -all {\n\+} $text " " text
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            continue
        }
        set ports {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        dict set found $name $ports
    }
    return $found
}

# The level of every port of a cell: clock, open, or a level name
proc port_levels {cell entry ports} {
    global rails
    set clock   [dict get $entry clock]
    set inputs  [dict get $entry inputs]
    set outputs [dict get $entry outputs]

    foreach pin [concat $clock [dict keys $inputs] $outputs] {
        if {[lsearch -exact -nocase $ports $pin] < 0} {
            error "$cell has no pin $pin; its ports are $ports"
        }
    }

    set levels {}
    foreach port $ports {
        if {[string equal -nocase $port $clock]} {
            lappend levels $port clock
        } elseif {[set key [lsearch -inline -exact -nocase [dict keys $inputs] $port]] ne ""} {
            lappend levels $port [dict get $inputs $key]
        } elseif {[lsearch -exact -nocase $outputs $port] >= 0} {
            lappend levels $port open
        } elseif {[set key [lsearch -inline -exact -nocase [dict keys $rails] $port]] ne ""} {
            lappend levels $port [dict get $rails $key]
        } else {
            error "pin $port of $cell has no level in the bench's table"
        }
    }
    return $levels
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

proc bias_steps {vpwr} {
    global step_v
    if {$vpwr <= 0} {
        error "VPWR is $vpwr V, which leaves nothing to sweep"
    }
    expr {int(ceil($vpwr / $step_v - 1e-9))}
}

# One instance of each cell, each with its own clock source, all swept
# together. levels maps a level name to volts.
proc sweep_deck {header netlist cells entries ports levels} {
    global hertz
    set vpwr  [dict get $levels vpwr]
    set steps [bias_steps $vpwr]

    set sources {}
    set used {}
    set instances {}
    set measures {}
    set number 0
    foreach cell $cells {
        incr number
        set nodes {}
        foreach {port level} [port_levels $cell [dict get $entries $cell] [dict get $ports $cell]] {
            switch -- $level {
                clock   { lappend nodes clock$number }
                open    { lappend nodes cell${number}_[string tolower $port] }
                0       { lappend nodes 0 }
                default {
                    if {![dict exists $levels $level]} {
                        error "the bench's table holds pin $port of $cell at '$level', which is no level"
                    }
                    lappend nodes rail_$level
                    dict set used $level 1
                }
            }
        }
        lappend instances [format "Vclock%-3d clock%d 0 dc 0 ac 1" $number $number]
        lappend instances [format "Xcell%-4d %s %s" $number [join $nodes] $cell]
        lappend measures "  let farads = imag(-vclock$number#branch) / (2 * pi * real(frequency))" \
            "  let fast = farads\[1\]" \
            "  let slow = farads\[0\]" \
            "  echo \"point $number \$&const.index \$&fast \$&slow\""
    }
    foreach level [dict keys $used] {
        lappend sources [format "Vrail_%-5s rail_%s 0 %.6g" $level $level [dict get $levels $level]]
    }

    set alters {}
    for {set k 1} {$k <= $number} {incr k} {
        lappend alters "  alter vclock$k dc = \$&bias"
    }

    set step [expr {$vpwr / $steps}]
    return [string map [list \
        @HEADER@ $header @NETLIST@ $netlist @SOURCES@ [join $sources \n] \
        @INSTANCES@ [join $instances \n] @ALTERS@ [join $alters \n] \
        @MEASURES@ [join $measures \n] @STEPS@ $steps @STEP@ [format %.9g $step] \
        @SLOW@ [format %g [expr {$hertz / 10.0}]] @FAST@ [format %g $hertz]] \
{* clock_cap: small-signal clock-pin capacitance over the DC bias
* generated by benches/clock_cap.tcl
.include "@HEADER@"
.include "@NETLIST@"

@SOURCES@

@INSTANCES@

.control
set num_threads=1
let index = 0
while index <= @STEPS@
  let bias = index * @STEP@
@ALTERS@
  ac dec 1 @SLOW@ @FAST@
@MEASURES@
  destroy all
  let index = index + 1
end
.endc
.end
}]
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Returns, for each cell number, a list of {bias fast slow} in farads
# over the sweep. Every point of every cell must be printed once.
proc sweep_points {text count steps step} {
    set points [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*point\M} $line]} {
            continue
        }
        if {![regexp {^\s*point\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> number index fast slow]
                || ![string is integer -strict $index]
                || ![spice::is_number $fast] || ![spice::is_number $slow]} {
            error "unparsed sweep line '[string trim $line]'"
        }
        if {$number < 1 || $number > $count || $index < 0 || $index > $steps} {
            error "sweep line '[string trim $line]' names no point of the sweep"
        }
        if {[dict exists $points $number $index]} {
            error "point $index of cell $number is printed more than once"
        }
        dict set points $number $index [list [expr {$index * $step}] [expr {double($fast)}] [expr {double($slow)}]]
    }
    set sweeps [dict create]
    for {set number 1} {$number <= $count} {incr number} {
        set sweep {}
        for {set index 0} {$index <= $steps} {incr index} {
            if {![dict exists $points $number $index]} {
                error "ngspice printed no point $index of cell $number"
            }
            lappend sweep [dict get $points $number $index]
        }
        dict set sweeps $number $sweep
    }
    return $sweeps
}

# The mean over the bias range, trapezoidal, which is the charge over
# swing of a pin moved slowly enough to stay at its operating point
proc bias_mean {values step span} {
    if {[llength $values] < 2} {
        error "a sweep needs two points at least"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    set total [expr {$total - ([lindex $values 0] + [lindex $values end]) / 2.0}]
    expr {$total * $step / $span}
}

# Figures of one cell's sweep: mean_ff peak_ff peak_v slow_mean_ff
proc sweep_figures {cell sweep step span} {
    global agreement
    set fast {}
    set slow {}
    set peak -1
    set peak_v 0
    foreach point $sweep {
        lassign $point bias farads lower
        if {$farads <= 0 || $lower <= 0} {
            error [format "%s reads %.4g fF at %.3f V; a capacitance that is not positive comes from an unstable operating point" \
                $cell [expr {min($farads, $lower) * 1e15}] $bias]
        }
        if {$farads > $peak} {
            set peak $farads
            set peak_v $bias
        }
        lappend fast $farads
        lappend slow $lower
    }
    set mean [bias_mean $fast $step $span]
    set slow_mean [bias_mean $slow $step $span]
    if {abs($mean - $slow_mean) > $agreement * $slow_mean} {
        error [format "%s reads %.4f fF at %g Hz and %.4f fF at a tenth of it, so the sweep frequency is not low enough" \
            $cell [expr {$mean * 1e15}] $::hertz [expr {$slow_mean * 1e15}]]
    }
    dict create mean_ff [expr {$mean * 1e15}] peak_ff [expr {$peak * 1e15}] \
        peak_v $peak_v slow_mean_ff [expr {$slow_mean * 1e15}]
}

# The ports of each cell, from its subcircuit in the netlist
proc cell_ports {netlist cells} {
    set ports [subcircuits $netlist]
    set found [dict create]
    foreach cell $cells {
        set key [lsearch -inline -exact -nocase [dict keys $ports] $cell]
        if {$key eq ""} {
            error "$netlist defines no subcircuit $cell"
        }
        dict set found $cell [dict get $ports $key]
    }
    return $found
}

# Whether any pin of the cells is held at the named level
proc uses_level {cells entries ports level} {
    foreach cell $cells {
        set levels [port_levels $cell [dict get $entries $cell] [dict get $ports $cell]]
        if {$level in [dict values $levels]} {
            return 1
        }
    }
    return 0
}

# Runs the sweep of every cell in one session. Returns a dict by cell
# of its figures.
proc measure {name header netlist cells entries levels} {
    set ports [cell_ports $netlist $cells]
    set deck [sweep_deck $header $netlist $cells $entries $ports $levels]
    set text [spice::run $name $deck]

    set vpwr  [dict get $levels vpwr]
    set steps [bias_steps $vpwr]
    set step  [expr {$vpwr / $steps}]
    set sweeps [sweep_points $text [llength $cells] $steps $step]
    set figures [dict create]
    set number 0
    foreach cell $cells {
        dict set figures $cell [sweep_figures $cell [dict get $sweeps [incr number]] $step $vpwr]
    }
    return $figures
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

# Femtofarads of one unit of capacitive_load_unit
proc load_unit_ff {library path} {
    set unit [specify::attribute $library capacitive_load_unit]
    if {[llength $unit] != 2} {
        error "$path states no capacitive_load_unit"
    }
    lassign $unit scale name
    set factors {ff 1.0 pf 1e3}
    if {![spice::is_number $scale] || $scale <= 0 || ![dict exists $factors [string tolower $name]]} {
        error "$path states capacitive_load_unit ($scale, $name), which is no unit of capacitance"
    }
    expr {$scale * [dict get $factors [string tolower $name]]}
}

# Returns {femtofarads how}: the mean of rise_capacitance and
# fall_capacitance, which the characteriser writes, or capacitance
# where the pin gives neither. Where both forms are given they must
# agree, because the tools read one or the other.
proc liberty_capacitance {path cell pin} {
    global liberty_agreement
    set library [specify::parse $path]
    set unit [load_unit_ff $library $path]

    set groups [lmap group [specify::children $library cell] {
        if {[specify::named $group] ne $cell} continue
        set group
    }]
    if {[llength $groups] != 1} {
        error "$path holds [llength $groups] cells $cell, not one"
    }
    set pins [lmap group [specify::children [lindex $groups 0] pin] {
        if {[specify::named $group] ne $pin} continue
        set group
    }]
    if {[llength $pins] != 1} {
        error "$path holds [llength $pins] pins $pin in $cell, not one"
    }

    set values [dict create]
    foreach key {capacitance rise_capacitance fall_capacitance} {
        set value [specify::attribute [lindex $pins 0] $key]
        if {$value eq ""} {
            continue
        }
        if {![spice::is_number $value] || $value <= 0} {
            error "$cell/$pin in $path states $key '$value', which is no capacitance"
        }
        dict set values $key [expr {double($value) * $unit}]
    }

    set edges [llength [dict keys $values *_capacitance]]
    if {$edges == 1} {
        error "$cell/$pin in $path states only one of rise_capacitance and fall_capacitance"
    }
    if {$edges == 2} {
        set femtofarads [expr {([dict get $values rise_capacitance] + [dict get $values fall_capacitance]) / 2.0}]
        set how "mean of rise_capacitance and fall_capacitance"
        if {[dict exists $values capacitance]} {
            set stated [dict get $values capacitance]
            if {abs($stated - $femtofarads) > $liberty_agreement * $femtofarads} {
                error [format "%s/%s in %s states capacitance %.4f fF against %.4f fF as the mean of rise and fall" \
                    $cell $pin $path $stated $femtofarads]
            }
        }
    } elseif {[dict exists $values capacitance]} {
        set femtofarads [dict get $values capacitance]
        set how capacitance
    } else {
        error "$cell/$pin in $path states no capacitance"
    }
    list $femtofarads $how
}

proc error_pct {measured stated} {
    if {$stated <= 0} {
        error "a Liberty capacitance of $stated fF leaves no error to take"
    }
    expr {100.0 * abs($measured - $stated) / $stated}
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

# The cells to sweep are named on the command line, each one of the
# table above.
proc main {names} {
    global cells
    if {$names eq {}} {
        error "no cell named; the table holds [join [dict keys $cells] {, }]"
    }
    foreach cell $names {
        if {![dict exists $cells $cell]} {
            error "$cell is not in the bench's table, which holds [join [dict keys $cells] {, }]"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "a cell is named twice: $names"
    }
    set header  [spice::input header]
    set netlist [spice::input netlist]
    set corner  [spice::setting corner]
    set levels  [dict create vpwr [spice::volts vdd]]
    if {[uses_level $names $cells [cell_ports $netlist $names] vddl]} {
        dict set levels vddl [spice::volts vddl]
    }

    # The Liberty is read first, so that a missing pin fails at once
    set liberty [file join lib axlift__$corner.lib]
    set stated [dict create]
    foreach cell $names {
        dict set stated $cell [liberty_capacitance $liberty $cell [dict get $cells $cell clock]]
    }

    set figures [measure clock_cap $header $netlist $names $cells $levels]
    foreach cell $names {
        set pin [dict get $cells $cell clock]
        set values [dict get $figures $cell]
        lassign [dict get $stated $cell] liberty how
        set mean [dict get $values mean_ff]
        set error [error_pct $mean $liberty]
        puts stderr [format "clock_cap: %s %s over 0 to %g V: mean %.4f fF, peak %.3f fF at %.2f V; Liberty %.4f fF (%s); error %.2f %%" \
            $cell $pin [dict get $levels vpwr] $mean [dict get $values peak_ff] [dict get $values peak_v] \
            $liberty $how $error]
        puts [format "clock_cap_ff = %.4f" $mean]
        puts [format "liberty_ff = %.4f" $liberty]
        puts [format "error_pct = %.3f" $error]
    }
}

# Sourced by the tests, run by signoff
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $::argv} message]} {
        puts stderr "clock_cap: $message"
        exit 1
    }
}
