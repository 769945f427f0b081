# Sensitivity sigma of inv_1

At one point of inv_1 we compute the delay sigma a third way, from how much the delay moves when
each transistor's threshold moves, and hold the written early and late tables to it. A table that
was doubled, halved or built on the wrong spread fails here even when the Monte Carlo checks
cannot resolve it. `invarro sensitivity cells/sample.toml` runs after characterise and takes a few
seconds.

## How the figure is made

The point is the middle of the kit's 7 by 7 A to Y grid, 0.122474 ns and 0.00952062 pF (`SLEW`
and `LOAD` in `src/variation/sensitivity.rs`). We build the cell's sample deck as characterise
does, on the `tt_mm` section with `MC_MM_SWITCH` at 0, and drive it at the largest step that
characterise took at that point, read back from its cached run. Where characterise refined the
point, its nominal run moves to the same step, as in characterise. In the run below the step went from 10 ps to 2.885 ps.

For each transistor of the extracted netlist we read its `delvto` back from ngspice
(`@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]`), set it with `alter` to that value plus and minus
a shift, read it back again and run the transient. A value that does not read back as sent fails
the run. The slope is the central difference of each delay and transition. The spread of a
transistor is its own `delvto` expression at draws of plus and minus one at its W and L, halved
(`Parameters::threshold_shift_per_draw`), which keeps nfet_01v8's geometry factor (finding 15 of
the design review). The sigma of a delay is the root sum of squares of slope times spread.

The shift is one spread, and every slope is measured again at half of it. A contribution that
moves by more than 5 percent of its delay's sigma between the two fails the check, because the
solver would then be setting the figure.

Note that the pfet's `delvto` adds to a negative `vth0`, so a lower `delvto` is a larger threshold
magnitude. Its slope on `cell_rise` is therefore negative.

## The gate

For `cell_rise` and `cell_fall`, the sensitivity sigma over the early value and over the late
value at the point must each lie within 0.7 to 1.4, ends included. The values come from the
`ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` groups of the timing group of pin Y related to A,
one with `sigma_type : "early";` and one with `"late"`, on the index of the nominal table. A
missing library, cached run or table, a sigma type stated twice or not at all, a point that is not
on the index, a garbled value and a value that is not a positive finite number each fail. The
transitions are printed but not judged.

## Measured

These figures come from `invarro characterise tests/cases/sensitivity/inv_1_sigma.toml`, which
characterises inv_1 alone with the sample list's settings and 200 samples, and then
`invarro sensitivity tests/cases/sensitivity/inv_1_sigma.toml --monte-carlo 200 --jobs 2`, at
commit 5948532, before the writer had sigma tables. The step of the point there was 2.885 ps.

| device | W (um) | L (um) | delvto (mV) | spread (mV) | quantity | slope (ps/mV) | at half the shift (ps/mV) | contribution (ps) |
|---|---|---|---|---|---|---|---|---|
| X0 (nfet_01v8) | 0.65 | 0.15 | 0 | 32.19 | cell_rise | 0.00177 | 0.00178 | 0.057 |
| X0 (nfet_01v8) | 0.65 | 0.15 | 0 | 32.19 | cell_fall | 0.12576 | 0.12576 | 4.049 |
| X1 (pfet_01v8_hvt) | 1 | 0.15 | -14.0 | 14.20 | cell_rise | -0.17572 | -0.17567 | -2.495 |
| X1 (pfet_01v8_hvt) | 1 | 0.15 | -14.0 | 14.20 | cell_fall | 0.00079 | 0.00079 | 0.011 |

The Monte Carlo columns are 200 mismatch samples of the same point on the same deck at the same
step, with the characterisation seeds 1000000 to 1000199, run through the workers. Early and late
are taken around the zero-mismatch value as the sigma tables take them.

| quantity | sensitivity sigma (ps) | sample sigma (ps) | early (ps) | late (ps) | over sigma | over early | over late |
|---|---|---|---|---|---|---|---|
| cell_rise | 2.496 | 2.295 | 2.367 | 2.210 | 1.088 | 1.054 | 1.129 |
| cell_fall | 4.049 | 3.927 | 3.759 | 4.082 | 1.031 | 1.077 | 0.992 |
| rise_transition | 2.323 | 2.135 | 2.178 | 2.083 | 1.088 | 1.067 | 1.115 |
| fall_transition | 0.475 | 0.490 | 0.324 | 0.632 | 0.969 | 1.467 | 0.752 |

Both delays sit well inside the bounds against the samples. The fall transition is strongly
skewed (early 0.32 ps, late 0.63 ps), which a linear sensitivity cannot show, and at the
unrefined 10 ps step its slope at half the shift differed from the full one by 7 percent of its
sigma. That is one reason the transitions are not judged here.

Against the written tables, `invarro sensitivity cells/sample.toml` on the library of the
characterise run at 28c39ef recorded in `doc/monte_carlo.md` (Early and late tables), where the
point's step is 1.829 ps, passes with these figures. The CI run of the same commit printed the
same.

| delay | sensitivity sigma (ps) | early (ps) | late (ps) | over early | over late |
|---|---|---|---|---|---|
| cell_rise | 2.496 | 2.368 | 2.210 | 1.054 | 1.130 |
| cell_fall | 4.049 | 3.759 | 4.082 | 1.077 | 0.992 |
