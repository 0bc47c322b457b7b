#!/usr/bin/env python3
# ----------------------------------------------------------------------
# offset_check.py   Offset search against a DC sweep, and recovery
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

import mc
import spice_run
from spice_run import Failure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comparator_figures  # noqa: E402
import bdi_figures  # noqa: E402

# ---- limits ------------------------------------------------------------
# Both methods are taken as the sample minus the nominal run, which removes
# the ramp's lag. The lag moves with the bias currents of each sample by
# about a tenth of a millivolt, inside the band, while a swapped sign or a
# factor of two in the search moves the difference by the whole offset.
BAND_MV = 0.2
SAME_MV = 0.01
SEED    = 1
STEP_V  = 10e-6
SPAN_V  = 0.03
FORCE   = "Rforce"
PAIR    = "xmma"
LOAD    = "xmml2"

# ---- recovery ----------------------------------------------------------
# The bench's ramp starts 200 mV above VLOW. A discharge starts between
# V_mid and V_high plus the exponent comparator's margin, and must trip at
# the same level to within one LSB of the mantissa.
STARTS = {"bench": "vlow + 0.2", "V_mid": "vmid", "V_high + 24 mV": "vhigh + 0.024"}
BOTTOM = "vlow - 0.03"

def plain_sweep(lines, gm=False):
    """The deck with its control replaced by a DC sweep of VINT, DIS held
    high, and the crossing of TRIP through half the supply. With gm, the
    input and load devices' g_m at that point follow, by schematic name."""
    spice_run.element(lines, FORCE)
    spice_run.element(lines, "Vint")
    kept = [line for line in spice_run.without_control(lines) if line.split()[:1] != ["Vint"]]
    control = [
        "Vint VINT VSS dc {vlow}",
        ".csparam reference = {vlow}",
        ".csparam threshold = {vdd / 2}",
        ".control",
        f"alter {FORCE.lower()} = 1",
        f"let top = reference + {SPAN_V}",
        f"let bottom = reference - {SPAN_V}",
        f"dc vint $&top $&bottom -{STEP_V}",
        "meas dc crossing when v(xdut.trip)=$&threshold",
        "let dc_trip_v = crossing",
        "print dc_trip_v",
    ]
    if gm:
        control += [
            "alter vint = $&crossing",
            "op",
            f"let gm_pair_us = @n.xdut.{PAIR}.nsg13_hv_pmos[gm] * 1e6",
            f"let gm_load_us = @n.xdut.{LOAD}.nsg13_hv_nmos[gm] * 1e6",
            "print gm_pair_us",
            "print gm_load_us",
        ]
    return kept + control + [".endc"]


def recovery_ramp(lines, start):
    """The deck with one ramp at the discharge slope from start, and the
    level of VINT where DIS falls."""
    spice_run.element(lines, "Vint")
    kept = [line for line in spice_run.without_control(lines) if line.split()[:1] != ["Vint"]]
    stop = f"2u + (({start}) - ({BOTTOM})) / (idis / cint)"
    return kept + [
        f"Vint VINT VSS pwl(0 {{{start}}} 2u {{{start}}} {{{stop}}} {{{BOTTOM}}})",
        ".csparam threshold = {vdd / 2}",
        f".csparam ramp_stop = {{{stop}}}",
        ".csparam lsb = {vsw / 512}",
        ".control",
        "tran 5n $&ramp_stop 0 5n",
        "meas tran fall when v(dis)=$&threshold fall=1",
        "meas tran level find v(vint) at=fall",
        "let trip_v = level",
        "let lsb_v = lsb",
        "print trip_v",
        "print lsb_v",
        ".endc",
    ]


def recovery_judge(trips, lsb):
    """(passed, text) of the ramp trip points from each start, in V, held
    to the bench's own start."""
    if "bench" not in trips or len(trips) < 2:
        raise Failure("the recovery runs need the bench's start and at least one other")
    if not lsb > 0:
        raise Failure(f"one LSB reads {lsb}, which is not positive")
    worst = max(abs(trip - trips["bench"]) for trip in trips.values())
    passed = worst <= lsb
    levels = ", ".join(f"{trip * 1e3:.3f} mV from {name}" for name, trip in trips.items())
    return passed, (f"{'PASS' if passed else 'FAIL'} ramp trip {levels}, largest difference "
                    f"{worst * 1e3:.3f} mV, band one LSB ({lsb * 1e3:.3f} mV)")


def same_sample(sweep, own):
    """The sweep must find the bench's own DC trip point, or it ran other
    devices than the search."""
    for run in ("nominal", "sample"):
        if abs(sweep[run] - own[run]) > SAME_MV:
            raise Failure(f"the {run} DC sweep reads {sweep[run]:.4f} mV and the bench's own DC trip "
                          f"{own[run]:.4f} mV, so the two runs did not hold the same devices")


def judge(search, sweep):
    """(passed, text) of the two methods, each a dict of the nominal run
    and the sample in mV."""
    search_shift = search["sample"] - search["nominal"]
    sweep_shift = sweep["sample"] - sweep["nominal"]
    difference = search_shift - sweep_shift
    passed = abs(difference) <= BAND_MV
    return passed, (
        f"{'PASS' if passed else 'FAIL'} search {search['sample']:.3f} mV against nominal "
        f"{search['nominal']:.3f} mV ({search_shift:+.3f} mV), DC sweep {sweep['sample']:.3f} mV against "
        f"{sweep['nominal']:.3f} mV ({sweep_shift:+.3f} mV), difference {difference:+.3f} mV, band {BAND_MV:g} mV")


def prepare(config, deck_path, params_path, run_folder, schematic=False):
    """The condition, the cell netlist written into the run folder and the
    bench's body, shared by both parts of the check."""
    library, temp, vdd = mc.condition(config.with_suffix(".limits.toml"))
    netlist, kind = mc.cell_netlist(config, "build", schematic)
    spice_run.read(params_path, "parameters")
    run_folder.mkdir(parents=True, exist_ok=True)
    cell_path = run_folder / f"{mc.CELL}.spice"
    cell_path.write_text("\n".join(mc.subcircuit(spice_run.read(netlist, f"{kind} netlist"))) + "\n")
    body = mc.bench_body(spice_run.read(deck_path, "offset deck"))
    return {"library": library, "temp": temp, "vdd": vdd, "kind": kind, "cell": cell_path, "body": body,
            "params": params_path, "run": run_folder}


def search_against_sweep(setup, seed=SEED):
    """(passed, line) of the bench's search against a plain DC sweep, each
    as the sample minus the nominal run."""
    library, body, kind = setup["library"], setup["body"], setup["kind"]
    search, sweep, own, gm = {}, {}, {}, ""
    for run, models, number in (("nominal", library.replace("_mismatch", ""), 1), ("sample", library, seed)):
        top = mc.sample_deck(number, models, setup["temp"], setup["vdd"], setup["params"], setup["cell"], [])
        top[0] = f"* offset_check {run} search"
        folder = setup["run"] / f"{run}_search"
        spice_run.simulate(top + mc.with_sweep(body), folder, "search", stepping=True)
        figures = comparator_figures.offset_figures(folder)
        search[run], own[run] = figures["vos_mv"], figures["dc_vos_mv"]

        top[0] = f"* offset_check {run} DC sweep"
        reads_gm = run == "nominal" and kind == "schematic"
        output = spice_run.simulate(top + plain_sweep(body, reads_gm), setup["run"] / f"{run}_sweep", "sweep",
                                     stepping=True)
        if reads_gm:
            gm = (f"; nominal g_m {spice_run.printed(output, 'gm_pair_us'):.3f} uS of the pair side and "
                  f"{spice_run.printed(output, 'gm_load_us'):.3f} uS of the load")
        reference = comparator_figures.single(folder / "offset_setup.dat", ["v_low", "slope", "v_dd"])["v_low"]
        sweep[run] = (spice_run.printed(output, "dc_trip_v") - reference) * 1e3

    same_sample(sweep, own)
    passed, text = judge(search, sweep)
    verdict, text = text.split(" ", 1)
    return passed, (f"offset check: {verdict} {spice_run.CORNER} {setup['vdd']:g} V seed {seed} "
                    f"on the {kind} netlist, {text}{gm}")


def recovery(setup):
    """(passed, line) of the nominal ramp's trip point from three starts."""
    trips, lsb = {}, 0.0
    models = setup["library"].replace("_mismatch", "")
    for index, (name, start) in enumerate(STARTS.items()):
        top = mc.sample_deck(1, models, setup["temp"], setup["vdd"], setup["params"], setup["cell"], [])
        top[0] = f"* offset_check ramp from {name}"
        output = spice_run.simulate(top + recovery_ramp(setup["body"], start), setup["run"] / f"ramp_{index}",
                                     "ramp", stepping=True)
        trips[name] = spice_run.printed(output, "trip_v")
        lsb = spice_run.printed(output, "lsb_v")
    recovered, text = recovery_judge(trips, lsb)
    verdict, text = text.split(" ", 1)
    return recovered, f"recovery check: {verdict} {spice_run.CORNER} {setup['vdd']:g} V, {text}"


def check(config, deck_path, params_path, run_folder, seed=SEED, schematic=False):
    setup = prepare(config, deck_path, params_path, run_folder, schematic)
    passed, compared = search_against_sweep(setup, seed)
    recovered, ramps = recovery(setup)
    return passed and recovered, f"{compared}\n{ramps}"


def main():
    parser = argparse.ArgumentParser(description="Offset search against a plain DC sweep")
    parser.add_argument("config", nargs="?", default=str(ROOT / "signoff/pixel_slice.toml"))
    parser.add_argument("--deck", default=str(ROOT / "build/benches/offset.spice"))
    parser.add_argument("--params", default=str(ROOT / "benches/params.spice"))
    parser.add_argument("--run", default=str(ROOT / "build/offset_check"))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--schematic", action="store_true",
                        help="run the schematic netlist, which also reads the g_m of the pair and loads")
    arguments = parser.parse_args()
    try:
        passed, line = check(pathlib.Path(arguments.config), arguments.deck, arguments.params,
                             pathlib.Path(arguments.run), arguments.seed, arguments.schematic)
    except (Failure, bdi_figures.Failure) as failure:
        print(f"offset check: FAIL {failure}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
