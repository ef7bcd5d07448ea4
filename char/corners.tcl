# ------------------------------------------------------------------
# corners.tcl: corners read from the locked limits file
# ------------------------------------------------------------------

namespace eval char::corners {
    variable processes {tt ss ff sf fs}
    variable required  {name process vdd temp}
    variable optional  {params}
    variable number    {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # The decks load this kit's models, so the limits must name it
    variable kit sky130
}

# ------------------------------------------------------------------
# TOML subset
# ------------------------------------------------------------------

# The reader takes exactly the forms that the limits file uses: tables
# of tables, bare keys, strings, numbers and one-line inline tables of
# these. Anything else stops it, so that a change to the locked file is
# never half read.
proc char::corners::parse {text path} {
    set sections [list [list "" [dict create] 0]]
    set count 0
    foreach line [split $text \n] {
        incr count
        set where "$path:$count"
        set body [strip_comment $line $where]
        if {$body eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_][A-Za-z0-9_-]*)\s*\]\]$} $body -> header]} {
            lappend sections [list $header [dict create] $count]
            continue
        }
        if {[string index $body 0] eq "\["} {
            error "$where: only \[\[table\]\] headers are read, not '$body'"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(.*)$} $body -> key text]} {
            error "$where: unparsed line '$body'"
        }
        set value [scalar_or_table $text $where]
        set last [lindex $sections end]
        set fields [lindex $last 1]
        if {[dict exists $fields $key]} {
            error "$where: $key is given twice"
        }
        dict set fields $key $value
        lset sections end 1 $fields
    }
    return $sections
}

proc char::corners::strip_comment {line where} {
    set inside 0
    set length [string length $line]
    for {set at 0} {$at < $length} {incr at} {
        set char [string index $line $at]
        if {$char eq "\""} {
            set inside [expr {!$inside}]
        } elseif {$char eq "#" && !$inside} {
            return [string trim [string range $line 0 [expr {$at - 1}]]]
        }
    }
    if {$inside} {
        error "$where: a string is not closed"
    }
    return [string trim $line]
}

proc char::corners::scalar_or_table {text where} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        if {[string trim $inner] eq ""} {
            return [list table $table]
        }
        foreach part [split $inner ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_-]*)\s*=\s*(.*?)\s*$} $part -> key value]} {
                error "$where: unparsed inline table entry '[string trim $part]'"
            }
            if {[dict exists $table $key]} {
                error "$where: $key is given twice"
            }
            dict set table $key [scalar $value $where]
        }
        return [list table $table]
    }
    return [scalar $text $where]
}

proc char::corners::scalar {text where} {
    variable number
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return [list string $string]
    }
    if {[regexp $number $text] && abs(double($text)) < 1e300} {
        return [list number [expr {double($text)}]]
    }
    error "$where: '$text' is no string or number"
}

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

# Returns a dict of corners by name, each {name process vdd temp params}
# with params a dict of numbers.
proc char::corners::read {path} {
    variable processes
    variable required
    variable optional
    variable kit
    if {![file isfile $path]} {
        error "limits file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set sections [parse $text $path]
    set top [lindex $sections 0 1]
    if {![dict exists $top kit] || [dict get $top kit] ne [list string $kit]} {
        set named [expr {[dict exists $top kit] ? [lindex [dict get $top kit] 1] : "none"}]
        error "$path names kit $named, and the characteriser loads the models of $kit"
    }

    set corners [dict create]
    foreach section $sections {
        lassign $section header fields line
        if {$header ne "corner"} {
            continue
        }
        set where "$path:$line"
        foreach key [dict keys $fields] {
            if {$key ni $required && $key ni $optional} {
                error "$where: \[\[corner\]\] key $key is not read by the characteriser"
            }
        }
        foreach key $required {
            if {![dict exists $fields $key]} {
                error "$where: \[\[corner\]\] has no $key"
            }
        }
        set corner [dict create]
        foreach {key kind} {name string process string vdd number temp number} {
            lassign [dict get $fields $key] found value
            if {$found ne $kind} {
                error "$where: corner $key must be a $kind"
            }
            dict set corner $key $value
        }
        set name [dict get $corner name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$where: corner name '$name' is not a plain word"
        }
        if {[dict get $corner process] ni $processes} {
            error "$where: corner $name has process '[dict get $corner process]', not one of $processes"
        }
        if {[dict get $corner vdd] <= 0} {
            error "$where: corner $name has vdd [dict get $corner vdd], which is not above 0 V"
        }
        set params [dict create]
        if {[dict exists $fields params]} {
            lassign [dict get $fields params] found table
            if {$found ne "table"} {
                error "$where: params of corner $name must be an inline table"
            }
            dict for {key entry} $table {
                lassign $entry kind value
                if {$kind ne "number"} {
                    error "$where: parameter $key of corner $name is no number"
                }
                dict set params $key $value
            }
        }
        dict set corner params $params
        if {[dict exists $corners $name]} {
            error "$where: corner $name is given twice"
        }
        dict set corners $name $corner
    }
    if {[dict size $corners] == 0} {
        error "$path holds no \[\[corner\]\]"
    }
    return $corners
}

proc char::corners::corner {path name} {
    set corners [read $path]
    if {![dict exists $corners $name]} {
        error "$path has no corner $name (it has [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# A corner parameter, or a number written as such
proc char::corners::volts {corner what} {
    variable number
    if {$what eq "vdd"} {
        return [dict get $corner vdd]
    }
    if {[regexp $number $what]} {
        return [expr {double($what)}]
    }
    if {![dict exists $corner params $what]} {
        error "corner [dict get $corner name] gives no $what"
    }
    return [dict get $corner params $what]
}
