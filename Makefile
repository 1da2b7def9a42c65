# ----------------------------------------------------------------------
# Makefile              Build, test and sign off vorsa
# ----------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
VORSA   := $(PYTHON) -m vorsa
CELLS   := HVINV_X1 HVTAP HVHDR_X8
CORNERS := tt_27 ss_125
VIEWS   := lef cdl verilog lib
CONFIGS := vorsa pgdom kitref

.PHONY: all install cells char kitref block views datasheets test signoff check clean

all: char kitref block

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build
	touch $@

# ----------------------------------------------------------------------
# Cells and characterisation
# ----------------------------------------------------------------------
SOURCES := pyproject.toml $(shell find vorsa template -type f \( -name '*.py' -o -name '*.toml' \))

cells: build/.cells
char: build/char/run.json
kitref: build/kitref/run.json

build/.cells: $(SOURCES) | install
	$(VORSA) cell $(CELLS)
	touch $@

build/char/run.json: build/.cells signoff/vorsa.limits.toml
	$(VORSA) char $(addprefix --corner ,$(CORNERS))

build/kitref/run.json: $(SOURCES) signoff/kitref.toml | install
	$(VORSA) char --kit-cells

# ----------------------------------------------------------------------
# Routed block of the row cells
# ----------------------------------------------------------------------
block: build/block/run.json

build/block/run.json: build/.cells $(wildcard platform/*.tcl)
	$(VORSA) block -o build/block

# Built views replace the committed ones; signoff's rebuilt check holds
# the two equal, so run this after a change that moves a view.
views: char
	for view in $(VIEWS); do cp build/$$view/* $$view/; done

datasheets: char
	$(VORSA) datasheet HVINV_X1

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test: char block
	$(PYTHON) -m pytest -q

# Every configuration runs whole, and any failure fails the target
signoff: char kitref block
	status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml 2>&1 | tee build/signoff.$$config.out; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf build
