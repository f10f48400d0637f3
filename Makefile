PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

BUILD_TARGETS :=
include $(sort $(wildcard mk/*.mk))

.PHONY: all build loop vco test clean
all: build

build: $(BUILD_TARGETS)

loop: build
	signoff sim signoff/pll.toml loop --corner tt

vco: build
	signoff sim signoff/pll.toml vco --corner tt

test: build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
