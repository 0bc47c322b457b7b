#!/usr/bin/env python3
# ----------------------------------------------------------------------
# klayout_lvs.py   The kit's KLayout LVS deck on every listed cell
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---- kit and limits ----------------------------------------------------
DECK_FOLDER  = "ihp-sg13g2/libs.tech/klayout/tech/lvs"
DECK_SCRIPT  = "run_lvs.py"
DECK_GLOBALS = "rule_decks/globals.lvs"
PENDING_KEY  = "klayout_lvs"
TIMEOUT      = 600
JOBS         = 2

MATCH    = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
ELEMENTS = "mcrdql"


class Failure(Exception):
    pass


def read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise Failure(f"{what} missing: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{what} cannot be read: {path}: {error}") from None


# ---- configuration -----------------------------------------------------

def resolve(root, text):
    path = pathlib.Path(os.path.expandvars(text))
    return path if path.is_absolute() else root / path


def listed_cells(config_path, root):
    try:
        config = tomllib.loads(read(config_path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"configuration does not parse: {config_path}: {error}") from None
    library = config.get("library", {}).get("schematic")
    entries = config.get("cell", [])
    if not isinstance(entries, list) or not entries:
        raise Failure(f"configuration lists no [[cell]]: {config_path}")

    cells = {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise Failure(f"a [[cell]] of {config_path} has no usable name: {entry!r}")
        if name in cells:
            raise Failure(f"cell {name} is listed twice in {config_path}")
        schematic = entry.get("schematic", library)
        if not schematic:
            raise Failure(f"cell {name} has no schematic in {config_path}")
        cells[name] = resolve(root, schematic.replace("{cell}", name))
    return cells


# Rows of other keys belong to signoff or to other checks.
def pending_rows(path):
    rows = {}
    for line in read(path, "pending list").splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        key, _, cell = words[0].partition(":")
        if key == PENDING_KEY:
            rows[cell] = words[1].strip() if len(words) > 1 else ""
    return rows


# ---- deck --------------------------------------------------------------

def find_deck():
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        raise Failure("PDK_ROOT is not set, so the kit's LVS deck cannot be found")
    folder = pathlib.Path(kit) / DECK_FOLDER
    script = folder / DECK_SCRIPT
    if not script.is_file():
        raise Failure(f"the kit's LVS deck is missing: {script}")
    return script, device_prefixes(folder / DECK_GLOBALS)


# The deck reads a device from its element line (M, C, R ...) and only a
# subcircuit call from an X line, so the element letter of every kit
# device is taken from the deck's own table.
def device_prefixes(path):
    found = re.search(r"PREFIX_MAP\s*=\s*\{(.*?)\}", read(path, "the deck's device table"), re.S)
    pairs = re.findall(r"'([^']+)'\s*=>\s*'([A-Za-z])'", found.group(1)) if found else []
    if not pairs:
        raise Failure(f"no PREFIX_MAP of device letters in {path}")
    return {model.lower(): letter.upper() for model, letter in pairs}


# ---- schematic ---------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def reference_netlist(text, cell, prefixes):
    """The schematic with every X call of a kit device turned into its element line."""
    lines = logical_lines(text)
    defined = set()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    if cell.lower() not in defined:
        raise Failure(f"the schematic holds no .subckt {cell}")

    kept, devices = [], 0
    for line in lines:
        words = [word for word in line.split() if word != "/"]
        if not words or words[0][0] in "*.$":
            kept.append(line)
            continue
        letter = words[0][0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1] if len(nodes) > 1 else ""
        if letter == "x" and model.lower() in defined:
            kept.append(line)
            continue
        if letter == "x":
            prefix = prefixes.get(model.lower())
            if prefix is None:
                raise Failure(f"{words[0]} calls {model or 'nothing'}, which is neither a"
                              " .subckt of the schematic nor a device of the kit's deck")
            line = prefix + line.lstrip()[1:]
        elif letter not in ELEMENTS or prefixes.get(model.lower()) != letter.upper():
            raise Failure(f"{words[0]} is no device of the kit's deck ({model or 'no model'})")
        kept.append(line)
        devices += 1
    if devices == 0:
        raise Failure("the schematic holds no device")
    return "\n".join(kept) + "\n"


# ---- mismatch ----------------------------------------------------------

def describe(device):
    if device is None:
        return "nothing"
    definitions = device.device_class().parameter_definitions()
    values = " ".join(f"{item.name}={device.parameter(item.name):g}"
                      for item in definitions if item.is_primary)
    return f"{device.expanded_name()} {device.device_class().name} {values}".strip()


def listing(devices):
    text = ", ".join(describe(device) for device in devices[:3])
    return text + (f" and {len(devices) - 3} more" if len(devices) > 3 else "")


def explain(lvsdb):
    """One phrase on what differs, read back from the deck's lvsdb."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        return f"its lvsdb cannot be read: {error}"
    if lvs.reference is None or not any(True for _ in lvs.reference.each_circuit()):
        return "the schematic side of the lvsdb is empty"

    xref = lvs.xref()
    match = db.NetlistCrossReference.Match
    pairs = list(xref.each_circuit_pair())
    for pair in pairs:
        if pair.status() == match:
            continue
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None:
            name = (layout or schematic).name
            side = "layout" if schematic is None else "schematic"
            return f"circuit {name} is only in the {side}"

        # Unpaired devices say most, since a device that differs leaves
        # every pair around it marked as well.
        devices = list(xref.each_device_pair(pair))
        layout_only = [item.first() for item in devices if item.second() is None]
        schematic_only = [item.second() for item in devices if item.first() is None]
        if layout_only or schematic_only:
            parts = []
            if layout_only:
                parts.append(f"layout only {listing(layout_only)}")
            if schematic_only:
                parts.append(f"schematic only {listing(schematic_only)}")
            return "devices differ, " + ", ".join(parts)
        differing = [item for item in devices if item.status() != match]
        if differing:
            first = differing[0]
            return (f"{len(differing)} device(s) differ, first layout {describe(first.first())}"
                    f" against schematic {describe(first.second())}")
        nets = [item for item in xref.each_net_pair(pair) if item.status() != match]
        return f"{len(nets)} net(s) of {layout.name} differ"

    # Every circuit matched, so the deck's strict port check refused it.
    for pair in pairs:
        if pair.first() is None or pair.second() is None:
            continue
        layout_pins = sorted(pin.name().upper() for pin in pair.first().each_pin())
        schematic_pins = sorted(pin.name().upper() for pin in pair.second().each_pin())
        if layout_pins != schematic_pins:
            return (f"ports differ, layout {' '.join(layout_pins)},"
                    f" schematic {' '.join(schematic_pins)}")
    return "the deck's port check failed"


# ---- one cell ----------------------------------------------------------

def first_error(output):
    for line in output.splitlines():
        if "ERROR" in line:
            message = re.sub(r"^.*?ERROR\s*:?\s*", "", line)
            return re.sub(r"^In \S+: ", "", message).strip()
    return "no message"


def run_cell(cell, schematic, gds, folder, script, prefixes):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if not gds.is_file():
        raise Failure(f"GDS missing: {gds}")
    reference = folder / f"{cell}_reference.spice"
    reference.write_text(reference_netlist(read(schematic, "schematic"), cell, prefixes))

    # Deep mode, because flat mode joins every subcell's labels into the
    # names of the top cell's nets and drops a layout device whose
    # terminals all lie on one net while the schematic keeps it.
    command = [sys.executable, str(script), f"--layout={gds.resolve()}",
               f"--netlist={reference.resolve()}", f"--run_dir={folder.resolve()}",
               f"--topcell={cell}", "--run_mode=deep"]
    environment = dict(os.environ, PDK="ihp-sg13g2", NO_COLOR="1")
    try:
        done = subprocess.run(command, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise Failure(f"the deck ran past {TIMEOUT} s") from None
    except OSError as error:
        raise Failure(f"the deck did not start: {error}") from None
    output = done.stdout + done.stderr
    (folder / "run_lvs.out").write_text(output)
    if done.returncode != 0:
        raise Failure(f"the deck stopped with exit code {done.returncode}: {first_error(output)}")

    # run_lvs.py exits 0 on a mismatch, so the verdict is read from its log.
    log = folder / f"{gds.name.split('.')[0]}.log"
    text = read(log, "the deck's log")
    if MISMATCH in text:
        return False, explain(folder / f"{gds.name.split('.')[0]}.lvsdb")
    if MATCH not in text:
        raise Failure(f"the deck's log gives no verdict: {log}")
    return True, ""


def judge(cell, schematic, gds, folder, deck, rows):
    start = time.monotonic()
    try:
        passed, reason = run_cell(cell, schematic, gds, folder, *deck)
    except Failure as failure:
        passed, reason = False, str(failure)
    except Exception as error:
        passed, reason = False, f"the check broke: {type(error).__name__}: {error}"
    seconds = time.monotonic() - start

    if cell in rows:
        if passed:
            return "FAIL", f"{cell}: passes, so the row {PENDING_KEY}:{cell} must leave the pending list"
        return "PENDING", f"{cell}: {reason}, see its row in the pending list"
    if passed:
        return "PASS", f"{cell} ({seconds:.1f} s)"
    return "FAIL", f"{cell}: {reason}, see {folder}"


# ---- all cells ---------------------------------------------------------

def workers(text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise Failure(f"--jobs {text!r} is not a positive whole number")
    return int(text)


def main():
    parser = argparse.ArgumentParser(description="The kit's KLayout LVS deck on every listed cell")
    parser.add_argument("config", nargs="?", default=str(ROOT / "signoff/pixel_slice.toml"))
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--build", default=os.environ.get("OPHLAY_BUILD", "build"))
    parser.add_argument("--run", default=None)
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--jobs", default=str(JOBS))
    arguments = parser.parse_args()

    root = pathlib.Path(arguments.root)
    build = resolve(root, arguments.build)
    run = resolve(root, arguments.run) if arguments.run else build / "klayout_lvs"
    try:
        jobs = workers(arguments.jobs)
        cells = listed_cells(arguments.config, root)
        rows = pending_rows(arguments.pending)
        deck = find_deck()
    except Failure as failure:
        print(f"klayout lvs: FAIL {failure}")
        return 1

    shutil.rmtree(run, ignore_errors=True)
    counts = {"PASS": 0, "FAIL": 0, "PENDING": 0}
    print(f"klayout lvs: {len(cells)} cells, {jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(judge, cell, schematic, build / "gds" / f"{cell}.gds",
                               run / cell, deck, rows)
                   for cell, schematic in cells.items()]
        for future in futures:
            verdict, text = future.result()
            counts[verdict] += 1
            print(f"klayout lvs: {verdict} {text}", flush=True)

    for cell in sorted(set(rows) - set(cells)):
        counts["FAIL"] += 1
        print(f"klayout lvs: FAIL {cell}: the row {PENDING_KEY}:{cell} names no listed cell")

    print(f"klayout lvs: {counts['PASS']} passed, {counts['FAIL']} failed, {counts['PENDING']} pending")
    return 1 if counts["FAIL"] else 0


if __name__ == "__main__":
    sys.exit(main())
