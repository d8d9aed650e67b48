"""Model bench: block runs at the corner set the real-number model's parameters, and its read is compared."""

import math
import os
import re
import signal
import statistics
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import read_bench

ROOT = Path(__file__).resolve().parents[1]
MODEL = "model/tupnbl_model.sv"
MODEL_BENCH = "benches/model_read.sv"
RTL = ["rtl/tupnbl_ctrl.sv", "rtl/tupnbl_cal.sv", "rtl/tupnbl_clock_gate.sv"]
HARNESS = "tests/logic"
BANK_UNIT_FF = 6.3
CODES = range(8)
CLOCK_NS = 20.0

# Share of ones in the power-up response, the mean of the puf bench's two samples at tt (35.9 and 36.3%,
# CI of 2026-12-24). The puf run costs about 55,000 iterations a condition, too much to repeat here.
POWERUP_ONES_PCT = 36.1
POWERUP_SEED = 1

_VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)

# the read deck's own figures, and what the model takes from the same run
READ_SAVE = ("save v(xcore.sae)", "save v(clk) v(xcore.sae)")
READ_MEASURES = """
* model parameters from the same read of row 15
meas tran t_clk when v(clk)=$&vhalf rise=1 td=355n
let wl_delay_ns = (t_wl - t_clk)*1e9
print wl_delay_ns
let split = abs(v(xcore.xarr.xcol15.bl) - v(xcore.xarr.xcol15.blb))
meas tran t_split_40 when split=0.04 rise=1 td=$&t_wl
meas tran t_split_120 when split=0.12 rise=1 td=$&t_wl
let slope_mv_ns = 80/((t_split_120 - t_split_40)*1e9)
print slope_mv_ns
let wl_turn_on_ns = (t_split_40 - t_wl)*1e9 - 40/slope_mv_ns
print wl_turn_on_ns
meas tran t_q15 when v(q15)=$&vhalf fall=1 td=$&t_sae
let sense_delay_ns = (t_q15 - t_sae)*1e9
print sense_delay_ns

* write pulse, the wordline of the row 14 write at half supply
meas tran t_wl14_up when v(xcore.wl14)=$&vhalf rise=1 td=300n
meas tran t_wl14_down when v(xcore.wl14)=$&vhalf fall=1 td=300n
let write_pulse_ns = (t_wl14_down - t_wl14_up)*1e9
print write_pulse_ns
"""
READ_FIGURES = ("access_ns", "split_mv", "wl_delay_ns", "wl_turn_on_ns", "slope_mv_ns", "sense_delay_ns",
                "write_pulse_ns")

BOOST_SAVE = ("save v(vdd)", "save v(vdd) v(wl0)")
BOOST_MEASURES = """
* write time at each code, wordline rise to the cell's crossing, both at half supply
foreach code 0 1 2 3 4 5 6 7
  let from = $code*12e-9 + 1.5e-9
  meas tran wl_$code when v(wl0)=$&half rise=1 td=$&from
  meas tran flip_$code when v(xcol.xc0_q)=$&half cross=1 td=$&from
  let write_ns = (flip_$code - wl_$code)*1e9
  echo "write_ns_$code = $&write_ns"
end
"""
BOOST_FIGURES = tuple(f"neg_mv_{code}" for code in CODES) + tuple(f"write_ns_{code}" for code in CODES)

RAMP_FIGURES = ("vdda_1_v", "vdda_2_v", "vdda_3_v")
RAMP_SPACING_NS = 600.0


class ModelError(ValueError):
    pass


def add_measures(template, save, measures):
    """The deck with more saved nodes and more measures ahead of its control block's end."""
    old, new = save
    if template.count(old) != 1 or template.count(".endc") != 1:
        raise ModelError("the template's save line or control block is not where expected")
    return template.replace(old, new).replace(".endc", measures + ".endc")


def with_cells(template, header, netlist):
    """A plain deck with the corner's header and the simulated cells after its title line."""
    title, _, body = template.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def divider(neg_mv, vdd):
    """Bank load and contention from NEG's low at each code, by a straight line through the codes.

    Every unit's plate is driven, selected or not, so NEG steps by VDD Cu / C_total for each code. The
    line's offset is what the flipping cell pushes back into NEG.
    """
    if len(neg_mv) != len(CODES):
        raise ModelError(f"{len(neg_mv)} NEG levels, not {len(CODES)}")
    step, offset = statistics.linear_regression(list(CODES), neg_mv)
    if step >= 0:
        raise ModelError(f"NEG does not fall with the code ({step:.1f} mV a code)")
    total_ff = 1000 * vdd * BANK_UNIT_FF / -step
    return {"neg_load_ff": total_ff - len(CODES[1:]) * BANK_UNIT_FF, "contention_mv": offset}


def ramp(vdda_v, vdd, spacing_ns=RAMP_SPACING_NS):
    """Time constant and final level of the feeder's approach, from three equally spaced samples of VDDA.

    Each cycle moves VDDA by the same share of its distance to the final level, so successive gaps
    shrink by exp(-spacing / tau).
    """
    if len(vdda_v) != 3:
        raise ModelError(f"{len(vdda_v)} VDDA samples, not 3")
    first, second = vdda_v[1] - vdda_v[0], vdda_v[2] - vdda_v[1]
    if not 0 < second < first:
        raise ModelError(f"VDDA at {', '.join(f'{v:.3f}' for v in vdda_v)} V does not approach a level")
    shrink = second / first
    top = vdda_v[0] + first / (1 - shrink)
    if not 0.5 * vdd < top < 1.1 * vdd:
        raise ModelError(f"the ramp approaches {top:.3f} V, not near the {vdd} V supply")
    return {"ramp_tau_ns": spacing_ns / -math.log(shrink), "ramp_top": top / vdd}


def parameters(read, boost, ramp_run, vdd):
    """The model's parameter file entries, in its own units."""
    found = {
        "vdd": vdd,
        "wl_delay_ns": read["wl_delay_ns"],
        "wl_turn_on_ns": read["wl_turn_on_ns"],
        "read_slope_mv_ns": read["slope_mv_ns"],
        "sense_split_mv": read["split_mv"],
        "sense_delay_ns": read["sense_delay_ns"],
        "write_pulse_ns": read["write_pulse_ns"],
        "bank_unit_ff": BANK_UNIT_FF,
    }
    found.update(divider([boost[f"neg_mv_{code}"] for code in CODES], vdd))
    found.update({f"write_ns_{code}": boost[f"write_ns_{code}"] for code in CODES})
    found.update(ramp([ramp_run[name] for name in RAMP_FIGURES], vdd))
    found["powerup_bias_sigma"] = statistics.NormalDist().inv_cdf(POWERUP_ONES_PCT / 100)
    found["powerup_seed"] = POWERUP_SEED
    return found


def parameter_text(values, corner, source):
    """The parameter file: a first line naming what made it, then one name and value a line."""
    lines = [f"# {corner} parameters of tupnbl_model, written by {source}"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise ModelError(f"read access of {model_ns} ns (model) against {transistor_ns} ns (transistors)")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def simulate(folder, name, text):
    """One ngspice run in the bench's folder; its log, or an error if it stopped."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        signal.signal(signal.SIGTERM, lambda signum, frame: (run.terminate(), sys.exit(1)))
        code = run.wait()
    if code:
        raise ModelError(f"ngspice exit code {code} in {name}; see {name}.log")
    return (folder / f"{name}.log").read_text(errors="replace")


def run_model(folder, parameter_file):
    """The model and the controller in Icarus; the model's figures from its bench."""
    build = folder / "model_read.vvp"
    sources = [str(ROOT / path) for path in [MODEL_BENCH, MODEL, *RTL]]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / HARNESS), "-s", "model_read", "-o", str(build), *sources],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(build), f"+parameters={parameter_file}"], capture_output=True,
                         text=True)
    (folder / "model_read.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ModelError(f"the model's bench failed; see model_read.log")
    values = {}
    for line in run.stdout.splitlines():
        if match := _VALUE.match(line):
            values[match[1].lower()] = float(match[2])
    for name in ("model_access_ns", "model_code", "model_bl_low_mv"):
        if name not in values:
            raise ModelError(f"the model's bench printed no {name}")
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    try:
        named = read_bench.weak_devices(netlist.read_text())
        read_template = add_measures((ROOT / read_bench.TEMPLATE).read_text(), READ_SAVE, READ_MEASURES)
        read_deck = read_bench.deck(read_template, header, netlist, named, ROOT)
        boost_deck = with_cells(add_measures((ROOT / "benches/boost.sp").read_text(), BOOST_SAVE, BOOST_MEASURES),
                                header, netlist)
        ramp_deck = with_cells((ROOT / "benches/ramp.sp").read_text(), header, netlist)

        read = read_bench.figures(simulate(folder, "read", read_deck), READ_FIGURES)
        boost = read_bench.figures(simulate(folder, "boost", boost_deck), BOOST_FIGURES)
        ramp_run = read_bench.figures(simulate(folder, "ramp", ramp_deck), RAMP_FIGURES)

        values = parameters(read, boost, ramp_run, vdd)
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        parameter_file = folder / f"tupnbl_{corner}.txt"
        parameter_file.write_text(parameter_text(values, corner, f"python/model_bench.py at {stamp}"))
        model = run_model(folder, parameter_file)
        error = error_pct(model["model_access_ns"], read["access_ns"])
    except (ModelError, read_bench.ReadError, subprocess.CalledProcessError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    code = int(model["model_code"])
    print(f"access_error_pct = {error:.4g}")
    print(f"model_access_ns = {model['model_access_ns']:.4g}")
    print(f"access_ns = {read['access_ns']:.4g}")
    print(f"model_code = {code}")
    print(f"model_bl_low_mv = {model['model_bl_low_mv']:.4g}")
    print(f"neg_mv_at_code = {boost[f'neg_mv_{code}']:.4g}")
    for name, run in (("read", read), ("boost", boost), ("ramp", ramp_run)):
        print(f"iterations_{name} = {run['iterations']}")
    print(f"iterations = {read['iterations'] + boost['iterations'] + ramp_run['iterations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
