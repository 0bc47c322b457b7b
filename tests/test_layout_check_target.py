# ----------------------------------------------------------------------
# test_layout_check_target.py   make layout-check without a build
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def layout_check(build):
    result = subprocess.run(["make", "-s", "-C", str(REPO), "layout-check", f"BUILD={build}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def test_no_build_folder_fails_with_a_pointer_to_make_slice(tmp_path):
    build = tmp_path / "build"
    status, lines = layout_check(build)
    assert status != 0
    assert lines == [f"make layout-check: no manifests found under {build}/manifest; "
                     "make slice builds them"]


def test_empty_manifest_folder_fails_with_a_pointer_to_make_slice(tmp_path):
    (tmp_path / "manifest").mkdir()
    status, lines = layout_check(tmp_path)
    assert status != 0
    assert lines == [f"make layout-check: no manifests found under {tmp_path}/manifest; "
                     "make slice builds them"]


def test_one_garbled_manifest_reaches_the_check_and_fails(tmp_path):
    (tmp_path / "manifest").mkdir()
    (tmp_path / "manifest" / "broken.json").write_text("{ not json")
    status, lines = layout_check(tmp_path)
    assert status != 0
    assert lines
    assert not any("no manifests found" in line for line in lines)
