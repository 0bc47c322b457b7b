#!/usr/bin/env python3
# ----------------------------------------------------------------------
# layout_check.py   Rings and dummies against each cell's manifest
# ----------------------------------------------------------------------

import argparse
import json
import os
import sys

import klayout.db as db

# ---- layers ------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

LABELS = {
    (8, 25): "Metal1",
    (10, 25): "Metal2",
    (30, 25): "Metal3",
    (50, 25): "Metal4",
    (67, 25): "Metal5",
    (126, 25): "TopMetal1",
    (134, 25): "TopMetal2",
}

# The MIM layer stands for the top plate, which reaches TopMetal1 only
# through Vmim. It never connects to the Metal5 below it.
CONDUCTORS = ["GatPoly", "SourceDrain", "Metal1", "Metal2", "Metal3", "Metal4",
              "Metal5", "MIM", "TopMetal1", "TopMetal2"]
CUT_LAYERS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim", "TopVia2"]

CUTS = [
    ("Cont", "GatPoly", "Metal1"),
    ("Cont", "SourceDrain", "Metal1"),
    ("Via1", "Metal1", "Metal2"),
    ("Via2", "Metal2", "Metal3"),
    ("Via3", "Metal3", "Metal4"),
    ("Via4", "Metal4", "Metal5"),
    ("TopVia1", "Metal5", "TopMetal1"),
    ("Vmim", "MIM", "TopMetal1"),
    ("TopVia2", "TopMetal1", "TopMetal2"),
]

RING_LAYERS = {
    "psub": ["Activ", "pSD", "Cont", "Metal1"],
    "ntap": ["Activ", "NWell", "Cont", "Metal1"],
}

DUMMY_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1"]

MIM_DUMMY_LAYERS = ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5"]

# Match gate boxes within 2 nm, since the manifest prints coordinates
# as floats that may round away from the drawn grid.
TOLERANCE = 2


def missing_layer(layer, user):
    number, datatype = LAYERS[layer]
    return f"layer missing: {layer} {number}/{datatype}, needed for {user}"


class Failure(Exception):
    pass


# ---- manifest ----------------------------------------------------------

def read_manifest(path):
    if not os.path.isfile(path):
        raise Failure("manifest missing")
    try:
        with open(path, encoding="utf-8") as handle:
            manifest = json.load(handle)
    except (ValueError, UnicodeDecodeError) as error:
        raise Failure(f"manifest does not parse: {error}")
    if not isinstance(manifest, dict):
        raise Failure("manifest does not parse as a cell manifest: not an object")
    for key in ("cell", "gds"):
        if not isinstance(manifest.get(key), str) or not manifest[key]:
            raise Failure(f"manifest does not parse as a cell manifest: no \"{key}\"")
    return manifest


def numbers(values, count):
    return (isinstance(values, list) and len(values) == count
            and all(isinstance(value, (int, float)) for value in values))


# Every level of a cell: the cell a ring wraps, and the cells a block
# places, each with its offset in um and, for a placed cell, the box it
# covers in the top cell.
def walk(manifest, offset=(0.0, 0.0), scope=None):
    yield manifest, offset, scope
    inner = manifest.get("inner")
    if isinstance(inner, dict):
        yield from walk(inner, offset, scope)
    for child in manifest.get("children") or []:
        if not isinstance(child, dict) or not isinstance(child.get("manifest"), dict) \
                or not numbers(child.get("offset"), 2) or not numbers(child.get("bbox"), 4):
            raise Failure("manifest does not parse: child entry without manifest, offset or bbox")
        x, y = child["offset"]
        x0, y0, x1, y1 = child["bbox"]
        yield from walk(child["manifest"], (offset[0] + x, offset[1] + y),
                        (offset[0] + x0, offset[1] + y0, offset[0] + x1, offset[1] + y1))


def levels(manifest):
    return [level for level, _, _ in walk(manifest)]


# Each ring with the level that asks for it: the box of the placed cell
# it belongs to (None in the top cell), that level's pins and offset, and
# whether the cell's own devices include MIM capacitors.
def requested_rings(manifest):
    rings = []
    for level, offset, scope in walk(manifest):
        for ring in level.get("rings") or []:
            if not isinstance(ring, dict) or ring.get("type") not in RING_LAYERS:
                raise Failure(f"manifest does not parse: ring entry {ring!r}")
            rings.append(dict(ring=ring, scope=scope, offset=offset,
                              pins=level.get("pins") or [],
                              capacitors=requested_devices(level)[1] > 0))
    return rings


# Transistor dummies come as rows of gates, capacitor dummies as a list
# of unit boxes with the array they surround.
def requested_dummies(manifest):
    groups = []
    for level, offset, scope in walk(manifest):
        dummies = level.get("dummies")
        if not dummies:
            continue
        if not isinstance(dummies, dict) or not (
                isinstance(dummies.get("rows"), list) or isinstance(dummies.get("units"), list)):
            raise Failure("manifest does not parse: dummies entry without rows or units")
        if isinstance(dummies.get("units"), list):
            array = level.get("array")
            if not isinstance(array, dict) or not all(
                    isinstance(array.get(key), int) and array[key] > 0 for key in ("columns", "rows")):
                raise Failure("manifest does not parse: capacitor dummies without their array")
            dummies = dict(dummies, array=array)
        groups.append(dict(dummies, offset=offset, placed=scope is not None,
                           pins=level.get("pins") or []))
    return groups


# ---- layout ------------------------------------------------------------

class Flat:
    def __init__(self, path, cell):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise Failure(f"GDS does not parse: {error}")
        self.top = self.pick_top(cell)
        self.dbu = self.layout.dbu
        self.regions = {}
        self.nets = None
        self.registered = {}

    def pick_top(self, cell):
        tops = self.layout.top_cells()
        # Magic names cells it loaded by path after that path, so the
        # folder part of a top cell name is ignored.
        named = [top for top in tops if top.name.rsplit("/", 1)[-1] == cell]
        if named:
            return named[0]
        if len(tops) == 1:
            raise Failure(f"GDS top cell is {tops[0].name}, not {cell}")
        raise Failure(f"GDS has no top cell {cell}")

    def layer(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def missing(self, names):
        return [name for name in names if self.layer(name).is_empty()]

    def labels(self, text):
        found = []
        for (number, datatype), metal in LABELS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == text:
                    found.append((metal, shape.text_pos))
        return found

    def um(self, box):
        return "(" + ", ".join(f"{value * self.dbu:g}" for value in
                               (box.left, box.bottom, box.right, box.top)) + ")"

    def box(self, values, offset=(0.0, 0.0)):
        x0, y0, x1, y1 = (round((float(value) + shift) / self.dbu)
                          for value, shift in zip(values, offset * 2))
        return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    # ---- nets ----------------------------------------------------------

    def connect(self):
        if self.nets is not None:
            return self.nets
        regions = {name: self.layer(name) for name in LAYERS}
        regions["SourceDrain"] = regions["Activ"] - regions["GatPoly"]
        self.nets = db.LayoutToNetlist(self.top.name, self.dbu)
        for name in CONDUCTORS + CUT_LAYERS:
            self.nets.register(regions[name], name)
            self.registered[name] = regions[name]
        for name in CONDUCTORS:
            self.nets.connect(regions[name])
        for cut, lower, upper in CUTS:
            self.nets.connect(regions[cut])
            self.nets.connect(regions[cut], regions[lower])
            self.nets.connect(regions[cut], regions[upper])
        self.nets.extract_netlist()
        return self.nets

    def net_at(self, layer, point):
        nets = self.connect()
        net = nets.probe_net(self.registered[layer], point)
        return None if net is None else net.cluster_id

    def label_nets(self, text):
        found = set()
        for metal, point in self.labels(text):
            net = self.net_at(metal, point)
            if net is not None:
                found.add(net)
        return found


# ---- devices -----------------------------------------------------------

def gates_of(flat):
    return flat.layer("GatPoly") & flat.layer("Activ")


def devices(flat):
    return (gates_of(flat) + flat.layer("MIM")).merged()


# ---- rings -------------------------------------------------------------

def loops(region):
    return [polygon for polygon in region.merged().each() if polygon.holes() > 0]


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index)))
            for index in range(polygon.holes())]


def enclosing_hole(polygon, inside):
    for hole in holes(polygon):
        if (inside - db.Region(hole)).is_empty():
            return hole
    return None


def tap_diffusion(flat, kind):
    diffusion = flat.layer("Activ") - flat.layer("GatPoly")
    if kind == "psub":
        return (diffusion & flat.layer("pSD")) - flat.layer("NWell")
    return (diffusion & flat.layer("NWell")) - flat.layer("pSD")


def diffusion_kind(flat, polygon):
    region = db.Region(polygon)
    implant = (region - flat.layer("pSD")).is_empty()
    no_implant = (region & flat.layer("pSD")).is_empty()
    in_well = (region - flat.layer("NWell")).is_empty()
    no_well = (region & flat.layer("NWell")).is_empty()
    if implant and no_well:
        return "psub"
    if no_implant and in_well:
        return "ntap"
    if no_implant and no_well:
        return "n+ diffusion outside NWell"
    if implant and in_well:
        return "p+ diffusion inside NWell"
    return "diffusion of mixed implant or well"


def ring_sides(polygon, hole):
    outer = polygon.bbox()
    inner = hole.bbox()
    return {
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
    }


# Greatest spacing between neighbouring contact centres along one side,
# and from each end of the side to its nearest contact, in database units.
def contact_gaps(contacts, box, along_x):
    centres = sorted((polygon.bbox().center().x if along_x else polygon.bbox().center().y)
                     for polygon in contacts.each())
    start, end = (box.left, box.right) if along_x else (box.bottom, box.top)
    inner = max((b - a for a, b in zip(centres, centres[1:])), default=end - start)
    ends = max(centres[0] - start, end - centres[-1]) if centres else end - start
    return inner, ends


def check_ring(flat, ring, inside, other_kinds, nets, placed):
    kind = ring["type"]
    net = ring.get("net", "")
    name = f"{kind} ring {net}".strip()
    pitch = ring.get("contact_pitch")
    if not isinstance(pitch, (int, float)) or pitch <= 0:
        raise Failure(f"manifest does not parse: ring entry without a contact pitch: {ring!r}")
    problems = [missing_layer(layer, name) for layer in flat.missing(RING_LAYERS[kind])]

    # closed loop of the asked type
    found = loops(tap_diffusion(flat, kind))
    if not found:
        raw = loops(flat.layer("Activ") - flat.layer("GatPoly"))
        kinds = sorted({diffusion_kind(flat, polygon) for polygon in raw} - other_kinds)
        if kinds:
            problems.append(f"{name} is of the wrong type: asked for {kind}, "
                            f"found {', '.join(kinds)}")
        else:
            problems.append(f"{name} is not one closed loop of {kind} tap diffusion")
        return problems

    # enclosure
    chosen = None
    for polygon in found:
        hole = enclosing_hole(polygon, inside)
        if hole is not None:
            chosen = (polygon, hole)
            break
    if chosen is None:
        polygon = max(found, key=lambda candidate: candidate.bbox().area())
        chosen = (polygon, max(holes(polygon), key=lambda hole: hole.area()))
        if not inside.is_empty():
            problems.append(f"{name} does not enclose every device")
    polygon, hole = chosen
    tap = db.Region(polygon)

    # ophlay draws every ring as a rectangle, so its sides are known
    if polygon.num_points_hull() != 4 or hole.num_points_hull() != 4:
        problems.append(f"{name} is not a rectangular loop: its outline has "
                        f"{polygon.num_points_hull()} corners and its opening "
                        f"{hole.num_points_hull()}")

    # contacts and Metal1 along each side
    # A side may lack a contact only where the grid places one in the
    # corner it shares, so a gap over 1.5 pitches means missing contacts.
    contacts = flat.layer("Cont").inside(tap)
    metal = flat.layer("Metal1")
    width = hole.bbox().bottom - polygon.bbox().bottom
    greatest = round(1.5 * pitch / flat.dbu)
    for side, box in ring_sides(polygon, hole).items():
        strip = db.Region(box)
        on_side = contacts.interacting(strip)
        if on_side.is_empty():
            problems.append(f"{name} has no contacts along its {side} side")
            continue
        if on_side.inside(metal).is_empty():
            problems.append(f"{name} has no Metal1 over its contacts along its {side} side")
        inner, ends = contact_gaps(on_side, box, side in ("top", "bottom"))
        if inner > greatest or ends > greatest + width:
            problems.append(f"{name} has a gap of {max(inner, ends - width) * flat.dbu:g} um "
                            f"between contacts along its {side} side, over 1.5 times its "
                            f"{pitch:g} um pitch")
    covered = [candidate for candidate in loops(metal & tap)
               if enclosing_hole(candidate, db.Region(hole)) is not None]
    if not covered:
        problems.append(f"{name} has no Metal1 in one closed loop over its diffusion")
        return problems

    # net label, or for a ring of a placed cell that cell's own pin
    if net:
        point = next(covered[0].each_point_hull())
        ring_net = flat.net_at("Metal1", point)
        if ring_net not in nets(net):
            where = "label" if placed is None else "pin"
            problems.append(f"{name}: {where} {net} is not on the ring's Metal1")
    return problems


# A ring of a placed cell need only enclose the devices of that cell: the
# gates inside its box, and the MIM capacitors there only where the cell
# has some of its own, since a capacitor of another cell may lie over it.
# Its net is the one at that cell's pin of the ring's name, which carries
# the parent's name there.
def check_rings(flat, rings, gates, capacitors):
    problems = []
    asked = {entry["ring"]["type"] for entry in rings}
    for entry in rings:
        ring, scope = entry["ring"], entry["scope"]
        if scope is None:
            devices_here = (gates + capacitors).merged()
            nets = flat.label_nets
        else:
            box = db.Region(flat.box(scope))
            devices_here = (gates & box) + (capacitors & box if entry["capacitors"] else db.Region())
            devices_here = devices_here.merged()
            nets = lambda net, entry=entry: pin_nets(flat, net, entry["pins"], entry["offset"])
        problems += check_ring(flat, ring, devices_here, asked - {ring["type"]}, nets,
                               scope)
    return problems


def pin_nets(flat, net, pins, offset):
    found = set()
    for pin in pins:
        if not isinstance(pin, dict) or pin.get("name") != net:
            continue
        layer = MAGIC_METALS.get(pin.get("layer"))
        if layer is None or not numbers([pin.get("x"), pin.get("y")], 2):
            raise Failure(f"manifest does not parse: pin entry {pin!r}")
        point = flat.box([pin["x"], pin["y"], pin["x"], pin["y"]], offset).center()
        found_net = flat.net_at(layer, point)
        if found_net is not None:
            found.add(found_net)
    return found


# ---- dummies -----------------------------------------------------------

MAGIC_METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4",
                "m5": "Metal5", "m6": "TopMetal1", "m7": "TopMetal2"}


# The nets that a group's dummies must sit on: those its labels name in
# the top cell, or, for a cell placed in a block, where its own pin of
# that name now lies, since its net carries the block's name there.
def tie_nets(flat, group):
    net = group.get("net", "")
    if not net:
        return set()
    found = set() if group.get("placed") else flat.label_nets(net)
    for pin in group.get("pins", []):
        if not isinstance(pin, dict) or pin.get("name") != net:
            continue
        layer = MAGIC_METALS.get(pin.get("layer"))
        if layer is None or not numbers([pin.get("x"), pin.get("y")], 2):
            raise Failure(f"manifest does not parse: pin entry {pin!r}")
        point = flat.box([pin["x"], pin["y"], pin["x"], pin["y"]], group["offset"]).center()
        found_net = flat.net_at(layer, point)
        if found_net is not None:
            found.add(found_net)
    return found


def check_dummies(flat, group):
    net = group.get("net", "")
    problems = []
    rows = [row for row in group["rows"]
            if int(row.get("left", 0)) > 0 or int(row.get("right", 0)) > 0]
    if not rows:
        return problems
    problems += [missing_layer(layer, "dummies") for layer in flat.missing(DUMMY_LAYERS)]
    gates = flat.layer("GatPoly") & flat.layer("Activ")
    tied = tie_nets(flat, group)

    for row in rows:
        for side in ("left", "right"):
            asked = int(row.get(side, 0))
            boxes = row.get(f"{side}_gates") or []
            present = 0
            for position, values in enumerate(boxes, start=1):
                box = flat.box(values, group["offset"])
                near = [gate for gate in gates.interacting(db.Region(box)).each()
                        if all(abs(a - b) <= TOLERANCE for a, b in zip(
                            (gate.bbox().left, gate.bbox().bottom,
                             gate.bbox().right, gate.bbox().top),
                            (box.left, box.bottom, box.right, box.top)))]
                if not near:
                    continue
                present += 1
                where = f"row {row.get('row')} {side} dummy {position} at {flat.um(box)}"
                if not tied:
                    problems.append(f"{where} is not tied to {net}: no label or pin {net} "
                                    f"on metal")
                elif flat.net_at("GatPoly", box.center()) not in tied:
                    problems.append(f"{where} is not tied to {net}")
            if present < asked:
                problems.append(f"row {row.get('row')} {side} end lacks "
                                f"dummies, asked for {asked}, found {present}")
    return problems


# ---- capacitor dummies -------------------------------------------------

def matching(region, box):
    return [polygon for polygon in region.interacting(db.Region(box)).each()
            if all(abs(a - b) <= TOLERANCE for a, b in zip(
                (polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top),
                (box.left, box.bottom, box.right, box.top)))]


def check_mim_dummies(flat, group):
    net = group.get("net", "")
    boxes = [flat.box(values, group["offset"]) for values in group["units"]]
    if not group.get("edge") and not boxes:
        return []
    problems = [missing_layer(layer, "capacitor dummies") for layer in flat.missing(MIM_DUMMY_LAYERS)]

    # a full ring of units around the array
    columns, rows = group["array"]["columns"], group["array"]["rows"]
    needed = 2 * (columns + rows) + 4
    if len(boxes) != needed:
        problems.append(f"edge dummies: {len(boxes)} recorded, a ring around "
                        f"{columns} by {rows} units needs {needed}")
    if not boxes:
        return problems

    # each recorded unit present and tied
    capacitors = flat.layer("MIM")
    tied = tie_nets(flat, group)
    for position, box in enumerate(boxes, start=1):
        where = f"edge dummy {position} at {flat.um(box)}"
        if not matching(capacitors, box):
            problems.append(f"{where} is missing")
        elif not tied:
            problems.append(f"{where} is not tied to {net}: no label or pin {net} on metal")
        elif flat.net_at("MIM", box.center()) not in tied:
            problems.append(f"{where} is not tied to {net}")

    # every other unit inside the ring
    hull = db.Box()
    for box in boxes:
        hull += box
    unit = boxes[0]
    inner = db.Box(hull.left + unit.width(), hull.bottom + unit.height(),
                   hull.right - unit.width(), hull.top - unit.height())
    outside = [polygon for polygon in capacitors.each()
               if not any(matching(db.Region(polygon), box) for box in boxes)
               and not polygon.bbox().inside(inner)]
    for polygon in outside:
        problems.append(f"capacitor at {flat.um(polygon.bbox())} is not inside the ring of edge dummies")
    return problems


# ---- device counts -----------------------------------------------------

# Gates and MIM capacitors that the manifests account for, level by level.
# A ring draws none of its own.
def requested_devices(manifest):
    gates = capacitors = 0
    for level, _, _ in walk(manifest):
        if level.get("primitive") == "ring":
            continue
        counts = level.get("devices")
        if not isinstance(counts, dict) or not all(
                isinstance(counts.get(key), int) and counts[key] >= 0
                for key in ("gates", "capacitors")):
            raise Failure(f"manifest does not parse: {level.get('cell')} has no device counts")
        gates += counts["gates"]
        capacitors += counts["capacitors"]
    return gates, capacitors


def check_devices(flat, manifest):
    gates, capacitors = requested_devices(manifest)
    drawn_gates = (flat.layer("GatPoly") & flat.layer("Activ")).merged().count()
    drawn_capacitors = flat.layer("MIM").merged().count()
    problems = []
    if drawn_gates != gates:
        problems.append(f"{drawn_gates} gates are drawn where the manifests account for {gates}")
    if drawn_capacitors != capacitors:
        problems.append(f"{drawn_capacitors} MIM capacitors are drawn where the manifests "
                        f"account for {capacitors}")
    return problems


# ---- cells -------------------------------------------------------------

def check_cell(manifest, root):
    path = manifest["gds"]
    if not os.path.isabs(path):
        path = os.path.join(root, path)
    if not os.path.isfile(path):
        raise Failure(f"GDS missing: {manifest['gds']}")
    rings = requested_rings(manifest)
    groups = requested_dummies(manifest)
    flat = Flat(path, manifest["cell"])

    problems = []
    inside = devices(flat)
    if inside.is_empty():
        problems.append("no device found (no gate of GatPoly over Activ, no MIM)")
    problems += check_devices(flat, manifest)
    problems += check_rings(flat, rings, gates_of(flat), flat.layer("MIM"))
    for group in groups:
        if "units" in group:
            problems += check_mim_dummies(flat, group)
        else:
            problems += check_dummies(flat, group)
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Check the rings and dummies of built cells against their manifests.")
    parser.add_argument("manifests", nargs="+", metavar="MANIFEST.json")
    parser.add_argument("--root", default=".",
                        help="folder that relative GDS paths in a manifest start from")
    options = parser.parse_args(arguments)

    passed = failed = 0
    for path in options.manifests:
        name = path
        try:
            manifest = read_manifest(path)
            name = manifest["cell"]
            problems = check_cell(manifest, options.root)
        except Failure as error:
            problems = [str(error)]
        except (KeyError, TypeError, ValueError) as error:
            problems = [f"manifest does not parse as a cell manifest: {error!r}"]
        except RuntimeError as error:
            problems = [f"check could not finish: {error}"]
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {name}: {problem}")
        else:
            passed += 1
            print(f"PASS {name}")
    print(f"layout check: {passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
