PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SOURCES := $(wildcard cells/*.sp cells/*.toml dikeep/*.py)
STAMP := build/.layouts
TIMED = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv layouts views test unit signoff clean

all: $(STAMP)

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

venv: $(PY)

$(STAMP): $(PY) $(SOURCES)
	@$(call TIMED,$(PY) -m dikeep.build --out build,layouts)
	touch $(STAMP)

layouts: $(STAMP)

views: $(STAMP)
	mkdir -p lef
	cp build/lef/*.lef lef/

unit: $(PY)
	@$(call TIMED,$(PY) -m pytest -q tests,unit tests)

signoff: $(STAMP)
	@$(call TIMED,signoff run signoff/dikeep.toml,signoff)

test: unit signoff

clean:
	rm -rf build
