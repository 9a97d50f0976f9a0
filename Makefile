PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := rxterm txser driver rxpre slicer rxdemux rxdiv deskew clkrx dlyring rx
CORNER ?= tt

export PATH := $(abspath $(BIN)):$(PATH)
export TMPDIR := /tmp

.PHONY: setup layout extracted layout-plot channel lane blocks crossings test signoff clean logic short-setting rx-sweep clock-path-points training-trace cells plots flow

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

layout: setup
	python3 layout/txdrv.py

extracted: layout
	signoff extract signoff/txdrv.toml txdrv
	python3 layout/fingers.py build/extracted/txdrv.spice build/extracted/txdrv_joined.spice

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

channel: setup
	python3 channel/route.py

lane: setup
	signoff sim signoff/alavek.toml lane --corner $(CORNER)

blocks: setup
	for bench in $(BLOCKS); do signoff sim signoff/alavek.toml $$bench --corner $(CORNER) || exit 1; done

crossings: setup
	for corner in ss_cold ff_hot ss_rc_low ff_rc_high; do \
	  for bench in $(BLOCKS); do signoff sim benches/crossed.toml $$bench --corner $$corner || exit 1; done; \
	done

# The flow starts ahead of the tests, because signoff asks for its bench only after the
# simulations of the locked rows; the flow bench then waits for this run and reads it.
test: setup
	mkdir -p build/flow
	python3 -m flow.run > build/flow/make_test.log 2>&1 & flow=$$!; \
	echo "flow: started ahead of the tests, log in build/flow/make_test.log"; \
	python3 -m pytest -q || { kill $$flow; exit 1; }; \
	status=0; $(MAKE) signoff || status=$$?; \
	wait $$flow || echo "flow: the run ahead of the tests failed, see build/flow/make_test.log"; \
	exit $$status

signoff: setup extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

logic: setup
	signoff sim signoff/alavek.toml logic --corner tt

short-setting: setup
	python3 model/setting.py

rx-sweep: setup
	signoff sim signoff/alavek.toml rx --corner tt,ss,ff \
	  --at vcm=0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5 --at temp=-40,125 \
	  --samples 8 -j 2 --out build/signoff/rx-sweep
	@echo "results: build/signoff/rx-sweep/spec/values.csv and table.md"

clock-path-points: setup
	signoff sim benches/crossed.toml deskew clkrx rxdiv dlyring --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high
	signoff sim signoff/alavek.toml deskew clkrx dlyring --corner tt --at vdd=1.89 --at temp=-40 --out build/signoff/clock_path_cold
	signoff sim signoff/alavek.toml deskew clkrx dlyring --corner tt --at vdd=1.71 --at temp=125 --out build/signoff/clock_path_hot
	signoff sim signoff/alavek.toml deskew clkrx dlyring --corner ff --at temp=27,125 --out build/signoff/clock_path_fast_warm

training-trace: setup
	python3 -m logic.trace

cells: setup
	python3 -m logic.cells

RUN ?= build/signoff/alavek
plots: setup
	for corner in tt ss ff; do python3 lane/plot.py $(RUN)/spec/lane/$$corner doc/eye_long_$$corner.png || exit 1; done
	python3 model/plot.py $(RUN)/spec/model/ss doc/bathtub.png --title "model, ss"

flow: setup
	python3 -m flow.run
