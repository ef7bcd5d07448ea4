# ------------------------------------------------------------------
# route.tcl: places and routes the axlift routed block
# ------------------------------------------------------------------

# Run from the project root:
#   openroad -exit flow/route/route.tcl
# with BLOCK_DIR (default build/block) holding axlift_routed.v.

set here   [file dirname [file normalize [info script]]]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit    [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set out    [expr {[info exists env(BLOCK_DIR)] ? $env(BLOCK_DIR) : "build/block"}]
set design axlift_routed

source [file join $here vddl.tcl]
source [file join $here stages.tcl]
source [file join $here stack.tcl]

# Floorplan, in um: eight unithd rows, so four unithddbl rows
set die      {0 0 50.60 32.64}
set core     {5.52 5.44 45.08 27.20}
set tap_step 14

# Grid, in um
set rail_width   0.48
set strap_width  0.60
set strap_offset 1.36
set strap_pitch  2.72
set stripe_width 1.60
set stripe_gap   1.60
set stripe_pitch 20.24
set stripe_start 6.90
set guard_margin 0.15

# Routing
set signal_layers {met1 met4}
set route_iterations 64
set route_seed 7

set fillers {
    sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2
    sky130_fd_sc_hd__fill_1
}

# ------------------------------------------------------------------
# Views
# ------------------------------------------------------------------

stage read {
    read_lef [file join $kit techlef sky130_fd_sc_hd__nom.tlef]
    read_lef [file join $kit lef sky130_fd_sc_hd.lef]
    foreach lef [lsort [glob lef/axlift_*.lef]] {
        read_lef $lef
    }
    read_liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    read_liberty lib/axlift__tt_025C_1v80.lib
    read_verilog [file join $out $design.v]
    link_design $design
    read_sdc [file join $here block.sdc]
}

# ------------------------------------------------------------------
# Floorplan, taps, pins
# ------------------------------------------------------------------

stage floorplan {
    initialize_floorplan -die_area $die -core_area $core \
        -site unithd -additional_sites unithddbl
    make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
    tapcell -distance $tap_step -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
    place_pins -hor_layers met3 -ver_layers met2
}

# ------------------------------------------------------------------
# Placement and clock tree
# ------------------------------------------------------------------

stage place {
    set_wire_rc -signal -layer met2
    set_wire_rc -clock -layer met3
    global_placement -density 0.6
    detailed_placement
    check_placement -verbose
}

stage clock {
    clock_tree_synthesis -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list sky130_fd_sc_hd__clkbuf_4
    detailed_placement
    filler_placement $fillers
    check_placement -verbose
    set counts [stack::count [stack::cells [ord::get_db_block]]]
    puts "route.tcl: island cells: [join [lmap {key value} $counts {list $key $value}] {, }]"
    stack::judge $counts
}

# ------------------------------------------------------------------
# Supply grid
# ------------------------------------------------------------------

# VDDL is the domain's secondary supply.  The grid generator joins only
# block pins, so each cell's VDDL track is reached by a via dropped
# below where a met3 strap crosses it.  The straps run between the
# rails, because over a rail they would block its via stacks.
stage grid {
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power VDDL
    define_pdn_grid -name core -voltage_domains CORE -pins met4
    add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
    add_pdn_stripe -grid core -layer met3 -nets VDDL -width $strap_width \
        -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
    add_pdn_stripe -grid core -layer met4 -width $stripe_width -spacing $stripe_gap \
        -pitch $stripe_pitch -offset $stripe_start -extend_to_boundary
    add_pdn_connect -grid core -layers {met1 met4}
    add_pdn_connect -grid core -layers {met3 met4}
    set block  [ord::get_db_block]
    set guards [vddl::guard $block [vddl::tracks $block VDDL] $guard_margin]
    pdngen
    vddl::unguard $guards
}

stage vddl {
    set count [vddl::drop [ord::get_db_block] VDDL M2M3_PR]
    puts "route.tcl: $count VDDL vias"
}

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

stage global_route {
    set_routing_layers -signal [join $signal_layers -]
    global_route -verbose
}

stage detailed_route {
    detailed_route -output_drc [file join $out route_drc.rpt] \
        -droute_end_iter $route_iterations -or_seed $route_seed -verbose 1
    set violations [detailed_route_num_drvs]
    puts "route.tcl: $violations detailed_route violations"
    if {$violations != 0} {
        error "detailed_route left $violations violations"
    }
}

# ------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------

stage check {
    foreach net {VPWR VGND VDDL} {
        check_power_grid -net $net
        puts "route.tcl: check_power_grid $net: connected"
    }
    report_design_area
}

stage write {
    write_def [file join $out $design.def]
    write_db  [file join $out $design.odb]
    write_verilog -include_pwr_gnd [file join $out ${design}_pg.v]
}
