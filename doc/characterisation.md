# Nominal characterisation

`invarro characterise LIST` reads a cell list (`cells/sample.toml`), the kit's tt Liberty for the
header and the index grids, each cell's netlist and the kit's LEF for its area. It then simulates
every cell on its grid with libngspice and writes one Liberty file and a short report into the
list's `out` folder.

## Netlists

The kit's tables were characterised on extracted layouts, while the kit's SPICE netlists carry
neither wiring capacitance nor the junction areas of the transistors (`ad`, `as`, `pd`, `ps`). On
the plain netlists our dfrtp_4 clock-to-Q delays sit 31 to 34 percent below the kit's. A cell list
therefore names the netlist that it characterises, and by default that is the extracted one.

| `netlist` | what the decks simulate | signoff's bar for the kit median |
|---|---|---|
| `"extracted"` (default) | `CELL.spice` written by `signoff extract` from the kit's layout (Magic, capacitance only) | `reference_extracted_pct` |
| `"plain"` | the cell's subcircuit in the kit's `sky130_fd_sc_hd.spice` | `reference_plain_pct` |
| a path holding `{cell}`, relative to the project's root | a netlist file of our own for each cell | `reference_extracted_pct` (see below) |

The list also names the signoff configuration that judges the library (`signoff =
"signoff/sample.toml"`). Signoff's arcs check compares our tables with its own ngspice runs, so it
must simulate the same netlist. Before anything is simulated, the run reads from that configuration
(includes followed, a cell's `[[cell]]` entry before `[library]`) which netlist signoff simulates
for each cell, and stops when it is not the list's. The locked limits that `signoff/sample.toml`
includes set `parasitics = "c"`, and the configuration sets no netlist of its own. An including file
cannot take that key away, so a plain list against `signoff/sample.toml` is refused, and the plain
test configuration `tests/cases/signoff/sample_plain.toml` states the corner itself instead of
including the locked file. A configuration that simulates a schematic or an RC extraction is refused, since
we characterise neither. For a path of our own the configuration sets the same path as `netlist`.
Signoff's help does not say which bar that key gets. In the one run made with it
(`signoff run --only reference` on 2026-12-20, with `netlist` naming the extracted files of the
sample) signoff applied `reference_extracted_pct`, and the run report names that limit.

For `"extracted"`, each run extracts once. It runs `signoff extract CONFIG CELLS --to
OUT/extract/RUN/netlists --out OUT/extract/RUN/logs` with `PDK_ROOT` set to the run's kit, where RUN
is named by the process and a count, and reads the netlists from there. Once every cell is read,
the folder is moved to `OUT/extracted` whole, so a reader of that folder never finds a half-written
netlist, and `OUT/extract/RUN` is removed. Two runs of one list in one project root therefore
neither race on `signoff extract`'s folders nor read each other's files. The decks of the studies
(the kit report, the solver floor, the benchmark) come from the same preparation with a folder of
their own in place of `OUT` (`build/kit_report`, `build/benchmark`). Extraction takes a few
seconds, so every run extracts afresh and no netlist is committed. A netlist must hold the cell's subcircuit with the kit's port order and, for an
extraction, at least one capacitor. A missing `signoff`, a failed extraction, a missing netlist, a
port list that differs from the kit's or an extraction without capacitors stops the run with the
cell named, and no library is written. Magic renames the nets inside a cell (`x1/n` becomes
`x1_n`), so the decks probe ports only and never an internal node.

## Decks

Each cell has a timing deck, a capacitance deck for each input, a leakage deck and, for a cell
with storage, a constraint deck, all rendered from `decks/cell.sp`. A deck holds the models, the cell's subcircuit copied from the kit's netlist, a
PWL source for every input, a capacitor on every output and `.save` lines for the measured nodes
only. The subcircuit is copied into the deck from the cell's netlist, so the cache key of every
job changes with any element of that netlist. A worker loads the deck once and drives it over its points with `alter` on the PWL sources
and on the load capacitors. Every transient runs with `reltol=1e-4`, `trtol=1` and a largest step
of 10 ps, the smallest slew of the kit's grids. The solver floor against sigma is measured in the
Monte Carlo work, which sets these tolerances from that measurement.

The models are loaded from the section of `libs.tech/combined/sky130.lib.spice` that the cell
list names (`tt`). We read the section's own `.param` and `.include` lines and write them into the
deck with absolute paths, rather than a `.lib` line. With a `.lib` line ngspice reads the files of
every section of the library. `doc/probes/lib_section_parse.sh` times both on an inverter deck, and
`tests/ngspice_models.rs` checks that both give the same inverter delay.

## Stimulus

Inputs are straight ramps. The full ramp of a table slew `s` takes
`s * slew_derate_from_library * 100 / (slew_upper - slew_lower)`, which is 1.67 `s` for the kit's
20 and 80 percent thresholds, and matches the kit's `normalized_driver_waveform`
(`tests/measure_header.rs`). Edges that only set up a state use a 10 ps slew.

| cell kind | one transient measures |
|---|---|
| combinational (inv_1, nand2_1) | for each arc, the input brought low, the side inputs set to their levels, then the input rising and falling |
| flip-flop with clear (dfrtp_4) | CLK rising with D high (Q rises), CLK rising with D low (Q falls), then from Q high RESET_B falling with CLK high, and again with CLK low (clear) |
| flip-flop with data paths (sdfxtp_1, edfxtp_1) | for every path and every level of the other inputs that its `when` allows, Q rising and then falling on rising clock edges |
| latch (dlxtn_2) | GATE_N opening with D opposite to Q, both ways (GATE_N to Q), then D rising and falling while the latch is open (D to Q) |
| clock gate (dlclkp_4, sdlclkp_2) | for every level of GATE and SCE that enables the gate, set while CLK is low, CLK rising and falling (CLK to GCLK) |

A cell is described in `cells/CELL.toml` by its kind, its pins and functions, and the table of its
kind (`[ff]` with its `[[ff.path]]` entries, `[latch]` or `[clock_gate]`). Functions are read in
Liberty's syntax and checked against the pins, and a description that cannot be read fails with the
line that holds the fault. The Liberty groups and functions are written from these descriptions.

The side states of an arc are all the levels of its other inputs under which the arc switches the
output. sdfxtp_1 has four for CLK to Q (SCE low with D switching and SCD at either level, SCE high
with SCD switching and D at either level), sdlclkp_2 three for CLK to GCLK (GATE, SCE or both
high), and edfxtp_1 one (DE high). A table measured in more than one side state takes the slowest
value at each point, and the report counts the points that each state won. A flip-flop path with a
`when` also gets a conditional timing group (`when : "!SCE"`, `sdf_cond : "SCE == 1'b0"`), whose
tables take the slowest of the states that its `when` allows. In the CI run recorded in
`doc/budget.md` the clear of dfrtp_4 was slowest with CLK low at 68 of 99 points of cell_fall and
87 of 99 of fall_transition.

Each measured edge is given a window of `settle_ns + settle_ns_per_pf * load` after its input
ramp (from the cell's description). The output must sit within 2 percent of its rail at the end of
the window, so a window too short for the load is an error and not a short transition. Delay runs
from the input's `input_threshold_pct_*` crossing to the output's `output_threshold_pct_*`
crossing, and transition is the time between the slew thresholds divided by the derate. Both are
measured in Rust from the saved vectors.

An output crossing is the root of a cubic through the two solver points on each side of it. The
root is found by bisection inside the interval whose ends lie on either side of the level, so it
never leaves that interval. The first and last interval of a waveform take a quadratic through
three points, a waveform of two points takes a line, and a point written twice counts once. The
settle checks read the output from the same cubic, so the value at a crossing time sits on its
level, while charge and the span of a held output stay linear. The input crossing is read from a
straight line, because ngspice puts a solver point on every corner of a PWL source
(`tests/ngspice_pwl_corners.rs`). The line is then exact on the ramp, and a cubic whose points
straddle a corner is not. On a tanh edge with 100 ps between 20 and 80 percent, sampled every
20 ps, the cubic lands within 0.044 ps of the exact crossing at 20, 50 and 80 percent, where a
line misses by up to 0.83 ps (`cubic_crossing_of_a_tanh_edge` in `src/measure/tests.rs`).

The cubic changed the sample library through interpolation alone. Every transient kept its 10 ps
step, and refinement planned the same 2,094 transients. We compared the library of 85172b4, read
from the cache of the run before, with a cold run of df80bc6 on 2026-12-20, both with `--jobs 2`
on cores 6 and 7, using the ignored test of `tests/table_change.rs`. Power, capacitance and
leakage did not change.

| tables | entries | largest change | at | largest relative change |
|---|---|---|---|---|
| delay | 504 | 0.30 ps | inv_1 cell_rise (0.01 ns, 0.0005 pF) | 1.2 percent, same entry |
| transition | 504 | 0.85 ps | inv_1 rise_transition (0.01 ns, 0.0005 pF) | 4.0 percent, same entry |
| constraint | 63 | 0.30 ps | dfrtp_4 recovery_rising rise_constraint (0.01 ns, 1.5 ns) | 0.39 percent, the same table at (1.5 ns, 1.5 ns) |

Both largest changes sit at inv_1's fastest corner, where rise_transition went from 21.33 to
20.49 ps. `doc/probes/crossing_reference.py` simulates that point alone. At a 1 ps step its
transition is 20.20 ps, and at 10 ps the line reads 21.32 ps and the cubic 20.47 ps.

Pin capacitance is charge over swing. The input under test rises and falls with a 50 ps slew while
the other inputs hold the levels that the description gives, and the charge through its source
over each edge and its window, divided by the supply, gives `rise_capacitance` and
`fall_capacitance`. `capacitance` is their mean. The cell starts in a known state: a flip-flop's
clear starts asserted, a flip-flop without a clear is clocked once, a latch is opened with its data
level and closed, and a clock gate's latch follows its enable while CLK is low.

## Constraints

Setup, hold, recovery and removal are found by bisection on the offset between the constrained
edge and the related clock edge, each taken at its 50 percent crossing, on a grid of clock
transition by constrained pin transition that starts as the kit's 3 by 3 `vio_3_3_1` grid and
is refined where it needs points (Grid refinement, below). Minimum pulse width uses the same
search on the width of a pulse between its two 50 percent crossings, on slews that start as the
kit's `constraint_3_0_1` slews. A width shorter than the ramps gives a runt whose edges meet part
way, as a real driver would.

| table | trial | passes when |
|---|---|---|
| `setup_rising` on D | D moves to the new level before CLK rises; Q starts at the other level | Q makes its edge and holds it, no more than 10 percent later than at a long offset |
| `hold_rising` on D | D leaves the captured level after CLK rises; Q starts at the other level | the same, for the old level |
| `recovery_rising` on RESET_B | RESET_B releases before CLK rises, D high | Q rises as for setup |
| `removal_rising` on RESET_B | RESET_B releases after CLK rises, D high | Q stays within 10 percent of the swing of ground from the start of the clock ramp to the end of the settle window after the RESET_B ramp, at every solver step |
| `min_pulse_width` on CLK, rise | a high pulse captures 1, then a full cycle captures 0 | both captures as for setup |
| `min_pulse_width` on CLK, fall | a low pulse whose closing edge captures 1, then a full cycle that captures 0 | both captures as for setup |
| `min_pulse_width` on RESET_B, fall | a clear pulse from Q high, then a clock edge that captures 1 | both captures as for setup |

A trial judges its output until the settle window after its last input ramp has ended, whichever
of the clock and the constrained pin that is. A slow RESET_B released after the clock ends its
ramp well after the clock's own window, and the flop can still capture D late in that ramp.

The bracket of a search runs from an offset that must fail (the constrained edge 0.5 ns plus both
ramps on the wrong side of the clock, or a 1 ps pulse) to a long offset (1 ns plus both full ramp
times, or 1 ns plus the ramp for a pulse). The long offset is tried first, and its clock to output
delays are the references of every later trial. A search whose long offset fails, whose failing end
passes, or that needs more halvings than the cell list's `halvings` to reach 0.1 ps fails its cell
with the reason. The value written is the smallest offset that passed, negative where that is what
was found. Trials run at the smallest load of the output's grid, with the nominal solver settings.

The flip-flops with data paths, the latch and the clock gates take their trials from their
functions. A flip-flop trial holds the other inputs at levels under which the old and the new
level of the constrained pin store different values, clocks in the starting Q, and passes on the
level that the next state gives with the new level (setup) or the old one (hold). Where that level
is the one already stored (edfxtp_1 with DE falling, which must hold Q) the output must stay
quiet instead, within 10 percent of the swing of its rail over the active clock phase and the
settle window, at every solver step. Where more than one set of levels does this (SCE with D and
SCD opposite, either way round, and DE with D at either level), each is searched and the table
takes the larger value at each entry. The report names the state that gave it.

| table | trial | passes when |
|---|---|---|
| `setup_rising` and `hold_rising` on D, SCD, SCE, DE | as for dfrtp_4's D, in each side state | Q captures the level as for dfrtp_4, or stays quiet where that level is the stored one |
| `min_pulse_width` on CLK of sdfxtp_1, edfxtp_1 | a high or low pulse as for dfrtp_4, through every data path, storing 1 first and 0 first | both captures, in every state |
| `setup_rising` of D on dlxtn_2 | D moves before GATE_N rises and closes the latch | Q follows D and holds after the closing edge, with a D to Q delay no more than 10 percent above the long offset's |
| `hold_rising` of D on dlxtn_2 | D moves after GATE_N closes the latch | Q holds its level within 10 percent of the swing from the closing edge to the settle window after the last D edge |
| `min_pulse_width` on GATE_N, fall | an open pulse that passes a new level, then a later opening that passes the next | both edges of Q complete |
| `setup_rising` and `hold_rising` on GATE and SCE of the clock gates | the enable moves before (setup) or after (hold) CLK rises | an enabled gate gives a full GCLK pulse whose delay is within 10 percent of the long offset's, a disabled gate keeps GCLK within 10 percent of ground over the high phase and the settle window |
| `min_pulse_width` on CLK of the clock gates, fall | a low pulse while the enable changes, then a rising edge | the rising edge gives a full GCLK pulse |

The worker runs a whole search on its loaded deck (`src/jobs/search.rs`), one job for each row of
a table's points in a round. The planner counts each search as its halving limit plus two
transients, and two more where it has a guessed bracket (below), which bounds the trials it can
run. The pass rules are in `src/measure/constraint.rs`.

A search of a point that a refinement round adds first tries a guessed bracket inside its own:
the spec's values of the previous round interpolated at the point, give or take four times the
bound of that value. After the long offset, the guess's long end and then its short end are
tried, and the halving goes on in whatever part of the bracket they leave, so a guess that misses
narrows the bracket less and never loses the threshold. A search on the kit's grid has no guess.

ngspice 45 can end a transient with "Timestep too small" at its stop when the stop lies half a
step of 10 ps past the step lattice of the last breakpoint. With the stop of one dfrtp_4 recovery
trial swept from 1.05 to 1.10 ns after its RESET_B ramp in steps of 1.25 ps, it failed at the
five stops half a step past the lattice and at none of the other 36 (`tests/ngspice_final_step.rs`
keeps one of them). A trial whose last ramp sets its window stops a settle window and 0.1 ns after
that ramp ends, which with dfrtp_4's settle window of 1.005 ns is such a place. The worker moves a
stop within a twentieth of a step of that half a quarter step later. The checks end before the
stop, so what they judge does not move.

## Power and leakage

Leakage is measured in every state that a `when` names: every input combination with each output
level that the state allows (12 states for dfrtp_4, whose clear stores 0 only, 2 for inv_1, 32 for
sdfxtp_1, 16 for edfxtp_1, 6 for dlxtn_2, whose open latch passes D, 6 for dlclkp_4 and 12 for
sdlclkp_2, whose GCLK is low while CLK is low). A short
transient sets the state up, and the output must sit at the state's level. Some internal nodes of
the flop then relax through leakage over microseconds, so the power is taken from a DC operating
point instead. With every input high, the supply current of dfrtp_4 averaged 21 nA 3 ns after the
last edge and still 53 pA after 1 us (`doc/probes/leakage_settling.sh`, run on 2026-12-20), while
its operating point gives 24.2 pW, or 13 pA, in the CI run of 4b77c09. The worker loads the deck
again with a `.nodeset` for every node at its final voltage, holds each input at its level and
runs `op`. The power is that of every source.
Leakage decks run with gmin 1e-15 S, because ngspice's default of 1e-12 S puts 1.8 pA across every
junction. The same probe gives inv_1 with A low 1.93 pA under the default and 0.13 pA under 1e-15 S.
`cell_leakage_power` is the mean of the states.

Internal energy is the supply's charge over a window times the supply voltage, less the cell's
mean leakage over the window, in pJ (the header's volt times picofarad). An output arc takes the
windows of its measured edges from the timing transients, each 2.5 settle windows long, because
the 2 percent of the swing that a delay window leaves is 11.7 fJ on a 0.18 pF load, more than
inv_1's own energy. The next edge waits for the window, so the nominal transients are longer than
the sample decks', which write no power. Energies are taken at the points of the kit's
`power_outputs_1` grid, which the timing grid contains. Where the output rises the load's `C V^2`
is taken off, since the supply charges the load then. Where several side states drive the arc
(the clear of dfrtp_4 with CLK high and low), the larger energy is written. An input's
`power_inputs_1` table comes from the capacitance deck, run at each of the kit's slews, in the
state that the description gives for the pin, and the run fails if an output crosses the output
threshold. A fast edge couples into a held output without switching it (nand2_1's Y dips 0.19 V
when A falls in 10 ps with B low), and that charge is part of the input's energy. inv_1's input
has no such table, because its output always switches. sdfxtp_1's D takes its energy with CLK high
and the master latch closed. With CLK low the master follows D, and a rise and fall at 10 ps then
take 35.3 fJ from the supply against 9.9 fJ with CLK high (`ngspice -b` on the extracted netlist,
0.5 fF on Q). Signoff's own states of the pin reached at most 22.9 fJ in the release run, so the
CLK-low figure failed its energy check.

The kit splits the load's energy between the edges (`fall_power` goes negative at large loads), so
its rise and fall tables differ from ours one by one, while their sum is the same quantity.
Signoff compares that sum.

## Second computations

Signoff simulates each constraint at one grid point but not its exact value, and compares
capacitance, leakage and energy only within a factor of 1.35. `tests/second_computations.rs`
therefore checks one point of each against decks of its own, run through `ngspice -b` with its own
`.meas` lines and its own small judging code.

| figure | second computation | bound |
|---|---|---|
| dfrtp_4 setup (rise) and hold (fall) at CLK 0.5 ns, D 0.5 ns | the trial at the found offset captures within 10 percent push-out, 30 percent short it does not | pass or fail |
| dfrtp_4 removal at CLK 0.01 ns, RESET_B 1.5 ns | Q stays at ground until the settle window after the RESET_B ramp, released at the found offset, and a release 650 ps after the clock that lets Q rise lies below the found offset | pass or fail |
| inv_1 leakage with A high | `.op` of the extracted netlist, gmin 1e-15 S | 1 percent |
| inv_1 rise plus fall energy at 0.122 ns, 0.18 pF | the cycle's supply charge times 1.8 V, less C V^2 and leakage | 3 percent |
| inv_1 A capacitance | input current over dV/dt in the middle 60 percent of a 1 ns ramp | 20 percent, for the Miller coupling to Y |

The energy check also puts the load term back into the written value, which must then fail. The
capacitance check catches a factor of 2 but not a swap of rise and fall, which differ by 0.2
percent on inv_1. A run of the test at 1253225 (`cargo test --release --test second_computations --
--nocapture`) gave leakage within 0.001 percent, energy within 0.35 percent (8374 percent off with
the load term put back), capacitance 9.6 percent (rise) and 8.9 percent (fall) below the ramp's
figure, and setup and hold captured at their found offsets with 9.98 percent push-out and failed 30
percent short. Released at the written removal of 698.8 ps, RESET_B left Q within 1 mV of ground,
and released at 650 ps it let Q reach 1.8 V.

## Grid refinement

The grid of a cell starts as the kit's `index_1` (input transition) and `index_2` (load). Each
round simulates the grid points not yet simulated and the centre of every interval not yet
checked, and compares the centre with the bilinear interpolation of its four corners on every
table of the transient. Where one misses by more than 0.8 of the signoff bound (5 percent or 2 ps,
whichever is larger), both axes gain the interval's midpoint. The refined grid is the grid of
every table of that transient. After `refine_rounds` rounds the remaining misses are listed in the
report. Before each round the planner adds up the transients it would run and stops with an error,
writing no library, when the run's total would pass the cell list's `budget`. A transient counts
10 ps over its largest step, so every nominal transient counts one, and the sigma samples
(`doc/monte_carlo.md`) count against the same budget, while the moves of their step refinement
count against the list's `refine_reserve`.

Constraint and pulse width tables are refined in the same rounds, each on a grid of its own that
starts as the kit's and is shared by the side states that feed the table. An interval of a table
of two axes is judged at its centre, and an interval of a pulse width at its centre and its two
quarter points, since a pulse width can bend near the fast end of an interval and still pass
straight through its centre. The table's value at a point is the largest of its side states
there, searched as on the grid, and the interpolation of the interval's corners must lie within
0.8 of 5 percent or 2 ps of it. A search ends with its threshold inside a bracket at most 0.1 ps
wide, and a searched point misses by the larger of the misses at the bracket's two ends. A pulse
width is also judged between those points. On each stretch
between two of the interval's five points (corners included) we take the curve as a parabola
through the stretch's ends, with the second divided difference at either end as its curvature,
and judge it at sixteenths of the stretch. This catches a curve that is flat at one end of an
interval and steep towards its centre, as dfrtp_4's CLK low pulse is between 0.01 and 0.1325 ns,
where the largest miss lies between the first quarter point and the centre. A pulse width
interval is judged by the worst of its judged and modelled points. An interval that misses gains
its midpoint on each axis of the table. After `refine_rounds` rounds a table goes on gaining
points only where a judged point misses the bound itself, for at most four more rounds
(`BOUND_ROUNDS` in `src/arcs/refine.rs`). In those rounds an interval of two axes whose centre
misses 0.8 of the bound is judged again in the next round at eight more points: the midpoints of
its four edges and the quarter points of its two middle lines. A table that bends more along one
edge of an interval than along the other misses more there than at the centre, as dfrtp_4's hold
with D falling does along D at CLK 1 to 1.5 ns. Where the worst point of an interval that misses
the bound lies on one of its edges, only the other axis gains the interval's midpoint, since the
table interpolates along the edge alone there, and that point becomes a grid point. A cell whose
tables still miss the bound after those rounds fails and is left out of the library, with the
points named. The judged points past 0.8 of the bound that the final grids keep, each within the
bound, are listed in the report beside each table's grid. `tests/constraint_between_points.rs` compares each of dfrtp_4's tables,
looked up as STA does, with a bisection at 0.157 and 1.2 ns on each axis, points that no
refinement lands on, and the CLK low pulse at 0.06 ns.

An interval of two axes whose centre stays within 0.8 of the bound is judged at its centre alone.
`two_axis_points_probed` in `tests/constraint_between_points.rs`, a study that the suite ignores,
bisected the centre of every interval of dfrtp_4's six tables of two axes in the sample library that
`characterise cells/sample.toml` writes (SHA-256 9de9824f...1011, the sources of b7f29ea,
2026-12-26), and the twelve other points of the quarter lattice in each of the three intervals of
each table nearest the bound at their centres, 216 in all. None missed the bound. The worst was
0.989 of it, at an edge midpoint of setup_rising rise_constraint (CLK 0.3775 ns, D 0.07125 ns),
which the refinement had judged at 0.969. Of the 18 intervals, 13 had centres at 0.33 to 0.79 of the
bound by the probe's bisection. Their points stood at 0.895 of the bound at most, and at up to 2.08
times the centre's miss (removal, centre at 0.33). So the bound between the points of an interval
judged at its centre alone rests on this probe, not on a rule. `tests/constraint_between_points.rs`
bisects eight points of two-axis tables off their grid in CI and fails on any miss.

## Results and failures

Jobs are cached in `build/cache/` under the SHA-256 of the schema number, the ngspice version, a
digest of every file that the deck loads (nested includes followed), the deck text and the points
with their measurement definitions. An entry is used only when it parses and has a finite value
for every measure of every point.

A job that fails (an ngspice error line, a missing crossing, an unsettled output) fails its cell.
So does a table that is not usable (a transition that is not positive, a value that is not
finite). Such a cell is left out of the library, named in its header comments and the report, and
the run exits with status 3. A worker that dies fails only its job, but the run then writes no
library and exits 1.

## Writing the library

The header repeats the shipped tt Liberty's units, thresholds, derate, operating conditions,
voltage maps and driver waveform. Each table carries its own `index_1` and `index_2`, because
refined grids differ from cell to cell, and each shape has a template named after it
(`del_1_13_13`). The writer emits the Liberty text itself. liberty-db 0.17.5 starts its output
with a `**` comment line, which OpenSTA rejects, and the crate is not used. `tests/liberty_writer.rs`
reads a written library back with OpenSTA (every table value through `report_dcalc`) and Yosys.

Input pins carry `capacitance`, `rise_capacitance` and `fall_capacitance` and the header's
`default_max_transition`. Output pins carry the largest load of their grid as `max_capacitance`
and the largest transition of their tables as `max_transition`. Groups of a cell that are not
characterised yet are named in a comment inside the cell and are not written. Power tables and
constraint tables on the kit's grid are written on the kit's own templates (`vio_3_3_1`,
`constraint_3_0_1`, `power_inputs_1`, `power_outputs_1`), which the header defines as the kit
does. A refined constraint table takes a template of its shape named as the kit names its own,
`vio_9_7_1` for 9 by 7 and `constraint_5_0_1` for 5 points, with the kit template's variables.

Each cell's storage group is written from its description. A flip-flop gets an `ff` group and a
latch a `latch` group, both on the state `IQ` and `IQ_N`. A clock gate gets
`clock_gating_integrated_cell`, the `clock_gate_*_pin` attributes on its pins, an internal pin `IQ`
for its latch node, `state_function : "CLK & IQ"` on its output and a `statetable`. The value is
`latch_posedge`, or `latch_posedge_precontrol` when a test pin joins the enable ahead of the latch
as SCE does in sdlclkp_2. The rows of the statetable come from evaluating the description's
`enable` at every level of its inputs with the clock low, and one more row holds the node (`N`)
while the clock is high. OpenSTA marks instances of both gates as clock gates (`is_clock_gate`).
Yosys imports them with `read_liberty -lib`, and without `-lib` it skips them, because it builds a
cell's model from `function`, `ff` and `latch` alone. `tests/liberty_groups.rs` reads all of this
back from a written file.

## Against the kit

`doc/probes/netlist_medians.sh` characterises the sample on both netlists, runs signoff on each
and splits signoff's `models/reference.tt.csv` by table with `doc/probes/kit_medians.py`. Its run
on 2026-12-20 with the code of commit 5f96878, on the 8-core development machine, gave the figures
below. The
error is ours against the kit's, and a positive sign means that our value is the larger.

| | plain | extracted |
|---|---|---|
| signoff configuration | `tests/cases/signoff/sample_plain.toml` | `signoff/sample.toml` (`parasitics = "c"`) |
| grid of inv_1 (refinement rounds) | 13 by 13 (3) | 10 by 12 (2) |
| grid of dfrtp_4 (refinement rounds) | 9 by 11 (2) | 8 by 11 (2) |
| transients | 558 | 421 |
| signoff reference, median of all entries | 16.91 percent of 1270 (bar 25) | 4.62 percent of 1008 (bar 10) |
| signoff arcs | 24 of 24 pass | 24 of 24 pass |
| signoff verdict | SIGNOFF PASS | SIGNOFF PASS |

| cell | arc | table | plain median % | plain signed % | extracted median % | extracted signed % |
|---|---|---|---|---|---|---|
| dfrtp_4 | CLK to Q | cell_fall | 31.0 | -31.0 | 5.5 | +5.5 |
| dfrtp_4 | CLK to Q | cell_rise | 34.3 | -34.3 | 2.2 | +1.2 |
| dfrtp_4 | CLK to Q | fall_transition | 16.4 | -16.4 | 8.5 | +7.3 |
| dfrtp_4 | CLK to Q | rise_transition | 17.5 | -17.5 | 2.2 | +1.3 |
| dfrtp_4 | RESET_B to Q | cell_fall | 14.2 | -14.2 | 0.9 | +0.7 |
| dfrtp_4 | RESET_B to Q | fall_transition | 19.9 | -19.9 | 4.9 | +2.8 |
| inv_1 | A to Y | cell_fall | 14.3 | -14.3 | 4.0 | -4.0 |
| inv_1 | A to Y | cell_rise | 20.7 | +20.7 | 26.3 | +26.3 |
| inv_1 | A to Y | fall_transition | 6.1 | -6.1 | 3.9 | +0.9 |
| inv_1 | A to Y | rise_transition | 8.3 | +4.2 | 17.1 | +17.1 |

Extraction brings every dfrtp_4 table and the inv_1 fall tables within 9 percent of the kit. The
rise of inv_1 goes the other way. It is already slower than the kit's on the plain netlist, and the
wiring capacitance makes it slower still (+26.3 percent for cell_rise, +17.1 percent for
rise_transition). Over the grid the two delay tables of inv_1 move apart as the input slew grows.
At the largest slew (1.5 ns) and the smallest load our rise delay is 110 ps above the kit's and our
fall delay 54 ps below it, where it turns negative. That is what an inverter with a lower switching
point gives, because a slow input ramp reaches a lower threshold later on a falling input and
earlier on a rising one. `doc/probes/inv_switching_point.sh` (2026-12-20, extracted netlist, tt)
puts inv_1's DC switching point at 0.798 V. The ramp of a 1.5 ns slew moves 0.72 V per ns, so the
shift at that corner would follow from a kit switching point some 60 mV higher, for example a
stronger pull-up in the models that the kit's tables were made with. That last step is an
inference from our tables, and we have not simulated the kit's older models. The signoff bar is
the median over every entry, which these two tables do not move past 10 percent, and no bar
applies to a single table.

Refinement needed fewer points on the extracted netlist (421 transients against 558), and the
plain inv_1 needed a third round. Signoff's median runs over our refined grids, so a cell whose grid gains many points weighs more in
it than one that keeps the kit's 7 by 7.

### Constraints against the kit

CI's signoff no longer sees dfrtp_4, which check-sigma leaves out of the sample library. The
figures below therefore come from `signoff run signoff/sample.toml --only reference,arcs` on the
library that `invarro characterise cells/sample.toml` wrote with the refinement described above
(SHA-256 9de9824f...1011, 2026-12-26, the sources of b7f29ea), before any check.
Signoff put our constraints 11.97 percent
from the kit's at the median (`kit_median_error_tt_constraints_pct`, which no bar judges; 8.98
percent on the kit's grids alone before the refinement), while its arcs check found each dfrtp_4
constraint table working at its value and disturbed 30 percent short of it at one grid point. The
difference is ours less the kit's, over the entries of each table. At the points that refinement
added, the kit's value is its own 3 by 3 table interpolated, so these differences hold the kit's
interpolation error as well as ours, and a table that gains many points weighs more in the median.

| pin | table | entries | median of the magnitude, ps | smallest, ps | largest, ps |
|---|---|---|---|---|---|
| D | setup_rising rise_constraint | 63 | 19 | -13 | +56 |
| D | setup_rising fall_constraint | 60 | 13 | -9 | +64 |
| D | hold_rising rise_constraint | 100 | 14 | -50 | +13 |
| D | hold_rising fall_constraint | 80 | 9 | -45 | +16 |
| RESET_B | recovery_rising rise_constraint | 110 | 12 | -33 | +46 |
| RESET_B | removal_rising rise_constraint | 16 | 15 | -56 | +12 |
| CLK | min_pulse_width rise_constraint | 6 | 399 | -2067 | -3 |
| CLK | min_pulse_width fall_constraint | 6 | 144 | -1599 | -16 |
| RESET_B | min_pulse_width fall_constraint | 3 | 75 | -1082 | +22 |

Setup, hold, recovery and removal follow the kit's within tens of picoseconds, with our setup a
little longer and our hold a little shorter, which is what the 10 percent push-out rule gives
against a looser one. The pulse widths agree at the fastest slew and fall far below the kit's at
the slow ones. The kit's are the full ramp time there (0.833 ns at 0.5 ns and 2.5 ns at 1.5 ns,
which is the slew over 0.6), while ours are the shortest pulse, runts included, after which the
flop still captures within the push-out.
