# coife: python environment, unit tests, one testbench at one corner, sign-off
CONFIG := signoff/coife.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := tia_ac loops noise startup levels delay_ac eye eye_200 offset power

# testbench scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test signoff check-generated block $(BENCHES)

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# development testbench of one block: make block BENCH=tia_dev_ac
block: setup
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) --out build/blocks/$(BENCH)

signoff: setup
	signoff run $(CONFIG)

# the eye stimuli are generated, and their committed copies must match
check-generated: setup
	$(PYTHON) -m model.prbs --seed 0x5A --mbps 800 --edge-ps 100 --delay-ns 5 --repeats 2 | cmp - benches/stimulus/prbs7_800.spice
	$(PYTHON) -m model.prbs --seed 0x5A --mbps 200 --edge-ps 100 --delay-ns 5 --repeats 2 | cmp - benches/stimulus/prbs7_200.spice
