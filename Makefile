# diabalun-sizer build and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# lay out a fresh sizing from the sizer when there is one
CSCD_SIZING := $(if $(wildcard build/cscd/sizing.yaml),build/cscd/sizing.yaml,designs/cscd.yaml)
CSCD_GDS := build/gds/cscd.gds

.PHONY: all setup netlist load cscd-sizing cscd-gds lef views lut lut-short lut-plots size-check size-cscd adopt-cscd prediction-check prediction-check-committed diffpair-check size-diffpair adopt-diffpair test signoff check verify-ci datasheet pending crossings bias-study lock clean layout-checks

all: signoff

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(BIN)/pip install -q -e ".[test,doc]"
	touch $@

netlist: setup cscd-sizing
	$(BIN)/diabalun-sizer netlist $(CSCD_SIZING) -o build/cells/cscd.spice
	$(BIN)/diabalun-sizer netlist designs/diffpair.yaml -o build/cells/diffpair.spice

load: setup
	mkdir -p build/loads
	$(BIN)/python loads/make_load.py loads/mixer_rf_pair.yaml -o build/loads/mixer_rf_pair.sp

# The sizer's fresh sizing is taken only when it was sized for the locked specification, because sign-off
# and the crossings judge the locked rows. An explicit CSCD_SIZING, as the optimiser gives its finals, is not held.
cscd-sizing:
	@test -f $(CSCD_SIZING) || { echo "cscd-sizing: $(CSCD_SIZING) is missing"; exit 1; }
	@if [ "$(CSCD_SIZING)" = build/cscd/sizing.yaml ]; then \
		$(SIZER) recorded $(CSCD_SIZING) --locked || { echo "cscd-sizing: stopped"; exit 1; }; fi
	@echo "cscd-sizing: $(CSCD_SIZING) sha256 $$(sha256sum $(CSCD_SIZING) | cut -d' ' -f1)"

# The kit's PCell library writes each preprocessed module to one fixed name in the temporary folder and removes it
# after loading, so two layouts at once (the faults' builds, the optimiser's finals) can take each other's file
# away; each run gets a temporary folder of its own.
cscd-gds: cscd-sizing
	@test -d $(KIT_KLAYOUT) || { echo "cscd-gds: no SG13G2 KLayout folder under PDK_ROOT"; exit 1; }
	mkdir -p $(dir $(CSCD_GDS))
	rm -f $(CSCD_GDS)
	temp=$$(mktemp -d); TMPDIR=$$temp KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/cscd.py \
		-rd sizing=$(CSCD_SIZING) -rd output=$(CSCD_GDS); status=$$?; rm -rf $$temp; exit $$status
	@test -s $(CSCD_GDS) || { echo "cscd-gds: no GDS written"; exit 1; }

# LEF abstract of the built GDS, which sign-off compares with the committed lef/cscd.lef
CSCD_LEF := build/lef/cscd.lef
lef: cscd-gds
	mkdir -p $(dir $(CSCD_LEF))
	rm -f $(CSCD_LEF)
	klayout -zz -r layout/lef.py -rd gds=$(CSCD_GDS) -rd output=$(CSCD_LEF)
	@test -s $(CSCD_LEF) || { echo "lef: no LEF written"; exit 1; }

views: netlist load cscd-gds lef

# The project's own layout checks run on every GDS in build/gds. A miss passes only while signoff/pending
# holds it as own:CHECK/BLOCK/ITEM, and a check that cannot run fails.
LAYOUT_CHECKS := guard_ring lu_b wide_metal_spacing
layout-checks: cscd-gds
	@ls build/gds/*.gds >/dev/null 2>&1 || { echo "layout-checks: no GDS in build/gds"; exit 1; }
	@status=0; for gds in build/gds/*.gds; do for check in $(LAYOUT_CHECKS); do \
		klayout -zz -r layout/checks/$$check.py -rd gds=$$gds -rd pending=signoff/pending || status=1; \
	done; done; exit $$status

# gm/ID tables of the NMOS at three corners, every finger width
lut: setup
	$(BIN)/diabalun-sizer lut sg13_lv_nmos --corners mos_tt,mos_ss,mos_ff

# coarse tables at mos_tt, 2, 6 and 10 um fingers for M1, 10 um for the bias loop and 1 um for the differential
# balun's tail, for the sizer's CI runs
lut-short: setup
	$(BIN)/diabalun-sizer lut sg13_lv_nmos --corners mos_tt --grid short --output build/lut/short

lut-plots: lut
	$(BIN)/python doc/lut/plot_lut.py build/lut

# The sizer runs from this tree's src, so that a fault planted in a copy is the code that runs.
SIZER := PYTHONPATH=src $(BIN)/python -m diabalun_sizer.cli

# short-form size, never into build/cscd
size-check: lut-short
	rm -rf build/size-check build/size-check_runs
	$(SIZER) size cscd --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml --lut build/lut/short \
		--candidates 60 --seed 1 --finals 1 --no-p1db --workers $(WORKERS) -o build/size-check

# Full size into build/cscd, outside CI. Its shifts become the record whose spread the next run charges,
# whether or not its sizing is adopted.
size-cscd: lut
	rm -rf build/cscd build/cscd_runs
	$(SIZER) size cscd --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml --lut build/lut \
		--workers $(WORKERS) -o build/cscd
	cp build/cscd/shifts.yaml designs/cscd_shifts.yaml

# copy a new sizing over the committed one and regenerate the committed views
adopt-cscd: setup
	@test -f build/cscd/sizing.yaml || { echo "adopt-cscd: no build/cscd/sizing.yaml; run make size-cscd first"; exit 1; }
	@$(SIZER) recorded build/cscd/sizing.yaml --locked || { echo "adopt-cscd: stopped"; exit 1; }
	cp build/cscd/sizing.yaml designs/cscd.yaml
	$(BIN)/diabalun-sizer netlist designs/cscd.yaml -o cells/cscd.spice
	rm -rf build/cscd-adopted build/cells build/gds
	mv build/cscd build/cscd-adopted
	$(MAKE) -s views
	cp $(CSCD_LEF) lef/cscd.lef
	@echo "adopt-cscd: designs/cscd.yaml sha256 $$(sha256sum designs/cscd.yaml | cut -d' ' -f1); run make signoff"

# predictions of the committed sizing only
prediction-check-committed: lut-short
	rm -rf build/size-check-committed build/size-check-committed_runs
	$(SIZER) predict designs/cscd.yaml --lut build/lut/short -o build/size-check-committed
	$(SIZER) check build/size-check-committed --pending signoff/pending --name committed

# The committed sizing is checked first, so that a fault in the hand stage meets
# the check even where it stops the short-form size.
prediction-check: prediction-check-committed
	$(MAKE) -s size-check
	$(SIZER) check build/size-check --pending signoff/pending --name size-check

# The differential balun has no layout: its committed sizing is checked, and the short-form size runs and is
# checked as well.
diffpair-check: lut-short
	rm -rf build/diffpair-committed build/diffpair-committed_runs build/size-check-diffpair build/size-check-diffpair_runs
	$(SIZER) predict designs/diffpair.yaml --lut build/lut/short -o build/diffpair-committed
	$(SIZER) check build/diffpair-committed --pending signoff/pending --name diffpair-committed
	$(SIZER) size diffpair --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml --lut build/lut/short \
		--candidates 60 --seed 1 --finals 1 --no-p1db --workers $(WORKERS) -o build/size-check-diffpair
	$(SIZER) check build/size-check-diffpair --pending signoff/pending --name diffpair-size-check

# full size into build/diffpair, outside CI
size-diffpair: lut
	rm -rf build/diffpair build/diffpair_runs
	$(SIZER) size diffpair --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml --lut build/lut \
		--workers $(WORKERS) -o build/diffpair

adopt-diffpair: setup
	@test -f build/diffpair/sizing.yaml || { echo "adopt-diffpair: no build/diffpair/sizing.yaml; run make size-diffpair first"; exit 1; }
	cp build/diffpair/sizing.yaml designs/diffpair.yaml
	$(BIN)/diabalun-sizer netlist designs/diffpair.yaml -o cells/diffpair.spice
	$(BIN)/diabalun-sizer netlist designs/diffpair.yaml -o build/cells/diffpair.spice
	@echo "adopt-diffpair: designs/diffpair.yaml sha256 $$(sha256sum designs/diffpair.yaml | cut -d' ' -f1); run make signoff"

# The tests run as four pytest processes at once: the files of TESTS_1, TESTS_2 and TESTS_3, and every other file.
# Each group takes about a quarter of the time (each file timed alone, eight files at once, on 2026-12-26: test_size
# 247 s, test_layout_limits 166 s, test_startup 164 s, test_optimize 101 s, the rest 56 s or less). Each writes its own
# log into build/tests/, printed when all have ended, and the target fails when any fails. Their temporary folders lie
# outside build/, which sign-off copies.
TESTS_1 := tests/test_size.py
TESTS_2 := tests/test_layout_limits.py tests/test_optimize.py
TESTS_3 := tests/test_startup.py tests/test_layout_checks.py tests/test_benches.py
TESTS_GROUPED := $(TESTS_1) $(TESTS_2) $(TESTS_3)
PYTEST := $(BIN)/python -m pytest -q -p no:cacheprovider
test: setup
	rm -rf build/tests && mkdir -p build/tests
	@for file in $(TESTS_GROUPED); do test -f $$file || { echo "test: $$file is missing"; exit 1; }; done
	@echo "test: $(words $(TESTS_GROUPED)) files in three processes, the rest of tests/ in a fourth; logs in build/tests/"
	@temp=$$(mktemp -d); \
	$(PYTEST) --basetemp=$$temp/1 $(TESTS_1) > build/tests/1.log 2>&1 & one=$$!; \
	$(PYTEST) --basetemp=$$temp/2 $(TESTS_2) > build/tests/2.log 2>&1 & two=$$!; \
	$(PYTEST) --basetemp=$$temp/3 $(TESTS_3) > build/tests/3.log 2>&1 & three=$$!; \
	$(PYTEST) --basetemp=$$temp/4 tests $(addprefix --ignore=,$(TESTS_GROUPED)) > build/tests/4.log 2>&1; four=$$?; \
	wait $$one; one=$$?; wait $$two; two=$$?; wait $$three; three=$$?; \
	for n in 1 2 3 4; do echo "== tests, process $$n"; cat build/tests/$$n.log; done; \
	rm -rf $$temp; echo "test: the processes exited $$one, $$two, $$three and $$four"; \
	test $$one -eq 0 -a $$two -eq 0 -a $$three -eq 0 -a $$four -eq 0

signoff: views
	signoff run signoff/cscd.toml
	signoff run signoff/diffpair.toml

pending:
	@echo "== signoff/pending"
	@grep -v '^#' signoff/pending

check: test views layout-checks prediction-check diffpair-check kpex
	status=0; signoff run signoff/cscd.toml || status=$$?; \
		signoff run signoff/diffpair.toml || status=$$?; \
		$(MAKE) -s kpex-compare || status=$$?; $(MAKE) -s kpex-signoff || status=$$?; \
		$(MAKE) -s verify-ci || status=$$?; $(MAKE) -s veriloga-check || status=$$?; $(MAKE) -s datasheet || status=$$?; $(MAKE) -s pending; exit $$status

# Both committed designs on the schematic after sign-off, without p1db, which sign-off runs after extraction.
# verify runs signoff sim into its own build folder, so sign-off's reports must come out unchanged.
VERIFY_CI := --corners tt,ss,ff --mc 10 --seed 1 --no-p1db --lut build/lut/short
verify-ci: lut-short
	@ls build/signoff/*/report.json >/dev/null 2>&1 || { echo "verify-ci: no report.json of signoff run"; exit 1; }
	sha256sum build/signoff/*/report.json > build/signoff-reports.sha256
	$(SIZER) verify designs/cscd.yaml $(VERIFY_CI) -o build/verify-cscd-ci
	$(SIZER) verify designs/diffpair.yaml $(VERIFY_CI) -o build/verify-diffpair-ci
	@sha256sum --check --quiet build/signoff-reports.sha256 || { echo "verify-ci: FAIL, sign-off's report.json changed"; exit 1; }
	@echo "verify-ci: sign-off's $$(wc -l < build/signoff-reports.sha256) report.json files are unchanged"

# klayout-pex needs Python 3.12 or newer, so it has its own environment from the system's Python, outside
# the repository. Only the pinned version is installed.
KPEX_VERSION := 0.6.12
KPEX_PYTHON ?= /usr/bin/python3
# The environment stays outside build/, because sign-off copies build/ into every fault copy.
KPEX_VENV ?= $(HOME)/.cache/diabalun-sizer/kpex-venv
KPEX_RUN := PYTHONPATH=src $(KPEX_VENV)/bin/python -m diabalun_sizer.extraction
EXTRACTION := PYTHONPATH=src $(BIN)/python -m diabalun_sizer.extraction
.PHONY: kpex kpex-compare kpex-signoff

$(KPEX_VENV)/.installed-$(KPEX_VERSION):
	@$(KPEX_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
		{ echo "kpex: $(KPEX_PYTHON) is older than Python 3.12"; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(KPEX_VENV)/bin/pip install -q klayout-pex==$(KPEX_VERSION)
	@echo "kpex: $$($(KPEX_VENV)/bin/kpex --version) on $$($(KPEX_VENV)/bin/python --version)"
	touch $@

# the CS/CD GDS through klayout-pex, once with the MIMs as devices (build/kpex/cscd.spice) and once as wiring
kpex: $(KPEX_VENV)/.installed-$(KPEX_VERSION) netlist cscd-gds
	rm -rf build/kpex
	$(KPEX_RUN) extract $(CSCD_GDS) build/cells/cscd.spice --cell cscd --kpex $(KPEX_VENV)/bin/kpex --threads 2 \
		-o build/kpex

# each RF net's wiring capacitance against sign-off's Magic extraction, after signoff run signoff/cscd.toml
kpex-compare: setup
	@test -f build/signoff/cscd/netlists/cscd.spice || { echo "kpex-compare: no sign-off extraction in build/signoff/cscd"; exit 1; }
	@test -f build/kpex/cscd.spice || { echo "kpex-compare: no klayout-pex netlist; run make kpex"; exit 1; }
	$(EXTRACTION) compare --block cscd --cell cscd --schematic build/cells/cscd.spice \
		--signoff build/signoff/cscd/netlists/cscd.spice --kpex build/kpex --pending signoff/pending \
		-o build/kpex/compare.md

# the spec group on the klayout-pex netlist, and every item beside sign-off's own run
kpex-signoff: setup
	@test -f build/kpex/cscd.spice || { echo "kpex-signoff: no klayout-pex netlist; run make kpex"; exit 1; }
	signoff run signoff/cscd-kpex.toml --only spec
	$(EXTRACTION) rows build/signoff/cscd build/signoff/cscd-kpex --config signoff/cscd-kpex.toml --pending signoff/pending \
		-o build/kpex/rows.md

# The datasheet is written from sign-off's own run on the extracted netlist, never from signoff sim, with the
# verify plots beside it.
datasheet: setup
	$(SIZER) datasheet build/signoff/cscd --verify build/verify-cscd-ci -o build/doc/cscd_datasheet.md

# Verilog-A model of the CS/CD block, compiled for ngspice's osdi
.PHONY: veriloga veriloga-check veriloga-fit
veriloga:
	@command -v openvaf >/dev/null || { echo "veriloga: openvaf is not on PATH"; exit 1; }
	mkdir -p build/veriloga
	rm -f build/veriloga/cscd.osdi
	openvaf veriloga/cscd.va -o build/veriloga/cscd.osdi

# ac and noise on the model and on the extracted netlist at tt, 1 to 10 GHz, held at 5.8 GHz; the views must
# be built, and signoff sim extracts into build/veriloga, never build/signoff
veriloga-check: setup veriloga
	@test -f $(CSCD_GDS) -a -f build/cells/cscd.spice || { echo "veriloga-check: no views in build; run make views"; exit 1; }
	PYTHONPATH=src $(BIN)/python -m diabalun_sizer.veriloga check -o build/veriloga/check

# refit veriloga/cscd.va to the extracted netlist, outside CI
veriloga-fit: setup views
	PYTHONPATH=src $(BIN)/python -m diabalun_sizer.veriloga fit -o build/veriloga/fit

# benches at the crossings on the extracted netlist, outside CI
crossings: netlist load cscd-gds
	$(BIN)/diabalun-sizer crossings signoff/crossings.toml -o doc/crossings.md
	$(BIN)/diabalun-sizer crossings signoff/diffpair-crossings.toml -o doc/diffpair_crossings.md --benches op,ac,noise \
		--sizing designs/diffpair.yaml --runs build/crossings-diffpair

# bias candidates on the schematic at the corners and crossings, outside CI
STUDY := $(sort $(wildcard designs/study/*.yaml))
bias-study: setup
	$(BIN)/python -m diabalun_sizer.cscd.study $(STUDY) -o build/study --samples 40 --budget
	$(BIN)/python -m diabalun_sizer.cscd.study $(STUDY) -o build/study --report > build/study/tables.md
	@echo "bias-study: tables in build/study/tables.md"

# copy the locked specification; never run in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
