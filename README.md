# ophlay

ophlay is a Tcl library of layout primitives for thick-oxide analog design in
IHP SG13G2, driven from Magic. Each primitive draws one cell, its transistors
from the kit's own device generators, writes a netlist for netgen and a manifest
of the rings and dummies that were asked for, and returns the cell's name so
that a later call can wrap or place it.

```tcl
package require ophlay
ophlay::mirror -dev sg13_hv_nmos -w 2 -l 2 -ratio 1:4 -dummies 1 -ring psub
set cell [ophlay::mirror -dev sg13_hv_pmos -w 8 -l 1 -ratio 1:1 -dummies 1]
ophlay::ring -type ntap -around $cell
ophlay::pair -dev sg13_hv_pmos -w 8 -l 1 -pattern ABBA -dummies 1
ophlay::capbank -dev cap_cmim -units 8 -centroid -dummies edge
```

Magic finds the package through `TCLLIBPATH`. With the block saved as
`example.tcl` in the top folder of the clone, the command below runs it in
batch and writes each cell's layout, GDS, netlist and manifest under `build/`,
or under the folder named by `OPHLAY_BUILD`:

```sh
TCLLIBPATH=$PWD/ophlay magic -dnull -noconsole \
    -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc example.tcl < /dev/null
```

Magic exits with status 0 even when a line of the script fails, so an error
such as `can't find package ophlay` shows only in its output.

The library is being proved on the analog slice of a per-pixel floating-point
dual-slope converter for an infrared readout. The primitives `mirror`, `pair`,
`capbank` and `ring`, the layout check, the netlisting step and the sizing
study are built. The discharge source, the integration capacitor, the BDI
op-amp and the BDI input are drawn, each with its xschem schematic, and the
`dis_dc`, `bdi_loop`, `bdi_dc`, `bdi_int` and `bdi_startup` benches are
written, with the `bdi_iq` and `bdi_kick` benches for two figures of its
datasheet. The mantissa and exponent comparators and the follower are drawn
with their xschem schematics and the `offset`, `exp_delay`, `exp_offset`,
`exp_kick`, `comp_iq`, `follower_dc` and `follower_ac` benches. The slice is placed and wired as
two cells, `pixel` (every sub-block but the follower, the cell that an array
tiles) and `pixel_slice` (the pixel with the follower and its unity-gain
wire), with the `coupling` bench that reads the coupling onto the
integration node from the extracted slice, and the `transfer` bench, which
runs one frame of the extracted slice a current. The noise and frame
benches are not built yet. Everything still open is listed in
`signoff/pending`, which CI prints.

## Use

The main job builds every layout, netlist and manifest from the cell scripts in
`cells/` into `build/`:

```sh
make slice
```

The tests build the cells, run the package and Python tests, check every ring
and dummy, run the kit's KLayout LVS deck on every signed-off cell, hold one
extracted capacitor bank and the figures of six benches against hand values
or second simulations, and run the sign-off. The unit tests and the cell
checks run in two lanes side by side, and `JOBS` (2 unless given) sets how
many jobs run at once:

```sh
make test
```

`make test` ends with a line `N passed, N failed` for the unit tests. The
mantissa comparator's offset over N fixed-seed mismatch samples at 2.25 V
comes from the command below, which writes its histogram and a short report
to `build/mc/`:

```sh
make mc BLOCK=pixel_slice N=200
```

`make mc-doc` runs the same samples and copies the report and histogram to
`doc/` only when every sample passed. The copy in `doc/` is the 200-sample
run. `make mc` and `make klayout-lvs` run two jobs at a time unless `JOBS`
sets another count (for example `make mc N=10 JOBS=4`).

The cell library and its options are described in `doc/ophlay.rst`, the flow
and its run times in `doc/flow.rst`, the slice and its layout in `doc/slice.rst` (its layout picture
`doc/pixel_slice.png` is written by `make slice-picture`),
the capacitor and swing chosen for it in `doc/sizing.rst`, the discharge
source in `doc/dis_source.rst`, the BDI input in `doc/bdi.rst`, the
comparators in `doc/comparators.rst` and the follower in `doc/follower.rst`.

## Sign-off

Sign-off is the command `signoff`, which this project needs and does not contain.
`make test` runs `signoff run signoff/pixel_slice.toml` whole. It runs the kit's
KLayout DRC decks and LVS by Magic and netgen, extracts parasitics and holds
every figure against the specification table in
`signoff/pixel_slice.limits.toml`, a copy of the locked table. The last line of
its output is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Tools

The project uses the tools of the machine below. `.ci/run` installs make,
patch, Tcl, tcllib, pytest, the `klayout` Python module and matplotlib.

| Tool | Use |
|---|---|
| Magic | drawing, through the kit's `ihp-sg13g2.magicrc` and device generators |
| netgen | LVS, run by `signoff` |
| KLayout (`klayout.db` and `klayout.lay` in Python) | DRC run by `signoff`, the kit's LVS deck run by `make klayout-lvs`, the layout check and the layout picture of the slice |
| xschem | schematics and benches, netlisted by `make netlists` with `xschem/xschemrc` |
| ngspice | the benches, `make mc`, the capacitance check of an extracted bank, the output resistance, phase margin, static movement, offset and tracking checks and the operating point of the sizing study |
| IHP SG13G2 kit under `PDK_ROOT` | devices, Magic technology, DRC and LVS decks |
| tcllib | JSON output and reading of the manifests |
| pytest | tests of the layout check, the KLayout LVS check, the pair wiring, the capacitance check, the netlisting step, the bench figures, the mismatch statistics and the second opinions |
| matplotlib | the offset histogram of `make mc` |

CACE is planned for the characterisation datasheets and is not installed yet,
so `make cace` exits non-zero. `make mc` runs the offset bench through the
project's own path instead: ngspice with the kit's `.spiceinit` and the
`mos_tt_mismatch` section of `cornerMOShv.lib`, one thread and one folder a
sample.

## Layout

| Folder | Contents |
|---|---|
| `ophlay/` | the Tcl package |
| `cells/` | one script a cell |
| `xschem/` | cell schematics, their symbols and the project's xschem rc file |
| `benches/` | bench schematics, the parameter file that every bench reads, the figures of the BDI and comparator benches and the mantissa line fit |
| `scripts/` | the build, the netlisting step, the layout, KLayout LVS and capacitance checks, the second opinions of bench figures, `make mc`, the sizing study and the test tally |
| `signoff/` | the sign-off configuration, the locked table and `pending` |
| `tests/` | package tests, layout-check tests, cases and fault patches |
| `doc/` | datasheets, the flow report and the design review table |
