# CI budget

CI must finish within 60 minutes on 2 cores. The run below is `.ci/run` on a fresh clone of commit
a193ba6 with a copy of `shared/` beside it, started as
`env -i HOME=<empty folder> PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk CI=true taskset -c 0,1 bash .ci/run`
on 2026-12-19. Cargo fetched every crate into the empty HOME.

| phase | ends at | takes |
|---|---|---|
| crates fetched and built (release) | 83 s | 83 s |
| `cargo test --release --locked` | 194 s | 111 s |
| `invarro characterise cells/sample.toml` (558 transients, no cache) | 273 s | 79 s |
| `signoff run signoff/sample.toml` | 281 s | 8 s |

The whole run took 281 s, so 55 of the 60 minutes are left (a margin of 92 percent). Of the tests,
the 200 loads of `tests/ngspice_memory.rs` took 61 s and the three characterise runs of
`tests/characterise.rs` 37 s.

The sample holds inv_1 and dfrtp_4 with nominal tables only. The transient budget in
`cells/sample.toml` is 1500, against the 558 that the run planned.
