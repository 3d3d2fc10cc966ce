# kite-spike

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kite_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc ac noise model loop tran startup xnforce
CORNER ?= tt

.PHONY: all lock netlists layout plots figures rejection curves tables test pytest signoff

all: layout figures

# copy the locked limits; never edit the copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

netlists: spice/kite_caparray.sp benches/nodeset.inc

# layouts, one Magic Tcl script a cell
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kite_*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# layout plots for the documents, committed
PLOTS := $(patsubst layout/%.tcl,doc/plots/%_layout.png,$(wildcard layout/kite_*.tcl))

plots: $(PLOTS)

doc/plots/%_layout.png: build/layout/%.gds doc/plot_layout.py
	klayout -zz -r doc/plot_layout.py -rd cell=$*

spice/kite_caparray.sp: spice/gen_caparray.py
	$(PYTHON) spice/gen_caparray.py

# nodesets from the settled channel, for the benches' operating points
benches/nodeset.inc benches/nodeset_loop.inc &: benches/gen_nodeset.py benches/channel.inc signoff/kite_lna.toml $(wildcard spice/kite_*.sp)
	$(PYTHON) benches/gen_nodeset.py

# every bench at one corner, figures printed
figures: lock netlists layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# common-mode and supply rejection: nominal corners, then mismatch at tt and the worst corner
JOBS ?= 3
REJECTION := $(SIGNOFF) sim benches/rejection.toml rejection -j $(JOBS)

rejection: lock netlists layout
	rm -rf build/rejection
	@mkdir -p build/rejection doc/records
	@run() { log=build/rejection/$$1.log; shift; \
		echo "$$*" > $$log; \
		"$$@" 2>&1 | tee -a $$log; }; \
	run corners $(REJECTION) --corner tt,slow_cold,slow_hot,fast_hot --out build/rejection/corners; \
	worst=$$($(PYTHON) -m model.rejection worst build/rejection/corners) || exit 1; \
	for corner in $$(echo tt $$worst | tr ' ' '\n' | sort -u); do \
		run samples_$$corner $(REJECTION) --corner $$corner --samples 30 --out build/rejection/samples_$$corner; \
	done; \
	$(PYTHON) -m model.rejection record build/rejection --output doc/records/rejection.txt

# datasheet curves from a channel run, committed
RUNS ?= build/signoff/kite_lna/spec

curves:
	$(PYTHON) doc/plot_curves.py $(RUNS)

# datasheet tables from the runs of every configuration, committed
tables:
	$(PYTHON) doc/tables.py --runs build/signoff --out doc/datasheet_tables.rst

pytest:
	$(PYTHON) -m pytest -q tests

signoff: lock netlists layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff
