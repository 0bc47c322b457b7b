# ----------------------------------------------------------------------
# test_slice_picture.py   Layout picture of the datasheet from a GDS
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "slice_picture.py"


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout


def small_gds(path, name="pixel_slice"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 10000))
    cell.shapes(layout.layer(36, 0)).insert(db.Box(2000, 2000, 8000, 8000))
    layout.write(str(path))


def test_picture_of_a_cell(tmp_path):
    small_gds(tmp_path / "slice.gds")
    status, output = run(tmp_path / "slice.gds", tmp_path / "slice.png", "--width", "200")
    assert status == 0, output
    assert "200 x 100 pixels of 20.0 x 10.0 um" in output, output
    assert (tmp_path / "slice.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    status, output = run(tmp_path / "absent.gds", tmp_path / "slice.png")
    assert status == 1 and "GDS missing" in output, output
    assert not (tmp_path / "slice.png").exists()


def test_missing_cell_fails(tmp_path):
    small_gds(tmp_path / "other.gds", name="other")
    status, output = run(tmp_path / "other.gds", tmp_path / "slice.png")
    assert status == 1 and "has no cell pixel_slice" in output, output
