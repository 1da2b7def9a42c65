# ----------------------------------------------------------------------
# Makefile              Build, test and sign off vorsa
# ----------------------------------------------------------------------
SHELL    := /bin/bash
PYTHON   ?= python3
VORSA    := $(PYTHON) -m vorsa
CELLS    := HVINV_X1 HVTAP HVHDR_X8 HVSWDRV HVRETDFF_X1
VARIANTS := HVHDR_X8_MIN
VIEWS    := lef cdl verilog lib
CONFIGS  := vorsa pgdom hdr_min kitref

.PHONY: all install cells variants benches char kitref block views datasheets test signoff check configs clean

all: char kitref block variants benches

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
	$(VORSA) char

build/kitref/run.json: $(SOURCES) signoff/kitref.toml | install
	$(VORSA) char --kit-cells

# Variants of a library cell with another layout method, and header_dc
# with the variant's name in each instance
variants: build/variants/.cells

build/variants/.cells: $(SOURCES) benches/header_dc.sp | install
	$(VORSA) cell $(VARIANTS)
	sed 's/ HVHDR_X8$$/ HVHDR_X8_MIN/; 1s/^HVHDR_X8 /HVHDR_X8_MIN /' benches/header_dc.sp > build/variants/header_dc.sp
	touch $@

# The column bench's 3 kohm control: finger 12's G tied to its GI behind
# 3 kohm from its driver, in place of the 1 mohm link
benches: build/benches/column_3k.sp

build/benches/column_3k.sp: benches/column_on.sp
	mkdir -p build/benches
	sed 's/^rg12       gd12   g12    1m$$/rg12       gd12   g12    3k\nrtie12     g12    gi12   1m/' $< > $@
	grep -q '^rtie12 ' $@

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

# The header datasheet reads the spec figures of signoff/pgdom.toml and
# signoff/hdr_min.toml, so it runs after make signoff
DOC ?= doc/cells

datasheets: char variants
	mkdir -p $(DOC)
	$(VORSA) datasheet HVINV_X1 --output $(DOC)/HVINV_X1.md
	$(VORSA) datasheet HVHDR_X8 --output $(DOC)/HVHDR_X8.md
	$(VORSA) datasheet HVSWDRV --output $(DOC)/HVSWDRV.md

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
test: char block variants
	$(PYTHON) -m pytest -q

# Every configuration runs whole, and any failure fails the target. The
# column bench's currents and VDDV are drawn from the pgdom run.
signoff: char kitref block variants benches
	status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml 2>&1 | tee build/signoff.$$config.out; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	$(PYTHON) benches/column_plot.py build/signoff/pgdom/spec build/plots/column_on.png || status=1; \
	exit $$status

# The header's tests read the figures of its signoff runs, so signoff runs
# first, and the tests run even when it fails
check: char kitref block variants benches
	status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

# The signoff configurations, one line, for .ci/run
configs:
	@echo $(CONFIGS)

clean:
	rm -rf build
