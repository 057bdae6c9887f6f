# coife: python environment, unit tests, one testbench at one corner, sign-off
CONFIG := signoff/coife.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CORNER ?= tt
comma := ,
VENV := build/venv
EXTRACTED := build/merged/delay_line.spice
PYTHON := $(VENV)/bin/python
BENCHES := tia_ac loops noise psrr startup delay_ac taps eye eye_200 offset power

# testbench scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff check-generated block layout extract layout-png levels records offset-record $(BENCHES)

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# the receiver testbenches simulate the extracted delay line
$(BENCHES): setup $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# long records, RECORD_JOBS testbenches at once, each into build/records/BENCH/CORNER:
#   model eye and bit error ratio against amplitude up to the nominal input (tt, ss_hot);
#   calibrated eye on transistors at three mismatch seeds (ss_hot, ff_hot);
#   input range on transistors and levels at the upper inputs (tt, ss_hot, ff_cold);
#   capacitance at inp (noise and bandwidth at ss_hot, eye at tt and ss_hot);
#   dc restore accuracy (every corner) and settling (tt, ss_hot)
RECORD_JOBS ?= 6
RANGE_CORNERS := tt ss_hot ff_cold
RECORDS := $(foreach corner,tt ss_hot,eye_sweep/$(corner)) \
	$(foreach corner,$(RANGE_CORNERS),eye_range_800/$(corner) eye_range_200/$(corner) levels_input/$(corner) levels_input_mid/$(corner)) \
	$(foreach cpd,300 400,noise_cpd$(cpd)/ss_hot tia_ac_cpd$(cpd)/ss_hot eye_cpd$(cpd)/tt eye_cpd$(cpd)/ss_hot) \
	$(foreach corner,$(CORNERS),dc_restore/$(corner)) settling/tt settling/ss_hot
.PHONY: records
records: setup $(EXTRACTED)
	rm -rf build/records
	$(MAKE) -j$(RECORD_JOBS) -k $(RECORDS:%=build/records/%.done) build/records/mismatch/ss_hot.done build/records/mismatch/ff_hot.done

# levels on the schematic line, in its own configuration
LEVELS_RECORD = signoff sim benches/records_levels.toml $(notdir $(patsubst %/,%,$(dir $@))) --corner $* \
	--out $(basename $@) > $(basename $@).txt

build/records/levels_input/%.done:
	mkdir -p $(dir $@)
	$(LEVELS_RECORD)
	touch $@

build/records/levels_input_mid/%.done:
	mkdir -p $(dir $@)
	$(LEVELS_RECORD)
	touch $@

build/records/mismatch/%.done:
	signoff sim $(CONFIG) eye --corner $* --samples 3 --out build/records/mismatch/$* > build/records/mismatch_$*.txt
	touch $@

build/records/%.done:
	mkdir -p $(dir $@)
	signoff sim benches/records.toml $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --out build/records/$* > build/records/$*.txt
	touch $@

# offset record: the offset testbench at every corner and range over OFFSET_SAMPLES mismatch
# samples, each with its offsets at both end codes (COIFE_TRIM_ENDS), reduced by doc/reach.py to
# sigma, reach, LSB and the worst trimmed offset. The table is
# written even where a sample misses the limit, and a run that fails to reduce fails the target.
OFFSET_SAMPLES ?= 30
OFFSET_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
RECORD_CORES ?= $(shell nproc)
.PHONY: offset-record
offset-record: setup $(EXTRACTED)
	mkdir -p build/records
	COIFE_TRIM_ENDS=1 signoff sim $(CONFIG) offset --corner $(OFFSET_CORNERS) --samples $(OFFSET_SAMPLES) -j $(RECORD_CORES) \
		--out build/records/offset > build/records/offset.txt; status=$$?; \
	$(PYTHON) doc/reach.py --samples $(OFFSET_SAMPLES) $(foreach corner,$(subst $(comma), ,$(OFFSET_CORNERS)),--corner $(corner)) \
		build/records/offset/spec > build/records/offset_reach.txt || status=1; \
	cat build/records/offset_reach.txt; exit $$status

# calibrated codes of every corner: the eye and eye_200 testbenches choose them, and each
# testbench includes its corner's file (model.deck). CODE_JOBS testbenches run at once.
CODE_JOBS ?= 4
.PHONY: codes
codes: setup $(EXTRACTED)
	rm -rf build/codes
	$(MAKE) -j$(CODE_JOBS) $(foreach corner,$(CORNERS),build/codes/$(corner)/eye.done build/codes/$(corner)/eye_200.done) \
		|| { grep -l "^\* start of make codes" benches/codes/*.spice | xargs -r rm -f; exit 1; }
	for corner in $(CORNERS); do \
		$(PYTHON) -m model.codes $$corner build/codes/$$corner/eye/spec/eye/$$corner/command.log \
			build/codes/$$corner/eye_200/spec/eye_200/$$corner/command.log || exit 1; \
	done

build/codes/%.done:
	signoff sim $(CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out build/codes/$* > /dev/null
	touch $@

# operating points are judged on the schematic line (signoff/levels.toml)
levels: setup
	signoff sim signoff/levels.toml $@ --corner $(CORNER)

# control logic: Icarus testbench and the OpenROAD flow, neither with corners
.PHONY: ctrl-bench ctrl-flow
ctrl-bench: setup
	signoff sim $(CONFIG) ctrl_bench

ctrl-flow: setup
	signoff sim $(CONFIG) ctrl_flow

# development testbench of one block: make block BENCH=tia_dev_ac
block: setup
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) --out build/blocks/$(BENCH)

signoff: setup $(EXTRACTED)
	signoff run $(CONFIG)

# the eye stimuli are generated, and their committed copies must match
check-generated: setup
	$(PYTHON) -m model.prbs --seed 0x5A --mbps 800 --edge-ps 100 --delay-ns 5 --repeats 2 | cmp - benches/stimulus/prbs7_800.spice
	$(PYTHON) -m model.prbs --seed 0x5A --mbps 200 --edge-ps 100 --delay-ns 5 --repeats 2 | cmp - benches/stimulus/prbs7_200.spice

# drawn delay line, written into build/layout only
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@test -f $(MAGICRC) || { echo "layout: no $(MAGICRC); set PDK_ROOT" >&2; exit 1; }
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/delay_line.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -q "^layout done" build/layout/magic.log || { grep -i error build/layout/magic.log | head; exit 1; }

# Magic's extraction, with the fingers of each device merged so that ngspice runs a third as
# many transistors; the configurations simulate this netlist
LINE_SCHEMATIC := cells/delay_line.spice cells/apc.spice cells/apc_half.spice cells/bank.spice \
	cells/bank_decode.spice cells/trim.spice

extract: layout
	signoff extract layout/extract.toml delay_line
	mkdir -p build/merged
	python3 layout/merge_fingers.py build/extracted/delay_line.spice $(EXTRACTED) $(LINE_SCHEMATIC)

$(EXTRACTED): layout/delay_line.tcl layout/merge_fingers.py $(LINE_SCHEMATIC)
	$(MAKE) extract

# plan view of the drawn line for the documents, through klayout's python module
layout-png: layout
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: set PYTHON_EXE to a python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/delay_line_png.py build/layout/delay_line.gds doc/delay_line.png

# datasheet plots, drawn from a run's spec folder (signoff sim ... --out DIR leaves DIR/spec)
RUN ?= build/signoff/coife/spec
PLOTS ?=
.PHONY: datasheet
datasheet: setup
	$(PYTHON) doc/plots.py $(RUN) $(PLOTS)
