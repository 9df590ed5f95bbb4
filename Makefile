PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
SOURCES := $(wildcard cells/*.sp cells/*.toml dikeep/*.py)
STAMP := build/.layouts
EXTRACTED := build/.extracted
CHARACTERISED := build/.characterised
VIEWS := build/.views
BLOCK := build/.block
BLOCK_SOURCES := $(wildcard block/*.v block/*.sdc block/*.tcl block/*.py block/*.mk block/Makefile block/platform/* block/sim/*)
TIMED = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv layouts extract characterise views block test unit signoff clean

all: $(BLOCK)

# the stamp is a plain file, because .venv/bin/python links to the system interpreter and touch would follow the link
$(INSTALLED): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(INSTALLED)

venv: $(INSTALLED)

$(STAMP): $(INSTALLED) $(SOURCES)
	@$(call TIMED,$(PY) -m dikeep.build --out build,layouts)
	touch $(STAMP)

layouts: $(STAMP)

$(EXTRACTED): $(STAMP)
	@$(call TIMED,signoff extract signoff/dikeep.toml,extraction)
	touch $(EXTRACTED)

extract: $(EXTRACTED)

$(CHARACTERISED): $(EXTRACTED)
	@$(call TIMED,$(PY) -m dikeep.characterise --out build/char,characterisation)
	touch $(CHARACTERISED)

characterise: $(CHARACTERISED)

# verilog delays come from the typical corner's liberty
$(VIEWS): $(CHARACTERISED)
	rm -rf build/lib build/verilog
	$(PY) -m dikeep.liberty --char build/char --lef build/lef --out build/lib
	$(PY) -m dikeep.verilog --lib build/lib/dikeep_hv_tt_3v30_25c.lib --out build/verilog
	touch $(VIEWS)

# the routed block, its STA, phase and spacing checks and its gate-level simulation
$(BLOCK): $(VIEWS) $(BLOCK_SOURCES)
	rm -rf build/block
	@$(call TIMED,$(MAKE) --no-print-directory -C block PYTHON=$(abspath $(PY)),block)
	touch $(BLOCK)

block: $(BLOCK)

views: $(VIEWS)
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# the unit tests read the layouts, extracted netlists, characterisation and routed block in build/
unit: $(BLOCK)
	@$(call TIMED,$(PY) -m pytest -q tests,unit tests)

signoff: $(BLOCK)
	@$(call TIMED,signoff run signoff/dikeep.toml,signoff)

test: unit signoff

clean:
	rm -rf build
