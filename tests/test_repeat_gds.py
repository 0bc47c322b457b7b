# ----------------------------------------------------------------------
# test_repeat_gds.py   GDS of a repeated call, byte for byte
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

SCRIPT = """
lappend auto_path {root}/ophlay
package require ophlay
foreach folder {{{first} {second}}} {{
    set env(OPHLAY_BUILD) $folder
    ophlay::mirror -dev sg13_hv_nmos -w 1 -l 0.5 -ratio 1:2 -ring psub
    after 1100
}}
exit 0
"""


def test_repeated_call_gives_identical_gds(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    script = tmp_path / "repeat.tcl"
    script.write_text(SCRIPT.format(root=ROOT, first=first, second=second))
    magicrc = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                   stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    names = sorted(path.name for path in (first / "gds").glob("*.gds"))
    assert names == ["mirror_n_w1_l0p5_r1_2_d0_psub.gds", "mirror_n_w1_l0p5_r1_2_d0_psub_core.gds"]
    for name in names:
        assert (first / "gds" / name).read_bytes() == (second / "gds" / name).read_bytes(), name
