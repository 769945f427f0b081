# CI budget

CI must finish within 60 minutes on 2 cores. The run below is `.ci/run` on a fresh clone of commit
03d2d56 with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on 2026-12-20 on the 8-core development machine, with cores 2 to 7 idle. Cargo fetched every
crate into the empty HOME, so the first phase holds the build (3 min 20 s of compiling) as well as
the tests.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built, `cargo test --release --locked` | 990 s | 990 s |
| `invarro characterise cells/sample.toml` (2094 transients planned, every job from the cache) | 993 s | 3 s |
| `signoff run signoff/sample.toml` | 1005 s | 12 s |

The whole run took 1005 s, so 43.2 of the 60 minutes are left (a margin of 72 percent). The test
binaries that take longest are `tests/sample_floor.rs` (340 s, of which the nominal run of the
sample list, which now fills the cache before `tests/second_computations.rs` does, is about
240 s, and the floor of the sample decks at six points of each cell about 100 s),
`tests/characterise.rs` (92 s), `tests/constraint_limits.rs` (87 s),
`tests/new_cell_constraints.rs` (83 s) and `tests/new_cell_timing.rs` (65 s).
`tests/second_computations.rs` took 22 s, against 257 s when it ran the nominal sample first. The
sample library changed with cubic crossings (SHA-256 0c99b04b...a7e, `doc/characterisation.md`),
and signoff passed it.

The previous recorded run, of 94ddb02, took 819 s with 2 min 45 s of compiling; there
`tests/second_computations.rs` took 257 s, `tests/constraint_limits.rs` 102 s and
`tests/characterise.rs` 69 s.

The release library (`doc/release.md`) is built outside CI. Its run took 9 min 56 s on 8 cores,
build and signoff included, for 14,426 transients in 431 jobs.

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
one core, 1622 s on two. CI took 1005 s in the run recorded above, the floor
test of the sample decks included. With 15 minutes held for the ring and path benches, which are
not measured yet, 60 minutes leave 1695 s for the sigma tables and the fresh check. inv_1 at 200
samples and dfrtp_4 at 50 take 1033 s of it, and dfrtp_4 at 100 alone would take 1883 s. `cells/sample.toml` therefore sets 200
samples for inv_1 (the list's `characterisation` count) and 50 for dfrtp_4 (`[samples.sigma]`).
The fresh check of the next step must fit in the 662 s that remain. A sample that no longer
fits is cut by cells, not by points or by samples below 50.
