# ------------------------------------------------------------------
# attributes.test: Liberty attributes that OpenSTA and OpenROAD read
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty [file join $root lib axlift__tt_025C_1v80.lib]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] attributes-[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Probe
# ------------------------------------------------------------------

# Each attribute is given a value that breaks its syntax, in a copy of
# the committed tt Liberty. A tool that reads the attribute warns while
# reading the copy; one that ignores it stays silent.
set edits {
    is_level_shifter          {{is_level_shifter : true;}          {is_level_shifter : maybe;}}
    level_shifter_type        {{level_shifter_type : LH;}          {level_shifter_type : XY;}}
    input_voltage_range       {{input_voltage_range (1, 1.8);}     {input_voltage_range (high, low);}}
    output_voltage_range      {{output_voltage_range (1.6, 1.8);}  {output_voltage_range (high, low);}}
    level_shifter_data_pin    {{level_shifter_data_pin : true;}    {level_shifter_data_pin : maybe;}}
    level_shifter_enable_pin  {{level_shifter_enable_pin : true;}  {level_shifter_enable_pin : maybe;}}
    input_signal_level        {{input_signal_level : "VDDL";}      {input_signal_level : "NOSUCH";}}
    is_isolation_cell         {{is_isolation_cell : true;}         {is_isolation_cell : maybe;}}
    isolation_cell_enable_pin {{isolation_cell_enable_pin : true;} {isolation_cell_enable_pin : maybe;}}
    isolation_cell_data_pin   {{isolation_cell_data_pin : true;}   {isolation_cell_data_pin : maybe;}}
    power_down_function       {{power_down_function : "!VPWR + VGND";} {power_down_function : "!NOSUCH + + )";}}
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Lines of the tool's output that warn or complain
proc complaints {tool path} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
    set script [writeText [file join $::scratch read[incr ::runCount].tcl] "read_liberty $path\nexit\n"]
    set status [catch {exec $tool -no_init -no_splash -exit $script 2>@1} output]
    if {$status && ![regexp -nocase {warning|error} $output]} {
        error "$tool failed without a message: $output"
    }
    lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}
}

# 1 where the tool warns about the broken attribute, 0 where it stays
# silent. A warning about something else fails.
proc reads {tool attribute} {
    lassign [dict get $::edits $attribute] old new
    set text [readText $::liberty]
    if {[string first $old $text] < 0} {
        error "the Liberty holds no '$old'"
    }
    set path [writeText [file join $::scratch probe[incr ::runCount].lib] [string map [list $old $new] $text]]
    set lines [complaints $tool $path]
    if {![llength $lines]} {
        return 0
    }
    foreach line $lines {
        if {![regexp "\\m$attribute\\M" $line]} {
            error "$tool: $line"
        }
    }
    return 1
}

# ------------------------------------------------------------------
# Attributes
# ------------------------------------------------------------------

foreach tool {sta openroad} {
    test attributes-$tool-clean "$tool reads the committed Liberty without a warning" -body {
        complaints $tool $liberty
    } -result {}

    test attributes-$tool "$tool reads the level-shifter and isolation attributes, and no others" -body {
        set found {}
        foreach attribute [dict keys $edits] {
            lappend found $attribute [reads $tool $attribute]
        }
        join $found \n
    } -result [join {
        is_level_shifter 1
        level_shifter_type 1
        input_voltage_range 0
        output_voltage_range 0
        level_shifter_data_pin 1
        level_shifter_enable_pin 0
        input_signal_level 0
        is_isolation_cell 1
        isolation_cell_enable_pin 1
        isolation_cell_data_pin 1
        power_down_function 0
    } \n]
}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

test attributes-bad-1 {an edit that finds nothing to break fails} -setup {
    dict set edits absent_attribute {{absent_attribute : true;} {absent_attribute : maybe;}}
} -body {
    reads sta absent_attribute
} -cleanup {
    dict unset edits absent_attribute
} -returnCodes error -result {the Liberty holds no 'absent_attribute : true;'}

test attributes-bad-2 {a missing tool fails} -body {
    complaints sta_absent $liberty
} -returnCodes error -result {sta_absent is not on PATH}

test attributes-bad-3 {a warning about another attribute fails the probe} -body {
    set saved $liberty
    set liberty [writeText [file join $scratch other.lib] \
        [string map {{is_isolation_cell : true;} {is_isolation_cell : maybe;}} [readText $saved]]]
    try {
        reads sta is_level_shifter
    } finally {
        set liberty $saved
    }
} -returnCodes error -match glob -result {sta: *is_isolation_cell attribute is not boolean.}

file delete -force $scratch
cleanupTests
