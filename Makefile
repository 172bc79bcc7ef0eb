# cevtqa build, characterisation and tests

CORNER ?= typ_1p20V_25C
CELLS ?= sg13g2_inv_8,sg13g2_nand3_1
JOBS ?= $(shell nproc)
BUILD := build/cmake
CEVTQA := $(BUILD)/cevtqa
LIB := build/lib/$(CORNER)

export PDK_ROOT ?= /opt/pdk

.PHONY: all build lib merge sample report qa test signoff pending clean

all: build

# Configure and compile
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

# Characterise the corner, then merge its header and cells
# Exit status 3 means that cells were left out; the rest is merged, and sign-off judges what is missing
lib: build
	$(CEVTQA) characterise --corner $(CORNER) --cells $(CELLS) -j $(JOBS) || test $$? -eq 3
	@if [ -f $(LIB)/left_out.txt ]; then echo "make: cells left out of $(CORNER):"; cat $(LIB)/left_out.txt; fi
	$(MAKE) --no-print-directory merge CORNER=$(CORNER)

merge:
	@test -f $(LIB)/complete || { echo "make: $(LIB) is not complete; run make lib"; exit 1; }
	{ cat $(LIB)/header.lib; \
	  echo "/* Merged by make from $(LIB)/header.lib and $(LIB)/cells/*.lib */"; \
	  for cell in $(LIB)/cells/*.lib; do cat $$cell; done; \
	  echo "}"; } > $(LIB)/cevtqa_$(CORNER).lib
	@echo "make: wrote $(LIB)/cevtqa_$(CORNER).lib"

# Main job: the corners that this release characterises, with their report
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
	@echo "make: wrote reports/$(CORNER).md"

# Unit and integration tests, the sample characterisation and sign-off, each stage timed
test:
	@$(call timed,build,$(MAKE) --no-print-directory build)
	@$(call timed,ctest,cd $(BUILD) && ctest --output-on-failure -j $(JOBS))
	@$(call timed,lib,$(MAKE) --no-print-directory lib)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending

timed = start=$$(date +%s); $(2) || exit 1; echo "make: stage $(1) took $$(( $$(date +%s) - start )) s"

signoff:
	signoff run signoff/cevtqa.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
