#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rout_check.py   Bench output resistance against a small-signal run
# ----------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---- limits ------------------------------------------------------------
# The DC figure is a chord from vlow to vhigh and the AC figure a slope at
# vmid, so they differ by the bow of the output curve. A factor of two or a
# swapped sign falls well outside the band.
RATIO_LOW  = 0.80
RATIO_HIGH = 1.20
FREQUENCY  = 1.0
CORNER     = "tt"


class Failure(Exception):
    pass


def read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError:
        raise Failure(f"{what} missing: {path}") from None


def corner(limits_path):
    try:
        limits = tomllib.loads(read(limits_path, "limits"))
    except tomllib.TOMLDecodeError:
        raise Failure(f"limits do not parse: {limits_path}") from None
    for entry in limits.get("corner", []):
        if entry.get("name") == CORNER:
            if not all(key in entry for key in ("process", "vdd", "temp")):
                raise Failure(f"corner {CORNER} of {limits_path} lacks its process, vdd or temp")
            return entry["process"], entry["vdd"], entry["temp"]
    raise Failure(f"no corner {CORNER} in {limits_path}")


# ---- decks -------------------------------------------------------------

def header(title, limits_path, params_path):
    process, vdd, temp = corner(limits_path)
    read(params_path, "parameters")
    return [
        f"* {title}",
        f".lib cornerMOShv.lib mos_{process}",
        ".lib cornerCAP.lib cap_typ",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {pathlib.Path(params_path).resolve()}",
    ]


def body(deck_text):
    lines = deck_text.splitlines()[1:]
    return [line for line in lines if line.strip().lower() != ".end"]


def small_signal(lines):
    """The bench with its swept source held at vmid and driven by 1 V of AC."""
    sweep = [line for line in lines if re.match(r"(?i)\s*\.dc\s", line)]
    if len(sweep) != 1:
        raise Failure(f"the deck holds {len(sweep)} .dc lines, not one")
    source = sweep[0].split()[1]
    kept, found = [], False
    for line in lines:
        words = line.split()
        if re.match(r"(?i)\s*\.(dc|meas\w*)\s", line):
            continue
        if words and words[0].lower() == source.lower():
            if len(words) < 3:
                raise Failure(f"the swept source {source} has no nodes")
            line = f"{words[0]} {words[1]} {words[2]} dc {{vmid}} ac 1"
            found = True
        kept.append(line)
    if not found:
        raise Failure(f"the swept source {source} is not in the deck")
    # The source's current flows into its positive node, so a sink that
    # draws more as OUT rises gives a negative real part.
    return kept + [
        ".control",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let rout_ac_gohm = -1 / real(i({source})) / 1e9",
        "print rout_ac_gohm",
        "quit",
        ".endc",
    ]


# ---- simulation --------------------------------------------------------

def simulate(lines, folder, name, figure):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise Failure(f"the kit's .spiceinit is missing: {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"ngspice did not run on {deck}: {error}") from None
    output = done.stdout + done.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if done.returncode != 0:
        raise Failure(f"ngspice exited with {done.returncode}, see {log}")
    for line in output.splitlines():
        if re.search(r"(?i)\berror\b", line):
            raise Failure(f"ngspice reported: {line.strip()}")
    found = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise Failure(f"no single {figure} figure in the ngspice output, see {log}")
    try:
        return float(found[0])
    except ValueError:
        raise Failure(f"{figure} reads {found[0]}, which is not a number") from None


# ---- comparison --------------------------------------------------------

def check(deck_path, params_path, limits_path, run_folder):
    lines = body(read(deck_path, "deck"))
    top = header(f"rout_check dc of {deck_path}", limits_path, params_path)
    ac_lines = small_signal(lines)
    dc = simulate(top + lines, run_folder, "dc", "rout_gohm")
    top[0] = f"* rout_check ac of {deck_path}"
    ac = simulate(top + ac_lines, run_folder, "ac", "rout_ac_gohm")
    if ac <= 0:
        raise Failure(f"the small-signal run reads {ac:.4g} GOhm at vmid, so the device sources current")
    ratio = dc / ac
    verdict = "PASS" if RATIO_LOW <= ratio <= RATIO_HIGH else "FAIL"
    line = (f"rout check: {verdict} {CORNER} dc {dc:.2f} GOhm from vlow to vhigh, "
            f"ac {ac:.2f} GOhm at vmid, ratio {ratio:.3f}, band {RATIO_LOW:.2f} to {RATIO_HIGH:.2f}")
    return verdict == "PASS", line


def main():
    parser = argparse.ArgumentParser(description="Bench output resistance against a small-signal run")
    parser.add_argument("deck", nargs="?", default=str(ROOT / "build/benches/dis_dc.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/pixel_slice.limits.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/rout_check"))
    arguments = parser.parse_args()
    try:
        passed, line = check(arguments.deck, arguments.params, arguments.limits, pathlib.Path(arguments.run))
    except Failure as failure:
        print(f"rout check: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
