# tupnbl build, tests and main runs

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
IVFLAGS = -g2012

RTL = rtl/tupnbl_ctrl.sv rtl/tupnbl_cal.sv rtl/tupnbl_clock_gate.sv
LOGIC_TESTS = tests/logic/core_stub.sv tests/logic/tb_ctrl.sv

.PHONY: setup all logic test test-python test-logic march crossings signoff clean

all: logic build/logic_tests.vvp

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

logic: build/march.vvp

# The bench and test files go first, so their timescale also covers the RTL.
build/march.vvp: benches/soc_driver.sv $(RTL) | build
	$(IVERILOG) $(IVFLAGS) -s tupnbl_soc -o $@ benches/soc_driver.sv $(RTL)

build/logic_tests.vvp: $(LOGIC_TESTS) $(RTL) | build
	$(IVERILOG) $(IVFLAGS) -s tb_ctrl -o $@ $(LOGIC_TESTS) $(RTL)

test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: build/logic_tests.vvp
	$(VVP) -n build/logic_tests.vvp

# Whole macro at tt: progress while it runs, then each run's response, calibrated code and
# read-back. The configuration's march time-out, set to hold CI to its time, is lifted here
# because a run takes longer. Only a failed function fails the job, not a missed budget row.
march: logic
	sed '/^name = "march"$$/,/^minutes/ s/^minutes = .*/minutes = 300/' signoff/tupnbl.toml > build/march.toml
	$(PYTHON) python/march_run.py build/march.toml

# Shortest bench of each block at the supply, temperature and passive crossings that the
# configured corners leave out, up to three at once. Too long for CI; figures in build/crossings.
crossings:
	JOBS=3 sh crossings/run.sh crossings/runs.txt

signoff: all
	signoff run signoff/tupnbl.toml

build:
	mkdir -p build

clean:
	rm -rf build
