# ----------------------------------------------------------------------
# test_flow_area.py   Cell and gate areas of the area figure
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_area  # noqa: E402


def cell_with_gates(tmp_path, gates, layers=((1, 0), (5, 0))):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sample")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 5))
    for index in range(gates):
        x = 1.0 + 2.5 * index
        if (1, 0) in layers:
            top.shapes(layout.layer(1, 0)).insert(db.DBox(x - 0.5, 1, x + 2.5, 3))
        if (5, 0) in layers:
            top.shapes(layout.layer(5, 0)).insert(db.DBox(x, 0.5, x + 2, 3.5))
    path = tmp_path / "sample.gds"
    layout.write(str(path))
    return path


# A 10 um by 5 um cell with three gates of 2 um by 2 um, worked by hand.
def test_areas_by_hand(tmp_path):
    area, gates = flow_area.measure(cell_with_gates(tmp_path, 3), "sample")
    assert area == pytest.approx(50.0)
    assert gates == pytest.approx(12.0)


def test_missing_gds(tmp_path):
    with pytest.raises(flow_area.Failure, match="GDS missing"):
        flow_area.measure(tmp_path / "absent.gds", "sample")


def test_wrong_top_cell(tmp_path):
    with pytest.raises(flow_area.Failure, match="no top cell"):
        flow_area.measure(cell_with_gates(tmp_path, 1), "nokit_cell")


def test_missing_poly(tmp_path):
    with pytest.raises(flow_area.Failure, match="no layer 5/0"):
        flow_area.measure(cell_with_gates(tmp_path, 1, layers=((1, 0),)), "sample")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(flow_area.Failure):
        flow_area.measure(path, "sample")
