# ------------------------------------------------------------------
# pinaccess.test: via landings on li1 signal pins
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root cells pinaccess.tcl]
set cases  [file join $root tests cases pinaccess]
set pdk    [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Runs the check in Magic on case files and returns its exit status
# and the lines it printed, without Magic's own banner.
proc pinaccess {args} {
    set paths [lmap name $args {file join $::cases $name}]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $::rcfile $::script {*}$paths < /dev/null 2>@1
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^pinaccess(\.tcl)?: }]
    return [list $status $lines]
}

# ------------------------------------------------------------------
# Landings
# ------------------------------------------------------------------

test pinaccess-1.1 {a pin with nothing near it is free} -body {
    pinaccess case_reachable.mag
} -result {0 {{pinaccess: case_reachable A: free, mcon at 0.500 1.000 um, pad 0.230 x 0.290 um} {pinaccess: 1 of 1 signal pins free}}}

test pinaccess-1.2 {wires 0.135 um from both pads block the pin} -body {
    pinaccess case_close.mag
} -result {1 {{pinaccess: case_close A: blocked, no free landing in li1 label 0.500 1.000 0.670 1.170} {pinaccess: 0 of 1 signal pins free}}}

test pinaccess-1.3 {the same wires at 0.14 um leave the tall pad free} -body {
    pinaccess case_clear.mag
} -result {0 {{pinaccess: case_clear A: free, mcon at 0.500 1.000 um, pad 0.230 x 0.290 um} {pinaccess: 1 of 1 signal pins free}}}

test pinaccess-1.4 {a pad that would touch the VGND rail is refused} -body {
    pinaccess case_rail.mag
} -result {1 {{pinaccess: case_rail A: blocked, no free landing in li1 label 0.500 0.270 0.670 0.440} {pinaccess: 0 of 1 signal pins free}}}

test pinaccess-1.5 {an mcon must sit on li1, not only inside the label box} -body {
    pinaccess case_offli.mag
} -result {1 {{pinaccess: case_offli A: blocked, no free landing in li1 label 0.500 0.900 0.670 1.070} {pinaccess: 0 of 1 signal pins free}}}

# The geometric search does not see a metal 1 resistor body, so this
# pin is refused by Magic's DRC of the painted landing alone.
test pinaccess-1.6 {a metal 1 resistor 0.135 um away blocks the pin through DRC} -body {
    pinaccess case_resistor.mag
} -result {1 {{pinaccess: case_resistor A: blocked, no free landing in li1 label 0.500 1.000 0.670 1.170} {pinaccess: 0 of 1 signal pins free}}}

test pinaccess-1.7 {one blocked pin fails the cell, and each pin is reported} -body {
    pinaccess case_mixed.mag
} -result {1 {{pinaccess: case_mixed A: free, mcon at 0.500 1.000 um, pad 0.230 x 0.290 um} {pinaccess: case_mixed B: blocked, no free landing in li1 label 1.750 1.000 1.920 1.170} {pinaccess: 1 of 2 signal pins free}}}

test pinaccess-1.8 {a blocked cell fails the run whichever order the cells come in} -body {
    list [lindex [pinaccess case_clear.mag case_close.mag] 0] \
         [lindex [pinaccess case_close.mag case_clear.mag] 0]
} -result {1 1}

test pinaccess-1.9 {a cell with power pins only has nothing to land on} -body {
    pinaccess case_power.mag
} -result {0 {{pinaccess: case_power: no signal pins} {pinaccess: 0 of 0 signal pins free}}}

test pinaccess-1.10 {labels written as flabel are read as well} -body {
    pinaccess case_flabel.mag
} -result {0 {{pinaccess: case_flabel A: free, mcon at 0.500 1.000 um, pad 0.230 x 0.290 um} {pinaccess: 1 of 1 signal pins free}}}

# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

test pinaccess-2.1 {a missing .mag fails} -body {
    lassign [pinaccess case_absent.mag] status lines
    list $status [string match {*case_absent.mag does not exist} [lindex $lines 0]]
} -result {2 1}

test pinaccess-2.2 {a garbled line fails} -body {
    lassign [pinaccess case_garbled.mag] status lines
    list $status [string match {*cannot read line 'rect 100 200 134'} [lindex $lines 0]]
} -result {2 1}

test pinaccess-2.3 {a file cut short fails} -body {
    lassign [pinaccess case_short.mag] status lines
    list $status [string match {*no << end >>, so the file is cut short} [lindex $lines 0]]
} -result {2 1}

test pinaccess-2.4 {a bad file fails the run beside a good one} -body {
    lassign [pinaccess case_reachable.mag case_garbled.mag] status lines
    list $status [lindex $lines end]
} -result {2 {pinaccess: 1 of 1 signal pins free, and some cells could not be read}}

test pinaccess-2.5 {no file given fails} -body {
    pinaccess
} -result {2 {{pinaccess.tcl: no .mag files given}}}

test pinaccess-2.6 {Magic without the kit's magicrc fails} -body {
    set status [catch {
        exec magic -dnull -noconsole $::script [file join $::cases case_reachable.mag] < /dev/null 2>@1
    } output options]
    list [lindex [dict get $options -errorcode] 2] \
         [regexp -line {^pinaccess\.tcl: Magic runs tech '\S+', not sky130A} $output]
} -result {2 1}

cleanupTests
