# ------------------------------------------------------------------
# all.tcl: runs every unit test file under tests/
# ------------------------------------------------------------------

# Run as: tclsh tests/all.tcl [JOBS]
#
# Each file runs in its own tclsh, up to JOBS at a time (default: the
# number of cores), and its output is printed whole once it ends. The
# last line sums the files, in tcltest's form. A file that ends without
# its own total counts as one failed test.

package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
set files  [lsort [glob -directory $folder *.test]]

proc cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

set jobs [expr {[llength $argv] ? [lindex $argv 0] : [cores]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: tclsh tests/all.tcl \[JOBS\]"
    exit 2
}

# ------------------------------------------------------------------
# One file
# ------------------------------------------------------------------

proc start {file} {
    global folder running output began
    set command [list [info nameofexecutable] [file join $folder one.tcl] $file 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set running($channel) $file
    set output($file) ""
    set began($file) [clock milliseconds]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running output finished ended
    append output($running($channel)) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set file $running($channel)
        if {[catch {close $channel} message]} {
            append output($file) "\n$message"
        }
        unset running($channel)
        set ended($file) [clock milliseconds]
        lappend finished $file
    }
}

# ------------------------------------------------------------------
# Every file
# ------------------------------------------------------------------

set waiting  $files
set finished {}
while {[llength $waiting] || [array size running]} {
    while {[llength $waiting] && [array size running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait finished
}

set totals {Total 0 Passed 0 Skipped 0 Failed 0}
foreach file $files {
    puts $output($file)
    set name [file tail $file]
    set seconds [format %.1f [expr {($ended($file) - $began($file)) / 1000.0}]]
    puts "all.tcl: $name took $seconds s"
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output($file) -> total passed skipped failed]} {
        foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
            dict incr totals $key $value
        }
    } else {
        puts "all.tcl: $name printed no total, so it counts as one failed test"
        dict incr totals Total
        dict incr totals Failed
    }
}

puts "all.tcl:\tTotal\t[dict get $totals Total]\tPassed\t[dict get $totals Passed]\tSkipped\t[dict get $totals Skipped]\tFailed\t[dict get $totals Failed]"
exit [expr {[dict get $totals Failed] > 0}]
