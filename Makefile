# kite-spike

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kite_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc ac noise model loop tran startup xnforce
CORNER ?= tt

.PHONY: all lock netlists layout plots figures test pytest signoff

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
