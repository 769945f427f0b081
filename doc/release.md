# Release library

The release library holds the eight cells of the first release at tt_025C_1v80, with nominal
delay and slew tables, constraints, pulse widths, capacitance, leakage and internal power, on the
netlists that `signoff extract` writes from the kit's layouts. Its cell list is
`cells/release.toml` and its signoff configuration `signoff/release.toml`, which includes the locked
`signoff/release.limits.toml`. It is built outside CI with the command of the README:

    cargo run --release -- characterise cells/release.toml; signoff run signoff/release.toml

The sigma tables are not built yet, so this library is not the release of the specification
(`invarro:release` on `signoff/pending`).

## Recorded run

| item | value |
|---|---|
| commit | db4c9c5, in a fresh clone with a copy of `shared/` beside it |
| date | 2026-12-20, 13:55 to 14:05 UTC |
| machine | the 8-core development machine (AMD EPYC, 23 GB), ngspice 45, signoff 1.6c |
| cores | 8, one worker each (characterise's default) |
| wall time | 9 min 56 s for the whole command from an empty cache, of which 43 s are the build and 45 s signoff's checks |
| transients | 14,426 planned, in 431 jobs, none from a cache |
| library | `build/release/tt/invarro_sky130_fd_sc_hd__tt_025C_1v80.lib`, SHA-256 6063e62ffbf737dd52edb8851502148c73c80126ab1b9ecf584a2c314bbdc3cb |
| verdict | `SIGNOFF PASS release: 5 passed; not applicable: spec, rebuilt, goals, faults` |

Signoff's checks in that run were lock (3 of 3 items), liberty (28 of 28), reference (1 of 1),
logic (8 of 8) and arcs (236 of 236). The reference check gave a kit median error of 6.42 percent
over the delays and slews, against its bar of 10 percent, and 15.87 percent over the
constraints, which it reports without judging. No cell was left out. A run that reads its
results from a cache can write a library that differs in the last written digit of a bisection
value, for the reason that `invarro:miss:json-float-roundtrip` gives, so the digest above belongs
to a run from an empty cache.

## Errors against the kit

`cargo run --release -- histograms build/signoff/release build/report` on the folder of the run
above drew one histogram for each arc type into `build/report/` and gave the table below. The error
of an entry is our value less the kit's, in percent of the kit's value, at the points of signoff's
`models/reference.tt.csv`. The median is that of the errors' sizes, as in signoff's figures, and
the worst is the largest error in size, with its sign.

| arc type | entries | median % | worst % | worst entry |
|---|---|---|---|---|
| cell_rise | 889 | 8.66 | +60.12 | inv_1 A to Y at 9 0 |
| cell_fall | 977 | 4.06 | -170.62 | inv_1 A to Y at 9 0 |
| rise_transition | 889 | 10.80 | +46.70 | inv_1 A to Y at 0 0 |
| fall_transition | 977 | 5.02 | +24.53 | nand2_1 A to Y at 0 0 |
| setup_rising rise_constraint | 90 | 18.73 | +794.03 | sdfxtp_1 D to CLK at 2 0 |
| setup_rising fall_constraint | 90 | 16.16 | +1285.88 | sdfxtp_1 D to CLK at 2 0 |
| hold_rising rise_constraint | 90 | 12.64 | -1678.25 | sdlclkp_2 GATE to CLK at 1 0 |
| hold_rising fall_constraint | 90 | 16.01 | -1980.32 | dlclkp_4 GATE to CLK at 1 0 |
| recovery_rising rise_constraint | 9 | 4.98 | +1033.54 | dfrtp_4 RESET_B to CLK at 2 2 |
| removal_rising rise_constraint | 9 | 6.92 | -10.18 | dfrtp_4 RESET_B to CLK at 0 2 |
| min_pulse_width rise_constraint | 9 | 62.55 | -82.67 | dfrtp_4 CLK at 2 |
| min_pulse_width fall_constraint | 21 | 44.41 | +80.34 | dlxtn_2 GATE_N at 0 |
| all delays and slews | 3,732 | 6.42 | -170.62 | inv_1 A to Y at 9 0 |
| all constraints | 408 | 15.87 | -1980.32 | dlclkp_4 GATE to CLK at 1 0 |

The largest delay errors sit at inv_1's slowest input and smallest load (row 9 of its refined
grid, column 0). There our fall delay is -22.4 ps, since the output crosses its threshold before
the slow input ramp does, where the kit's is 31.7 ps, and our rise delay is 293.6 ps against
183.3 ps. The inverter's rise tables are slow of the kit across the grid, as the extracted netlist
gave from the start (`doc/characterisation.md`, Against the kit). The constraint errors in percent
are largest where the kit's value is near zero (1.38 ps for dlclkp_4's GATE hold, -2.67 ps for
sdfxtp_1's D setup against our 31.7 ps). The kit's pulse widths of the five new cells are 0.8333 ns
at a slew of 0.5 ns and 2.5 ns at 1.5 ns, which is the full ramp time of the edge (5/3 of the
slew), while ours are 0.31 to 0.54 ns and 0.45 to 0.97 ns there (0.13 to 0.38 ns in the kit and
0.16 to 0.33 ns in ours at 10 ps). Signoff's arcs check, which simulates a cell at our value and
30 percent short of it, passed all of them.
