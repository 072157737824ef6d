PYTHON ?= python3
CONFIG := signoff/ldo18.toml

.PHONY: all views netlists layouts signoff test clean

all: views signoff

views: netlists layouts

netlists:
	$(PYTHON) -m laddroopsizer netlists

layouts:
	$(PYTHON) -m laddroopsizer layouts

signoff: views
	signoff run $(CONFIG)

test: views
	$(PYTHON) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
