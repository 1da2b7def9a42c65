# ----------------------------------------------------------------------
# Makefile              Build, test and sign off vorsa
# ----------------------------------------------------------------------
PYTHON ?= python3
VORSA  := $(PYTHON) -m vorsa
CELLS  := HVINV_X1 HVTAP
VIEWS  := lef cdl verilog lib

.PHONY: all install cells views test signoff check clean

all: cells

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p build
	touch $@

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
cells: install
	$(VORSA) cell $(CELLS)

# Built views replace the committed ones; signoff's rebuilt check holds
# the two equal, so run this after a change that moves a view.
views: cells
	for view in $(VIEWS); do cp build/$$view/* $$view/; done

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test: install
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/vorsa.toml

check: test signoff

clean:
	rm -rf build
