# ------------------------------------------------------------------
# Makefile: builds every view of the axlift library
# ------------------------------------------------------------------

CELLS    := axlift_lslh_1 axlift_iso0_1 axlift_lsiso_1 axlift_lsdff_1 axlift_icgiso_1
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRC_DIR  := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc
LAYERS   := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/axlift.toml
JOBS     ?= $(shell nproc)
STAGE    := /usr/bin/time -f "stage %C: %e s, %M kB peak"

LAYOUTS  := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/spice/%.spice)

# Characterisation and Liberty
CHAR_CELLS := $(shell echo 'source char/cells.tcl; puts $$char::library' | tclsh)
LIMITS     := signoff/axlift.limits.toml
CORNERS    := $(shell echo 'source char/corners.tcl; puts [dict keys [char::corners::read $(LIMITS)]]' | tclsh)
CHAR_CODE  := $(wildcard char/*.tcl)
EXTRACTED  := $(CHAR_CELLS:%=build/extracted/%.spice)
RESULTS    := $(foreach cell,$(CHAR_CELLS),$(foreach corner,$(CORNERS),build/char/$(cell)/$(corner)/result.tcl))
LIBERTY    := $(CORNERS:%=build/lib/axlift__%.lib)
MODELS     := $(CHAR_CELLS:%=build/verilog/%.v)
KIT_FLOP   := sky130_fd_sc_hd__dfxtp_1
KIT_GATE   := sky130_fd_sc_hd__dlclkp_1
KIT_EXTRACTED := build/extracted/$(KIT_FLOP).spice build/extracted/$(KIT_GATE).spice
BLACKBOX   := build/blackbox/axlift__blackbox.v

# Documents; the tests render their own cases through the same rule
# with DOC_SOURCE and PAGE_DIR pointed elsewhere.
DOCUTILS   := /usr/bin/rst2html5
RENDER     := $(DOCUTILS) --halt=warning --report=warning --image-loading=embed \
              --no-datestamp --no-generator --no-source-link
DOC_SOURCE ?= doc
PAGE_DIR   ?= build/doc
PAGES      := $(patsubst $(DOC_SOURCE)/%.rst,$(PAGE_DIR)/%.html,$(wildcard $(DOC_SOURCE)/*.rst))
PICTURES   := $(CELLS:%=build/doc/%.png)
TIMING     := build/doc/cell_timing.rst

.PHONY: all views layouts netlists rules extracted char liberty models pins
.PHONY: pictures timing render blackbox block test unit signoff clean
.DELETE_ON_ERROR:

all: views liberty models blackbox pictures timing extracted block

views: layouts netlists rules

layouts: $(LAYOUTS)
netlists: $(NETLISTS)

# ------------------------------------------------------------------
# Layout, LEF
# ------------------------------------------------------------------

build/gds/%.gds: cells/%.tcl cells/template.tcl cells/build.tcl
	@mkdir -p build/log
	$(MAGIC) cells/build.tcl $* build > build/log/$*.magic.log 2>&1 \
	    || { rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef; \
	         tail -20 build/log/$*.magic.log; exit 1; }
	@grep "build.tcl:" build/log/$*.magic.log
	@test -s build/mag/$*.mag && test -s build/lef/$*.lef

# A via landing on every li1 signal pin
pins: $(LAYOUTS)
	@$(MAGIC) cells/pinaccess.tcl $(CELLS:%=build/mag/%.mag) > build/log/pinaccess.log 2>&1; \
	status=$$?; grep -a '^pinaccess' build/log/pinaccess.log; exit $$status

# ------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------

build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.tcl
	tclsh xschem/netlist.tcl $*

# ------------------------------------------------------------------
# Spec table of the well rules
# ------------------------------------------------------------------

rules: build/doc/well_rules.rst

build/doc/well_rules.rst: doc/wellrules.tcl
	@mkdir -p build/doc
	tclsh doc/wellrules.tcl $(DRC_DIR)/sky130A_mr.drc $(DRC_DIR)/sky130A.lydrc $@

# ------------------------------------------------------------------
# Extraction, characterisation, Liberty and Verilog timing
# ------------------------------------------------------------------

extracted: $(CELLS:%=build/extracted/%.spice) $(KIT_EXTRACTED)
char: $(RESULTS)
liberty: $(LIBERTY)
models: $(MODELS)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract $(CONFIG) $*

# The kit's flip-flop and clock gate, the references of the clock-pin,
# energy, runt, clock-charge and characteriser tests
$(KIT_EXTRACTED):
	signoff extract $(CONFIG) $(basename $(@F))

# One ngspice session for each cell and corner, one on each core
.SECONDEXPANSION:
build/char/%/result.tcl: build/extracted/$$(firstword $$(subst /, ,$$*)).spice $(CHAR_CODE) $(LIMITS)
	@$(STAGE) tclsh char/char.tcl $(subst /, ,$*)

build/lib/axlift__%.lib: $(foreach cell,$(CHAR_CELLS),build/char/$(cell)/%/result.tcl) \
                         $(CHAR_CELLS:%=lef/%.lef) $(CHAR_CODE) $(LIMITS)
	tclsh char/liberty.tcl $*

# Specify delays come from the tt Liberty
build/verilog/%.v: verilog/%.v build/lib/axlift__tt_025C_1v80.lib verilog/specify.tcl
	tclsh verilog/specify.tcl $*

# ------------------------------------------------------------------
# Layout pictures, timing table and rendered documents
# ------------------------------------------------------------------

pictures: $(PICTURES)
timing: $(TIMING)
render: $(PAGES)

build/doc/%.png: build/gds/%.gds doc/picture.py
	@mkdir -p $(@D)
	klayout -zz -r doc/picture.py -rd gds=$< -rd png=$@ -rd layers=$(LAYERS)

$(TIMING): build/lib/axlift__tt_025C_1v80.lib doc/timing.tcl verilog/specify.tcl
	@mkdir -p $(@D)
	tclsh doc/timing.tcl $< $@

# Pictures are embedded from beside the page, so the datasheet finds
# them in build/doc; its tables are included from doc/.
$(PAGE_DIR)/%.html: $(DOC_SOURCE)/%.rst
	@mkdir -p $(@D)
	$(RENDER) $< $@

$(PAGE_DIR)/datasheet.html: $(PICTURES) $(DOC_SOURCE)/well_rules.rst $(DOC_SOURCE)/cell_timing.rst

# ------------------------------------------------------------------
# Blackbox modules for Yosys
# ------------------------------------------------------------------

blackbox: $(BLACKBOX)

$(BLACKBOX): $(CHAR_CELLS:%=verilog/%.v) verilog/blackbox.tcl
	tclsh verilog/blackbox.tcl -out $@ $(CHAR_CELLS)

# ------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------

# The netlist is committed beside its lane table; the flow reads the
# fresh one, and the rebuilt check compares the two.  icgiso_1 joins
# the lanes once it has Liberty, which the flow times it with.
BLOCK       := build/block/axlift_routed
ROUTE       := flow/route
ROUTE_CODE  := $(ROUTE)/route.tcl $(ROUTE)/vddl.tcl $(ROUTE)/stack.tcl $(ROUTE)/stages.tcl $(ROUTE)/block.sdc
KIT_GDS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
BLOCK_TIMES := tt_025C_1v80:nom ss_n40C_1v60:max
OPENROAD    := BLOCK_DIR=build/block openroad -exit

block: $(BLOCK).gds build/block/timing.rpt

$(BLOCK).v: $(ROUTE)/lanes.txt $(ROUTE)/netlist.tcl $(CELLS:%=lef/%.lef)
	tclsh $(ROUTE)/netlist.tcl -out $@ $(CELLS)

$(BLOCK).odb: $(BLOCK).v $(ROUTE_CODE) $(CELLS:%=lef/%.lef) lib/axlift__tt_025C_1v80.lib
	@rm -f $(BLOCK).def $@
	@$(OPENROAD) $(ROUTE)/route.tcl > build/block/route.log 2>&1 \
	    || { tail -30 build/block/route.log; rm -f $(BLOCK).def $@; exit 1; }
	@grep -a '^stage \|^route.tcl:' build/block/route.log

$(BLOCK).gds: $(BLOCK).odb $(ROUTE)/gds.tcl $(LAYOUTS)
	@$(MAGIC) $(ROUTE)/gds.tcl $(BLOCK).def $@ $(KIT_GDS) $(LAYOUTS) > build/block/gds.log 2>&1 \
	    || { tail -20 build/block/gds.log; rm -f $@; exit 1; }
	@grep -a '^gds.tcl:' build/block/gds.log

# One OpenROAD session for each corner, with its own RC rules
build/block/timing_%.rpt: $(BLOCK).odb $(ROUTE)/timing.tcl $(ROUTE)/slack.tcl $(ROUTE)/stages.tcl $(ROUTE)/block.sdc lib/axlift__%.lib
	@CORNER=$* RULES=$(lastword $(subst :, ,$(filter $*:%,$(BLOCK_TIMES)))) \
	    $(OPENROAD) $(ROUTE)/timing.tcl > build/block/timing_$*.log 2>&1 \
	    || { tail -30 build/block/timing_$*.log; rm -f $@; exit 1; }
	@grep -a '^stage ' build/block/timing_$*.log | sed 's/^/timing $*: /'

build/block/timing.rpt: $(foreach pair,$(BLOCK_TIMES),build/block/timing_$(firstword $(subst :, ,$(pair))).rpt)
	@for report in $^; do head -4 $$report; done | tee $@

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

# Each stage runs even when the one before failed, so that CI prints the
# whole picture; the target fails if any stage did.
test:
	@status=0; \
	$(STAGE) $(MAKE) --no-print-directory -j$(JOBS) views || status=1; \
	$(STAGE) $(MAKE) --no-print-directory pins || status=1; \
	$(STAGE) $(MAKE) --no-print-directory -j$(JOBS) liberty models blackbox timing extracted || status=1; \
	$(STAGE) $(MAKE) --no-print-directory -j$(JOBS) render || status=1; \
	$(STAGE) $(MAKE) --no-print-directory block || status=1; \
	$(STAGE) tclsh tests/all.tcl || status=1; \
	echo "open items (signoff/pending):"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending; \
	$(STAGE) signoff run $(CONFIG) || status=1; \
	exit $$status

unit: extracted
	tclsh tests/all.tcl

signoff: views liberty models blackbox timing block
	signoff run $(CONFIG)

clean:
	rm -rf build
