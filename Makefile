PYTHON ?= python3
COSIM := build/cosim/decoder_cosim.vvp
DECODER := rtl/decoder.sv

.PHONY: all deps cosim tables synth test convert check

all: cosim

cosim: $(COSIM)

$(COSIM): $(DECODER) benches/decoder_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

tables:
	$(PYTHON) sizing/sweep.py

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(DECODER); synth -top decoder; check -assert; tee -o build/synth/decoder.stat stat"

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps cosim
	$(PYTHON) -m pytest -q

convert: deps cosim
	signoff sim signoff/gieflashselect.toml convert --corner tt

check: test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
