# Complex band-pass filter
CONFIG := signoff/complex_filter.toml
BENCH ?= response
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: test test-measure sim signoff pending layout plots curves sensitivity mismatch clean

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

build/layout/biquad1.spice: build/layout/biquad1.gds build/layout/biquad1.schematic.spice layout/extract.tcl
	tclsh layout/extract.tcl build/layout/biquad1.gds biquad1 build/layout/biquad1.schematic.spice $@ build/layout/extract

# Pictures for the documents: the drawn core, then the datasheet curves
plots: layout curves
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py
	tclsh doc/plots.tcl

# Records outside CI
RECORDS := build/records.toml

$(RECORDS):
	mkdir -p build
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "sensitivity"\ncommand = "tclsh benches/sensitivity.tcl"\ncell = "biquad1"\n' > $@

sensitivity: $(RECORDS) layout
	signoff sim $(RECORDS) sensitivity --corner tt --samples 0 --schematic

# Each bench and corner keeps its own folder, because a run empties the folder it writes.
mismatch: layout
	for corner in tt slow_cold fast_hot; do \
		for bench in response offset; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 40 --out build/mismatch/$$bench.$$corner || exit 1; \
		done; \
	done
	tclsh benches/mismatch_record.tcl build/mismatch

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
