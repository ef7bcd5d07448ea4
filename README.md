# axlift

axlift is a SKY130 standard-cell library for leaving a switchable low-voltage island. Its cells lift signals from the island supply VDDL to the always-on VPWR = 1.8 V, clamp them while the island sleeps, and capture them in level-converting flip-flops, on 2.72 um rows that abut sky130_fd_sc_hd. The cells are tiled into a pitch-matched 8-bit crossing, which is compared with the same register built from the kit's own cells.

Each cell is a Magic Tcl procedure in cells/ that paints, labels and writes its layout, GDS and LEF. Schematics are drawn in xschem under xschem/ and netlisted to SPICE, never derived from the layout. The datasheet is doc/datasheet.rst, and the review of the plan is doc/design_review.rst. Both render to HTML in build/doc with the layout pictures embedded.

## Commands

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make` | builds every view into build/: layouts, GDS and LEF from Magic, schematic netlists from xschem, the well-rule table, the extracted netlists, the Liberty of each corner from the project's ngspice runs, the Verilog models with their specify delays, the blackbox file of the cells for Yosys (`read_verilog -lib verilog/axlift__blackbox.v`), the layout pictures and the typical timing table |
| `make -jN` | the same, with the characterisation in parallel: one ngspice session for each cell and corner, up to N at a time |
| `make block` | places and routes the routed block of flow/route/ with OpenROAD beside kit cells, writes its GDS with Magic into build/block, and times it with OpenRCX parasitics at tt_025C_1v80 and ss_n40C_1v60 (build/block/timing.rpt); `make` includes it |
| `make render` | renders doc/*.rst to HTML with docutils and fails on any markup warning |
| `make test` | builds the views and the Liberty, checks that every signal pin takes a via, renders the documents, builds the routed block, runs the unit tests (`tclsh tests/all.tcl`, one process for each test file) and then `signoff run signoff/axlift.toml` |

CI runs `bash .ci/run`, which installs the Debian packages it needs (docutils among them, so the render uses /usr/bin/rst2html5) and calls `make test` with an empty HOME.

## Built views

| view | built into | committed copy |
|---|---|---|
| Magic layouts | build/mag | |
| GDS | build/gds | none, GDS is never committed |
| LEF | build/lef | lef/ |
| schematic netlists | build/spice | |
| extracted netlists | build/extracted | |
| Liberty | build/lib | lib/ |
| Verilog models | build/verilog | verilog/ |
| Yosys blackbox file | build/blackbox | verilog/axlift__blackbox.v |
| pictures and rendered documents | build/doc | |
| well-rule and timing tables | build/doc | doc/well_rules.rst, doc/cell_timing.rst |
| routed block netlist | build/block | flow/route/axlift_routed.v |
| routed block DEF, ODB, GDS, SPEF, timing | build/block | none |

Sign-off checks that each committed copy equals the one just built.

## Tools

The project needs Magic 8.3, Netgen, xschem, ngspice 45, KLayout, Icarus Verilog, Yosys, OpenSTA, OpenROAD, tclsh 8.6 with tcllib, Debian's python3-docutils, and the sky130A kit under PDK_ROOT (default /opt/pdk). The brief names xschem 3.4; the machine serves 3.4.7, which is used.

Sign-off is the machine's `signoff` command, configured in signoff/axlift.toml, which includes the specification's locked limits in signoff/axlift.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that some items still fail and that every one of them stands in signoff/pending, the list of open items with a reason each, which `make test` prints. The library is not signed off while any item is open.
