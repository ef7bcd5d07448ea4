# ------------------------------------------------------------------
# docs.test: rendering, layout pictures and the timing table
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set timing  [file join $root doc timing.tcl]
set picture [file join $root doc picture.py]
set cases   [file join $root tests cases docs]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] docs-[pid]]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc case {name} {
    file join $::cases $name
}

proc folder {} {
    set path [file join $::scratch run[incr ::runCount]]
    file mkdir $path
    return $path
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

# A copy of a case with some text replaced, in the scratch folder
proc edited {name map} {
    set text [readText [case $name]]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "the edit changed nothing in $name"
    }
    writeText [file join $::scratch edited[incr ::runCount]-$name] $edited
}

# Runs a command and returns its exit status and merged output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
}

# ------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------

# Renders SOURCE/NAME.rst through the Makefile's own rule into PAGES.
# The make that runs the tests must not hand its job server down.
proc render {source pages name} {
    set saved {}
    foreach variable {MAKEFLAGS MFLAGS MAKELEVEL} {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
            unset ::env($variable)
        }
    }
    try {
        lassign [run make -s --no-print-directory -C $::root \
            DOC_SOURCE=$source PAGE_DIR=$pages [file join $pages $name.html]] status output
    } finally {
        dict for {variable value} $saved {
            set ::env($variable) $value
        }
    }
    list $status [file exists [file join $pages $name.html]] $output
}

test docs-render-1 {a good page renders} -body {
    lassign [render $cases [folder] good] status written output
    list $status $written
} -result {0 1}

test docs-render-2 {text in a column margin fails and writes no page} -body {
    lassign [render $cases [folder] bad_table] status written output
    list $status $written [string match {*bad_table.rst:11: (ERROR/3) Malformed table.*Text in column margin*} $output]
} -result {1 0 1}

test docs-render-3 {a warning alone fails} -body {
    lassign [render $cases [folder] short_underline] status written output
    list $status $written [string match {*(WARNING/2) Title underline too short.*} $output]
} -result {1 0 1}

test docs-render-4 {a picture missing beside the page fails} -body {
    lassign [render $cases [folder] missing_picture] status written output
    list $status $written [string match {*Cannot embed image "axlift_case_absent_1.png"*} $output]
} -result {1 0 1}

# ------------------------------------------------------------------
# Layout pictures
# ------------------------------------------------------------------

# Layers of the kit, read in each body so that an unset PDK_ROOT fails
proc kitLayers {} {
    file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp
}

proc layout {kind} {
    set gds [file join $::scratch $kind[incr ::runCount].gds]
    lassign [run klayout -zz -r [case layout.py] -rd gds=$gds -rd kind=$kind] status output
    if {$status} {
        error "layout.py: $output"
    }
    return $gds
}

# Runs picture.py with a stale picture in place, as
# {status picture-left output}
proc picture {gds png layers} {
    writeText $png stale
    lassign [run klayout -zz -r $::picture -rd gds=$gds -rd png=$png -rd layers=$layers] status output
    set left [expr {[file exists $png] && [readText $png] ne "stale"}]
    if {[file exists $png] && !$left} {
        set left stale
    }
    list $status $left $output
}

# Width and height from a PNG's header
proc pngSize {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [string range $header 12 15] ne "IHDR"} {
        return "not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    list $width $height
}

# A 1 um by 2 um shape with a margin of 0.2 um at 200 pixels per um
test docs-picture-1 {a picture of a small cell has the size of its box} -body {
    set png [file join [folder] box.png]
    lassign [picture [layout box] $png [kitLayers]] status left output
    list $status $left [pngSize $png]
} -result {0 1 {280 480}}

test docs-picture-2 {a missing GDS fails and leaves no picture} -body {
    picture [file join $scratch absent.gds] [file join [folder] absent.png] [kitLayers]
} -match glob -result {1 0 {picture.py: no file */absent.gds}}

test docs-picture-3 {a cell without shapes fails} -body {
    picture [layout empty] [file join [folder] empty.png] [kitLayers]
} -match glob -result {1 0 {picture.py: cell axlift_case_box_1 in */empty*.gds is empty}}

test docs-picture-4 {two top cells fail} -body {
    picture [layout two] [file join [folder] two.png] [kitLayers]
} -match glob -result {1 0 {picture.py: */two*.gds holds 2 top cells, not one}}

test docs-picture-5 {a layer file that draws none of the layers fails} -body {
    set layers [writeText [file join $scratch other.lyp] \
        "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n <properties>\n  <source>99/99@1</source>\n  <visible>true</visible>\n </properties>\n</layer-properties>\n"]
    picture [layout box] [file join [folder] other.png] $layers
} -match glob -result {1 0 {picture.py: no layer of */box*.gds is drawn by */other.lyp}}

test docs-picture-6 {a page with its picture beside it renders} -body {
    set source [folder]
    set pages [folder]
    lassign [picture [layout box] [file join $pages axlift_case_box_1.png] [kitLayers]] status left output
    writeText [file join $source figure.rst] \
        "======\nFigure\n======\n\n.. figure:: axlift_case_box_1.png\n   :alt: layout\n\n   A box\n"
    lassign [render $source $pages figure] status written output
    list $status $written [regexp {src="data:image/png;base64,} [readText [file join $pages figure.html]]]
} -result {0 1 1}

# ------------------------------------------------------------------
# Timing table
# ------------------------------------------------------------------

proc generate {liberty out} {
    run [info nameofexecutable] $::timing $liberty $out
}

# Rows of a generated table as {cell arc rise fall capacitance}
proc rows {path} {
    set text [readText $path]
    set rows {}
    foreach {whole cell arc rise fall capacitance} [regexp -all -inline \
            {\n   \* - ([^\n]*)\n     -[ ]?([^\n]*)\n     -[ ]?([^\n]*)\n     -[ ]?([^\n]*)\n     -[ ]?([^\n]*)} $text] {
        lappend rows [list $cell $arc $rise $fall $capacitance]
    }
    return $rows
}

# The slew and load that the table's sentence names
proc stated {path} {
    set text [string map {\n " "} [readText $path]]
    if {![regexp {an input slew of (\S+) ns and a load of (\S+) fF, which is (entry \d+ of \d+) in the slew index and (entry \d+ of \d+) in the load index} \
            $text -> slew load slewEntry loadEntry]} {
        return "no point stated"
    }
    list $slew $load $slewEntry $loadEntry
}

# A refused run with a stale table in place, as {status table-left output}
proc refused {liberty} {
    set out [writeText [file join [folder] cell_timing.rst] stale]
    lassign [generate $liberty $out] status output
    list $status [file exists $out] $output
}

# Each delay is the middle entry (2, 1) of a 5 by 3 table, which the
# case fills as BASE + i / 100 + j / 1000; a wrong or swapped index
# would read another digit.
test docs-timing-1 {the tiny Liberty gives the expected table} -body {
    set out [file join [folder] cell_timing.rst]
    lassign [generate [case tiny.lib] $out] status output
    list $status [rows $out]
} -result {0 {{Cell Arc {Rise (ns)} {Fall (ns)} {Input capacitance (fF)}} {axlift_case_iso_1 {A to X} 0.121 0.221 2.10} {axlift_case_iso_1 {SLEEP to X} 0.321 0.421 1.70} {axlift_case_dff_1 {D, no delay arc} {} {} 1.10} {axlift_case_dff_1 {CLK rise to Q} 0.521 0.621 3.10}}}

test docs-timing-2 {the sentence names the middle slew and load} -body {
    set out [file join [folder] cell_timing.rst]
    generate [case tiny.lib] $out
    stated $out
} -result {0.040 2.00 {entry 3 of 5} {entry 2 of 3}}

test docs-timing-3 {the table starts with its generator} -body {
    set out [file join [folder] cell_timing.rst]
    generate [case tiny.lib] $out
    lindex [split [readText $out] \n] 0
} -result {.. Generated by doc/timing.tcl from the Liberty tiny.lib. Rebuild it rather than edit it.}

# With the template's variables swapped, index_1 holds the load in pF
# and index_2 the slew in ns; the entries read stay the same.
test docs-timing-4 {the template decides which index is the slew} -body {
    set liberty [edited tiny.lib [list \
        {variable_1 : "input_net_transition";} {variable_1 : "total_output_net_capacitance";} \
        {variable_2 : "total_output_net_capacitance";} {variable_2 : "input_net_transition";}]]
    set out [file join [folder] cell_timing.rst]
    lassign [generate $liberty $out] status output
    list $status [stated $out] [lindex [rows $out] 1]
} -result {0 {0.002 40.00 {entry 2 of 3} {entry 3 of 5}} {axlift_case_iso_1 {A to X} 0.121 0.221 2.10}}

test docs-timing-5 {the generated table renders} -body {
    set source [folder]
    generate [case tiny.lib] [file join $source cell_timing.rst]
    lrange [render $source [folder] cell_timing] 0 1
} -result {0 1}

test docs-timing-6 {a missing Liberty fails and leaves no table} -body {
    refused [file join $scratch absent.lib]
} -match glob -result {1 0 {timing.tcl: no Liberty file */absent.lib}}

test docs-timing-7 {a missing delay table fails} -body {
    refused [edited tiny.lib [list \
        "cell_fall (\"del_5_3\") \{\n                    index_1" \
        "fall_transition (\"del_5_3\") \{\n                    index_1"]]
} -result {1 0 {timing.tcl: axlift_case_iso_1, arc from SLEEP to X: no cell_fall}}

test docs-timing-8 {a garbled middle value fails} -body {
    refused [edited tiny.lib {0.4210 0.42l0}]
} -result {1 0 {timing.tcl: axlift_case_iso_1, arc from SLEEP to X, cell_fall, line 67, values row 3: '0.42l0' is no number}}

test docs-timing-9 {a garbled value away from the middle fails} -body {
    refused [edited tiny.lib {0.4410 0.44l0}]
} -result {1 0 {timing.tcl: axlift_case_iso_1, arc from SLEEP to X, cell_fall, line 67, values row 5: '0.44l0' is no number}}

test docs-timing-10 {a garbled capacitance fails} -body {
    refused [edited tiny.lib {0.0017 0.00l7}]
} -result {1 0 {timing.tcl: axlift_case_iso_1, input SLEEP, capacitance: '0.00l7' is no number}}

test docs-timing-11 {a missing capacitance fails} -body {
    refused [edited tiny.lib {{capacitance : 0.0031;} {}}]
} -result {1 0 {timing.tcl: axlift_case_dff_1, input CLK: no capacitance}}

test docs-timing-12 {tables with another middle load fail} -body {
    refused [edited tiny.lib [list \
        "\n        index_2 (\"0.001, 0.002, 0.004\");" \
        "\n        index_2 (\"0.001, 0.003, 0.004\");"]]
} -result {1 0 {timing.tcl: axlift_case_iso_1, arc from A to X, cell_fall: the middle load is 0.003, and axlift_case_iso_1, arc from A to X, cell_rise has 0.002}}

test docs-timing-13 {a timing type that is not read fails} -body {
    refused [edited tiny.lib {rising_edge three_state_enable}]
} -result {1 0 {timing.tcl: axlift_case_dff_1, pin Q: timing_type three_state_enable at line 100 is not read}}

test docs-timing-14 {a Liberty without time_unit fails} -body {
    refused [edited tiny.lib {{time_unit : "1ns";} {}}]
} -result {1 0 {timing.tcl: library axlift__tiny states no time_unit}}

test docs-timing-15 {a capacitance unit that is not read fails} -body {
    refused [edited tiny.lib {{(1, "pf")} {(1, "kf")}}]
} -result {1 0 {timing.tcl: capacitive_load_unit (1, kf) of axlift__tiny is not read}}

test docs-timing-16 {an output that is not an .rst file fails} -body {
    generate [case tiny.lib] [file join [folder] cell_timing.txt]
} -match glob -result {1 {timing.tcl: output must be an .rst file: */cell_timing.txt}}

# ------------------------------------------------------------------
# The committed table against the Liberty
# ------------------------------------------------------------------

# Taken from lib/axlift__tt_025C_1v80.lib, cell axlift_lslh_1:
# index_1 entry 4 is 0.122474 ns and index_2 entry 4 is 0.00897616 pF;
# row 4, column 4 of cell_rise is 0.386717 and of cell_fall 1.24803;
# pin A has capacitance 0.00473777 pF. A new characterisation of the
# cell changes these figures and must renew them here.
test docs-timing-17 {the committed row of lslh_1 matches the Liberty} -body {
    set committed [file join $root doc cell_timing.rst]
    list [stated $committed] [lsearch -inline -index 0 [rows $committed] axlift_lslh_1]
} -result {{0.122 8.98 {entry 4 of 7} {entry 4 of 7}} {axlift_lslh_1 {A to X} 0.387 1.248 4.74}}

file delete -force $scratch
cleanupTests
