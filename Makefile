# Grulock receiver lane

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/grulock.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all venv test lane lane-phase-offset signoff channel-plot benches clean

all: test

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

test: venv
	$(PY) -m pytest -q tests

# the whole transistor lane at the typical corner
lane: venv
	signoff sim $(CONFIG) lane --corner tt

# the design review's R4 case: the ring started half a UI off the data
lane-phase-offset: venv
	LANE_PHASE_OFFSET_UI=0.5 signoff sim $(CONFIG) lane --corner tt

signoff: venv
	signoff run $(CONFIG)

channel-plot: venv
	$(PY) doc/plots.py channel doc/channel_loss.png

clean:
	rm -rf build

# every block bench at the typical corner, for the datasheet
BLOCK_BENCHES := bias rx_input ctle dfe_summer thr_dac slicer_timing dbuf vco bbpd cp cp_pulse dqfd fd_pull deser
benches: venv
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner tt
