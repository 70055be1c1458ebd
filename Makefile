# Grulock receiver lane

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/grulock.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all venv test flow flow-plot layout layout-plot netlist-check vco-netlist-check standin edge-lead lane lane-phase-offset lane-vctrl-offset ramp-edges ramp-temperature-ends crossed-corners signoff channel-plot benches clean

all: test

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.stamp

test: venv
	$(PY) -m pytest -q tests

# a logic bench stand-in from a run of the model bench
# (make standin RUN=build/signoff/grulock.sim.model/spec/model/tt, and STANDIN=ff_hot or ss_cold with
# a run at that corner: --corner ff_hot, or --corner ss --at temp=-40)
STANDIN ?= tt
standin: venv
	@test -n "$(RUN)" || { echo "standin: give the model run's folder, RUN=folder"; exit 1; }
	$(PY) tests/cases/make_params_tt.py --stand-in $(STANDIN) $(RUN)

# the summer's eye over the slicer's aperture against the edges' lead, on the loop model
# (make edge-lead RUN=build/signoff/grulock/spec/model, the folder that holds tt, ss and ff)
edge-lead: venv
	@test -n "$(RUN)" || { echo "edge-lead: give the folder of a model run's corners, RUN=folder"; exit 1; }
	$(PY) benches/edge_lead.py $(RUN)

# the whole transistor lane at the typical corner
lane: venv layout
	signoff sim $(CONFIG) lane --corner tt

# the design review's R4 case: the ring started half a UI off the data
lane-phase-offset: venv layout
	LANE_PHASE_OFFSET_UI=0.5 signoff sim $(CONFIG) lane --corner tt

# the design review's R4 case: C1 handed over 1% off
lane-vctrl-offset: venv layout
	LANE_VCTRL_OFFSET_PCT=1 signoff sim $(CONFIG) lane --corner tt

# the design review's R3 case: the ramp's supply step with a sharp and a slow edge, each in a whole
# run of the model bench
ramp-edges: venv layout
	RAMP_STEP_EDGE_S=0 signoff sim $(CONFIG) model --corner tt --out build/ramp_edges/sharp
	RAMP_STEP_EDGE_S=1e-6 signoff sim $(CONFIG) model --corner tt --out build/ramp_edges/slow

# the design review's S4 cases (not in CI): lock at each temperature end with C1 20 mV inside each
# edge of the narrow window, then ramp to the other end; every case runs even when one fails
RAMP_ENDS := cold_low:-40:low cold_high:-40:high hot_low:105:low hot_high:105:high
ramp-temperature-ends: venv layout
	@failed=""; \
	for case in $(RAMP_ENDS); do \
	  name=$${case%%:*}; rest=$${case#*:}; temp=$${rest%%:*}; edge=$${rest#*:}; \
	  echo "ramp $$name: locked at $$temp C near the narrow window's $$edge edge"; \
	  RAMP_START_C=$$temp RAMP_C1_EDGE=$$edge signoff sim $(CONFIG) model --corner tt --out build/ramp_ends/$$name \
	    || failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

signoff: venv layout
	signoff run $(CONFIG)
	signoff run signoff/vco.toml

# the logic through the OpenROAD flow into build/flow, timed at the slow and fast corners
flow: venv
	flow/run.sh
	$(PY) -m flow.reports build/flow

# the committed picture of the routed logic, its five metals alone
FLOW_GDS := build/flow/results/sky130hd/grulock_logic/base/6_final.gds
flow-plot:
	test -s $(FLOW_GDS) || { echo "flow-plot: no $(FLOW_GDS), run make flow first"; exit 1; }
	$(PYTHON_EXE) doc/layout_plot.py $(FLOW_GDS) doc/logic_layout.png 600 68/20 69/20 70/20 71/20 72/20

# the drawn VCO: Magic runs the script in build/layout, where it writes the cells and the GDS
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/vco.tcl > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	test -s build/layout/vco.gds || { tail -n 30 build/layout/magic.log; echo "layout: no build/layout/vco.gds"; exit 1; }

# the committed picture of the drawn VCO
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/layout/vco.gds doc/vco_layout.png

# netgen: each hand-written netlist, as it replaced its generator, against the flat netlist that the
# generator last wrote; later changes are the blocks' own mends. The VCO's wire loads are left out
# of both, since its layout replaced them. netgen takes the words of a $ note on an instance line
# for the subcircuit's name, so the notes are stripped. It compares w, l and values, not junction
# areas.
FLAT_VCO_REV := 9e68858
HAND_VCO_REV := f79a3bd
FLAT_REV := 8da06d3
HAND_REV_deser := 1491a5d
HAND_REV_dqfd := 69cb3d5
HAND_REV_bbpd := 9b1a03d
HAND_REV_cp := 988ba2b
HAND_BLOCKS := deser dqfd bbpd cp
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

.PHONY: $(HAND_BLOCKS:%=netlist-check-%)
netlist-check: vco-netlist-check $(HAND_BLOCKS:%=netlist-check-%)

vco-netlist-check:
	mkdir -p build/vco_netlist
	git show $(FLAT_VCO_REV):circuits/vco.sp | sed 's/ *\$$ .*//; /^Cw_/d' > build/vco_netlist/flat.sp
	git show $(HAND_VCO_REV):circuits/vco.sp | sed 's/ *\$$ .*//; /^Cw_/d' > build/vco_netlist/hand.sp
	cd build/vco_netlist && netgen -batch lvs "flat.sp vco" "hand.sp vco" $(NETGEN_SETUP) compare.out > netgen.log 2>&1
	grep -q "Circuits match uniquely" build/vco_netlist/compare.out && ! grep -q "Property errors" build/vco_netlist/compare.out \
	  && echo "vco-netlist-check: the hand-written VCO of $(HAND_VCO_REV) equals the flat netlist of $(FLAT_VCO_REV)" \
	  || { tail -n 20 build/vco_netlist/compare.out; exit 1; }

$(HAND_BLOCKS:%=netlist-check-%): netlist-check-%:
	mkdir -p build/netlist/$*
	git show $(FLAT_REV):circuits/$*.sp | sed 's/ *\$$ .*//' > build/netlist/$*/flat.sp
	git show $(HAND_REV_$*):circuits/$*.sp | sed 's/ *\$$ .*//' > build/netlist/$*/hand.sp
	cd build/netlist/$* && netgen -batch lvs "flat.sp $*" "hand.sp $*" $(NETGEN_SETUP) compare.out > netgen.log 2>&1
	grep -q "Circuits match uniquely" build/netlist/$*/compare.out && ! grep -q "Property errors" build/netlist/$*/compare.out \
	  && echo "netlist-check: the hand-written $* of $(HAND_REV_$*) equals the flat netlist of $(FLAT_REV)" \
	  || { tail -n 20 build/netlist/$*/compare.out; exit 1; }

channel-plot: venv
	$(PY) doc/plots.py channel doc/channel_loss.png

clean:
	rm -rf build

# every block bench at the typical corner, for the datasheet
BLOCK_BENCHES := bias rx_input ctle dfe_summer thr_dac slicer_timing dbuf ring_reg ring_reg_loop vco vco_drift bbpd cp cp_pulse dqfd fd_pull deser
benches: venv layout
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner tt

# each block's shortest bench at the crossings that the five corners leave out, slow and cold and
# fast and cold, both at the low supply (not in CI; see doc/crossed_corners.md)
CROSSED_BENCHES := bias ctle rx_input dbuf thr_dac dfe_summer slicer_timing cp cp_pulse bbpd dqfd deser vco
crossed-corners: venv layout
	for b in $(CROSSED_BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner ss --at temp=-40 --at vdd=1.71 --out build/crossed/slow_cold/$$b || exit 1; \
	  signoff sim $(CONFIG) $$b --corner ff --at temp=-40 --at vdd=1.71 --out build/crossed/fast_cold/$$b || exit 1; \
	done
