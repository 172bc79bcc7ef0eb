# cevtqa build, characterisation and tests

CORNER ?= typ_1p20V_25C
CELLS ?= sg13g2_inv_8,sg13g2_nand3_1
JOBS ?= $(shell nproc)
BUILD := build/cmake
CEVTQA := $(BUILD)/cevtqa
LIB := build/lib/$(CORNER)

export PDK_ROOT ?= /opt/pdk

.PHONY: all build lib merge qa test unit integration signoff pending clean

all: build

# Configure and compile
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

# Characterise the corner, then merge its header and cells
lib: build
	$(CEVTQA) characterise --corner $(CORNER) --cells $(CELLS) -j $(JOBS)
	$(MAKE) merge CORNER=$(CORNER)

merge:
	@test -f $(LIB)/complete || { echo "make: $(LIB) is not complete; run make lib"; exit 1; }
	{ cat $(LIB)/header.lib; \
	  echo "/* Merged by make from $(LIB)/header.lib and $(LIB)/cells/*.lib */"; \
	  for cell in $(LIB)/cells/*.lib; do cat $$cell; done; \
	  echo "}"; } > $(LIB)/cevtqa_$(CORNER).lib
	@echo "make: wrote $(LIB)/cevtqa_$(CORNER).lib"

# Main job: the corners that this release characterises
qa: lib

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
