PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

BUILD_TARGETS :=
include $(sort $(wildcard mk/*.mk))

.PHONY: all build deps loop vco test clean
all: build

build: deps $(BUILD_TARGETS)

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# The benches run by hand at tt; `signoff sim signoff/pll.toml BENCH --corner tt` holds them to the rows.
loop: build
	$(PYTHON) benches/loop.py

vco: build
	$(PYTHON) benches/vco.py

test: build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
