# ------------------------------------------------------------------
# blackbox.test: blackbox modules for Yosys from the models
# ------------------------------------------------------------------

package require tcltest 2
package require json
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set script    [file join $root verilog blackbox.tcl]
set committed [file join $root verilog axlift__blackbox.v]
set cases     [file join $root tests cases blackbox]
set scratch   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] blackbox-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root char cells.tcl]
set cells $char::library

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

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

proc folder {} {
    set path [file join $::scratch run[incr ::runCount]]
    file mkdir $path
    return $path
}

# Runs the generator from the project root and returns its status and
# merged output
proc generate {args} {
    set here [pwd]
    cd $::root
    try {
        set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

# Generates from the committed models into a fresh file; a failed run
# errors
proc generated {} {
    set out [file join [folder] axlift__blackbox.v]
    lassign [generate -out $out {*}$::cells] status output
    if {$status} {
        error $output
    }
    return $out
}

# A source folder of the committed models, with one model edited
proc edited {cell map} {
    set source [folder]
    foreach name $::cells {
        file copy [file join $::root verilog $name.v] $source
    }
    set path [file join $source $cell.v]
    set text [readText $path]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the edit changed nothing in $cell"
    }
    writeText $path $changed
    return $source
}

# A failed run with a stale file at its out path, as
# {status message file-left}
proc refused {args} {
    set out [file join [folder] axlift__blackbox.v]
    writeText $out "// stale\n"
    lassign [generate -out $out {*}$args] status output
    list $status $output [file exists $out]
}

# Yosys reads files and returns what it wrote as JSON, as a dict
proc yosys {defines script} {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set json [file join $::scratch yosys[incr ::runCount].json]
    exec yosys -q -p "$script; write_json $json" 2>@1
    json::json2dict [readText $json]
}

# Ports of each module in order, as {module {port direction ...} ...}
# with the modules sorted by name, since Yosys writes them so
proc ports {design} {
    set result {}
    dict for {module body} [dict get $design modules] {
        set ports {}
        dict for {port fields} [dict get $body ports] {
            lappend ports $port [dict get $fields direction]
        }
        lappend result [list $module $ports]
    }
    concat {*}[lsort -index 0 $result]
}

# Every line that Yosys printed as a warning or an error
proc complaints {script} {
    set log [file join $::scratch yosys[incr ::runCount].log]
    catch {exec yosys -p $script > $log 2>@1}
    lsearch -all -inline -regexp [split [readText $log] \n] {(?i)warning|error}
}

# ------------------------------------------------------------------
# What Yosys reads
# ------------------------------------------------------------------

foreach {name defines} {plain {} power -DUSE_POWER_PINS} {
    test blackbox-read-$name "yosys reads the committed file ($name) without a word" -body {
        complaints "read_verilog $defines -lib $committed"
    } -result {}

    test blackbox-modules-$name "every built cell is a blackbox module of the file ($name)" -body {
        set design [yosys $defines "read_verilog $defines -lib $committed"]
        set found {}
        dict for {module body} [dict get $design modules] {
            lappend found $module [expr {[dict exists $body attributes blackbox]
                && [dict get $body attributes blackbox] != 0}]
        }
        expr {[lsort -stride 2 $found] eq [lsort -stride 2 [concat {*}[lmap cell $cells {list $cell 1}]]]}
    } -result 1

    # Yosys reads the models themselves only with -specify
    test blackbox-ports-$name "the ports of each module are those of its model ($name)" -body {
        set blackbox [ports [yosys $defines "read_verilog $defines -lib [generated]"]]
        set models [lmap cell $cells {file join $root verilog $cell.v}]
        set models [ports [yosys $defines "read_verilog $defines -specify -lib [join $models]"]]
        expr {$blackbox eq $models ? "equal" : "blackbox $blackbox\nmodels $models"}
    } -result equal

    test blackbox-user-$name "a user's netlist of the cells passes hierarchy -check ($name)" -body {
        complaints "read_verilog $defines -lib $committed; read_verilog $defines [file join $cases user.v]; hierarchy -check -top user"
    } -result {}
}

test blackbox-user-mismatch {power pins against the plain file fail hierarchy -check} -body {
    complaints "read_verilog -lib $committed; read_verilog -DUSE_POWER_PINS [file join $cases user.v]; hierarchy -check -top user"
} -match glob -result {*does not have a port named*}

test blackbox-ports-lsiso {lsiso_1 keeps its port order, supplies last} -body {
    dict get [ports [yosys -DUSE_POWER_PINS "read_verilog -DUSE_POWER_PINS -lib [generated]"]] axlift_lsiso_1
} -result {X output A input SLEEP input VDDL input VPWR input VGND input}

# The clock gate is read whether or not the library lists it yet
proc clockGate {} {
    set out [file join [folder] axlift__blackbox.v]
    lassign [generate -out $out axlift_icgiso_1] status output
    if {$status} {
        error $output
    }
    return $out
}

test blackbox-ports-icgiso {icgiso_1 keeps its port order, wells last under power pins} -body {
    set out [clockGate]
    list [dict get [ports [yosys {} "read_verilog -lib $out"]] axlift_icgiso_1] \
         [dict get [ports [yosys -DUSE_POWER_PINS "read_verilog -DUSE_POWER_PINS -lib $out"]] axlift_icgiso_1]
} -result {{GCLK output CLK input GATE input SLEEP input} {GCLK output CLK input GATE input SLEEP input VPWR input VGND input VPB input VNB input}}

test blackbox-icgiso-model {the blackbox of icgiso_1 has the ports that Yosys reads from its model} -body {
    set model [file join $root verilog axlift_icgiso_1.v]
    lmap defines {{} -DUSE_POWER_PINS} {
        expr {[ports [yosys $defines "read_verilog $defines -lib [clockGate]"]]
            eq [ports [yosys $defines "read_verilog $defines -specify -lib $model"]]}
    }
} -result {1 1}

test blackbox-supplies-icgiso {without power pins the supplies and wells of icgiso_1 are tied} -body {
    regexp {module axlift_icgiso_1 .*?`else\n(.*?)`endif} [readText [clockGate]] -> tied
    string trim $tied
} -result "supply1 VPWR;\n    supply0 VGND;\n    supply1 VPB;\n    supply0 VNB;"

test blackbox-text {the file names its generator and holds no specify block} -body {
    set text [readText [generated]]
    list [regexp -line {^// generated by verilog/blackbox.tcl from the port lists of$} $text] \
         [regexp {specify} $text] \
         [regexp -all -line {^\(\* blackbox \*\)$} $text]
} -result [list 1 0 [llength $cells]]

test blackbox-supplies {without power pins the supplies are tied as in the models} -body {
    set text [readText [generated]]
    regexp {module axlift_lsiso_1 .*?`else\n(.*?)`endif} $text -> tied
    string trim $tied
} -result "supply1 VDDL;\n    supply1 VPWR;\n    supply0 VGND;"

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

test blackbox-bad-1 {a missing model fails and leaves no file} -body {
    refused -source [folder] axlift_lslh_1
} -match glob -result {1 {blackbox.tcl: cell axlift_lslh_1 has no model */axlift_lslh_1.v} 0}

test blackbox-bad-2 {a cell named once more than it has models fails} -body {
    refused {*}$cells axlift_absent_1
} -match glob -result {1 {blackbox.tcl: cell axlift_absent_1 has no model verilog/axlift_absent_1.v} 0}

test blackbox-bad-3 {no cell fails} -body {
    refused
} -result {1 {blackbox.tcl: no cell named; usage: tclsh verilog/blackbox.tcl ?-source DIR? ?-out FILE? CELL ...} 0}

test blackbox-bad-4 {a port without a direction fails} -body {
    refused -source [edited axlift_iso0_1 {{    input  SLEEP;} {}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_iso0_1.v: port SLEEP of axlift_iso0_1 has no direction} 0}

test blackbox-bad-5 {a supply with no tie outside USE_POWER_PINS fails} -body {
    refused -source [edited axlift_lsiso_1 {{    supply1 VDDL;} {}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lsiso_1.v: supply VDDL of axlift_lsiso_1 is neither supply0 nor supply1 without USE_POWER_PINS} 0}

test blackbox-bad-6 {a supply port declared outside USE_POWER_PINS fails} -body {
    refused -source [edited axlift_lslh_1 {{    input  A;} {    input  A;
    input  VPWR;}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lslh_1.v: input VPWR of axlift_lslh_1 is declared in another branch than its port} 0}

test blackbox-bad-7 {a bus port fails} -body {
    refused -source [edited axlift_lslh_1 {{    input  A;} {    input  [1:0] A;}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lslh_1.v:21: '\[' in a input declaration of axlift_lslh_1 is not read (one bit, plain names)} 0}

test blackbox-bad-8 {a block comment fails} -body {
    refused -source [edited axlift_lslh_1 {{    input  A;} {    input  A; /* island */}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lslh_1.v:21: block comments are not read} 0}

test blackbox-bad-9 {an ifdef of another macro fails} -body {
    refused -source [edited axlift_lslh_1 {{`ifdef USE_POWER_PINS
    ,} {`ifdef FUNCTIONAL
    ,}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lslh_1.v:12: only one level of `ifdef USE_POWER_PINS is read} 0}

test blackbox-bad-10 {a second module fails} -body {
    refused -source [edited axlift_iso0_1 {{`endcelldefine} {`endcelldefine
module extra; endmodule}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_iso0_1.v holds 2 modules, not one} 0}

test blackbox-bad-11 {a model of another cell fails} -body {
    set source [edited axlift_lslh_1 {{module axlift_lslh_1} {module axlift_lslh_2}}]
    refused -source $source {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lslh_1.v:9: the module is axlift_lslh_2, not axlift_lslh_1} 0}

test blackbox-bad-12 {a port list that never closes fails} -body {
    refused -source [edited axlift_lslh_1 {{`endif
);} {`endif
}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lslh_1.v:*: unexpected 'output' in the port list of axlift_lslh_1} 0}

test blackbox-bad-15 {an ifndef YOSYS left open fails at the next directive} -body {
    refused -source [edited axlift_lsdff_1 {{`endif
    endspecify} {    endspecify}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lsdff_1.v:*: `endcelldefine inside `ifndef YOSYS is not read} 0}

test blackbox-bad-16 {a directive inside ifndef YOSYS fails} -body {
    refused -source [edited axlift_lsdff_1 {{`ifndef YOSYS} {`ifndef YOSYS
`define WIDTHS}}] {*}$cells
} -match glob -result {1 {blackbox.tcl: */axlift_lsdff_1.v:*: `define inside `ifndef YOSYS is not read} 0}

test blackbox-bad-13 {without yosys on PATH the generator fails and leaves no file} -body {
    set saved $::env(PATH)
    set ::env(PATH) [folder]
    try {
        refused {*}$cells
    } finally {
        set ::env(PATH) $saved
    }
} -result {1 {blackbox.tcl: yosys is not on PATH, so the blackbox file cannot be checked} 0}

test blackbox-bad-14 {a file that yosys refuses is not left behind} -body {
    lassign [refused -source [edited axlift_lslh_1 {{    X,} {    always,} {    output X;} {    output always;}}] {*}$cells] status output left
    list $status [string match "blackbox.tcl: yosys refuses */axlift__blackbox.v without USE_POWER_PINS:*" $output] $left
} -result {1 1 0}

file delete -force $scratch
cleanupTests
