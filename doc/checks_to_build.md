# Rules for checks not built yet

The second review of the plan found gaps in four checks. Three of them are not built yet. Each rule below
is part of the check's design, and each case stands on `signoff/pending` until the check is built
and the case passes. The fourth, the quiet-output rule of constraint trials, is built and described
in `doc/characterisation.md` (Constraints).

## Sigma against fresh Monte Carlo, point by point

The absolute bound of a class is set by the largest sigma of its table, so a small entry could be
wrong by a large factor and still pass. For inv_1 at 100 effective samples a side, the corrected
ratio interval is about 0.72 to 1.40. With 10 ps in the last interval and 1.5 ps inside, the
class bound is 3.4 ps, and an inside entry of 4.5 ps or zero would pass.

Each compared point is therefore also judged as a ratio against its own fresh sigma, with the F
interval of the two sample counts and the Bonferroni split that the absolute figure already uses.
A point passes only when both hold.

## Path sigma over real stages

`abc -liberty` cancels pairs of inversions, so a chain of 20 inverters can map to a wire, and the
path would then test the flip-flop alone. The chain instantiates its inverter and NAND stages as
library cells with `keep`, and the bench fails when the mapped netlist does not hold the expected
count of each cell.

## Ring fit at these lengths and sample counts

With neighbour correlation `r = exp(-k)`, Equation 6.1 is nearly a line in `n` whose intercept,
in stages, is `-2r / (1 - r^2)`, so only the intercept sets `k`. `doc/probes/ring_null.py` fits
20,000 null data sets (no correlation, 100 samples a ring, rings of 13, 25, 37 and 55 stages,
weighted line). The intercept has a standard deviation of 3.59 stages, an intercept at or below
-1 stage (which reads as `r = 0.41` and a fitted `s^2` of 0.41 of the truth) comes up in 33
percent of the sets, and the 5th percentile sits at -4.0 stages (`r` near 0.78).

The stage variance is therefore taken from the fit with `k` at infinity. The bench adds shorter
rings and samples until the null's 95th percentile of `C(55)` is below a stated share of the
variance, and fails as undecided while it is not.
