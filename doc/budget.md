# CI budget

CI must finish within 60 minutes on 2 cores. The run below is `.ci/run` on a fresh clone of commit
cc0b44e with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on 2026-12-20 on the 8-core development machine with nothing else running. Cargo fetched every
crate into the empty HOME.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (release) | 100 s | 100 s |
| `cargo test --release --locked` (71 tests) | 274 s | 174 s |
| `invarro characterise cells/sample.toml` (extraction, 421 transients, no cache) | 379 s | 105 s |
| `signoff run signoff/sample.toml` | 390 s | 11 s |

The whole run took 390 s, so 53.5 of the 60 minutes are left (a margin of 89 percent). Of the
tests, the 200 loads of `tests/ngspice_memory.rs` took 80 s and the six characterise runs of
`tests/characterise.rs` 77 s. The sample holds inv_1 and dfrtp_4 with nominal tables only, on the
netlists that `signoff extract` writes. The transient budget in `cells/sample.toml` is 1500,
against the 421 that the run planned.

## Analysis time per point

Each cached job records ngspice's own analysis time. Summed over the jobs of each cell and divided
by the points, they give the cost of one transient of each nominal deck (largest step 10 ps,
`reltol=1e-4`). The extracted figures come from the cache of the two-core run above, the plain ones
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
