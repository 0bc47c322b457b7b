#!/usr/bin/env python3
# ----------------------------------------------------------------------
# track_check.py   Follower tracking error against a hand value
# ----------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bdi_figures  # noqa: E402
import follower_figures  # noqa: E402

# ---- limits ------------------------------------------------------------
# The hand value is the sample's offset with the load removed, less the
# load current times the closed-loop output resistance. A factor of two or
# a swapped sign in the bench's error misses the band by far. The
# small-signal output resistance gives under half of the load's own share,
# so the check holds only where the offset is most of the error.
BAND     = 0.30
SAME_MV  = 0.01
SEED     = 3
RAIL_GAP = 0.2

# ---- deck --------------------------------------------------------------
DEVICE  = "xdut"
LOAD    = "Rload"
INPUT   = "Vin"
OUTPUTS = (("xmpo", "nsg13_hv_pmos"), ("xmno", "nsg13_hv_nmos"))


def mismatch_header(title, limits_path, params_path, seed):
    top = spice_run.header(title, limits_path, params_path)
    process = top[1].split()[-1]
    top[1] = f".lib cornerMOShv.lib {process}_mismatch"
    return top + [f".option seed={seed}"]


def opened_loop(lines, level):
    """The deck with a probe between the output and the inverting input,
    and a control that reads, at the input level, the error and load
    current with the load, the output devices' g_ds, the loop gain at
    1 mHz and the error with the load removed."""
    words = spice_run.element(lines, DEVICE)
    spice_run.element(lines, LOAD)
    spice_run.element(lines, INPUT)
    if len(words) < 4 or words[2] != words[3]:
        raise Failure(f"{DEVICE} does not tie its inverting input to its output")
    output = words[3]
    kept = []
    for line in spice_run.without_control(lines):
        if line.split()[:1] and line.split()[0].lower() == DEVICE:
            line = " ".join(words[:2] + ["track_fb"] + words[3:])
        kept.append(line)
    # Each analysis opens a plot of its own, so every read is printed in
    # the plot that holds it.
    control = [
        f"Vprobe {output} track_fb dc 0 ac 1",
        f"Iprobe 0 {output} dc 0 ac 0",
        ".control",
        "set numdgt = 12",
        f"alter @{INPUT.lower()}[dc] = {level!r}",
        "op",
        f"let error_loaded = v({output}) - v({words[1]})",
        f"let load_current = @{LOAD.lower()}[i]",
        f"let load_ohm = @{LOAD.lower()}[resistance]",
    ]
    for index, (name, model) in enumerate(OUTPUTS):
        control.append(f"let gds_{index} = @n.{DEVICE}.{name}.{model}[gds]")
    control += [f"print {name}" for name in ("error_loaded", "load_current", "load_ohm", "gds_0", "gds_1")]
    control += [
        "ac lin 1 1m 1m",
        f"let va_re = real(v({output}))",
        f"let va_im = imag(v({output}))",
        "let vg_re = real(v(track_fb))",
        "let vg_im = imag(v(track_fb))",
        "print va_re va_im vg_re vg_im",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac lin 1 1m 1m",
        "let ip_re = real(i(vprobe))",
        "let ip_im = imag(i(vprobe))",
        "print ip_re ip_im",
        f"alter @{LOAD.lower()}[resistance] = 1e15",
        "op",
        f"let error_open = v({output}) - v({words[1]})",
        "print error_open",
        ".endc",
    ]
    names = ["error_loaded", "load_current", "load_ohm", "gds_0", "gds_1", "va_re", "va_im",
             "vg_re", "vg_im", "ip_re", "ip_im", "error_open"]
    return kept + control, names


def hand_error(figures):
    """(error in V, loop gain, closed-loop resistance) from the reads of
    opened_loop: the open-load error less the load current times the
    output resistance, with the load, over one plus the loop gain."""
    loop = bdi_figures.tian(complex(figures["va_re"], figures["va_im"]),
                            complex(figures["vg_re"], figures["vg_im"]),
                            complex(figures["ip_re"], figures["ip_im"]))
    if abs(loop.imag) > 0.01 * abs(loop.real) or loop.real <= 0:
        raise Failure(f"the loop gain at 1 mHz reads {loop:.4g}, not a positive real gain")
    conductance = figures["gds_0"] + figures["gds_1"]
    if conductance <= 0 or figures["load_ohm"] <= 0:
        raise Failure("the output conductance or the load is not positive")
    resistance = 1 / (conductance + 1 / figures["load_ohm"])
    closed = resistance / (1 + loop.real)
    return figures["error_open"] - figures["load_current"] * closed, loop.real, closed


def judge(bench, hand):
    """(passed, text) of the bench's signed error against the hand value,
    both in V."""
    if hand == 0:
        raise Failure("the hand value is exactly zero, so no ratio can be taken")
    ratio = bench / hand
    passed = abs(ratio - 1) <= BAND
    return passed, (f"{'PASS' if passed else 'FAIL'} bench {bench * 1e3:+.4f} mV, hand {hand * 1e3:+.4f} mV, "
                    f"ratio {ratio:.3f}, band {1 - BAND:.2f} to {1 + BAND:.2f}")


def bench_error(folder, level):
    """The bench's signed error at the sweep point of the input level."""
    figures = follower_figures.dc_figures(folder)
    rows = bdi_figures.read_table(folder / "follower_dc.dat", ["vin_dc", "out_dc"])
    near = [row for row in rows if abs(row["vin_dc"] - level) <= 1e-6]
    if len(near) != 1:
        raise Failure(f"the sweep holds {len(near)} points at {level:.4f} V, not one")
    return near[0]["out_dc"] - near[0]["vin_dc"], figures


def check(deck_path, params_path, limits_path, run_folder, seed=SEED):
    lines = spice_run.body(spice_run.read(deck_path, "deck"))
    process, vdd, temp = spice_run.corner(limits_path)
    level = vdd - RAIL_GAP
    opened, names = opened_loop(lines, level)

    # the bench's own sweep
    top = mismatch_header(f"track_check sweep of {deck_path}", limits_path, params_path, seed)
    folder = run_folder / "sweep"
    spice_run.simulate(top + lines, folder, "sweep")
    bench, figures = bench_error(folder, level)

    # offset, load current and loop gain
    top = mismatch_header(f"track_check loop of {deck_path}", limits_path, params_path, seed)
    output = spice_run.simulate(top + opened, run_folder / "loop", "loop")
    reads = {name: spice_run.printed(output, name) for name in names}
    if abs(reads["error_loaded"] - bench) > SAME_MV * 1e-3:
        raise Failure(f"the operating point reads {reads['error_loaded'] * 1e3:.4f} mV and the sweep "
                      f"{bench * 1e3:.4f} mV at {level:.3f} V, so the two runs did not hold the same devices")
    hand, loop, closed = hand_error(reads)
    passed, text = judge(bench, hand)
    verdict, text = text.split(" ", 1)
    return passed, (f"track check: {verdict} {process} {vdd:g} V seed {seed} input {level:.3f} V, {text}; "
                    f"offset {reads['error_open'] * 1e3:+.4f} mV with the load removed, load current "
                    f"{reads['load_current'] * 1e6:.2f} uA, loop gain {20 * math.log10(loop):.1f} dB, "
                    f"closed-loop output {closed:.4g} Ohm; track_err_mv {figures['track_err_mv']:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Follower tracking error against a hand value")
    parser.add_argument("deck", nargs="?", default=str(ROOT / "build/benches/follower_dc.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/pixel_slice.limits.toml"))
    parser.add_argument("--run", default=str(ROOT / "build/track_check"))
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args()
    try:
        passed, line = check(arguments.deck, arguments.params, arguments.limits, pathlib.Path(arguments.run),
                             arguments.seed)
    except (Failure, bdi_figures.Failure) as failure:
        print(f"track check: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
