PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SIZING := design/sram10t.toml
CONFIG := signoff/sram10t.toml
CORES ?= $(shell nproc)
PIP := $(BIN)/pip install --no-cache-dir --disable-pip-version-check -q

.PHONY: all venv netlists layout report test pytest signoff clean

all: netlists layout report

$(BIN)/girsa: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PIP) -r requirements.txt
	$(PIP) --no-deps -e .
	touch $@

venv: $(BIN)/girsa

# the committed netlists are rebuilt here, and signoff holds them equal
netlists: venv
	$(BIN)/girsa netlist --sizing $(SIZING) --out build/netlists

layout: venv
	$(BIN)/girsa layout --sizing $(SIZING) --out build/gds

report: netlists layout
	signoff sim $(CONFIG) hold write retention leakage --corner tt --samples 0 -j $(CORES)

test: pytest signoff

pytest: netlists layout
	$(BIN)/pytest -q

signoff: netlists layout
	signoff run $(CONFIG) -j $(CORES)

clean:
	rm -rf build
