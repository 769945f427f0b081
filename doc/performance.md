# Performance

`invarro benchmark` runs the timing transients of sky130_fd_sc_hd__dfrtp_4 on the kit's 7 by 7
grid (49 points, the kit's grid without refinement, no cache) through the worker pool with 1, 2
and 4 workers, and then as one `ngspice -b` process a point, one after another. Each point is one
transient that clocks Q up and down and then clears it. The pool sends 12 points a job, so the 49
points make 5 jobs, each of which parses its deck once.

Run of 2026-12-19 on the 8-core development machine, `target/release/invarro benchmark`, with other
builds running beside it:

| workers | wall s | ngspice analysis s (sum over jobs) | points/s |
|---|---|---|---|
| 1 | 26.5 | 24.4 | 1.85 |
| 2 | 14.8 | 26.4 | 3.30 |
| 4 | 7.0 | 22.5 | 7.03 |
| `ngspice -b`, one process a point | 46.2 | | 1.06 |

With one worker, 92 percent of the wall time is ngspice's own analysis time. The rest is the five
parses of the deck (about 0.4 s each) and the measurement. One process a point spends a parse on
every point, so it is 1.7 times slower than one worker. With 4 workers the five jobs do not divide
evenly, so one worker runs two of them.
