PYTHON ?= python3
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir
CONFIG := signoff/ldo18.toml
# a design point file, such as designs/known_point.toml; the default design (designs.DEFAULT) when empty
DESIGN ?=
POINT := $(if $(DESIGN),--design $(DESIGN))

.PHONY: all install install-test build netlists layouts views extract extracted tools signoff test clean

all: build signoff

# the package and what it imports, from this checkout; the test extras for make test
install:
	$(PIP) -e .

install-test:
	$(PIP) -e '.[test]'

build: netlists layouts

netlists: install
	$(PYTHON) -m laddroopsizer netlists --views build/views $(POINT)

layouts: install
	$(PYTHON) -m laddroopsizer layouts --gds build/gds --views build/views $(POINT)

# copy fresh views over the committed ones after a design change
views: build
	cp build/views/*.spice build/views/*.lef build/views/*.tcl views/

extract: build
	$(PYTHON) -m laddroopsizer extract

# the flat netlist that the sign-off simulates, which the model comparison reads too
extracted: layouts
	signoff extract $(CONFIG) ldo18

tools: install
	$(PYTHON) -m laddroopsizer tools

signoff: tools extracted
	signoff run $(CONFIG)

test: install-test build extracted tools
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
