# fossa-tick

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim tables sizing gds routing test pytest signoff own blocks tolerance enable ramps clean

all: test

# the timer at typical: frequency, power and edges
sim:
	$(SIGNOFF) sim signoff/fossa_tick.toml osc --corner tt --out build/sim

# device tables at the three corners, then the sizes they give
tables:
	$(PYTHON) -m fossa.tables --out build/tables --work build/tables_work --jobs 2

sizing: tables
	$(PYTHON) -m fossa.sizing --tables build/tables

# the drawn core, every leaf and the top in build/gds
gds:
	$(PYTHON) layout/draw.py --out build/gds

# top-level wire loads of the drawn core, for ip/fossa_tick.sp
routing: gds
	$(SIGNOFF) run signoff/fossa_core.toml --only pex
	$(PYTHON) -m fossa.routing

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# own rows, outside CI, at each row's corners or at OWN_CORNERS=tt,ss,...
OWN := $(SIGNOFF) sim benches/own.toml -j 2 $(if $(OWN_CORNERS),--corner $(OWN_CORNERS))

own: blocks tolerance enable ramps
	$(OWN) trim --out build/own/trim

blocks:
	$(OWN) isrc comparator charge --out build/own/blocks

tolerance enable:
	$(OWN) $@ --out build/own/$@

ramps:
	$(OWN) ramps dip --out build/own/ramps

clean:
	rm -rf build
