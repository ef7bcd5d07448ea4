# ------------------------------------------------------------------
# spice.tcl: ngspice runs and figures for the Tcl benches
# ------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval spice {
    # Share of VPWR within which an output counts as at its rail
    variable band 0.1

    # The lines that void a run, and the form of a number, are the
    # characteriser's, so that both read ngspice alike.
    variable faults    $::char::ngspice::faults
    variable number    $::char::ngspice::number
    variable leak_gmin $::char::ngspice::leak_gmin
}

# ------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------

proc spice::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || [string trim $::env($key)] eq ""} {
        error "$key is not set"
    }
    return $::env($key)
}

proc spice::volts {name} {
    set value [string trim [setting $name]]
    if {![is_number $value]} {
        error "SIGNOFF_[string toupper $name] is '$value', which is no number of volts"
    }
    return [expr {double($value)}]
}

proc spice::input {name} {
    set path [setting $name]
    if {![file isfile $path] || ![file readable $path]} {
        error "SIGNOFF_[string toupper $name] names $path, which is no readable file"
    }
    return [file normalize $path]
}

proc spice::folder {} {
    set path [setting dir]
    if {![file isdirectory $path] || ![file writable $path]} {
        error "SIGNOFF_DIR names $path, which is no writable folder"
    }
    return [file normalize $path]
}

# Decimal and finite only: ngspice writes nan or inf where a measure
# found nothing, and Tcl would read 1e400 as Inf.
proc spice::is_number {value} {
    variable number
    expr {[regexp $number $value] && abs(double($value)) < 1e300}
}

# ------------------------------------------------------------------
# Rail tests
# ------------------------------------------------------------------

proc spice::at_rail {level rail vpwr} {
    variable band
    expr {abs($level - $rail) <= $band * $vpwr}
}

# ------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------

# Writes NAME.sp into the run folder, runs ngspice in batch mode there
# and returns what it printed. Any error line voids the run.
proc spice::run {name deck} {
    variable faults
    set folder [folder]
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set errors [file join $folder $name.err]

    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $path > $log 2> $errors} message options]
    } finally {
        cd $here
    }

    set text [char::ngspice::read_text $log]
    append text \n [char::ngspice::read_text $errors]
    foreach line [split $text \n] {
        foreach pattern $faults {
            if {[regexp -- $pattern $line]} {
                error "ngspice: [string trim $line] (see $log)"
            }
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2] (see $log)"
        }
        error "ngspice did not run: $message"
    }
    return $text
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Returns a dict of every name in names, from lines "name = number".
# A line that starts with one of the names must hold exactly that form.
proc spice::figures {text names} {
    set wanted [lmap name $names {string tolower $name}]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)(.*)$} $line -> name rest]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $wanted} {
            continue
        }
        if {![regexp {^\s*=\s*(\S+)\s*$} $rest -> value] || ![is_number $value]} {
            error "unparsed figure line '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            error "$name is printed more than once"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "ngspice printed no line '$name = number'"
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Step convergence
# ------------------------------------------------------------------

# A figure of a run agrees with the same figure at a five times smaller
# step when the two lie within the share tolerance of the finer one, or
# within floor of each other where both are near zero.
proc spice::agree {name coarse fine tolerance {floor 0}} {
    foreach value [list $coarse $fine $tolerance $floor] {
        if {![is_number $value]} {
            error "$name: '$value' is no number"
        }
    }
    set distance [expr {abs($coarse - $fine)}]
    if {$distance > $tolerance * abs($fine) && $distance > $floor} {
        error [format "%s is %g at the bench's step and %g at a five times smaller one" \
            $name $coarse $fine]
    }
    return 1
}
