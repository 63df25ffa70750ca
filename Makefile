# Kosvel build and test targets

PYTHON ?= python3

.PHONY: all extracted model cosim test test-python test-logic cosim-smoke trim signoff clean mode-sweep layout layout-png

all: cosim extracted model

# LOGIC FOR D_COSIM
cosim: build/cosim/kosvel_ctrl_cosim.vvp

build/cosim/kosvel_ctrl_cosim.vvp: benches/cosim/kosvel_ctrl_cosim.sv rtl/kosvel_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s kosvel_ctrl_cosim -o $@ benches/cosim/kosvel_ctrl_cosim.sv rtl/kosvel_ctrl.sv

# VERILOG-A MODEL
model: build/model/kosvel.osdi

build/model/kosvel.osdi: model/kosvel.va
	mkdir -p build/model
	openvaf model/kosvel.va -o $@

# TESTS
test: test-python test-logic cosim-smoke

test-python:
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

test-logic:
	sh tests/logic/run.sh

cosim-smoke: cosim
	ngspice -b tests/cases/cosim_smoke.sp

# MAIN JOB
trim: cosim
	signoff sim signoff/kosvel.toml trim --corner typical --samples 0

signoff: cosim
	signoff run signoff/kosvel.toml

clean:
	rm -rf build spec

# RECORDED SWEEPS
# Coupling of the tank coil's halves from 0.4 to 0.8, at tail code 7 and both bank ends.
mode-sweep: cosim
	for corner in typical slow_cold fast_hot; do \
	  signoff sim signoff/kosvel.toml modes --corner $$corner --samples 0 --at tank_k=0.4,0.6,0.8 || exit 1; \
	done

# Model frequency at every bank code and amplitude at every tail code, fitted at each corner,
# with the bench's codes beside the transistors. CSV files in build/model_sweep.
.PHONY: model-sweep
model-sweep:
	for corner in typical slow_cold fast_hot; do \
	  signoff sim signoff/kosvel.toml model_sweep --corner $$corner --samples 0 --out build/model_sweep/$$corner || exit 1; \
	done

# Datasheet curves (doc/curve_*.png) from make model-sweep and the typical trim run of
# signoff run. Needs requirements-doc.txt.
.PHONY: curves
curves:
	$(PYTHON) -m kosvel.curves --sweep build/model_sweep --startup build/signoff/kosvel/spec/trim/typical/verify.txt --out doc

# Each block's shortest bench once at every crossing point of crossings/kosvel_crossings.toml,
# one point a job (make -j6 crossings). doc/crossings.md keeps the figures. A failed bench
# does not stop the others at its point.
CROSSINGS = ss_1v32_0c ss_1v08_85c ff_1v08_85c ff_1v32_0c ss_bcs_1v32_0c ff_wcs_1v08_85c

.PHONY: crossings $(CROSSINGS:%=crossing-%)
crossings: $(CROSSINGS:%=crossing-%)

$(CROSSINGS:%=crossing-%): crossing-%: cosim
	mkdir -p build/crossings
	status=0; \
	for bench in gneg span detector trim; do \
	  signoff sim crossings/kosvel_crossings.toml $$bench --corner $* --samples 0 -j 1 \
	    --out build/crossings/$*.$$bench > build/crossings/$*.$$bench.log 2>&1 || status=1; \
	done; \
	exit $$status

# Bank pick, then the tail search with a 15 ns en-low pulse between two sampling
# edges of the controller, at typical. doc/en_pulse.md keeps the figures.
.PHONY: en-pulse
en-pulse: cosim
	signoff sim signoff/kosvel.toml en_pulse --corner typical --samples 0 --out build/en_pulse

# Tail search after vdd, the bench supply, iref and en rise from 0 V in 20 ns, with the
# search reset released at the datasheet's wait at each corner, and 340 ns after the
# ramp's start at typical. doc/power_up.md keeps the figures.
# About 60 CPU-minutes a run; make -j2 power-up runs all four at once.
.PHONY: power-up power-up-wait power-up-early
power-up: power-up-wait power-up-early

power-up-wait: cosim
	signoff sim signoff/kosvel.toml power_up --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out build/power_up/wait

power-up-early: cosim
	signoff sim signoff/kosvel.toml power_up_early --corner typical --samples 0 --out build/power_up/early

# Codes trimmed at 27 C, 0 C and 85 C, held and read at 0 and 85 C with 1.08 and 1.32 V
# and at the other search temperatures, two simulations at a time. doc/drift.md keeps the figures.
.PHONY: drift
drift: cosim
	signoff sim signoff/kosvel.toml drift --corner typical --samples 0 --out build/drift

# Supply power by block at the codes held in kosvel/power.py, en high and en low,
# at each corner. Figures in build/power/CORNER/spec.
.PHONY: power
power:
	for corner in typical slow_cold fast_hot; do \
	  signoff sim signoff/kosvel.toml power --corner $$corner --samples 0 --out build/power/$$corner || exit 1; \
	done

# DRAWN CORE
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/kosvel_core.gds

build/layout/kosvel_core.gds: layout/core.py
	mkdir -p build/layout
	rm -f $@
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py

layout-png: build/layout/kosvel_core.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py

# Wiring resistance and current density of the drawn core at 85 C, from the GDS and its terminals.
.PHONY: wiring rc-gneg
wiring: build/layout/kosvel_core.gds
	$(PYTHON) -m kosvel.wiring

# gneg at slow_cold on signoff's resistance extraction of the core (Magic, finger by finger), about
# 40 CPU-minutes. The configuration is signoff/kosvel.toml with the core's cell set to parasitics = "rc".
rc-gneg: build/layout/kosvel_core.gds
	mkdir -p build/rc
	sed 's|^extracted = "build/layout/kosvel_core_merged.spice"|parasitics = "rc"|' signoff/kosvel.toml > build/rc/kosvel_rc.toml
	grep -q '^parasitics = "rc"' build/rc/kosvel_rc.toml
	signoff sim build/rc/kosvel_rc.toml gneg --corner slow_cold

# ROUTED LOGIC
# Generates doc/kosvel_ctrl_routed.png, the OpenROAD flow's own picture of the routed block.
.PHONY: flow-png
flow-png:
	rm -rf build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow sh flow/run.sh
	$(PYTHON) -c "from PIL import Image; image = Image.open('build/flow/orfs/reports/ihp-sg13g2/kosvel_ctrl/base/final_all.webp.png'); image.convert('RGB').resize((image.width // 2, image.height // 2)).quantize(64).save('doc/kosvel_ctrl_routed.png', optimize=True)"

# EXTRACTED CORE
# Magic's netlist holds every finger as a device. The trim simulates the merged one.
extracted: build/layout/kosvel_core_merged.spice

build/extracted/kosvel_core.spice: build/layout/kosvel_core.gds circuits/kosvel_core.spice circuits/kosvel_pair.spice circuits/kosvel_tail.spice circuits/kosvel_bank.spice
	signoff extract signoff/kosvel_core.toml kosvel_core

build/layout/kosvel_core_merged.spice: build/extracted/kosvel_core.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@
