# ----------------------------------------------------------------------
# test_layout_check.py   Layout check on built and broken cells
# ----------------------------------------------------------------------

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "layout_check.py"
CASES = REPO / "tests" / "cases" / "layout_check"

ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, MIM, TOPVIA1 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (36, 0), (125, 0))


# ---- helpers -----------------------------------------------------------

@pytest.fixture(scope="module")
def build():
    folder = Path(os.environ.get("OPHLAY_BUILD", "build"))
    if not folder.is_absolute():
        folder = REPO / folder
    manifests = sorted((folder / "manifest").glob("*.json"))
    if not manifests:
        pytest.fail(f"no built cells in {folder}: build the cells first")
    cells = [(path, json.loads(path.read_text())) for path in manifests]
    return folder.parent, cells


def pick(build, wanted, what):
    for path, manifest in build[1]:
        if wanted(manifest):
            return manifest
    pytest.fail(f"no built cell with {what}")


def ring_cell(build, kind):
    return pick(build, lambda manifest: [ring["type"] for ring in manifest["rings"]] == [kind]
                and manifest.get("inner", {}).get("primitive") == "mirror",
                f"a {kind} ring around a mirror")


def dummy_cell(build):
    return pick(build, lambda manifest: manifest["primitive"] == "mirror"
                and manifest["dummies"]["rows"][0]["left"] > 0, "dummies")


def check(*paths, root=REPO):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--root", str(root), *map(str, paths)],
        capture_output=True, text=True)
    return result.returncode, result.stdout


def mutate(tmp_path, build, manifest, edit_layout=None, edit_manifest=None):
    layout = db.Layout()
    layout.read(str(build[0] / manifest["gds"]))
    if edit_layout:
        edit_layout(layout, layout.top_cell())
    gds = tmp_path / f"{manifest['cell']}.gds"
    layout.write(str(gds))
    changed = copy.deepcopy(manifest)
    changed["gds"] = str(gds)
    if edit_manifest:
        edit_manifest(changed)
    path = tmp_path / f"{manifest['cell']}.json"
    path.write_text(json.dumps(changed))
    return path


def carve(layout, cell, layers, box):
    for layer in layers:
        shapes = cell.shapes(layout.layer(*layer))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def ring_top(layout, cell):
    ring = next(db.Region(cell.shapes(layout.layer(*ACTIV))).merged().each())
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return db.Box(outer.left, inner.top, outer.right, outer.top)


def ring_slit(layout, cell):
    side = ring_top(layout, cell)
    middle = (side.left + side.right) // 10 * 5
    return db.Box(middle, side.bottom, middle + 5, side.top)


# Deletes the unit instance nearest to a box and runs the check.
def remove_unit(tmp_path, build, manifest, box):
    def edit(layout, cell):
        centre = box(layout).center()
        unit = min(cell.each_inst(), key=lambda instance:
                   instance.bbox().center().distance(centre))
        unit.delete()

    return check(mutate(tmp_path, build, manifest, edit))


def dummy_box(layout, manifest, side):
    values = manifest["dummies"]["rows"][0][f"{side}_gates"][0]
    return db.DBox(*values).to_itype(layout.dbu)


# ---- built cells -------------------------------------------------------

def test_every_built_cell_passes(build):
    status, output = check(*[path for path, _ in build[1]], root=build[0])
    assert status == 0, output
    assert f"layout check: {len(build[1])} passed, 0 failed" in output


# ---- rings -------------------------------------------------------------

@pytest.mark.parametrize("filled", [False, True])
def test_ring_slit_of_one_grid_step(tmp_path, build, filled):
    def edit(layout, cell):
        slit = ring_slit(layout, cell)
        carve(layout, cell, [ACTIV, CONT, METAL1], slit)
        if filled:
            for layer in (ACTIV, METAL1):
                cell.shapes(layout.layer(*layer)).insert(slit)

    path = mutate(tmp_path, build, ring_cell(build, "psub"), edit)
    status, output = check(path)
    if filled:
        assert status == 0, output
    else:
        assert status == 1 and "is not one closed loop" in output, output


@pytest.mark.parametrize("layer, expected", [
    (CONT, "has no contacts along its top side"),
    (METAL1, "has no Metal1"),
])
def test_ring_side_stripped(tmp_path, build, layer, expected):
    def edit(layout, cell):
        box = ring_top(layout, cell) if layer == CONT else ring_slit(layout, cell)
        carve(layout, cell, [layer], box)

    path = mutate(tmp_path, build, ring_cell(build, "psub"), edit)
    status, output = check(path)
    assert status == 1 and expected in output, output


def test_ring_side_missing_one_contact(tmp_path, build):
    def edit(layout, cell):
        side = ring_top(layout, cell)
        shapes = cell.shapes(layout.layer(*CONT))
        on_side = sorted((shape for shape in shapes.each() if side.contains(shape.bbox().center())),
                         key=lambda shape: shape.bbox().center().x)
        shapes.erase(on_side[len(on_side) // 2])

    status, output = check(mutate(tmp_path, build, ring_cell(build, "psub"), edit))
    assert status == 1 and "between contacts along its top side" in output, output


@pytest.mark.parametrize("kept", [1, 0])
def test_ring_side_with_one_contact(tmp_path, build, kept):
    # Every contact of the top side but the middle one is removed, or none
    # is removed as the control case.
    def edit(layout, cell):
        side = ring_top(layout, cell)
        shapes = cell.shapes(layout.layer(*CONT))
        on_side = sorted((shape for shape in shapes.each() if side.contains(shape.bbox().center())),
                         key=lambda shape: shape.bbox().center().x)
        if kept:
            middle = on_side[len(on_side) // 2]
            for shape in on_side:
                if shape.bbox() != middle.bbox():
                    shapes.erase(shape)

    status, output = check(mutate(tmp_path, build, ring_cell(build, "psub"), edit))
    if kept:
        assert status == 1 and "between contacts along its top side" in output, output
    else:
        assert status == 0, output


@pytest.mark.parametrize("depth", [100, 0])
def test_ring_with_notch(tmp_path, build, depth):
    # A notch 2 um long and 0.1 um deep cut into the outer edge of the top
    # side leaves the loop closed but no longer a rectangle.
    def edit(layout, cell):
        side = ring_top(layout, cell)
        middle = (side.left + side.right) // 2
        if depth:
            carve(layout, cell, [ACTIV], db.Box(middle - 1000, side.top - depth,
                                                middle + 1000, side.top))

    status, output = check(mutate(tmp_path, build, ring_cell(build, "psub"), edit))
    if depth:
        assert status == 1 and "is not a rectangular loop" in output, output
    else:
        assert status == 0, output


def test_ring_net_cut_from_its_port(tmp_path, build):
    # The label B moves to a Metal1 island left of the ring, which stays
    # whole and closed.
    def edit(layout, cell):
        side = ring_top(layout, cell)
        labels = cell.shapes(layout.layer(8, 25))
        for shape in list(labels.each()):
            if shape.is_text() and shape.text_string == "B":
                labels.erase(shape)
        island = db.Box(side.left - 2000, side.top - 400, side.left - 1600, side.top)
        cell.shapes(layout.layer(*METAL1)).insert(island)
        labels.insert(db.Text("B", db.Trans(island.center())))

    status, output = check(mutate(tmp_path, build, ring_cell(build, "psub"), edit))
    assert status == 1 and "label B is not on the ring's Metal1" in output, output
    assert "is not one closed loop" not in output, output


def test_stray_gate_inside_ring(tmp_path, build):
    manifest = ring_cell(build, "psub")

    # A gate of 1 um by 1 um placed just inside the ring's lower left
    # corner, far from every recorded dummy.
    def edit(layout, cell):
        ring = next(db.Region(cell.shapes(layout.layer(*ACTIV))).merged().each())
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        x, y = inner.left + 300, inner.bottom + 300
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(x, y + 200, x + 1400, y + 1200))
        cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(x + 200, y, x + 1200, y + 1400))

    status, output = check(mutate(tmp_path, build, manifest, edit))
    assert status == 1 and "gates are drawn where the manifests account for" in output, output


@pytest.mark.xfail(strict=True, reason="the gate count balances; a missing unit is left to LVS")
def test_missing_unit_and_stray_gate(tmp_path, build):
    manifest = ring_cell(build, "psub")

    def edit(layout, cell):
        cell.flatten(1, True)
        ring = next(db.Region(cell.shapes(layout.layer(*ACTIV))).merged().each())
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        middle = inner.center()
        unit = min(cell.each_inst(), key=lambda instance:
                   instance.bbox().center().distance(middle))
        unit.delete()
        x, y = inner.left + 300, inner.bottom + 300
        cell.shapes(layout.layer(*ACTIV)).insert(db.Box(x, y + 200, x + 1400, y + 1200))
        cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(x + 200, y, x + 1200, y + 1400))

    status, output = check(mutate(tmp_path, build, manifest, edit))
    assert status == 1, output


@pytest.mark.parametrize("kind, other", [("psub", "ntap"), ("ntap", "psub")])
def test_ring_asked_of_other_type(tmp_path, build, kind, other):
    def edit(manifest):
        manifest["rings"][0]["type"] = other

    path = mutate(tmp_path, build, ring_cell(build, kind), edit_manifest=edit)
    status, output = check(path)
    assert status == 1 and "is of the wrong type" in output, output


def test_ring_without_psd(tmp_path, build):
    def edit(layout, cell):
        cell.shapes(layout.layer(*PSD)).clear()

    path = mutate(tmp_path, build, ring_cell(build, "psub"), edit)
    status, output = check(path)
    assert status == 1 and "is of the wrong type" in output, output
    assert "layer missing: pSD" in output, output


# ---- synthetic rings ---------------------------------------------------

def lone_ring(tmp_path, gates, capacitors):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lone_ring")

    def draw(layer, shape):
        cell.shapes(layout.layer(*layer)).insert(shape)

    def loop(outer, width):
        return (db.Region(db.DBox(-outer, -outer, outer, outer).to_itype(0.001))
                - db.Region(db.DBox(width - outer, width - outer, outer - width,
                                    outer - width).to_itype(0.001)))

    draw(ACTIV, loop(5.0, 0.36))
    draw(PSD, loop(5.1, 0.56))
    draw(METAL1, loop(4.95, 0.26))
    for step in range(-40, 41, 5):
        for x, y in ((step / 10, -4.82), (step / 10, 4.82), (-4.82, step / 10), (4.82, step / 10)):
            draw(CONT, db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    cell.shapes(layout.layer(8, 25)).insert(db.DText("B", -4.82, 0.0))
    for x, y in gates:
        draw(ACTIV, db.DBox(x - 1.0, y - 0.5, x + 1.0, y + 0.5))
        draw(GATPOLY, db.DBox(x - 0.2, y - 0.7, x + 0.2, y + 0.7))
    for x, y in capacitors:
        draw(MIM, db.DBox(x - 1.0, y - 1.0, x + 1.0, y + 1.0))

    gds = tmp_path / "lone_ring.gds"
    layout.write(str(gds))
    manifest = {"cell": "lone_ring", "primitive": "ring", "gds": str(gds),
                "rings": [{"type": "psub", "net": "B", "contact_pitch": 0.5}],
                "inner": {"cell": "lone_core", "primitive": "mirror", "gds": "unused.gds",
                          "rings": [], "dummies": {"net": "S", "rows": []},
                          "devices": {"gates": len(gates), "capacitors": len(capacitors)}}}
    path = tmp_path / "lone_ring.json"
    path.write_text(json.dumps(manifest))
    return path


@pytest.mark.parametrize("gates, capacitors, expected", [
    ([], [], "no device found"),
    ([(0, 0)], [], None),
    ([], [(0, 0)], None),
    ([(7, 0)], [], "does not enclose every device"),
    ([(0, 0)], [(7, 0)], "does not enclose every device"),
    ([(7, 0)], [(0, 0)], "does not enclose every device"),
])
def test_ring_around_devices(tmp_path, gates, capacitors, expected):
    status, output = check(lone_ring(tmp_path, gates, capacitors))
    if expected:
        assert status == 1 and expected in output, output
    else:
        assert status == 0, output


# ---- dummies -----------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_removed(tmp_path, build, side):
    manifest = dummy_cell(build)
    status, output = remove_unit(tmp_path, build, manifest,
                                 lambda layout: dummy_box(layout, manifest, side))
    assert status == 1, output
    assert f"row 0 {side} end lacks dummies, asked for" in output, output


@pytest.mark.parametrize("extra", [0, 1])
def test_dummy_count_asked(tmp_path, build, extra):
    def edit(manifest):
        manifest["dummies"]["rows"][0]["left"] += extra

    path = mutate(tmp_path, build, dummy_cell(build), edit_manifest=edit)
    status, output = check(path)
    if extra:
        assert status == 1 and "left end lacks dummies, asked for" in output, output
    else:
        assert status == 0, output


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_gate_floating(tmp_path, build, side):
    manifest = dummy_cell(build)

    # The tie runs on Metal2 from the left source strap, which ends
    # 90 nm left of the channel, to the gate pad just inside it.
    def edit(layout, cell):
        gate = dummy_box(layout, manifest, side)
        carve(layout, cell, [METAL2], db.Box(gate.left - 45, gate.top, gate.left - 40,
                                             gate.top + 500))

    path = mutate(tmp_path, build, manifest, edit)
    status, output = check(path)
    assert status == 1 and f"row 0 {side} dummy 1" in output, output
    assert "is not tied to S" in output, output


# ---- blocks --------------------------------------------------------------

# The discharge source places its mirrors directly in its block, so its
# first two parts carry dummies.
def block_cell(build):
    return pick(build, lambda manifest: manifest["cell"] == "dis_source", "the discharge source")


# A dummy of a cell placed in the block, in the block's coordinates.
def child_dummy_box(layout, manifest, child, side):
    placed = manifest["inner"]["children"][child]
    x, y = placed["offset"]
    x0, y0, x1, y1 = placed["manifest"]["dummies"]["rows"][0][f"{side}_gates"][0]
    return db.DBox(x0 + x, y0 + y, x1 + x, y1 + y).to_itype(layout.dbu)


@pytest.mark.parametrize("child, side", [(0, "left"), (1, "right")])
def test_block_child_dummy_removed(tmp_path, build, child, side):
    manifest = block_cell(build)

    # The units sit two levels down, under the block and its parts.
    def edit(layout, cell):
        cell.flatten(2, True)
        centre = child_dummy_box(layout, manifest, child, side).center()
        unit = min(cell.each_inst(), key=lambda instance:
                   instance.bbox().center().distance(centre))
        unit.delete()

    status, output = check(mutate(tmp_path, build, manifest, edit))
    assert status == 1 and f"row 0 {side} end lacks dummies" in output, output


@pytest.mark.parametrize("child", [0, 1])
def test_block_child_dummy_floating(tmp_path, build, child):
    manifest = block_cell(build)

    def edit(layout, cell):
        cell.flatten(-1, True)
        gate = child_dummy_box(layout, manifest, child, "left")
        carve(layout, cell, [METAL2], db.Box(gate.left - 45, gate.top, gate.left - 40,
                                             gate.top + 500))

    status, output = check(mutate(tmp_path, build, manifest, edit))
    assert status == 1 and "row 0 left dummy 1" in output and "is not tied to S" in output, output


# ---- the pixel ---------------------------------------------------------
# The integration capacitor of the pixel lies over mant_comp, whose own
# devices hold no MIM capacitor, so its ring need not enclose it.

def pixel_cell(build, name):
    return pick(build, lambda manifest: manifest["cell"] == name, f"the cell {name}")


def child(manifest, instance):
    return next(entry for entry in manifest["children"] if entry["instance"] == instance)


def test_capacitor_of_another_cell_over_a_ring(tmp_path, build):
    manifest = pixel_cell(build, "pixel")
    status, output = check(mutate(tmp_path, build, manifest))
    assert status == 0, output
    assert child(manifest, "cint")["bbox"][2] > child(manifest, "mant")["bbox"][0]


# With mant_comp claiming the capacitor as its own, the same layout fails.
def test_capacitor_claimed_by_the_cell_under_it(tmp_path, build):
    manifest = pixel_cell(build, "pixel")

    def edit(changed):
        child(changed, "mant")["manifest"]["inner"]["devices"]["capacitors"] += 16
        child(changed, "cint")["manifest"]["children"][0]["manifest"]["devices"]["capacitors"] -= 16

    status, output = check(mutate(tmp_path, build, manifest, edit_manifest=edit))
    assert status == 1 and "psub ring VSS does not enclose every device" in output, output
    assert "MIM capacitors are drawn where" not in output, output


# The follower's ring carries VSS_FOL, which is the slice's VSS: it is
# found at the follower's own pin. A pin moved onto another net fails.
def test_ring_net_of_a_placed_cell_at_its_pin(tmp_path, build):
    manifest = pixel_cell(build, "pixel_slice")

    def edit(changed):
        pins = child(changed, "fol")["manifest"]["pins"]
        ground = next(pin for pin in pins if pin["name"] == "VSS_FOL")
        supply = next(pin for pin in pins if pin["name"] == "VDD_FOL")
        ground.update(layer=supply["layer"], x=supply["x"], y=supply["y"])

    status, output = check(mutate(tmp_path, build, manifest, edit_manifest=edit))
    assert status == 1 and "psub ring VSS_FOL: pin VSS_FOL is not on the ring's Metal1" in output, output


# ---- capacitor banks ---------------------------------------------------

def capbank_cell(build):
    return pick(build, lambda manifest: manifest["primitive"] == "capbank"
                and manifest["dummies"]["edge"], "edge dummies of a capacitor bank")


def unit_box(layout, manifest, position):
    return db.DBox(*manifest["dummies"]["units"][position]).to_itype(layout.dbu)


@pytest.mark.parametrize("position", [0, -1])
def test_capbank_edge_unit_removed(tmp_path, build, position):
    manifest = capbank_cell(build)
    status, output = remove_unit(tmp_path, build, manifest,
                                 lambda layout: unit_box(layout, manifest, position))
    number = len(manifest["dummies"]["units"]) if position == -1 else 1
    assert status == 1 and f"edge dummy {number} at" in output, output
    assert "is missing" in output, output


# The first edge unit sits in the bottom row, so its tie to the common
# plate is the TopVia1 just below it.
def test_capbank_edge_unit_untied(tmp_path, build):
    manifest = capbank_cell(build)

    def edit(layout, cell):
        box = unit_box(layout, manifest, 0)
        below = db.Box(box.left, box.bottom - 2500, box.right, box.bottom)
        before = db.Region(cell.begin_shapes_rec(layout.layer(*TOPVIA1))).count()
        cell.flatten(True)
        carve(layout, cell, [TOPVIA1], below)
        after = db.Region(cell.shapes(layout.layer(*TOPVIA1))).count()
        assert after == before - 1

    path = mutate(tmp_path, build, manifest, edit)
    status, output = check(path)
    assert status == 1 and "edge dummy 1 at" in output, output
    assert "is not tied to C" in output, output
    assert output.count("is not tied") == 1, output


@pytest.mark.parametrize("drop", [0, 1])
def test_capbank_edge_count(tmp_path, build, drop):
    def edit(manifest):
        del manifest["dummies"]["units"][:drop]

    path = mutate(tmp_path, build, capbank_cell(build), edit_manifest=edit)
    status, output = check(path)
    if drop:
        assert status == 1 and "edge dummies:" in output and "needs" in output, output
    else:
        assert status == 0, output


def test_capbank_unit_outside_ring(tmp_path, build):
    manifest = capbank_cell(build)

    def edit(layout, cell):
        hull = db.Box()
        for values in manifest["dummies"]["units"]:
            hull += db.DBox(*values).to_itype(layout.dbu)
        cell.shapes(layout.layer(*MIM)).insert(
            db.Box(hull.right + 2000, hull.bottom, hull.right + 7000, hull.bottom + 5000))

    path = mutate(tmp_path, build, manifest, edit)
    status, output = check(path)
    assert status == 1 and "is not inside the ring of edge dummies" in output, output


def test_capbank_without_array(tmp_path, build):
    def edit(manifest):
        del manifest["array"]

    path = mutate(tmp_path, build, capbank_cell(build), edit_manifest=edit)
    status, output = check(path)
    assert status == 1 and "capacitor dummies without their array" in output, output


# ---- files -------------------------------------------------------------

def test_garbled_manifest():
    status, output = check(CASES / "garbled.json")
    assert status == 1 and "does not parse" in output, output
    assert "FAIL " + str(CASES / "garbled.json") in output, output


def test_missing_manifest(tmp_path):
    status, output = check(tmp_path / "absent.json")
    assert status == 1 and "manifest missing" in output, output


def test_missing_gds(build):
    status, output = check(CASES / "missing_gds.json", root=build[0])
    assert status == 1 and "GDS missing" in output, output
    assert "layout check: 0 passed, 1 failed" in output


def test_no_arguments():
    assert check()[0] == 2
