import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import cal_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def parameters(**changes):
    values = {"vdd": 1.08, "write_pulse_ns": 1.0, **{f"write_ns_{code}": 0.1 for code in range(8)}}
    values.update(changes)
    return values


def test_spread_from_the_sixteen_seeds():
    mean, sigma = cal_sweep.vmin_spread(0)
    assert mean == pytest.approx(0.71)
    assert sigma == pytest.approx(0.10 / 3.532)
    mean, sigma = cal_sweep.vmin_spread(7)
    assert mean == pytest.approx(0.61)
    assert sigma == pytest.approx(0.14 / 3.532)


def test_write_time_grows_with_the_draw():
    values = parameters()
    assert cal_sweep.write_time_ns(values, 0, 0.0) == pytest.approx(0.1)

    # half the headroom of the mean part doubles its write time
    mean, sigma = cal_sweep.vmin_spread(0)
    z = (1.08 - mean) / 2 / sigma
    assert cal_sweep.write_time_ns(values, 0, z) == pytest.approx(0.2)
    assert cal_sweep.write_time_ns(values, 0, -z) == pytest.approx(0.1 * 2 / 3)
    assert cal_sweep.write_time_ns(values, 0, 2 * z) == math.inf


def test_need_is_the_lowest_code_inside_the_pulse():
    assert cal_sweep.replica_need(parameters(), 0.0) == 0
    assert cal_sweep.replica_need(parameters(write_ns_0=1.5, write_ns_1=1.2), 0.0) == 2
    assert cal_sweep.replica_need(parameters(), 100.0) == cal_sweep.NEVER


def test_limit_of_a_code():
    assert cal_sweep.z_limit(parameters(), 0) == pytest.approx((1.08 - 0.71) * 0.9 / (0.10 / 3.532))
    z = cal_sweep.z_limit(parameters(), 0)
    assert cal_sweep.replica_need(parameters(), z - 0.01) == 0
    assert cal_sweep.replica_need(parameters(), z + 0.01) > 0


def test_expected_code_and_flag():
    assert cal_sweep.expected(0) == (1, 0)
    assert cal_sweep.expected(6) == (7, 0)
    assert cal_sweep.expected(7) == (7, 0)
    assert cal_sweep.expected(cal_sweep.NEVER) == (7, 1)


def test_draws_repeat_with_the_seed():
    assert cal_sweep.draws(5, 3) == cal_sweep.draws(5, 3)
    assert cal_sweep.draws(5, 3) != cal_sweep.draws(5, 4)


def test_summary_counts_codes_and_failures():
    needs = [0, 0, 3, 8]
    results = [(1, 0, 2), (1, 0, 2), (4, 0, 8), (7, 1, 16)]
    result = cal_sweep.summary(needs, results)
    assert result["histogram"] == [0, 2, 0, 0, 1, 0, 0, 1]
    assert result["cal_fail_pct"] == pytest.approx(25.0)
    assert result["cycles_max"] == 16
    assert result["unexpected"] == 0
    assert cal_sweep.summary([8, 0], [(7, 0, 16), (1, 0, 2)])["unexpected"] == 1
    assert cal_sweep.summary([0, 8], [(1, 0, 2), (7, 0, 16)])["unexpected"] == 1


def test_parameter_file_must_be_whole():
    text = (ROOT / "model/tupnbl_tt.txt").read_text()
    assert cal_sweep.read_parameters(text)["vdd"] == pytest.approx(1.2)
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.read_parameters(text.split("\n", 1)[1])
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.read_parameters(text.replace("write_ns_3", "write_ms_3"))
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.read_parameters(text.replace("vdd 1.2", "vdd one"))
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.read_parameters("")


def test_log_must_match_the_needs():
    log = "part 0 need 0 0 code 1 fail 0 cycles 2\npart 1 need 8 8 code 7 fail 1 cycles 16\nparts = 2\n"
    assert cal_sweep.parse_log(log, [0, 8]) == [(1, 0, 2), (7, 1, 16)]
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.parse_log(log, [8, 0])
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.parse_log(log.replace("parts = 2", ""), [0, 8])
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.parse_log(log.replace("code 7", "code seven"), [0, 8])
    with pytest.raises(cal_sweep.SweepError):
        cal_sweep.parse_log("", [])


def test_controller_around_the_model(tmp_path):
    needs = [0, 3, 7, 8]
    log = cal_sweep.run_bench(tmp_path, ROOT / "model/tupnbl_tt.txt", needs)
    results = cal_sweep.parse_log(log, needs)
    assert [(code, fail) for code, fail, _ in results] == [(1, 0), (4, 0), (7, 0), (7, 1)]
    assert [cycles for _, _, cycles in results] == [2, 8, 16, 16]
