# Complex band-pass filter
CONFIG := signoff/complex_filter.toml
BENCH ?= response
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: test test-measure sim signoff pending layout plots curves sensitivity mismatch records clean

test: test-measure signoff

test-measure:
	tclsh tests/run.tcl

signoff: pending layout
	signoff run $(CONFIG)
	signoff run signoff/biquad1.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# Drawn core: GDS, then the devices by the kit's deck and the wiring by Magic
CORE_CELLS := biquad1 gm_unit gm_dummy cap_bank cap_unit cap_dummy cap_switch switch_dummy

layout: build/layout/biquad1.spice

build/layout/biquad1.gds: layout/biquad1.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/biquad1.py

build/layout/biquad1.schematic.spice: $(foreach cell,$(CORE_CELLS),circuit/$(cell).spice)
	mkdir -p build/layout
	cat $^ > $@

build/layout/biquad1.spice: build/layout/biquad1.gds build/layout/biquad1.schematic.spice layout/extract.tcl layout/ext_devices.tcl
	tclsh layout/extract.tcl build/layout/biquad1.gds biquad1 build/layout/biquad1.schematic.spice $@ build/layout/extract

# Pictures for the documents: the drawn core, then the datasheet curves
plots: layout curves
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
	tclsh doc/plots.tcl

# Records outside CI
# The sensitivity bench runs about 30 decks of the filter with the extracted core one after another,
# near 5 minutes on a free core, so it gets 20.
RECORDS := build/records.toml

$(RECORDS): Makefile
	mkdir -p build
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "sensitivity"\ncommand = "tclsh benches/sensitivity.tcl"\ncell = "biquad1"\nminutes = 20\n' > $@
	printf '\n[[bench]]\nname = "imbalance"\ncommand = "tclsh benches/imbalance.tcl"\ncell = "biquad1"\n' >> $@
	printf '\n[[bench]]\nname = "model_blocks"\ncommand = "tclsh benches/model_blocks.tcl"\ncell = ["gm_unit", "cap_unit", "cap_half", "cap_switch"]\n' >> $@
	printf '\n[[bench]]\nname = "model_split"\ncommand = "tclsh benches/model.tcl -split"\ncell = ["gm_unit", "cap_unit", "cap_half", "cap_switch", "biquad1"]\n' >> $@

sensitivity: $(RECORDS) layout
	signoff sim $(RECORDS) sensitivity --corner tt --samples 0

# Model records: the model, IM3, imbalance and IM3 split runs, then the model driven at each corner's parameters
RECORD_CORNERS := tt slow_cold fast_hot
MODEL_RUNS := $(foreach corner,$(RECORD_CORNERS),build/records/model.$(corner).done)
IM3_RUNS := $(foreach corner,$(RECORD_CORNERS),build/records/im3.$(corner).done)
IMBALANCE_RUN := build/records/imbalance.slow_cold.done
SPLIT_RUN := build/records/model_split.tt.done
MONTE_CARLO := build/records/monte_carlo.tt.txt

.PHONY: monte-carlo im3-split

# Run one signoff command into the folder beside the stamp, and keep its command, status and finishing time
# in the stamp. signoff sim exits 1 when a row misses, and a record keeps misses (im3 at -40 C and 3.135 V
# misses at tt), so only a higher status or a run with no values.csv stops here. A run that broke leaves
# its figures out of values.csv, and the record stops at the first of them. Remove a stamp to run it again.
define record_run
rm -f $@
nice -n 10 $(1); status=$$?; \
	if [ $$status -gt 1 ] || [ ! -f $(@:.done=)/spec/values.csv ]; then exit 1; fi; \
	printf 'command = %s\nstatus = %s\nfinished = %s\n' '$(1)' $$status "$$(date -u '+%Y-%m-%d %H:%M UTC')" > $@
endef

build/records/model.%.done: benches/model.tcl benches/lib/model.tcl benches/lib/filter.tcl model/complex_filter.sv model/bench.sv build/layout/biquad1.spice
	mkdir -p build/records
	$(call record_run,signoff sim $(CONFIG) model --corner $* --out build/records/model.$* -j 1)

build/records/im3.%.done: benches/im3.tcl benches/lib/filter.tcl build/layout/biquad1.spice
	mkdir -p build/records
	$(call record_run,signoff sim $(CONFIG) im3 --corner $* --out build/records/im3.$* -j 1)

# IM3 split by mechanism and section: the model bench with -split, which CI leaves out
$(SPLIT_RUN): benches/model.tcl benches/lib/model.tcl benches/lib/filter.tcl model/complex_filter.sv model/bench.sv build/layout/biquad1.spice | $(RECORDS)
	mkdir -p build/records
	$(call record_run,signoff sim $(RECORDS) model_split --corner tt --out build/records/model_split.tt -j 1)

im3-split: $(SPLIT_RUN)

# The eight samples share two cores, so run the records with make -j2 at most.
$(IMBALANCE_RUN): benches/imbalance.tcl benches/lib/filter.tcl build/layout/biquad1.spice | $(RECORDS)
	mkdir -p build/records
	$(call record_run,signoff sim $(RECORDS) imbalance --corner slow_cold --samples 8 --out build/records/imbalance.slow_cold -j 2)

# Model Monte Carlo at tt: block spreads, the transistor samples it is compared with, then the model runs
build/records/blocks.tt.done: benches/model_blocks.tcl benches/lib/model.tcl benches/lib/filter.tcl | $(RECORDS)
	mkdir -p build/records
	$(call record_run,signoff sim $(RECORDS) model_blocks --corner tt --samples 100 --out build/records/blocks.tt -j 1)

build/records/response.tt.done: benches/response.tcl benches/lib/filter.tcl build/layout/biquad1.spice
	mkdir -p build/records
	$(call record_run,signoff sim $(CONFIG) response --corner tt --samples 8 --out build/records/response.tt -j 2)

$(MONTE_CARLO): build/records/model.tt.done build/records/blocks.tt.done build/records/response.tt.done benches/model_monte_carlo.tcl benches/lib/model.tcl
	nice -n 10 tclsh benches/model_monte_carlo.tcl build/records tt $@

monte-carlo: $(MONTE_CARLO)

records: $(MODEL_RUNS) $(IM3_RUNS) $(IMBALANCE_RUN) $(SPLIT_RUN) $(MONTE_CARLO) benches/model_records.tcl
	nice -n 10 tclsh benches/model_records.tcl build/records build/records/tables.md

# Datasheet curves from the transistors, outside CI
CURVES := build/curves.toml
CURVE_RUNS := tuning.tt response.tt response.slow_cold response.fast_hot noise.tt
CURVE_SOURCES := benches/lib/curves.tcl benches/lib/filter.tcl measure/measure.tcl \
	$(wildcard circuit/*.spice) $(wildcard signoff/complex_filter*.toml)

# The tuning map runs 80 settings in one ngspice session, so it gets an hour.
$(CURVES):
	mkdir -p build
	printf 'include = "$(CONFIG)"\n' > $@
	printf '\n[[bench]]\nname = "curves_response"\ncommand = "tclsh benches/curves_response.tcl"\ncell = "biquad1"\n' >> $@
	printf '\n[[bench]]\nname = "curves_tuning"\ncommand = "tclsh benches/curves_tuning.tcl"\ncell = "biquad1"\nminutes = 60\n' >> $@
	printf '\n[[bench]]\nname = "curves_noise"\ncommand = "tclsh benches/curves_noise.tcl"\ncell = "biquad1"\n' >> $@

curves: $(foreach run,$(CURVE_RUNS),build/curves/$(run)/finished)

# Each run is named bench.corner and keeps its own folder. The run empties that folder first,
# so the mark is written only when the run has passed.
.SECONDEXPANSION:
build/curves/%/finished: $(CURVES) benches/curves_$$(basename $$*).tcl $(CURVE_SOURCES) build/layout/biquad1.spice
	signoff sim $(CURVES) curves_$(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --samples 0 --out $(@D)
	touch $@

# Whole operating range, outside CI
# Each run keeps its own folder and stamp, and takes one core, so run it as make -j3 range.
# The tuned benches run at every process, cm_step and startup at the slow and fast ones,
# each at both ends of temperature and supply, and the tt corner's own point is run beside them.
RANGE_POINTS := --at temp=-40,85 --at vdd=3.135,3.465
RANGE_RUNS := $(foreach bench,im3 noise response,$(foreach corner,tt slow_cold fast_hot,$(bench).$(corner))) \
	$(foreach bench,cm_step startup,$(foreach corner,slow_cold fast_hot,$(bench).$(corner))) \
	$(foreach bench,im3 noise response cm_step startup,$(bench).nominal)
RANGE_SOURCES := benches/lib/filter.tcl measure/measure.tcl $(wildcard circuit/*.spice) \
	$(CONFIG) signoff/complex_filter.limits.toml build/layout/biquad1.spice

.PHONY: range

build/range/%.nominal.done: benches/$$*.tcl $(RANGE_SOURCES)
	mkdir -p build/range
	$(call record_run,signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/range/$*.nominal -j 1)

build/range/%.done: benches/$$(basename $$*).tcl $(RANGE_SOURCES)
	mkdir -p build/range
	$(call record_run,signoff sim $(CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) $(RANGE_POINTS) --samples 0 --out build/range/$* -j 1)

range: layout $(foreach run,$(RANGE_RUNS),build/range/$(run).done) benches/range_record.tcl
	tclsh benches/range_record.tcl build/range

# Mismatch record, outside CI: 40 samples of the response and offset benches at each corner.
# Each run keeps its own folder and stamp and takes four cores.
MISMATCH_RUNS := $(foreach corner,tt slow_cold fast_hot,$(foreach bench,response offset,build/mismatch/$(bench).$(corner).done))

build/mismatch/%.done: benches/$$(basename $$*).tcl $(RANGE_SOURCES)
	mkdir -p build/mismatch
	$(call record_run,signoff sim $(CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --samples 40 --out build/mismatch/$* -j 4)

mismatch: layout $(MISMATCH_RUNS) benches/mismatch_record.tcl
	tclsh benches/mismatch_record.tcl build/mismatch
