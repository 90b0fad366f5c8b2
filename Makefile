PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/edkeep.toml
export PYTHONPATH := $(CURDIR)
export PDK ?= ihp-sg13g2

CELLS := edk_inv_1 edk_buf_4 edk_celem_1 edk_celemt_1 edk_and2_1 edk_or2_1 edk_mux2_1 edk_dlat_1 edk_dlat2_1 edk_tap_1
BLOCKS := edk_biser edk_mbiser
# blocks drawn, extracted and signed off for their layout and function, but not characterised yet: no Liberty,
# a Verilog model with no specify block and a datasheet with no timing
UNTIMED :=
CHARACTERISED := $(filter-out $(UNTIMED),$(CELLS) $(BLOCKS))
CORNERS := tt_3p30V_25C ss_3p00V_125C

# leaf cells placed in the slices
BISER_LEAVES := edk_inv_1 edk_celemt_1 edk_and2_1 edk_or2_1 edk_dlat_1 edk_dlat2_1 edk_tap_1
MBISER_LEAVES := $(BISER_LEAVES) edk_mux2_1

CELL_GDS := $(CELLS:%=build/gds/%.gds)
GDS := $(CELL_GDS) $(BLOCKS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef) build/lef/edk_hv_site.lef
LEF := $(CELL_LEF) $(BLOCKS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice) $(BLOCKS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/edkeep_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v) $(BLOCKS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/doc/cells/%.rst) $(BLOCKS:%=build/doc/cells/%.rst)

KIT := $(PDK_ROOT)/ihp-sg13g2
PLATFORM_DIR := build/platform/edkeep
FLOW_WORK := build/flow
ROUTED := $(FLOW_WORK)/results/edkeep/leafbank/base
FLOW_SEED ?= 42

# wall time and CPU time (user and system, of every process the stage ran) of one stage, printed when it ends
SHELL := /bin/bash
timed = start=$$(date +%s); $(1); status=$$?; record=$$(mktemp); times > $$record; cpu=($$(tail -n 1 $$record)); \
	rm -f $$record; \
	printf 'stage %-18s %5d s   CPU user %s system %s\n' "$(2)" $$(( $$(date +%s) - start )) $${cpu[0]} $${cpu[1]}; \
	exit $$status

.PHONY: all layouts lefs extract liberty verilog datasheets views platform flow upset-scan upset-random test test-modes test-others signoff miss-lists check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all:
	@$(call timed,$(MAKE) --no-print-directory layouts lefs,layout)
	@$(call timed,$(MAKE) --no-print-directory extract,extraction)
	@$(call timed,$(MAKE) --no-print-directory liberty,characterisation)
	@$(call timed,$(MAKE) --no-print-directory verilog datasheets,views)
	@$(call timed,$(MAKE) --no-print-directory flow,routed block)

layouts: $(GDS)
lefs: $(LEF)
extract: $(NETLISTS)
liberty: $(LIBS)
verilog: $(VERILOG)
datasheets: $(DATASHEETS)

build/gds/%.gds: cells/%/layout.py edkeep/draw.py tech/rules.toml tech/template.toml
	$(PYTHON) $< $@

# a slice reads its leaves' GDS, and their layout scripts for the inner nets it labels
build/gds/edk_biser.gds: edkeep/slice.py $(BISER_LEAVES:%=build/gds/%.gds) $(BISER_LEAVES:%=cells/%/layout.py)
build/gds/edk_mbiser.gds: edkeep/slice.py $(MBISER_LEAVES:%=build/gds/%.gds) $(MBISER_LEAVES:%=cells/%/layout.py)

build/lef/edk_hv_site.lef: edkeep/lef.py tech/template.toml
	$(PYTHON) -m edkeep.lef --site --out $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl edkeep/lef.py
	$(PYTHON) -m edkeep.lef --gds $< --cdl cells/$*/$*.cdl --cell $* $(LEF_OPTIONS) --out $@

# OpenROAD counts a master as a filler only under CLASS CORE SPACER
build/lef/edk_tap_1.lef: LEF_OPTIONS := --spacer
$(BLOCKS:%=build/lef/%.lef): LEF_OPTIONS := --block

# signoff extract needs the LEF for the port order
build/extracted/%.spice: build/gds/%.gds build/lef/%.lef cells/$$*/$$*.cdl
	$(SIGNOFF) extract $(CONFIG) $*
	test -s $@

# every corner in one pool of ngspice runs; the corner is the first word of the library's suffix (tt_3p30V_25C
# gives tt). The committed Liberty, where there is one, starts the setup and hold searches.
comma := ,
empty :=
space := $(empty) $(empty)
$(LIBS) &: $(CHARACTERISED:%=build/extracted/%.spice) $(CHARACTERISED:%=build/lef/%.lef) $(wildcard edkeep/char/*.py) \
		edkeep/char/estimates.csv
	$(PYTHON) -m edkeep.char $(foreach corner,$(CORNERS),--corner $(firstword $(subst _, ,$(corner))) \
		--out build/lib/edkeep_$(corner).lib $(if $(wildcard lib/edkeep_$(corner).lib),--seed lib/edkeep_$(corner).lib)) \
		--cells $(subst $(space),$(comma),$(CHARACTERISED))

build/verilog/%.v: build/lib/edkeep_tt_3p30V_25C.lib cells/$$*/$$*.v edkeep/verilog.py
	$(PYTHON) -m edkeep.verilog --lib $< --cell $* --source cells/$*/$*.v --out $@ $(UNTIMED_OPTION)

$(UNTIMED:%=build/verilog/%.v) $(UNTIMED:%=build/doc/cells/%.rst): UNTIMED_OPTION := --untimed

# datasheets are read from the committed views, so they are remade after the copy
build/doc/cells/%.rst: cells/$$*/about.rst lef/%.lef $(CORNERS:%=lib/edkeep_%.lib) cells/$$*/$$*.cdl edkeep/datasheet.py edkeep/verilog.py \
		edkeep/char/liberty.py
	$(PYTHON) -m edkeep.datasheet --cell $* --out $@ $(UNTIMED_OPTION)

# a slice's datasheet also gives the distances that the layout check measures, the upset bench's window and the
# missed-update band of the last upset scan
$(BLOCKS:%=build/doc/cells/%.rst): build/doc/cells/%.rst: build/gds/%.gds cells/%/layout.py edkeep/layoutcheck.py signoff/edkeep.toml edkeep/upset.py tests/cases/upset/%_band.csv

# platform for OpenROAD-flow-scripts, from the kit's technology files and the fresh views
platform: $(PLATFORM_DIR)/config.mk

# row cells only: the leaf bank places no slice
$(PLATFORM_DIR)/config.mk: $(wildcard flow/platform/*) $(CELL_GDS) $(CELL_LEF) $(LIBS)
	rm -rf $(PLATFORM_DIR)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/lib $(PLATFORM_DIR)/gds
	cp $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(PLATFORM_DIR)/lef/
	cp $(KIT)/libs.tech/klayout/tech/sg13g2.lyp $(KIT)/libs.tech/klayout/tech/sg13g2.map $(PLATFORM_DIR)/
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(CURDIR)/$(PLATFORM_DIR)/sg13g2.map</map-file>|' \
		$(KIT)/libs.tech/klayout/tech/sg13g2.lyt > $(PLATFORM_DIR)/sg13g2.lyt
	grep -q '<map-file>/' $(PLATFORM_DIR)/sg13g2.lyt
	cp $(CELL_LEF) $(PLATFORM_DIR)/lef/
	cp $(LIBS) $(PLATFORM_DIR)/lib/
	cp $(CELL_GDS) $(PLATFORM_DIR)/gds/
	cp flow/platform/*.tcl $(PLATFORM_DIR)/
	cp flow/platform/config.mk $@

# routed block, stopped at the final ODB and GDS
flow: $(ROUTED)/6_final.gds

$(ROUTED)/6_final.gds: $(PLATFORM_DIR)/config.mk $(wildcard flow/leafbank/*)
	: "$${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
	rm -rf $(FLOW_WORK)
	$(MAKE) --no-print-directory -f $$FLOW_HOME/Makefile DESIGN_CONFIG=$(CURDIR)/flow/leafbank/config.mk \
		EDKEEP_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc) OR_SEED=$(FLOW_SEED) \
		$(CURDIR)/$(ROUTED)/6_final.gds
	test -s $(ROUTED)/6_final.odb

# the datasheets wait for the copy, because a new cell is not yet in the committed Liberty
views: $(LEF) $(LIBS) $(VERILOG)
	cp $(LEF) lef/
	cp $(LIBS) lib/
	for cell in $(CELLS) $(BLOCKS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	$(MAKE) --no-print-directory datasheets
	cp $(DATASHEETS) doc/cells/

# every node of each slice at every strike time, bisected, at both corners, which rewrites the worst strike times
# that the sign-off sets read; then the missed-update band of each slice, and the tables of the upset chapter
UPSET_JOBS ?= $(shell nproc)
UPSET_CORNERS := --corner tt --corner ss
upset-scan: $(BLOCKS:%=build/extracted/%.spice) build/extracted/edk_dlat_1.spice
	$(PYTHON) -m edkeep.upset --cell edk_dlat_1 $(UPSET_CORNERS) --jobs $(UPSET_JOBS)
	for cell in $(BLOCKS); do \
		$(PYTHON) -m edkeep.upset --cell $$cell --set full $(UPSET_CORNERS) --jobs $(UPSET_JOBS) && \
		$(PYTHON) -m edkeep.upset --cell $$cell --set band $(UPSET_CORNERS) --jobs $(UPSET_JOBS) && \
		$(PYTHON) -m edkeep.upset --cell $$cell --summary > build/upset/$$cell.rst || exit 1; \
	done

# strikes at random times at the ceiling, a score only
UPSET_SEED ?= 1
UPSET_DRAWS ?= 100
upset-random: build/extracted/edk_biser.spice
	$(PYTHON) -m edkeep.upset --cell edk_biser --set random --corner tt --corner ss \
		--seed $(UPSET_SEED) --draws $(UPSET_DRAWS) --jobs $(UPSET_JOBS)

# the tests that simulate the extracted slice read its netlist, and the mode tables, which simulate the whole
# slice, run beside the other tests
test: build/extracted/edk_biser.spice build/extracted/edk_mbiser.spice
	@$(MAKE) --no-print-directory -j2 --output-sync=target test-modes test-others

test-modes:
	$(PYTHON) -m pytest -q tests/test_modes.py

test-others:
	$(PYTHON) -m pytest -q tests --ignore=tests/test_modes.py

# the leaks of each slice's sign-off strike set, from the logs of the last signoff run
UPSET_BENCHES := upset_biser upset_mbiser
SIGNOFF_LOGS ?= build/signoff/edkeep/spec
print_miss_lists = for bench in $(UPSET_BENCHES); do for corner in tt ss; do \
		log=$(SIGNOFF_LOGS)/$$bench/$$corner/command.log; \
		grep -q '^leaks = ' $$log || { echo "miss list: no leak count in $$log" >&2; exit 1; }; \
		echo "miss list of $$bench at $$corner:"; grep -E '^(miss  |leaks = )' $$log; \
	done; done

# the miss lists are printed after the verdict, also when signoff fails
signoff:
	$(SIGNOFF) run $(CONFIG); status=$$?; ( $(print_miss_lists) ) || status=1; exit $$status

miss-lists:
	@$(print_miss_lists)

check:
	@$(call timed,$(MAKE) --no-print-directory test,unit tests)
	@$(MAKE) --no-print-directory all
	@$(call timed,$(MAKE) --no-print-directory signoff,signoff)

clean:
	rm -rf build
