# Monte Carlo sampling

Mismatch in the kit is drawn by `AGAUSS` calls inside each device subcircuit, and ngspice evaluates
them when it parses the netlist, once for every instance. A Monte Carlo sample is therefore one
parse of the deck with one seed, and every point of that sample runs in the same parse with
`alter` on the sources and loads. The sample decks load section `tt_mm` of the combined model
library, which differs from `tt` only in `MC_MM_SWITCH=1` (`doc/kit_variation.md`).

## One sample

A worker runs a job with a seed through `Session::load_sample`. The first time it meets a deck it
parses it once with `ngSpice_Circ` and keeps that circuit as a template, which is never simulated.
Each sample is then `setseed N` followed by `mc_source`, which parses the template's stored deck
again without reading a file and makes the new circuit current. The points run, each plot is
destroyed after its vectors are read, and the sample circuit is removed with `remcirc`, which makes
the template current again. A deck that differs from the template replaces it.

`mc_source` copies whatever circuit is current and says nothing when there is none, so the session
counts the circuits before and after each sample and stops the job when it does not find exactly
the template and then the template plus the new sample.

`tests/montecarlo.rs` runs inv_1 under `tt_mm` at two points and holds the following:

| case | result |
|---|---|
| a sample from the template against a fresh parse after `setseed` of the same seed | bit for bit equal |
| the same seed twice, another seed between | bit for bit equal |
| two seeds | every delay and transition differs |
| point 1, point 2, then point 1 again in one parse | point 1 bit for bit equal, so `alter` keeps the draws |
| `MC_MM_SWITCH=0`, three seeds | equal to each other, and different from both mismatch samples |
| a sample circuit left loaded, a seed of 2^31, a deck without `.end`, a missing include | the job fails |

The cost of a sample, from 20 samples of each deck under `tt_mm`
(`cargo test --release --test montecarlo -- --ignored --nocapture sample_cost` at commit 3cc42bf,
2026-12-20, on the 8-core machine with a load average near 9):

| cell | largest step | fresh parse, mean | `mc_source`, mean | analysis a point (first, middle, last grid point) |
|---|---|---|---|---|
| inv_1 | 10 ps | 0.387 s | 0.023 s | 8.5 ms, 10.4 ms, 64.9 ms |
| dfrtp_4 | 10 ps | 0.501 s | 0.082 s | 0.70 s, 0.85 s, 2.62 s |

The template costs one fresh parse for each worker and deck, so the planner should keep the samples
of one deck on one worker. An inv_1 sample is then dominated by its points and a dfrtp_4 sample
entirely so.

## Sample decks

A sample deck measures only the arcs whose sigma it writes (`characterise::sample`). inv_1's A
rises and falls, so Y falls and then rises. dfrtp_4's clock raises Q and then lowers it, and one
more clock edge raises Q again to set up the clear, which then lowers it with the clock in the state
whose nominal clear delay was the larger at that point (CLK=0 at 59 of the 88 points, CLK=1 at 29).
The nominal deck clears twice, once in each state. Cells of other kinds have no sample deck yet. A
sample point is built from the nominal run: its clear's clock state, its largest step and the
nominal value of every delay and transition it measures. Each transient stops three solver points
after its last measured output has passed its last threshold (next section).

The largest step of a sample point is a fixed fraction of the fastest nominal output transition
among the edges that it measures, never below the nominal deck's 10 ps and never above 100 ps
(`measure::solver::largest_step`, with `FRACTION` 0.05). The solver's error in a crossing grows
with step over transition, so slow points with large loads, which dominate the cost, can take
steps several times the nominal one. Fast points keep the nominal settings exactly, so that
the centre rule compares decks at equal settings there (finding 18 of the design review).

Two rules judge the solver at each point, both in `measure::solver`. The floor rule reruns the
zero-mismatch deck (`MC_MM_SWITCH=0`) at half the step and holds the change below a tenth of the
sigma of the samples. The centre rule holds the zero-mismatch value at the point's own step within
a tenth of sigma of the nominal run's value for the same arc and side state.

### The floor study

`invarro floor-study` runs both rules at every point of the refined grids of inv_1 (120 points)
and dfrtp_4 (88 points) for each fraction asked for, with 200 samples of inv_1 and 50 of dfrtp_4
seeded for characterisation. The run below was made at commit 0284e8f on 2026-12-20 with
`--fractions 0.03,0.05,0.1 --jobs 6` on cores 0 to 5, while cores 6 and 7 ran builds and tests.
Each point gives four entries for inv_1 and six for dfrtp_4.

| cell | fraction | points above 10 ps | failing entries | failing above 10 ps | largest ratio above 10 ps | analysis a sample point |
|---|---|---|---|---|---|---|
| inv_1 | 0.03 | 16 | 73 of 480 | 0 | 0.030 | 13.1 ms |
| inv_1 | 0.05 | 38 | 73 of 480 | 0 | 0.091 | 11.5 ms |
| inv_1 | 0.1 | 66 | 94 of 480 | 27 | 0.286 | 9.0 ms |
| dfrtp_4 | 0.03 | 8 | 32 of 528 | 0 | 0.034 | 658 ms |
| dfrtp_4 | 0.05 | 16 | 32 of 528 | 0 | 0.055 | 518 ms |
| dfrtp_4 | 0.1 | 32 | 33 of 528 | 1 | 0.122 | 467 ms |

Every entry that fails at 0.03 and 0.05 sits at a point whose step stays at 10 ps, where no
fraction changes anything. There a rerun at 5 ps moves fast transitions by far more than their
sigma. The largest floor ratio of the study is 3.81, for inv_1's rise_transition at (0.122474 ns,
0.00133517 pF), whose sigma is 0.104 ps and which moves by 0.40 ps. dfrtp_4's largest is 0.201, its
CLK to Q rise_transition at (0.122474 ns, 0.0005 pF). These edges span three or four solver points
at 10 ps, and their transition moves little under mismatch. The largest centre ratio at 10 ps is
0.392 (inv_1's rise_transition at (0.122474 ns, 0.0005 pF)). The two decks differ there only in when
inv_1's second edge starts, which is earlier in the sample deck because the nominal deck's energy
windows are longer. At every CLK to Q point of dfrtp_4 at 10 ps the centre falls on the
nominal value. No fraction therefore passes at every
point. We take the largest fraction at which every entry whose step the fraction raises above
10 ps passes both rules, which is 0.05. Its largest ratios there are 0.091 (inv_1's fall_transition
at (1.0753715 ns, 0.0678883 pF), centre rule) and 0.055 (dfrtp_4's clear, CLK=1, cell_fall at
(0.0531329 ns, 0.551157 pF), centre rule). At 0.1, 27 entries of inv_1 and one of dfrtp_4 fail
where the fraction acts. A sigma table cannot pass its floor at the points that stay at 10 ps until
the nominal and the sample decks both take a finer step at fast edges, which the step refinement
below does.

### Convergence of the step

A point that misses either rule moves to the step at which `measure::solver::RATE` predicts its
worst ratio to fall to half the limit, at most `MOVES` times and never below `LEAST_STEP`.
`invarro convergence-study` measures how the ratios fall. At each largest step it runs the
point's nominal transient at that step (10 ps at most), builds the sample point from it, and
judges the zero-mismatch centre, the half-step rerun and the samples as the sigma run does. Every
job holds one point, so the results of any step or point are reused from the cache. The points
are the worst fast point of each cell and the fastest point of each, with two inv_1 points from a
characterisation of `cells/sample.toml` with `RATE` 3.0, `LEAST_STEP` 0.625 ps and `MOVES` 2. At
(0.0230506 ns, 0.0005 pF) the ratio left after the first move was the largest of that run, about
0.40 at 2.95 ps (read back from the point's two steps in the report). At (0.0531329 ns, 0.0005 pF)
the ratio left at the least step was the largest, 0.060. The run below was made with
`invarro convergence-study --jobs 2` at commit bcef17b-dirty on 2026-12-20, on 2 workers while a
characterisation used 4 to 6 of the other cores, and took about 9 minutes, most of it for dfrtp_4.

The table gives the worst ratio of each point, the greater of the floor and the centre ratio over
its four (inv_1) or six (dfrtp_4) entries, and in parentheses the factor by which it fell from the
step before. The floor rule gives the worst ratio at every point and step. The worst entry is a
transition at every step: inv_1's rise_transition at 10 ps at the first three points and its
fall_transition everywhere else, and dfrtp_4's CLK to Q (RESET_B=1) rise_transition.

| cell | slew (ns) | load (pF) | 10 ps | 5 ps | 2.5 ps | 1.25 ps | 0.625 ps |
|---|---|---|---|---|---|---|---|
| inv_1 | 0.122474 | 0.00133517 | 3.81 | 0.791 (4.82) | 0.172 (4.59) | 0.0428 (4.03) | 0.0107 (3.99) |
| inv_1 | 0.01 | 0.0005 | 0.631 | 0.229 (2.76) | 0.151 (1.51) | 0.0375 (4.03) | 0.0087 (4.32) |
| inv_1 | 0.0230506 | 0.0005 | 0.346 | 0.531 (0.65) | 0.346 (1.54) | 0.149 (2.32) | 0.0389 (3.84) |
| inv_1 | 0.0531329 | 0.0005 | 2.74 | 4.17 (0.66) | 0.887 (4.71) | 0.269 (3.29) | 0.0604 (4.45) |
| dfrtp_4 | 0.122474 | 0.0005 | 0.201 | 0.0372 (5.39) | 0.0078 (4.78) | 0.0019 (4.10) | 0.0005 (3.98) |
| dfrtp_4 | 0.01 | 0.0005 | 0.110 | 0.0363 (3.03) | 0.0078 (4.67) | 0.0019 (4.10) | 0.0005 (4.03) |

The centre ratio stays below the limit at every point and step except inv_1 at (0.0531329 ns,
0.0005 pF) at 10 ps (0.204, rise_transition). Below 10 ps the nominal run takes the same step as
the samples, and the largest centre ratio is 0.072. From 1.25 to 0.625 ps every point falls by 3.8
to 4.5. Between 10 and 2.5 ps the fall is irregular, and at two of inv_1's fast points the worst
ratio grows from 10 to 5 ps before it falls. A sample costs 1.6 to 1.8 times as much for each
halving (inv_1 4 to 6 ms at 10 ps and 30 to 63 ms at 0.625 ps, dfrtp_4 0.32 to 0.43 s and 3.3 to
4.0 s), timed on a loaded machine.

The least rate measured from a miss is 0.65, where the worst ratio grows from 10 to 5 ps. Over
the whole span from 10 ps to the step at half the limit (interpolated on a log scale between the
measured steps) the least rates are 1.66 at inv_1 (0.0230506 ns, 0.0005 pF), 2.48 at inv_1 (0.01
ns, 0.0005 pF) and about 2.6 at inv_1 (0.0531329 ns, 0.0005 pF), which reaches half the limit just
below 0.625 ps (extrapolated), and 3.0 to 5.4 at the other three points. `RATE` follows as 2.4,
the second of these rounded down. A rate of 1.66 would send dfrtp_4's two points to 1.5 and 3.4 ps, at 1.4 to 1.9 times the
cost of the steps that 2.4 gives, so inv_1 at (0.0230506 ns, 0.0005 pF) is left to its second move
instead. That move starts from 2.2 ps, and from 2.5 ps down every point falls by at least 2.3 a
halving, so `MOVES` stays 2. At a `RATE` of 3.0, inv_1 at (0.01 ns, 0.0005 pF) reaches 0.098 on
its first move, and at 3.5 or more inv_1 at (0.0230506 ns, 0.0005 pF) misses after two moves.
With 2.4 the same interpolation brings every point of the table under the limit within two moves.
inv_1's worst fast point then goes straight to 0.625 ps, where 1.35 ps would reach half the limit,
and the two dfrtp_4 points take 3.3 and 5.4 ps where 3.0 would give 4.2 and 6.1 ps. inv_1 at
(0.0531329 ns, 0.0005 pF) needs about 0.79 ps to pass and still reads 0.060 at 0.625 ps, and at
1.25 ps both of the last two inv_1 points miss, so `LEAST_STEP` stays 0.625 ps.

### Step refinement

`invarro characterise` runs the sigma samples of every cell of a list that has a `[samples]`
table, after the nominal rounds (`characterise::sigma`). Every point of the refined grid runs its
`N` mismatch samples at the step that the fraction gives, one zero-mismatch centre and one
zero-mismatch rerun at half the step. Both rules are judged on every entry that the point writes,
against the smaller of the early and late sigma written there (see Early and late tables below).
Where the worst entry of either rule reaches 0.1, the point moves to the step at which `RATE`
(2.4 a halving) predicts half the limit,

    h' = h / 2^(ln(r / 0.05) / ln RATE),

with `r` the worst ratio at step `h`, never below `LEAST_STEP` (0.625 ps). A sample step above
10 ps moves alone, and the nominal run stays at 10 ps. Below 10 ps the point's nominal run is
rerun at the same step, its values replace the point's values in every table of that transient,
power included, and the centre rule compares the centre with them. The point is then judged again
with a half-step rerun at its new step. After `MOVES` (2) moves a point that still misses leaves
its cell's sigma out, and the report and the command's output name the entry, its rule, its ratio
and its step. A sample job that fails, a cached sample that does not parse or holds a value that is
not finite, and a point that can't be judged leave the sigma out the same way. Samples are read back
from the cache by their keys after they run, so that the tables and the later checks read what the
cache holds, and a sample that ran but is missing from the cache fails the run.

Each pass runs in two stages. The first runs the centre, the half-step rerun and the first ten
samples (`FIRST_SAMPLES`) of every waiting point, and a point that misses on those ten moves at
once, judged on what it has. The other samples run only for the points that stayed, and those are
judged on all their samples. A point with no move left, or whose ten samples leave one side of the
centre empty, always waits for the rest, so a point is never kept on fewer than all its samples.
A point that would have passed on all its samples may move on its first ten, which costs a finer
step but never a wrong table. The report gives each earlier ratio with the count of samples it was
judged on.

A cell description may carry its own `step_rate`, the rate of its own points in the convergence
study, in place of `RATE`. dfrtp_4 takes 3.0, the lesser of the 3.03 and 5.39 that its two points
fell by, so its refined steps are coarser than 2.4 would make them and about a quarter cheaper a
transient (`doc/budget.md`).

The first pass counts against the list's `budget` and every move against its `refine_reserve`.
Each transient counts 10 ps over its largest step, so a half-step rerun at 2.5 ps counts eight. Both
are checked before each stage of a pass is simulated, and a stage past either stops the run with
no library written.

The run report gives every point's step, its earlier steps with the worst ratio at each, its
nominal step and the worst entry of each rule. In `invarro characterise cells/sample.toml` at commit
a668094 on 2026-12-20 (7 workers, the first pass from the cache of an earlier run at the same
settings) every point of both cells passes, and the CI run of the same commit (`doc/budget.md`)
wrote the same library from an empty cache.

| cell | samples | points | refined | two moves | refined steps | worst first ratio | worst ratio left |
|---|---|---|---|---|---|---|---|
| inv_1 | 200 | 120 | 39 | 5 | 0.625 to 5.58 ps | 3.81 | 0.09995 (at 10 ps) |
| dfrtp_4 | 50 | 88 | 32 | 0 | 3.33 to 5.68 ps | 0.201 | 0.09989 (at 10 ps) |

The worst ratios left sit at points that were never moved, inv_1's rise_transition at
(0.466527 ns, 0.00245025 pF) and dfrtp_4's CLK to Q rise_transition at (0.122474 ns,
0.00516502 pF), both just under the limit at 10 ps. Among refined points the largest are 0.0914
(inv_1 at 0.943 ps) and 0.0436 (dfrtp_4 at 5.68 ps). inv_1's worst point of the floor study,
(0.122474 ns, 0.00133517 pF), goes from 3.81 at 10 ps straight to 0.625 ps and reads 0.0107 there.
The five inv_1 points that take two moves lie at 0.01 and 0.0230506 ns, where the convergence
study found the ratio falling slowest. The budget counts were 27,718 of 30,000 for the first pass
and 73,310 of 80,000 for the refinement, of which inv_1 takes about 95 percent because its
refined steps are the finest (`doc/budget.md` gives the time).

`tests/sample_floor.rs` reads the sample that the tests characterise on CI's cache. It holds that
every point of both cells passes both rules, that the point with the fastest output edge of each
cell samples at 10 ps or less and passes the centre rule (finding 18), that inv_1's worst point
misses at 10 ps and passes within `MOVES` (finding 20), and that the nominal table at that point
holds the refined run. Its rise_transition there is 44.9680 ps at 10 ps and 44.4724 ps at
0.625 ps, and the library holds the second. `tests/characterise.rs` holds that a list whose
refinement would pass its reserve stops before the first move with no library written.

## Early and late tables

Each delay and transition of a point gets an early and a late sigma about the point's
zero-mismatch centre `c`, the centre run of the same deck at the same step:

    late  = sqrt(2/N * sum over samples of max(x - c, 0)^2)
    early = sqrt(2/N * sum over samples of max(c - x, 0)^2)

Both sums run over all `N` samples, so a normal distribution gives its standard deviation on each
side. A later value is a slower delay or a slower transition. Delay grows faster than linearly
with a threshold shift, so late usually exceeds early, and both are written as measured. The
floor and centre rules divide by the smaller of the two, since that is the figure that a solver
offset would distort most. A point measures one side state of each arc (dfrtp_4's clear in the
clock state that was slowest there in the nominal run). Where a point measures several states of
one table, the state with the slowest nominal value gives the sigma, as it gives the nominal
table its value.

The writer puts `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and
`ocv_sigma_fall_transition` right after the nominal table of the same kind, early first, each with
`sigma_type`, the nominal table's template and its own `index_1` and `index_2`:

    cell_rise ("del_1_7_7") { ... }
    ocv_sigma_cell_rise ("del_1_7_7") {
        sigma_type : "early";
        index_1 ("...");
        index_2 ("...");
        values (...);
    }
    ocv_sigma_cell_rise ("del_1_7_7") {
        sigma_type : "late";
        ...
    }

It refuses a sigma table that is not on its nominal table's index, one with a value that is not
positive, and one side without the other. A cell whose sigma run fails (a point that still misses
after its last move, a garbled or missing sample) is left out of the library, named in the report
and the library's comments, and characterise exits with 3. A cell whose kind has no sample
transient yet (latches, clock gates and flops with data paths) keeps its nominal tables alone, and
the report says so. A cell list without `[samples]` writes no sigma tables.

Four checks of our own read the written library back, and CI runs each of them on every library
that it writes.

| check | what it holds |
|---|---|
| `sta/pocv.tcl` | OpenSTA 3.1 reads the library with `sta_pocv_mode normal` and no warning, and times an inv_1 driving a dfrtp_4 (`sta/pocv_path.v`) on max and min paths through every delay arc and edge, with a nonzero sigma on every stage of a cell that has sigma tables |
| `invarro check-early-late LIST` | at the middle grid point of each cell, early and late of every table kind and arc recomputed from the cached samples by the check's own routine equal the written values to ten digits, and OpenSTA (`sta/readback.tcl`) takes the late value on a max path and the early one on a min path, delays and slews alike, within 0.2 fs |
| `invarro sensitivity LIST` | inv_1's delay sigma from the threshold sensitivity of each transistor lies within 0.7 to 1.4 of early and of late (`doc/sensitivity.md`) |
| `invarro check-sigma LIST` | every sigma table agrees with a fresh Monte Carlo run at three points off the grid, within the F interval of the two estimates (below) |

The check of early and late reads the run back from the cache with nothing simulated, and fails if
any job is missing. The `swap_early_late` fault of `signoff/sample.toml` patches the writer to
exchange early and late, rebuilds the library from the cache, and must fail that check.

In `invarro characterise cells/sample.toml` at 28c39ef on 2026-12-21 (six workers, partly from the
cache of earlier runs, library SHA-256 cabc46e1...c53c, which the CI run of the same commit in
`doc/budget.md` wrote again from an empty cache), the tables span the following. Values are the largest over each table, and the ratio of late to early is taken point
by point.

| cell | table | largest early (ps) | largest late (ps) | late over early |
|---|---|---|---|---|
| inv_1 | A to Y cell_rise | 36.07 | 33.63 | 0.869 to 0.989 |
| inv_1 | A to Y cell_fall | 46.27 | 50.26 | 1.074 to 1.219 |
| inv_1 | A to Y rise_transition | 40.68 | 38.22 | 0.617 to 1.211 |
| inv_1 | A to Y fall_transition | 29.60 | 36.01 | 0.869 to 2.255 |
| dfrtp_4 | CLK to Q cell_rise | 78.39 | 103.54 | 1.302 to 1.922 |
| dfrtp_4 | CLK to Q cell_fall | 84.21 | 93.28 | 0.982 to 1.152 |
| dfrtp_4 | CLK to Q rise_transition | 15.53 | 15.21 | 0.980 to 2.041 |
| dfrtp_4 | CLK to Q fall_transition | 12.05 | 14.03 | 1.012 to 1.372 |
| dfrtp_4 | RESET_B to Q cell_fall (CLK=0) | 24.32 | 33.24 | 1.280 to 1.602 |
| dfrtp_4 | RESET_B to Q cell_fall (CLK=1) | 23.28 | 21.01 | 0.895 to 1.613 |
| dfrtp_4 | RESET_B to Q fall_transition (CLK=0) | 12.22 | 14.01 | 0.250 to 1.815 |
| dfrtp_4 | RESET_B to Q fall_transition (CLK=1) | 14.10 | 15.64 | 0.214 to 2.527 |

inv_1's cell_rise has late below early at every point, the only table that leans that way
throughout. The clear's fall transition is the most skewed, with late from a fifth to two and a
half times early. With the smaller side as the judging sigma, 45 of inv_1's 120 points (6 of them
twice) and 55 of dfrtp_4's 88 take a refined step, against 39 and 32 in the run of a668094 above,
where the standard deviation judged them. Every dfrtp_4 point that moved did so on its first ten
samples, and none needed a second move. The counts were 17,639 of the budget of 30,000 and 84,992
of the refinement reserve of 90,000.

## Sigma against fresh Monte Carlo

`invarro check-sigma LIST` reads the written library and compares every sigma table with a fresh
Monte Carlo run at three points off the grid in both axes:

| point | slew | load |
|---|---|---|
| inside | middle of the middle slew interval | middle of the middle load interval |
| last slew | middle of the last slew interval | as inside |
| corner | the interval at the table's largest corner, a quarter of the way from it | the same |

For most delay tables the largest corner is the last slew and the last load, so the corner point
lies in the last interval of both axes. The points of all tables of a cell are run together, five
for dfrtp_4 and four for inv_1 at the present tables. At each point the check runs the nominal deck
once, which sets the clear's clock state as characterise does, then the cell's own sample deck:
its zero-mismatch centre, the centre at half the step, and `N_check` samples seeded from the check's
own range (`fresh_check` and `[samples.fresh]` of the cell list). The step is the finest of the four
grid points around the point, where the floor held, and the check fails as undecided if the floor
misses at the fresh point. Fresh results go through the cache like any other job, so a second run
simulates nothing.

The written value is interpolated bilinearly, as OpenSTA takes it (`tests/pocv_sta.rs` compares
the two at four off-grid points). The fresh early and late come from a short routine of the check
(the positive parts of each side's deviations, squared, averaged over all samples and doubled),
not from the table builder's code.

### The bound

A ratio of two sigma estimates is judged against the F distribution at the freedoms of each. For a
semi-variance over `N` samples the freedoms are `2 N / q`, where `q = Var(y) / E(y)^2` of
`y = 2 d^2` on the side (0 off it) is the shape of the side. A normal distribution gives `q = 5`,
so `0.4 N` freedoms. The check measures `q` from the fourth moment of the deviations, twice: over
the characterisation samples of every grid point of the table, and over the fresh samples of its
three points. Every point of a table is sampled with the same seeds, so pooling the grid averages
the operating points and not the draws. A draw set that holds no tail sample gives a low shape and
a low sigma together, which made clean runs miss in 9 percent of 1000 synthetic runs when each set
used its own shape. The check therefore takes the larger of the two shapes for both sides. For the
same reason interpolation between grid points gains no freedoms: their errors are taken as fully
correlated. The family-wise confidence is 95 percent, split evenly over every comparison of the
run (Bonferroni, 60 comparisons on the sample library, `alpha` = 8.3e-4 each).

Each point passes when its ratio of table over fresh lies in its F interval. Each class (table kind,
sigma type and arc) also has one absolute figure, the widest relative half-width of its intervals
times its largest fresh sigma, and the error of each point must stay within it. Since the figure
takes the widest half-width and the largest sigma, a point whose ratio passes never fails the
figure; the figure is what a reader compares errors of a class with, and the ratio rule catches
the small entries that it would let through.

A class that misses leaves its cell out of the library, which the check writes again without it,
with its reason in the header, and the check prints the cell's row for `signoff/pending` in
signoff's form for an absent cell. It exits 3 then, 0 when every class passes and 1 when it
cannot run (a missing or garbled fresh result, a library without sigma tables, a floor miss at a
fresh point). CI accepts 3, and signoff then finds the cell absent and its row on the list.

The `sigma_times_two` fault of `signoff/sample.toml` doubles every early and late in the table
builder after estimation and rewrites the library from the cache. The check reads its fresh
samples from the cache too, so the fault simulates nothing.

### Results

`invarro check-sigma cells/sample.toml --jobs 2` on 2026-12-21, on the library of the sample at 200
inv_1 samples and 50 dfrtp_4 samples (SHA-256 cabc46e1...c53c, the run above), with 200 fresh
samples of inv_1 and 50 of dfrtp_4. Each class is given with its derived figure and its worst
point, the point nearest its bound (the larger of error over figure and the ratio's distance from 1
over the interval's).

| cell | arc | table | side | freedoms (grid, fresh) | figure (ps) | worst point | table (ps) | fresh (ps) | ratio | interval | to bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dfrtp_4 | CLK to Q | cell_rise | early | 11.0, 11.0 | 174.05 | inside | 15.784 | 20.299 | 0.778 | 0.326 to 3.070 | 0.330 |
| dfrtp_4 | CLK to Q | cell_rise | late | 16.8, 16.8 | 106.49 | corner | 96.654 | 76.013 | 1.272 | 0.416 to 2.401 | 0.194 |
| dfrtp_4 | CLK to Q | cell_fall | early | 8.4, 8.4 | 236.31 | last slew | 71.274 | 79.181 | 0.900 | 0.267 to 3.751 | 0.136 |
| dfrtp_4 | CLK to Q | cell_fall | late | 14.6, 14.6 | 107.83 | last slew | 80.808 | 62.567 | 1.292 | 0.388 to 2.580 | 0.185 |
| dfrtp_4 | CLK to Q | rise_transition | early | 25.1, 25.1 | 12.07 | inside | 1.205 | 1.500 | 0.803 | 0.497 to 2.012 | 0.392 |
| dfrtp_4 | CLK to Q | rise_transition | late | 16.5, 16.5 | 15.79 | corner | 12.677 | 11.114 | 1.141 | 0.413 to 2.421 | 0.099 |
| dfrtp_4 | CLK to Q | fall_transition | early | 15.6, 15.6 | 14.33 | inside | 1.687 | 1.921 | 0.878 | 0.402 to 2.489 | 0.204 |
| dfrtp_4 | CLK to Q | fall_transition | late | 13.1, 13.1 | 16.80 | corner | 11.712 | 9.624 | 1.217 | 0.364 to 2.746 | 0.124 |
| dfrtp_4 | RESET_B to Q | cell_fall | early | 17.2, 17.2 | 36.29 | inside | 8.485 | 11.160 | 0.760 | 0.422 to 2.369 | 0.415 |
| dfrtp_4 | RESET_B to Q | cell_fall | late | 13.0, 13.0 | 46.07 | last slew | 24.367 | 15.739 | 1.548 | 0.362 to 2.759 | 0.312 |
| dfrtp_4 | RESET_B to Q | fall_transition | early | 13.8, 13.8 | 22.21 | last slew | 5.983 | 9.403 | 0.636 | 0.375 to 2.668 | 0.582 |
| dfrtp_4 | RESET_B to Q | fall_transition | late | 16.3, 16.3 | 20.09 | last slew | 4.279 | 14.038 | 0.305 | 0.411 to 2.431 | 1.181 |
| inv_1 | A to Y | cell_rise | early | 74.6, 74.6 | 15.32 | corner | 31.117 | 31.831 | 0.978 | 0.675 to 1.481 | 0.069 |
| inv_1 | A to Y | cell_rise | late | 80.6, 80.6 | 16.86 | corner | 28.927 | 36.737 | 0.787 | 0.685 to 1.459 | 0.676 |
| inv_1 | A to Y | cell_fall | early | 71.7, 71.7 | 21.90 | last slew | 33.884 | 35.254 | 0.961 | 0.670 to 1.494 | 0.118 |
| inv_1 | A to Y | cell_fall | late | 62.2, 62.2 | 23.24 | corner | 47.409 | 43.033 | 1.102 | 0.649 to 1.540 | 0.188 |
| inv_1 | A to Y | rise_transition | early | 70.2, 70.2 | 17.69 | last slew | 4.574 | 4.829 | 0.947 | 0.667 to 1.500 | 0.158 |
| inv_1 | A to Y | rise_transition | late | 79.4, 79.4 | 19.07 | inside | 1.003 | 1.279 | 0.784 | 0.683 to 1.463 | 0.682 |
| inv_1 | A to Y | fall_transition | early | 72.1, 72.1 | 12.72 | last slew | 2.329 | 2.443 | 0.953 | 0.670 to 1.492 | 0.141 |
| inv_1 | A to Y | fall_transition | late | 65.5, 65.5 | 14.77 | inside | 0.351 | 0.325 | 1.081 | 0.657 to 1.522 | 0.156 |

Every inv_1 class passes. dfrtp_4 misses at one class, RESET_B to Q fall_transition late at the
check's last slew point (1.288 ns, 8.0 fF), where the table gives 4.28 ps and the fresh samples
14.04 ps.

The clear has one timing group for both clock states. Its sigma comes from the state whose nominal
clear delay was the slower at each grid point, and where the two states' nominal delays nearly tie,
the table takes one state's sigma while the other state's can be many times larger. This holds on
the grid itself. The figures below are the sample's characterisation at c636f02 (library SHA-256
7791d382...5fff), read back from its cache: the nominal run's two clears and the sampled state's
sigma at each grid point.

| slew (ns) | load (fF) | nominal clear delay, CLK=0 / CLK=1 (ps) | sampled | fall_transition sigma, early / late (ps) |
|---|---|---|---|---|
| 1.075 | 5.165 | 781.15 / 787.77 | CLK=1 | 11.23 / 5.63 |
| 1.075 | 10.883 | 801.65 / 804.43 | CLK=1 | 10.13 / 8.08 |
| 1.075 | 16.601 | 818.09 / 816.72 | CLK=0 | 1.60 / 1.20 |
| 1.5 | 3.386 | 929.74 / 932.09 | CLK=1 | 11.02 / 15.64 |
| 1.5 | 5.165 | 938.36 / 937.76 | CLK=0 | 1.22 / 1.65 |
| 1.5 | 10.883 | 961.09 / 952.37 | CLK=0 | 1.35 / 1.75 |

At (1.5 ns, 5.165 fF) the two nominal delays lie 0.6 ps apart and the table holds CLK=0's 1.22 and
1.65 ps; one load step lower, 2.4 ps apart the other way, it holds CLK=1's 11.02 and 15.64 ps. No
run has sampled CLK=1 at 5.165 fF. At the check's point the check's own nominal run (CI of c636f02)
has CLK=1 the slower by 0.9 ps (874.89 against 873.99 ps), so the fresh samples take CLK=1 and give
a late sigma of 14.04 ps, while the table interpolates 4.28 ps from CLK=1's 5.63 and 8.08 ps at
1.075 ns and CLK=0's 1.65 and 1.75 ps at 1.5 ns. At the same point cell_fall late is 1.55 times its
fresh value and fall_transition early 0.64, both inside their intervals. dfrtp_4 is therefore left
out of the sample library and stands on `signoff/pending`.

With 50 samples at each grid point and one-sided shapes of 3.3 to 12, dfrtp_4's intervals reach
upper ends of 2.01 to 3.75, against 1.46 to 1.54 for inv_1's 200, so the check resolves a factor
of two on inv_1 but not on every class of dfrtp_4. Under the doubled-sigma fault (the same run with
`tests/faults/sigma_times_two.patch` applied and the library written again from the cache) every
inv_1 class misses at its corner point, with ratios of 1.57 to 2.20. dfrtp_4 misses in 5 of its 12
classes, 3 of them at the corner point. CLK to Q cell_rise early, cell_fall early, rise_transition
late, fall_transition early and late, and RESET_B to Q cell_fall early and fall_transition early
pass with doubled tables, since their intervals reach 2.4 to 3.8, which stands as
`invarro:miss:sigma-check-flop-resolution`.

## How a sample transient ends

A point whose `Tran` carries a stop condition (`until`) ends a few solver points after its last
measured output has passed its last threshold, and not at the end of a settle window. The worker
sets `stop when v(NODE) gt LEVEL when time gt ARMED when time lt END` (`lt LEVEL` for a falling
edge). The level is the last slew threshold of the last measured edge and the arming time is the
end of the last input ramp. ngspice tests a level and not a crossing, and inv_1's Y starts where
its last edge ends, so a condition armed at t = 0 already holds there (finding 17 of the design
review). The level test comes first because ngspice puts a solver breakpoint at the time of a stop
whose first test is on `time`. On inv_1 that breakpoint moved every solver point after the arming
time, and the stopped transient then no longer matched the full one.

When the stop fires at a time vector of N points, the worker deletes it, sets
`stop after N+3 when time lt END`, resumes, and deletes that stop too, so the transient ends
`POINTS_AFTER_STOP` (three) points past the first point beyond the level. END lies a thousandth of
the largest step before the stop time, because a stop that holds at the last point leaves
ngspice's pause flag set, and on inv_1 the next transient then ended after its first point. Stops
are deleted by number whatever the outcome of the point, since `delete all` also drops the deck's
`.save` lines. `step 3` is not used, because ngspice keeps its count outside the circuit, and when
the transient reached its stop time within the three steps the rest of the count ended the next
`tran` after 2 points. The pause line `doAnalyses: pause requested` is not counted as an error.

If the condition never holds, the transient runs to `tran.stop`, which stays at the old settle
window, and the point fails with the node, the level and the arming time in its reason. A stopped
point whose measured edges lack a crossing fails in the measurement.

`tests/sample_stop.rs` runs inv_1's sample deck under `tt_mm` at the kit's fastest point
(0.01 ns, 0.0005 pF) and its slowest (1.5 ns, 0.181284 pF), with a condition on Y's last rise at
80 percent of the supply (`cargo test --release --test sample_stop -- --nocapture`).

| case | result |
|---|---|
| armed at the end of the last input ramp | ends three points after the first point past the level, at 0.809 of 1.358 ns (119 of 174 points) and at 12.30 of 15.36 ns (1249 of 1556 points) |
| the same, against the point run to its stop time | every time point and Y value up to the stop, and every delay and transition, bit for bit equal |
| armed just before and just after the first point past the level | ends three points after that point or after the next one, with the same values |
| armed four, two and one points before the stop time | ends at the stop time with the full transient's points and values, and the next transient runs to its own stop time |
| armed at t = 0 | ends after five points and the point fails with no crossing |
| a level Y never reaches (2.7 V rising, -0.5 V falling) | runs to the stop time and the point fails naming Y, the level and the arming time |
| a NaN level, an arming time outside the transient, a garbled or missing node, a static measure | the point fails and no stop is left behind |
| the next point of the job, and the next sample of the deck, after a stopped point | bit for bit equal to the point run first and to a fresh parse of the seed |

The cache key holds each point's `Tran` with its stop condition, so a sample rerun at half the
largest step misses the cache, and so does one whose stop condition differs (finding 19).

## Seeds

The seed of sample `i` is `base + i`. Each purpose has its own range of 1 000 000 seeds, kept in
`src/jobs/seeds.rs`, so no two purposes ever share a sample, and every seed stays below 2^31
because `setseed` reads a C int.

| purpose | seeds |
|---|---|
| characterisation | 1 000 000 to 1 999 999 |
| fresh check | 2 000 000 to 2 999 999 |
| ring | 3 000 000 to 3 999 999 |
| path | 4 000 000 to 4 999 999 |

A cell list states the largest sample count of each purpose in a `[samples]` table, and reading the
list fails when a count would run past its range. `cells/sample.toml` holds the CI counts of the
architecture (characterisation 200, fresh check 200, ring 300, path 200), and a test reads every cell list
under `cells/` and `tests/cases/` and checks each against the ranges. A `[samples.sigma]` table
gives a cell fewer sigma samples than `characterisation`, never fewer than 50, and only to a cell
of the list. `cells/sample.toml` gives dfrtp_4 50, which is what fits CI (`doc/budget.md`), and
inv_1 takes 200. The sigma tables will read these counts.

## Tolerances of the sample deck

The sample deck keeps the nominal deck's `reltol=1e-4` and `trtol=1`. They were chosen on the
nominal timeline at a fixed step, before the sample decks had their own timeline and step. The
solver floor at inv_1 (`src/variation/floor.rs`) takes the larger of two changes with no
physical effect, a rerun of the zero-mismatch deck at half the step and that deck's offset from the
nominal deck, and holds it below a tenth of the sigma of 200 samples at the same point. At these
settings the largest ratio is 0.019, at the fall transition of the slow point (1.5 ns, 0.0005 pF),
where sigma is only 1.9 ps. Output crossings are read from a cubic through the solver points
(`doc/characterisation.md`), and with them a 20 ps step passes at `reltol=1e-4` (0.088) but fails
at `3e-3` (0.119), while a 40 ps step fails at every reltol (the ignored `settings_search` of
`tests/solver_floor.rs`, run on 2026-12-20 at 90c98d8). A looser reltol buys no time here: an inv_1
sample is bound by its parse and points, and one dfrtp_4 point took 1.16 s of analysis at
`reltol=1e-2` against 0.51 to 0.75 s at `1e-4` (command-line ngspice on the benchmark deck of
point 24, 2026-12-20). With equal settings, the zero-mismatch centre of a
sample deck falls exactly on the nominal value.

The floor does not fail when reltol is loosened a hundredfold to `1e-2` (largest ratio 0.095). A
rerun at half the step at the same reltol barely moves with reltol, and at `1e-2` the offset from
the nominal deck is still below a tenth of sigma. That case stays in `tests/solver_floor.rs` and on
`signoff/pending` as `invarro:miss:floor-reltol-hundredfold`. The same test holds that a reltol of 1
fails (0.69). The full table of the floor is in `doc/kit_variation.md`.

## Die-level global draw

The kit's `mc` section draws its process parameters per instance under ngspice, so it gives no
die-to-die variation (`doc/kit_variation.md`). `kit::global::DieDraw` reads the section, finds every
top-level `.param` whose value carries an `MC_PR_SWITCH` draw (103 of them, in
`parameters_fet_tt.spice`, `parameters_res_nom.spice`, `parameters_cap_nom.spice` and
`parameters/critical.spice`), and for each sample writes copies of those files in which each such
line is replaced by `.param NAME = VALUE`. The value is the kit's own expression evaluated at one
standard normal draw for that parameter, from our own generator (`stats::random`, splitmix64 and the
polar method) seeded by the sample's seed, so it does not depend on ngspice's generator. The copies
keep every other line and the line count. They are placed in `seed{seed}-DIGEST` inside the caller's folder
(`build/kit_report/die` for the kit report), where DIGEST is taken over the copies, and kept there,
so that every run and process that draws a seed includes the same paths and the cache returns its
die-level samples, while a run on another kit never overwrites them. Each copy is written
through a rename, and a leftover that differs from the draw is replaced. The model text loads the
section's files in their order with the copies in place, sets `MC_PR_SWITCH=0` so that no
per-instance draw is left, and sets `MC_MM_SWITCH` to 1 when mismatch is drawn as well. For a
sequential cell the special_nfet_01v8 model and mismatch files, taken from the kit's
`corners/tt.spice`, are added after them. Those transistors then carry mismatch but no global draw.

The draw follows ngspice's reading of each line. `GAUSS(0, r, 1)` is relative to its mean of zero,
so the junction capacitance terms of the fets do not vary, and `{1.0} + ...*EXP(AGAUSS(...))` centres
near 2. Neither is read by nfet_01v8 or pfet_01v8_hvt. Because each sample's model text differs,
every die-level sample is a fresh parse. The draw serves the global-variation study and the third
planted fault, never the sigma tables.
