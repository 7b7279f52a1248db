RTL := $(sort $(wildcard rtl/*.sv))
TOP := napec_ctrl

export TMPDIR := /tmp

.PHONY: all rtl cosim test signoff drift injection spur wires2x

all: rtl cosim

rtl:
	verilator --lint-only -Wall --top-module $(TOP) $(RTL)
	yosys -q -p 'read_slang $(RTL) --top $(TOP); synth -top $(TOP); check -assert; select -assert-none t:$$dlatch* t:$$_DLATCH*'

cosim: build/cosim/napec_logic

build/cosim/napec_logic: benches/cosim/napec_logic_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s napec_logic_cosim -o $@ $^

VENV := build/venv
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: cosim $(VENV)/.done
	$(RUN) python3 -m pytest -q tests

signoff: all $(VENV)/.done
	$(RUN) signoff run -j 17 signoff/napec.toml

# a locked ring's drift over supply and temperature, too long for every landing
DRIFT_BAND ?= 3
DRIFT_CODE ?= 512

drift: $(VENV)/.done
	$(RUN) python3 benches/ring.py --drift build/drift $(DRIFT_BAND) $(DRIFT_CODE)

# injection at one corner and reference, with the band and trim that run the ring near it
INJ_CORNER ?= tt
INJ_FREF ?= 1.0
INJ_BAND ?= 3
INJ_TRIM ?= 393

injection: $(VENV)/.done
	$(RUN) python3 benches/injection.py build/injection/$(INJ_CORNER)_$(INJ_FREF) $(INJ_CORNER) $(INJ_FREF) $(INJ_BAND) $(INJ_TRIM)

# the spur bench's sixteen runs, too long for every landing
spur: all $(VENV)/.done
	$(RUN) signoff sim -j 16 benches/spur.toml spur --corner ss --out build/spur

# the slow corner with every wire load doubled, against the single-load runs of the sign-off and of
# make spur
wires2x: all $(VENV)/.done
	$(RUN) signoff sim -j 18 benches/spur.toml loop spur --corner ss --at wscale=2 --out build/wires2x
