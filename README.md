# Invarro

Invarro characterises sky130_fd_sc_hd cells at the transistor level with ngspice and writes a Liberty
file. Its NLDM tables come from our own ngspice runs on the netlists that `signoff extract` writes
from the kit's layouts (the kit's plain netlists are an option of the cell list), on the kit's index
grids refined where interpolation between points would miss. Setup, hold, recovery, removal and
minimum pulse width are found by bisection, on the kit's constraint grids refined the same way,
and leakage and internal power are measured in the same runs (`doc/characterisation.md`). A cell list with sample counts also runs seeded mismatch
samples of each cell at every point of its grid, refines the step of a point where the solver
floor misses, and writes early and late LVF sigma tables (`ocv_sigma_*`) beside the nominal delay
and transition tables (`doc/monte_carlo.md`). See `signoff/pending` for what is not built yet.
The design is described in `doc/`.

## Commands

Both commands do all set-up on a fresh machine of the project's kind (Debian with the chip tools,
the sky130A kit in `$PDK_ROOT` and libngspice in `/usr/local/lib`).

Characterise the default cell list (`cells/sample.toml`) into `build/sample/tt/`:

    cargo run --release -- characterise cells/sample.toml

The run prints the library's path and SHA-256. It extracts the netlists once into a folder of its
own and moves them to `build/sample/tt/extracted` when they are complete, so two runs can share one
project root.

The library is ready for use once check-sigma has run on it (Checks of the sigma tables, below)
and exited 0, or 3 after writing it again in the same place without any cell whose sigma misses
fresh Monte Carlo:

    cargo run --release -- check-sigma cells/sample.toml

Run the tests:

    cargo test --release --locked

`.ci/run` runs the tests, characterises the sample and signs it off.

## The release library

The release library is built for all eight cells of the first release (`cells/release.toml`). It
is built and judged by signoff outside CI, and its runs are recorded in `doc/release.md`:

    cargo run --release -- characterise cells/release.toml; signoff run signoff/release.toml

The error histograms of a signoff run folder against the kit's tt tables, one SVG per arc type, go
to `build/report/` with a summary of the count, median and worst error of each (on stdout and in
`build/report/summary.md`):

    cargo run --release -- histograms build/signoff/release build/report

The command reads `report.json` and `models/reference.tt.csv` from that folder, so signoff's
reference check must have run there. Where its arcs check ran too, each histogram also shows our
tables against signoff's own ngspice runs.

## The kit report

The report of how the kit switches mismatch and process variation, `doc/kit_variation.md`, is
generated with its measurements (about 4 minutes on one core, so CI runs only its tests):

    cargo run --release -- kit-report

## The floor study

The step fraction of the sample decks (`FRACTION` in `src/measure/solver.rs`) comes from a study of
the solver floor and the centre rule at every grid point of the sample cells, recorded in
`doc/monte_carlo.md` (25 minutes on 6 cores at 0284e8f):

    cargo run --release -- floor-study --fractions 0.03,0.05,0.1 --jobs 6

It writes one table a cell and fraction and `summary.md` to `build/floor-study/`.

The rate, least step and count of moves of the step refinement (`RATE`, `LEAST_STEP` and `MOVES`)
come from the convergence study in the same document (about 9 minutes on 2 workers), which
writes `summary.md` and `entries.md` to `build/convergence/`:

    cargo run --release -- convergence-study --jobs 2

## Checks of the sigma tables

CI runs four checks of our own on the written library after characterise. The POCV check below
reads it in OpenSTA with variation on. Two read the characterise run back from the cache and
simulate nothing but inv_1's sensitivity point, and the last runs a fresh Monte Carlo beside it:

    cargo run --release -- check-early-late cells/sample.toml
    cargo run --release -- sensitivity cells/sample.toml
    cargo run --release -- check-sigma cells/sample.toml

The first recomputes early and late at one point of every table from the cached samples and
compares them with the written tables and with OpenSTA's read-back (`doc/monte_carlo.md`). The
second compares inv_1's delay sigma from each transistor's threshold sensitivity with the written
early and late within 0.7 to 1.4 (`doc/sensitivity.md`), and `--monte-carlo 200` adds a plain
Monte Carlo sigma of the same point beside it. Each prints a last line that ends in `pass`, or a
line with `FAIL` and a nonzero exit.

`check-sigma` compares every sigma table at three points off the grid with fresh samples from its
own seeds, within the F interval of the two estimates (`doc/monte_carlo.md`, Sigma against fresh
Monte Carlo). It prints each class with its freedoms, its figure and each point's table value,
fresh value, ratio and verdict, and ends in `check-sigma: pass`. A class that misses leaves its
cell out of the library, which it writes again, prints the cell's row for `signoff/pending` and
exits 3; CI goes on to signoff then. A check that cannot run exits 1 with
`check-sigma: FAIL the check could not run`.

## The POCV check

`sta/pocv.tcl` reads a library in OpenSTA with POCV on and times an inverter driving a flip-flop
(`sta/pocv_path.v`) through every delay arc and edge of both cells, on max and min paths:

    INVARRO_LIBERTY=build/sample/tt/invarro_sky130_fd_sc_hd__tt_025C_1v80.lib sta -no_init -no_splash -exit sta/pocv.tcl

It prints one line a path and then `pocv: pass, 10 paths`. It fails with one line that starts with
`pocv: FAIL` and a nonzero exit on any warning or error of OpenSTA, a report line it cannot read,
a missing path, or a stage of a cell with sigma tables that has no sigma. A library without any
sigma table fails too.

`sta/readback.tcl` prints the sigma that OpenSTA reads from the library for one cell at one slew
and load, one line for each delay arc, output edge and path type:

    INVARRO_LIBERTY=... INVARRO_CELL=sky130_fd_sc_hd__inv_1 INVARRO_SLEW=0.1 INVARRO_LOAD=0.01 sta -no_init -no_splash -exit sta/readback.tcl

## Tools it needs

| tool | used for |
|---|---|
| libngspice 45 (`/usr/local/lib`) | every simulation, through a hand-written FFI |
| `sta` (OpenSTA) | reading the written library back in tests, and the POCV check |
| `yosys` | reading the written library back in tests |
| `signoff` | the project's sign-off (`signoff run signoff/sample.toml`), and `signoff extract`, which writes the netlists that we characterise |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which lists the parts not built yet.

## Exit status of characterise

| status | meaning |
|---|---|
| 0 | every cell of the list is in the library |
| 3 | the library is written, and the cells whose tables could not be built are left out and named, a sigma run that failed or missed its solver floor or centre rule included. Sigma against fresh Monte Carlo is judged only by `check-sigma`, which writes the library again without a cell that misses |
| 1 | no library is written (a bad cell list, kit file or netlist, a failed extraction, a budget overrun, a crashed worker) |
