PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SIZING := design/sram10t.toml
SIX_T := design/sram6t.toml
CONFIG := signoff/sram10t.toml
CORES ?= $(shell nproc)
PIP := $(BIN)/pip install --no-cache-dir --disable-pip-version-check -q

FIT := build/fit
CORNERS := $(shell $(PYTHON) -c 'from girsa import spice; print(*spice.corners())' 2>/dev/null)
TABLES := $(CORNERS:%=$(FIT)/%.json)

.PHONY: all venv fit netlists layout report test pytest check-model signoff refine clean FORCE

all: fit netlists layout report

$(BIN)/girsa: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PIP) -r requirements.txt
	$(PIP) --no-deps -e .
	touch $@

venv: $(BIN)/girsa

# the tables are refitted when one is missing, when the fit or the model changes, or when a corner's settings change
fit: $(TABLES)
	@test -n "$(CORNERS)" || { echo "make: no corners could be read from $(CONFIG)" >&2; exit 1; }

$(TABLES) &: girsa/fit.py girsa/device.py $(FIT)/corners.txt | venv
	$(BIN)/girsa fit -j $(CORES) --out $(FIT)

# rewritten only when the corner settings differ, so that an unrelated edit of the configuration refits nothing
$(FIT)/corners.txt: FORCE | venv
	@mkdir -p $(@D)
	@$(BIN)/python -c 'import json; from girsa import spice; print(json.dumps(spice.corners(), indent=1, sort_keys=True))' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# the committed netlists are rebuilt here, and signoff holds them equal
netlists: venv
	$(BIN)/girsa netlist --sizing $(SIZING) --out build/netlists
	$(BIN)/girsa netlist --sizing $(SIX_T) --out build/netlists

layout: venv
	$(BIN)/girsa layout --sizing $(SIZING) --out build/gds

report: netlists layout
	signoff sim $(CONFIG) hold write retention leakage --corner tt --samples 0 -j $(CORES)

test: pytest check-model signoff

pytest: netlists layout
	$(BIN)/pytest -q

check-model: netlists fit
	$(BIN)/girsa check-model netlists/sram10t_cell.spice

signoff: netlists layout fit
	signoff run $(CONFIG) -j $(CORES)

# not part of the build: the searches take about half an hour on 8 cores, and their results are committed
refine: fit
	$(BIN)/girsa start --out build/start.toml
	$(BIN)/girsa refine --start build/start.toml --out $(SIZING) -j $(CORES)
	$(BIN)/girsa start --cell sram6t_cell --out build/start6t.toml
	$(BIN)/girsa refine --start build/start6t.toml --out $(SIX_T) -j $(CORES)

clean:
	rm -rf build
