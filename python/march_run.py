"""The main job: run the march through signoff, show its progress, then print what each run found.

The job fails only when the function fails. A missed budget row (march_iterations) makes signoff
return non-zero, but the response, the code and the read-back are printed all the same.
"""

import argparse
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import march_post

_PROGRESS = re.compile(r"^progress .*$")
_SUMMARY = re.compile(r"^(response row \d+:.*|read back row \d+:.*|(cal_cycles|cal_code|cal_fail|cells_ok|march_done) = .*)$")


def run_logs(runs):
    """Every run's log under the bench folder, by run name (tt_sample_1, ...)."""
    return {log.parent.name: log for log in sorted(Path(runs).glob("*/run.log"))}


def summary(name, text):
    """Lines to print for one run, and its function_ok (None when the log holds none)."""
    lines = [f"== {name}"]
    lines += [line.strip() for line in text.splitlines() if _SUMMARY.match(line.strip())]
    try:
        found = march_post.figures(text)
    except march_post.MarchError as problem:
        lines.append(f"no function_ok: {problem}")
        return lines, None
    lines += [f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}"
              for key, value in found.items()]
    return lines, found["function_ok"]


def verdict(results):
    """Exit status: 0 only when there was a run and every run has function_ok = 1."""
    if not results:
        print("march: no run log, so no function_ok")
        return 1
    failed = [name for name, ok in results.items() if ok != 1]
    if failed:
        print("march: function failed or not shown in " + ", ".join(failed))
        return 1
    print(f"march: function_ok = 1 in {len(results)} run(s)")
    return 0


def report(runs):
    results = {}
    for name, log in run_logs(runs).items():
        lines, results[name] = summary(name, log.read_text(errors="replace"))
        print("\n".join(lines))
    return verdict(results)


class Follower:
    """Prints the progress lines that appear in the run logs, each once, with its run's name."""

    def __init__(self, runs, since):
        self.runs = Path(runs)
        self.since = since
        self.offsets = {}

    def poll(self):
        for name, log in run_logs(self.runs).items():
            try:
                if log.stat().st_mtime < self.since:
                    continue
                with log.open("rb") as stream:
                    stream.seek(self.offsets.get(name, 0))
                    chunk = stream.read()
            except FileNotFoundError:
                continue
            # only whole lines; the rest is read again next time
            end = chunk.rfind(b"\n") + 1
            self.offsets[name] = self.offsets.get(name, 0) + end
            for line in chunk[:end].decode(errors="replace").splitlines():
                if _PROGRESS.match(line.strip()):
                    print(f"{name}: {line.strip()}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration holding the march bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", help="the bench's run folder (default: signoff's, from the configuration's name)")
    parser.add_argument("--report-only", action="store_true", help="print the runs already in the folder")
    parser.add_argument("--poll", type=float, default=10.0, help="seconds between looks at the logs")
    args = parser.parse_args(argv)

    runs = Path(args.runs or Path("build/signoff") / f"{Path(args.config).stem}.sim.march" / "spec" / "march")
    if not args.report_only:
        follower = Follower(runs, time.time())
        command = ["signoff", "sim", args.config, "march", "--corner", args.corner]
        print(" ".join(command), flush=True)
        # signoff's own lines arrive at the end; the logs are read while it runs
        with tempfile.TemporaryFile(mode="w+") as output:
            job = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, text=True)
            while job.poll() is None:
                follower.poll()
                time.sleep(args.poll)
            follower.poll()
            output.seek(0)
            print(output.read(), end="")
        print(f"signoff sim returned {job.returncode}; the march's verdict follows from its function_ok")
    return report(runs)


if __name__ == "__main__":
    sys.exit(main())
