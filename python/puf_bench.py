"""PUF bench: power-up response of the array at five supply and temperature conditions on one mismatch draw."""

import os
import re
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hamming  # noqa: E402

ROWS = COLUMNS = 16
SETTLED_V = 0.1
CONDITIONS = [("nominal", 1.2, 27), ("low_cold", 1.08, -20), ("low_hot", 1.08, 85),
              ("high_cold", 1.32, -20), ("high_hot", 1.32, 85)]
CLAMP_NS, RAMP_CYCLES, MAIN_CYCLES, CYCLE_NS = 100, 128, 4, 20
METHOD, RELTOL, CHGTOL, MAX_STEP_NS = "gear", 3e-3, 1e-14, 0.5
_VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$")
_FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command", re.I | re.M)


class PufError(ValueError):
    pass


def deck(header, netlist, root, index):
    """The ngspice deck of one condition: clamp, ramp and main-header phases of the array.

    Each condition runs in its own ngspice process. The mismatch draw is made when the netlist is read, from
    the seed in the header, so every condition sees the same draw.
    """
    name, vdd, temp = CONDITIONS[index]
    ramp_end = CLAMP_NS + RAMP_CYCLES * CYCLE_NS
    settled = ramp_end + MAIN_CYCLES * CYCLE_NS
    words = lambda text, count: " ".join(text.format(i) for i in range(count))
    lines = [
        f"* puf: power-up response at {vdd} V, {temp} C",
        f".include {header}",
        "* Gear at 3e-3 with a 1e-14 charge floor keeps the bits of the 1e-3 setting, which kept those of the 1e-4 run,",
        "* in fewer iterations; trap or a longer step stops some draws early in the ramp",
        f".option method={METHOD} reltol={RELTOL} chgtol={CHGTOL}",
        f".include {netlist}",
        *(f".include {root}/spice/{block}.sp" for block in ("replica_column", "array")),
        f".temp {temp}", f".param vdd={vdd}",
        "Vdd vdd 0 {vdd}",
        "Vclk clk_src 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)", "Rclk clk_src clk 200",
        "* the rest of the core's clock pin: the clock gate's input and about 20 um of wire",
        "Cw_clk clk 0 10f",
        "* pin wires, as in the core",
        "Cw_vclamp vclamp 0 5f", "Cw_ramp_en ramp_en 0 5f", "Cw_hdr_n hdr_n 0 5f",
        f"Vcl vcl_src 0 PWL(0 {{vdd}} {CLAMP_NS}n {{vdd}} {CLAMP_NS + 0.1}n 0)", "Rcl vcl_src vclamp 500",
        f"Vramp ramp_src 0 PWL(0 0 {CLAMP_NS}n 0 {CLAMP_NS + 0.1}n {{vdd}} {ramp_end}n {{vdd}} {ramp_end + 0.1}n 0)",
        "Rramp ramp_src ramp_en 500",
        f"Vhdr hdr_src 0 PWL(0 {{vdd}} {ramp_end}n {{vdd}} {ramp_end + 0.1}n 0)", "Rhdr hdr_src hdr_n 500",
        "* idle array: wordlines low, bit-lines precharged, drivers and sense amplifiers off, NEG clamped",
        *(f"Rwl{i} wl{i} 0 500" for i in range(ROWS)),
        *(f"Rdin{i} din{i} 0 500" for i in range(COLUMNS)),
        *(f"Cq{i} q{i} 0 3f" for i in range(COLUMNS)),
        "Rpch pch_n 0 500", "Rsae sae 0 500", "Rwe we 0 500", "Rclr clr 0 500", "Rrwe rwe 0 500", "Rrdata rdata 0 500",
        "Rbst bst 0 500", "Rncl vdd nclamp 500", "Rc0 code0 0 500", "Rc1 code1 0 500", "Rc2 code2 0 500", "Rwlen wlen 0 500",
        f"XARR {words('wl{}', ROWS)} pch_n sae we clr rwe rdata bst nclamp code0 code1 code2 wlen "
        f"{words('din{}', COLUMNS)} {words('q{}', COLUMNS)} rq vdd vdda 0 array",
        "XHDR clk ramp_en hdr_n vclamp vdda vdd 0 array_header",
        ".control", "set num_threads=1", "save v(vdda)",
    ]
    for column in range(COLUMNS):
        for row in range(ROWS):
            lines.append(f"save v(xarr.xcol{column}.xc{row}_q) v(xarr.xcol{column}.xc{row}_qb)")
    lines += [f"tran 1n {settled + 20}n 0 {MAX_STEP_NS}n", "rusage traniter tranpoints",
              f"meas tran rise10_{index} when v(vdda)={0.1 * vdd:.4f} rise=1",
              f"meas tran rise90_{index} when v(vdda)={0.9 * vdd:.4f} rise=1"]
    for column in range(COLUMNS):
        for row in range(ROWS):
            lines += [f"let cell_diff = v(xarr.xcol{column}.xc{row}_q) - v(xarr.xcol{column}.xc{row}_qb)",
                      f"meas tran s{index}_{row}_{column} find cell_diff at={settled}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def evaluate(text):
    """Figures from the ngspice log: worst flipped share, ones share, ramp time at each condition."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise PufError(f"unreadable value in: {line.strip()}") from None
    responses, unsettled, figures = {}, 0, {}
    for index, (name, vdd, _) in enumerate(CONDITIONS):
        bits = []
        for row in range(ROWS):
            for column in range(COLUMNS):
                key = f"s{index}_{row}_{column}"
                if key not in values:
                    raise PufError(f"no state for row {row}, column {column} at {name}")
                bits.append(int(values[key] > 0))
                unsettled += abs(values[key]) < SETTLED_V * vdd
        responses[name] = tuple(bits)
        low, high = values.get(f"rise10_{index}"), values.get(f"rise90_{index}")
        if low is None or high is None:
            raise PufError(f"the array supply never ramped through 10 and 90% at {name}")
        figures[f"ramp_us_{name}"] = (high - low) * 1e6
    extremes = {name: responses[name] for name, _, _ in CONDITIONS[1:]}
    worst, flip = hamming.worst_flip(responses["nominal"], extremes)
    for name in extremes:
        figures[f"flip_pct_{name}"] = hamming.flipped_pct(responses["nominal"], extremes[name])
    figures.update(flip_pct=flip, ones_pct=hamming.ones_pct(responses["nominal"]), unsettled_bits=unsettled)
    return figures, worst, responses


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parents[1]
    header = folder / "puf_header.spice"
    # the conditions set their own temperature and supply
    header.write_text("".join(line for line in open(os.environ["SIGNOFF_HEADER"])
                              if not line.lower().startswith((".temp", ".param vdd"))))
    runs = []

    # the ngspice process stops with this script
    def stop(signum, frame):
        for run in runs:
            run.terminate()
        sys.exit(1)

    signal.signal(signal.SIGTERM, stop)
    # The conditions run one after the other, so the bench holds one core like every other run and the
    # marches beside it in CI keep theirs.
    text, failed = "", []
    for index, (name, _, _) in enumerate(CONDITIONS):
        (folder / f"puf_{name}.sp").write_text(deck(header, os.environ["SIGNOFF_NETLIST"], root, index))
        with open(folder / f"puf_{name}.log", "w") as log:
            run = subprocess.Popen(["ngspice", "-b", f"puf_{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
            runs.append(run)
            code = run.wait()
        part = (folder / f"puf_{name}.log").read_text(errors="replace")
        fatal = _FATAL.search(part)
        if code or fatal:
            failed.append(f"{name}: {fatal[0] if fatal else 'exit code %d' % code}")
        text += part + "\n"
    if failed:
        print(f"puf: ngspice failed ({'; '.join(failed)}); see the puf_*.log files", file=sys.stderr)
        return 1
    try:
        figures, worst, responses = evaluate(text)
    except PufError as problem:
        print(f"puf: {problem}", file=sys.stderr)
        return 1
    for row in range(ROWS):
        bits = "".join(map(str, responses["nominal"][row * COLUMNS:(row + 1) * COLUMNS]))
        print(f"response row {row}: {bits}")
    print(f"worst condition: {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
