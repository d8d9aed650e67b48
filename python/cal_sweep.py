"""Calibration sweep: the controller around the model over many replica draws."""

import argparse
import math
import random
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/cal_sweep.sv", "model/tupnbl_model.sv", "rtl/tupnbl_ctrl.sv", "rtl/tupnbl_cal.sv",
           "rtl/tupnbl_clock_gate.sv"]
HARNESS = "tests/logic"
CODES = range(8)
NEVER = 8

# Replica write Vmin at sf_cold over the wmargin bench's 16 mismatch seeds, lowest and highest, at
# code 0 and code 7 (CI of 2026-12-24 at 18:16, extracted column).
VMIN_CODE0 = (0.66, 0.76)
VMIN_CODE7 = (0.54, 0.68)

# Expected range of 16 normal draws in standard deviations (the d2 constant for 16)
RANGE_SIGMAS = 3.532

_PART = re.compile(r"^part (\d+) need (\d+) (\d+) code (\d+) fail ([01]) cycles (-?\d+)$")
_PARTS = re.compile(r"^parts = (\d+)$", re.M)


class SweepError(ValueError):
    pass


def read_parameters(text):
    """The model's parameter file as a dict; it must name its generator and hold what the sweep uses."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SweepError("the parameter file does not begin with the line naming its generator")
    values = {}
    for line in lines[1:]:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SweepError(f"cannot read the parameter line '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise SweepError(f"cannot read the parameter line '{line}'") from None
    for name in ["vdd", "write_pulse_ns", *(f"write_ns_{code}" for code in CODES)]:
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise SweepError(f"the parameter file has no positive {name}")
    return values


def vmin_spread(code):
    """Mean and standard deviation of the replica's write Vmin at a code, straight between codes 0 and 7."""
    share = code / 7
    low = VMIN_CODE0[0] + share * (VMIN_CODE7[0] - VMIN_CODE0[0])
    high = VMIN_CODE0[1] + share * (VMIN_CODE7[1] - VMIN_CODE0[1])
    return (low + high) / 2, (high - low) / RANGE_SIGMAS


def write_time_ns(parameters, code, z):
    """A part's replica write time at a code, or infinity where its Vmin is at the supply or above.

    The model's write time belongs to the mean part. A part z standard deviations up has a Vmin that
    much higher, and its write time grows as the supply's headroom over its Vmin shrinks.
    """
    vdd = parameters["vdd"]
    mean, sigma = vmin_spread(code)
    headroom = vdd - (mean + z * sigma)
    if headroom <= 0:
        return math.inf
    return parameters[f"write_ns_{code}"] * (vdd - mean) / headroom


def replica_need(parameters, z):
    """Lowest code whose write ends inside the write pulse, NEVER if none does."""
    for code in CODES:
        if write_time_ns(parameters, code, z) < parameters["write_pulse_ns"]:
            return code
    return NEVER


def z_limit(parameters, code):
    """The draw, in standard deviations, above which the replica no longer writes at a code."""
    vdd = parameters["vdd"]
    mean, sigma = vmin_spread(code)
    return (vdd - mean) * (1 - parameters[f"write_ns_{code}"] / parameters["write_pulse_ns"]) / sigma


def draws(count, seed):
    generator = random.Random(seed)
    return [generator.gauss(0.0, 1.0) for _ in range(count)]


def expected(need):
    """Code and flag that the calibrator must end with for a need."""
    return min(need + 1, 7), int(need == NEVER)


def parse_log(text, needs):
    """Each part's code, flag and cycles from the bench's log, checked against the needs it was given."""
    found = _PARTS.search(text)
    if not found or int(found[1]) != len(needs):
        raise SweepError(f"the bench ran {found[1] if found else 'no'} parts, not {len(needs)}")
    results = []
    for line in text.splitlines():
        if match := _PART.match(line.strip()):
            part, one, zero, code, fail, cycles = map(int, match.groups())
            if part != len(results) or (one, zero) != (needs[part], needs[part]):
                raise SweepError(f"part {part} in the log does not match the needs given")
            results.append((code, fail, cycles))
    if len(results) != len(needs):
        raise SweepError(f"the log holds {len(results)} parts, not {len(needs)}")
    return results


def summary(needs, results):
    histogram = [0] * 8
    failed = 0
    unexpected = 0
    for need, (code, fail, _) in zip(needs, results):
        histogram[code] += 1
        failed += fail
        unexpected += (code, fail) != expected(need)
    return {
        "parts": len(results),
        "cal_fail_pct": 100 * failed / len(results),
        "histogram": histogram,
        "cycles_max": max(cycles for _, _, cycles in results),
        "unexpected": unexpected,
    }


def run_bench(folder, parameter_file, needs):
    needs_file = folder / "needs.txt"
    needs_file.write_text("# need_one need_zero, one part a line\n" + "".join(f"{n} {n}\n" for n in needs))
    build = folder / "cal_sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / HARNESS), "-s", "cal_sweep", "-o", str(build),
                    *(str(ROOT / source) for source in SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(build), f"+parameters={parameter_file}", f"+needs={needs_file}"],
                         capture_output=True, text=True)
    (folder / "cal_sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode or "FATAL" in run.stdout + run.stderr:
        raise SweepError(f"the bench failed; see {folder / 'cal_sweep.log'}")
    return run.stdout


def sweep(parameter_file, count, seed, folder):
    parameters = read_parameters(Path(parameter_file).read_text())
    needs = [replica_need(parameters, z) for z in draws(count, seed)]
    folder.mkdir(parents=True, exist_ok=True)
    result = summary(needs, parse_log(run_bench(folder, Path(parameter_file).resolve(), needs), needs))
    result["z_above_code0"] = z_limit(parameters, 0)
    result["z_cal_fail"] = max(z_limit(parameters, code) for code in CODES)
    return result


def report(name, result):
    lines = [f"{name}: {result['parts']} parts",
             f"cal_fail_pct = {result['cal_fail_pct']:.2f}",
             "codes = " + " ".join(f"{code}:{n}" for code, n in enumerate(result["histogram"])),
             f"cal_cycles_max = {result['cycles_max']}",
             f"unexpected = {result['unexpected']}",
             f"sigma_above_code0 = {result['z_above_code0']:.1f}",
             f"sigma_to_cal_fail = {result['z_cal_fail']:.1f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="+", help="model parameter files, one a corner")
    parser.add_argument("--parts", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/cal_sweep")
    options = parser.parse_args(argv)

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    blocks = [f"# calibration sweep, {options.parts} parts, seed {options.seed}, {stamp}"]
    failed = False
    for parameter_file in options.parameters:
        name = Path(parameter_file).stem.removeprefix("tupnbl_")
        try:
            result = sweep(parameter_file, options.parts, options.seed, Path(options.out) / name)
        except (SweepError, OSError, subprocess.CalledProcessError) as problem:
            print(f"cal_sweep: {name}: {problem}", file=sys.stderr)
            return 1
        failed |= result["unexpected"] > 0
        blocks.append(report(name, result))
    text = "\n".join(blocks) + "\n"
    print(text, end="")
    Path(options.out, "result.txt").write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
