#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mc.py   Mantissa comparator offset over fixed-seed mismatch samples
# ----------------------------------------------------------------------

import argparse
import math
import multiprocessing
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_figures  # noqa: E402
import bdi_figures  # noqa: E402

CELL          = "mant_comp"
FIGURE        = "offset.vos_mv"
FIGURES       = ("vos_mv", "lag_mv")
LEAST_SAMPLES = 2
JOBS          = 2


# ---- configuration -----------------------------------------------------

def load(path, what):
    try:
        return tomllib.loads(spice_run.read(path, what))
    except tomllib.TOMLDecodeError:
        raise Failure(f"{what} do not parse: {path}") from None


def condition(limits_path):
    """(process, temp, vdd) of the mismatch row of FIGURE: the typical
    corner's process and temperature at the row's own supply."""
    process, vdd, temp = spice_run.corner(limits_path)
    rows = [row for row in load(limits_path, "limits").get("spec", []) if row.get("figure") == FIGURE]
    if len(rows) != 1:
        raise Failure(f"{limits_path} holds {len(rows)} rows of {FIGURE}, not one")
    supply = rows[0].get("at", {}).get("vdd", vdd)
    if not isinstance(supply, (int, float)) or supply <= 0:
        raise Failure(f"the row of {FIGURE} sets no usable vdd")
    return f"{process}_mismatch", temp, supply


def cell_netlist(config_path, build, schematic=False):
    """(path, kind) of the netlist to characterise: the extracted cell once
    it has a layout, else its schematic, or the schematic when asked."""
    config = load(config_path, "configuration")
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1:
        raise Failure(f"{config_path} lists {len(cells)} cells {CELL}, not one")
    if schematic or cells[0].get("layout", None) == "":
        path = ROOT / cells[0].get("schematic", "")
        return path, "schematic"
    extracted = ROOT / build / "extracted" / f"{CELL}.spice"
    done = subprocess.run(["signoff", "extract", str(config_path), CELL], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    if done.returncode != 0 or not extracted.is_file():
        raise Failure(f"signoff extract of {CELL} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return extracted, "extracted"


# ---- decks -------------------------------------------------------------

def subcircuit(text):
    """The cell's lines, with every kit MOSFET written as the subcircuit
    instance that the kit's models define."""
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\b", text):
        raise Failure(f"the netlist holds no .subckt {CELL}")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and any(word.startswith("sg13_hv_") for word in words):
            line = "X" + line
        lines.append(line)
    return lines


def bench_body(deck_text):
    """The deck less its title, .end and its own copies of subcircuits."""
    kept, inside = [], False
    for line in spice_run.body(deck_text):
        word = line.strip().lower().split()[:1]
        if word == [".subckt"]:
            inside = True
        elif word == [".ends"]:
            inside = False
        elif not inside:
            kept.append(line)
    return kept


# The bench's own DC sweep, which gives the ramp's lag, runs only where it
# is read: here and in the offset check.
SWEEP_OFF = ".csparam dc_sweep = 0"
SWEEP_ON  = ".csparam dc_sweep = 1"


def with_sweep(lines):
    """The deck with its own DC sweep turned on."""
    found = [index for index, line in enumerate(lines) if line.strip() == SWEEP_OFF]
    if len(found) != 1:
        raise Failure(f"the deck holds {len(found)} lines '{SWEEP_OFF}', not one")
    return lines[:found[0]] + [SWEEP_ON] + lines[found[0] + 1:]


def sample_deck(seed, library, temp, vdd, params_path, cell_path, body):
    return [
        f"* offset sample {seed}",
        f".lib cornerMOShv.lib mos_{library}",
        ".lib cornerCAP.lib cap_typ",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".option seed={seed}",
        f".include {pathlib.Path(params_path).resolve()}",
        f".include {pathlib.Path(cell_path).resolve()}",
    ] + body


# ---- samples -----------------------------------------------------------
# While RESET holds the comparator off, the sources of its bias devices and
# its tail float, and ngspice finds the first operating point of a trial by
# source stepping after gmin stepping has failed. Such runs are accepted.

def run_sample(job):
    seed, lines, folder = job
    shutil.rmtree(folder, ignore_errors=True)
    try:
        spice_run.simulate(lines, folder, "offset", stepping=True)
        figures = comparator_figures.offset_figures(pathlib.Path(folder))
    except (Failure, bdi_figures.Failure) as failure:
        return seed, None, str(failure)
    absent = [name for name in FIGURES if name not in figures]
    if absent:
        return seed, None, f"the bench's figures hold no {', '.join(absent)}"
    return seed, figures, ""


# ---- statistics --------------------------------------------------------

def workers(text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise Failure(f"--jobs {text!r} is not a positive whole number")
    return int(text)


def statistics(values):
    """(mean, sigma, least, greatest), sigma with n - 1."""
    if len(values) < LEAST_SAMPLES:
        raise Failure(f"{len(values)} values, fewer than the {LEAST_SAMPLES} that a sigma needs")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise Failure("a value is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


# ---- report ------------------------------------------------------------

# Read before anything is written, so that the run's own files do not
# mark the tree as changed.
def commit(root):
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    if done.returncode != 0 or status.returncode != 0:
        return "an unknown commit"
    return done.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def histogram(values, path, title, cache):
    os.environ.setdefault("MPLCONFIGDIR", str(cache))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(values, bins=20, color="0.55", edgecolor="black")
    axes.set_xlabel("vos_mv, ramp trip point minus VLOW (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(path, image, stamp, count, library, temp, vdd, netlist, kind, rows, failed, command):
    lines = [
        "Mantissa comparator offset over mismatch samples",
        "================================================",
        "",
        f"``{command}`` ran the ``offset`` bench on the {kind} netlist of",
        f"``{CELL}`` (``{netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist}``)",
        f"at commit {stamp}, with the kit's ``mos_{library}`` models at",
        f"{temp} C and {vdd} V, one ngspice run and one folder a sample, seeds 1 to {count}.",
        "",
    ]
    if failed:
        lines += [f"{len(failed)} of {count} samples failed, seeds "
                  f"{', '.join(str(seed) for seed, _ in failed)}.", ""]
    lines += [
        f"The figures of the {count - len(failed)} samples that ran are listed below.",
        "",
        "==========  ==========  ==========  ==========  ==========",
        "Figure      Mean (mV)   Sigma (mV)  Least (mV)  Most (mV)",
        "==========  ==========  ==========  ==========  ==========",
    ]
    for name, (mean, sigma, least, most) in rows:
        lines.append(f"{name:<10}  {mean:>10.3f}  {sigma:>10.3f}  {least:>10.3f}  {most:>10.3f}")
    lines += [
        "==========  ==========  ==========  ==========  ==========",
        "",
        f".. image:: {image.name}",
        "",
    ]
    path.write_text("\n".join(lines))


# ---- command -----------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Mantissa comparator offset over mismatch samples")
    parser.add_argument("config", nargs="?", default=str(ROOT / "signoff/pixel_slice.toml"))
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--deck", default=str(ROOT / "build/benches/offset.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--build", default="build")
    parser.add_argument("--run", default=str(ROOT / "build/mc"), help="sample folders, report and histogram")
    parser.add_argument("--jobs", default=str(JOBS))
    parser.add_argument("--netlist", default="", help="a cell netlist to run instead of the configured one")
    arguments = parser.parse_args()

    stamp = commit(ROOT)
    config = pathlib.Path(arguments.config)
    block = config.stem
    command = f"make mc BLOCK={block} N={arguments.samples}"
    try:
        jobs = workers(arguments.jobs)
        if arguments.samples < LEAST_SAMPLES:
            raise Failure(f"N = {arguments.samples} is below the {LEAST_SAMPLES} samples that a sigma needs")
        library, temp, vdd = condition(config.with_suffix(".limits.toml"))
        if arguments.netlist:
            netlist, kind = pathlib.Path(arguments.netlist).resolve(), "given"
        else:
            netlist, kind = cell_netlist(config, arguments.build)
        cell = subcircuit(spice_run.read(netlist, f"{kind} netlist"))
        body = with_sweep(bench_body(spice_run.read(arguments.deck, "offset deck")))
        spice_run.read(arguments.params, "parameters")
    except Failure as failure:
        print(f"mc: FAIL {failure}")
        return 1

    # An earlier report is removed first, so that a run that stops leaves
    # none to be copied to doc/.
    run = pathlib.Path(arguments.run)
    run.mkdir(parents=True, exist_ok=True)
    document = run / f"mc_{block}.rst"
    image = run / f"mc_{block}.png"
    for path in (document, image):
        path.unlink(missing_ok=True)

    (run / f"{CELL}.spice").write_text("\n".join(cell) + "\n")
    samples = [(seed, sample_deck(seed, library, temp, vdd, arguments.params, run / f"{CELL}.spice", body),
                str(run / f"sample_{seed:03d}")) for seed in range(1, arguments.samples + 1)]
    processes = min(jobs, len(samples))
    print(f"mc: {len(samples)} samples in {run}, {processes} at a time", flush=True)
    with multiprocessing.Pool(processes) as pool:
        results = sorted(pool.imap_unordered(run_sample, samples))

    failed = [(seed, reason) for seed, figures, reason in results if figures is None]
    good = [figures for _, figures, _ in results if figures is not None]
    for seed, reason in failed:
        print(f"mc: sample {seed} failed: {reason}")
    try:
        rows = [(name, statistics([figures[name] for figures in good])) for name in FIGURES]
    except Failure as failure:
        print(f"mc: FAIL {failure}")
        return 1

    sigma = rows[0][1][1]
    histogram([figures[FIGURES[0]] for figures in good], image,
              f"{CELL} offset, {len(good)} samples, {temp} C, {vdd} V: sigma {sigma:.3f} mV", run)
    report(document, image, stamp, arguments.samples, library, temp, vdd, netlist, kind, rows, failed, command)

    verdict = "FAIL" if failed else "PASS"
    summary = "; ".join(f"{name} mean {mean:.3f}, sigma {sigma:.3f}, least {least:.3f}, greatest {most:.3f}"
                        for name, (mean, sigma, least, most) in rows)
    print(f"mc: {verdict} {len(good)} of {arguments.samples} samples on the {kind} netlist, {summary}; "
          f"report {document}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
