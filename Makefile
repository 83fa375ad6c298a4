# ------------------------------------------------------------------------------
# Makefile            Vilqar set-up, builds, benches and tests
# ------------------------------------------------------------------------------
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/vilqar.toml
SIGNOFF_RUNS := signoff-vilqar signoff-vilqar_core signoff-vilqar_pixel

.PHONY: setup tables stimuli cosim pixel plots vdd-curve unit layout layout-png signoff $(SIGNOFF_RUNS) test crossings ctrl-tb ctrl-flow model-curve dead-vctl model-plots clean

# ---- set-up ------------------------------------------------------------------
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/.done

# ---- design tables and stimuli (committed) -----------------------------------
# gm/ID, VM over corners, starved delay, detection (design/tables/)
tables: setup
	python3 design/gmid.py
	python3 design/delay.py
	python3 design/detect.py

# fixed-seed Poisson photons (tests/cases/stimuli/)
stimuli: setup
	python3 model/photons.py

# ---- vq_ctrl for d_cosim -----------------------------------------------------
# Icarus 13 only: ngspice cannot load a .vvp from another version.
IVERILOG ?= /usr/local/bin/iverilog
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/cosim/vq_ctrl.vvp: rtl/vq_ctrl.sv benches/cosim/vq_ctrl_cosim.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -s vq_ctrl_cosim -o $@ benches/cosim/vq_ctrl_cosim.sv rtl/vq_ctrl.sv \
	  $(STDCELL_V)/sg13g2_stdcell.v $(STDCELL_V)/sg13g2_udp.v 2> build/cosim/iverilog.log || \
	  { cat build/cosim/iverilog.log; exit 1; }

cosim: build/cosim/vq_ctrl.vvp

# ---- benches and figures -----------------------------------------------------
# whole pixel, functional pattern, tt
pixel: setup layout cosim
	signoff sim $(CONFIG) func --corner tt --samples 0

# datasheet figures (doc/img/) from aqar at tt and the design tables
plots: setup layout
	signoff sim $(CONFIG) aqar --corner tt --samples 0
	python3 doc/plots.py

# quench against VDD at tt (doc/img/vdd.png and its datasheet table)
# aqar misses detection_delay at 1.08 V, so its exit status is printed, not taken
VDD_RUN := build/signoff/vilqar.vdd
VDD_SIM := signoff sim $(CONFIG) aqar --corner tt --samples 0 --at vdd=1.08,1.2,1.32
vdd-curve: setup layout
	mkdir -p $(dir $(VDD_RUN))
	$(VDD_SIM) --out $(VDD_RUN) > $(VDD_RUN).log 2>&1; echo "aqar at three supplies: exit $$?"
	python3 doc/vdd_curve.py $(VDD_RUN) "make vdd-curve ($(VDD_SIM)) on commit $$(git rev-parse --short HEAD)"

# measurement code and generators against known answers
unit: setup cosim
	python3 -m pytest -q tests

# ---- layout ------------------------------------------------------------------
# kit PCells in KLayout's Python, gdstk for that Python in build/pylayout
# build/gds/*.gds are never committed; the pixel reads the five blocks' files
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_PY := build/pylayout
BLOCKS := vq_core vq_pq vq_buf vq_mono vq_gates
$(LAYOUT_PY)/.done:
	$(PYTHON_EXE) -m pip install -q --no-deps --target $(LAYOUT_PY) gdstk==1.0.2
	touch $@

layout: $(LAYOUT_PY)/.done
	for cell in $(BLOCKS) vilqar_pixel; do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# committed pictures of the core and the pixel (KLayout, no window)
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/gds/vq_core.gds -rd png=doc/img/vq_core_layout.png
	klayout -zz -r layout/png.py -rd gds=build/gds/vilqar_pixel.gds -rd png=doc/img/vilqar_pixel_layout.png -rd labels=top

# ---- sign-off and CI ---------------------------------------------------------
# signed off only on a last line of SIGNOFF PASS
# The three configurations run at once (make -j3 signoff), each in build/signoff/NAME, with the
# cores shared out: the core's and the pixel's runs end within minutes, while vilqar's supply
# bench still runs, so vilqar takes all but one core.
JOBS_vilqar       := 7
JOBS_vilqar_core  := 1
JOBS_vilqar_pixel := 1
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: setup layout cosim
	signoff run signoff/$*.toml -j $(JOBS_$*)

# what .ci/run runs: the open items, then the tests and the three configurations at once, each
# one's output whole
test:
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending
	$(MAKE) -j4 --output-sync=target unit signoff

# ---- crossings (outside CI) --------------------------------------------------
# shortest bench of each block at the six corners of design/crossings.toml, CROSS_JOBS at once
# row lines of every run in build/crossings/summary.txt (doc/crossings.md)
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

# ---- logic vq_ctrl -----------------------------------------------------------
# the commands of the benches ctrl_tb and ctrl_flow (doc/vq_ctrl.md)
ctrl-tb:
	SIGNOFF_DIR=$(abspath build/ctrl_tb) bash benches/ctrl/run.sh

ctrl-flow:
	SIGNOFF_DIR=$(abspath build/ctrl_flow) python3 flow/run.py

# ---- long sweeps (outside CI) ------------------------------------------------
# design/sweeps.toml; results in doc/model.md
SWEEP_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
SWEEP_JOBS ?= 2

# model count rate at both dead-time ends, tt (model_curve.txt in its run)
model-curve: setup layout
	mkdir -p build/sweeps
	signoff sim design/sweeps.toml model_curve --corner tt --samples 0 --out build/sweeps/model_curve \
	  > build/sweeps/model_curve.log 2>&1; echo "model_curve exit $$?"
	grep -h "= " build/sweeps/model_curve/spec/model_curve/tt/command.log

# dead time against vctl on the transistors, five corners, SWEEP_JOBS at once
dead-vctl: setup layout
	mkdir -p build/sweeps
	for c in $(SWEEP_CORNERS); do echo "$$c"; done | \
	  xargs -P $(SWEEP_JOBS) -n 1 sh -c 'signoff sim design/sweeps.toml dead_vctl --corner $$0 --samples 0 \
	    --out build/sweeps/dead_vctl.$$0 > build/sweeps/dead_vctl.$$0.log 2>&1; echo "$$0 exit $$?"'
	grep -H "^dead_v" build/sweeps/dead_vctl.*/spec/dead_vctl/*/run.log

# model figures (doc/img/count_rate.png, dead_vctl.png) from the two sweeps' runs
model-plots: setup
	python3 doc/model_plots.py

# ---- clean -------------------------------------------------------------------
clean:
	rm -rf build
