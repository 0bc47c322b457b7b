#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow_area.py   Area of the statement's mirror against one device
# ----------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
MIRROR_CALL = "ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub"
BARE_CALL = "magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 2 nf 7 guard 1"

# Seven gates of 2 um by 2 um in either cell, five of the mirror's branches
# and two dummies.
HAND_GATE_AREA = 7 * 2.0 * 2.0

BUILD = """
lappend auto_path {root}/ophlay
package require ophlay
set env(OPHLAY_BUILD) {folder}
set mirror [{mirror}]
random seed 1
set bare [{bare}]
load $bare -silent
gds datestamp 1
gds write {folder}/bare.gds
set channel [open {folder}/cells.txt w]
puts $channel "$mirror $bare"
close $channel
exit 0
"""


class Failure(Exception):
    pass


# ---- measurement -------------------------------------------------------

def measure(gds, cell):
    if not os.path.isfile(gds):
        raise Failure(f"GDS missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Failure(f"GDS does not parse: {error}")
    tops = [top for top in layout.top_cells() if top.name.rsplit("/", 1)[-1] == cell]
    if not tops:
        raise Failure(f"GDS {gds} has no top cell {cell}")
    top = tops[0]

    def region(number):
        index = layout.find_layer(number, 0)
        if index is None:
            raise Failure(f"GDS {gds} has no layer {number}/0")
        return db.Region(top.begin_shapes_rec(index)).merged()

    gates = region(5) & region(1)
    box = top.dbbox()
    return box.width() * box.height(), gates.area() * layout.dbu ** 2


# ---- build -------------------------------------------------------------

def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "build.tcl"
    script.write_text(BUILD.format(root=ROOT, folder=folder, mirror=MIRROR_CALL, bare=BARE_CALL))
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    cells = folder / "cells.txt"
    if result.returncode != 0 or not cells.is_file():
        raise Failure(f"Magic did not build both cells, see {folder / 'build.log'}")
    mirror, bare = cells.read_text().split()
    return [(mirror, folder / "gds" / f"{mirror}.gds"), (bare, folder / "bare.gds")]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "flow_area"))
    options = parser.parse_args(arguments)
    try:
        (mirror, mirror_gds), (bare, bare_gds) = build(Path(options.build).resolve())
        rows = []
        for label, cell, gds in (("ophlay::mirror with ring", mirror, mirror_gds),
                                 ("bare device, nf 7, guard 1", bare, bare_gds)):
            area, gates = measure(gds, cell)
            if abs(gates / HAND_GATE_AREA - 1) > 0.02:
                raise Failure(f"{cell} has {gates:.2f} um2 of gate, not the {HAND_GATE_AREA:.2f} "
                              f"um2 of seven 2 um by 2 um gates")
            rows.append((label, area, gates))
    except Failure as error:
        print(f"flow area: FAIL {error}")
        return 1
    for label, area, gates in rows:
        print(f"flow area: {label}: {area:.2f} um2, gate {gates:.2f} um2, "
              f"gate share {gates / area:.4f}")
    print(f"flow area: ratio of cell areas {rows[0][1] / rows[1][1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
