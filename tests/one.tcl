# ------------------------------------------------------------------
# one.tcl: runs one unit test file
# ------------------------------------------------------------------

# Run as: tclsh tests/one.tcl FILE.test [tcltest options]

package require tcltest 2
namespace import ::tcltest::*

if {![llength $argv]} {
    puts stderr "usage: tclsh tests/one.tcl FILE.test \[tcltest options\]"
    exit 2
}
configure -testdir [file dirname [file normalize [info script]]] \
    -file [file tail [lindex $argv 0]] -singleproc 1 -verbose {start pass error} \
    {*}[lrange $argv 1 end]
exit [runAllTests]
