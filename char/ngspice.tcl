# ------------------------------------------------------------------
# ngspice.tcl: one batch session and the values it echoes
# ------------------------------------------------------------------

namespace eval char::ngspice {
    # Lines that void a session. A failed measure is among them, because
    # echo then prints an empty value or a stale one.
    variable faults {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*[Ee]rror:}
        {[Ff]ailed!\s*$}
        {Timestep too small}
        {simulation\(s\) aborted}
        {[Ww]arning from checkvalid}
        {no such (vector|variable)}
        {Could not find|Unable to open|[Cc]an't open|[Cc]annot open}
        {is not a valid .* line}
        {Too (few|many) parameters}
        {[Uu]ndefined parameter}
        {[Uu]nknown (subckt|model|device)}
    }

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Leakage and quiescent currents. The default gmin of 1e-12 S across
    # every junction would pass as leakage at the cold corner, where the
    # devices leak far less.
    variable leak_gmin 1e-15

    # ngspice reads this from the folder that it starts in
    variable init {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
    }
}

# ------------------------------------------------------------------
# Session
# ------------------------------------------------------------------

# Writes the deck into folder, runs ngspice -b there and returns its
# output. Any line that voids the run, or a failed exit, is an error.
proc char::ngspice::run {folder name deck} {
    variable faults
    variable init
    file mkdir $folder
    set path [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    write_text $path $deck
    write_text [file join $folder .spiceinit] "[join [lmap line [split [string trim $init] \n] {string trim $line}] \n]\n"

    # auto_execok keeps what it found, whatever PATH is now
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    # stderr goes to a file of its own: its notes (gmin stepping, say)
    # would otherwise land inside the echoed lines of stdout.
    set errors [file join $folder $name.err]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message options]
    } finally {
        cd $here
    }

    set text [read_text $log]
    foreach path [list $log $errors] {
        set count 0
        foreach line [split [read_text $path] \n] {
            incr count
            foreach pattern $faults {
                if {[regexp -- $pattern $line]} {
                    error "ngspice: [string trim $line] ($path:$count)"
                }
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

proc char::ngspice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc char::ngspice::read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------

# Reads "@ run name value" lines into {run {name value ...}}. Every name
# that wanted lists for a run must be there once with a finite number.
proc char::ngspice::values {text wanted} {
    variable number
    set found [dict create]
    if {![regexp -line {^\s*@} $text]} {
        error "ngspice printed none of the values asked for"
    }
    foreach line [split $text \n] {
        if {![string match "@*" [string trimleft $line]]} {
            continue
        }
        if {![regexp {^\s*@\s+(\S+)\s+(\S+)\s*(\S*)\s*$} $line -> run name value]} {
            error "unparsed ngspice line '[string trim $line]'"
        }
        if {![dict exists $wanted $run] || $name ni [dict get $wanted $run]} {
            error "ngspice printed $name for run $run, which was not asked for"
        }
        if {$value eq ""} {
            error "ngspice printed no value of $name in run $run"
        }
        if {![regexp $number $value] || abs(double($value)) >= 1e300} {
            error "ngspice printed '$value' for $name in run $run, which is no finite number"
        }
        if {[dict exists $found $run $name]} {
            error "ngspice printed $name of run $run twice"
        }
        dict set found $run $name [expr {double($value)}]
    }
    dict for {run names} $wanted {
        foreach name $names {
            if {![dict exists $found $run $name]} {
                error "ngspice printed no $name for run $run"
            }
        }
    }
    return $found
}
