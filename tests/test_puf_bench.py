import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import puf_bench  # noqa: E402


def make_log(flips=None, ramps=None, drop=None):
    """A log with a checkerboard response at every condition, with flips[index] bits inverted."""
    flips = flips or {}
    lines = []
    for index in range(len(puf_bench.CONDITIONS)):
        low, high = (ramps or {}).get(index, (0.5e-6, 2.5e-6))
        lines += [f"rise10_{index} = {low:e}", f"rise90_{index} = {high:e}"]
        for bit in range(256):
            row, column = divmod(bit, 16)
            state = 0.8 if (row + column) % 2 else -0.8
            if bit < flips.get(index, 0):
                state = -state
            name = f"s{index}_{row}_{column}"
            if name != drop:
                lines.append(f"{name}               =  {state:e}")
    return "\n".join(lines)


def test_known_flip_share_and_ones():
    figures, worst, _ = puf_bench.evaluate(make_log({2: 16}))
    assert figures["flip_pct"] == pytest.approx(6.25)
    assert worst == "low_hot"
    assert figures["ones_pct"] == pytest.approx(50.0)
    assert figures["ramp_us_nominal"] == pytest.approx(2.0)


def test_worst_condition_in_both_orders():
    first, worst_first, _ = puf_bench.evaluate(make_log({1: 3, 4: 30}))
    second, worst_second, _ = puf_bench.evaluate(make_log({1: 30, 4: 3}))
    assert first["flip_pct"] == second["flip_pct"] == pytest.approx(100 * 30 / 256)
    assert (worst_first, worst_second) == ("high_hot", "low_cold")


def test_reference_is_the_nominal_condition():
    # all four extremes agree with each other but not with the nominal one
    figures, _, _ = puf_bench.evaluate(make_log({0: 64}))
    assert figures["flip_pct"] == pytest.approx(25.0)


def test_missing_state_or_ramp_fails():
    with pytest.raises(puf_bench.PufError):
        puf_bench.evaluate(make_log(drop="s3_7_9"))
    with pytest.raises(puf_bench.PufError):
        puf_bench.evaluate(make_log().replace("rise90_2", "risex_2"))


def test_garbled_value_fails():
    with pytest.raises(puf_bench.PufError):
        puf_bench.evaluate(make_log().replace("rise10_0 = 5", "rise10_0 = x5"))


def test_deck_covers_every_cell_at_its_condition():
    text = puf_bench.deck("header.spice", "cells.spice", "/project", 1)
    assert text.count("meas tran s1_") == 256
    assert ".temp -20" in text and ".param vdd=1.08" in text


def test_deck_sets_its_own_solver_after_the_header():
    lines = puf_bench.deck("header.spice", "cells.spice", "/project", 0).split("\n")
    option = lines.index(".option method=gear reltol=0.003 chgtol=1e-14")
    assert lines.index(".include header.spice") < option < lines.index(".include cells.spice")
    tran = [line for line in lines if line.startswith("tran ")]
    assert tran == ["tran 1n 2760n 0 0.5n"]
