# cevtqa build, characterisation and tests

CORNER ?= typ_1p20V_25C
# Cells that make lib characterises; CI rebuilds this sample, which covers every arc kind
CELLS ?= sg13g2_inv_8,sg13g2_nand3_1,sg13g2_xnor2_1,sg13g2_ebufn_4
# Cells that make committed characterises into liberty/CORNER/cells, merged into the corner's library
COMMITTED_CELLS ?= sg13g2_a221oi_1,sg13g2_mux4_1
# Transient cap of make lib: the sample's 8-minute slot at 0.143 s a transient and 1.54 busy cores,
# about 1.3 times its count
MOST_TRANSIENTS ?= 5200
# Shipped corners that make full characterises with all six cells and commits under liberty/CORNER
FULL_CORNERS ?= typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C
ALL_CELLS := sg13g2_a221oi_1,sg13g2_mux4_1,sg13g2_xnor2_1,sg13g2_nand3_1,sg13g2_inv_8,sg13g2_ebufn_4
JOBS ?= $(shell nproc)
BUILD := build/cmake
CEVTQA ?= $(BUILD)/cevtqa
FIT ?= $(BUILD)/cevtqa-fit
LIB_ROOT ?= build/lib
RUN_ROOT ?= build/run
LIB := $(LIB_ROOT)/$(CORNER)
COMMITTED := liberty/$(CORNER)/cells
TESTS ?= ON

export PDK_ROOT ?= /opt/pdk

comma := ,
space := $(subst ,, )

# Run files committed beside a corner's library
RUN_FILES := summary.txt residuals.csv pin_capacitance.csv arc_findings.csv complete
# Shipped corners that the report compares; CORNER comes from build/lib, the others from liberty/
SHIPPED_CORNERS := typ_1p20V_25C $(FULL_CORNERS)
REPORT := build/report
REFERENCE := build/signoff/cevtqa/models

# Sweep sample that CI rebuilds: inv_8 and nand3_1 A to Y at mos_tt, 1.20 V down to the floors. 55 C is in it
# because a later fit holds out 40 C between 25 C and 55 C. The cap is about 1.4 times its count.
SWEEP_SAMPLE := --cells sg13g2_inv_8,sg13g2_nand3_1 --arcs sg13g2_inv_8:A,sg13g2_nand3_1:A --models mos_tt \
  --temperatures -40,25,40,55,125 --top 1.20
SWEEP_SAMPLE_TRANSIENTS ?= 600
# The sample's fits hold out 40 C and the 25 mV midpoints
SAMPLE_FIT_TEMPERATURES := -40,25,55,125
# Leakage sample of CI, and the cap on its operating points (2 and 8 states, 100 temperatures, 2 supplies)
LEAKAGE_SAMPLE := --cells sg13g2_inv_8,sg13g2_nand3_1 --models mos_tt
LEAKAGE_SAMPLE_POINTS ?= 2400
# Fresh check of the committed fits: about 150 transients, capped with room for reruns
HELDOUT_TRANSIENTS ?= 400

.PHONY: all setup build lib merge committed full publish remake sample compare report qa test signoff pending clean \
  sweep sweep-sample leakage-sample heldout

all: build

# Install missing packages, check the machine's tools
setup:
	tools/setup.sh $(if $(filter OFF,$(TESTS)),qa,test)

# Configure and compile
build: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo -DCEVTQA_TESTS=$(TESTS)
	cmake --build $(BUILD) -j $(JOBS)

# Characterise the corner, then merge its header and cells
# Exit status 3 means that cells were left out; the rest is merged, and sign-off judges what is missing
lib: build
	$(CEVTQA) characterise --corner $(CORNER) --cells $(CELLS) -j $(JOBS) --lib-root $(LIB_ROOT) --run-root $(RUN_ROOT) \
	  $(if $(MOST_TRANSIENTS),--most-transients $(MOST_TRANSIENTS)) || test $$? -eq 3
	@if [ -f $(LIB)/left_out.txt ]; then echo "make: left out of $(CORNER):"; cat $(LIB)/left_out.txt; fi
	$(MAKE) --no-print-directory merge CORNER=$(CORNER)

# Built cells first, then the committed cells that were not built
merge:
	@test -f $(LIB)/complete || { echo "make: $(LIB) is not complete; run make lib"; exit 1; }
	{ cat $(LIB)/header.lib; \
	  echo "/* Merged by make from $(LIB)/header.lib, $(LIB)/cells/*.lib and $(COMMITTED)/*.lib */"; \
	  for cell in $(LIB)/cells/*.lib; do test ! -e $$cell || cat $$cell; done; \
	  for cell in $(COMMITTED)/*.lib; do \
	    test ! -e $$cell || test -e $(LIB)/cells/$$(basename $$cell) || cat $$cell; done; \
	  echo "}"; } > $(LIB)/cevtqa_$(CORNER).lib
	@echo "make: wrote $(LIB)/cevtqa_$(CORNER).lib"

# Characterise the committed cells and commit their fragments, findings and left-out list
committed: build
	$(CEVTQA) characterise --corner $(CORNER) --cells $(COMMITTED_CELLS) -j $(JOBS) \
	  --lib-root build/committed/lib --run-root build/committed/run || test $$? -eq 3
	rm -rf $(COMMITTED) && mkdir -p $(COMMITTED)
	cp build/committed/lib/$(CORNER)/cells/*.lib build/committed/lib/$(CORNER)/arc_findings.csv \
	  build/committed/lib/$(CORNER)/summary.txt build/committed/lib/$(CORNER)/residuals.csv \
	  build/committed/lib/$(CORNER)/pin_capacitance.csv $(COMMITTED)/
	@if [ -f build/committed/lib/$(CORNER)/left_out.txt ]; then \
	  cp build/committed/lib/$(CORNER)/left_out.txt $(COMMITTED)/; \
	  echo "make: left out of $(CORNER):"; cat $(COMMITTED)/left_out.txt; fi
	@echo "make: wrote $(COMMITTED); run make lib and make sample to merge it"

# All six cells at the other shipped corners, each committed with its run files, then judged and reported
full: build
	@count=0; for corner in $(FULL_CORNERS); do \
	  count=$$((count + 1)); start=$$(date +%s); \
	  echo "make: full: corner $$count of $(words $(FULL_CORNERS)), $$corner"; \
	  $(MAKE) --no-print-directory lib CORNER=$$corner CELLS=$(ALL_CELLS) LIB_ROOT=build/full/lib \
	    RUN_ROOT=build/full/run MOST_TRANSIENTS= || exit 1; \
	  $(MAKE) --no-print-directory publish CORNER=$$corner || exit 1; \
	  echo "make: full: $$corner took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "make: full: typ_1p20V_25C, which sign-off judges from build/lib"
	$(MAKE) --no-print-directory lib
	@$(MAKE) --no-print-directory signoff; verdict=$$?; \
	  $(MAKE) --no-print-directory report || exit 1; exit $$verdict

# Commit a corner of make full: its library, named by the command that made it, and its run files
publish:
	@test -f build/full/lib/$(CORNER)/cevtqa_$(CORNER).lib || { echo "make: run make full first"; exit 1; }
	rm -rf liberty/$(CORNER) && mkdir -p liberty/$(CORNER)/run
	sed '1s|^/\* Generated by cevtqa: |/* Generated by make full: |' build/full/lib/$(CORNER)/cevtqa_$(CORNER).lib \
	  > liberty/$(CORNER)/cevtqa_$(CORNER).lib
	cd build/full/lib/$(CORNER) && cp $(RUN_FILES) $(CURDIR)/liberty/$(CORNER)/run/ && \
	  { test ! -f left_out.txt || cp left_out.txt $(CURDIR)/liberty/$(CORNER)/run/; }
	@echo "make: wrote liberty/$(CORNER)"

# Remake cells of a committed corner and splice them into its library, as the temperature-sign fault does
remake: build
	$(CEVTQA) characterise --corner $(CORNER) --cells $(CELLS) -j $(JOBS) --lib-root build/remake/lib \
	  --run-root build/remake/run || test $$? -eq 3
	tools/splice_cells.sh liberty/$(CORNER)/cevtqa_$(CORNER).lib "$(CELLS) remade by make remake with $(CEVTQA)" \
	  $(addprefix build/remake/lib/$(CORNER)/cells/,$(addsuffix .lib,$(subst $(comma), ,$(CELLS))))

# Main job: the sample corner, the sign-off check that the report reads, and the report under build/report
qa: export TESTS = OFF
qa: lib
	signoff run signoff/cevtqa.toml --only reference
	$(MAKE) --no-print-directory compare
	@echo "make: the report is $(REPORT)/findings.md and $(REPORT)/CORNER.md for each shipped corner"

# Commit the built corner as the sample that sign-off compares with, with its run files
sample:
	@test -f $(LIB)/cevtqa_$(CORNER).lib || { echo "make: build $(LIB) first"; exit 1; }
	rm -rf liberty/$(CORNER)/run && mkdir -p liberty/$(CORNER)/run
	cp $(LIB)/cevtqa_$(CORNER).lib liberty/$(CORNER)/
	cd $(LIB) && cp $(RUN_FILES) $(CURDIR)/liberty/$(CORNER)/run/ && \
	  { test ! -f left_out.txt || cp left_out.txt $(CURDIR)/liberty/$(CORNER)/run/; }

# Files of a report corner: the built corner's from build/lib, the others' from liberty/CORNER/run, each
# followed by the committed cells' of liberty/CORNER/cells
corner_lib = $(if $(filter $(CORNER),$(1)),$(LIB)/cevtqa_$(1).lib,liberty/$(1)/cevtqa_$(1).lib)
corner_run = $(if $(filter $(CORNER),$(1)),$(LIB),liberty/$(1)/run)
corner_files = $(subst $(space),$(comma),$(strip $(call corner_run,$(1))/$(2) $(wildcard liberty/$(1)/cells/$(2))))

# Comparison of every shipped corner with its report, and the findings, under build/report
compare:
	@mkdir -p $(REPORT)
	@$(foreach corner,$(SHIPPED_CORNERS),\
	  $(CEVTQA) compare --corner $(corner) --library $(call corner_lib,$(corner)) \
	    --reference $(REFERENCE)/reference.$(corner).csv \
	    --pin-capacitance $(call corner_files,$(corner),pin_capacitance.csv) --out $(REPORT)/$(corner) || exit 1; \
	  { cat $(call corner_run,$(corner))/arc_findings.csv; \
	    test ! -e liberty/$(corner)/cells/arc_findings.csv || tail -n +2 liberty/$(corner)/cells/arc_findings.csv; } \
	    > $(REPORT)/arc_findings_$(corner).csv || exit 1; \
	  tools/corner_report.sh $(corner) $(call corner_run,$(corner)) $(REPORT)/$(corner)/comparison.md \
	    > $(REPORT)/$(corner).md || exit 1;)
	$(CEVTQA) findings --out $(REPORT)/findings.md $(foreach corner,$(SHIPPED_CORNERS),--corner $(corner) \
	  --library $(call corner_lib,$(corner)) --arc-findings $(REPORT)/arc_findings_$(corner).csv)

# Committed reports of every shipped corner and the findings, from the last characterisation and sign-off
report: compare
	cp $(REPORT)/findings.md reports/findings.md
	@$(foreach corner,$(SHIPPED_CORNERS),cp $(REPORT)/$(corner).md reports/$(corner).md && \
	  cp $(REPORT)/arc_findings_$(corner).csv reports/arc_findings_$(corner).csv || exit 1;)
	@echo "make: wrote reports/findings.md and reports/CORNER.md and arc_findings_CORNER.csv for $(SHIPPED_CORNERS)"

# Every arc of the six cells at every models section and temperature, 1.65 V down to the floors, its fits, the
# leakage fits and the k-factor study, then the committed report and tables; a fit or state that misses is
# left out of its table and named, for signoff/pending
sweep: build
	@status=0; \
	  $(CEVTQA) sweep --cells $(ALL_CELLS) -j $(JOBS) --out build/sweep || status=$$?; \
	  test $$status -eq 0 -o $$status -eq 3 || exit $$status; \
	  $(FIT) --points build/sweep/points.csv --out build/sweep -j $(JOBS) || test $$? -eq 3 || exit 1; \
	  $(CEVTQA) leakage --cells $(ALL_CELLS) -j $(JOBS) --out build/leakage || test $$? -eq 3 || exit 1; \
	  $(CEVTQA) kfactor --points build/sweep/points.csv -j $(JOBS) --out build/kfactor || status=$$?; \
	  cp build/sweep/delay_fits.csv build/leakage/leakage_fits.csv reports/ || exit 1; \
	  $(CEVTQA) heldout --fits reports/delay_fits.csv -j $(JOBS) --out build/heldout || status=$$?; \
	  cat build/sweep/supply_temperature.md build/sweep/delay_fits.md build/heldout/fresh_check.md \
	    build/leakage/leakage.md build/kfactor/kfactor.md > reports/supply_temperature.md || exit 1; \
	  cp build/sweep/supply_temperature.csv reports/ || exit 1; \
	  echo "make: wrote reports/supply_temperature.md, reports/delay_fits.csv and reports/leakage_fits.csv"; \
	  test $$status -eq 0 || { echo "make: sweep points, path points or fresh checks failed; see the report"; exit 3; }

# The sweep sample under its transient cap and its fits; a failed point or a missed held-out point fails it
sweep-sample: build
	$(CEVTQA) sweep $(SWEEP_SAMPLE) -j $(JOBS) --out build/sweep_sample --most-transients $(SWEEP_SAMPLE_TRANSIENTS)
	$(FIT) --points build/sweep_sample/points.csv --fit-temperatures $(SAMPLE_FIT_TEMPERATURES) --out build/sweep_sample \
	  -j $(JOBS)

# Leakage of the sample cells over temperature, fitted and judged on the points between the grid
leakage-sample: build
	$(CEVTQA) leakage $(LEAKAGE_SAMPLE) -j $(JOBS) --out build/leakage_sample --most-points $(LEAKAGE_SAMPLE_POINTS)

# Points drawn from the committed fits, simulated afresh
heldout: build
	$(CEVTQA) heldout --fits reports/delay_fits.csv -j $(JOBS) --out build/heldout --most-transients $(HELDOUT_TRANSIENTS)

# Tests that read sign-off's report run after it: the own re-simulation of the items that stand on tool: rows
AFTER_SIGNOFF := ThreeStateConvention

# Unit and integration tests, the sample characterisation and sign-off, each stage timed
test: export TESTS = ON
test:
	@$(call timed,build,$(MAKE) --no-print-directory build)
	@$(call timed,ctest,cd $(BUILD) && ctest --output-on-failure -j $(JOBS) -E '$(AFTER_SIGNOFF)')
	@$(call timed,lib,$(MAKE) --no-print-directory lib)
	@$(call timed,sweep,$(MAKE) --no-print-directory sweep-sample)
	@$(call timed,leakage,$(MAKE) --no-print-directory leakage-sample)
	@$(call timed,heldout,$(MAKE) --no-print-directory heldout)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(call timed,standin,cd $(BUILD) && CEVTQA_WRITTEN_LIBRARY=$(CURDIR)/$(LIB)/cevtqa_$(CORNER).lib \
	  CEVTQA_SIGNOFF_REPORT=$(CURDIR)/build/signoff/cevtqa/report.json ctest --output-on-failure -R '$(AFTER_SIGNOFF)' \
	  --no-tests=error)
	@$(call timed,report,$(MAKE) --no-print-directory compare)
	@$(MAKE) --no-print-directory pending

timed = start=$$(date +%s); $(2) || exit 1; echo "make: stage $(1) took $$(( $$(date +%s) - start )) s"

signoff:
	signoff run signoff/cevtqa.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
