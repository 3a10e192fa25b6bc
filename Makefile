# fossa-tick

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim tables sizing test pytest signoff own blocks tolerance enable ramps clean

all: test

# the timer at typical: frequency, power and edges
sim:
	$(SIGNOFF) sim signoff/fossa_tick.toml osc --corner tt --out build/sim

# device tables at the three corners, then the sizes they give
tables:
	$(PYTHON) -m fossa.tables --out build/tables --work build/tables_work --jobs 2

sizing: tables
	$(PYTHON) -m fossa.sizing --tables build/tables

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# own rows, outside CI
own: blocks tolerance enable ramps

blocks:
	$(PYTHON) -m fossa.blockruns restorer --corner tt ss ff
	$(PYTHON) -m fossa.blockruns isrc

tolerance enable ramps:
	$(PYTHON) -m fossa.wholeruns $@ --jobs 3

clean:
	rm -rf build
