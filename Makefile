# ------------------------------------------------------------------
# Makefile: builds every view of the axlift library
# ------------------------------------------------------------------

CELLS    := axlift_lslh_1 axlift_iso0_1
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRC_DIR  := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/axlift.toml
JOBS     ?= $(shell nproc)
STAGE    := /usr/bin/time -f "stage %C: %e s, %M kB peak"

LAYOUTS  := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all views layouts netlists rules test unit signoff clean
.DELETE_ON_ERROR:

all: views

views: layouts netlists rules

layouts: $(LAYOUTS)
netlists: $(NETLISTS)

# ------------------------------------------------------------------
# Layout, LEF
# ------------------------------------------------------------------

build/gds/%.gds: cells/%.tcl cells/template.tcl cells/build.tcl
	@mkdir -p build/log
	$(MAGIC) cells/build.tcl $* build > build/log/$*.magic.log 2>&1 \
	    || { tail -20 build/log/$*.magic.log; exit 1; }
	@grep "build.tcl:" build/log/$*.magic.log
	@test -s build/mag/$*.mag && test -s build/lef/$*.lef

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
# Tests and sign-off
# ------------------------------------------------------------------

# Each stage runs even when the one before failed, so that CI prints the
# whole picture; the target fails if any stage did.
test:
	@status=0; \
	$(STAGE) $(MAKE) --no-print-directory -j$(JOBS) views || status=1; \
	$(STAGE) tclsh tests/all.tcl || status=1; \
	echo "open items (signoff/pending):"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending; \
	$(STAGE) signoff run $(CONFIG) || status=1; \
	exit $$status

unit:
	tclsh tests/all.tcl

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
