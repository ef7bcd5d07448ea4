#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# blackbox.tcl: blackbox modules from the models' port lists
# ------------------------------------------------------------------

# Run from the project root:
#   tclsh verilog/blackbox.tcl ?-source DIR? ?-out FILE? CELL ...

namespace eval blackbox {
    variable defaults {
        -source verilog
        -out    build/blackbox/axlift__blackbox.v
    }
    variable generator verilog/blackbox.tcl
    variable guard     USE_POWER_PINS
}

# ------------------------------------------------------------------
# Model reader
# ------------------------------------------------------------------

# Tokens as {text region line}. The region is top outside the guard,
# power in its ifdef branch and plain in its else branch. Lines under
# `ifndef YOSYS, the pulse widths of a specify block that Yosys cannot
# read, are dropped as Yosys drops them.
proc blackbox::tokens {text path} {
    variable guard
    set tokens {}
    set region top
    set hidden 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string first /* $line] >= 0} {
            error "$path:$number: block comments are not read"
        }
        regsub {//.*$} $line {} line
        set line [string trim $line]
        if {[regexp {^`(\w+)\s*(.*)$} $line -> directive rest]} {
            if {$hidden} {
                if {$directive ne "endif"} {
                    error "$path:$number: `$directive inside `ifndef YOSYS is not read"
                }
                set hidden 0
                continue
            }
            if {$directive eq "ifndef" && $rest eq "YOSYS"} {
                set hidden 1
                continue
            }
            switch -- $directive {
                ifdef {
                    if {$rest ne $guard || $region ne "top"} {
                        error "$path:$number: only one level of `ifdef $guard is read"
                    }
                    set region power
                }
                else {
                    if {$region ne "power"} {
                        error "$path:$number: `else outside `ifdef $guard"
                    }
                    set region plain
                }
                endif {
                    if {$region eq "top"} {
                        error "$path:$number: `endif without `ifdef"
                    }
                    set region top
                }
                ifndef - elsif - define - undef - include {
                    error "$path:$number: `$directive is not read"
                }
                default {}
            }
            continue
        }
        if {$hidden} {
            continue
        }
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|[0-9][^\s;,()]*|\(\*|\*\)|\S} $line] {
            lappend tokens [list $token $region $number]
        }
    }
    if {$hidden} {
        error "$path: `ifndef YOSYS is never closed"
    }
    if {$region ne "top"} {
        error "$path: `ifdef $guard is never closed"
    }
    return $tokens
}

# Returns a dict: signals {name direction ...}, power {name direction
# ...}, supplies {name supply0|supply1 ...}, each in port order
proc blackbox::ports {text path cell} {
    variable guard
    set tokens [tokens $text $path]
    set modules [lsearch -all -index 0 -exact $tokens module]
    if {[llength $modules] != 1} {
        error "$path holds [llength $modules] modules, not one"
    }
    set position [lindex $modules 0]
    lassign [lindex $tokens [incr position]] name -> line
    if {$name ne $cell} {
        error "$path:$line: the module is $name, not $cell"
    }
    if {[lindex $tokens [incr position] 0] ne "("} {
        error "$path:$line: module $cell has no port list"
    }

    # Port list
    set order {}
    set regions [dict create]
    set expectName 1
    while {1} {
        lassign [lindex $tokens [incr position]] token region line
        if {$token eq ""} {
            error "$path: the port list of $cell never ends"
        }
        if {$token eq ")"} {
            break
        }
        if {$token eq ","} {
            if {$expectName} {
                error "$path:$line: empty port in the list of $cell"
            }
            set expectName 1
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token] || !$expectName} {
            error "$path:$line: unexpected '$token' in the port list of $cell"
        }
        if {$region eq "plain"} {
            error "$path:$line: port $token is listed only without $guard"
        }
        if {[dict exists $regions $token]} {
            error "$path:$line: port $token is listed twice"
        }
        lappend order $token
        dict set regions $token $region
        set expectName 0
    }
    if {[lindex $tokens [incr position] 0] ne ";"} {
        error "$path:$line: expected ';' after the port list of $cell"
    }
    if {![llength $order]} {
        error "$path: module $cell has no ports"
    }

    # Declarations, a statement at a time, up to endmodule
    set directions [dict create top {} power {} plain {}]
    set statement {}
    set ended 0
    while {[incr position] < [llength $tokens]} {
        set entry [lindex $tokens $position]
        set token [lindex $entry 0]
        if {$token in {endmodule specify endspecify}} {
            set statement {}
            if {$token eq "endmodule"} {
                set ended 1
                break
            }
            continue
        }
        if {$token ne ";"} {
            lappend statement $entry
            continue
        }
        declare $statement $path $cell directions
        set statement {}
    }
    if {!$ended} {
        error "$path: module $cell has no endmodule"
    }

    set result [dict create signals {} power {} supplies {}]
    foreach port $order {
        set region [dict get $regions $port]
        set declared [dict get $directions $region]
        if {![dict exists $declared $port]} {
            set where [expr {$region eq "top" ? "" : " under $guard"}]
            error "$path: port $port of $cell has no direction$where"
        }
        set kind [dict get $declared $port]
        if {$kind ni {input output inout}} {
            error "$path: port $port of $cell is declared $kind, not as a port"
        }
        if {$region eq "top"} {
            dict set result signals $port $kind
            continue
        }
        dict set result power $port $kind
        set plain [dict get $directions plain]
        if {![dict exists $plain $port] || [dict get $plain $port] ni {supply0 supply1}} {
            error "$path: supply $port of $cell is neither supply0 nor supply1 without $guard"
        }
        dict set result supplies $port [dict get $plain $port]
    }
    dict for {region declared} $directions {
        dict for {name kind} $declared {
            if {$kind in {input output inout} && ![dict exists $regions $name]} {
                error "$path: $kind $name of $cell is no port"
            }
            if {$kind in {input output inout} && [dict get $regions $name] ne $region} {
                error "$path: $kind $name of $cell is declared in another branch than its port"
            }
        }
    }
    return $result
}

# Records the names of one port or supply declaration
proc blackbox::declare {statement path cell directionsName} {
    variable guard
    upvar 1 $directionsName directions
    if {![llength $statement]} {
        return
    }
    lassign [lindex $statement 0] kind region line
    if {$kind ni {input output inout supply0 supply1}} {
        return
    }
    # A net type may follow the direction, as in output reg Q of a
    # sequential model; the blackbox declares the port alone
    set names {}
    set expectName 1
    set rest [lrange $statement 1 end]
    if {$kind in {input output inout} && [lindex $rest 0 0] in {wire reg logic}} {
        if {[lindex $rest 0 0] ne "wire" && $kind ne "output"} {
            error "$path:$line: $kind [lindex $rest 0 0] of $cell is not read; only an output is a reg"
        }
        set rest [lrange $rest 1 end]
    }
    foreach entry $rest {
        lassign $entry token tokenRegion tokenLine
        if {$tokenRegion ne $region} {
            error "$path:$tokenLine: a declaration of $cell spans a branch of `ifdef $guard"
        }
        if {$token eq ","} {
            set expectName 1
        } elseif {$expectName && [regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token] && $token ni {wire reg logic}} {
            lappend names $token
            set expectName 0
        } else {
            error "$path:$tokenLine: '$token' in a $kind declaration of $cell is not read (one bit, plain names)"
        }
    }
    if {![llength $names] || $expectName} {
        error "$path:$line: a $kind declaration of $cell names no port"
    }
    foreach name $names {
        if {[dict exists $directions $region $name]} {
            error "$path:$line: $name of $cell is declared twice"
        }
        dict set directions $region $name $kind
    }
}

# ------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------

# Port names one a line, commas between
proc blackbox::listed {ports} {
    set lines {}
    set last [expr {[llength $ports] - 1}]
    set k 0
    foreach port $ports {
        lappend lines "    $port[expr {$k < $last ? "," : ""}]"
        incr k
    }
    return $lines
}

proc blackbox::module {cell ports} {
    variable guard
    set power [dict keys [dict get $ports power]]

    set lines [list "(* blackbox *)" "module $cell ("]
    lappend lines {*}[listed [dict keys [dict get $ports signals]]]
    if {[llength $power]} {
        lappend lines "`ifdef $guard" "    ," {*}[listed $power] "`endif"
    }
    lappend lines ");" ""

    dict for {port direction} [dict get $ports signals] {
        lappend lines [format "    %-6s %s;" $direction $port]
    }
    if {[llength $power]} {
        lappend lines "" "`ifdef $guard"
        dict for {port direction} [dict get $ports power] {
            lappend lines [format "    %-6s %s;" $direction $port]
        }
        lappend lines "`else"
        dict for {port supply} [dict get $ports supplies] {
            lappend lines "    $supply $port;"
        }
        lappend lines "`endif"
    }
    lappend lines "" "endmodule"
    join $lines \n
}

proc blackbox::file_text {out sources modules} {
    variable generator
    set name [file tail $out]
    set text [join [list \
        "// ------------------------------------------------------------------" \
        "// $name: blackbox modules of the axlift cells" \
        "// ------------------------------------------------------------------" \
        "// generated by $generator from the port lists of" \
        "// [join $sources {, }]" \
        "" \
        "`timescale 1ns / 1ps" \
        "`default_nettype none" \
        ""] \n]
    append text \n [join $modules "\n\n"] \n
    append text "\n`default_nettype wire\n"
}

# ------------------------------------------------------------------
# Yosys check
# ------------------------------------------------------------------

proc blackbox::check {path name} {
    variable guard
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH, so the blackbox file cannot be checked"
    }
    foreach defines [list {} -D$guard] {
        set script "read_verilog $defines -lib $path"
        if {[catch {exec yosys -q -p $script 2>@1} message]} {
            set mode [expr {$defines eq "" ? "without" : "with"}]
            error "yosys refuses $name $mode $guard:\n$message"
        }
    }
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

proc blackbox::options {argv} {
    variable defaults
    set options $defaults
    set cells {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {[dict exists $defaults $word]} {
            if {$k + 1 >= [llength $argv]} {
                error "$word needs a value"
            }
            dict set options $word [lindex $argv [incr k]]
        } elseif {[string match -* $word]} {
            error "unknown option $word; usage: tclsh verilog/blackbox.tcl ?-source DIR? ?-out FILE? CELL ..."
        } elseif {![regexp {^[A-Za-z0-9_]+$} $word]} {
            error "'$word' is not a plain cell name"
        } elseif {$word in $cells} {
            error "cell $word is named twice"
        } else {
            lappend cells $word
        }
    }
    list $options $cells
}

proc blackbox::main {argv} {
    lassign [options $argv] options cells
    set source [dict get $options -source]
    set out    [dict get $options -out]

    # A failed run leaves no file behind, so a stale one is never
    # taken for a fresh build
    file delete $out
    if {![llength $cells]} {
        error "no cell named; usage: tclsh verilog/blackbox.tcl ?-source DIR? ?-out FILE? CELL ..."
    }

    set sources {}
    set modules {}
    foreach cell $cells {
        set path [file join $source $cell.v]
        if {![file isfile $path]} {
            error "cell $cell has no model $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        lappend sources $path
        lappend modules [module $cell [ports $text $path $cell]]
    }

    file mkdir [file dirname $out]
    set partial $out.[pid]
    set channel [open $partial w]
    puts -nonewline $channel [file_text $out $sources $modules]
    close $channel
    try {
        check $partial $out
    } on error {message options} {
        file delete $partial
        return -options $options $message
    }
    file rename -force $partial $out
    puts "blackbox.tcl: wrote $out"
}

# Sourced by the tests, run by make
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {blackbox::main $::argv} message]} {
        puts stderr "blackbox.tcl: $message"
        exit 1
    }
}
