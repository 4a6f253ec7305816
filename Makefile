# ============================================================================
# Makefile : views, tests and sign-off of the bedge library
# ============================================================================

CARGO   ?= cargo
BEDGE   := target/release/bedge
STAGE   := scripts/stage.sh
CELLS   := $(patsubst cells/src/%.rs,%,$(filter cells/src/be_%.rs,$(wildcard cells/src/*.rs)))
SOURCES := $(shell find crates cells -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock tech/sg13g2_rules.toml

.PHONY: all draw check test test-plan test-bench-xor3 signoff-central pending times clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: draw

$(BEDGE): $(SOURCES)
	$(CARGO) build --release --locked -p bedge

draw: build/draw.stamp

build/draw.stamp: $(BEDGE)
	$(BEDGE) draw --all
	touch $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(CARGO) test --release --locked --workspace

test-plan:
	$(CARGO) test --release --locked -p bedge --test plan -- --nocapture

test-bench-xor3: draw
	bash tests/bench_xor3.sh build/cdl/be_xor3_1.cdl

signoff-central: draw
	bash scripts/signoff.sh signoff/central.toml

pending:
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

times:
	@bash scripts/times.sh

# Stages stop at the first failure; the pending list and the times close every run.
check:
	rm -f build/stage-times.tsv
	$(STAGE) cargo-test $(MAKE) --no-print-directory test
	$(STAGE) draw $(MAKE) --no-print-directory draw
	$(STAGE) bench-xor3 $(MAKE) --no-print-directory test-bench-xor3
	$(STAGE) signoff-central $(MAKE) --no-print-directory signoff-central
	$(STAGE) test-plan $(MAKE) --no-print-directory test-plan
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory times

clean:
	rm -rf build
