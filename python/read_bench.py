"""Read bench: access time and bit-line split, with a stand-in 3 sigma weak cell in the simulated column."""

import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

WEAK_COLUMN, WEAK_ROW = 15, 15
TEMPLATE = "benches/read.sp"
MAY_FAIL = re.compile(r"tq_\d+$")
_VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_FATAL = re.compile(r"^\s*(error\b(?!: measure)|fatal\b)|^error: measure.*no such vector|timestep too small|"
                    r"simulation\(s\) aborted|no such command|IC on non-existent node", re.I | re.M)
_ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)", re.M)


class ReadError(ValueError):
    pass


def roles(row):
    """Each schematic device of the weak cell: its gate and its two channel nodes in the column."""
    q, qb, wl = f"xc{row}_q", f"xc{row}_qb", f"wl{row}"
    return {"xmn1": (qb, {q, "vss"}), "xmn2": (q, {qb, "vss"}),
            "xmn3": (wl, {"bl", q}), "xmn4": (wl, {"blb", qb})}


def column_lines(netlist):
    """The element lines of the column subcircuit, continuation lines joined, in lower case."""
    text = re.sub(r"\n\+", " ", netlist.lower())
    found = re.search(r"^\.subckt\s+column\s.*?^\.ends\b", text, re.M | re.S)
    if not found:
        raise ReadError("the netlist holds no column subcircuit")
    return found[0].splitlines()[1:-1]


def weak_devices(netlist, row=WEAK_ROW):
    """Names of the weak cell's pull-down and access devices inside the column, schematic or extracted.

    An extracted column is flat and its devices are renumbered, so each device is found by what it
    connects. Every role must match exactly one n-channel device.
    """
    lines = column_lines(netlist)
    if any(re.match(rf"xc{row}\s.*\sbitcell\s*$", line) for line in lines):
        return {role: f"xc{row}.{role}" for role in roles(row)}
    devices = [line.split() for line in lines if line.startswith("x") and "sg13_lv_nmos" in line.split()[5:6]]
    named = {}
    for role, (gate, channel) in roles(row).items():
        matches = [words[0] for words in devices if words[2] == gate and {words[1], words[3]} == channel]
        if len(matches) != 1:
            raise ReadError(f"{len(matches)} devices of the column fit {role} of the weak cell in row {row}")
        named[role] = matches[0]
    return named


def deck(template, header, netlist, named, root, column=WEAK_COLUMN, row=WEAK_ROW):
    """The template with the simulated cells, and its weak cell's alter lines pointed at the devices found."""
    title, _, body = template.partition("\n")
    count = 0
    for role, name in named.items():
        old = f".xcol{column}.xc{row}.{role}."
        count += body.count(old)
        body = body.replace(old, f".xcol{column}.{name}.")
    if count != len(named):
        raise ReadError(f"the template alters {count} devices of the weak cell, not {len(named)}")
    body = re.sub(r"(?m)^\.include\s+(spice|benches)/", rf".include {root}/\1/", body)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def figures(text, names):
    """The named figures from an ngspice log, its last value of each, and its Newton iterations.

    A failed measure other than a bit's capped time voids the run.
    """
    if fatal := _FATAL.search(text):
        raise ReadError(f"ngspice: {fatal[0].strip()}")
    failed = [match[1] or match[2] for match in map(_FAILED.match, text.splitlines()) if match]
    if bad := [name for name in failed if not MAY_FAIL.match(name.lower())]:
        raise ReadError(f"the measure {bad[0]} failed")
    values = {}
    for line in text.splitlines():
        if match := _VALUE.match(line):
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    found = {}
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise ReadError(f"the log holds no {name}")
        found[name] = values[name]
    iterations = _ITERATIONS.findall(text)
    if not iterations:
        raise ReadError("the log holds no iteration count")
    found["iterations"] = int(iterations[-1])
    return found


def evaluate(text):
    """The read's own figures from its ngspice log."""
    return figures(text, ("access_ns", "split_mv"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parents[1]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        named = weak_devices(netlist.read_text())
        text = deck((root / TEMPLATE).read_text(), os.environ["SIGNOFF_HEADER"], netlist, named, root)
    except ReadError as problem:
        print(f"read: {problem}", file=sys.stderr)
        return 1
    (folder / "read.sp").write_text(text)
    print("weak cell devices: " + " ".join(f"{role}={name}" for role, name in named.items()))

    # ngspice stops with this script
    with open(folder / "read.log", "w") as log:
        run = subprocess.Popen(["ngspice", "-b", "read.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        signal.signal(signal.SIGTERM, lambda signum, frame: (run.terminate(), sys.exit(1)))
        code = run.wait()
    text = (folder / "read.log").read_text(errors="replace")
    try:
        if code:
            raise ReadError(f"ngspice exit code {code}")
        figures = evaluate(text)
    except ReadError as problem:
        print(f"read: {problem}; see read.log", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
