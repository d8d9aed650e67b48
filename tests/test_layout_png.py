import struct
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import layout_png  # noqa: E402


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def strip(tmp_path, width_um, height_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width_um, height_um))
    path = tmp_path / "strip.gds"
    layout.write(str(path))
    return path


def test_tall_cell_is_cut_into_pieces(tmp_path):
    # 4 x 256 um: aspect 64, so 4 pieces of 64 um side by side
    png = tmp_path / "strip.png"
    width, height, count = layout_png.render(strip(tmp_path, 4, 256), "strip", png, 400)
    assert count == 4
    assert png_size(png) == (width, height)
    # pieces of 4 um with 2 um gaps span 22 um, so the picture is about 3 times as tall as wide
    assert 2.5 < height / width < 3.2


def test_wide_cell_stays_whole(tmp_path):
    png = tmp_path / "wide.png"
    width, height, count = layout_png.render(strip(tmp_path, 40, 10), "strip", png, 400)
    assert count == 1
    assert 0.2 < height / width < 0.3


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_png.render(tmp_path / "none.gds", "strip", tmp_path / "x.png", 100)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        layout_png.render(strip(tmp_path, 4, 4), "column", tmp_path / "x.png", 100)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        layout_png.render(path, "strip", tmp_path / "x.png", 100)
