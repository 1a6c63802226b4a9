# abbmatchcells

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/abbmatchcells.toml

.PHONY: all views cells test check-layout plots signoff clean stage stage-mismatch stage-extracted capacitor budget ring ring-sweep \
	fits model-check sweep mc fixed-points sizing vco-standin

all: views

# klayout comes from the system site packages, so the venv only adds pytest
$(PY):
	$(PYTHON) -m venv --system-site-packages $(VENV)

$(VENV)/.test-deps: requirements.txt requirements-test.txt | $(PY)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements-test.txt
	touch $@

views: | $(PY)
	$(PY) -m abbmatchcells.views --gds build/gds --spice build/spice

cells: | $(PY)
	$(PY) -m abbmatchcells.views --spice cells

# pytest exits 5 when it collects nothing, which must not pass
test: $(VENV)/.test-deps vco-standin
	$(PY) -m pytest -v; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; exit 1; fi; \
	exit $$status

check-layout: views
	$(PY) -m abbmatchcells.checks.layout_check --gds build/gds

# delay element characterisation, outside CI; runs go to build/runs
stage: | $(PY)
	$(PY) -m abbmatchcells.bench.stage --csv doc/delay_element.csv

stage-mismatch: | $(PY)
	$(PY) -m abbmatchcells.bench.stage --mismatch 10

# the stage bench on the extracted stage and bias beside the schematic, outside CI
stage-extracted: views | $(PY)
	$(SIGNOFF) extract $(CONFIG) delay_stage delay_bias
	$(PY) -m abbmatchcells.bench.stage --extracted build/extracted

# the VCO with the extracted stage and bias in place of their schematics, for the VCO benches
# outside signoff and the solver test
vco-standin: views | $(PY)
	$(SIGNOFF) extract $(CONFIG) delay_stage delay_bias
	$(PY) -m abbmatchcells.bench.standin write

capacitor: | $(PY)
	$(PY) -m abbmatchcells.bench.capacitor

budget: | $(PY)
	$(PY) -m abbmatchcells.bench.budget

ring: | $(PY)
	$(PY) -m abbmatchcells.bench.ring

ring-sweep: | $(PY)
	$(PY) -m abbmatchcells.bench.ring --sweep --csv doc/ring_sweep.csv

# hand model: device fits and capacitance tables, and the model against the settled ring
fits: $(VENV)/.test-deps
	$(PY) -m abbmatchcells.model.fit

model-check: $(VENV)/.test-deps
	$(PY) -m abbmatchcells.model.check --csv doc/hand_model.csv

# VCO benches on the schematic through signoff, outside CI; CORNER=ff picks one corner
CORNER ?=
sweep mc: views $(VENV)/.test-deps
	$(SIGNOFF) sim $(CONFIG) $@ --schematic $(if $(CORNER),--corner $(CORNER))

# every fixed point of the ring searched and started over VDD steps at the five corners,
# outside CI; the table goes into doc/vco.md
fixed-points: $(VENV)/.test-deps
	$(PY) -m abbmatchcells.bench.startup --steps --doc doc/vco.md

# the sizing loop, outside CI: a new study in build/sizing, JOBS workers sharing the cores;
# the chosen sizes are written with python -m abbmatchcells.sizing --report --write
JOBS ?= 4
sizing: $(VENV)/.test-deps
	rm -f build/sizing/study.db
	$(PY) -m abbmatchcells.sizing --jobs $(JOBS)

$(VENV)/.plot-deps: requirements-plot.txt | $(PY)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	touch $@

plots: $(VENV)/.plot-deps
	PYTHONPATH=. $(PY) doc/plot_cells.py --out doc
	$(PY) doc/plot_delay_element.py --csv doc/delay_element.csv --ring doc/ring_sweep.csv --out doc/delay_element.png
	$(PY) doc/plot_hand_model.py --csv doc/hand_model.csv --out doc/hand_model.png
	$(PY) doc/plot_vco.py --values build/signoff/abbmatchcells/spec/values.csv --out doc/vco.png
	$(PY) doc/plot_sizing.py --csv doc/sizing_trials.csv --out doc/sizing.png

signoff: views $(VENV)/.test-deps
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
