# Kosvel build and test targets

PYTHON ?= python3

.PHONY: all cosim test test-python test-logic cosim-smoke trim signoff clean mode-sweep

all: cosim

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
