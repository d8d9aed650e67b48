"""Datasheet plots from short bench runs at tt: a read, a boosted write at code 7 and the SNM butterfly."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tupnbl.toml"
CORNER = "tt"
WRITE = "set wr_singlescale\nset wr_vecnames\n"


class PlotError(ValueError):
    pass


def bench_deck(bench):
    """Run one bench at tt through signoff and return its deck, the one holding a control block."""
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0"], cwd=ROOT,
                   check=True, stdout=subprocess.DEVNULL)
    folder = ROOT / "build/signoff" / f"tupnbl.sim.{bench}" / "spec" / bench
    decks = [deck for deck in sorted(folder.glob(f"{CORNER}*/*.sp"))
             if ".control" in deck.read_text() and not deck.name.startswith("plot_")]
    if not decks:
        raise PlotError(f"signoff left no deck for {bench} under {folder}")
    return decks[0]


def with_output(text, analysis, writes, saved=()):
    """The deck with a wrdata line after each of its analysis lines, in order, and more saved vectors."""
    lines = text.splitlines()
    if saved:
        at = [index for index, line in enumerate(lines) if line.strip().lower().startswith("save ")]
        if len(at) != 1:
            raise PlotError(f"the deck has {len(at)} save lines, not 1")
        lines[at[0]] += " " + " ".join(saved)
    at = [index for index, line in enumerate(lines) if line.strip().lower().startswith(analysis)]
    if len(at) != len(writes):
        raise PlotError(f"the deck has {len(at)} '{analysis}' lines, not {len(writes)}")
    for index, write in reversed(list(zip(at, writes))):
        lines.insert(index + 1, write)
    control = lines.index(".control")
    lines.insert(control + 1, WRITE.rstrip())
    return "\n".join(lines) + "\n"


def read_columns(path):
    """A wrdata file as a dict of columns by vector name."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) < 2:
        raise PlotError(f"{path} has no vector names")
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if not row.strip():
            continue
        values = [float(value) for value in row.split()]
        if len(values) != len(names):
            raise PlotError(f"{path}: a row of {len(values)} values under {len(names)} names")
        for name, value in zip(names, values):
            columns[name].append(value)
    if not columns[names[0]]:
        raise PlotError(f"{path} holds no rows")
    return columns


def simulate(deck, text):
    """Run a copy of the deck beside it, with the start-up file that signoff wrote for the bench."""
    start = deck.parents[3] / "spice"
    if not (start / ".spiceinit").is_file():
        raise PlotError(f"no ngspice start-up file in {start}")
    copy = deck.with_name(f"plot_{deck.name}")
    copy.write_text(text)
    with open(copy.with_suffix(".log"), "w") as log:
        subprocess.run(["ngspice", "-b", copy.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT,
                       check=True, env={**os.environ, "SPICE_USERINIT_DIR": str(start)})
    return deck.parent


def window(columns, start_ns, stop_ns):
    time = columns[next(iter(columns))]
    keep = [index for index, t in enumerate(time) if start_ns <= t * 1e9 <= stop_ns]
    if not keep:
        raise PlotError(f"no time points between {start_ns} and {stop_ns} ns")
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def figure(size=(5.2, 3.0)):
    plot, axes = plt.subplots(figsize=size, dpi=90)
    axes.grid(True, linewidth=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def read_plot(out):
    deck = bench_deck("read")
    signals = ["v(xcore.wl15)", "v(xcore.xarr.xcol15.bl)", "v(xcore.xarr.xcol15.blb)", "v(xcore.sae)", "v(q15)"]
    folder = simulate(deck, with_output(deck.read_text(), "tran", [f"wrdata plot_read.txt {' '.join(signals)}"]))
    columns = window(read_columns(folder / "plot_read.txt"), 358, 372)
    plot, axes = figure()
    time = [t * 1e9 for t in columns[next(iter(columns))]]
    for name, label in zip(signals, ["WL15", "BL", "BLB", "SAE", "Q15"]):
        axes.plot(time, columns[name], label=label, linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Read of row 15, column 15, tt, extracted column", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    save(plot, out / "read.png")


def write_plot(out):
    deck = bench_deck("boost")
    signals = ["v(wl0)", "v(xcol.xwd_neg)", "v(xcol.bl)", "v(xcol.blb)", "v(xcol.xc0_q)", "v(xcol.xc0_qb)"]
    folder = simulate(deck, with_output(deck.read_text(), "tran", [f"wrdata plot_boost.txt {' '.join(signals)}"],
                                         saved=["v(wl0)"]))
    columns = window(read_columns(folder / "plot_boost.txt"), 83, 96)
    plot, axes = figure()
    time = [t * 1e9 for t in columns[next(iter(columns))]]
    for name, label in zip(signals, ["WL0", "NEG", "BL", "BLB", "Q", "QB"]):
        axes.plot(time, columns[name], label=label, linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Write at code 7, tt, extracted column", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    save(plot, out / "write_code7.png")


def snm_plot(out):
    deck = bench_deck("snm")
    writes = [f"wrdata plot_snm_{side}.txt v(xcell.q) v(xcell.qb)" for side in (1, 2)]
    folder = simulate(deck, with_output(deck.read_text(), "dc ", writes))
    plot, axes = figure((3.6, 3.4))
    for side, label in ((1, "Q forced"), (2, "QB forced")):
        columns = read_columns(folder / f"plot_snm_{side}.txt")
        axes.plot(columns["v(xcell.q)"], columns["v(xcell.qb)"], label=label, linewidth=1)
    axes.set_xlim(-0.05, 1.25)
    axes.set_ylim(-0.05, 1.25)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("Read butterfly, tt, extracted bitcell", fontsize=9)
    axes.legend(fontsize=7)
    save(plot, out / "snm_butterfly.png")


PLOTS = {"read": read_plot, "write": write_plot, "snm": snm_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", default=list(PLOTS), choices=list(PLOTS))
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    for name in options.plots:
        try:
            PLOTS[name](ROOT / options.out)
        except (PlotError, OSError, ValueError, subprocess.CalledProcessError) as problem:
            print(f"datasheet_plots: {name}: {problem}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
