BUILD_DIR ?= ../build
RESULTS_DIR ?= $(BUILD_DIR)/block
LIBERTY ?= $(BUILD_DIR)/lib/dikeep_hv_tt_3v30_25c.lib
CTS_LIBERTY ?= $(BUILD_DIR)/lib/dikeep_hv_ss_3v00_125c.lib
PYTHON ?= ../.venv/bin/python
OPENROAD ?= openroad
KIT_DIR = $(FLOW_HOME)/platforms/ihp-sg13g2

UTILISATION ?= 0.5
DRT_ITERATIONS ?= 10
SPACING_PASSES ?= 3
THREADS ?= 2

export BUILD_DIR RESULTS_DIR LIBERTY CTS_LIBERTY UTILISATION DRT_ITERATIONS SPACING_PASSES THREADS PYTHON

FINAL = $(RESULTS_DIR)/6_final
LOG_DIR = $(RESULTS_DIR)/logs
VIEWS = $(wildcard $(BUILD_DIR)/lef/*.lef) $(LIBERTY)
COMMON = load.tcl $(wildcard platform/*.tcl) dikeep_readout.sdc

TIMED = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

# one openroad run a step, its log kept and shown from the end on failure
STEP = mkdir -p $(LOG_DIR) && $(OPENROAD) -exit -no_init -no_splash $(1).tcl > $(LOG_DIR)/$(1).log 2>&1 \
	|| { tail -n 40 $(LOG_DIR)/$(1).log; exit 1; }

.PHONY: all block kit phase spacing clean

all:
	@$(call TIMED,$(MAKE) --no-print-directory block phase spacing timing sim,block place route and sta)

# the project's own checks of the domino phase rule and of the held outputs' spacing
CHECK = PYTHONPATH=.. $(PYTHON) -m dikeep

phase: $(FINAL).v
	$(CHECK).phase --netlist $(FINAL).v --top dikeep_readout --sdc dikeep_readout.sdc --cells ../cells

spacing: $(FINAL).def | kit
	$(CHECK).spacing --def $(FINAL).def --tech-lef $(KIT_DIR)/lef/sg13g2_tech.lef --cells ../cells

block: $(FINAL).gds

kit:
	@test -n "$(FLOW_HOME)" -a -d "$(KIT_DIR)" || { echo "FLOW_HOME does not hold platforms/ihp-sg13g2"; exit 1; }

$(RESULTS_DIR)/2_floorplan.odb: floorplan.tcl dikeep_readout.v $(COMMON) $(VIEWS) | kit
	@$(call TIMED,$(call STEP,floorplan),floorplan)
	@grep -E '^(floorplan|tap distance):' $(LOG_DIR)/floorplan.log

$(RESULTS_DIR)/3_place.odb: place.tcl $(RESULTS_DIR)/2_floorplan.odb
	@$(call TIMED,$(call STEP,place),place)

$(RESULTS_DIR)/4_cts.odb: cts.tcl clock_slew.tcl $(RESULTS_DIR)/3_place.odb $(CTS_LIBERTY)
	@$(call TIMED,$(call STEP,cts),clock tree)

$(RESULTS_DIR)/5_route.odb: route.tcl $(RESULTS_DIR)/4_cts.odb
	@$(call TIMED,$(call STEP,route),route)

$(FINAL).odb $(FINAL).def $(FINAL).v $(FINAL)_full.v $(FINAL).spef &: finish.tcl $(RESULTS_DIR)/5_route.odb
	@$(call TIMED,$(call STEP,finish),fill and write)
	@grep -E '^(held_out|Design area)' $(LOG_DIR)/route.log $(LOG_DIR)/finish.log | cut -d: -f2-

$(FINAL).gds: merge_gds.py $(FINAL).def $(wildcard $(BUILD_DIR)/gds/*.gds) | kit
	@$(call TIMED,$(PYTHON) merge_gds.py --def $(FINAL).def \
		--tech-lef $(KIT_DIR)/lef/sg13g2_tech.lef --lef-dir $(BUILD_DIR)/lef --gds-dir $(BUILD_DIR)/gds \
		--map $(KIT_DIR)/sg13g2.map --top dikeep_readout --out $(FINAL).gds \
		> $(LOG_DIR)/merge_gds.log 2>&1 || { cat $(LOG_DIR)/merge_gds.log; exit 1; },gds)

clean:
	rm -rf $(RESULTS_DIR)

FINAL_V = $(FINAL).v
FINAL_SPEF = $(FINAL).spef
TIMING_DIR = $(RESULTS_DIR)
LIB_DIR = $(BUILD_DIR)/lib
include timing.mk
