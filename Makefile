PYTHON ?= python3
CONFIG := signoff/ldo18.toml
# a design point file, such as designs/known_point.toml; the default design (designs.DEFAULT) when empty
DESIGN ?=
POINT := $(if $(DESIGN),--design $(DESIGN))

.PHONY: all build netlists layouts views extract extracted tools signoff test clean

all: build signoff

build: netlists layouts

netlists:
	$(PYTHON) -m laddroopsizer netlists --views build/views $(POINT)

layouts:
	$(PYTHON) -m laddroopsizer layouts --gds build/gds --views build/views $(POINT)

# copy fresh views over the committed ones after a design change
views: build
	cp build/views/*.spice build/views/*.lef build/views/*.tcl views/

extract: build
	$(PYTHON) -m laddroopsizer extract

# the flat netlist that the sign-off simulates, which the model comparison reads too
extracted: layouts
	signoff extract $(CONFIG) ldo18

tools:
	$(PYTHON) -m laddroopsizer tools

signoff: tools extracted
	signoff run $(CONFIG)

test: build extracted tools
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
