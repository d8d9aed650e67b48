import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import march_run  # noqa: E402
from test_march_post import WORDS, make_log  # noqa: E402

PROGRESS = ["progress 110.0 ns: reset released", "progress 3230.0 ns: power-up read done, 16 of 16 words"]


def write_run(folder, name, text):
    log = folder / name / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def full_log(**changes):
    readback = [f"read back row {row}: {~word & 0xFFFF:04x}" for row, word in enumerate(WORDS)]
    return "\n".join(PROGRESS + [make_log(WORDS, **changes)] + readback) + "\n"


def test_two_good_runs_pass_and_print_everything(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", full_log())
    write_run(tmp_path, "tt_sample_2", full_log())
    assert march_run.report(tmp_path) == 0
    out = capsys.readouterr().out
    assert out.count("response row 15: ") == 2 and out.count("cal_code = 3") == 2
    assert out.count("read back row 0: ") == 2 and out.count("\nfunction_ok = 1\n") == 2


def test_missed_iteration_budget_alone_passes(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", full_log(iterations=("Transient iterations = 171000",)))
    assert march_run.report(tmp_path) == 0
    assert "iterations = 171000" in capsys.readouterr().out


def test_one_failed_run_fails_in_either_order(tmp_path, capsys):
    for first, second in (("tt_sample_1", "tt_sample_2"), ("tt_sample_2", "tt_sample_1")):
        folder = tmp_path / first
        write_run(folder, first, full_log(cells_ok=255))
        write_run(folder, second, full_log())
        assert march_run.report(folder) == 1
        out = capsys.readouterr().out
        assert out.count("response row 0: ") == 2 and f"function failed or not shown in {first}" in out


def test_stopped_run_prints_what_it_has_and_fails(tmp_path, capsys):
    text = "\n".join(PROGRESS + [f"response row {row}: {word:04x}" for row, word in enumerate(WORDS)])
    write_run(tmp_path, "tt_sample_1", text + "\ndoAnalyses: TRAN:  Timestep too small\n")
    assert march_run.report(tmp_path) == 1
    out = capsys.readouterr().out
    assert "response row 15: " in out and "no function_ok" in out


def test_garbled_log_fails(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", full_log().replace("cells_ok = 256", "cells_ok = x"))
    assert march_run.report(tmp_path) == 1


def test_no_run_fails(tmp_path, capsys):
    assert march_run.report(tmp_path) == 1
    assert "no run log" in capsys.readouterr().out


def test_follower_prints_each_whole_progress_line_once(tmp_path, capsys):
    log = write_run(tmp_path, "tt_sample_1", "ngspice noise\nprogress 110.0 ns: reset released\nprogress 32")
    follower = march_run.Follower(tmp_path, time.time() - 60)
    follower.poll()
    assert capsys.readouterr().out == "tt_sample_1: progress 110.0 ns: reset released\n"
    with log.open("a") as stream:
        stream.write("30.0 ns: power-up read done, 16 of 16 words\n")
    follower.poll()
    follower.poll()
    assert capsys.readouterr().out == "tt_sample_1: progress 3230.0 ns: power-up read done, 16 of 16 words\n"


def test_follower_skips_logs_older_than_the_run(tmp_path, capsys):
    write_run(tmp_path, "tt_sample_1", "progress 110.0 ns: reset released\n")
    march_run.Follower(tmp_path, time.time() + 60).poll()
    assert capsys.readouterr().out == ""
