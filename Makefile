RTL := $(sort $(wildcard rtl/*.sv))
TOP := napec_ctrl

export TMPDIR := /tmp

.PHONY: all rtl cosim test signoff

all: rtl cosim

rtl:
	verilator --lint-only -Wall --top-module $(TOP) $(RTL)
	yosys -q -p 'read_slang $(RTL) --top $(TOP); synth -top $(TOP); check -assert; select -assert-none t:$$dlatch* t:$$_DLATCH*'

cosim: build/cosim/napec_logic

build/cosim/napec_logic: benches/cosim/napec_logic_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: cosim $(VENV)/.done
	$(RUN) python3 -m pytest -q tests

signoff: all $(VENV)/.done
	$(RUN) signoff run signoff/napec.toml
