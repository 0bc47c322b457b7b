# ----------------------------------------------------------------------
# test_tally.py   Closing count of the unit tests
# ----------------------------------------------------------------------

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TCL_PASS = "tcl tests: 38 passed, 0 failed, 0 skipped, 38 total\n"


def tally(tmp_path, tcl_text, py_text):
    tcl_log = tmp_path / "tcl.log"
    py_log = tmp_path / "py.log"
    if tcl_text is not None:
        tcl_log.write_text(tcl_text)
    if py_text is not None:
        py_log.write_text(py_text)
    result = subprocess.run(
        ["tclsh", str(ROOT / "scripts" / "tally.tcl"), str(tcl_log), str(py_log)],
        capture_output=True, text=True, check=False)
    return result.returncode, result.stdout.strip().splitlines()[-1]


def test_both_pass(tmp_path):
    assert tally(tmp_path, TCL_PASS, "12 passed in 1.0s\n") == (0, "50 passed, 0 failed")


def test_listed_miss_does_not_fail(tmp_path):
    code, line = tally(tmp_path, TCL_PASS, "12 passed, 1 xfailed in 1.0s\n")
    assert (code, line) == (0, "50 passed, 0 failed")


def test_one_python_failure(tmp_path):
    code, line = tally(tmp_path, TCL_PASS, "11 passed, 1 failed in 1.0s\n")
    assert (code, line) == (1, "49 passed, 1 failed")


def test_one_tcl_failure(tmp_path):
    code, line = tally(tmp_path, "tcl tests: 37 passed, 1 failed, 0 skipped, 38 total\n",
                       "12 passed in 1.0s\n")
    assert (code, line) == (1, "49 passed, 1 failed")


def test_skip_counts_as_failure(tmp_path):
    code, line = tally(tmp_path, TCL_PASS, "12 passed, 1 skipped in 1.0s\n")
    assert (code, line) == (1, "50 passed, 1 failed")


def test_missing_log_fails(tmp_path):
    code, line = tally(tmp_path, TCL_PASS, None)
    assert (code, line) == (1, "38 passed, 1 failed")


def test_garbled_log_fails(tmp_path):
    code, line = tally(tmp_path, "tcl tests: many passed\n", "12 passed in 1.0s\n")
    assert (code, line) == (1, "12 passed, 1 failed")
