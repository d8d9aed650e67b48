import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import march_post  # noqa: E402


def make_log(words, flip=None, minima=None, cal_fail=0, cells_ok=256, cal_cycles=20, unsettled=None,
             iterations=("Transient iterations = 61234",), end_flip=None):
    lines = [f"response row {row}: {word:04x}" for row, word in enumerate(words)]
    for row, word in enumerate(words):
        for column in range(16):
            state = 0.9 if (word >> column) & 1 else -0.9
            if flip == (row, column):
                state = -state
            if unsettled == (row, column):
                state = 0.02
            lines.append(f"cell_{row}_{column}          =  {state:e}")
    for row, word in enumerate(words):
        for column in range(16):
            state = 1.2 if (word >> column) & 1 else -1.2
            lines.append(f"end_{row}_{column}           =  {-state if end_flip == (row, column) else state:e}")
    minima = minima or [-0.12] * 32
    for index, value in enumerate(minima):
        # as ngspice prints a min measure, with its time
        lines.append(f"blmin_{index // 2}_{index % 2}           =  {value:e} at=  {3.2e-6 + index * 1e-8:e}")
    lines += [f"cal_cycles = {cal_cycles}", "cal_code = 3", f"cal_fail = {cal_fail}",
              f"cells_ok = {cells_ok}", "march_done = 1", *iterations, "Transient timepoints = 15000"]
    return "\n".join(lines)


WORDS = [(0x1234 * (row + 1)) & 0xFFFF for row in range(16)]


def test_known_good_run():
    found = march_post.figures(make_log(WORDS))
    assert found == {"puf_read_ok": 1, "puf_read_errors": 0, "restore_errors": 0, "bl_low_mv": pytest.approx(-120.0),
                     "function_ok": 1, "iterations": 61234}


def test_one_wrong_bit_is_caught():
    found = march_post.figures(make_log(WORDS, flip=(5, 9)))
    assert found["puf_read_ok"] == 0 and found["puf_read_errors"] == 1 and found["function_ok"] == 0


def test_cell_not_written_back_is_caught():
    found = march_post.figures(make_log(WORDS, end_flip=(15, 0)))
    assert found["restore_errors"] == 1 and found["function_ok"] == 0 and found["puf_read_ok"] == 1


def test_bit_order_is_column_order():
    # bit 0 of row 0 is column 0: a word with only bit 0 set against a cell state only in column 15 fails
    log = make_log([1] + WORDS[1:]).replace("cell_0_0          =  9.000000e-01", "cell_0_0          =  -9.000000e-01")
    assert march_post.figures(log)["puf_read_errors"] == 1


def test_unsettled_cell_counts_as_wrong():
    assert march_post.figures(make_log(WORDS, unsettled=(0, 0)))["puf_read_ok"] == 0


def test_lowest_bit_line_in_both_orders():
    low_first = [-0.24] + [-0.1] * 31
    low_last = [-0.1] * 31 + [-0.24]
    assert march_post.figures(make_log(WORDS, minima=low_first))["bl_low_mv"] == pytest.approx(-240.0)
    assert march_post.figures(make_log(WORDS, minima=low_last))["bl_low_mv"] == pytest.approx(-240.0)


@pytest.mark.parametrize("change", [{"cal_fail": 1}, {"cells_ok": 255}, {"cal_cycles": 65}])
def test_function_needs_every_part(change):
    assert march_post.figures(make_log(WORDS, **change))["function_ok"] == 0


def test_missing_parts_fail():
    log = make_log(WORDS)
    with pytest.raises(march_post.MarchError):
        march_post.figures(log.replace("response row 7:", "response rowx 7:"))
    with pytest.raises(march_post.MarchError):
        march_post.figures(log.replace("cell_3_3 ", "cellx_3_3 "))
    with pytest.raises(march_post.MarchError):
        march_post.figures(log.replace("end_12_4 ", "endx_12_4 "))
    with pytest.raises(march_post.MarchError):
        march_post.figures(log.replace("cells_ok = 256", ""))
    with pytest.raises(march_post.MarchError):
        march_post.figures(log.replace("blmin_0_0", "blminx_0_0"))


def test_garbled_values_fail():
    with pytest.raises(march_post.MarchError):
        march_post.figures(make_log(WORDS).replace("cells_ok = 256", "cells_ok = 2x6"))
    with pytest.raises(march_post.MarchError):
        march_post.figures(make_log(WORDS) + "\nresponse row 3: 0000")


def test_iterations_are_the_transient_count():
    # the time-point count printed beside it must not be taken for the iterations
    assert march_post.figures(make_log(WORDS))["iterations"] == 61234


@pytest.mark.parametrize("iterations", [(), ("Transient iterations = 100", "Transient iterations = 200"),
                                        ("Transient iterations = many",)])
def test_missing_repeated_or_garbled_iterations_fail(iterations):
    with pytest.raises(march_post.MarchError):
        march_post.figures(make_log(WORDS, iterations=iterations))
