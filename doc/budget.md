# CI budget

CI must finish within 60 minutes on 2 cores. Each run below is `.ci/run` on a fresh clone of the
commit named, with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on the 8-core development machine.

## The run of 356f604

Run on 2026-12-26 from 16:19 UTC with cores 2 to 7 idle, on the same development machine. From
b7f29ea on, an interval of two axes whose centre misses 0.8 of the bound after `refine_rounds` is
judged again at its edge midpoints and middle-line quarter points, a searched point misses by the
worse end of its bracket, and an edge point splits one axis (`doc/characterisation.md`, Grid
refinement). The sample's dfrtp_4 takes two rounds more: 27,854 nominal transients (20,854 before)
and 43,399 counted with the first pass of the sigma samples, which the budget of 45,000 covers.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (2 min 9 s), `cargo test --release --locked` | 2890 s | 2890 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 2892 s | 2 s |
| `sta/pocv.tcl`, `check-early-late`, `sensitivity`, `check-sigma` | 2987 s | 95 s |
| `signoff run signoff/sample.toml`, the two faults' 107 s included | 3098 s | 111 s |

The run took 3098 s, 502 s inside the hour. The long test binaries were
`tests/constraint_between_points.rs` 2420 s, with the sample's whole run, `tests/characterise.rs`
79 s, `tests/constraint_limits.rs` 55 s, `tests/new_cell_constraints.rs` 46 s,
`tests/second_computations.rs` 43 s and `tests/new_cell_timing.rs` 36 s. The last five took 0.8 to
1.2 of their times in the run of ffbca74, while `tests/constraint_between_points.rs` took 452 s
more. The searches that the change adds took 287 s in a sample run on two workers (cores 1 and 2)
from a cache that held a full sample run of c52e046, while cores 3 to 7 ran the release list, so
that run does not account for all of the 452 s. The library had SHA-256 9de9824f...1011, the same
as that sample run, and check-sigma left dfrtp_4 out of it before signoff. In the run of 56f98b6
below the same four of those test binaries took 1.1 to 2.3 times as long as here, and on such a
day this run would pass the hour, an estimate and not a run.

## The run of ffbca74

Run on 2026-12-22 from 16:55 UTC with cores 2 to 7 idle, on the same development machine as the
run of 56f98b6. From b851b35 on, a pulse width interval is also judged on the curve modelled
between its judged points (`doc/characterisation.md`, Grid refinement). The sample's dfrtp_4
splits its CLK pulse fall interval of 0.01 to 0.1325 ns in the first round after
`refine_rounds`, which adds 4 jobs and 112 counted transients (20,854 nominal, 36,399 with the
first pass of the sigma samples).

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (2 min 11 s), `cargo test --release --locked` | 2433 s | 2433 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 2435 s | 2 s |
| `sta/pocv.tcl`, `check-early-late`, `sensitivity`, `check-sigma` | 2529 s | 94 s |
| `signoff run signoff/sample.toml`, the two faults' 95 s included | 2628 s | 99 s |

The run took 2628 s, 972 s inside the hour. The long test binaries were
`tests/constraint_between_points.rs` 1968 s, with the sample's whole run, `tests/characterise.rs`
78 s, `tests/new_cell_constraints.rs` 58 s, `tests/constraint_limits.rs` 47 s,
`tests/second_computations.rs` 39 s and `tests/new_cell_timing.rs` 37 s. The five that the run of
56f98b6 names took 0.4 to 0.9 of their time there, on the same kind of cores, so the machine ran
faster than on that day, for a reason not found. The added searches took 5.3 s in a sample run on cores 0 and 1 from
a cache that held a full sample run of abb70c0. The library had SHA-256 db0a48fe...5a4f, the same
as that sample run, and check-sigma left dfrtp_4 out of it before signoff.

## The run of 56f98b6

Run on 2026-12-22 with cores 2 to 7 idle, on a development machine of 2.0 GHz AMD EPYC cores
(`lscpu`), where the release record of 2026-12-21 names 2.6 GHz Intel Xeon cores. From 5447208 on, a constraint or
pulse width table goes on gaining points after `refine_rounds` where a judged point misses the
bound itself (`doc/characterisation.md`, Grid refinement). The sample's dfrtp_4 takes one round
more, which plans 2464 transients of the counted budget and splits recovery_rising and
hold_rising fall_constraint.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (3 min 44 s), `cargo test --release --locked` | 3676 s | 3676 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 3679 s | 3 s |
| `sta/pocv.tcl`, `check-early-late`, `sensitivity`, `check-sigma` | 3813 s | 134 s |
| `signoff run signoff/sample.toml`, the two faults' 139 s included | 3956 s | 143 s |

The run took 3956 s, 356 s past the hour. The test binaries that the run of afc6535 names each took
1.7 to 2.4 times as long here: `tests/constraint_between_points.rs` 2928 s (1595 s), with the
sample's whole run, `tests/characterise.rs` 124 s (65 s), `tests/second_computations.rs` 97 s
(40 s), `tests/new_cell_constraints.rs` 67 s (35 s) and `tests/constraint_limits.rs` 59 s (34 s).
The build took 1.46 times as long. The round that the change adds took at most 168 s on two
workers: the sample run that simulated it, with every other job from the cache, took 168 s in all
on cores 0 and 1 while cores 2 to 7 ran another characterisation. The machine's speed thus
accounts for most of the difference from the run of afc6535. Scaled by the 1.84 of
`tests/constraint_between_points.rs`, the run would take about 2150 s on the machine of afc6535,
an estimate and not a run. No CI run of 32dea87 was made on this machine, so its time here is not
known. The library had SHA-256 d964a3ce...4003, the same as the characterise run on 2 workers, and
check-sigma left dfrtp_4 out of it before signoff.

## The run of afc6535

Run on 2026-12-21 with cores 2 to 7 idle, on the commit after which constraint and pulse width
grids are refined (`doc/characterisation.md`, Grid refinement). The sample's counts are those of
b03f3f9 with dfrtp_4's constraint tables refined in two rounds.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (2 min 33 s), `cargo test --release --locked` | 2000 s | 2000 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 2001 s | 1 s |
| `sta/pocv.tcl`, `check-early-late`, `sensitivity`, `check-sigma` | 2072 s | 71 s |
| `signoff run signoff/sample.toml`, the two faults' 79 s included | 2153 s | 81 s |

The run took 2153 s, 1447 s inside the hour. `tests/constraint_between_points.rs` now runs first of
the tests that characterise the sample and took 1595 s, the sample's whole run included, so
`tests/sample_floor.rs` found every job in the cache and took 5 s. The other long test binaries
were `tests/characterise.rs` (65 s), `tests/second_computations.rs` (40 s),
`tests/new_cell_constraints.rs` (35 s) and `tests/constraint_limits.rs` (34 s). The library had
SHA-256 7791d382...5fff, the same as the characterise run on 6 workers, and check-sigma left
dfrtp_4 out of it before signoff.

Before this run, the searches of dfrtp_4's constraint tables alone, with every other job of the
sample in a copied cache, took 720 s of wall time on cores 0 and 1 (`invarro characterise` with
`--jobs 2`, a build of the refinement without the quarter points of the pulse widths, while cores
2 to 7 ran other work). The 63 searches on the kit's grids alone, at the 3.4 s of analysis that
each took on 6 workers, come to an estimated 110 s on two. The guessed brackets of the refined points
cut their searches from 18.1 to 12.6 trials each (`doc/characterisation.md`, Constraints).

## The run of b03f3f9

Run on 2026-12-21 with cores 2 to 7 idle, on the commit after which every constraint trial judges
its output until the settle window after its last input ramp. The sample's counts are those of
991d0d8 with 50 fresh dfrtp_4 samples.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (2 min 43 s), `cargo test --release --locked` | 1994 s | 1994 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 1998 s | 4 s |
| `sta/pocv.tcl`, `check-early-late`, `sensitivity`, `check-sigma` | 2126 s | 128 s |
| `signoff run signoff/sample.toml`, the two faults' 137 s included | 2268 s | 142 s |

The run took 2268 s, 1332 s inside the hour. The longest test binaries were `tests/sample_floor.rs`
(1214 s), `tests/constraint_limits.rs` (239 s), `tests/second_computations.rs` (103 s),
`tests/characterise.rs` (95 s), `tests/new_cell_constraints.rs` (51 s) and
`tests/new_cell_timing.rs` (45 s). The library had SHA-256 da233ef7...ef2a, the same as the
characterise run on 6 workers, and check-sigma left dfrtp_4 out of it before signoff. The CI run of
294a602 a day earlier, whose work lacked only the removal replay and the longer trial windows,
took 3181 s. Two-core speed has therefore varied between runs by more than the quarter that the
runs below show, and the margin of one run says little about the next.

## The run of 991d0d8

Run on 2026-12-21 with cores 2 to 7 idle. From 9f59530 on, CI runs `invarro check-sigma` after the
other checks and plants the doubled-sigma fault beside the swap fault (`doc/monte_carlo.md`, Sigma
against fresh Monte Carlo). 991d0d8 samples inv_1 200 times and dfrtp_4 50 times, with 200 and 100
fresh samples.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (3 min 40 s), `cargo test --release --locked` | 2996 s | 2996 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 3000 s | 4 s |
| `sta/pocv.tcl`, `check-early-late`, `sensitivity`, `check-sigma` | 3325 s | 325 s |
| `signoff run signoff/sample.toml`, the two faults' 206 s included | 3538 s | 213 s |

The run took 3538 s, 62 s inside the hour. The longest test binaries were `tests/sample_floor.rs`
(2060 s), `tests/constraint_limits.rs` (295 s), `tests/characterise.rs` (131 s),
`tests/second_computations.rs` (77 s), `tests/new_cell_constraints.rs` (65 s) and
`tests/new_cell_timing.rs` (54 s). The library was the one of `doc/monte_carlo.md` (SHA-256
cabc46e1...c53c), and check-sigma left dfrtp_4 out of it before signoff.

The fresh runs of check-sigma, summed from the run's cache by `python3 doc/probes/fresh_cost.py`:

| cell | work | jobs | transients | analysis (s) | each (ms) |
|---|---|---|---|---|---|
| dfrtp_4 | centre and half step | 2 | 10 | 14.4 | 1439.1 |
| dfrtp_4 | nominal | 5 | 5 | 13.5 | 2692.1 |
| dfrtp_4 | samples | 100 | 500 | 523.0 | 1045.9 |
| inv_1 | centre and half step | 2 | 8 | 0.5 | 58.6 |
| inv_1 | nominal | 4 | 4 | 0.3 | 79.5 |
| inv_1 | samples | 200 | 800 | 33.2 | 41.5 |
| all | | 313 | 1,327 | 584.8 | |
Their 585 s of analysis took about 300 s on the two workers, most of the 325 s of our checks. The
two faults build in parallel, and each rebuilds the whole `invarro` crate, since signoff copies
the project to a folder of its own and cargo takes the copy for another package. An incremental
release build, which cut the rebuild of one patched file from 87 s to 30 s in place, therefore
saved nothing there: in the run of 9f59530 both fault builds took 151 s side by side, and it was
taken out again.

### Two-core speed from run to run

The run of 9f59530 (inv_1 at 100 samples, dfrtp_4 at 60 fresh samples, incremental release
builds) took 2963 s, with `tests/sample_floor.rs` at 1639 s, our checks at 172 s and signoff at
184 s. Its sample transients ran faster than 991d0d8's at the same steps: a refined dfrtp_4 sample
point took 638 ms against 873 ms, and a first-pass one 369 ms against 426 ms (`doc/probes/sigma_cost.py`
on each run's cache), with cores 2 to 7 idle in both. Of the 575 s between the two runs, inv_1's
other 100 samples account for under 100 s and the 40 more fresh dfrtp_4 samples for about 105 s,
so the speed of the two cores varied by up to a quarter from one run to the next, more than the
margin above.

### The sample counts that follow

The commit after 991d0d8 takes 50 fresh samples of dfrtp_4, the least that a sigma may take. At
1046 ms a sample point over five points, that is 131 s less on two workers, so about 3407 s at
991d0d8's speed and about 2900 s at 9f59530's. inv_1 keeps its 200 samples, whose cost over 100
is under 100 s, since its transients are short. The run of the commit itself is not recorded here.

## The run of 28c39ef

Run on 2026-12-21. For its first 6.5 minutes our own test suite ran on cores 2 to 7, and after
that they were idle. From 28c39ef on, the sample library carries early and late sigma tables, and
CI runs our three checks of them and the swap fault (`doc/monte_carlo.md`, Early and late tables).

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (3 min 49 s), `cargo test --release --locked` | 3295 s | 3295 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 3300 s | 5 s |
| `sta/pocv.tcl`, `invarro check-early-late`, `invarro sensitivity` | 3316 s | 16 s |
| `signoff run signoff/sample.toml`, the swap fault's 101 s included | 3431 s | 115 s |

The whole run took 3431 s, so 2.8 of the 60 minutes are left (a margin of 4.7 percent). The test
binaries that take longest are `tests/sample_floor.rs` (2196 s: the nominal constraints of the
sample and both cells' sigma samples with their refinement), `tests/constraint_limits.rs` (370 s:
the nominal timing of both cells and inv_1's samples, which the sample then reuses),
`tests/characterise.rs` (138 s), `tests/new_cell_constraints.rs` (90 s),
`tests/second_computations.rs` (81 s) and `tests/new_cell_timing.rs` (71 s). The fault's build
rebuilds `invarro` in release (about 70 s of the 101 s) and writes the library again with 0 jobs
simulated. The sample library has SHA-256 cabc46e1...c53c, the same as the characterise run
recorded in `doc/monte_carlo.md`, and signoff passed it with a kit median of 4.27 percent.

### Sigma samples in that run

ngspice's own analysis time, summed from the run's cache by `python3 doc/probes/sigma_cost.py`. The
first pass holds every grid point at the step that the fraction gives (the first ten samples of
every point, and the other samples of the points that did not move), and the refinement holds
every move with its nominal reruns.

| cell | work | transients | analysis (s) | each (ms) |
|---|---|---|---|---|
| inv_1 | first pass, samples | 15,830 | 172.3 | 10.9 |
| inv_1 | first pass, centre and half step | 240 | 3.7 | 15.6 |
| inv_1 | refinement, samples | 9,060 | 372.0 | 41.1 |
| inv_1 | refinement, centre and half step | 102 | 4.5 | 44.4 |
| inv_1 | refinement, nominal reruns | 49 | 4.0 | 81.4 |
| dfrtp_4 | first pass, samples | 2,200 | 1150.7 | 523.0 |
| dfrtp_4 | first pass, centre and half step | 176 | 124.8 | 709.0 |
| dfrtp_4 | refinement, samples | 2,750 | 2277.4 | 828.1 |
| dfrtp_4 | refinement, centre and half step | 110 | 134.4 | 1222.2 |
| dfrtp_4 | refinement, nominal reruns | 55 | 93.8 | 1705.3 |

A sample point of inv_1 takes 10.9 ms of analysis at its first step and 41 ms at a refined one,
and a sample point of dfrtp_4 523 ms and 828 ms. The sigma samples took 4338 s of analysis, about
2170 s on two workers, of which dfrtp_4 took 3781 s. With `N` at 200 for inv_1 and 50 for dfrtp_4
the arithmetic is 200 x 120 x 10.9 ms = 262 s for inv_1 with every point at its first step, and
50 x 88 x 523 ms = 2301 s for dfrtp_4, before any refinement. dfrtp_4 refines 55 of its 88 points,
and their 50 samples then cost 2277 s in place of about 1438 s at the first step. dfrtp_4 cannot
take fewer than 50 samples, so 50 it is. inv_1 takes the full 200, at about 280 s on two cores.

### Why the judging changed its cost

With early and late as the judging sigma, 55 of dfrtp_4's 88 points refine, against 32 with the
standard deviation, because the smaller side of its skewed tables is up to half the standard
deviation. The CI run of c40943c, which judged that way and moved a point early only past twice
the limit, with `RATE` 2.4 for both cells, took 3939 s (tests 3807 s, `tests/sample_floor.rs`
2776 s). There dfrtp_4's first pass ran 3,920 samples, since only 12 of its points missed by twice
the limit on their first ten, and its refined samples took 916 ms each. 28c39ef moves a point that
misses on its first ten samples, which left 2,200 first-pass samples, and takes dfrtp_4's own rate
of 3.0 from the convergence study, which brought its refined sample to 828 ms. Together they took
508 s off the run.

### Room for the next steps

The 169 s that are left do not hold the fresh check of `invarro check-sigma` (estimated at 662 s
in the plan of this budget), the ring and path benches or their fault builds. inv_1 at 100 samples
would give back about 140 s. Beyond that the sample is cut by cells, as the architecture says,
never by points or by samples below 50, so the next step must decide which cell's sigma leaves
the CI sample.

## The run of a668094

The run below is `.ci/run` on a fresh clone of commit
a668094 with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on 2026-12-20 on the 8-core development machine, with cores 2 to 7 nearly idle (a few cached
test runs). Cargo fetched every crate into the empty HOME, so the first phase holds the build as
well as the tests. From a668094 on, the sample's characterisation runs the sigma samples of both
cells with the step refinement (`doc/monte_carlo.md`).

| phase | ends at | takes |
|---|---|---|
| crates fetched and built, `cargo test --release --locked` | 3145 s | 3145 s |
| `invarro characterise cells/sample.toml` (every job from the cache) | 3151 s | 6 s |
| `signoff run signoff/sample.toml` | 3168 s | 17 s |

The whole run took 3168 s, so 7.2 of the 60 minutes are left (a margin of 12 percent). The sigma
samples run in the first test that characterises the sample on CI's cache, and every later run
reads them back. The test binaries that take longest are `tests/sample_floor.rs` (2129 s: the
nominal run of the sample, and dfrtp_4's samples with their refinement), `tests/constraint_limits.rs`
(371 s: the sample list with two halvings, whose inv_1 samples and refinement the sample then
reuses), `tests/characterise.rs` (139 s), `tests/new_cell_constraints.rs` (83 s),
`tests/new_cell_timing.rs` (71 s) and `tests/second_computations.rs` (69 s). The sample library
has SHA-256 74c7d83a...d05, the same as the characterise run recorded in `doc/monte_carlo.md`, and
signoff passed it with a kit median of 4.27 percent.

The run before the sigma samples, of 03d2d56, took 1005 s, with `tests/sample_floor.rs` at 340 s,
`tests/characterise.rs` at 92 s and `tests/constraint_limits.rs` at 87 s.

### Its sigma samples

ngspice's own analysis time, summed from the cache of the run above by job. The first pass holds
every grid point at the step that the fraction gives, and the refinement holds every move: the
nominal reruns, and the samples and judging runs at the new steps.

| cell | work | transients | analysis | each |
|---|---|---|---|---|
| inv_1 | first pass, 200 samples | 24,000 | 261.3 s | 10.9 ms |
| inv_1 | first pass, centre and half step | 240 | 4.5 s | 18.9 ms |
| inv_1 | refinement, samples | 8,800 | 251.3 s | 28.6 ms |
| inv_1 | refinement, centre and half step | 88 | 4.3 s | 48.9 ms |
| inv_1 | refinement, nominal reruns | 44 | 3.3 s | 74.9 ms |
| dfrtp_4 | first pass, 50 samples | 4,400 | 1985.0 s | 451 ms |
| dfrtp_4 | first pass, centre and half step | 176 | 100.9 s | 574 ms |
| dfrtp_4 | refinement, samples | 1,600 | 1530.6 s | 957 ms |
| dfrtp_4 | refinement, centre and half step | 64 | 85.4 s | 1335 ms |
| dfrtp_4 | refinement, nominal reruns | 32 | 63.8 s | 1994 ms |

The sigma samples took 4291 s of analysis, about 2150 s on two workers, which is most of the
2142 s that CI grew by since 03d2d56. The judging runs took 195 s of it and the refinement 1939 s
(dfrtp_4 1680 s, inv_1 259 s). dfrtp_4's refined points sample at 3.3 to 5.7 ps and cost 2.1 times
a point at 10 ps. The architecture expected about 400 s of wall time for the refinement, and it
took about 970 s.

### Room after that run

The 432 s that are left do not hold the fresh check (`invarro check-sigma`, estimated at 662 s in
the plan of this budget), the ring and path benches or their fault builds. Two savings are known
and neither is built. The first pass samples all 50 dfrtp_4 samples at the 32 points that are
refined afterwards, 722 s of analysis that the tables never use, and judging a point on its first
ten samples before the other forty would save most of it (about 290 s on two cores, 30 s more for
inv_1). `RATE` is one figure for both cells, taken from inv_1's slowest convergence, while
dfrtp_4's two points of the study converge at 3.0 and more, and a rate of its own would bring its
steps from 3.3 to 5.7 ps to about 4.2 to 6.1 ps (roughly 125 s on two cores). Beyond those, the
sample is cut by cells, as the architecture says, never by points or by samples.

The previous recorded run, of 94ddb02, took 819 s with 2 min 45 s of compiling; there
`tests/second_computations.rs` took 257 s, `tests/constraint_limits.rs` 102 s and
`tests/characterise.rs` 69 s.

The release library (`doc/release.md`) is built outside CI. With 200 sigma samples of inv_1,
nand2_1 and dfrtp_4 it took about 20 minutes of the 8-core machine in two runs that shared a
cache (595 s on 6 workers, then 639 s on 8).

## Analysis time per point

Each cached job records ngspice's own analysis time. Summed over the jobs of each deck and divided
by its transients (points, or trials of a search), they give the cost of one transient (largest
step 10 ps, `reltol=1e-4`). The figures come from the cache of the two-core CI run of 4b77c09
(500 s).

| cell | deck | transients | analysis s | per transient |
|---|---|---|---|---|
| dfrtp_4 | timing (CLK to Q both ways, clear twice, energy windows) | 180 points | 129.1 | 0.72 s |
| dfrtp_4 | setup_rising, 18 searches | 322 trials | 70.0 | 0.22 s |
| dfrtp_4 | hold_rising, 18 searches | 322 trials | 64.6 | 0.20 s |
| dfrtp_4 | recovery_rising, 9 searches | 161 trials | 23.4 | 0.15 s |
| dfrtp_4 | removal_rising, 9 searches | 161 trials | 26.4 | 0.16 s |
| dfrtp_4 | min_pulse_width, 9 searches | 153 trials | 33.8 | 0.22 s |
| dfrtp_4 | input power, 3 pins at 7 slews | 21 points | 2.2 | 0.10 s |
| dfrtp_4 | capacitance, each pin | 3 points | 0.2 | 0.07 s |
| dfrtp_4 | leakage, 12 states (transient only) | 12 points | 0.6 | 0.05 s |
| inv_1 | timing (rise and fall, energy windows) | 237 points | 3.7 | 16 ms |

A search ran 16 to 19 trials (the long offset, the failing end of the bracket and 14 to 17 halvings
to reach 0.1 ps), well inside its bound of 26. The constraints cost 218 s of the 354 s of analysis
that the sample needs (62 percent), against 129 s for dfrtp_4's timing. The searches of
`tests/constraint_limits.rs` add 46 s more. The operating points of the leakage states run in a
circuit of their own, whose time is not in these figures. The timing figure of dfrtp_4 was 0.95 s
a point in the run of cc0b44e without energy windows. The grids and the load on the machine differ
between the two runs, so the two figures do not isolate the cost of the longer windows.

## Monte Carlo cost

A sample is one `setseed` and `mc_source` of a template parse (0.023 s for inv_1, 0.082 s for
dfrtp_4, `doc/monte_carlo.md`), and then its points. The sample decks now run the lean timeline,
stop three solver points after their last threshold and take a step of 0.05 of each point's
fastest output transition, at least 10 ps (`doc/monte_carlo.md`). Their analysis time a sample
point, over every point of the refined grids (inv_1 120, dfrtp_4 88), was measured with
`invarro floor-study --fractions 0.05 --jobs 2` on cores 0 and 1 at commit 0284e8f on 2026-12-20,
with the rest of the machine idle and a cache without sample results. The same run timed the deck
as it was before, the nominal timeline without energy windows at 10 ps on every point
(`--baseline-samples 2`).

| cell | samples timed | before | after | change |
|---|---|---|---|---|
| inv_1 | 20 (before 2) | 11.5 ms | 7.4 ms | 0.64 |
| dfrtp_4 | 2 | 737 ms | 427 ms | 0.58 |

The floor study on 6 busy cores gave 11.5 ms and 518 ms at the same settings over 200 and 50
samples, and 17.4 ms and 733 ms for the deck before, so the two-core figures are the ones that
apply to CI.

With these figures, the sigma runs on two cores cost, as arithmetic on the measured figures and
not as a run:

| work | samples | points | one core | two cores |
|---|---|---|---|---|
| inv_1 sigma | 200 | 120 | 200 x (0.023 + 120 x 0.0074) s = 182 s | 91 s |
| dfrtp_4 sigma | 50 | 88 | 50 x (0.082 + 88 x 0.427) s = 1883 s | 942 s |
| dfrtp_4 sigma | 100 | 88 | 3766 s | 1883 s |
| dfrtp_4 sigma | 200 | 88 | 7532 s | 3766 s |

Before the change, dfrtp_4 at 50 samples would have cost 50 x (0.082 + 88 x 0.737) s = 3245 s on
one core, 1622 s on two. CI took 1005 s in the run of 03d2d56, the floor
test of the sample decks included. With 15 minutes held for the ring and path benches, which are
not measured yet, 60 minutes leave 1695 s for the sigma tables and the fresh check. inv_1 at 200
samples and dfrtp_4 at 50 take 1033 s of it, and dfrtp_4 at 100 alone would take 1883 s. `cells/sample.toml` therefore sets 200
samples for inv_1 (the list's `characterisation` count) and 50 for dfrtp_4 (`[samples.sigma]`).
The fresh check of the next step was to fit in the 662 s that remain. The run of a668094 above
measured the sigma samples with their refinement, and they leave 432 s.
