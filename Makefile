# ----------------------------------------------------------------------------
# Makefile  Build and test targets for the Wadil macro
# ----------------------------------------------------------------------------
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SIGNOFF  := signoff/wadil.toml

.PHONY: all logic rtl test signoff clean

all: rtl logic layout

# ============================================================================
# Logic
# ============================================================================
rtl: build/logic/band_search.vvp

build/logic/band_search.vvp: rtl/band_search.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $<

logic: build/logic/band_search_cells.sp

.PHONY: search_flow

search_flow:
	bash scripts/search_flow.sh

build/logic/typical.lib: $(LIBERTY)
	mkdir -p build/logic
	cp $< $@

build/logic/band_search.json: rtl/band_search.sv scripts/synth_logic.ys build/logic/typical.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log scripts/synth_logic.ys

build/logic/band_search_cells.sp: build/logic/band_search.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $@

# ============================================================================
# Layout
# ============================================================================
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/gds/ring.gds build/lvs/ring.sp

# The ring's schematics carry estimated wire loads for simulation; LVS takes
# them without, since the extraction replaces them
build/lvs/ring.sp: spice/ring.sp spice/ring_cell.sp scripts/lvs_netlist.py
	$(PYTHON) scripts/lvs_netlist.py build/lvs spice/ring.sp spice/ring_cell.sp

build/gds/ring.gds: layout/ring.tcl spice/ring.sp spice/ring_cell.sp
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null

# ============================================================================
# Tests and sign-off
# ============================================================================
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF)

# ============================================================================
# Whole-circuit benches outside CI
# ============================================================================
# These run outside CI, at tt unless SIGNOFF_CORNER is set. At tt with the
# extracted ring search_data took about 64 CPU minutes and search_abort 34.
.PHONY: search_data search_abort transmit_crossings

search_data:
	$(PYTHON) benches/search_data.py

search_abort:
	$(PYTHON) benches/search_abort.py

# The transmit bench on the extracted ring at the two crossings that move the
# ring furthest, in parallel, each in its own folder
TRANSMIT_CROSSINGS := ff_cold_high ss_hot_low

transmit_crossings: all
	signoff extract signoff/ring.toml ring
	mkdir -p build/runs
	status=0; for c in $(TRANSMIT_CROSSINGS); do \
	    SIGNOFF_CORNER=$$c SIGNOFF_NETLIST=build/extracted/ring.spice SIGNOFF_DIR=build/runs/transmit_$$c \
	        $(PYTHON) benches/transmit.py > build/runs/transmit_$$c.log 2>&1 & pids="$$pids $$!"; done; \
	for p in $$pids; do wait $$p || status=1; done; \
	for c in $(TRANSMIT_CROSSINGS); do echo "== transmit at $$c"; cat build/runs/transmit_$$c.log; done; \
	exit $$status

clean:
	rm -rf build
