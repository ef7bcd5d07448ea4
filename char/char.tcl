# ------------------------------------------------------------------
# char.tcl: characterises one cell at one corner
# ------------------------------------------------------------------

set char_folder [file dirname [file normalize [info script]]]
foreach part {corners logic cells deck ngspice tables flop floptables gate gatetables files} {
    source [file join $char_folder $part.tcl]
}

namespace eval char {
    variable root [file dirname $::char_folder]
}

# ------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------

proc char::limits_file {} {
    variable root
    file join $root signoff axlift.limits.toml
}

proc char::models_file {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "device models $path do not exist"
    }
    return $path
}

proc char::netlist_file {name} {
    variable root
    set path [file join $root build extracted $name.spice]
    if {![file isfile $path]} {
        error "$path does not exist; run signoff extract first"
    }
    return $path
}

proc char::result_folder {name corner_name} {
    variable root
    file join $root build char $name $corner_name
}

# ------------------------------------------------------------------
# Session
# ------------------------------------------------------------------

# Runs every measure of a cell in one ngspice session in folder and
# returns the result
proc char::session {name corner entry netlist models folder slews loads} {
    if {[is_flop $entry]} {
        return [flop::session $name $corner $entry $netlist $models $folder $slews $loads]
    }
    if {[is_gate $entry]} {
        return [gate::session $name $corner $entry $netlist $models $folder $slews $loads]
    }
    set plan [plan $name $entry $corner $slews $loads]
    set wanted [dict create]
    foreach run $plan {
        dict set wanted [dict get $run id] [lindex [measures $entry $corner $run] 1]
    }
    set text [ngspice::run $folder char [deck $name $entry $corner $plan $netlist $models]]
    set values [ngspice::values $text $wanted]
    assemble $name $entry $corner $plan $values $slews $loads
}

proc char::characterise {name corner_name} {
    variable slews
    variable loads
    set corner [corners::corner [limits_file] $corner_name]
    set entry [entry $name]
    set folder [result_folder $name $corner_name]
    set target [file join $folder result.tcl]

    # A failed session leaves no result behind to be taken for this one
    file delete -force $target
    set result [session $name $corner $entry [netlist_file $name] [models_file] $folder $slews $loads]
    write_atomic $target [result_text $result]
    return $target
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh char/char.tcl CELL CORNER"
        exit 2
    }
    if {[catch {char::characterise {*}$::argv} message]} {
        puts stderr "char: [lindex $::argv 0] [lindex $::argv 1]: $message"
        exit 1
    }
    puts "char: wrote $message"
}
