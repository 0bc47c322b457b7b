#!/usr/bin/env python3
# ----------------------------------------------------------------------
# transfer_plot.py   Mantissa against input current, for the datasheet
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

SWEPT = (0, 1, 10)


class Failure(Exception):
    pass


def readings(path):
    """(current, exponent, mantissa) of every frame the bench wrote."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError:
        raise Failure(f"readings missing: {path}") from None
    if not lines or lines[0].split() != ["current", "exponent", "mantissa", "vin_end"]:
        raise Failure(f"{path} does not begin with the transfer bench's header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            current, exponent, mantissa = float(words[0]), int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise Failure(f"{path} line {number} cannot be read") from None
        rows.append((current, exponent, mantissa))
    if not any(exponent in SWEPT for _, exponent, _ in rows):
        raise Failure(f"{path} holds no frame of a swept exponent")
    return rows


def plot(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, len(SWEPT), figsize=(10, 3.4))
    for axis, exponent in zip(axes, SWEPT):
        for corner, rows in runs:
            chosen = sorted((current, mantissa) for current, read, mantissa in rows if read == exponent)
            scale = 1e6 if exponent < 5 else 1e9
            axis.plot([current * scale for current, _ in chosen], [mantissa for _, mantissa in chosen],
                      marker="o", markersize=3, label=corner)
        axis.set_title(f"k = {exponent}")
        axis.set_xlabel("input current (uA)" if exponent < 5 else "input current (nA)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("mantissa (counts)")
    axes[-1].legend()
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Mantissa against input current")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, a transfer run folder a corner")
    parser.add_argument("output")
    arguments = parser.parse_args(arguments)
    try:
        runs = []
        for run in arguments.runs:
            corner, separator, folder = run.partition("=")
            if not separator or not corner:
                raise Failure(f"{run!r} is not CORNER=FOLDER")
            runs.append((corner, readings(pathlib.Path(folder) / "transfer_readings.dat")))
        plot(runs, arguments.output)
    except Failure as failure:
        print(f"transfer plot: FAIL {failure}")
        return 1
    print(f"transfer plot: {arguments.output}, {len(runs)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
