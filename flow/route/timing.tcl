# ------------------------------------------------------------------
# timing.tcl: extracted timing of the routed block at one corner
# ------------------------------------------------------------------

# Run from the project root:
#   CORNER=tt_025C_1v80 RULES=nom openroad -exit flow/route/timing.tcl
# with BLOCK_DIR (default build/block) holding axlift_routed.odb.  It
# writes CORNER.spef and timing_CORNER.rpt there.

set here   [file dirname [file normalize [info script]]]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit    [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set out    [expr {[info exists env(BLOCK_DIR)] ? $env(BLOCK_DIR) : "build/block"}]
set design axlift_routed

source [file join $here stages.tcl]
source [file join $here slack.tcl]

foreach name {CORNER RULES} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "timing.tcl: $name is not set"
        exit 1
    }
}
set corner $env(CORNER)
set rules  [file join $pdk sky130A libs.tech openlane rules.openrcx.sky130A.$env(RULES).calibre]
set report [file join $out timing_$corner.rpt]

# ------------------------------------------------------------------
# Views and parasitics
# ------------------------------------------------------------------

stage read {
    foreach path [list [file join $out $design.odb] $rules \
            [file join $kit lib sky130_fd_sc_hd__$corner.lib] lib/axlift__$corner.lib] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    read_db [file join $out $design.odb]
    read_liberty [file join $kit lib sky130_fd_sc_hd__$corner.lib]
    read_liberty lib/axlift__$corner.lib
    read_sdc [file join $here block.sdc]
}

# The *.calibre rules; the *.spef_extractor ones give about half the
# capacitance on sky130.
stage extract {
    define_process_corner -ext_model_index 0 $corner
    extract_parasitics -ext_model_file $rules
    write_spef [file join $out $corner.spef]
    read_spef [file join $out $corner.spef]
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

stage report {
    set row_pins [get_pins -of_objects [get_cells -filter "ref_name =~ axlift_*"] \
        -filter "direction == output"]
    if {![llength $row_pins]} {
        error "no output pin of an axlift cell in the block"
    }
    set paths [find_timing_paths -through $row_pins -path_delay max -group_path_count 1]
    if {![llength $paths]} {
        error "no timed path through an axlift cell"
    }
    set worst [lindex $paths 0]
    set through [lmap pin [lreverse [[$worst path] pins]] {get_full_name $pin}]
    set slack   [sta::format_time [$worst slack] 3]

    # Path ends are freed by the next search
    set setup [worst_slack -max]
    set hold  [worst_slack -min]

    set channel [open $report w]
    puts $channel "corner $corner, parasitics from [file tail $rules]"
    puts $channel [format "setup slack %.3f ns" $setup]
    puts $channel [format "hold slack  %.3f ns" $hold]
    puts $channel "worst path through an axlift cell: [join $through { > }], slack $slack ns"
    close $channel

    sta::redirect_file_append_begin $report
    report_checks -through $row_pins -path_delay max -fields {slew cap} -digits 4
    report_checks -path_delay min -digits 3
    sta::redirect_file_end

    slack::judge [format %.3f $setup] [format %.3f $hold]
}
