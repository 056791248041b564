# NarrowBias
#   make          every bench of the whole circuit at typical (signoff sim, schematic), then the table
#   make test     CI: the measurement code's tests, then `signoff run` whole on each configuration
#   make nokick   start-up without the kick's precharge at tt and ss_cold, beside the kicked one [O1]
#   make trimsweep  the trim search at every corner: chosen codes and every miss, to docs/results/
# signoff and ngspice are tools the project needs (README.md).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/narrowbias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc startup ramp line iq pd loop follow trimstep trim powerup

.PHONY: all typical test pytest signoff nokick trimsweep

all: typical

typical:
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b at tt"; $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples 0; done
	@echo; echo "== NarrowBias at tt (schematic; signoff sim, one bench at a time)"
	@for b in $(BENCHES); do tail -n +3 build/signoff/narrowbias.sim.$$b/spec/table.md; done \
	  | sort -u | sed '1i | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|'

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

nokick:
	$(PYTHON) benches/nokick.py

trimsweep:
	$(PYTHON) benches/trim_report.py
