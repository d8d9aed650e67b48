import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import read_bench  # noqa: E402

EXTRACTED = (ROOT / "tests/cases/read_column.spice").read_text()


def test_weak_cell_found_by_its_nodes():
    # drain and source come in either order, and row 14's devices must not be taken
    assert read_bench.weak_devices(EXTRACTED) == {"xmn1": "x3", "xmn2": "x7", "xmn3": "x5", "xmn4": "x1"}


def test_other_row_gives_other_devices():
    named = read_bench.weak_devices(EXTRACTED, row=14)
    assert named["xmn3"] == "x6" and named["xmn4"] == "x2"


def test_schematic_column_keeps_its_names():
    named = read_bench.weak_devices((ROOT / "spice/column.sp").read_text())
    assert named == {role: f"xc15.{role}" for role in ("xmn1", "xmn2", "xmn3", "xmn4")}


def test_missing_or_doubled_device_fails():
    with pytest.raises(read_bench.ReadError):
        read_bench.weak_devices(EXTRACTED.replace("X5 xc15_q WL15 bl", "X5 xc15_q WL14 bl"))
    with pytest.raises(read_bench.ReadError):
        read_bench.weak_devices(EXTRACTED.replace("X2 blb WL14 xc14_qb", "X2 blb WL15 xc15_qb"))
    with pytest.raises(read_bench.ReadError):
        read_bench.weak_devices("* no column here\n")


def test_deck_points_every_alter_at_the_found_device():
    named = read_bench.weak_devices(EXTRACTED)
    text = read_bench.deck((ROOT / "benches/read.sp").read_text(), "h.spice", "c.spice", named, "/r")
    assert "@n.xcore.xarr.xcol15.x3.nsg13_lv_nmos[delvto] = 0.0494" in text
    assert "@n.xcore.xarr.xcol15.x1.nsg13_lv_nmos[delvto] = 0.0605" in text
    assert ".xc15.xmn" not in text
    assert text.startswith("* read:") and ".include /r/spice/array.sp" in text


def test_template_without_the_alters_fails():
    with pytest.raises(read_bench.ReadError):
        read_bench.deck("title\n.end\n", "h", "c", read_bench.weak_devices(EXTRACTED), "/r")


LOG = """access_ns = 6.512e-01
split_mv = 2.101e+02
Error: measure  tq_3  :  trig/targ variable not found
Total iterations = 7421
"""


def test_figures_and_capped_bits():
    figures = read_bench.evaluate(LOG)
    assert figures == {"access_ns": pytest.approx(0.6512), "split_mv": pytest.approx(210.1), "iterations": 7421}


def test_failed_split_or_garbled_log_fails():
    with pytest.raises(read_bench.ReadError):
        read_bench.evaluate(LOG + "Error: measure  bl_sae  :  out of interval\n")
    with pytest.raises(read_bench.ReadError):
        read_bench.evaluate(LOG.replace("split_mv = 2.101e+02\n", ""))
    with pytest.raises(read_bench.ReadError):
        read_bench.evaluate(LOG + "Error: no such device or model name x3\n")


BLOCK_LOG = """slope_mv_ns = 1.2e+03
wl_turn_on_ns = 6.0e-02
Total iterations = 7900
"""


def test_figures_of_a_block_run():
    found = read_bench.figures(BLOCK_LOG, ("slope_mv_ns", "wl_turn_on_ns"))
    assert found == {"slope_mv_ns": pytest.approx(1200), "wl_turn_on_ns": pytest.approx(0.06), "iterations": 7900}


def test_missing_figure_failed_measure_or_stop_fails():
    with pytest.raises(read_bench.ReadError):
        read_bench.figures(BLOCK_LOG, ("slope_mv_ns", "sense_delay_ns"))
    with pytest.raises(read_bench.ReadError):
        read_bench.figures("Error: measure  t_split_40  :  out of interval\n" + BLOCK_LOG, ("slope_mv_ns",))
    with pytest.raises(read_bench.ReadError):
        read_bench.figures("doAnalyses: TRAN:  Timestep too small\n" + BLOCK_LOG, ("slope_mv_ns",))
    with pytest.raises(read_bench.ReadError):
        read_bench.figures(BLOCK_LOG.replace("Total iterations = 7900\n", ""), ("slope_mv_ns",))
    with pytest.raises(read_bench.ReadError):
        read_bench.figures(BLOCK_LOG.replace("6.0e-02", "nan"), ("slope_mv_ns", "wl_turn_on_ns"))
