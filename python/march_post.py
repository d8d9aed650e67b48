"""Figures of the march run: the power-up response against the cells' settled states and their end states, and the bit-line low."""

import os
import re
import sys
from pathlib import Path

ROWS = COLUMNS = 16
SETTLED_V = 0.1
_RESPONSE = re.compile(r"^\s*response row (\d+): ([0-9a-fA-F]{4})\s*$")
# a measure line; ngspice adds the time of a min or max after "at="
_VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")
_ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$")


class MarchError(ValueError):
    pass


def parse(text):
    """Response words, cell states, bit-line minima and the logic's figures from a march log."""
    response, values, iterations = {}, {}, []
    for line in text.splitlines():
        match = _ITERATIONS.match(line)
        if match:
            iterations.append(int(match[1]))
            continue
        match = _RESPONSE.match(line)
        if match:
            row = int(match[1])
            if row >= ROWS or row in response:
                raise MarchError(f"response row {row} is out of range or repeated")
            response[row] = int(match[2], 16)
            continue
        match = _VALUE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                if match[1].startswith(("cell_", "end_", "blmin_")) or match[1] in ("cal_cycles", "cells_ok", "cal_fail", "march_done"):
                    raise MarchError(f"unreadable value in: {line.strip()}") from None
    if sorted(response) != list(range(ROWS)):
        raise MarchError(f"the log holds {len(response)} of {ROWS} response rows")
    cells, ends = {}, {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            for prefix, states, what in (("cell", cells, "settled"), ("end", ends, "end")):
                name = f"{prefix}_{row}_{column}"
                if name not in values:
                    raise MarchError(f"no {what} state for row {row}, column {column}")
                states[row, column] = values[name]
    minima = [value for name, value in values.items() if name.startswith("blmin_")]
    if len(minima) != 2 * COLUMNS:
        raise MarchError(f"expected {2 * COLUMNS} bit-line minima, found {len(minima)}")
    for name in ("march_done", "cal_fail", "cal_cycles", "cells_ok"):
        if name not in values:
            raise MarchError(f"the logic printed no {name}")
    if len(iterations) != 1:
        raise MarchError(f"expected one transient iteration count, found {len(iterations)}")
    values["iterations"] = iterations[0]
    return response, cells, ends, minima, values


def response_errors(response, cells):
    """Cells whose response bit differs from their settled state, or that had not settled."""
    wrong = []
    for (row, column), difference in sorted(cells.items()):
        bit = (response[row] >> column) & 1
        if abs(difference) < SETTLED_V or bit != (difference > 0):
            wrong.append((row, column))
    return wrong


def figures(text):
    response, cells, ends, minima, values = parse(text)
    wrong = response_errors(response, cells)
    # the response written back: every cell must end in its power-up state
    not_restored = response_errors(response, ends)
    function_ok = (not wrong and not not_restored and values["march_done"] == 1 and values["cal_fail"] == 0
                   and values["cal_cycles"] <= 64 and values["cells_ok"] == ROWS * COLUMNS)
    return {"puf_read_ok": int(not wrong), "puf_read_errors": len(wrong), "restore_errors": len(not_restored),
            "bl_low_mv": 1000.0 * min(minima), "function_ok": int(function_ok),
            "iterations": values["iterations"]}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"march_post: no log at {log}", file=sys.stderr)
        return 1
    try:
        found = figures(log.read_text(errors="replace"))
    except MarchError as problem:
        print(f"march_post: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
