# coswake: build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/coswake.toml

.PHONY: all install tables sizing test rx rx-step-check plots check signoff clean

all: install

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

# gm/ID tables of the three device flavours, regenerated from the kit
tables: install
	$(PYTHON) -m coswake.gmid build

sizing: install
	$(PYTHON) -m coswake.sizing

test: install
	$(PYTHON) -m pytest -q tests

# the receiver at typical from -40 dBm, printing the segment it received
rx: install
	signoff sim $(CONFIG) rx --corner tt --samples 0 --at pin_dbm=-40
	@grep -h "reads\|bit_errors\|trim_code\|gate_peak" build/signoff/coswake.sim.rx/spec/rx/*/command.log

# once-off check of the rx step control against maximum steps of 1/40 and 1/80 carrier period
RX_RUN := build/signoff/coswake.sim.rx/spec/rx/tt_pin_dbm_-40.0
STEP_ENV = SIGNOFF_HEADER=$(RX_RUN)/header.spice SIGNOFF_NETLIST=$(RX_RUN)/cells.spice \
	SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SPICE_USERINIT_DIR=build/signoff/coswake.sim.rx/spice
rx-step-check: rx
	mkdir -p build/step/deck build/step/fixed build/step/fixed80
	$(STEP_ENV) SIGNOFF_DIR=build/step/deck $(PYTHON) -m coswake.bench rx --stop 9u
	$(STEP_ENV) SIGNOFF_DIR=build/step/fixed $(PYTHON) -m coswake.bench rx --stop 9u --max-step 57.6p
	$(STEP_ENV) SIGNOFF_DIR=build/step/fixed80 $(PYTHON) -m coswake.bench rx --stop 9u --max-step 28.8p

# the received segment of an rx run (by default the one of make rx) as doc/rx_segment.png
plots: install
	test -f $(RX_RUN)/rx_trace.csv || $(MAKE) rx
	$(PYTHON) -m coswake.plots $(RX_RUN)/rx_trace.csv doc/rx_segment.png \
		--title "rx bench on the schematic, run $(notdir $(RX_RUN))"

signoff: install
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build coswake.egg-info
