# Rules for checks not built yet

The second review of the plan found gaps in four checks. Two of them are not built yet. Each rule
below is part of the check's design, and each case stands on `signoff/pending` until the check is
built and the case passes. The quiet-output rule of constraint trials is built and described in
`doc/characterisation.md` (Constraints), and the point-by-point rule of the sigma check in
`doc/monte_carlo.md` (Sigma against fresh Monte Carlo).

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
