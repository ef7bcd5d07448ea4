# ------------------------------------------------------------------
# stages.tcl: timed stages of the OpenROAD scripts
# ------------------------------------------------------------------

# Runs body at the caller's level and prints its time.  An error in a
# stage is printed with the stage's name and ends the run with exit 1.
proc stage {name body} {
    set start [clock milliseconds]
    if {[catch {uplevel 1 $body} message options]} {
        puts "stage $name failed: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "stage %s: %.1f s" $name $seconds]
}
