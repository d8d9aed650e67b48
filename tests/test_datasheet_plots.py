import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import datasheet_plots  # noqa: E402

DECK = """title
.control
save v(a)
dc Vu 0 1 1m
let x = 1
dc Vu 0 1 1m
.endc
"""


def test_output_goes_after_each_analysis():
    text = datasheet_plots.with_output(DECK, "dc ", ["wrdata one.txt v(a)", "wrdata two.txt v(a)"], saved=["v(b)"])
    lines = text.splitlines()
    assert lines[1] == ".control"
    assert lines[2:4] == ["set wr_singlescale", "set wr_vecnames"]
    assert lines[4] == "save v(a) v(b)"
    assert lines[6] == "wrdata one.txt v(a)"
    assert lines[9] == "wrdata two.txt v(a)"


def test_output_needs_as_many_analyses_as_writes():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.with_output(DECK, "dc ", ["wrdata one.txt v(a)"])
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.with_output(DECK, "tran", ["wrdata one.txt v(a)"])


def test_columns_and_window(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 1e-9 0.1 1.1\n 2e-9 0.2 1.2\n 3e-9 0.3 1.3\n")
    columns = datasheet_plots.read_columns(path)
    assert columns["v(b)"] == [1.1, 1.2, 1.3]
    assert datasheet_plots.window(columns, 1.5, 3.5)["v(a)"] == [0.2, 0.3]
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.window(columns, 4, 5)


def test_garbled_or_empty_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 1e-9 0.1 0.2\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_columns(path)
    path.write_text(" time v(a)\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_columns(path)
    path.write_text(" time v(a)\n 1e-9 volts\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_columns(path)
