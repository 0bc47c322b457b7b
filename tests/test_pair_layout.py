# ----------------------------------------------------------------------
# test_pair_layout.py   Dummies, wiring balance and body tie of pairs
# ----------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from test_layout_check import REPO, build, dummy_box, remove_unit

sys.path.insert(0, str(REPO / "scripts"))
import layout_check  # noqa: E402

# One square of Magic's 5 nm grid, in um2
GRID_AREA = 0.005 * 0.005


# ---- helpers -----------------------------------------------------------

# A pair cell is a pair, alone or in its ring; a block that holds a pair
# among other parts is not one.
def pair_cells(build):
    cells = []
    for _, manifest in build[1]:
        primitives = [level.get("primitive") for level in layout_check.levels(manifest)]
        if primitives[-1] == "pair" and "block" not in primitives:
            cells.append(manifest)
    if not cells:
        pytest.fail("no built pair cell")
    return cells


def open_flat(build, manifest):
    return layout_check.Flat(str(build[0] / manifest["gds"]), manifest["cell"])


def spot(point):
    return db.Region(db.Box(point, point).enlarged(1, 1))


# Metal2 and Metal3 joined through Via2 to the label, grown until no
# shape is added.
def label_metal(flat, text):
    metal2, via2, metal3 = (flat.layer(name) for name in ("Metal2", "Via2", "Metal3"))
    found = {"Metal2": db.Region(), "Metal3": db.Region()}
    for metal, point in flat.labels(text):
        if metal in found:
            found[metal] += flat.layer(metal).interacting(spot(point))
    size = -1
    while size != found["Metal2"].count() + found["Metal3"].count():
        size = found["Metal2"].count() + found["Metal3"].count()
        cuts = via2.interacting(found["Metal2"]) + via2.interacting(found["Metal3"])
        found["Metal2"] = (found["Metal2"] + metal2.interacting(cuts)).merged()
        found["Metal3"] = (found["Metal3"] + metal3.interacting(cuts)).merged()
    return {metal: region.area() * flat.dbu ** 2 for metal, region in found.items()}, found


# ---- dummies -----------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
def test_pair_dummy_removed(tmp_path, build, side):
    manifest = next((manifest for manifest in pair_cells(build)
                     if manifest.get("primitive") == "pair"
                     and manifest["dummies"]["rows"][0]["left"] > 0), None)
    assert manifest is not None, "no built pair cell with dummies"
    status, output = remove_unit(tmp_path, build, manifest,
                                 lambda layout: dummy_box(layout, manifest, side))
    assert status == 1, output
    assert f"row 0 {side} end lacks dummies, asked for" in output, output


# ---- wiring balance ----------------------------------------------------

@pytest.mark.parametrize("first, second", [("DA", "DB"), ("GA", "GB")])
def test_pair_sides_carry_equal_metal(build, first, second):
    unequal = []
    for manifest in pair_cells(build):
        flat = open_flat(build, manifest)
        areas_first, shapes_first = label_metal(flat, first)
        areas_second, shapes_second = label_metal(flat, second)
        for metal in ("Metal2", "Metal3"):
            assert areas_first[metal] > 0, f"{manifest['cell']}: no {metal} on {first}"
            assert (shapes_first[metal] & shapes_second[metal]).is_empty(), \
                f"{manifest['cell']}: {first} and {second} share {metal}"
            if abs(areas_first[metal] - areas_second[metal]) > GRID_AREA:
                unequal.append(f"{manifest['cell']} {metal}: {first} {areas_first[metal]:.4f} um2, "
                               f"{second} {areas_second[metal]:.4f} um2")
    assert not unequal, "\n".join(unequal)


# ---- body tie ----------------------------------------------------------

def test_pair_bulk_label_on_tap_strip(build):
    bare = [manifest for manifest in pair_cells(build) if manifest.get("bulk")]
    assert bare, "no built pair cell without a ring"
    for manifest in bare:
        cell = manifest["cell"]
        kind = manifest["bulk"]["type"]
        flat = open_flat(build, manifest)
        points = [point for metal, point in flat.labels("B") if metal == "Metal1"]
        assert points, f"{cell}: no label B on Metal1"

        strip = flat.layer("Metal1").interacting(spot(points[0]))
        tap = layout_check.tap_diffusion(flat, kind)
        contacts = flat.layer("Cont").inside(strip).inside(tap)
        assert not contacts.is_empty(), f"{cell}: label B is not on Metal1 contacted to {kind} tap"

        # one straight tap along the whole row
        under = tap.interacting(contacts)
        gates = layout_check.devices(flat).bbox()
        assert under.count() == 1, f"{cell}: the B strip holds {under.count()} taps"
        assert under.bbox().left <= gates.left and under.bbox().right >= gates.right, \
            f"{cell}: the {kind} strip does not run along the whole row"


# ---- drain coupling ------------------------------------------------------
# Equal metal alone left DA between the source and DB tracks, so DA read
# 23% more wiring capacitance than DB before the second source track.

def wiring_ff(netlist):
    totals = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("C"):
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + float(fields[3]) * 1e15
    return totals


def test_pair_drains_see_equal_wiring_capacitance(build):
    cell = "pair_p_w8_l1_ABBA_d1"
    result = subprocess.run(["signoff", "extract", "signoff/pixel_slice.toml", cell],
                            cwd=REPO, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    totals = wiring_ff(REPO / "build" / "extracted" / f"{cell}.spice")
    assert totals.get("DA", 0) > 1 and totals.get("DB", 0) > 1, totals
    assert abs(totals["DA"] / totals["DB"] - 1) < 0.02, totals
