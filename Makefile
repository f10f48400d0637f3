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

loop: build
	signoff sim signoff/pll.toml loop --corner tt

vco: build
	signoff sim signoff/pll.toml vco --corner tt

test: build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
