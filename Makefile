PYTHON ?= python3
COSIM := build/cosim/decoder_cosim.vvp
DECODER := rtl/decoder.sv
VENV := build/venv
SPICE_TOOLS := $(patsubst %/,%,$(dir $(shell command -v ngspice)))

# Python packages live in the venv, because Debian's own python3 refuses pip.
# The folder of ngspice goes ahead of /usr/bin, because Debian's Icarus 12 there
# cannot compile the decoder and d_cosim loads the libvvp installed with ngspice.
export PATH := $(CURDIR)/$(VENV)/bin:$(if $(SPICE_TOOLS),$(SPICE_TOOLS):)$(PATH)

.PHONY: all deps cosim logic tables synth test convert check

all: cosim

cosim: $(COSIM)

$(COSIM): $(DECODER) benches/decoder_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

logic: deps
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) -m gieflashselect.logic

tables: deps
	$(PYTHON) sizing/sweep.py

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(DECODER); synth -top decoder; check -assert; tee -o build/synth/decoder.stat stat"

test: deps cosim
	$(PYTHON) -m pytest -q

convert: deps cosim layout
	signoff sim signoff/gieflashselect.toml convert --corner tt

# the tests and each configuration run side by side, since the core's last ramp runs leave cores
# idle; each log is printed once its run has ended, the core's and the slice's in name order
check: deps cosim layout
	@mkdir -p build/check; \
	$(PYTHON) -m pytest -q > build/check/pytest.log 2>&1 & tests=$$!; \
	runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/check/$$(basename $$config .toml).log; \
	  echo "signoff run $$config > $$log"; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	status=0; \
	wait $$tests || status=1; \
	cat build/check/pytest.log; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  cat $${run#*:}; \
	done; \
	exit $$status

.PHONY: layout layout-png

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/slice.py -rd output=$@

layout-png: build/layout/slice.gds
	klayout -zz -r layout/slice_png.py -rd gds=$< -rd png=doc/slice_layout.png

.PHONY: crossings

crossings: deps layout
	signoff run signoff/crossings/crossings.toml --out build/crossings

.PHONY: plots

RUNS ?= build/signoff/gieflashselect/spec
PLOTS ?= ramp convert kickback model

plots: deps layout-png
	$(PYTHON) -m gieflashselect.plots --runs $(RUNS) --out doc $(PLOTS)

.PHONY: flow

flow: deps
	$(PYTHON) -m gieflashselect.flow

.PHONY: cost

cost: deps cosim layout
	signoff run signoff/cost/cost.toml --out build/cost
