# pirbb flow

# The Python packages live in a virtual environment of the project's own, and its
# python3 comes first on PATH, so the post scripts that signoff runs find them too.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
SYSTEM_PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/pirbb.toml
DRAWN := core fbnet bias cmfb
DRAWN_CONFIGS := $(DRAWN:%=signoff/pirbb_%.toml)
GDS := $(DRAWN:%=build/layout/pirbb_%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TABLES := build/sizing/tables
TOP_BENCHES := ac loop cmloop step hd3 noise power startup headroom latch zero_schematic rzloop overload output_cm gain_change
CROSSING := --corner ff_cold --at temp=85 --at vdd=1.08
MODEL_PARAMS := build/signoff/pirbb.sim.model/spec/model/tt/pirbb_params.txt
PARAMS ?=

.PHONY: setup tables sizing typ corners crossings test gds layout rules picture model multitone twotone datasheet pending clean

$(VENV)/bin/python3:
	$(SYSTEM_PYTHON) -m venv $(VENV)

setup: $(VENV)/bin/python3
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@for tool in iverilog vvp verilator; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done

$(TABLES)/rppd.csv: | setup
	$(PYTHON) sizing/tables.py --out $(TABLES)

tables: $(TABLES)/rppd.csv

sizing: setup tables
	$(PYTHON) sizing/size_pirbb.py --tables $(TABLES)
	$(PYTHON) -m pytest -q tests/test_sizing.py

typ: setup
	@for bench in $(TOP_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --schematic || exit 1; done
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 0 --schematic

corners: setup gds
	for config in $(DRAWN_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) run $(CONFIG)

# Both crossings run even when the first misses a row, and the target fails if either did
crossings: setup gds
	status=0; \
	$(SIGNOFF) sim $(CONFIG) ac loop cmloop step hd3 noise latch headroom zero zero_schematic rzloop startup overload $(CROSSING) || status=1; \
	$(SIGNOFF) sim crossings/pirbb_passives.toml ac loop cmloop step headroom zero zero_schematic rzloop startup --corner ss_bcs,ff_wcs || status=1; \
	exit $$status

# The tests and the drawn cells' sign-offs are mostly single-threaded, so they run
# beside the whole amplifier's sign-off, each into its own log under build/logs.
test: setup tables gds
	@mkdir -p build/logs
	@echo "running the tests and the sign-off of $(DRAWN) beside signoff run $(CONFIG)"
	@status=0; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & tests=$$!; \
	for config in $(DRAWN_CONFIGS); do \
		$(SIGNOFF) run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 & echo $$! > build/logs/$$(basename $$config .toml).pid; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for config in $(DRAWN_CONFIGS); do \
		name=$$(basename $$config .toml); wait $$(cat build/logs/$$name.pid) || status=1; \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	wait $$tests || status=1; echo "== pytest"; cat build/logs/pytest.log; \
	exit $$status

pending:
	@cat signoff/pending

# Magic runs in build/layout so that the generators' cells stay out of the tree
gds:
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "PYTHON_EXE=$(PYTHON_EXE) has no klayout module"; exit 1; }
	mkdir -p build/layout
	rm -f $(GDS)
	for cell in $(DRAWN); do \
		(cd build/layout && PYTHON_EXE=$(PYTHON_EXE) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/pirbb_$$cell.tcl) || exit 1; \
	done
	for gds in $(GDS); do test -s $$gds || { echo "$$gds was not written"; exit 1; }; done

layout: gds
	for config in $(DRAWN_CONFIGS); do $(SIGNOFF) run $$config --only drc,lvs,pex || exit 1; done
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

rules: gds
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

picture: gds
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot_layout.py build/layout/pirbb_$$cell.gds doc/pirbb_$${cell}_layout.png || exit 1; done

# The model bench fits the model to the blocks at tt and runs it in Icarus and Verilator
model: setup gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# PARAMS=FILE runs the model on that parameter file instead of the one make model writes
multitone: setup $(if $(PARAMS),,model)
	$(PYTHON) benches/model/multitone.py --params $(or $(PARAMS),$(MODEL_PARAMS)) --folder build/multitone \
		--record model/multitone_record.txt --command "make multitone$(if $(PARAMS), PARAMS=$(PARAMS))"

twotone: setup $(if $(PARAMS),,model)
	$(SIGNOFF) sim records/pirbb_twotone.toml twotone --corner tt --schematic -j 1
	$(PYTHON) benches/model/multitone.py --params $(or $(PARAMS),$(MODEL_PARAMS)) --folder build/twotone \
		--tones-mhz 9,11 --record-us 1 --record build/twotone/model_record.txt

# The datasheet reads the last runs of the configurations in signoff/ and runs only its own HD3 sweeps
datasheet: setup
	$(PYTHON) datasheet/build_datasheet.py

clean:
	rm -rf build
