# Complex band-pass filter
CONFIG := signoff/complex_filter.toml
BENCH ?= response
CORNER ?= tt

.PHONY: test test-measure sim signoff pending clean

test: test-measure signoff

test-measure:
	tclsh tests/run.tcl

signoff: pending
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
