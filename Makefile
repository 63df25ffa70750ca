# Kosvel build and test targets

PYTHON ?= python3

.PHONY: all extracted cosim test test-python test-logic cosim-smoke trim signoff clean mode-sweep crossings layout layout-png

all: cosim extracted

# LOGIC FOR D_COSIM
cosim: build/cosim/kosvel_ctrl_cosim.vvp

build/cosim/kosvel_ctrl_cosim.vvp: benches/cosim/kosvel_ctrl_cosim.sv rtl/kosvel_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s kosvel_ctrl_cosim -o $@ benches/cosim/kosvel_ctrl_cosim.sv rtl/kosvel_ctrl.sv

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

# Each block's shortest bench once at every crossing point of crossings/kosvel_crossings.toml.
# doc/crossings.md keeps the figures. A failed bench does not stop the others.
CROSSINGS = ss_1v32_0c ff_1v08_85c ff_1v32_0c ss_bcs_1v32_0c ff_wcs_1v08_85c

crossings: cosim
	status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in gneg span detector trim; do \
	    signoff sim crossings/kosvel_crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/$$corner.$$bench || status=1; \
	  done; \
	done; \
	exit $$status

# DRAWN CORE
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/kosvel_core.gds

build/layout/kosvel_core.gds: layout/core.py
	mkdir -p build/layout
	rm -f $@
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py

layout-png: build/layout/kosvel_core.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py

# EXTRACTED CORE
# Magic's netlist holds every finger as a device. The trim simulates the merged one.
extracted: build/layout/kosvel_core_merged.spice

build/extracted/kosvel_core.spice: build/layout/kosvel_core.gds circuits/kosvel_core.spice circuits/kosvel_pair.spice circuits/kosvel_tail.spice circuits/kosvel_bank.spice
	signoff extract signoff/kosvel_core.toml kosvel_core

build/layout/kosvel_core_merged.spice: build/extracted/kosvel_core.spice layout/merge.py
	$(PYTHON) layout/merge.py $< $@
