# cevtqa build, characterisation and tests

CORNER ?= typ_1p20V_25C
# Cells that make lib characterises; CI rebuilds this sample, which covers every arc kind
CELLS ?= sg13g2_inv_8,sg13g2_nand3_1,sg13g2_xnor2_1,sg13g2_ebufn_4
# Cells that make committed characterises into liberty/CORNER/cells, merged into the corner's library
COMMITTED_CELLS ?= sg13g2_a221oi_1,sg13g2_mux4_1
# Transient cap of make lib: the sample's 8-minute slot at 0.143 s a transient and 1.54 busy cores,
# about 1.3 times its count
MOST_TRANSIENTS ?= 5200
JOBS ?= $(shell nproc)
BUILD := build/cmake
CEVTQA := $(BUILD)/cevtqa
LIB := build/lib/$(CORNER)
COMMITTED := liberty/$(CORNER)/cells
TESTS ?= ON

export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build lib merge committed sample report qa test signoff pending clean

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
	$(CEVTQA) characterise --corner $(CORNER) --cells $(CELLS) -j $(JOBS) --most-transients $(MOST_TRANSIENTS) \
	  || test $$? -eq 3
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
	  build/committed/lib/$(CORNER)/summary.txt build/committed/lib/$(CORNER)/residuals.csv $(COMMITTED)/
	@if [ -f build/committed/lib/$(CORNER)/left_out.txt ]; then \
	  cp build/committed/lib/$(CORNER)/left_out.txt $(COMMITTED)/; \
	  echo "make: left out of $(CORNER):"; cat $(COMMITTED)/left_out.txt; fi
	@echo "make: wrote $(COMMITTED); run make lib and make sample to merge it"

# Main job: the corners that this release characterises, with their report
qa: export TESTS = OFF
qa: lib
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory report

# Commit the built corner as the sample that sign-off compares with
sample:
	@test -f $(LIB)/cevtqa_$(CORNER).lib || { echo "make: build $(LIB) first"; exit 1; }
	mkdir -p liberty/$(CORNER)
	cp $(LIB)/cevtqa_$(CORNER).lib liberty/$(CORNER)/

# Short report of the corner from its summary, residuals and sign-off's report
report:
	tools/corner_report.sh $(CORNER) > reports/$(CORNER).md
	{ cat $(LIB)/arc_findings.csv; \
	  test ! -e $(COMMITTED)/arc_findings.csv || tail -n +2 $(COMMITTED)/arc_findings.csv; } \
	  > reports/arc_findings_$(CORNER).csv
	@echo "make: wrote reports/$(CORNER).md and reports/arc_findings_$(CORNER).csv"

# Tests that read sign-off's report run after it: the own re-simulation of the items that stand on tool: rows
AFTER_SIGNOFF := ThreeStateConvention

# Unit and integration tests, the sample characterisation and sign-off, each stage timed
test: export TESTS = ON
test:
	@$(call timed,build,$(MAKE) --no-print-directory build)
	@$(call timed,ctest,cd $(BUILD) && ctest --output-on-failure -j $(JOBS) -E '$(AFTER_SIGNOFF)')
	@$(call timed,lib,$(MAKE) --no-print-directory lib)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(call timed,standin,cd $(BUILD) && CEVTQA_WRITTEN_LIBRARY=$(CURDIR)/$(LIB)/cevtqa_$(CORNER).lib \
	  CEVTQA_SIGNOFF_REPORT=$(CURDIR)/build/signoff/cevtqa/report.json ctest --output-on-failure -R '$(AFTER_SIGNOFF)' \
	  --no-tests=error)
	@$(MAKE) --no-print-directory pending

timed = start=$$(date +%s); $(2) || exit 1; echo "make: stage $(1) took $$(( $$(date +%s) - start )) s"

signoff:
	signoff run signoff/cevtqa.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
