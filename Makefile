# NarrowBias
#   make            every bench of the whole circuit at typical, side by side (signoff sim, schematic), then the table
#   make test       CI: the measurement code's tests, then `signoff run` whole on each configuration
#   make nokick     start-up without the kick's precharge at tt and ss_cold, beside the kicked one [O1]
#   make trimsweep  the trim search at every corner, and start-up at codes 0, 15 and the chosen code
#   make rampstart  power-on settling from the supply ramp, run to the end at every corner
#   make crossings  each block's shortest bench at the crossings of the specification's ranges
#   make model      the Verilog-A model compiled with openvaf into build/model/narrowbias.osdi
#   make duty       average supply current at 200 us on in every 20 ms: the model at every corner, the transistors at tt
#   make datasheet  every bench on the schematic (about 30 minutes on 8 cores), then doc/datasheet.md beside the last signoff run
#   make layout     the drawn blocks' GDS from layout/*.py into build/gds/ (klayout.db)
#   make layout-png the drawn blocks' pictures in doc/ (committed)
# signoff and ngspice are tools the project needs (README.md). JOBS benches run at once (trim runs two
# ngspice processes by itself).

SIGNOFF ?= signoff
PYTHON  ?= python3
OPENVAF ?= openvaf
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)
CONFIG  := signoff/narrowbias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc startup ramp line iq pd loop follow trimstep trim vstep glitch powerup dutycycle \
           firstedge model
TYPICAL := build/typical
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/nb_*.py))

.PHONY: all typical test pytest signoff nokick trimsweep rampstart crossings model duty datasheet layout layout-png $(BENCHES:%=typical-%)

all: typical

typical: layout model
	@status=0; $(MAKE) --no-print-directory -k -j$(JOBS) $(BENCHES:%=typical-%) || status=1; \
	echo; echo "== NarrowBias at tt (schematic; signoff sim, each bench in $(TYPICAL)/BENCH)"; \
	echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	echo "|---|---|---|---|---|---|---|---|"; \
	for b in $(BENCHES); do tail -n +3 $(TYPICAL)/$$b/spec/table.md 2>/dev/null || \
	  echo "| $$b | | | | tt | | | no table: see $(TYPICAL)/$$b.log |"; done; \
	exit $$status

$(BENCHES:%=typical-%): typical-%:
	@mkdir -p $(TYPICAL)
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 -j 1 --out $(TYPICAL)/$* \
	  > $(TYPICAL)/$*.log 2>&1; status=$$?; \
	  echo "== $* at tt: $$(head -n 1 $(TYPICAL)/$*.log)"; exit $$status

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, whatever the one before gave; the target fails if any did
signoff: layout model
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || status=1; done; \
	exit $$status

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/sky130.py
	$(PYTHON) $< $@

layout-png:
	@set -e; for s in $(wildcard layout/nb_*.py); do \
	  b=$$(basename $$s .py); $(PYTHON) $$s build/gds/$$b.gds --png doc/$${b}_layout.png; done

nokick: layout
	$(PYTHON) benches/nokick.py

trimsweep: layout
	$(PYTHON) benches/trim_report.py

rampstart: layout
	$(PYTHON) benches/rampstart.py

crossings: layout
	$(PYTHON) benches/crossings.py

model: build/model/narrowbias.osdi

# generic CPU so that the library also loads on a machine other than the one that built it
build/model/narrowbias.osdi: model/narrowbias.va
	@mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic -o $@ $<

duty: model layout
	$(PYTHON) benches/duty.py

# the schematic run beside the extracted one of `make signoff` (build/signoff/); names of the two runs
# for the datasheet's text go in DATASHEET_ARGS (--extracted-name, --schematic-name)
datasheet: layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --schematic -j $(JOBS) --out build/datasheet/schematic
	$(PYTHON) doc/datasheet.py $(DATASHEET_ARGS)
