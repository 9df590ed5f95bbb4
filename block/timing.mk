FINAL_V ?= ../build/block/6_final.v
FINAL_SPEF ?= ../build/block/6_final.spef
SDC ?= dikeep_readout.sdc
TIMING_DIR ?= ../build/block
LIB_DIR ?= ../build/lib
MODEL_DIR ?= ../build/verilog
STA ?= sta
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

LIB_TT := $(LIB_DIR)/dikeep_hv_tt_3v30_25c.lib
LIB_SS := $(LIB_DIR)/dikeep_hv_ss_3v00_125c.lib
LIB_FF := $(LIB_DIR)/dikeep_hv_ff_3v30_m40c.lib
STA_REPORTS := $(TIMING_DIR)/sta_tt.rpt $(TIMING_DIR)/sta_ss.rpt $(TIMING_DIR)/sta_ff.rpt
SDF_FILE := $(TIMING_DIR)/6_final_tt.sdf
SIM_DIR := $(TIMING_DIR)/sim
TIMING_CHECK := PYTHONPATH=.. $(PYTHON) -m dikeep.timing

# arguments: corner, liberty file, report, SDF and log. The log is shown on a
# failure and on any OpenSTA warning, since a warning can mean a lost constraint.
RUN_STA = mkdir -p $(TIMING_DIR) && \
	CORNER=$(1) LIBERTY=$(2) NETLIST=$(FINAL_V) SPEF=$(FINAL_SPEF) SDC=$(SDC) REPORT=$(3) SDF=$(4) \
	$(STA) -no_splash -exit sta.tcl > $(5) 2>&1 || { cat $(5); exit 1; }; \
	if grep -q '^Warning' $(5); then cat $(5); echo "sta: warnings in $(5)"; exit 1; fi

.PHONY: timing sdf sim

timing: $(STA_REPORTS)
	$(TIMING_CHECK) $(STA_REPORTS)

$(TIMING_DIR)/sta_tt.rpt: $(FINAL_V) $(FINAL_SPEF) $(SDC) $(LIB_TT) sta.tcl clock_slew.tcl
	@rm -f $@
	@$(call RUN_STA,tt,$(LIB_TT),$@.part,,$(TIMING_DIR)/sta_tt.log)
	@mv $@.part $@

$(TIMING_DIR)/sta_ss.rpt: $(FINAL_V) $(FINAL_SPEF) $(SDC) $(LIB_SS) sta.tcl clock_slew.tcl
	@rm -f $@
	@$(call RUN_STA,ss,$(LIB_SS),$@.part,,$(TIMING_DIR)/sta_ss.log)
	@mv $@.part $@

# ff is the corner for hold
$(TIMING_DIR)/sta_ff.rpt: $(FINAL_V) $(FINAL_SPEF) $(SDC) $(LIB_FF) sta.tcl clock_slew.tcl
	@rm -f $@
	@$(call RUN_STA,ff,$(LIB_FF),$@.part,,$(TIMING_DIR)/sta_ff.log)
	@mv $@.part $@

sdf: $(SDF_FILE)

$(SDF_FILE): $(FINAL_V) $(FINAL_SPEF) $(SDC) $(LIB_TT) sta.tcl clock_slew.tcl
	@rm -f $@
	@$(call RUN_STA,tt,$(LIB_TT),,$@.part,$(TIMING_DIR)/sdf_tt.log)
	@mv $@.part $@

# write_sdf leaves the typical value of a triple empty and gives equal minimum
# and maximum at one corner, so the maximum is annotated
sim: $(SDF_FILE) sim/readout_tb.v
	@mkdir -p $(SIM_DIR)
	@rm -f $(SIM_DIR)/readout_tb.vvp $(SIM_DIR)/sim.log
	@$(IVERILOG) -g2012 -gspecify -ginterconnect -Tmax -s readout_tb -o $(SIM_DIR)/readout_tb.vvp \
		sim/readout_tb.v $(FINAL_V) $(MODEL_DIR)/*.v > $(SIM_DIR)/compile.log 2>&1 \
		|| { cat $(SIM_DIR)/compile.log; exit 1; }
	@$(VVP) -n $(SIM_DIR)/readout_tb.vvp +sdf=$(abspath $(SDF_FILE)) > $(SIM_DIR)/sim.log 2>&1 \
		|| { cat $(SIM_DIR)/sim.log; exit 1; }
	@$(TIMING_CHECK) --sim $(SIM_DIR)/sim.log --sdf $(SDF_FILE) --compile $(SIM_DIR)/compile.log
