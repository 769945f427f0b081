# CI budget

CI must finish within 60 minutes on 2 cores. The run below is `.ci/run` on a fresh clone of commit
42f88b5 with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on 2026-12-20 on the 8-core development machine with nothing else running. Cargo fetched every
crate into the empty HOME, so the first phase holds the build as well as the tests.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built, `cargo test --release --locked` (137 tests, 3 ignored) | 234 s | 234 s |
| `invarro characterise cells/sample.toml` (extraction, 421 transients, no cache) | 296 s | 62 s |
| `signoff run signoff/sample.toml` | 305 s | 9 s |

The whole run took 305 s, so 54.9 of the 60 minutes are left (a margin of 92 percent). The test
binaries that take longest are `tests/characterise.rs` (six characterise runs, 58 s),
`tests/solver_floor.rs` (200 inv_1 samples and four reruns, 28 s), `tests/ngspice_memory.rs` (200
dfrtp_4 samples, 18 s), `tests/kit_facts.rs` (9 s) and `tests/ngspice_models.rs` (8 s). The sample
holds inv_1 and dfrtp_4 with nominal tables only, on the netlists that `signoff extract` writes.
The transient budget in `cells/sample.toml` is 1500, against the 421 that the run planned.

An earlier 2-core run of cc0b44e took 390 s (100 s build, 174 s tests, 105 s characterise). The
same work took less time here although tests were added, and the two runs differ mostly in
characterise (62 s against 105 s for the same 421 transients), so runs on this machine vary by
tens of percent.

## Analysis time per point

Each cached job records ngspice's own analysis time. Summed over the jobs of each cell and divided
by the points, they give the cost of one transient of each nominal deck (largest step 10 ps,
`reltol=1e-4`). The extracted figures come from the cache of the two-core run of cc0b44e, the plain ones
from a run of commit 41d4733 with 3 workers on the 8-core machine (2026-12-20).

| cell | deck | netlist | points | analysis s | per point |
|---|---|---|---|---|---|
| dfrtp_4 | timing (CLK to Q both ways, clear twice) | extracted | 180 | 170.3 | 0.95 s |
| dfrtp_4 | timing | plain | 199 | 169.4 | 0.85 s |
| dfrtp_4 | capacitance, each pin | extracted | 3 | 0.3 | 0.10 s |
| inv_1 | timing (rise and fall) | extracted | 237 | 4.3 | 18 ms |
| inv_1 | timing | plain | 355 | 5.6 | 16 ms |

dfrtp_4 costs about 50 inv_1 transients a point, and with two workers its 180 points take some 85 s
of the 105 s that characterise needs. The grids differ between the two netlists, so the per-point
figures mix different slews and loads, and the two runs shared their cores differently. On the same
49 points of the kit's grid, `invarro benchmark` measured 1.04 s a point extracted against 0.83 s
plain (`doc/performance.md`).

## Monte Carlo cost

A sample is one `setseed` and `mc_source` of a template parse, and then its points
(`doc/monte_carlo.md`). From 20 samples of each deck under `tt_mm` with a largest step of 10 ps
(`cargo test --release --test montecarlo -- --ignored --nocapture sample_cost` at commit 3cc42bf,
2026-12-20, 8-core machine under load):

| cell | parse a sample | analysis a point (first, middle, last grid point) |
|---|---|---|
| inv_1 | 0.023 s | 8.5 ms, 10.4 ms, 64.9 ms |
| dfrtp_4 | 0.082 s | 0.70 s, 0.85 s, 2.62 s |

The template parse costs 0.4 to 0.6 s once for each worker and deck. The solver floor does not allow
a larger step than the nominal deck's 10 ps (`doc/kit_variation.md`), so the per-point figures of
the nominal decks above hold for the sample decks.

At the CI counts of the architecture (200 samples for inv_1 sigma, 50 for dfrtp_4, 200 for the
fresh check), with the extracted grids of the sample (inv_1 10 by 12, dfrtp_4 8 by 11) and the mean
analysis time of the nominal run (18 ms and 0.95 s a point), the sigma tables would cost about:

| work | samples | points | one core | two cores |
|---|---|---|---|---|
| inv_1 sigma | 200 | 120 | 200 x (0.023 + 120 x 0.018) s = 437 s | 219 s |
| dfrtp_4 sigma | 50 | 88 | 50 x (0.082 + 88 x 0.95) s = 4184 s | 2092 s |
| fresh check, dfrtp_4, three points | 200 | 3 | 200 x (0.082 + 3 x 0.95) s = 586 s | 293 s |

This is arithmetic on the measured figures, not a run. The dfrtp_4 sigma tables alone would take
35 minutes of the 60 on two cores, beside the 5 minutes that CI takes today, and the ring and path
benches are not measured yet. The counts are therefore not yet confirmed for CI, and
`cells/sample.toml` states only the largest count of each purpose so that the seed ranges can be
checked. The counts will be fixed with the sigma tables, and a sample that does not fit is cut by
cells, not by points or samples.
