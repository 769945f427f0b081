# Release library

The release library is built for the eight cells of the first release at tt_025C_1v80, with nominal
delay and slew tables, constraints, pulse widths, capacitance, leakage and internal power, on the
netlists that `signoff extract` writes from the kit's layouts. Its cell list is
`cells/release.toml` and its signoff configuration `signoff/release.toml`, which includes the locked
`signoff/release.limits.toml`. It is built outside CI with the command of the README:

    cargo run --release -- characterise cells/release.toml; signoff run signoff/release.toml

The release list runs 200 sigma samples of each cell with a sample transient (inv_1, nand2_1 and
dfrtp_4) and writes their early and late tables. The other five cells have nominal tables only. A
cell that misses a figure is left out and stands on `signoff/pending`, and the run below leaves out
nand2_1.
Our checks of the sigma tables (`check-early-late`, `sensitivity`, `check-sigma`) run on the sample
list in CI and have not been run on this library, and the sample's check-sigma finds dfrtp_4's
clear fall_transition sigma missing (`doc/monte_carlo.md`). This library is therefore not the
release of the specification (`invarro:release` on `signoff/pending`).

## Recorded run

| item | value |
|---|---|
| commit | the sources of b7f29ea |
| date | 2026-12-26, characterise and signoff at 16:17 UTC; a second characterise from the cache with the build of f798c5c, whose sources under `src/` are those of b7f29ea, wrote the same library |
| machine | the 8-core development machine (AMD EPYC, 8 MiB L3, 23 GB), ngspice 45, signoff 1.6c |
| cores | 6 (cores 2 to 7), one worker each |
| wall time | under 5 s for characterise, which took all 3947 jobs from the cache |
| transients | 140,874 nominal transients planned with the constraint refinement; with the sigma samples the run counted 171,811 at 10 ps, which the budget of 180,000 covers, and 167,314 of the refinement reserve of 250,000 |
| library | `build/release/tt/invarro_sky130_fd_sc_hd__tt_025C_1v80.lib`, SHA-256 f9ff9b55865ddf6233231ee8f06c0217bf77e401ec2b8169b4567c131e16bb09 |
| left out | nand2_1, whose sigma run misses the centre rule (below) |
| verdict | `SIGNOFF OPEN release (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults` |

The cache held one run of a copy of the list with its budget raised to 400,000 and its output
moved, on the sources of b7f29ea less comment and test changes, from 15:08 to 16:17 UTC on cores 3
to 7 with five workers. It simulated all 3947 jobs in 69 min 4 s, while the sample runs and probes
of `doc/characterisation.md` shared cores 0 to 2, and wrote the same library but for the list's
name in its header. A run that reads its results from a cache can write a library that differs in
the last written digit of a bisection value, for the reason that
`invarro:miss:json-float-roundtrip` gives.

Signoff's checks in that run were lock (3 of 3 items), liberty (25 of 26), reference (1 of 1),
logic (7 of 7) and arcs (211 of 211). The one liberty item that failed is nand2_1's presence, which
stands on `signoff/pending`. The reference check gave a kit median error of 5.02 percent over the
delays and slews of the seven cells, against its bar of 10 percent, and 15.82 percent over the
constraints, which it reports without judging.

The constraint grids of the six sequential cells were refined in two rounds and then, where a
judged or modelled point still missed the bound of 5 percent or 2 ps itself or an interval of two
axes was judged again at its dense points (`doc/characterisation.md`, Grid refinement), in one
more round (dlclkp_4), two (sdfxtp_1, edfxtp_1, sdlclkp_2), three (dfrtp_4) or four (dlxtn_2),
each time with a last round that judged the new points, to between 3 by 3 and 11 by 10 for setup,
hold, recovery and removal and 3 to 6 points for the pulse widths. dlxtn_2 thus used every round
that `BOUND_ROUNDS` allows. No judged or modelled point
misses the bound. The run's report lists 12 that miss 0.8 of it: 5 of dfrtp_4, 4 of sdfxtp_1 and
one each of edfxtp_1, dlxtn_2 and sdlclkp_2. One of them is a modelled point, sdfxtp_1's CLK
min_pulse_width rise at 0.076992 ns (0.89 of the bound). The nearest to the bound, at 0.98 of it by
the five digits that the report writes, are sdfxtp_1's hold_rising rise_constraint of D at CLK
0.07125 ns and D 0.01 ns and dlxtn_2's hold_rising fall_constraint of D at GATE_N 0.07125 ns and D
0.025313 ns. Only dfrtp_4's tables were bisected between judged points
(`tests/constraint_between_points.rs`); those of the other five cells were not.

nand2_1 is left out because its zero-mismatch centre at B to Y (A=1) cell_fall, 0.01 ns and
0.166636 pF, sits 8.60 ps below the nominal value, 0.250 of the sigma there against the centre
rule's 0.1. The two moves of the step (60.3 to 17.0 to 4.79 ps) left the ratio between 0.247 and
0.250. At that load the centre sits 1.5 to 8.6 ps below the nominal value over the ten slews of
the grid, most at the fastest, and eight of them miss the rule. An offset that a finer step does
not move is not solver noise, so the sample deck and the nominal deck of nand2_1 differ at large
loads in a way not found yet.

## Errors against the kit

`cargo run --release -- histograms build/signoff/release build/report` on the folder of the run
above drew one histogram for each arc type into `build/report/` and gave the table below. The error
of an entry is our value less the kit's, in percent of the kit's value, at the points of signoff's
`models/reference.tt.csv`. The median is that of the errors' sizes, as in signoff's figures, and
the worst is the largest error in size, with its sign.

| arc type | entries | median % | worst % | worst entry |
|---|---|---|---|---|
| cell_rise | 649 | 5.76 | +60.13 | inv_1 A to Y at 9 0 |
| cell_fall | 737 | 3.88 | -170.53 | inv_1 A to Y at 9 0 |
| rise_transition | 649 | 9.13 | +38.89 | inv_1 A to Y at 0 0 |
| fall_transition | 737 | 4.10 | +13.48 | dlxtn_2 GATE_N to Q at 6 0 |
| setup_rising rise_constraint | 503 | 15.72 | +2927.53 | dfrtp_4 D to CLK at 8 2 |
| setup_rising fall_constraint | 267 | 13.39 | +2736.11 | dfrtp_4 D to CLK at 6 1 |
| hold_rising rise_constraint | 742 | 17.59 | -13701.67 | dfrtp_4 D to CLK at 7 4 |
| hold_rising fall_constraint | 361 | 16.72 | +2996.13 | sdfxtp_1 SCE to CLK at 5 0 |
| recovery_rising rise_constraint | 110 | 7.06 | -1112.37 | dfrtp_4 RESET_B to CLK at 6 7 |
| removal_rising rise_constraint | 16 | 3.65 | -10.17 | dfrtp_4 RESET_B to CLK at 3 0 |
| min_pulse_width rise_constraint | 17 | 57.10 | -82.67 | dfrtp_4 CLK at 5 |
| min_pulse_width fall_constraint | 34 | 33.46 | +80.34 | dlxtn_2 GATE_N at 0 |
| all delays and slews | 2,772 | 5.02 | -170.53 | inv_1 A to Y at 9 0 |
| all constraints | 2,050 | 15.82 | -13701.67 | dfrtp_4 D to CLK at 7 4 |

Against the run of db4c9c5, nand2_1's 960 delay and slew entries are gone. dfrtp_4's removal at
CLK 0.01 ns and RESET_B 1.5 ns is 698.8 ps against the kit's 702.9 ps, where it was 10.18 percent
short of the kit's before the trials judged Q until the RESET_B ramp had settled
(`doc/characterisation.md`, Constraints). The constraint tables hold 2,050 entries on their
refined grids where they held 408 on the kit's. At a point that refinement added, the kit's value
is its own 3 by 3 table interpolated, so the constraint medians hold the kit's interpolation
error as well as ours.

The largest delay errors sit at inv_1's slowest input and smallest load (row 9 of its refined
grid, column 0). There our fall delay is -22.4 ps, since the output crosses its threshold before
the slow input ramp does, where the kit's is 31.7 ps, and our rise delay is 293.6 ps against
183.3 ps. The inverter's rise tables are slow of the kit across the grid, as the extracted netlist
gave from the start (`doc/characterisation.md`, Against the kit). The constraint errors in percent
are largest where the kit's value is near zero (-0.24 ps, interpolated, for dfrtp_4's D hold
rise at the worst entry against our -33.4 ps, and 1.90 ps for its D setup rise against our
57.6 ps). The kit's pulse widths of the five new cells are 0.8333 ns
at a slew of 0.5 ns and 2.5 ns at 1.5 ns, which is the full ramp time of the edge (5/3 of the
slew), while ours are 0.31 to 0.54 ns and 0.45 to 0.97 ns there (0.13 to 0.38 ns in the kit and
0.16 to 0.33 ns in ours at 10 ps). Signoff's arcs check, which simulates a cell at our value and
30 percent short of it, passed all of them.
