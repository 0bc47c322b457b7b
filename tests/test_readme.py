# ----------------------------------------------------------------------
# test_readme.py   The README's Tcl example run as written
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"

CELLS = ["mirror_n_w2_l2_r1_4_d1_psub", "mirror_p_w8_l1_r1_1_d1_ntap", "pair_p_w8_l1_ABBA_d1",
         "capbank_w5_l5_n8_centroid_edge"]
KINDS = {"mag": "mag", "gds": "gds", "spice": "spice", "manifest": "json"}
TIMEOUT = 120


# ---- README ------------------------------------------------------------

def blocks(text, language):
    return re.findall(rf"(?ms)^```{language}\n(.*?)^```\s*$", text)


def example(text):
    """(script, command, script name) of the README's example."""
    scripts = blocks(text, "tcl")
    if len(scripts) != 1:
        raise ValueError(f"the README holds {len(scripts)} Tcl blocks, not one")
    if "package require ophlay" not in scripts[0]:
        raise ValueError("the README's Tcl block does not load ophlay")
    commands = [block for block in blocks(text, "sh") if re.search(r"\bmagic\b", block)]
    if len(commands) != 1:
        raise ValueError(f"the README holds {len(commands)} commands that start Magic, not one")
    names = re.findall(r"\S+\.tcl\b", commands[0])
    if len(names) != 1:
        raise ValueError(f"the README's command names {len(names)} scripts, not one")
    return scripts[0], commands[0], names[0]


# The scratch folder stands in for the top folder of a fresh clone, and
# the caller's own package path and build folder are removed.
def run(tmp_path, script, command, name):
    (tmp_path / name).write_text(script)
    shutil.copytree(ROOT / "ophlay", tmp_path / "ophlay")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("TCLLIBPATH", "OPHLAY_BUILD")}
    done = subprocess.run(["bash", "-c", command], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    return done.returncode, done.stdout + done.stderr


def missing(folder):
    return [f"{kind}/{cell}.{suffix}" for cell in CELLS for kind, suffix in KINDS.items()
            if not (folder / kind / f"{cell}.{suffix}").is_file()]


# ---- runs --------------------------------------------------------------

def test_example_as_written(tmp_path):
    status, output = run(tmp_path, *example(README.read_text()))
    assert status == 0, output
    assert "can't find package" not in output and "Error" not in output, output
    assert missing(tmp_path / "build") == [], output


def test_example_without_the_package_path(tmp_path):
    script, command, name = example(README.read_text())
    bare = re.sub(r"\bTCLLIBPATH=\S+\s+", "", command)
    assert bare != command
    status, output = run(tmp_path, script, bare, name)
    assert "can't find package ophlay" in output, output
    assert not (tmp_path / "build").exists()


# ---- extraction --------------------------------------------------------

TCL = "```tcl\npackage require ophlay\nophlay::mirror -dev sg13_hv_nmos -w 2 -l 2\n```\n"
SH = "```sh\nTCLLIBPATH=$PWD/ophlay magic -dnull example.tcl < /dev/null\n```\n"


def test_extraction_of_a_small_readme():
    script, command, name = example("# title\n\n" + TCL + "\ntext\n\n" + SH)
    assert script.startswith("package require ophlay\n")
    assert command.startswith("TCLLIBPATH=") and name == "example.tcl"


@pytest.mark.parametrize("text, reason", [
    ("", "0 Tcl blocks"),
    (SH, "0 Tcl blocks"),
    (TCL + TCL + SH, "2 Tcl blocks"),
    (TCL.replace("package require ophlay\n", ""), "does not load ophlay"),
    (TCL, "0 commands that start Magic"),
    (TCL + SH + SH, "2 commands that start Magic"),
    (TCL + SH.replace("example.tcl", "example.tcl other.tcl"), "names 2 scripts"),
    (TCL + SH[:-4], "0 commands that start Magic"),
])
def test_extraction_refuses(text, reason):
    with pytest.raises(ValueError, match=reason):
        example(text)
