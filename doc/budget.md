# CI budget

CI must finish within 60 minutes on 2 cores. The run below is `.ci/run` on a fresh clone of commit
94ddb02 with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on 2026-12-20 on the 8-core development machine, with cores 2 to 7 idle. Cargo fetched every
crate into the empty HOME, so the first phase holds the build (2 min 45 s of compiling) as well as
the tests.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built, `cargo test --release --locked` | 807 s | 807 s |
| `invarro characterise cells/sample.toml` (2094 transients planned, every job from the cache) | 809 s | 2 s |
| `signoff run signoff/sample.toml` | 819 s | 10 s |

The whole run took 819 s, so 46.4 of the 60 minutes are left (a margin of 77 percent). The test
binaries that take longest are `tests/second_computations.rs` (257 s), `tests/constraint_limits.rs`
(102 s), `tests/new_cell_constraints.rs` (80 s, one search of each constraint type of the five new
cells with storage at the middle of its grid), `tests/characterise.rs` (69 s) and
`tests/new_cell_timing.rs` (58 s, the new cells' timing at the corners of their grids, and their
capacitance and leakage decks). The two new-cell binaries, the Liberty group tests and the
histogram tests are new since the run of cbf6a47 (749 s), and `plotters` joined the build. The
sample library is byte-identical to the one of f65e2ee (SHA-256 3cc351f4...10f7).

The release library (`doc/release.md`) is built outside CI. Its run took 9 min 56 s on 8 cores,
build and signoff included, for 14,426 transients in 431 jobs.

The previous recorded run, of cbf6a47, took 749 s with 133 s of compiling; there
`tests/second_computations.rs` took 283 s, `tests/constraint_limits.rs` 119 s and
`tests/characterise.rs` 101 s.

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

A sample is one `setseed` and `mc_source` of a template parse, and then its points
(`doc/monte_carlo.md`). From 20 samples of each deck under `tt_mm` with a largest step of 10 ps
(`cargo test --release --test montecarlo -- --ignored --nocapture sample_cost` at commit 3cc42bf,
2026-12-20, 8-core machine under load):

| cell | parse a sample | analysis a point (first, middle, last grid point) |
|---|---|---|
| inv_1 | 0.023 s | 8.5 ms, 10.4 ms, 64.9 ms |
| dfrtp_4 | 0.082 s | 0.70 s, 0.85 s, 2.62 s |

The template parse costs 0.4 to 0.6 s once for each worker and deck. The solver floor does not allow
a larger step than the nominal deck's 10 ps (`doc/kit_variation.md`). The sample decks keep the
short timeline without energy windows, so the per-point figures of the run of cc0b44e (18 ms and
0.95 s) are the ones that apply to them.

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
