# coswake: build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/coswake.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install extracted layout redraw tables sizing test rx rx-step-check rx-step-check-levels supply-carrier gate-stress pattern gain1-tail crossings plots datasheet supply-current model ber false-wakes model-plots pattern-plot gds layout-plot flow correlator-plot check signoff clean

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
rx: install extracted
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

# the same at -36 and -10 dBm for the looser reltol of those levels: the transient at the
# level's own reltol, at 1e-4, and at 1e-4 with a maximum step of 1/40 carrier period
rx-step-check-levels: rx
	for level in -36 -10; do \
		mkdir -p build/step$$level/deck build/step$$level/tight build/step$$level/fixed; \
		sed "s/^\.param pin_dbm=.*/.param pin_dbm=$$level/" $(RX_RUN)/header.spice > build/step$$level/header.spice; \
		LEVEL_ENV="SIGNOFF_HEADER=build/step$$level/header.spice SIGNOFF_NETLIST=$(RX_RUN)/cells.spice \
			SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SPICE_USERINIT_DIR=build/signoff/coswake.sim.rx/spice"; \
		env $$LEVEL_ENV SIGNOFF_DIR=build/step$$level/deck $(PYTHON) -m coswake.bench rx --stop 9u; \
		env $$LEVEL_ENV SIGNOFF_DIR=build/step$$level/tight $(PYTHON) -m coswake.bench rx --stop 9u --reltol 1e-4; \
		env $$LEVEL_ENV SIGNOFF_DIR=build/step$$level/fixed $(PYTHON) -m coswake.bench rx --stop 9u --reltol 1e-4 \
			--max-step 57.6p; \
	done

# the supply step of the supply bench once more with a steady -36 dBm carrier, typical corner
SUPPLY_RUN := build/signoff/coswake.sim.supply/spec/supply/tt
SUPPLY_ENV = SIGNOFF_HEADER=$(SUPPLY_RUN)/header.spice SIGNOFF_NETLIST=$(SUPPLY_RUN)/cells.spice \
	SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 SPICE_USERINIT_DIR=build/signoff/coswake.sim.supply/spice
supply-carrier: install extracted
	signoff sim $(CONFIG) supply --corner tt --samples 0
	mkdir -p build/supply-carrier
	$(SUPPLY_ENV) SIGNOFF_DIR=build/supply-carrier $(PYTHON) -m coswake.bench supply --pin -36

# the signal follower's terminal voltages with a steady -10 dBm carrier, extracted layout, every corner
gate-stress: install extracted
	signoff sim design/coswake.toml gate_stress --corner tt,slow_cold,fast_hot --samples 0 -j 3

# the whole 16-bit wake pattern on the extracted layout with the correlator co-simulated,
# tt from -40 dBm and slow_cold from -36 dBm (the rx runs with nominal devices)
PATTERN_DIR := build/pattern
PATTERN_TT := $(PATTERN_DIR)/rx_tt/spec/rx/tt_pin_dbm_-40.0
pattern: install extracted
	signoff sim $(CONFIG) rx --corner tt --samples 0 --at pin_dbm=-40 --out $(PATTERN_DIR)/rx_tt
	signoff sim $(CONFIG) rx --corner slow_cold --samples 0 --at pin_dbm=-36 --out $(PATTERN_DIR)/rx_slow_cold
	@grep -h "pattern reads\|wake" $(PATTERN_DIR)/rx_*/spec/rx/*/command.log

# gain1's tail resistance and pair gm over the cmrr bench's common-mode points, schematic only
TAIL_RUNS := build/signoff/coswake.sim.gain1_tail/spec/gain1_tail
gain1-tail:
	signoff sim design/coswake.toml gain1_tail --corner tt,slow_cold,fast_hot --schematic --samples 0 -j 2
	@for corner in tt slow_cold fast_hot; do echo $$corner; grep -h "^point" $(TAIL_RUNS)/$$corner/run.log; done

# each block's shortest bench once at every crossing corner, printed as one table
crossings: install extracted
	$(PYTHON) -m coswake.crossings crossings/coswake.toml

# the received segment of an rx run (by default the one of make rx) as doc/rx_segment.png
plots: install
	test -f $(RX_RUN)/rx_trace.csv || $(MAKE) rx
	$(PYTHON) -m coswake.plots $(RX_RUN)/rx_trace.csv doc/rx_segment.png \
		--title "rx bench with the extracted layout, run $(notdir $(RX_RUN))"

# datasheet table and plots in doc/ from a sign-off run folder
SIGNOFF_RUN ?= build/signoff/coswake
datasheet: install
	$(PYTHON) -m coswake.datasheet $(SIGNOFF_RUN) doc

# idle supply current at -20, 27 and 85 C at each corner's own supply, nominal devices
SUPPLY_SWEEP := build/signoff/supply-current
supply-current: install extracted
	signoff sim $(CONFIG) power --corner tt,slow_cold,fast_hot --samples 0 --at temp=-20,27,85 -j 2 \
		--out $(SUPPLY_SWEEP)
	$(PYTHON) -m coswake.datasheet --supply $(SUPPLY_SWEEP) doc

# the model bench at every corner: block runs, the model's figures and its parameter records
MODEL_RUNS := build/signoff/coswake.sim.model/spec/model
model: install extracted
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 -j 3
	@for corner in tt slow_cold fast_hot; do echo $$corner; grep -h "^step at\|^agreement\|^pattern_\|^error rate\|^timing" $(MODEL_RUNS)/$$corner/command.log; done

# error rate on the model from -46 to -36 dBm at every corner, 40,000 bits a level
ber: install
	test -f $(MODEL_RUNS)/tt/model_parameters.json || $(MAKE) model
	mkdir -p build/model
	$(PYTHON) -m coswake.model ber $(MODEL_RUNS)/tt/model_parameters.json \
		$(MODEL_RUNS)/slow_cold/model_parameters.json $(MODEL_RUNS)/fast_hot/model_parameters.json \
		--low -46 --high -36 --spacing 1 --bits 40 --streams 1000 | tee build/model/ber.txt
	$(PYTHON) -m coswake.model_plots ber build/model/ber.txt doc/ber.png

# false wakes at max_errors 0 on 2 million random bits: the model at tt and the correlator in Icarus
FALSE_WAKES_RECORD ?= $(MODEL_RUNS)/tt/model_parameters.json
false-wakes: install
	test -f $(FALSE_WAKES_RECORD) || $(MAKE) model
	mkdir -p build/false-wakes
	$(PYTHON) -m coswake.logic_bench false-wakes --record $(FALSE_WAKES_RECORD) --out build/false-wakes

# step against input power (model and extracted) and the parameter table, from the runs of make model
MODEL_RECORDS = $(MODEL_RUNS)/tt/model_parameters.json $(MODEL_RUNS)/slow_cold/model_parameters.json \
	$(MODEL_RUNS)/fast_hot/model_parameters.json
model-plots: install
	$(PYTHON) -m coswake.model_plots steps doc/model_steps.png $(MODEL_RECORDS)
	$(PYTHON) -m coswake.model_plots table doc/model_parameters.rst $(MODEL_RECORDS)

# the received 16-bit pattern at tt and -40 dBm, extracted layout with the model beside it
pattern-plot: install
	test -f $(PATTERN_TT)/pattern_trace.csv || $(MAKE) pattern
	test -f $(MODEL_RUNS)/tt/model_parameters.json || $(MAKE) model
	$(PYTHON) -m coswake.model_plots pattern $(PATTERN_TT)/pattern_trace.csv \
		$(MODEL_RUNS)/tt/model_parameters.json -40 doc/pattern.png \
		--title "16-bit wake pattern 0xB1E4 at -40 dBm, tt: make pattern (extracted layout) and make model"

# drawn cells: one script each into build/gds, and signoff's extraction of each folded
# into build/extracted/CELL.folded.spice, the netlist that every configuration simulates
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/cw_*.py))
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
FOLDED := $(LAYOUT_CELLS:%=build/extracted/%.folded.spice)

build/gds/%.gds: layout/%.py layout/kit.py | install
	$(PYTHON) layout/$*.py build/gds

build/gds/cw_gain1.gds: layout/cw_detpair.py
build/gds/cw_trimdac.gds: cells/gen_trimdac.py

build/extracted/%.folded.spice: build/gds/%.gds cells/%.sp signoff/%.toml coswake/fold.py
	$(PYTHON) -m coswake.fold signoff/$*.toml $*

gds: $(GDS)

extracted: $(FOLDED)

# every cell drawn and extracted again whatever the file times, before a sign-off run
# and in the build of every fault that changes a layout script
layout: install
	rm -rf build/gds build/extracted
	$(MAKE) extracted

# every cell drawn again with no extraction left, for a fault that LVS must refuse
redraw: install
	rm -rf build/gds build/extracted
	$(MAKE) gds

# the drawn cells side by side as doc/layout.png
layout-plot: gds
	$(PYTHON) layout/plot.py build/gds doc/layout.png

# the correlator through the kit's stock OpenROAD flow into build/flow, printing its routed figures
flow: install
	$(PYTHON) -m coswake.flow

# the routed correlator of make flow as doc/correlator.png
FLOW_RESULTS := build/flow/results/sky130hd/cw_correlator/base
correlator-plot:
	test -f $(FLOW_RESULTS)/6_final.gds || $(MAKE) flow
	klayout -zz -r flow/plot.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
		-rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp -rd png=doc/correlator.png

# every configuration in signoff/, each run to its end before the result is given
signoff: install layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
		echo "signoff/pending, the parts of the specification not built or met yet:"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build coswake.egg-info
