# kite-spike

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kite_lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc ac noise model loop tran startup xnforce rejection artifact blanking
CORNER ?= tt

.PHONY: all lock netlists rtl layout extracted plots figures rejection curves tables test pytest signoff devices bench-times powerup cross-corners linearity ff-sweep long-train artifact-sweep stim-train stim-bare-supply stim-samples

all: layout extracted rtl figures

# copy the locked limits; never edit the copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

netlists: spice/kite_caparray.sp benches/nodeset.inc benches/stim_loop_pump.inc benches/nodeset_stim_loop.inc benches/nodeset_stim.inc build/nodeset_closedloop.inc

# the stimulator's sequencer for d_cosim, with the bench-only wrapper that holds its clock
rtl: build/rtl/stimseq_cosim.vvp

build/rtl/stimseq_cosim.vvp: rtl/kite_stimseq.sv benches/stimseq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s kite_stimseq_cosim $^

# layouts, one Magic Tcl script a cell
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/kite_*.tcl))

layout: $(LAYOUTS)

# The channel drawn whole places the leaf cells' GDS, and also writes its LEF and where each leaf lies.
LEAF_LAYOUTS := $(filter-out build/layout/kite_lna.gds build/layout/kite_stim%.gds,$(LAYOUTS))
build/layout/kite_lna.gds: $(LEAF_LAYOUTS)

# Magic leaves EXTBlock out of rppd and rhigh, and nSD out of rhigh, so they are added to its GDS.
build/layout/%.gds: layout/%.tcl layout/helpers.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

# Merge the parallel fingers of the cells whose own netlists the sign-off simulates (their extracted key).
# These cells hold unit-finger arrays that must stay unit fingers for matching, and Magic extracts every
# finger as its own device, which multiplies the cost of every bench that holds them. layout/extract.toml
# extracts them, because a configuration whose extracted key names a cell cannot extract that cell.
MERGED := kite_ota kite_inputdc kite_bias kite_vcm kite_stimamp kite_stimnull
EXTRACTED := $(patsubst %,build/extracted/%_merged.spice,$(MERGED))

extracted: $(EXTRACTED) build/extracted/kite_lna_merged.spice build/extracted/kite_lna_loop.spice

build/extracted/%_merged.spice: build/layout/%.gds spice/%.sp layout/extract.toml layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# The channel drawn whole, extracted flat: the sign-off names its nets by the schematic's paths joined with
# underscores, the spelling to which it also respells the benches' probes and nodesets, and numbers its
# devices. layout/channel_netlist.py names each device by the leaf instance that holds it, in the same
# spelling, and merges the fingers within each leaf cell. The loop bench's copy opens the three loops at
# the cells' ports.
CHANNEL_SCHEMATICS := spice/kite_lna.sp spice/kite_feedback.sp $(patsubst %,spice/%.sp,kite_ota kite_caparray kite_pseudores kite_inputdc kite_servo kite_bias kite_vcm kite_blank)

build/extracted/kite_lna_merged.spice: build/layout/kite_lna.gds $(CHANNEL_SCHEMATICS) layout/extract.toml layout/channel_netlist.py layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml kite_lna
	$(PYTHON) layout/channel_netlist.py build/extracted/kite_lna.spice build/layout/kite_lna_cells.txt $@ $(CHANNEL_SCHEMATICS)

build/extracted/kite_lna_loop.spice: build/extracted/kite_lna_merged.spice layout/loop_netlist.py
	$(PYTHON) layout/loop_netlist.py $< $@

# layout plots for the documents, committed
PLOTS := $(patsubst layout/%.tcl,doc/plots/%_layout.png,$(wildcard layout/kite_*.tcl))

plots: $(PLOTS)

doc/plots/%_layout.png: build/layout/%.gds doc/plot_layout.py
	klayout -zz -r doc/plot_layout.py -rd cell=$*

spice/kite_caparray.sp: spice/gen_caparray.py
	$(PYTHON) spice/gen_caparray.py

# nodesets from the settled channel, for the benches' operating points
benches/nodeset.inc benches/nodeset_loop.inc benches/nodeset_loop_flat.inc benches/nodeset_pseudores.inc benches/nodeset_xn_plus.inc benches/nodeset_xn_minus.inc &: benches/gen_nodeset.py benches/nodeset_start.inc benches/channel.inc benches/electrodes.inc signoff/kite_lna.toml $(filter-out spice/kite_stim%.sp,$(wildcard spice/kite_*.sp)) build/extracted/kite_lna_merged.spice
	$(PYTHON) benches/gen_nodeset.py

# the pump with a probe at each amplifier's output, for the stimulator's loop bench
benches/stim_loop_pump.inc: benches/gen_stim_loop.py spice/kite_stimpump.sp
	$(PYTHON) benches/gen_stim_loop.py

# the stimulator's nodesets, awake for its loop bench and asleep for the closed-loop bench
benches/nodeset_stim_loop.inc benches/nodeset_stim.inc &: benches/gen_stim_nodeset.py benches/stim_loop.sp benches/stim_loop_pump.inc benches/stim_cells.inc $(wildcard spice/kite_stim*.sp) signoff/kite_stim.toml
	$(PYTHON) benches/gen_stim_nodeset.py

# the closed-loop bench's nodesets, moved to the ground of its circuits (its vss_level), with kite_blank's
# phases as blank high holds them at its operating point
build/nodeset_closedloop.inc: benches/shift_nodeset.py benches/closedloop.sp benches/nodeset.inc benches/nodeset_stim.inc benches/nodeset_blank_high.inc
	$(PYTHON) benches/shift_nodeset.py benches/closedloop.sp $@ benches/nodeset.inc benches/nodeset_stim.inc benches/nodeset_blank_high.inc

# Run every bench at one corner and print its figures, then the rows missed there.
# A missed row does not stop the others; only a bench that could not run fails the target.
FIGURES_LOG := build/figures/$(CORNER).log

figures: lock netlists layout extracted rtl
	@mkdir -p build/figures
	@: > $(FIGURES_LOG)
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)" | tee -a $(FIGURES_LOG); \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out build/figures/$$bench 2>&1 | tee -a $(FIGURES_LOG); \
	done
	@echo "== rows missed at $(CORNER)"
	@grep -E '^row [^ ]+, missed' $(FIGURES_LOG) || echo "none"
	@if grep -qE '^row [^ ]+, not measured|; see build/' $(FIGURES_LOG); then \
		echo "== benches that could not run at $(CORNER)"; \
		grep -E '^row [^ ]+, not measured|; see build/' $(FIGURES_LOG); \
		exit 1; \
	fi

# common-mode and supply rejection: nominal corners, then 30 mismatch samples at tt and the worst corner
JOBS ?= 3
REJECTION := $(SIGNOFF) sim $(CONFIG) rejection -j $(JOBS)

rejection: lock netlists layout extracted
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

# Run every configuration at once, the channel's first, so that the small ones take the cores that its
# long benches leave free. Each log is printed whole once its run ends.
SIGNOFF_RUNS := signoff-kite_lna $(filter-out signoff-kite_lna,$(patsubst signoff/%.toml,signoff-%,$(CONFIGS)))

signoff: lock netlists layout extracted rtl
	@status=0; \
	$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS) || status=1; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Each run's log ends with its wall time and the CPU time of all that it ran.
signoff-%:
	@mkdir -p build/logs
	@start=$$(date +%s); $(SIGNOFF) run signoff/$*.toml > build/logs/signoff_$*.log 2>&1; status=$$?; \
	times > build/logs/times_$*; tail -n 1 build/logs/times_$* | awk -v wall=$$(( $$(date +%s) - start )) '{ \
		total = 0; for (field = 1; field <= 2; field++) { split($$field, part, "m"); total += part[1] * 60 + part[2] } \
		printf "time: %.1f minutes of wall time, %.1f CPU-minutes\n", wall / 60, total / 60 }' >> build/logs/signoff_$*.log; \
	echo "== signoff run signoff/$*.toml"; cat build/logs/signoff_$*.log; exit $$status

# MOS devices of every netlist that the last sign-off run simulated, and of the merged netlists
devices:
	@for netlist in build/signoff/*/netlists/*.spice $(EXTRACTED) build/extracted/kite_lna_merged.spice; do \
		test -f "$$netlist" || { echo "no netlist $$netlist; run make signoff first"; exit 1; }; \
		printf '%6d  %s\n' "$$(grep -ciE '^x[^ ]*( +[^ ]+){4} +sg13_(lv|hv)_[np]mos' $$netlist)" "$$netlist"; \
	done

# Wall time of every bench run of the last sign-off runs, from its deck's writing to its last output
bench-times:
	@for folder in build/signoff/*/spec/*/*/; do \
		test -f "$$folder/run.sp" || continue; \
		start=$$(stat -c %Y "$$folder/run.sp"); \
		stop=$$(find "$$folder" -type f -printf '%T@\n' | sort -n | tail -n 1); \
		awk -v start=$$start -v stop=$$stop -v run="$${folder#build/signoff/}" 'BEGIN { printf "%6.0f s  %s\n", stop - start, run }'; \
	done

test: pytest signoff

# Long records, run by hand and never by CI. Each writes doc/records/NAME.txt from the log of its
# signoff sim runs under build/records, and the log's first lines name the make command and the runs.
RECORDS := benches/records.toml
RECORD_JOBS ?= 4
VALUES ?= build/signoff/kite_lna/spec/values.csv
TONE_AMPS := 0.5m,1m,1.5m,2m,2.5m,3m,3.5m,4m
CHANNEL := $(RECORDS) $(CONFIG) benches/channel.inc benches/electrodes.inc benches/nodeset.inc $(wildcard spice/kite_*.sp) $(LAYOUTS) $(EXTRACTED)
RECORD = $(MAKE) --no-print-directory doc/records/$(subst -,_,$@).txt MADE_BY="make $@$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES))"
MADE_BY ?= make

POWERUP_RUN := $(SIGNOFF) sim $(RECORDS) powerup --corner slow_cold,fast_hot -j $(RECORD_JOBS) --out build/records/powerup
POWERUP_DC_RUN := $(SIGNOFF) sim $(RECORDS) dc --corner slow_cold,fast_hot --samples 0 -j $(RECORD_JOBS) --out build/records/powerup_dc
CROSS_RUN := $(SIGNOFF) sim $(RECORDS) dc ac tran --corner sf_cold,fs_cold --samples 0 -j $(RECORD_JOBS) --out build/records/cross_corners
SWEEP_RUN := $(SIGNOFF) sim $(RECORDS) dc --corner fast_hot --at temp=0,10,20,30,40,50,60,70 --samples 0 -j $(RECORD_JOBS) --out build/records/ff_sweep
TRAIN_RUN := $(SIGNOFF) sim $(RECORDS) long_train --corner slow_cold,slow_hot --at pulses=60 --samples 0 -j $(RECORD_JOBS) --out build/records/long_train
STIM_RECORDS := benches/stim_records.toml
STIMULATOR := $(STIM_RECORDS) signoff/kite_stim.toml signoff/kite_stim.limits.toml $(wildcard spice/kite_stim*.sp) $(wildcard benches/stim_*) build/rtl/stimseq_cosim.vvp model/stim.py $(filter build/layout/kite_stim%,$(LAYOUTS)) $(filter build/extracted/kite_stim%,$(EXTRACTED))
STIM_TRAIN_RUN := $(SIGNOFF) sim $(STIM_RECORDS) stim_train --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 4 --out build/records/stim_train
STIM_SAMPLES_RUN := $(SIGNOFF) sim $(STIM_RECORDS) stim_pulse --corner tt,fast_hot -j $(RECORD_JOBS) --out build/records/stim_samples
STIM_BARE_RUN := $(SIGNOFF) sim $(STIM_RECORDS) stim_pulse --corner tt,slow_cold,slow_hot,fast_hot --at bypass=0 --samples 0 -j 4 --out build/records/stim_bare_supply
ARTIFACT_SWEEP_RUN := $(SIGNOFF) sim $(RECORDS) artifact --corner tt,slow_cold,fast_hot --at artifact_cm=0.1,0.3,0.5,0.7,1.0 --samples 0 -j $(RECORD_JOBS) --out build/records/artifact_sweep

# Keep going when a run fails, because its failure belongs in the record.
define record_log
	@mkdir -p build/records
	@{ echo "# made by: $(MADE_BY)"; echo "# run: $(1)"; } > $@.part
	$(1) 2>&1 | tee -a $@.part
	@mv $@.part $@
endef

powerup cross-corners ff-sweep long-train artifact-sweep: | lock netlists layout extracted
	@$(RECORD)

stim-train stim-bare-supply stim-samples: | lock netlists layout extracted rtl
	@$(RECORD)

linearity: | lock netlists layout extracted
	@test -f "$(VALUES)" || { echo "linearity: $(VALUES) is missing; run 'make signoff' first or set VALUES to a run's spec/values.csv"; exit 1; }
	@$(RECORD)

build/records/powerup.log: benches/powerup.sp model/powerup.py $(CHANNEL)
	$(call record_log,$(POWERUP_RUN))

# the operating point that the power-up should reach
build/records/powerup_dc.log: model/dc.py $(CHANNEL)
	$(call record_log,$(POWERUP_DC_RUN))

doc/records/powerup.txt: build/records/powerup_dc.log

build/records/cross_corners.log: benches/ac.sp benches/tran.sp model/dc.py model/measure.py $(CHANNEL)
	$(call record_log,$(CROSS_RUN))

# both pair drains and gate currents at fast_hot from 0 C to 70 C
build/records/ff_sweep.log: model/dc.py $(CHANNEL)
	$(call record_log,$(SWEEP_RUN))

# 60 blanked artifacts at slow_cold and slow_hot
build/records/long_train.log: benches/artifact.sp benches/pulses.inc model/measure.py $(CHANNEL)
	$(call record_log,$(TRAIN_RUN))

# the artifact's common mode from 0.1 V to 1 V at tt, slow_cold and fast_hot
build/records/artifact_sweep.log: benches/artifact.sp benches/pulses.inc model/measure.py $(CHANNEL)
	$(call record_log,$(ARTIFACT_SWEEP_RUN))

# the stimulator's train at slow_cold, slow_hot and fast_hot
build/records/stim_train.log: $(STIMULATOR)
	$(call record_log,$(STIM_TRAIN_RUN))

# the stimulator's pulse over 30 mismatch samples at tt and fast_hot
build/records/stim_samples.log: $(STIMULATOR)
	$(call record_log,$(STIM_SAMPLES_RUN))

# the stimulator's pulse from the 10 Ohm supply without its bypass capacitor, at every corner
build/records/stim_bare_supply.log: $(STIMULATOR)
	$(call record_log,$(STIM_BARE_RUN))

# THD at tt and at the worst THD corner of the channel's last run
build/records/linearity.log: $(VALUES) benches/tran.sp model/measure.py model/corners.py $(CHANNEL)
	@mkdir -p build/records
	@pick=$$($(PYTHON) -m model.records worst-thd $(VALUES)) || exit 1; worst=$${pick%% *}; \
	corners=tt; test "$$worst" = tt || corners=tt,$$worst; \
	run="$(SIGNOFF) sim $(RECORDS) tran --corner $$corners --at tone_amp=$(TONE_AMPS) -j $(RECORD_JOBS) --out build/records/linearity"; \
	{ echo "# made by: $(MADE_BY)"; echo "# worst thd: $$pick in $(VALUES)"; echo "# run: $$run"; } > $@.part; \
	echo "$$run"; $$run 2>&1 | tee -a $@.part; \
	mv $@.part $@

doc/records/%.txt: build/records/%.log model/records.py
	@mkdir -p doc/records
	$(PYTHON) -m model.records write $* $@ $(filter %.log,$^)
