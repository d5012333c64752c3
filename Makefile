# opgate-wakeup-bench flow. make lib characterises the cells and merges the Liberty;
# make test runs every own test; signoff judges the result.

CORNER ?= tt
# plain (the kit's SPICE) or extracted (build/extract/CELL.spice from make extract)
VIEW ?= plain
CELLS ?= a2111oi_1 ebufn_4 fa_1 mux2i_2 nor3b_4 xnor2_1
# parallel characterisation workers; make lib JOBS=8 to use more cores
JOBS ?= 2
# ci or release, the scope of signoff's [vars]
SCOPE ?= ci
MAKEFLAGS += -j$(JOBS)
# Every ngspice worker of every process that this make starts, ctest's included, takes one of
# JOBS slots in build/workers, so the whole run holds at most JOBS workers at once.
export OPGATE_WORKER_LIMIT := $(JOBS)
export OPGATE_WORKER_SLOTS := $(CURDIR)/build/workers
OPGATE := build/cmake/opgate
ifeq ($(filter $(VIEW),plain extracted),)
$(error VIEW=$(VIEW) is not a netlist view (plain or extracted))
endif
ifneq ($(words $(filter ci release,$(SCOPE))) $(words $(SCOPE)),1 1)
$(error SCOPE=$(SCOPE) is not a scope (ci or release))
endif
RESULTS := build/char/$(VIEW)/$(CORNER)
CHAR := $(CELLS:%=$(RESULTS)/%.json)
TIMED := $(CELLS:%=$(RESULTS)/%.timing.json)
# the library set: tt for the plain view, tt_extracted for the extracted one
SET := $(if $(filter plain,$(VIEW)),$(CORNER),$(CORNER)_$(VIEW))
LIB := build/lib/$(SET)/opgate_$(SET).lib
# the result files of the library set that later steps read, made together by opgate liberty
LIB_SET := $(LIB) $(addprefix build/lib/$(SET)/,left_out.json kit_leakage.json kit_timing.json)
# mult8 is mapped onto the plain library in every view
PLAIN_LIB := build/lib/$(CORNER)/opgate_$(CORNER).lib
MULT8 := build/mult8/mult8.json
EXTRACTED := $(CELLS:%=build/extract/%.spice)
CLUSTER := build/cluster/$(VIEW)/$(CORNER)/mult8_leakage.json
# the header switches do not depend on the cell view
SWITCHES := build/char/$(CORNER)/switches.json
R1 := build/cluster/$(VIEW)/$(CORNER)/mult8_switches.json
WAKEUP := build/cluster/$(VIEW)/$(CORNER)/mult8_wakeup.json
PATHS := build/cluster/$(VIEW)/$(CORNER)/mult8_paths.json
MADE_BY := made by: make lib CORNER=$(CORNER)$(if $(filter plain,$(VIEW)),, VIEW=$(VIEW)) (opgate characterise, opgate timing, then opgate liberty); do not edit

export TMPDIR := /tmp

.PHONY: release-check all binary extract extracted-lib extracted-tests lib sample report kit-report timing-report views-report cluster-report switches-report wakeup-report paths paths-report report-tests fault-copy-test workers-test map cluster switches r1 wakeup test unit-tests map-tests cli-tests check-leakage signoff clean FORCE
all: lib

binary: $(OPGATE)
# A build folder configured in another checkout (a fault's copy) or by another generator is
# configured afresh. ccache then gives back every object whose source is unchanged.
CMAKE_HOME := CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)
COMPILED = $$(CCACHE_STATSLOG=build/cmake/ccache_stats.log ccache --print-log-stats | \
  awk '/^(direct|preprocessed)_cache_hit/ {hit += $$2} /^cache_miss/ {miss += $$2} END {printf "%d unit%s compiled, %d from ccache", miss, miss == 1 ? "" : "s", hit}')
$(OPGATE): FORCE
	@start=$$(date +%s); echo "opgate: building the binary, log in build/cmake.log" >&2; \
	if [ -f build/cmake/CMakeCache.txt ] && ! { grep -qx "$(CMAKE_HOME)" build/cmake/CMakeCache.txt && \
	    grep -qx "CMAKE_GENERATOR:INTERNAL=Ninja" build/cmake/CMakeCache.txt; }; then \
	  echo "opgate: build/cmake was configured in another folder or by another generator; configuring afresh" >&2; rm -rf build/cmake; fi; \
	mkdir -p build && cmake -G Ninja -S . -B build/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo > build/cmake.log && \
	rm -f build/cmake/ccache_stats.log && \
	env -u MAKEFLAGS -u MFLAGS cmake --build build/cmake --target opgate -j$(JOBS) >> build/cmake.log || { tail -40 build/cmake.log; exit 1; }; \
	echo "opgate: binary built in $$(( $$(date +%s) - start )) s, $(COMPILED)" >&2

# characterisation, one worker per cell; the extracted view reads each cell's extracted netlist
CELL_NETLIST = $(if $(filter extracted,$(VIEW)),build/extract/%.spice)
$(RESULTS)/%.json: $(OPGATE) decks/leakage_sweep.sp decks/leakage_mechanisms.sp decks/pin_capacitance.sp cells/catalog.toml $(CELL_NETLIST)
	$(OPGATE) characterise $(CORNER) $* --view $(VIEW)

# NLDM tables of each cell that the leakage rules keep; the others get a file saying why not
$(RESULTS)/%.timing.json: $(OPGATE) $(RESULTS)/%.json decks/nldm.sp
	$(OPGATE) timing $(CORNER) $* --view $(VIEW) --jobs $(JOBS)

# extracted view of each cell from the kit's layout, checked device for device against the kit netlist
extract: $(EXTRACTED)
build/extract/%.spice: $(OPGATE) extract/extract.tcl
	$(OPGATE) extract $*

# opgate liberty writes the merged library with its fragments and swaps the whole set in.
# A results file that a reader refused was moved aside, so it is missing here and made again.
lib: $(LIB_SET)
	@python3 scripts/library_summary.py $(CORNER) $(VIEW)
$(LIB_SET) &: $(CHAR) $(TIMED)
	$(OPGATE) liberty $(CORNER) $(CELLS) --view $(VIEW) --made-by "$(MADE_BY)"

# The plain library, which the mapping needs, made by its own make when another view asks for it
ifneq ($(VIEW),plain)
$(PLAIN_LIB):
	$(MAKE) lib VIEW=plain CORNER=$(CORNER)
endif

# committed sample, which signoff's [[rebuilt]] holds to the fresh build
sample: $(LIB)
	mkdir -p lib/$(CORNER)
	cp $(LIB) lib/$(CORNER)/opgate_$(SET).lib

# the run named in the reports: the command, the commit it ran at and the day
RUN = make lib CORNER=$(CORNER)$(if $(filter plain,$(VIEW)),, VIEW=$(VIEW)) at $$(git rev-parse --short HEAD), $$(date -u +%F)

report: $(LIB_SET)
	python3 scripts/leakage_report.py $(CORNER) "$(RUN)" $(VIEW)

# matplotlib comes from Debian's python3-matplotlib, in the system's Python
kit-report: $(LIB_SET)
	python3 scripts/kit_report.py $(CORNER) "$(RUN)" $(VIEW)
	/usr/bin/python3 scripts/plot_histograms.py $(CORNER) $(VIEW)

timing-report: $(LIB_SET)
	python3 scripts/timing_report.py $(CORNER) "$(RUN)" $(VIEW)
	/usr/bin/python3 scripts/plot_timing.py $(CORNER) $(VIEW)

# both views side by side; each library set is made by a make of its own view
views-report: $(MULT8)
	+$(MAKE) --no-print-directory lib VIEW=plain
	+$(MAKE) --no-print-directory lib VIEW=extracted
	python3 scripts/views_report.py $(CORNER) "make views-report at $$(git rev-parse --short HEAD), $$(date -u +%F)"
	/usr/bin/python3 scripts/plot_views.py $(CORNER)

report-tests:
	bash tests/reports/run_leakage_report_tests.sh
	bash tests/reports/run_timing_report_tests.sh
	bash tests/reports/run_cluster_report_tests.sh
	bash tests/reports/run_switches_report_tests.sh
	bash tests/reports/run_wakeup_report_tests.sh
	bash tests/reports/run_paths_report_tests.sh
	bash tests/reports/run_make_scope_tests.sh
	bash tests/pending/run_pending_tests.sh
	bash tests/build/run_parts_tests.sh

# a copy of the built tree in another folder, as signoff makes for a fault, compiles one unit
fault-copy-test: $(LIB)
	bash tests/build/run_fault_copy_test.sh

# make lib JOBS=2 in a copy of the built tree with a few timing decks taken from its cache, whose
# workers, counted from the progress lines, must never be more than 2 alive at once
workers-test: $(LIB)
	bash tests/workers/run_count_tests.sh
	bash tests/workers/run_make_lib_test.sh

# make map DESIGN=path/to/file.v TOP=name maps a design of one's own into build/TOP/, with the
# same proof and link; without DESIGN it maps adder4 and mult8
DESIGN ?=
TOP ?=
ifeq ($(DESIGN),)
map: $(PLAIN_LIB) $(MULT8)
	mkdir -p build/adder4
	LIBERTY=$(PLAIN_LIB) DESIGN=designs/adder4/adder4.v TOP=adder4 OUT_V=build/adder4/adder4.v \
	  OUT_JSON=build/adder4/adder4.json yosys -q -c designs/map/map.tcl
	LIBERTY=$(PLAIN_LIB) NETLIST=build/adder4/adder4.v TOP=adder4 sta -no_init -exit sta/link.tcl
	LIBERTY=$(PLAIN_LIB) NETLIST=build/mult8/mult8.v TOP=mult8 sta -no_init -exit sta/link.tcl
else
map: $(PLAIN_LIB)
	@case '$(TOP)' in \
	  '') echo "make map: DESIGN=$(DESIGN) needs TOP=name, its top module" >&2; exit 1 ;; \
	  *[!A-Za-z0-9_]*) echo "make map: TOP=$(TOP) is not a plain module name (letters, digits and _)" >&2; exit 1 ;; \
	esac
	mkdir -p build/$(TOP)
	LIBERTY=$(PLAIN_LIB) DESIGN='$(DESIGN)' TOP=$(TOP) OUT_V=build/$(TOP)/$(TOP).v OUT_JSON=build/$(TOP)/$(TOP).json \
	  yosys -q -c designs/map/map.tcl || { rmdir build/$(TOP) 2> /dev/null; exit 1; }
	LIBERTY=$(PLAIN_LIB) NETLIST=build/$(TOP)/$(TOP).v TOP=$(TOP) sta -no_init -exit sta/link.tcl
endif

# mult8 mapped onto the written cells, with its equivalence proof
$(MULT8): $(PLAIN_LIB) designs/mult8/mult8.v designs/map/map.tcl $(wildcard designs/map/rules_*.v)
	mkdir -p build/mult8
	LIBERTY=$(PLAIN_LIB) DESIGN=designs/mult8/mult8.v TOP=mult8 OUT_V=build/mult8/mult8.v \
	  OUT_JSON=$@ yosys -q -c designs/map/map.tcl

# Each bench result records the scope it ran at, and make goes by timestamps, so each result
# depends on a stamp beside it. The stamp is touched when the recorded scope does not serve SCOPE,
# which makes the result out of date, and otherwise set back to the result's own time. A result
# that is missing or cannot be read serves no scope, and one without a scope member reads as none.
RECORDED_SCOPE := python3 -c 'import json, sys; print(json.load(open(sys.argv[1])).get("scope", ""))'
STAMP_RESULT = $(@:.scope=.json)
STAMP_RECIPE = @mkdir -p $(@D); recorded=$$($(RECORDED_SCOPE) $(STAMP_RESULT) 2> /dev/null) || recorded=unread; \
  case " $(SERVES) " in *" $${recorded:-none} "*) touch -r $(STAMP_RESULT) $@ ;; *) touch $@ ;; esac

# A bench result serves its own scope only. The switch table of the release scope holds the CI
# switches too, and so does a table from before the scope was recorded, so those serve CI.
$(CLUSTER:.json=.scope) $(R1:.json=.scope) $(WAKEUP:.json=.scope): SERVES = $(SCOPE)
$(SWITCHES:.json=.scope): SERVES = $(if $(filter ci,$(SCOPE)),ci release none,release)
$(CLUSTER:.json=.scope) $(R1:.json=.scope) $(WAKEUP:.json=.scope) $(SWITCHES:.json=.scope): FORCE
	$(STAMP_RECIPE)

# census, summed profile, direct DC run and replay of each fixed vector of mult8; CI runs the
# same bench through signoff run signoff/cluster.toml
cluster: $(CLUSTER)
$(CLUSTER): $(OPGATE) $(MULT8) $(CHAR) decks/cluster_leakage.sp decks/cluster_replay.sp $(CLUSTER:.json=.scope)
	$(OPGATE) bench cluster --corner $(CORNER) --view $(VIEW) --scope $(SCOPE) --jobs $(JOBS)

# on and off curves, Rlin and Ioff of the switches of designs/switches.toml in the scope, one deck
# per device type
switches: $(SWITCHES)
$(SWITCHES): $(OPGATE) designs/switches.toml decks/switch_iv.sp $(SWITCHES:.json=.scope)
	$(OPGATE) switches $(CORNER) --scope $(SCOPE) --jobs $(JOBS)

# r1 and the drop behind each switch of the scope, for each vector of the scope. The bench
# writes the switch table of every switch again, from the cache.
r1: $(R1)
$(R1): $(OPGATE) $(MULT8) $(CHAR) $(SWITCHES) decks/cluster_r1.sp $(R1:.json=.scope)
	$(OPGATE) bench switches --corner $(CORNER) --view $(VIEW) --scope $(SCOPE) --jobs $(JOBS)

# the wakeup transients of the same switches and vectors, with the r1 operating points they settle to
wakeup: $(WAKEUP)
$(WAKEUP): $(OPGATE) $(MULT8) $(CHAR) designs/switches.toml decks/switch_iv.sp decks/cluster_r1.sp decks/wakeup.sp $(WAKEUP:.json=.scope)
	$(OPGATE) bench wakeup --corner $(CORNER) --view $(VIEW) --scope $(SCOPE) --jobs $(JOBS)

# the timed paths of designs/mult8/paths.toml, OpenSTA on the view's library against the transients
paths: $(PATHS)
$(PATHS): $(OPGATE) $(MULT8) $(LIB) decks/path.sp sta/path.tcl designs/mult8/paths.toml
	$(OPGATE) bench paths --corner $(CORNER) --view $(VIEW) --jobs $(JOBS)

# both views side by side, each bench made by a make of its own view
paths-report: $(MULT8)
	+$(MAKE) --no-print-directory paths VIEW=plain
	+$(MAKE) --no-print-directory paths VIEW=extracted
	python3 scripts/paths_report.py $(CORNER) "make paths-report at $$(git rev-parse --short HEAD), $$(date -u +%F)"

# A report of a bench with a scope goes to reports/ from a release-scope result and to build/reports/
# from a CI-scope one, so a CI run never replaces a committed report. It names the bench's target.
BENCH_RUN = make $(1) CORNER=$(CORNER)$(if $(filter plain,$(VIEW)),, VIEW=$(VIEW)) SCOPE=$(SCOPE) at $$(git rev-parse --short HEAD), $$(date -u +%F)

cluster-report: $(CLUSTER)
	python3 scripts/cluster_report.py $(CORNER) "$(call BENCH_RUN,cluster)" $(VIEW)
	/usr/bin/python3 scripts/plot_cluster.py $(CORNER) $(VIEW)

switches-report: $(R1)
	python3 scripts/switches_report.py $(CORNER) "$(call BENCH_RUN,r1)" $(VIEW)
	/usr/bin/python3 scripts/plot_switches.py $(CORNER) $(VIEW)

wakeup-report: $(WAKEUP)
	python3 scripts/wakeup_report.py $(CORNER) "$(call BENCH_RUN,wakeup)" $(VIEW)
	/usr/bin/python3 scripts/plot_wakeup.py $(CORNER) $(VIEW)

check-leakage: $(LIB)
	$(OPGATE) check-leakage $(CORNER) --view $(VIEW)

# the unit tests' binary, built with N jobs: $(call build_tests,N)
build_tests = env -u MAKEFLAGS -u MFLAGS cmake --build build/cmake --target opgate_tests -j$(1) >> build/cmake.log

# ctest starts the slow tests first when it has their costs, so on a fresh build it is given those
# of tests/unit/CTestCostData.txt (seconds, from make test at eee3068); it keeps its own after that.
# Tests named Release* are the release scope's and run in make release-check.
unit-tests: $(OPGATE) $(LIB) $(EXTRACTED)
	@start=$$(date +%s); rm -f build/cmake/ccache_stats.log; \
	$(call build_tests,$(JOBS)) || { tail -40 build/cmake.log; exit 1; }; \
	echo "opgate: unit tests built in $$(( $$(date +%s) - start )) s, $(COMPILED)" >&2
	@mkdir -p build/cmake/Testing/Temporary
	@[ -f build/cmake/Testing/Temporary/CTestCostData.txt ] || cp tests/unit/CTestCostData.txt build/cmake/Testing/Temporary/
	cd build/cmake && ctest --output-on-failure -j$(JOBS) -E '^Release'

map-tests: $(PLAIN_LIB)
	LIBERTY=$(PLAIN_LIB) bash tests/map/run_map_tests.sh

cli-tests: $(OPGATE) $(LIB)
	bash tests/cli/run_cli_tests.sh
	bash tests/cli/run_cluster_design_tests.sh

# The extracted library alone, for make test to run beside its other parts. The binary that make
# lib has just built is taken as it is, so that two makes never run ninja in build/cmake at once.
extracted-lib:
	+$(MAKE) --no-print-directory -o $(OPGATE) lib VIEW=extracted

# The extracted library, which signoff/opgate_extracted.toml signs off in CI, its replay, the
# two sets side by side and the views report
extracted-tests: $(MULT8)
	+$(MAKE) --no-print-directory lib VIEW=extracted
	+$(MAKE) --no-print-directory check-leakage VIEW=extracted
	bash tests/views/run_view_tests.sh
	bash tests/reports/run_views_report_tests.sh

# The tools are checked first, then make lib runs, then each part in a make of its own and
# with its own parallelism. A failed part does not stop the parts after it.
TEST_TOOLS := ngspice magic yosys sta
TEST_PARTS := extract &extracted-lib unit-tests map-tests cli-tests report-tests fault-copy-test workers-test map check-leakage extracted-tests
test:
	+@MAKE="$(MAKE)" bash tests/run_parts.sh "$(TEST_TOOLS)" $(foreach part,$(TEST_PARTS),'$(part)')

# The release scope of the parts built so far, which CI does not run: every switch of
# designs/switches.toml behind mult8 for the three fixed vectors, r1 and then wakeup
# (signoff/release/), the timed paths on the extracted view beside the plain one, each with its
# report, and the unit tests named Release*
RELEASE_JOBS ?= 6
# Every part runs and writes its report even when an earlier one fails; the check fails at the end.
# signoff's runs get RELEASE_JOBS slots, as the nested makes do through their JOBS, because make's
# own JOBS (2 unless given) would hold them to two workers.
release-check: $(OPGATE) $(MULT8) $(CHAR)
	@run="make release-check at $$(git rev-parse --short HEAD), $$(date -u +%F)"; status=0; \
	OPGATE_WORKER_LIMIT=$(RELEASE_JOBS) signoff run signoff/release/switches.toml -D jobs=$(RELEASE_JOBS) || status=1; \
	python3 scripts/switches_report.py $(CORNER) "$$run" && /usr/bin/python3 scripts/plot_switches.py $(CORNER) || status=1; \
	OPGATE_WORKER_LIMIT=$(RELEASE_JOBS) signoff run signoff/release/wakeup.toml -D jobs=$(RELEASE_JOBS) || status=1; \
	python3 scripts/wakeup_report.py $(CORNER) "$$run" && /usr/bin/python3 scripts/plot_wakeup.py $(CORNER) || status=1; \
	$(MAKE) --no-print-directory paths VIEW=plain JOBS=$(RELEASE_JOBS) && $(MAKE) --no-print-directory paths VIEW=extracted JOBS=$(RELEASE_JOBS) && \
	  python3 scripts/paths_report.py $(CORNER) "$$run" || status=1; \
	$(call build_tests,$(RELEASE_JOBS)) && \
	  (cd build/cmake && OPGATE_WORKER_LIMIT=$(RELEASE_JOBS) ctest --output-on-failure -j$(RELEASE_JOBS) -R '^Release') || status=1; \
	[ $$status -eq 0 ] || { echo "release-check: a part failed, see above" >&2; exit 1; }

signoff: $(LIB)
	signoff run signoff/opgate$(if $(filter plain,$(VIEW)),,_$(VIEW)).toml

clean:
	rm -rf build/extract build/char build/lib build/adder4 build/mult8 build/cluster build/signoff build/reports

FORCE:
