# ============================================================================
# Makefile : views, tests and sign-off of the bedge library
# ============================================================================

CARGO    ?= cargo
PYTHON   ?= $(or $(PYTHON_EXE),python3)
BEDGE    := target/release/bedge
STAGE    := scripts/stage.sh
# Drafts have a schematic and no layout yet, so only `bedge draw CELL` takes them.
DRAFTS   := be_detff_1
CELLS    := $(filter-out $(DRAFTS),$(patsubst cells/src/%.rs,%,$(filter cells/src/be_%.rs,$(wildcard cells/src/*.rs))))
SOURCES  := $(shell find crates cells -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock tech/sg13g2_rules.toml
CORNERS  := typ_1p20V_25C slow_1p08V_125C
TYPICAL  := typ_1p20V_25C
EXTRACT  := signoff/central.toml
NETLISTS := $(CELLS:%=build/extracted/%.spice)
CHARZ    := $(shell find crates/charz -name '*.rs' -o -name Cargo.toml) crates/bedge/src/char.rs crates/views/src/measurements.rs signoff/central.limits.toml

.PHONY: all draw extract char liberty verilog sheet merge relib views check test test-plan test-bench signoff-central pending times clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: merge sheet

$(BEDGE): $(SOURCES)
	$(CARGO) build --release --locked -p bedge

draw: build/draw.stamp

build/draw.stamp: $(BEDGE)
	$(BEDGE) draw --all
	touch $@

extract: $(NETLISTS)

build/extracted/%.spice: build/draw.stamp
	signoff extract $(EXTRACT) $* --out build/extract/$*

# A netlist extracted again with the same content characterises nothing again:
# the sum changes only with the content, and the check has its own stamp.
build/char/netlists.sum: build/char/netlists.stamp ;

build/char/netlists.stamp: $(NETLISTS)
	mkdir -p build/char
	sha256sum $(NETLISTS) > build/char/netlists.new
	if cmp -s build/char/netlists.new build/char/netlists.sum; then rm build/char/netlists.new; else mv build/char/netlists.new build/char/netlists.sum; fi
	touch $@

char: $(CORNERS:%=build/char/%.stamp)

build/char/%.stamp: build/char/netlists.sum $(CHARZ) | $(BEDGE)
	$(BEDGE) char --all --corner $*
	touch $@

liberty: $(CORNERS:%=build/lib/%.stamp)

build/lib/%.stamp: build/char/%.stamp $(BEDGE)
	$(BEDGE) liberty --all --corner $*
	touch $@

verilog: build/verilog.stamp

build/verilog.stamp: build/char/$(TYPICAL).stamp build/draw.stamp $(BEDGE)
	$(BEDGE) verilog --all
	touch $@

# Datasheets are committed beside the documents, and rebuilt on every run.
sheet: build/sheet.stamp

build/sheet.stamp: $(CORNERS:%=build/char/%.stamp) build/draw.stamp $(BEDGE)
	$(BEDGE) sheet --all
	mkdir -p doc/datasheets
	cp build/doc/*.md build/doc/*.svg doc/datasheets/
	touch $@

merge: build/views.stamp

build/views.stamp: build/draw.stamp $(CORNERS:%=build/lib/%.stamp) build/verilog.stamp $(BEDGE)
	$(BEDGE) merge
	touch $@

# Liberty and the merge again from the measurements already taken, as the
# Liberty faults build them; it characterises nothing.
relib: $(BEDGE)
	$(BEDGE) liberty --all --corner typ_1p20V_25C
	$(BEDGE) liberty --all --corner slow_1p08V_125C
	$(BEDGE) merge

# The committed views, which the rebuilt check holds to build/views; CI never runs this.
views: build/views.stamp
	mkdir -p views
	cp build/views/bedge.lef build/views/bedge_*.lib build/views/bedge.v build/views/bedge.cdl views/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(CARGO) test --release --locked --workspace

test-plan:
	$(CARGO) test --release --locked --workspace --test plan -- --nocapture

test-bench: draw
	bash tests/bench_schematic.sh build/cdl
	bash tests/bench_detff_tg_constraints.sh build/cdl

signoff-central: merge block-central
	bash scripts/signoff.sh signoff/central.toml

pending:
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

times:
	@bash scripts/times.sh

# be_detff_1 on its schematic, each deck judged by the rows of its limits
# files. The exchanged taps (C1 = NOR(t1, t3), C2 = NOR(t0, t4)) must turn
# both windows into levels.
JOBS         ?= $(shell nproc)
DETFF_CDL    := build/cdl/be_detff_1.cdl
DETFF_TAPS   := build/bench/be_detff_1_taps.cdl
BENCH_ROWS   := signoff/central.limits.toml benches/corners.toml
DETFF_ROWS   := $(BENCH_ROWS) signoff/detff.limits.toml benches/be_detff_1.limits.toml
TAPS_ROWS    := $(BENCH_ROWS) benches/be_detff_1_taps.limits.toml
DETFF_BENCH  := $(BEDGE) bench --jobs $(JOBS) --pending signoff/pending $(DETFF_ROWS:%=--limits %)
TAPS_BENCH   := $(BEDGE) bench --jobs $(JOBS) --pending signoff/pending $(TAPS_ROWS:%=--limits %)
TYP_SLOW     := --corner typ_1p20V_25C --corner slow_1p08V_125C
TYP_SLOW_FAST := $(TYP_SLOW) --corner fast_1p32V_m40C

.PHONY: bench-detff
bench-detff: $(DETFF_CDL) $(DETFF_TAPS)
	$(DETFF_BENCH) benches/detff_capture.sp $(DETFF_CDL) $(TYP_SLOW_FAST)
	$(DETFF_BENCH) benches/detff_windows.sp $(DETFF_CDL) $(TYP_SLOW_FAST) --corner sf_1p32V_m40C --corner fs_1p32V_m40C
	$(DETFF_BENCH) benches/detff_levels.sp $(DETFF_CDL) $(TYP_SLOW_FAST)
	$(TAPS_BENCH) benches/detff_levels.sp $(DETFF_TAPS) $(TYP_SLOW_FAST)
	$(DETFF_BENCH) benches/detff_activity.sp $(DETFF_CDL) $(TYP_SLOW)
	$(DETFF_BENCH) benches/detff_slow_clock.sp $(DETFF_CDL) $(TYP_SLOW)
	$(DETFF_BENCH) benches/detff_retention.sp $(DETFF_CDL) --corner ff_1p32V_125C
	$(DETFF_BENCH) benches/detff_constraints.sp $(DETFF_CDL) $(TYP_SLOW)
	$(DETFF_BENCH) benches/detff_mismatch.sp $(DETFF_CDL) $(TYP_SLOW_FAST)

$(DETFF_CDL): $(BEDGE)
	$(BEDGE) draw be_detff_1

# The gates of the second input of each pulse gate trade taps t3 and t4.
$(DETFF_TAPS): $(DETFF_CDL)
	mkdir -p $(@D)
	awk '$$1 ~ /^M(PA2|NA2)$$/ { $$3 = "T3" } $$1 ~ /^M(PB2|NB2)$$/ { $$3 = "T4" } { print }' $< > $@
	test "$$(diff $< $@ | grep -c '^>')" -eq 4

# be_detff_tg_1 on its drawn schematic: captures and CLK to Q at both CI corners,
# then hold and shortest CLK phase, each with its second method.
.PHONY: bench-detff-tg bench-detff-tg-constraints
bench-detff-tg: draw
	bash benches/schematic.sh be_detff_tg_1 build/cdl/be_detff_tg_1.cdl

bench-detff-tg-constraints: draw
	bash benches/detff_tg_constraints.sh build/cdl/be_detff_tg_1.cdl

# be_detff_tg_1's constraints at the typical corner's first table point
# against a bisection of their own: the second method's tests, then the check.
.PHONY: test-constraints test-figures
test-constraints: merge
	$(CARGO) test --release --locked -p second
	$(CARGO) run --release --locked -p second -- constraints --liberty build/views/bedge_$(TYPICAL).lib

# Energy, leakage and pin capacitance at one point against a second simulation,
# at each CI corner; both corners run before the verdict.
test-figures: merge
	$(CARGO) test --release --locked -p second
	status=0; for corner in $(CORNERS); do \
	    $(CARGO) run --release --locked -p second -- figures --corner $$corner --liberty build/views/bedge_$$corner.lib || status=1; \
	done; exit $$status

# be_detff_1's schematic figures at the typical corner against a second method:
# the typical logs of the three decks it reads, which a run of bench-detff
# writes too, then the tests and the check. A failed bench run leaves no log.
DETFF_LOGS := $(patsubst %,build/bench/%/$(TYPICAL)/ngspice.log,detff_capture detff_windows detff_constraints)

build/bench/detff_%/$(TYPICAL)/ngspice.log: benches/detff_%.sp $(DETFF_CDL)
	$(DETFF_BENCH) $< $(DETFF_CDL) --corner $(TYPICAL) || { rm -f $@; exit 1; }

.PHONY: test-detff-second
test-detff-second: $(DETFF_LOGS)
	$(CARGO) test --release --locked -p second
	$(CARGO) run --release --locked -p second -- detff --netlist $(DETFF_CDL) --bench build/bench

# be_fa_1 against the kit's composite full adder, from the merged typical Liberty.
.PHONY: study-cells
study-cells:
	bash flow/synth/composite_test.sh
	bash flow/synth/composite.sh build/study/cells/run
	bash flow/synth/cells_doc.sh build/study/cells/run doc/study/cells.md

# The central block through the ORFS ihp-sg13g2 flow, from the merged views.
.PHONY: block-central test-blocks
block-central: build/block_central.stamp

build/block_central.stamp: build/views.stamp $(wildcard flow/block_central/*)
	bash flow/block_central/run.sh
	touch $@

# Each step of the central block's flow read bedge's Liberty at its corners:
# the check's tests, then the check.
test-blocks: block-central
	bash tests/test_blocks.sh
	bash flow/liberty_reads.sh build/block_central/logs/ihp-sg13g2/block_central/base

# Pin access of every drawn cell at the 7 x offsets of the Metal2 tracks and
# the 8 y offsets of the Metal1 tracks, in N and FS: the check's tests, then
# the check.
.PHONY: test-pins
test-pins: draw
	bash flow/pins/pin_access_test.sh
	bash flow/pins/pin_access.sh build/pins build/lef/*.lef

# Kit cells nearest each side: the script's tests, then the cover, which must
# equal the committed choice and the central configuration's library.abuts.
.PHONY: abut-cover
abut-cover:
	bash tests/abut_cover.sh
	$(PYTHON) flow/abut/cover.py --report build/abut/abuts.md --minima build/abut/minima.tsv --config signoff/central.toml
	diff -u signoff/abuts.md build/abut/abuts.md

# Stages stop at the first failure; the pending list and the times close every run.
check:
	rm -f build/stage-times.tsv
	$(STAGE) cargo-test $(MAKE) --no-print-directory test
	$(STAGE) views $(MAKE) --no-print-directory all
	$(STAGE) block-central $(MAKE) --no-print-directory block-central
	$(STAGE) bench $(MAKE) --no-print-directory test-bench
	$(STAGE) bench-detff $(MAKE) --no-print-directory bench-detff
	$(STAGE) test-detff-second $(MAKE) --no-print-directory test-detff-second
	$(STAGE) signoff-central $(MAKE) --no-print-directory signoff-central
	$(STAGE) test-pins $(MAKE) --no-print-directory test-pins
	$(STAGE) test-blocks $(MAKE) --no-print-directory test-blocks
	$(STAGE) abut-cover $(MAKE) --no-print-directory abut-cover
	$(STAGE) test-constraints $(MAKE) --no-print-directory test-constraints
	$(STAGE) test-figures $(MAKE) --no-print-directory test-figures
	$(STAGE) study-cells $(MAKE) --no-print-directory study-cells
	$(STAGE) test-plan $(MAKE) --no-print-directory test-plan
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory times

clean:
	rm -rf build
