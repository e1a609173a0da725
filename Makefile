# pirbb flow

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pirbb.toml
TABLES := build/sizing/tables
TOP_BENCHES := ac loop cmloop step hd3 noise power startup headroom latch zero rzloop
CROSSING := --corner ff_cold --at temp=85 --at vdd=1.08

.PHONY: setup tables sizing typ corners crossings test layout model datasheet pending clean

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }

$(TABLES)/rppd.csv:
	$(PYTHON) sizing/tables.py --out $(TABLES)

tables: $(TABLES)/rppd.csv

sizing: setup tables
	$(PYTHON) sizing/size_pirbb.py --tables $(TABLES)
	$(PYTHON) -m pytest -q tests/test_sizing.py

typ: setup
	@for bench in $(TOP_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --schematic || exit 1; done
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 0 --schematic

corners: setup
	$(SIGNOFF) run $(CONFIG)

crossings: setup
	-$(SIGNOFF) sim $(CONFIG) ac loop cmloop step hd3 noise latch headroom zero rzloop startup $(CROSSING)
	-$(SIGNOFF) sim crossings/pirbb_passives.toml ac loop cmloop step headroom zero rzloop startup --corner ss_bcs,ff_wcs

test: setup tables
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
