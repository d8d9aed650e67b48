#!/bin/bash
# Logic bench: the controller around the real-number model in Icarus
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -I tests/logic -s logic_bench -o "$out/logic_bench.vvp" benches/logic_bench.sv model/tupnbl_model.sv \
    rtl/tupnbl_ctrl.sv rtl/tupnbl_cal.sv rtl/tupnbl_clock_gate.sv
vvp -n "$out/logic_bench.vvp" "$@" | tee "$out/logic_bench.log"

# a run cut short prints no figures, and must fail
grep -q '^failures = ' "$out/logic_bench.log"
grep -q '^x_outputs = ' "$out/logic_bench.log"
