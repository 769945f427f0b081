use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, bail};

use super::sigma::CellSigma;
use super::storage::storage;
use super::{CellRun, KitGrid, Setting, bits, on_grid};
use crate::arcs::function::Function;
use crate::arcs::refine::{BOUND_ROUNDS, ConstraintGrid, ConstraintInterval, ConstraintPoint, Grid, Interval, REFINE_SHARE, bound_share, misses, short, slowest, slowest_under};
use crate::arcs::stimulus::{self, Target};
use crate::jobs::JobResult;
use crate::kit::header::{Header, Template};
use crate::kit::netlist::Subckt;
use crate::liberty::model::{Cell, Direction, InternalPower, Leakage, PgPin, Pin, SigmaTable, SigmaType, Table, TableKind, TemplateTable, Timing};
use crate::measure::Edge;
use crate::measure::constraint::{held, largest};

/// Cells whose tables were built, those left out with the reason, and which side state won where.
pub(super) struct Built {
    pub cells: Vec<Cell>,
    pub left_out: Vec<(String, String)>,
    pub states: Vec<String>,
    /// Templates of refined constraint tables, which the kit's header lacks.
    pub templates: Vec<Template>,
}

/// Checks the interval centres of each active cell after a round, and splits the intervals that
/// miss, until the list's rounds are spent.
pub(super) fn refine(cells: &mut [CellRun], setting: &Setting, round: usize, rounds: usize) {
    for cell in cells.iter_mut() {
        if cell.active() {
            cell.rounds = round + 1;
            match check_intervals(cell, setting) {
                Err(error) => {
                    cell.failure = Some(format!("{error:#}"));
                }
                Ok(marks) if marks.is_empty() => cell.done = true,
                Ok(marks) if round >= rounds => {
                    cell.misses_left = marks.iter().map(|m| describe_interval(&cell.grid, m)).collect();
                    cell.done = true;
                }
                Ok(marks) => {
                    let intervals: Vec<Interval> = marks.iter().map(|m| m.0).collect();
                    cell.grid = cell.grid.split(&intervals);
                }
            }
        }
        if cell.constraints_active() {
            cell.constraint_rounds = round + 1;
            cell.constraint_known = cell.constraint_grids.clone();
            match check_constraint_intervals(cell) {
                Err(error) => {
                    cell.failure = Some(format!("{error:#}"));
                }
                Ok(marks) => split_constraint_marks(cell, marks, round, rounds),
            }
        }
    }
}

/// An interval of a constraint table whose worst judged point misses 0.8 of the bound.
#[derive(Debug, Clone)]
pub(super) struct ConstraintMark {
    pub table: String,
    pub interval: ConstraintInterval,
    /// The worst judged point: interpolated and searched values and where.
    pub what: String,
    /// Its miss as a share of the bound.
    pub share: f64,
    /// Where the worst judged point lies.
    pub at: ConstraintPoint,
}

impl ConstraintMark {
    fn past_bound(&self) -> bool {
        self.share > 1.0
    }

    pub fn describe(&self) -> String {
        format!("{}, {}: {}", self.table, self.interval.describe(), self.what)
    }
}

/// What a round's marks leave of a cell's constraint tables.
#[derive(Debug, PartialEq)]
enum Settled {
    /// Some intervals were split or are judged at their dense points, whose searches run next
    /// round.
    Split,
    /// Nothing was split or judged again: the misses left, each past 0.8 of the bound and within
    /// the bound.
    Done(Vec<String>),
    /// Intervals still past the bound after the last round, named.
    Missed(String),
}

fn split_constraint_marks(cell: &mut CellRun, marks: Vec<ConstraintMark>, round: usize, rounds: usize) {
    let judged = Judged { checked: &mut cell.constraint_checked, dense: &mut cell.constraint_dense };
    match settle_marks(&mut cell.constraint_grids, &mut cell.constraint_marks, judged, marks, round, rounds) {
        Settled::Split => {}
        Settled::Done(left) => {
            cell.constraint_misses_left = left;
            cell.constraints_done = true;
        }
        Settled::Missed(named) => cell.failure = Some(named),
    }
}

/// The intervals of a cell's constraint tables that were judged, and those judged at their dense
/// points, each by table name and key.
struct Judged<'a> {
    checked: &'a mut BTreeSet<(String, (u64, u64, u64, u64))>,
    dense: &'a mut BTreeSet<(String, (u64, u64, u64, u64))>,
}

/// Splits the intervals marked in a round: each one while the list's `rounds` last, and after them
/// those whose worst judged point misses the bound itself, for at most `BOUND_ROUNDS` more rounds.
/// After the list's rounds, an interval of two axes marked within the bound and judged at its
/// centre alone is judged again next round at its dense points, and its mark is dropped. When no
/// interval is split or judged again the tables are done, and the marks of every round whose
/// interval the final grids still hold are the misses left. Tables that still miss the bound after
/// the last of those rounds fail their cell.
fn settle_marks(grids: &mut BTreeMap<String, ConstraintGrid>, kept: &mut Vec<ConstraintMark>, judged: Judged, marks: Vec<ConstraintMark>, round: usize, rounds: usize) -> Settled {
    let judge_again = |mark: &ConstraintMark| round >= rounds && !mark.past_bound() && mark.interval.constrained.is_some() && !judged.dense.contains(&(mark.table.clone(), mark.interval.key()));
    let (again, marks): (Vec<ConstraintMark>, Vec<ConstraintMark>) = marks.into_iter().partition(|mark| judge_again(mark));
    let split: Vec<&ConstraintMark> = marks.iter().filter(|mark| round < rounds || mark.past_bound()).collect();
    if !split.is_empty() && round >= rounds + BOUND_ROUNDS {
        let named: Vec<String> = split.iter().map(|mark| format!("{} ({:.2} of the bound)", mark.describe(), mark.share)).collect();
        return Settled::Missed(format!("constraint interpolation misses 5 percent or 2 ps after {} rounds: {}", round + 1, named.join("; ")));
    }
    for mark in &split {
        let Some(grid) = grids.get_mut(&mark.table) else { return Settled::Missed(format!("{}: the marked table has no grid", mark.describe())) };
        *grid = grid.split_at(mark.interval, mark.at);
    }
    let done = split.is_empty() && again.is_empty();
    for mark in again {
        let key = (mark.table, mark.interval.key());
        judged.checked.remove(&key);
        judged.dense.insert(key);
    }
    kept.extend(marks);
    if !done {
        return Settled::Split;
    }
    let held = |mark: &&ConstraintMark| grids.get(&mark.table).is_some_and(|grid| grid.intervals().iter().any(|interval| interval.key() == mark.interval.key()));
    Settled::Done(kept.iter().filter(held).map(ConstraintMark::describe).collect())
}

/// Intervals of the constraint tables not checked before whose worst judged point misses 0.8 of
/// the bound. The table's value at a point is the largest of its side states there.
fn check_constraint_intervals(cell: &mut CellRun) -> Result<Vec<ConstraintMark>> {
    let mut marks = Vec::new();
    let mut unchecked: Vec<(String, Vec<ConstraintInterval>)> = Vec::new();
    for (table, grid) in &cell.constraint_grids {
        let intervals = grid.intervals().into_iter().filter(|interval| cell.constraint_checked.insert((table.clone(), interval.key()))).collect();
        unchecked.push((table.clone(), intervals));
    }
    let cell = &*cell;
    for (table, unchecked) in unchecked {
        let states: Vec<usize> = cell.constraints.iter().enumerate().filter(|(_, (spec, _))| spec.table_name() == table).map(|(number, _)| number).collect();
        // the table's threshold lies between the largest failing offset and the largest value
        let value = |point: ConstraintPoint| -> Result<(f64, f64)> {
            let candidates = states.iter().map(|&number| Ok((cell.constraints[number].0.state_name(), cell.found_value(number, point)?))).collect::<Result<Vec<_>>>()?;
            let failing = states.iter().map(|&number| Ok((cell.constraints[number].0.state_name(), cell.found_failing(number, point)?))).collect::<Result<Vec<_>>>()?;
            Ok((largest(&candidates).with_context(|| table.clone())?.1, largest(&failing).with_context(|| table.clone())?.1))
        };
        let dense = |interval: &ConstraintInterval| cell.constraint_dense.contains(&(table.clone(), interval.key()));
        for (interval, what, share, at) in interval_misses(&unchecked, dense, value)? {
            marks.push(ConstraintMark { table: table.clone(), interval, what, share, at });
        }
    }
    Ok(marks)
}

/// The intervals whose worst judged point misses the interpolation of their corners by more than
/// 0.8 of the bound, by the values that `value` gives in ns, with that point's figures and its
/// miss as a share of the bound. `value` gives the value found at a point and the other end of the
/// search's last bracket, and a searched point misses by the larger of the two misses, since its
/// threshold may lie anywhere between them. An interval for which `dense` holds is judged at its
/// dense points. On a table of one axis the curve modelled between the judged points is judged as
/// well.
fn interval_misses(intervals: &[ConstraintInterval], dense: impl Fn(&ConstraintInterval) -> bool, value: impl Fn(ConstraintPoint) -> Result<(f64, f64)>) -> Result<Vec<(ConstraintInterval, String, f64, ConstraintPoint)>> {
    let mut marks = Vec::new();
    for &interval in intervals {
        let corners = interval.corners().into_iter().map(|point| Ok(value(point)?.0)).collect::<Result<Vec<_>>>()?;
        let mut judged = Vec::new();
        for point in interval.checks(dense(&interval)) {
            let (found, failing) = value(point)?;
            judged.push((point, interval.between(&corners, point), found, failing, "searched"));
        }

        let searched: Vec<(ConstraintPoint, f64)> = judged.iter().map(|&(point, _, value, _, _)| (point, value)).collect();
        let modelled = interval.between_judged(&corners, &searched).into_iter().map(|(related, interpolated, curve)| ((related, None), interpolated, curve, curve, "modelled"));
        judged.extend(modelled);

        let mut worst: Option<(f64, f64, f64, ConstraintPoint, &str)> = None;
        for (point, interpolated, found, failing, how) in judged {
            let shares = [bound_share(interpolated, found), bound_share(interpolated, failing)];
            if shares.iter().any(|share| !share.is_finite()) {
                bail!("{}: no finite miss at {point:?} ({interpolated} ns interpolated, {found} ns {how}, {failing} ns failing)", interval.describe());
            }
            let share = shares[0].max(shares[1]);
            if worst.is_none_or(|(_, _, most, _, _)| share > most) {
                worst = Some((interpolated, found, share, point, how));
            }
        }
        let Some((interpolated, found, share, point, how)) = worst else { bail!("{}: no point to judge", interval.describe()) };
        if share > REFINE_SHARE {
            let at = match point.1 {
                Some(constrained) => format!("({} ns, {} ns)", short(point.0), short(constrained)),
                None => format!("{} ns", short(point.0)),
            };
            marks.push((interval, format!("{interpolated:.5} ns interpolated, {found:.5} ns {how} at {at}"), share, point));
        }
    }
    Ok(marks)
}

/// The Liberty cell of every cell that has all its results, and the reason for each that has not.
pub(super) fn build(cells: &[CellRun], setting: &Setting) -> Built {
    let mut built = Built { cells: Vec::new(), left_out: Vec::new(), states: Vec::new(), templates: Vec::new() };
    for cell in cells {
        let result = match &cell.failure {
            Some(reason) => Err(anyhow::anyhow!("{reason}")),
            None => build_cell(cell, setting),
        };
        match result {
            Ok((liberty_cell, winners, templates)) => {
                for template in templates {
                    if !built.templates.contains(&template) {
                        built.templates.push(template);
                    }
                }
                for ((table, state), count) in winners {
                    built.states.push(format!("{} {table}: {state} gives the value at {count} points", liberty_cell.name));
                }
                built.cells.push(liberty_cell);
            }
            Err(error) => built.left_out.push((cell.description.name.clone(), format!("{error:#}"))),
        }
    }
    built
}

type Mark = (Interval, String);

fn describe_interval(grid: &Grid, mark: &Mark) -> String {
    let (s0, s1, l0, l1) = grid.corners(mark.0);
    format!("slew {s0}..{s1} ns, load {l0}..{l1} pF: {}", mark.1)
}

/// Intervals whose centre misses interpolation on any table of the cell.
fn check_intervals(cell: &mut CellRun, setting: &Setting) -> Result<Vec<Mark>> {
    let mut marks = Vec::new();
    'interval: for interval in cell.grid.intervals() {
        let (s0, s1, l0, l1) = cell.grid.corners(interval);
        let id = (s0.to_bits(), s1.to_bits(), l0.to_bits(), l1.to_bits());
        if !cell.checked.insert(id) {
            continue;
        }
        let (sc, lc) = cell.grid.center(interval);
        let stimulus = setting.stimulus(cell, sc, lc);
        for (position, (_, target)) in stimulus.measures.iter().enumerate() {
            let Target::Timing { timing, delay, transition, .. } = target else { continue };
            for (slot, kind) in [(0, *delay), (1, *transition)] {
                let value = |s: f64, l: f64| -> Result<f64> {
                    let values = cell.values.get(&bits(s, l)).context("a grid point was not simulated")?;
                    Ok(values[position][slot] * 1e9)
                };
                let corners = [value(s0, l0)?, value(s0, l1)?, value(s1, l0)?, value(s1, l1)?];
                let center = value(sc, lc)?;
                if misses(&corners, center) {
                    let spec = &cell.timings[*timing];
                    let mean = corners.iter().sum::<f64>() / 4.0;
                    let what = format!("{} to {} {}: {mean:.5} ns interpolated, {center:.5} ns simulated", spec.related_pin, spec.pin, kind.liberty_name());
                    marks.push((interval, what));
                    continue 'interval;
                }
            }
        }
    }
    Ok(marks)
}

/// Supply energy of a window less the cell's leakage over it, in joules. ngspice counts a
/// source's current positive into its + terminal, so a delivering supply reads negative.
fn supply_energy(charge: f64, window: (f64, f64), vdd: f64, leakage_watts: f64) -> f64 {
    -charge * vdd - leakage_watts * (window.1 - window.0)
}

fn window(measure: &crate::jobs::Measure) -> Result<(f64, f64)> {
    match measure {
        crate::jobs::Measure::Charge { from, to, .. } | crate::jobs::Measure::Span { from, to, .. } => Ok((*from, *to)),
        _ => bail!("no window on this measure"),
    }
}

impl CellRun {
    /// Mean leakage of the measured states, in watts.
    fn leakage_watts(&self) -> Result<f64> {
        if self.leakage.is_empty() || self.leakage.iter().any(|v| !v.is_finite()) {
            bail!("{}: energy needs the leakage, which was not measured", self.description.name);
        }
        Ok(self.leakage.iter().sum::<f64>() / self.leakage.len() as f64 * 1e-9)
    }
}

/// Input energies of one pin at each slew, in pJ. Needs the cell's leakage.
fn input_energies(cell: &CellRun, pin: &str, result: &JobResult, setting: &Setting) -> Result<Vec<[f64; 2]>> {
    let (_, grid, _) = cell.input_power.iter().find(|(p, _, _)| p == pin).context("input power grid")?;
    let description = cell.description.capacitances.iter().find(|c| c.pin == pin).context("capacitance entry")?;
    let leakage = cell.leakage_watts()?;
    let mut energies = Vec::new();
    for (&slew, values) in grid.index_1.iter().zip(&result.points) {
        let stimulus = stimulus::capacitance_stimulus(&cell.description, &setting.thresholds, description, slew, cell.capacitance_load);
        let mut pair = [f64::NAN; 2];
        for ((measure, target), values) in stimulus.measures.iter().zip(values) {
            match target {
                Target::InputEnergy { edge } => {
                    let slot = if *edge == Edge::Rise { 0 } else { 1 };
                    pair[slot] = supply_energy(values[0], window(measure)?, setting.vdd, leakage) * 1e12;
                }
                Target::Still { output } => {
                    if !held(values[0], values[1], setting.vdd, &setting.thresholds)? {
                        bail!("{output} moved from {:.3} to {:.3} V while {pin} toggled at {slew} ns, so the toggles are no input power", values[0], values[1]);
                    }
                }
                _ => {}
            }
        }
        if pair.iter().any(|e| !e.is_finite()) {
            bail!("{pin} at {slew} ns has no rise or fall energy");
        }
        energies.push(pair);
    }
    if energies.len() != grid.index_1.len() {
        bail!("{pin}: {} slews but {} results", grid.index_1.len(), energies.len());
    }
    Ok(energies)
}

/// Internal power of each output arc on the kit's grid: the larger energy of its side states at
/// each point, less the load's C V^2 where the output rises and the supply charges the load.
fn output_power(cell: &CellRun, setting: &Setting) -> Result<BTreeMap<usize, InternalPower>> {
    let mut groups: BTreeMap<usize, InternalPower> = BTreeMap::new();
    let leakage = cell.leakage_watts()?;
    for (timing, edge, grid) in &cell.output_power {
        let mut values = Vec::new();
        let (mut slews, mut loads) = (Vec::new(), Vec::new());
        for &kit_slew in &grid.index_1 {
            slews.push(on_grid(&cell.grid.slews, kit_slew)?);
        }
        for &kit_load in &grid.index_2 {
            loads.push(on_grid(&cell.grid.loads, kit_load)?);
        }
        for &slew in &slews {
            for &load in &loads {
                let point = cell.values.get(&bits(slew, load)).context("a power grid point was not simulated")?;
                let stimulus = setting.stimulus(cell, slew, load);
                let mut candidates = Vec::new();
                for ((measure, target), values) in stimulus.measures.iter().zip(point) {
                    let Target::Energy { timing: t, edge: e, state } = target else { continue };
                    if t != timing || e != edge {
                        continue;
                    }
                    let mut energy = supply_energy(values[0], window(measure)?, setting.vdd, leakage);
                    if *edge == Edge::Rise {
                        energy -= load * 1e-12 * setting.vdd * setting.vdd;
                    }
                    candidates.push((state.clone(), energy * 1e12));
                }
                values.push(largest(&candidates).context("output energy")?.1);
            }
        }
        let table = TemplateTable { template: grid.template.clone(), index_1: slews, index_2: loads, values };
        let spec = &cell.timings[*timing];
        let group = groups.entry(*timing).or_insert_with(|| InternalPower {
            related_pin: Some(spec.related_pin.clone()),
            when: None,
            rise_power: None,
            fall_power: None,
        });
        match edge {
            Edge::Rise => group.rise_power = Some(table),
            Edge::Fall => group.fall_power = Some(table),
        }
    }
    Ok(groups)
}

/// Constraint timing groups of one pin, in the order of the cell's constraints. Specs that differ
/// only in their side state feed one table on the table's grid, which takes the larger value at
/// each entry, and a state whose search failed fails the table. A table on the kit's grid keeps
/// the kit's template, and a refined one takes the template of its shape.
fn constraint_timings(cell: &CellRun, pin: &str, winners: &mut Winners, templates: &mut Vec<Template>, header: &Header) -> Result<Vec<Timing>> {
    let mut tables: Vec<(usize, Vec<(String, Vec<f64>)>)> = Vec::new();
    for (number, (spec, _)) in cell.constraints.iter().enumerate() {
        if spec.pin != pin {
            continue;
        }
        let table = spec.table_name();
        let grid = cell.constraint_grids.get(&table).with_context(|| format!("{table} has no grid"))?;
        let values = grid.points().into_iter().map(|point| cell.found_value(number, point)).collect::<Result<Vec<_>>>()?;
        match tables.iter_mut().find(|(first, _)| cell.constraints[*first].0.table_name() == table) {
            Some((_, states)) => states.push((spec.state_name(), values)),
            None => tables.push((number, vec![(spec.state_name(), values)])),
        }
    }

    let mut timings: Vec<Timing> = Vec::new();
    for (first, states) in tables {
        let (spec, kit) = &cell.constraints[first];
        let grid = &cell.constraint_grids[&spec.table_name()];
        let values = largest_entries(&spec.table_name(), &states, winners)?;
        let template = match grid.related == kit.index_1 && grid.constrained == kit.index_2 {
            true => kit.template.clone(),
            false => {
                let refined = refined_template(header, &kit.template, grid.related.len(), grid.constrained.len())?;
                let name = refined.name.clone();
                if !templates.contains(&refined) {
                    templates.push(refined);
                }
                name
            }
        };
        let table = TemplateTable { template, index_1: grid.related.clone(), index_2: grid.constrained.clone(), values };
        let existing = timings.iter_mut().find(|t| t.related_pin == spec.related_pin && t.timing_type.as_deref() == Some(spec.timing_type.as_str()));
        match existing {
            Some(timing) => timing.constraints.push((spec.kind, table)),
            None => timings.push(Timing {
                related_pin: spec.related_pin.clone(),
                timing_type: Some(spec.timing_type.clone()),
                timing_sense: None,
                related_output_pin: spec.related_output_pin.clone(),
                when: None,
                sdf_cond: None,
                tables: Vec::new(),
                sigma: Vec::new(),
                constraints: vec![(spec.kind, table)],
            }),
        }
    }
    Ok(timings)
}

/// The template of a refined constraint table: the kit template's group and variables under the
/// kit's way of naming a shape, `vio_5_5_1` for 5 by 5 where the kit has `vio_3_3_1`, and
/// `constraint_5_0_1` for 5 points where it has `constraint_3_0_1`. A kit template of that name
/// must have the same variables.
fn refined_template(header: &Header, kit: &str, rows: usize, columns: usize) -> Result<Template> {
    let template = header.templates.iter().find(|t| t.name == kit).with_context(|| format!("template `{kit}` is not in the kit's header"))?;
    let parts: Vec<&str> = kit.rsplitn(4, '_').collect();
    let [serial, kit_columns, kit_rows, stem] = parts.as_slice() else {
        bail!("template `{kit}` is not named STEM_ROWS_COLUMNS_SERIAL");
    };
    if [serial, kit_columns, kit_rows].iter().any(|part| part.parse::<usize>().is_err()) || stem.is_empty() {
        bail!("template `{kit}` is not named STEM_ROWS_COLUMNS_SERIAL");
    }
    if (columns == 0) != (template.variables.len() == 1) {
        bail!("a table of {} on template `{kit}`, which has {} variable(s)", if columns == 0 { "one axis" } else { "two axes" }, template.variables.len());
    }
    let name = format!("{stem}_{rows}_{columns}_{serial}");
    if let Some(known) = header.templates.iter().find(|t| t.name == name)
        && (known.variables != template.variables || known.group != template.group)
    {
        bail!("the kit's template `{name}` has other variables than `{kit}`");
    }
    Ok(Template { group: template.group.clone(), name, variables: template.variables.clone() })
}

/// The larger value of the side states at each entry of a table. Where there are several, each
/// entry counts for the state that gave it.
fn largest_entries(table: &str, states: &[(String, Vec<f64>)], winners: &mut Winners) -> Result<Vec<f64>> {
    let entries = states.first().with_context(|| format!("{table} has no side state"))?.1.len();
    if let Some((state, values)) = states.iter().find(|(_, values)| values.len() != entries) {
        bail!("{table}: state {state} has {} entries, not {entries}", values.len());
    }
    let mut values = Vec::new();
    for entry in 0..entries {
        let candidates: Vec<(String, f64)> = states.iter().map(|(state, values)| (state.clone(), values[entry])).collect();
        let (state, value) = largest(&candidates).with_context(|| table.to_string())?;
        values.push(*value);
        if states.len() > 1 {
            *winners.entry((table.to_string(), state.clone())).or_insert(0) += 1;
        }
    }
    Ok(values)
}

/// Number of points that each side state won, by table name and state.
type Winners = BTreeMap<(String, String), usize>;

/// Every table of every timing, with the slowest side state at each point, and the points that
/// each state won where a table has several.
fn slowest_tables(cell: &CellRun, setting: &Setting) -> Result<(Vec<BTreeMap<TableKind, Table>>, Winners)> {
    let description = &cell.description;
    let grid = &cell.grid;
    let mut tables: Vec<BTreeMap<TableKind, Table>> = vec![BTreeMap::new(); cell.timings.len()];
    let mut candidates: BTreeMap<(usize, TableKind), Vec<Vec<Vec<(String, f64)>>>> = BTreeMap::new();
    for (i, &slew) in grid.slews.iter().enumerate() {
        for (j, &load) in grid.loads.iter().enumerate() {
            let values = cell.values.get(&bits(slew, load)).context("a grid point has no result")?;
            let stimulus = setting.stimulus(cell, slew, load);
            for (position, (_, target)) in stimulus.measures.iter().enumerate() {
                let Target::Timing { timing, delay, transition, state } = target else { continue };
                for (slot, kind) in [(0, *delay), (1, *transition)] {
                    let entry = candidates
                        .entry((*timing, kind))
                        .or_insert_with(|| vec![vec![Vec::new(); grid.loads.len()]; grid.slews.len()]);
                    entry[i][j].push((state.clone(), values[position][slot] * 1e9));
                }
            }
        }
    }
    let mut winners = BTreeMap::new();
    for ((timing, kind), points) in &candidates {
        let spec = &cell.timings[*timing];
        if spec.when.is_some() {
            bail!("{}: a measure names the conditional timing {} to {}", description.name, spec.related_pin, spec.pin);
        }
        let table = table_of(grid, points, &mut winners, &format!("{} to {} {}", spec.related_pin, spec.pin, kind.liberty_name()), slowest)?;
        check_table(description, *kind, &table)?;
        tables[*timing].insert(*kind, table);
    }

    // a conditional timing takes the slowest of the states its `when` allows
    for (index, spec) in cell.timings.iter().enumerate() {
        let Some(when) = &spec.when else { continue };
        let when = Function::parse(when)?;
        let base = cell
            .timings
            .iter()
            .position(|b| b.when.is_none() && b.pin == spec.pin && b.related_pin == spec.related_pin && b.timing_type == spec.timing_type)
            .with_context(|| format!("{}: no unconditional timing beside `{}`", description.name, when.text()))?;
        for &kind in &spec.kinds {
            let points = candidates.get(&(base, kind)).with_context(|| format!("{}: no {} was measured", description.name, kind.liberty_name()))?;
            let name = format!("{} to {} {} when {}", spec.related_pin, spec.pin, kind.liberty_name(), when.text());
            let table = table_of(grid, points, &mut winners, &name, |states| slowest_under(states, &when))?;
            check_table(description, kind, &table)?;
            tables[index].insert(kind, table);
        }
    }
    Ok((tables, winners))
}

/// One table from the side states measured at each point, counting the points that each state
/// won where there are several.
fn table_of<'a>(
    grid: &Grid,
    points: &'a [Vec<Vec<(String, f64)>>],
    winners: &mut Winners,
    name: &str,
    pick: impl Fn(&'a [(String, f64)]) -> Result<&'a (String, f64)>,
) -> Result<Table> {
    let mut values = vec![vec![0.0; grid.loads.len()]; grid.slews.len()];
    for (i, row) in points.iter().enumerate() {
        for (j, states) in row.iter().enumerate() {
            let (state, value) = pick(states)?;
            values[i][j] = *value;
            if states.len() > 1 {
                *winners.entry((name.to_string(), state.clone())).or_insert(0usize) += 1;
            }
        }
    }
    Ok(Table { index_1: grid.slews.clone(), index_2: grid.loads.clone(), values })
}

fn check_table(description: &crate::arcs::Description, kind: TableKind, table: &Table) -> Result<()> {
    table.check_shape()?;
    if matches!(kind, TableKind::RiseTransition | TableKind::FallTransition) && table.values.iter().flatten().any(|&v| !(v > 0.0)) {
        bail!("{}: a {} entry is not positive", description.name, kind.liberty_name());
    }
    Ok(())
}

/// Early and late tables of every timing that the cell's sigma run sampled, by timing, on the
/// cell's grid in ns; None for a cell with no sigma run. Where a point samples several side
/// states of one table, the state with the slowest nominal value gives its sigma, as it gives the
/// nominal table its value. A cell whose sigma run failed fails here.
fn sigma_tables(cell: &CellRun) -> Result<Option<BTreeMap<usize, Vec<SigmaTable>>>> {
    match &cell.sigma {
        None => Ok(None),
        Some(run) => sigma_tables_of(run, &cell.grid).map(Some),
    }
}

fn sigma_tables_of(run: &CellSigma, grid: &Grid) -> Result<BTreeMap<usize, Vec<SigmaTable>>> {
    if let Some(reason) = &run.failure {
        bail!("sigma: {reason}");
    }

    // (nominal, early, late) of the slowest state at each point
    type Found = Vec<Vec<Option<(f64, f64, f64)>>>;
    let mut found: BTreeMap<(usize, TableKind), Found> = BTreeMap::new();
    for (i, &slew) in grid.slews.iter().enumerate() {
        for (j, &load) in grid.loads.iter().enumerate() {
            let point = run.point(slew, load).with_context(|| format!("{}: no sigma samples at {slew} ns, {load} pF", run.cell))?;
            if point.entries.len() != 2 * point.point.quantities.len() {
                bail!("{}: the sigma point at {slew} ns, {load} pF was not judged", run.cell);
            }
            for (quantity, pair) in point.point.quantities.iter().zip(point.entries.chunks(2)) {
                let Target::Timing { timing, .. } = quantity.target else { bail!("{}: a sample measures timing only", run.cell) };
                for (slot, entry) in pair.iter().enumerate() {
                    let kind = quantity.kinds[slot];
                    if entry.kind != kind {
                        bail!("{}: {} at {slew} ns, {load} pF is out of order", run.cell, entry.place());
                    }
                    let table = found.entry((timing, kind)).or_insert_with(|| vec![vec![None; grid.loads.len()]; grid.slews.len()]);
                    let candidate = (entry.nominal, entry.early * 1e9, entry.late * 1e9);
                    if table[i][j].is_none_or(|(nominal, _, _)| candidate.0 > nominal) {
                        table[i][j] = Some(candidate);
                    }
                }
            }
        }
    }

    let mut tables: BTreeMap<usize, Vec<SigmaTable>> = BTreeMap::new();
    for ((timing, kind), points) in found {
        for (sigma_type, pick) in [(SigmaType::Early, 1), (SigmaType::Late, 2)] {
            let values: Vec<Vec<f64>> = points
                .iter()
                .map(|row| row.iter().map(|value| value.map(|v| if pick == 1 { v.1 } else { v.2 })).collect::<Option<Vec<f64>>>())
                .collect::<Option<_>>()
                .with_context(|| format!("{}: the {} samples do not cover the grid", run.cell, kind.liberty_name()))?;
            let table = Table { index_1: grid.slews.clone(), index_2: grid.loads.clone(), values };
            tables.entry(timing).or_default().push(SigmaTable { kind, sigma_type, table });
        }
    }
    Ok(tables)
}

/// The cell as Liberty holds it, and for each table built from several side states the number of
/// points that each state won.
fn build_cell(cell: &CellRun, setting: &Setting) -> Result<(Cell, Winners, Vec<Template>)> {
    let description = &cell.description;
    let grid = &cell.grid;
    let (tables, mut winners) = slowest_tables(cell, setting)?;
    let mut sigma_by_timing = sigma_tables(cell)?;
    let templates = &mut Vec::new();

    // pins
    let output_groups = output_power(cell, setting)?;
    let mut pins = Vec::new();
    for pin in &description.pins {
        let direction = if pin.direction == "input" { Direction::Input } else { Direction::Output };
        let (capacitance, rise, fall) = match (direction, cell.capacitance.get(&pin.name)) {
            (Direction::Input, Some([rise, fall])) => (Some(0.5 * (rise + fall)), Some(*rise), Some(*fall)),
            (Direction::Input, None) => bail!("{}: input {} has no capacitance", description.name, pin.name),
            _ => (None, None, None),
        };
        let mut timing = Vec::new();
        for (index, (spec, kinds)) in cell.timings.iter().zip(&tables).enumerate() {
            if spec.pin != pin.name {
                continue;
            }
            let mut written = Vec::new();
            for kind in &spec.kinds {
                let table = kinds.get(kind).with_context(|| format!("{}: no {} table", description.name, kind.liberty_name()))?;
                written.push((*kind, table.clone()));
            }
            let sigma = match sigma_by_timing.as_mut() {
                None => Vec::new(),
                Some(found) => found.remove(&index).unwrap_or_default(),
            };
            if cell.sigma.is_some() && spec.kinds.iter().any(|kind| !sigma.iter().any(|s| s.kind == *kind)) {
                bail!("{}: {} to {} has a table with no sigma samples", description.name, spec.related_pin, spec.pin);
            }
            timing.push(Timing {
                related_pin: spec.related_pin.clone(),
                timing_type: spec.timing_type.clone(),
                timing_sense: Some(spec.timing_sense.clone()),
                related_output_pin: None,
                when: spec.when.clone(),
                sdf_cond: spec.sdf_cond.clone(),
                tables: written,
                sigma,
                constraints: Vec::new(),
            });
        }
        timing.extend(constraint_timings(cell, &pin.name, &mut winners, templates, &setting.header)?);
        let mut internal_power = Vec::new();
        if let Some(result) = cell.input_energy.get(&pin.name) {
            let energies = input_energies(cell, &pin.name, result, setting)?;
            let (_, rise, fall) = cell.input_power.iter().find(|(p, _, _)| p == &pin.name).context("input power grid")?;
            let table = |grid: &KitGrid, slot: usize| TemplateTable {
                template: grid.template.clone(),
                index_1: grid.index_1.clone(),
                index_2: Vec::new(),
                values: energies.iter().map(|pair| pair[slot]).collect(),
            };
            internal_power.push(InternalPower { related_pin: None, when: None, rise_power: Some(table(rise, 0)), fall_power: Some(table(fall, 1)) });
        } else if cell.input_power.iter().any(|(p, _, _)| p == &pin.name) {
            bail!("{}: input {} has no internal energy", description.name, pin.name);
        }
        for (timing_index, group) in &output_groups {
            if cell.timings[*timing_index].pin == pin.name {
                internal_power.push(group.clone());
            }
        }
        let largest_transition = timing
            .iter()
            .flat_map(|t| t.tables.iter())
            .filter(|(k, _)| matches!(k, TableKind::RiseTransition | TableKind::FallTransition))
            .flat_map(|(_, t)| t.values.iter().flatten().copied())
            .fold(0.0f64, f64::max);
        pins.push(Pin {
            name: pin.name.clone(),
            direction,
            function: pin.function.clone(),
            clock: pin.clock,
            capacitance,
            rise_capacitance: rise,
            fall_capacitance: fall,
            max_transition: Some(if direction == Direction::Input { setting.header.default_max_transition } else { largest_transition }),
            max_capacitance: (direction == Direction::Output).then(|| *grid.loads.last().expect("grid has loads")),
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            timing,
            internal_power,
        });
    }

    let storage = storage(description)?;
    if cell.leakage.len() != cell.leakage_states.len() || cell.leakage.is_empty() || cell.leakage.iter().any(|v| !v.is_finite()) {
        bail!("{}: leakage was not measured in every state", description.name);
    }
    let leakage: Vec<Leakage> = cell.leakage_states.iter().zip(&cell.leakage).map(|(state, &value)| Leakage { when: state.when.clone(), value }).collect();
    let cell_leakage_power = Some(cell.leakage.iter().sum::<f64>() / cell.leakage.len() as f64);
    let cell = Cell {
        name: description.name.clone(),
        area: cell.area,
        pg_pins: pg_pins(&cell.subckt),
        ff: storage.ff,
        latch: storage.latch,
        clock_gate: storage.clock_gate,
        pins,
        leakage,
        cell_leakage_power,
        comments: description.absent.iter().map(|a| format!("Not characterised yet: {a}")).collect(),
    };
    Ok((cell, winners, std::mem::take(templates)))
}

fn pg_pins(subckt: &Subckt) -> Vec<PgPin> {
    let mut pins = Vec::new();
    for port in &subckt.ports {
        let (pg_type, related, physical) = match port.as_str() {
            "VGND" => ("primary_ground", Some("VNB"), None),
            "VNB" => ("pwell", None, Some("device_layer")),
            "VPB" => ("nwell", None, Some("device_layer")),
            "VPWR" => ("primary_power", Some("VPB"), None),
            _ => continue,
        };
        pins.push(PgPin {
            name: port.clone(),
            pg_type: pg_type.into(),
            voltage_name: port.clone(),
            related_bias_pin: related.map(str::to_string),
            physical_connection: physical.map(str::to_string),
        });
    }
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    pins
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn energy_is_the_delivered_charge_less_leakage() {
        // 10 fC delivered at 1.8 V over 1 ns, 1 nW of leakage: 18 fJ less 1e-18 J
        let energy = supply_energy(-10e-15, (1e-9, 2e-9), 1.8, 1e-9);
        assert!((energy - (18e-15 - 1e-18)).abs() < 1e-24, "{energy:e}");
        // charge flowing into the supply reads as negative energy
        assert!(supply_energy(10e-15, (1e-9, 2e-9), 1.8, 0.0) < 0.0);
    }

    #[test]
    fn side_states_give_the_larger_entry_in_either_order() {
        let first = ("D=0 SCD=1 Q=0".to_string(), vec![0.10, 0.25, -0.05]);
        let second = ("D=1 SCD=0 Q=1".to_string(), vec![0.12, 0.20, -0.07]);
        for states in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let mut winners = Winners::new();
            let values = largest_entries("setup_rising rise_constraint of SCE to CLK", &states, &mut winners).unwrap();
            assert_eq!(values, [0.12, 0.25, -0.05]);
            let counts: Vec<usize> = winners.values().copied().collect();
            assert_eq!(counts, [2, 1], "{winners:?}");
        }

        // one state wins nothing to report
        let mut winners = Winners::new();
        assert_eq!(largest_entries("t", &[first.clone()], &mut winners).unwrap(), first.1);
        assert!(winners.is_empty());
    }

    use crate::characterise::sample::{Quantity, SamplePoint};
    use crate::characterise::sigma::{SigmaPoint, judge_point};
    use crate::liberty::model::Library;
    use crate::measure::solver::NOMINAL_STEP;

    // one arc sampled in one state, or in two where the second is faster by a nominal ps
    fn sampled_point(slew: f64, load: f64, deviations: &[f64], states: usize) -> SigmaPoint {
        let quantity = |state: usize| Quantity {
            target: Target::Timing { timing: 0, delay: TableKind::CellRise, transition: TableKind::RiseTransition, state: format!("S={state}") },
            kinds: [TableKind::CellRise, TableKind::RiseTransition],
            nominal: [50e-12 - state as f64 * 1e-12, 30e-12],
            arc: format!("A to Y (S={state})"),
        };
        let point = SamplePoint { slew, load, clear_clock: None, step: 10e-12, quantities: (0..states).map(quantity).collect() };
        let centre: Vec<Vec<f64>> = point.quantities.iter().map(|q| q.nominal.to_vec()).collect();
        // the second state spreads twice as wide, so a pick of the wrong state shows
        let samples: Vec<Vec<Vec<f64>>> = deviations
            .iter()
            .map(|d| point.quantities.iter().enumerate().map(|(state, q)| vec![q.nominal[0] + d * (1 + state) as f64, q.nominal[1] - d * (1 + state) as f64]).collect())
            .collect();
        let views: Vec<&[Vec<f64>]> = samples.iter().map(Vec::as_slice).collect();
        let entries = judge_point(&point, &centre, &centre, &views).unwrap();
        SigmaPoint { point, nominal_step: NOMINAL_STEP, earlier_steps: Vec::new(), earlier_ratios: Vec::new(), earlier_samples: Vec::new(), centre: centre.clone(), half_step: centre, samples, entries }
    }

    fn skewed_run(states: usize) -> (CellSigma, Grid) {
        let grid = Grid { slews: vec![0.01, 0.5], loads: vec![0.001, 0.01] };
        // deviations in ps: -1, -1, 0, 4; late sqrt(2 16 / 4), early sqrt(2 2 / 4)
        let mut points = Vec::new();
        for (n, (slew, load)) in grid.points().into_iter().enumerate() {
            let scale = 1e-12 * (1.0 + n as f64);
            points.push(sampled_point(slew, load, &[-scale, -scale, 0.0, 4.0 * scale], states));
        }
        (CellSigma { cell: "nokit_inv".into(), samples: 4, points, failure: None }, grid)
    }

    #[test]
    fn skewed_samples_reach_the_written_early_and_late_tables() {
        let (run, grid) = skewed_run(1);
        let tables = sigma_tables_of(&run, &grid).unwrap();
        let written = &tables[&0];
        assert_eq!(written.len(), 4);
        let find = |kind: TableKind, sigma_type: SigmaType| &written.iter().find(|s| s.kind == kind && s.sigma_type == sigma_type).unwrap().table;

        // delays skewed late, transitions (which move the other way) skewed early, in ns
        for (n, (i, j)) in [(0, 0), (0, 1), (1, 0), (1, 1)].into_iter().enumerate() {
            let scale = 1e-3 * (1.0 + n as f64);
            let close = |value: f64, expected: f64| (value - expected).abs() < 1e-12 * expected;
            assert!(close(find(TableKind::CellRise, SigmaType::Late).values[i][j], 8f64.sqrt() * scale));
            assert!(close(find(TableKind::CellRise, SigmaType::Early).values[i][j], 1f64.sqrt() * scale));
            assert!(close(find(TableKind::RiseTransition, SigmaType::Early).values[i][j], 8f64.sqrt() * scale));
            assert!(close(find(TableKind::RiseTransition, SigmaType::Late).values[i][j], 1f64.sqrt() * scale));
        }

        // through the writer and back, each side under its own sigma_type, to ten digits
        let nominal = Table { index_1: grid.slews.clone(), index_2: grid.loads.clone(), values: vec![vec![0.05, 0.06], vec![0.07, 0.08]] };
        let timing = Timing {
            related_pin: "A".into(),
            timing_type: None,
            timing_sense: Some("positive_unate".into()),
            related_output_pin: None,
            when: None,
            sdf_cond: None,
            tables: vec![(TableKind::CellRise, nominal.clone()), (TableKind::RiseTransition, nominal)],
            sigma: written.clone(),
            constraints: Vec::new(),
        };
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let kit = std::path::Path::new(&pdk_root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let header = crate::kit::header::read_kit_liberty(&kit, &[]).unwrap().0;
        let pin = Pin {
            name: "Y".into(),
            direction: Direction::Output,
            function: Some("A".into()),
            clock: false,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: Some(1.5),
            max_capacitance: Some(0.01),
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            timing: vec![timing],
            internal_power: Vec::new(),
        };
        let cell = Cell { name: "nokit_inv".into(), area: 1.0, pg_pins: Vec::new(), ff: None, latch: None, clock_gate: None, pins: vec![pin], leakage: Vec::new(), cell_leakage_power: None, comments: Vec::new() };
        let library = Library { name: "nokit".into(), header, cells: vec![cell], comments: Vec::new() };
        let text = crate::liberty::writer::write(&library);
        let parsed = crate::kit::liberty::parse(&text, "nokit.lib").unwrap();
        let group = parsed.subgroup("cell", "nokit_inv").unwrap().subgroup("pin", "Y").unwrap().subgroups("timing").next().unwrap();
        let read = |name: &str, side: &str| -> Vec<Vec<f64>> {
            let tables: Vec<_> = group.subgroups(name).filter(|t| t.optional_text("sigma_type") == Some(side)).collect();
            assert_eq!(tables.len(), 1, "{name} {side}");
            tables[0].complex("values").unwrap().rows().unwrap()
        };
        assert!((read("ocv_sigma_cell_rise", "late")[1][1] - 8f64.sqrt() * 4e-3).abs() < 1e-11);
        assert!((read("ocv_sigma_cell_rise", "early")[1][1] - 4e-3).abs() < 1e-11);
        assert!((read("ocv_sigma_rise_transition", "early")[0][1] - 8f64.sqrt() * 2e-3).abs() < 1e-11);
        assert!((read("ocv_sigma_rise_transition", "late")[0][1] - 2e-3).abs() < 1e-11);
    }

    fn kit_header() -> Header {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let kit = std::path::Path::new(&pdk_root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        crate::kit::header::read_kit_liberty(&kit, &[]).unwrap().0
    }

    /// Values with a search bracket of no width.
    fn exact(value: impl Fn(ConstraintPoint) -> Result<f64>) -> impl Fn(ConstraintPoint) -> Result<(f64, f64)> {
        move |point| value(point).map(|found| (found, found))
    }

    #[test]
    fn a_constraint_interval_whose_centre_bends_away_is_marked() {
        use crate::arcs::refine::ConstraintGrid;
        let grid = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: vec![0.01, 0.5, 1.5] };

        // a plane interpolates exactly, with corners that all differ
        let plane = |(r, c): ConstraintPoint| -> Result<f64> { Ok(0.002 + 0.01 * r - 0.005 * c.context("two axes")? + 0.003 * r * c.unwrap()) };
        assert!(interval_misses(&grid.intervals(), |_| false, exact(&plane)).unwrap().is_empty());

        // a bend in the last interval of both axes, where the plane is 10 ps: just past and just
        // inside 0.8 of 2 ps
        for (bend, marked) in [(0.0017, true), (0.0015, false)] {
            let bent = |(r, c): ConstraintPoint| -> Result<f64> {
                let c = c.context("two axes")?;
                Ok(plane((r, Some(c)))? + if r == 1.0 && c == 1.0 { bend } else { 0.0 })
            };
            let marks = interval_misses(&grid.intervals(), |_| false, exact(&bent)).unwrap();
            assert_eq!(marks.len(), usize::from(marked), "bend {bend}");
            if marked {
                assert_eq!(marks[0].0, ConstraintInterval { related: (0.5, 1.5), constrained: Some((0.5, 1.5)) });
            }
        }

        // one axis: a pulse width that sags at the centre of its first interval, and one that
        // bends only near the low end of it and passes straight through the centre
        let pulse = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: Vec::new() };
        let sagging = |(r, _): ConstraintPoint| -> Result<f64> { Ok(if r == 0.255 { 0.20 } else { 0.2 + 0.1 * r }) };
        let marks = interval_misses(&pulse.intervals(), |_| false, exact(&sagging)).unwrap();
        assert_eq!(marks.iter().map(|m| m.0.related).collect::<Vec<_>>(), vec![(0.01, 0.5)]);
        let kinked = |(r, _): ConstraintPoint| -> Result<f64> { Ok(if r == 0.1325 { 0.2 } else { 0.2 + 0.1 * r }) };
        let marks = interval_misses(&pulse.intervals(), |_| false, exact(&kinked)).unwrap();
        assert_eq!(marks.iter().map(|m| m.0.related).collect::<Vec<_>>(), vec![(0.01, 0.5)]);
        assert!(marks[0].1.ends_with("at 0.1325 ns"), "{}", marks[0].1);

        // a point without a result fails the check
        let missing = |(r, c): ConstraintPoint| -> Result<f64> { if r == 1.0 { anyhow::bail!("no result") } else { plane((r, c)) } };
        assert!(interval_misses(&grid.intervals(), |_| false, exact(&missing)).is_err());
    }

    #[test]
    fn an_interval_judged_densely_is_marked_at_its_worst_edge_in_either_order() {
        use crate::arcs::refine::ConstraintGrid;
        // a plane of 11.5 to 14.5 ps at the corners with a bend along the constrained axis that is
        // 3.4 ps at the midpoint of one related edge and none at the other: 0.85 of the 2 ps bound
        // at the centre, 1.7 at that edge
        let grid = ConstraintGrid { related: vec![0.5, 1.5], constrained: vec![0.5, 1.5] };
        for (weight, at) in [(0.0, "(1.5 ns, 1 ns)"), (2.0, "(0.5 ns, 1 ns)")] {
            let bent = |(r, c): ConstraintPoint| -> Result<f64> {
                let c = c.context("two axes")?;
                let plane = 0.01 + 0.002 * r + 0.001 * c;
                Ok(plane + 0.0034 * (r - 0.5 - weight * (r - 1.0)) * 4.0 * (c - 0.5) * (1.5 - c))
            };
            let centre = interval_misses(&grid.intervals(), |_| false, exact(&bent)).unwrap();
            assert_eq!(centre.len(), 1);
            assert!(centre[0].1.ends_with("at (1 ns, 1 ns)") && (centre[0].2 - 0.85).abs() < 1e-9, "{:?}", centre[0]);
            let dense = interval_misses(&grid.intervals(), |_| true, exact(&bent)).unwrap();
            assert_eq!(dense.len(), 1);
            assert!(dense[0].1.ends_with(&format!("searched at {at}")) && (dense[0].2 - 1.7).abs() < 1e-9, "{:?}", dense[0]);
        }
    }

    #[test]
    fn a_searched_point_misses_by_the_worse_end_of_its_bracket() {
        use crate::arcs::refine::ConstraintGrid;
        // a plane with corners of 11.5 to 14.5 ps, 13 ps at the centre, where the search leaves
        // a bracket of 0.08 ps: below the interpolation its failing end is the farther, 1.02 of
        // the 2 ps bound, above it the value found, 0.98
        let grid = ConstraintGrid { related: vec![0.5, 1.5], constrained: vec![0.5, 1.5] };
        let plane = |(r, c): ConstraintPoint| 0.01 + 0.002 * r + 0.001 * c.unwrap_or(f64::NAN);
        for (found, failing, share) in [(0.013 - 0.00196, 0.013 - 0.00204, 1.02), (0.013 + 0.00196, 0.013 + 0.00188, 0.98)] {
            let value = |point: ConstraintPoint| -> Result<(f64, f64)> { Ok(if point == (1.0, Some(1.0)) { (found, failing) } else { (plane(point), plane(point)) }) };
            let marks = interval_misses(&grid.intervals(), |_| false, value).unwrap();
            assert_eq!(marks.len(), 1);
            assert!((marks[0].2 - share).abs() < 1e-9, "{:?}", marks[0]);
            assert!(marks[0].1.contains(&format!("{found:.5} ns searched")), "{:?}", marks[0]);
        }
        // a failing end that is not finite fails the check
        let garbled = |point: ConstraintPoint| -> Result<(f64, f64)> { Ok((plane(point), if point == (1.0, Some(1.0)) { f64::NAN } else { plane(point) })) };
        assert!(interval_misses(&grid.intervals(), |_| false, garbled).is_err());
    }

    #[test]
    fn the_worst_judged_point_of_an_interval_is_named_in_either_order() {
        use crate::arcs::refine::ConstraintGrid;
        // a pulse width of 2 to 17 ps, bent at both quarter points of its first interval by
        // unequal amounts: the mark names the larger bend and its share of the 2 ps bound
        let pulse = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: Vec::new() };
        for (low, high, at, share) in [(0.0017, 0.0025, "0.3775 ns", 1.25), (0.0025, 0.0017, "0.1325 ns", 1.25)] {
            let bent = |(r, _): ConstraintPoint| -> Result<f64> {
                let bend = if r == 0.1325 { low } else if r == 0.3775 { high } else { 0.0 };
                Ok(0.002 + 0.01 * r + bend)
            };
            let marks = interval_misses(&pulse.intervals(), |_| false, exact(&bent)).unwrap();
            assert_eq!(marks.len(), 1, "{low} {high}");
            assert!(marks[0].1.ends_with(at), "{}", marks[0].1);
            assert!((marks[0].2 - share).abs() < 1e-9, "{}", marks[0].2);
        }
        // a value that is not finite fails the check
        let broken = |(r, _): ConstraintPoint| -> Result<f64> { Ok(if r == 0.255 { f64::NAN } else { 0.002 + 0.01 * r }) };
        assert!(interval_misses(&pulse.intervals(), |_| false, exact(&broken)).is_err());
    }

    #[test]
    fn a_pulse_width_that_bends_between_its_judged_points_is_marked() {
        use crate::arcs::refine::ConstraintGrid;
        // the sample's CLK low pulse of dfrtp_4 on its first interval, in ns: the judged points
        // stand at 0.93, 0.99 and 0.58 of the bound and the modelled curve between the first
        // quarter point and the centre is past it; scaled down, the modelled curve alone passes
        // 0.8 of the bound
        let searched = [(0.01, 0.19404), (0.040625, 0.1996), (0.07125, 0.2132), (0.101875, 0.2320), (0.1325, 0.25354)];
        let line = |r: f64| 0.19404 + (r - 0.01) / 0.1225 * (0.25354 - 0.19404);
        for (scale, marked, past) in [(1.0, true, true), (0.78, true, false), (0.7, false, false)] {
            for mirrored in [false, true] {
                let place = |r: f64| if mirrored { 0.1425 - r } else { r };
                let pulse = ConstraintGrid { related: vec![0.01, 0.1325], constrained: Vec::new() };
                let curve = |(r, _): ConstraintPoint| -> Result<f64> {
                    let (_, found) = searched.iter().find(|(at, _)| (place(*at) - r).abs() < 1e-12).context("not a judged point")?;
                    Ok(line(place(r)) - scale * (line(place(r)) - found))
                };
                let marks = interval_misses(&pulse.intervals(), |_| false, exact(&curve)).unwrap();
                assert_eq!(marks.len(), usize::from(marked), "scale {scale} mirrored {mirrored}");
                if marked {
                    assert!(marks[0].1.contains("ns modelled at"), "{}", marks[0].1);
                    assert_eq!(marks[0].2 > 1.0, past, "{}", marks[0].2);
                    let at: f64 = marks[0].1.rsplit_once(" at ").unwrap().1.trim_end_matches(" ns").parse().unwrap();
                    let at = place(at);
                    assert!(at > 0.040625 && at < 0.07125, "{}", marks[0].1);
                }
            }
        }
    }

    fn mark(table: &str, related: (f64, f64), constrained: (f64, f64), share: f64) -> ConstraintMark {
        let interval = ConstraintInterval { related, constrained: Some(constrained) };
        ConstraintMark { table: table.to_string(), interval, what: format!("share {share}"), share, at: interval.centre() }
    }

    fn kit_grids() -> BTreeMap<String, ConstraintGrid> {
        BTreeMap::from([("t".to_string(), ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: vec![0.01, 0.5, 1.5] })])
    }

    /// The constraint tables of one cell through its rounds, on the kit's grid.
    struct Tables {
        grids: BTreeMap<String, ConstraintGrid>,
        kept: Vec<ConstraintMark>,
        checked: BTreeSet<(String, (u64, u64, u64, u64))>,
        dense: BTreeSet<(String, (u64, u64, u64, u64))>,
    }

    impl Tables {
        fn new() -> Tables {
            let grids = kit_grids();
            let checked = grids.iter().flat_map(|(table, grid)| grid.intervals().into_iter().map(|interval| (table.clone(), interval.key()))).collect();
            Tables { grids, kept: Vec::new(), checked, dense: BTreeSet::new() }
        }

        fn settle(&mut self, marks: Vec<ConstraintMark>, round: usize, rounds: usize) -> Settled {
            settle_marks(&mut self.grids, &mut self.kept, Judged { checked: &mut self.checked, dense: &mut self.dense }, marks, round, rounds)
        }

        /// Whether an interval of table t is judged next round at its dense points.
        fn judged_densely_next(&self, mark: &ConstraintMark) -> bool {
            let key = ("t".to_string(), mark.interval.key());
            self.dense.contains(&key) && !self.checked.contains(&key)
        }
    }

    #[test]
    fn every_mark_is_split_while_the_rounds_last() {
        let mut tables = Tables::new();
        let settled = tables.settle(vec![mark("t", (0.5, 1.5), (0.5, 1.5), 0.81)], 1, 2);
        assert_eq!(settled, Settled::Split);
        assert_eq!(tables.grids["t"].related, vec![0.01, 0.5, 1.0, 1.5]);
        assert!(tables.dense.is_empty());
        assert_eq!(tables.settle(Vec::new(), 2, 2), Settled::Done(Vec::new()));
    }

    #[test]
    fn after_the_rounds_only_a_mark_past_the_bound_is_split() {
        // just past and just inside the bound, in both orders: only the first is split, and the
        // second, in another row and column, is judged again at its dense points and then left
        let inside = mark("t", (0.01, 0.5), (0.01, 0.5), 0.9999);
        let past = mark("t", (0.5, 1.5), (0.5, 1.5), 1.0001);
        for marks in [vec![inside.clone(), past.clone()], vec![past.clone(), inside.clone()]] {
            let mut tables = Tables::new();
            assert_eq!(tables.settle(marks, 2, 2), Settled::Split);
            assert_eq!((tables.grids["t"].related.clone(), tables.grids["t"].constrained.clone()), (vec![0.01, 0.5, 1.0, 1.5], vec![0.01, 0.5, 1.0, 1.5]));
            assert!(tables.judged_densely_next(&inside) && !tables.judged_densely_next(&past));
            let denser = mark("t", (0.01, 0.5), (0.01, 0.5), 0.95);
            assert_eq!(tables.settle(vec![denser.clone()], 3, 2), Settled::Done(vec![denser.describe()]));
        }

        // a mark left within the bound whose interval a later split cuts is no longer left
        let mut tables = Tables::new();
        let cut = mark("t", (0.5, 1.5), (0.01, 0.5), 0.9);
        assert_eq!(tables.settle(vec![cut.clone()], 2, 2), Settled::Split);
        assert!(tables.judged_densely_next(&cut));
        assert_eq!(tables.settle(vec![cut.clone(), past.clone()], 3, 2), Settled::Split);
        assert_eq!(tables.settle(Vec::new(), 4, 2), Settled::Done(Vec::new()));

        // no mark past the bound: the grids stay, the interval is judged again at its dense points,
        // and its dense mark is left
        let mut tables = Tables::new();
        assert_eq!(tables.settle(vec![inside.clone()], 2, 2), Settled::Split);
        assert_eq!(tables.grids, kit_grids());
        assert!(tables.kept.is_empty() && tables.judged_densely_next(&inside));
        assert_eq!(tables.settle(vec![inside.clone()], 3, 2), Settled::Done(vec![inside.describe()]));
        assert_eq!(tables.grids, kit_grids());

        // a dense mark past the bound is split, on both axes from inside the interval and on the
        // other axis alone from a point on an edge
        for (at, related, constrained) in [((0.255, Some(0.255)), vec![0.01, 0.255, 0.5, 1.5], vec![0.01, 0.255, 0.5, 1.5]), ((0.5, Some(0.255)), vec![0.01, 0.5, 1.5], vec![0.01, 0.255, 0.5, 1.5])] {
            let mut tables = Tables::new();
            assert_eq!(tables.settle(vec![inside.clone()], 2, 2), Settled::Split);
            let dense = ConstraintMark { at, ..mark("t", (0.01, 0.5), (0.01, 0.5), 1.0001) };
            assert_eq!(tables.settle(vec![dense], 3, 2), Settled::Split);
            assert_eq!((tables.grids["t"].related.clone(), tables.grids["t"].constrained.clone()), (related, constrained));
        }
    }

    #[test]
    fn a_mark_of_one_axis_after_the_rounds_is_left_at_once() {
        let pulse = ConstraintMark { table: "p".to_string(), interval: ConstraintInterval { related: (0.01, 0.5), constrained: None }, what: "share 0.9".into(), share: 0.9, at: (0.255, None) };
        let mut tables = Tables::new();
        tables.grids.insert("p".to_string(), ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: Vec::new() });
        assert_eq!(tables.settle(vec![pulse.clone()], 2, 2), Settled::Done(vec![pulse.describe()]));
        assert!(tables.dense.is_empty());
    }

    #[test]
    fn a_table_past_the_bound_after_the_last_round_fails_its_cell() {
        let last = 2 + BOUND_ROUNDS;
        let past = mark("t", (0.5, 1.5), (0.5, 1.5), 1.0001);
        let mut tables = Tables::new();
        assert_eq!(tables.settle(vec![past.clone()], last - 1, 2), Settled::Split);
        let mut tables = Tables::new();
        match tables.settle(vec![past.clone()], last, 2) {
            Settled::Missed(named) => assert!(named.contains("t, related 0.5..1.5 ns, constrained 0.5..1.5 ns: share 1.0001 (1.00 of the bound)"), "{named}"),
            other => panic!("{other:?}"),
        }

        // within the bound at the last round: judged once more at the dense points, which then
        // fail the cell past the bound and leave the mark within it
        let inside = mark("t", (0.5, 1.5), (0.5, 1.5), 0.9999);
        for (share, missed) in [(1.0001, true), (0.9999, false)] {
            let mut tables = Tables::new();
            assert_eq!(tables.settle(vec![inside.clone()], last, 2), Settled::Split);
            let dense = mark("t", (0.5, 1.5), (0.5, 1.5), share);
            match tables.settle(vec![dense.clone()], last + 1, 2) {
                Settled::Missed(_) => assert!(missed),
                Settled::Done(left) => assert!(!missed && left == vec![dense.describe()]),
                Settled::Split => panic!("split after the last round"),
            }
        }

        // a mark of a table that has no grid
        let mut tables = Tables::new();
        assert!(matches!(tables.settle(vec![mark("u", (0.5, 1.5), (0.5, 1.5), 1.2)], 2, 2), Settled::Missed(_)));
    }

    #[test]
    fn a_refined_constraint_table_takes_a_template_of_its_shape() {
        let header = kit_header();
        let two = refined_template(&header, "vio_3_3_1", 5, 4).unwrap();
        assert_eq!(two.name, "vio_5_4_1");
        assert_eq!(two.group, "lu_table_template");
        assert_eq!(two.variables, vec!["related_pin_transition".to_string(), "constrained_pin_transition".to_string()]);
        let one = refined_template(&header, "constraint_3_0_1", 5, 0).unwrap();
        assert_eq!(one.name, "constraint_5_0_1");
        assert_eq!(one.variables, vec!["related_pin_transition".to_string()]);

        // a shape that the kit template's variables cannot hold, a template the header lacks,
        // a name of another form, and a kit template of the new name with other variables
        assert!(refined_template(&header, "vio_3_3_1", 5, 0).is_err());
        assert!(refined_template(&header, "constraint_3_0_1", 5, 3).is_err());
        assert!(refined_template(&header, "nokit_3_3_1", 5, 5).is_err());
        let mut garbled = header.clone();
        garbled.templates.push(Template { group: "lu_table_template".into(), name: "vio_x_3_1".into(), variables: two.variables.clone() });
        assert!(refined_template(&garbled, "vio_x_3_1", 5, 5).is_err());
        let mut clash = header.clone();
        clash.templates.push(Template { group: "lu_table_template".into(), name: "vio_5_4_1".into(), variables: vec!["input_net_transition".into(), "total_output_net_capacitance".into()] });
        assert!(refined_template(&clash, "vio_3_3_1", 5, 4).is_err());

        // written on the refined template, the table and its template read back with their shape
        let mut header = header;
        header.templates.push(two.clone());
        let values: Vec<f64> = (0..20).map(|i| 0.01 * i as f64 - 0.05).collect();
        let table = TemplateTable { template: two.name.clone(), index_1: vec![0.01, 0.255, 0.5, 1.0, 1.5], index_2: vec![0.01, 0.255, 0.5, 1.5], values: values.clone() };
        let timing = Timing {
            related_pin: "CLK".into(),
            timing_type: Some("setup_rising".into()),
            timing_sense: None,
            related_output_pin: None,
            when: None,
            sdf_cond: None,
            tables: Vec::new(),
            sigma: Vec::new(),
            constraints: vec![(crate::liberty::model::ConstraintKind::Rise, table)],
        };
        let pin = |name: &str, clock: bool, timing: Vec<Timing>| Pin {
            name: name.into(),
            direction: Direction::Input,
            function: None,
            clock,
            capacitance: Some(0.002),
            rise_capacitance: Some(0.002),
            fall_capacitance: Some(0.002),
            max_transition: None,
            max_capacitance: None,
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            timing,
            internal_power: Vec::new(),
        };
        let cell = Cell { name: "nokit_flop".into(), area: 1.0, pg_pins: Vec::new(), ff: None, latch: None, clock_gate: None, pins: vec![pin("CLK", true, Vec::new()), pin("D", false, vec![timing])], leakage: Vec::new(), cell_leakage_power: None, comments: Vec::new() };
        let library = Library { name: "nokit".into(), header, cells: vec![cell], comments: Vec::new() };
        let text = crate::liberty::writer::write(&library);
        let parsed = crate::kit::liberty::parse(&text, "nokit.lib").unwrap();
        let template = parsed.subgroup("lu_table_template", "vio_5_4_1").unwrap();
        assert_eq!(template.numbers("index_1").unwrap().len(), 5);
        assert_eq!(template.numbers("index_2").unwrap().len(), 4);
        assert_eq!(template.text("variable_2").unwrap(), "constrained_pin_transition");
        let written = parsed.subgroup("cell", "nokit_flop").unwrap().subgroup("pin", "D").unwrap().subgroups("timing").next().unwrap().subgroups("rise_constraint").next().unwrap();
        assert_eq!(written.name(), Some("vio_5_4_1"));
        let rows = written.complex("values").unwrap().rows().unwrap();
        assert_eq!(rows.len(), 5);
        assert!((rows[4][3] - values[19]).abs() < 1e-12 && (rows[1][2] - values[6]).abs() < 1e-12);
    }

    #[test]
    fn the_slowest_state_gives_the_sigma_in_either_order() {
        let (run, grid) = skewed_run(2);
        let late = |run: &CellSigma| {
            let tables = sigma_tables_of(run, &grid).unwrap();
            tables[&0].iter().find(|s| s.kind == TableKind::CellRise && s.sigma_type == SigmaType::Late).unwrap().table.values[0][0]
        };
        // state 0 is slower; its sigma is half the other's
        assert!((late(&run) - 8f64.sqrt() * 1e-3).abs() < 1e-12);
        let mut reversed = run.clone();
        for point in &mut reversed.points {
            point.point.quantities.reverse();
            let entries: Vec<_> = point.entries.chunks(2).rev().flatten().cloned().collect();
            point.entries = entries;
        }
        assert!((late(&reversed) - 8f64.sqrt() * 1e-3).abs() < 1e-12);
    }

    #[test]
    fn a_failed_or_partial_sigma_run_writes_no_tables() {
        let (mut run, grid) = skewed_run(1);
        run.failure = Some("nokit_inv at 0.5 ns, 0.01 pF: sample 3 holds NaN".into());
        assert!(sigma_tables_of(&run, &grid).unwrap_err().to_string().contains("sample 3 holds NaN"));

        let (mut run, grid) = skewed_run(1);
        run.points.pop();
        assert!(sigma_tables_of(&run, &grid).unwrap_err().to_string().contains("no sigma samples at 0.5 ns, 0.01 pF"));
    }

    #[test]
    fn garbled_side_states_fail_the_table() {
        let mut winners = Winners::new();
        assert!(largest_entries("t", &[], &mut winners).is_err());
        let short = [("a".to_string(), vec![0.1, 0.2]), ("b".to_string(), vec![0.1])];
        assert!(largest_entries("t", &short, &mut winners).is_err());
        let missing = [("a".to_string(), vec![0.1, 0.2]), ("b".to_string(), vec![0.3, f64::NAN])];
        assert!(largest_entries("t", &missing, &mut winners).is_err());
    }
}
