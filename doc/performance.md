# Performance

`invarro benchmark` runs the timing transients of sky130_fd_sc_hd__dfrtp_4 on the kit's 7 by 7
grid (49 points, the kit's grid without refinement, no cache) through the worker pool with 1, 2
and 4 workers, and then as one `ngspice -b` process a point, one after another. Each point is one
transient that clocks Q up and down and then clears it twice, with CLK high and with CLK low. The
pool sends 12 points a job, so the 49 points make 5 jobs, each of which parses its deck once.

The benchmark reads `cells/sample.toml`, so it simulates the netlist that the list names. Runs on
the 8-core development machine with nothing else running, `target/release/invarro benchmark`, on the
kit's plain netlist (2026-12-19) and on the extracted netlist (2026-12-20, commit 3fdf470):

| workers | wall s | ngspice analysis s (sum over jobs) | analysis / (wall × workers) | points/s |
|---|---|---|---|---|
| 1 | 53.3 | 50.9 | 0.96 | 0.92 |
| 2 | 29.2 | 54.0 | 0.92 | 1.68 |
| 4 | 16.0 | 57.0 | 0.89 | 3.07 |
| `ngspice -b`, one process a point | 78.5 | | | 0.62 |

The table above is the extracted netlist. The one below is the plain netlist.

| workers | wall s | ngspice analysis s (sum over jobs) | analysis / (wall × workers) | points/s |
|---|---|---|---|---|
| 1 | 42.4 | 40.5 | 0.95 | 1.15 |
| 2 | 26.1 | 49.7 | 0.95 | 1.88 |
| 4 | 13.1 | 48.5 | 0.92 | 3.73 |
| `ngspice -b`, one process a point | 62.7 | | | 0.78 |

With one worker, 95 to 96 percent of the wall time is ngspice's own analysis time. The rest is the
five parses of the deck and the measurement in Rust. One process a point spends a parse on every
point, so it is about 1.5 times slower than one worker on either netlist. Five jobs do not divide
evenly over 2 or 4 workers, so the speed-up is 1.6 to 1.8 with 2 workers and 3.2 to 3.3 with 4.
The characterise runs split their points into more jobs than there are workers, which spreads them
better.

On the same 49 points the extracted netlist takes 50.9 s of analysis with one worker against 40.5 s
for the plain one, 26 percent more, or 1.04 s a point against 0.83 s. Sample counts for Monte Carlo
must be set from the extracted figure.
