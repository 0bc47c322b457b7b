# ----------------------------------------------------------------------
# spice_run.py   Typical-corner ngspice runs of netlisted benches
# ----------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

CORNER  = "tt"
MINUTES = 10


class Failure(Exception):
    pass


def read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError:
        raise Failure(f"{what} missing: {path}") from None


def corner(limits_path):
    """(process, vdd, temp) of the typical corner of the locked table."""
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
    """The deck less its title line and .end."""
    lines = deck_text.splitlines()[1:]
    return [line for line in lines if line.strip().lower() != ".end"]


def without_control(lines):
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            kept.append(line)
    return kept


def element(lines, name):
    """The words of the deck's element NAME, which must stand once."""
    found = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise Failure(f"the deck holds {len(found)} elements {name}, not one")
    return found[0]


# ---- simulation --------------------------------------------------------

def check_output(output, log, stepping=False, fallback=False):
    """Refuse an error, a stopped transient or a failed operating point.
    With stepping, an operating point that gmin stepping missed and source
    stepping found is accepted, as ngspice itself accepts it. With fallback,
    one that both missed and ngspice's transient fallback found is accepted
    too, for a deck that checks its own start."""
    # A transient that stops early prints no error of its own, and a deck
    # whose control block goes on reads its vectors cut short.
    failed = (r"(?i)\berror\b|timestep too small|simulation\(s\) aborted"
              + ("" if fallback else "|source stepping failed")
              + ("" if stepping or fallback else "|gmin stepping failed"))
    for line in output.splitlines():
        if re.search(failed, line):
            raise Failure(f"ngspice reported: {line.strip()}, see {log}")


def simulate(lines, folder, name, stepping=False, fallback=False):
    """ngspice's output of the deck, run single-threaded in its own folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise Failure(f"the kit's .spiceinit is missing: {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"ngspice did not run on {deck}: {error}") from None
    output = done.stdout + done.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if done.returncode != 0:
        raise Failure(f"ngspice exited with {done.returncode}, see {log}")
    check_output(output, log, stepping, fallback)
    return output


def printed(output, name):
    """The one value that ngspice printed as NAME = number."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise Failure(f"no single {name} in the ngspice output")
    try:
        return float(found[0])
    except ValueError:
        raise Failure(f"{name} reads {found[0]}, which is not a number") from None
