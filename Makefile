# Vilqar: set-up, tables, stimuli, benches and the tests. Every target sets up what it needs.
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/vilqar.toml

.PHONY: setup tables stimuli cosim pixel plots unit layout layout-png signoff test crossings ctrl-tb ctrl-flow model-curve dead-vctl model-plots clean

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/.done

# gm/ID, VM-over-corners, current-starved delay and detection tables (design/tables/, committed)
tables: setup
	python3 design/gmid.py
	python3 design/delay.py
	python3 design/detect.py

# fixed-seed Poisson photon stimuli (tests/cases/stimuli/, committed)
stimuli: setup
	python3 model/photons.py

# vq_ctrl for d_cosim in func and stream (Icarus 13: a .vvp from another version does not load)
IVERILOG ?= /usr/local/bin/iverilog
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/cosim/vq_ctrl.vvp: rtl/vq_ctrl.sv benches/cosim/vq_ctrl_cosim.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -s vq_ctrl_cosim -o $@ benches/cosim/vq_ctrl_cosim.sv rtl/vq_ctrl.sv \
	  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v 2> build/cosim/iverilog.log || \
	  { cat build/cosim/iverilog.log; exit 1; }

cosim: build/cosim/vq_ctrl.vvp

# main job: the whole pixel at the typical corner, through the functional pattern
pixel: setup layout cosim
	signoff sim $(CONFIG) func --corner tt --samples 0

# the datasheet's figures (doc/img/), from the aqar run at tt and the design tables
plots: setup layout
	signoff sim $(CONFIG) aqar --corner tt --samples 0
	python3 doc/plots.py

# measurement code and generators against known answers
unit: setup cosim
	python3 -m pytest -q tests

# the drawn core: kit PCells through KLayout's Python ($$PYTHON_EXE), placed and wired by gdstk
# (installed for that Python into build/pylayout); writes build/gds/vq_core.gds (never committed)
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_PY := build/pylayout
$(LAYOUT_PY)/.done:
	$(PYTHON_EXE) -m pip install -q --no-deps --target $(LAYOUT_PY) gdstk==1.0.2
	touch $@

layout: $(LAYOUT_PY)/.done
	$(PYTHON_EXE) layout/vq_core.py

# the committed picture doc/img/vq_core_layout.png, generated from the layout (KLayout, no window)
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/gds/vq_core.gds -rd png=doc/img/vq_core_layout.png

# the project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff: setup layout cosim
	signoff run $(CONFIG)
	signoff run signoff/vilqar_core.toml

# crossings, outside CI: each block's shortest bench at the six corners of design/crossings.toml,
# CROSS_JOBS runs at once (3); the row lines of every run go to build/crossings/summary.txt (doc/crossings.md)
CROSS_CORNERS := x_ss_cold_fastpass x_ff_hot_lowvdd x_sf_cold_lowvdd x_fs_hot_highvdd x_tt_slowpass x_tt_fastpass
CROSS_BENCHES := thresh aqar idle dead func
CROSS_JOBS ?= 3
crossings: setup
	mkdir -p build/crossings
	for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do echo "$$c $$b"; done; done | \
	  xargs -P $(CROSS_JOBS) -n 2 sh -c 'signoff sim design/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	grep -H "^row \|Error" build/crossings/*.log > build/crossings/summary.txt || true
	cat build/crossings/summary.txt

# the logic vq_ctrl (doc/vq_ctrl.md): its Icarus bench, and its run through the stock OpenROAD
# flow with both corners timed; the same commands as the benches ctrl_tb and ctrl_flow
ctrl-tb:
	SIGNOFF_DIR=$(abspath build/ctrl_tb) bash benches/ctrl/run.sh

ctrl-flow:
	SIGNOFF_DIR=$(abspath build/ctrl_flow) python3 flow/run.py

# long sweeps of the model and the dead time, outside CI (design/sweeps.toml; doc/model.md):
# model-curve: the model's count rate at both dead-time ends, tt (model_curve.txt in its run)
# dead-vctl: the dead time against vctl on the transistors at the five corners, SWEEP_JOBS at once
SWEEP_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
SWEEP_JOBS ?= 2
model-curve: setup layout
	mkdir -p build/sweeps
	signoff sim design/sweeps.toml model_curve --corner tt --samples 0 --out build/sweeps/model_curve \
	  > build/sweeps/model_curve.log 2>&1; echo "model_curve exit $$?"
	grep -h "= " build/sweeps/model_curve/spec/model_curve/tt/command.log

dead-vctl: setup layout
	mkdir -p build/sweeps
	for c in $(SWEEP_CORNERS); do echo "$$c"; done | \
	  xargs -P $(SWEEP_JOBS) -n 1 sh -c 'signoff sim design/sweeps.toml dead_vctl --corner $$0 --samples 0 \
	    --out build/sweeps/dead_vctl.$$0 > build/sweeps/dead_vctl.$$0.log 2>&1; echo "$$0 exit $$?"'
	grep -H "^dead_v" build/sweeps/dead_vctl.*/spec/dead_vctl/*/run.log

# the model's two figures (doc/img/count_rate.png, dead_vctl.png) from the two sweeps' runs
model-plots: setup
	python3 doc/model_plots.py

# what CI runs (.ci/run)
test: unit signoff

clean:
	rm -rf build
