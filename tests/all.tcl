# ------------------------------------------------------------------
# all.tcl: runs every unit test file under tests/
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -singleproc 1 -verbose {start pass error}
# runAllTests returns 1 when a test failed
exit [runAllTests]
