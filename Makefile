# kite-spike

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kite_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise loop tran startup xnforce
CORNER ?= tt

.PHONY: all lock netlists figures test pytest signoff

all: figures

# copy the locked limits; never edit the copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

netlists: spice/kite_caparray.sp

spice/kite_caparray.sp: spice/gen_caparray.py
	$(PYTHON) spice/gen_caparray.py

# every bench at one corner, figures printed
figures: lock netlists
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff: lock netlists
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff
