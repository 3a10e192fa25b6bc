# fossa-tick

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim tables sizing gds core-png routing test pytest signoff own blocks tolerance enable ramps sag model mismatch sweeps cycle trim-drawn ramps-drawn points-drawn lowvdd-drawn energy clean

all: test

# the timer at typical: frequency, power and edges
sim: gds
	$(SIGNOFF) sim signoff/fossa_tick.toml osc --corner tt --out build/sim

# device tables at the three corners, then the sizes they give
tables:
	$(PYTHON) -m fossa.tables --out build/tables --work build/tables_work --jobs 2

sizing: tables
	$(PYTHON) -m fossa.sizing --tables build/tables

# the drawn core, every leaf and the top in build/gds
gds:
	$(PYTHON) layout/draw.py --out build/gds

# picture of the drawn core for the README and the datasheet
core-png: gds
	$(PYTHON) layout/plot.py build/gds/fossa_core.gds doc/core.png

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

# supply sags before a tick, at every level and length of the row
sag:
	$(OWN) sag --out build/own/sag

# long sweeps, outside CI: the model bench at the three corners, 200
# mismatch samples of the spread bench, then the model's tables and plot
model: gds
	$(SIGNOFF) sim signoff/fossa_tick.toml model --corner tt,ss,ff -j 3 --out build/model

mismatch: gds
	$(SIGNOFF) sim signoff/fossa_tick.toml spread --corner tt --samples 200 -j 2 --out build/spread200

sweeps: model mismatch trim-drawn
	$(PYTHON) -m fossa.sweeps build/model --spread build/spread200 \
		--markdown doc/model_sweeps.md --plot doc/frequency.png --csv doc/trim_samples.csv \
		--trim-plot doc/trim.png --extracted-trim build/drawn/trim

# long sweeps on the extracted leaves, outside CI (doc/sweeps.md)
DRAWN := $(SIGNOFF) sim benches/drawn.toml -j 3
POINTS := tt,tt_v14,tt_v16,tt_v195,tt_t0,tt_t35,tt_t70,ss,ss_v16,ss_v18,ss_v195,ss_t35,ss_t70,ff,ff_v14,ff_v16,ff_v18,ff_t0,ff_t35
LOWVDD := tt_v13,tt_v12,tt_v11,tt_v10,tt_v09,tt_v08,tt_v07,tt_v06,tt_v05,tt_v045,tt_v04

trim-drawn: gds
	$(DRAWN) trim --corner tt,ss,ff --out build/drawn/trim

ramps-drawn: gds
	$(DRAWN) ramps --out build/drawn/ramps
	$(DRAWN) slowramp --out build/drawn/slowramp
	$(DRAWN) slowramp --corner ff --at tramp=12m,15m,17m,20m,30m,50m --out build/drawn/steps_ff
	$(DRAWN) slowramp --corner tt --at tramp=200m,300m,500m --out build/drawn/steps_tt
	$(DRAWN) slowramp --corner ss --at tramp=2,5 --out build/drawn/steps_ss

points-drawn: gds
	$(DRAWN) osc --corner $(POINTS) --out build/drawn/points
	$(DRAWN) supply --corner tt,ss,ff --out build/drawn/supply

lowvdd-drawn: gds
	$(DRAWN) osc --corner $(LOWVDD) --out build/drawn/lowvdd

# energy of a settled cycle on the extracted leaves, at the locked corners,
# the supply ends at typical and the crossings
energy: gds
	$(SIGNOFF) sim benches/drawn.toml energy --corner tt,ss,ff,tt_v14,tt_v195,ss_hot_high,ff_hot_low,sf,fs,ss_cap_low,ff_cap_high -j 3 --out build/energy/drawn

# one settled cycle of the inner nodes at tt, ss and ff, and its picture
cycle: gds
	$(SIGNOFF) sim benches/cycle.toml cycle -j 2 --out build/cycle/run
	$(PYTHON) -m fossa.plots cycle build/cycle/run/spec/cycle/tt doc/cycle.png

clean:
	rm -rf build
