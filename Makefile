PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := rxterm txser driver rxpre slicer rxdemux rxdiv deskew clkrx
CORNER ?= tt

export PATH := $(abspath $(BIN)):$(PATH)
export TMPDIR := /tmp

.PHONY: setup channel lane blocks test signoff clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

channel: setup
	python3 channel/route.py

lane: setup
	signoff sim signoff/alavek.toml lane --corner $(CORNER)

blocks: setup
	for bench in $(BLOCKS); do signoff sim signoff/alavek.toml $$bench --corner $(CORNER) || exit 1; done

test: setup
	python3 -m pytest -q
	$(MAKE) signoff

signoff: setup
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
