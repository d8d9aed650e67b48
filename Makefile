# tupnbl build, tests and main runs

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
IVFLAGS = -g2012 -I tests/logic

RTL = rtl/tupnbl_ctrl.sv rtl/tupnbl_cal.sv rtl/tupnbl_clock_gate.sv
LOGIC_TESTS = tests/logic/core_stub.sv tests/logic/tb_ctrl.sv
MODEL = model/tupnbl_model.sv
HARNESS = tests/logic/ctrl_harness.svh tests/logic/ctrl_checks.svh tests/logic/model_core.svh

.PHONY: setup all logic layout layout-png test test-python test-logic logic-bench model-parameters model-parameters-sf-cold cal-sweep plots march crossings flow signoff clean

all: logic build/logic_tests.vvp build/logic_bench.vvp layout

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

logic: build/march.vvp

# The bench and test files go first, so their timescale also covers the RTL.
build/march.vvp: benches/soc_driver.sv $(RTL) | build
	$(IVERILOG) $(IVFLAGS) -s tupnbl_soc -o $@ benches/soc_driver.sv $(RTL)

build/logic_tests.vvp: $(LOGIC_TESTS) $(HARNESS) $(RTL) | build
	$(IVERILOG) $(IVFLAGS) -s tb_ctrl -o $@ $(LOGIC_TESTS) $(RTL)

build/logic_bench.vvp: benches/logic_bench.sv $(HARNESS) $(MODEL) $(RTL) | build
	$(IVERILOG) $(IVFLAGS) -s logic_bench -o $@ benches/logic_bench.sv $(MODEL) $(RTL)

test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: build/logic_tests.vvp logic-bench
	$(VVP) -n build/logic_tests.vvp

# Controller around the real-number model with its committed tt parameters; fails on any failed
# check or unknown output
logic-bench:
	bash benches/logic.sh
	grep -q '^failures = 0$$' build/logic/logic_bench.log
	grep -q '^x_outputs = 0$$' build/logic/logic_bench.log

# Model parameters at tt from the block runs, about 53,000 Newton iterations, copied for the logic bench
model-parameters: layout
	signoff sim signoff/tupnbl.toml model --corner tt
	cp build/signoff/tupnbl.sim.model/spec/model/tt/tupnbl_tt.txt model/tupnbl_tt.txt

# Model parameters at sf_cold, the write-ability corner, for the calibration sweep
model-parameters-sf-cold: layout
	signoff sim signoff/tupnbl.toml model --corner sf_cold
	cp build/signoff/tupnbl.sim.model/spec/model/sf_cold/tupnbl_sf_cold.txt model/tupnbl_sf_cold.txt

# Controller around the model over 1,000 replica draws at sf_cold and tt, a few seconds in Icarus.
# Prints the share of CAL_FAIL and the codes, kept in build/cal_sweep/result.txt.
cal-sweep:
	$(PYTHON) python/cal_sweep.py --parts 1000 --seed 1 model/tupnbl_sf_cold.txt model/tupnbl_tt.txt

# Datasheet pictures from short runs at tt (read, boost and snm benches, about 70,000 Newton
# iterations in all); the PNGs under doc/ are committed, the waveforms are not
plots: layout
	$(PYTHON) python/datasheet_plots.py

# Whole macro at tt: progress while it runs, then each run's response, calibrated code and
# read-back. The configuration's march time-out, set to hold CI to its time, is lifted here
# because a run takes longer. Only a failed function fails the job, not a missed budget row.
march: logic
	sed '/^name = "march"$$/,/^minutes/ s/^minutes = .*/minutes = 300/' signoff/tupnbl.toml > build/march.toml
	$(PYTHON) python/march_run.py build/march.toml

# Drawn column from the kit's Magic generators
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl | build
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/column.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	test -s build/layout/bitcell.gds && test -s $@

# Picture of the drawn column for the documents; the PNG is committed
layout-png: layout
	$(PYTHON) python/layout_png.py build/layout/column.gds doc/column_layout.png

# Shortest bench of each block at the supply, temperature and passive crossings that the
# configured corners leave out, up to three at once. Too long for CI; figures in build/crossings.
crossings:
	JOBS=3 sh crossings/run.sh crossings/runs.txt

# Controller through the kit's stock OpenROAD flow in build/flow, about 2 minutes
flow:
	bash flow/run.sh

signoff: all
	signoff run signoff/tupnbl.toml

build:
	mkdir -p build

clean:
	rm -rf build
