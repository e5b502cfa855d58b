# DIBRA: benches, sign-off and the project's own tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all build modulator bench spectrum unit reset flow signoff pending cpu test clean

all: build

include mk/layout.mk mk/bench-sweeps.mk

# the drawn cells are built; the configurations must read and match the lock
build: layout
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done
	signoff lock

modulator:
	signoff sim signoff/dibra.toml modulator --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=resonator CORNER=ss_hot
bench:
	signoff sim signoff/dibra.toml $(BENCH) --corner $(CORNER)

# long transistor spectrum, kept out of CI: make spectrum CORNER=ss_hot LEVEL=-2
LEVEL ?= -6
COMMIT := $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no -- circuits scripts), with uncommitted changes)
spectrum:
	@mkdir -p build
	-SPECTRUM_LEVEL_DBFS=$(LEVEL) signoff sim sweeps/spectrum.toml spectrum --corner $(CORNER) \
		--out build/spectrum/$(CORNER)_$(LEVEL) > build/spectrum_$(CORNER)_$(LEVEL).txt 2>&1
	tclsh scripts/spectrum_record.tcl build/spectrum_$(CORNER)_$(LEVEL).txt $(CORNER) $(LEVEL) doc/spectrum.md "$(COMMIT)"

unit:
	tclsh tests/all.tcl

# the calibration logic's reset test in Icarus and its OpenROAD flow into build/flow/
reset:
	tclsh scripts/rtl_reset.tcl

flow:
	tclsh flow/flow.tcl

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

cpu:
	tclsh scripts/cpu_time.tcl build/signoff

# the own tests come last, so that their tally closes the output
test: build signoff pending cpu unit

clean:
	rm -rf build
