# ------------------------------------------------------------------
# slack.tcl: verdict on the routed block's worst slacks
# ------------------------------------------------------------------

namespace eval slack {
    # OpenSTA gives about 1e30 where no path is constrained
    variable unconstrained 1e6
}

# Errors unless both slacks, in ns, are plain numbers of zero or more
# and some path was constrained
proc slack::judge {setup hold} {
    variable unconstrained
    set failed {}
    foreach {name value} [list setup $setup hold $hold] {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            error "$name slack '$value' is not a number"
        }
        if {abs($value) >= $unconstrained} {
            error "$name slack $value ns: no constrained path"
        }
        if {$value < 0} {
            lappend failed "$name [format %.3f $value] ns"
        }
    }
    if {[llength $failed]} {
        error "negative slack: [join $failed {, }]"
    }
}
