mod common;

use std::sync::OnceLock;

use anyhow::{Context, Result, bail};
use invarro::arcs::Description;
use invarro::arcs::constraint::{self, ConstraintSpec};
use invarro::characterise::{Options, Outcome, Prepared};
use invarro::jobs::Job;
use invarro::jobs::pool::Pool;
use invarro::kit::liberty::{self, Group};
use invarro::liberty::model::{ConstraintKind, Table};

const NAME: &str = "constraint_between_points";
const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";

/// Transitions inside the first and the last interval of the kit's 0.01, 0.5 and 1.5 ns axes,
/// 0.3 and 0.7 of the way across them, where no midpoint or quarter point of refinement lands.
const INSIDE: [f64; 2] = [0.157, 1.2];

/// Setup of D's rise at CLK 1.2 ns and D 0.157 ns, where the kit's grid alone gave 26.0 ps and a
/// bisection 34.5 ps.
const SETUP_CASE: (&str, &str, ConstraintKind, f64, f64) = ("D", "setup_rising", ConstraintKind::Rise, 1.2, 0.157);

/// CLK's low pulse at 0.06 ns of CLK slew, between the first quarter point and the centre of the
/// kit's first interval, where the curve bends between the judged points.
const PULSE_CASE: (&str, f64) = ("min_pulse_width fall_constraint of CLK to CLK", 0.06);

/// Points of tables of two axes off their grid: four where the interpolation of the centre-judged
/// grids of 2026-12-22 missed a bisection by 1.01 to 1.12 of the bound, two of which (hold fall
/// at D 0.3775 ns) are now grid points, and the four edge midpoints of the hold fall interval that
/// stood nearest the bound at its centre on the grids refined since, CLK 0.1325 to 0.255 ns and D
/// 0.01 to 0.07125 ns (0.845 of the bound): (table, related, constrained) in ns.
const SQUARE_CASES: [(&str, f64, f64); 8] = [
    ("hold_rising fall_constraint of D to CLK", 1.25, 0.3775),
    ("hold_rising fall_constraint of D to CLK", 1.5, 0.3775),
    ("setup_rising fall_constraint of D to CLK", 0.625, 0.040625),
    ("recovery_rising rise_constraint of RESET_B to CLK", 0.625, 1.1875),
    ("hold_rising fall_constraint of D to CLK", 0.1325, 0.040625),
    ("hold_rising fall_constraint of D to CLK", 0.255, 0.040625),
    ("hold_rising fall_constraint of D to CLK", 0.19375, 0.01),
    ("hold_rising fall_constraint of D to CLK", 0.19375, 0.07125),
];

const SETUP_MISS: &str = "invarro:miss:setup-between-points";
const PULSE_MISS: &str = "invarro:miss:pulse-width-between-judged-points";
const INTERIOR_MISS: &str = "invarro:miss:constraints-between-points";
const CHECKS_LEFT_MISS: &str = "invarro:miss:constraint-checks-left";

/// Head of the report's section of constraint grids.
const GRIDS_HEAD: &str = "cell | constraint table | grid | rounds | interpolation misses left";

/// The bound between grid points, in ns: 5 percent or 2 ps, whichever is larger.
fn bound(reference_ns: f64) -> f64 {
    (0.05 * reference_ns.abs()).max(0.002)
}

struct Sample {
    options: Options,
    prepared: Prepared,
    library: Group,
    report: String,
}

fn sample() -> &'static Sample {
    static SAMPLE: OnceLock<Result<Sample, String>> = OnceLock::new();
    let characterised = || -> Result<Sample> {
        let (options, prepared, outcome): (Options, Prepared, Outcome) = common::characterised_sample(NAME)?;
        let text = std::fs::read_to_string(&outcome.library).with_context(|| format!("cannot read {}", outcome.library.display()))?;
        let library = liberty::parse(&text, &outcome.library.display().to_string())?;
        let report = std::fs::read_to_string(&outcome.report).with_context(|| format!("cannot read {}", outcome.report.display()))?;
        Ok(Sample { options, prepared, library, report })
    };
    match SAMPLE.get_or_init(|| characterised().map_err(|error| format!("{error:#}"))) {
        Ok(sample) => sample,
        Err(error) => panic!("the sample did not characterise: {error}"),
    }
}

/// The written constraint table of a spec: index_1, index_2 (empty for a pulse width) and values.
fn written(library: &Group, spec: &ConstraintSpec) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>)> {
    let cell = library.subgroup("cell", FLOP).with_context(|| format!("{FLOP} is not in the written library"))?;
    let pin = cell.subgroup("pin", &spec.pin).with_context(|| format!("{FLOP} has no pin {}", spec.pin))?;
    let timing = pin
        .subgroups("timing")
        .find(|t| t.optional_text("related_pin") == Some(spec.related_pin.as_str()) && t.optional_text("timing_type") == Some(spec.timing_type.as_str()))
        .with_context(|| format!("{FLOP} has no {}", spec.table_name()))?;
    let table = timing.subgroups(spec.kind.liberty_name()).next().with_context(|| format!("{FLOP} has no {}", spec.table_name()))?;
    let index_1 = table.numbers("index_1")?;
    let index_2 = if spec.two_dimensional() { table.numbers("index_2")? } else { Vec::new() };
    let rows = table.complex("values").with_context(|| format!("{} has no values", spec.table_name()))?.rows()?;

    // a one-dimensional table writes its values as one row
    let values = match spec.two_dimensional() {
        true => rows,
        false => match rows.as_slice() {
            [row] => row.iter().map(|&value| vec![value]).collect(),
            _ => bail!("{}: a pulse width table with {} rows", spec.table_name(), rows.len()),
        },
    };
    let columns = index_2.len().max(1);
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != columns) {
        bail!("{}: values are not {} by {columns}", spec.table_name(), index_1.len());
    }
    Ok((index_1, index_2, values))
}

/// Linear interpolation on one axis, extrapolating from the first or last interval as OpenSTA
/// does.
fn linear(index: &[f64], values: &[f64], x: f64) -> Result<f64> {
    if index.len() < 2 || index.len() != values.len() || index.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("a one-dimensional table needs two or more increasing points and a value for each");
    }
    let i = index.partition_point(|&a| a <= x).saturating_sub(1).min(index.len() - 2);
    let u = (x - index[i]) / (index[i + 1] - index[i]);
    Ok((1.0 - u) * values[i] + u * values[i + 1])
}

/// The library's value at a point, looked up as STA does, in ns.
fn looked_up(library: &Group, spec: &ConstraintSpec, related_ns: f64, constrained_ns: Option<f64>) -> Result<f64> {
    let (index_1, index_2, values) = written(library, spec)?;
    match constrained_ns {
        Some(constrained) => {
            let table = Table { index_1, index_2, values };
            table.check_shape()?;
            Ok(table.interpolate(related_ns, constrained))
        }
        None => linear(&index_1, &values.iter().map(|row| row[0]).collect::<Vec<_>>(), related_ns),
    }
}

/// The specs of one written table, one for each side state.
fn table_specs(specs: &[ConstraintSpec], table: &str) -> Vec<ConstraintSpec> {
    specs.iter().filter(|spec| spec.table_name() == table).cloned().collect()
}

/// One point of a table: the library's lookup and a bisection there of every side state, whose
/// largest value the table must hold.
struct Point {
    table: String,
    related_ns: f64,
    constrained_ns: Option<f64>,
    library_ns: f64,
    bisected_ns: f64,
}

impl Point {
    fn error_ns(&self) -> f64 {
        self.library_ns - self.bisected_ns
    }

    fn within(&self) -> bool {
        self.error_ns().abs() <= bound(self.bisected_ns)
    }

    fn describe(&self) -> String {
        let at = match self.constrained_ns {
            Some(constrained) => format!("({} ns, {constrained} ns)", self.related_ns),
            None => format!("({} ns)", self.related_ns),
        };
        format!(
            "{} at {at}: library {:.1} ps, bisection {:.1} ps, error {:+.1} ps against {:.1} ps",
            self.table,
            self.library_ns * 1e3,
            self.bisected_ns * 1e3,
            self.error_ns() * 1e3,
            bound(self.bisected_ns) * 1e3
        )
    }
}

/// Bisects every side state of each table at each point on `workers` workers, and looks each point
/// up in the written library.
fn points(sample: &Sample, wanted: &[(String, f64, Option<f64>)], workers: usize) -> Result<Vec<Point>> {
    let description = Description::find(&sample.prepared.descriptions, FLOP)?;
    let specs = constraint::constraints(&description)?;
    let mut jobs: Vec<Job> = Vec::new();
    let mut owners = Vec::new();
    for (index, (table, related, constrained)) in wanted.iter().enumerate() {
        let states = table_specs(&specs, table);
        if states.is_empty() {
            bail!("{FLOP} has no table {table}");
        }
        for spec in states {
            jobs.push(sample.prepared.constraint_job(FLOP, &spec, *related, *constrained)?);
            owners.push(index);
        }
    }
    let pool = Pool { exe: sample.options.exe.clone(), run_dir: common::root().join(format!("build/test/{NAME}/run")), workers };
    let outcomes = pool.run(jobs.clone(), &mut |_| {});

    let mut largest = vec![f64::NEG_INFINITY; wanted.len()];
    for ((job, outcome), &owner) in jobs.iter().zip(outcomes).zip(&owners) {
        let result = match outcome {
            Ok(result) if result.fits(job) => result,
            Ok(_) => bail!("{}: a result that does not fit its search", job.id),
            Err(failure) => bail!("{}: {}", job.id, failure.message),
        };
        let found = &result.searches[0];
        let value = found.value.with_context(|| format!("{}: {}", job.id, found.failure.clone().unwrap_or_default()))?;
        largest[owner] = largest[owner].max(value * 1e9);
    }

    let mut found = Vec::new();
    for ((table, related, constrained), bisected) in wanted.iter().zip(largest) {
        let spec = table_specs(&specs, table).remove(0);
        let library_ns = looked_up(&sample.library, &spec, *related, *constrained)?;
        found.push(Point { table: table.clone(), related_ns: *related, constrained_ns: *constrained, library_ns, bisected_ns: bisected });
    }
    Ok(found)
}

/// The points past the bound, described, after printing how many are within it.
fn misses(found: &[Point]) -> Vec<String> {
    let misses: Vec<String> = found.iter().filter(|point| !point.within()).map(Point::describe).collect();
    println!("{} of {} points within 5 percent or 2 ps", found.len() - misses.len(), found.len());
    misses
}

/// Fails on misses unless `row` lists them, and fails a listed row under which nothing misses.
fn judge(row: &str, found: &[Point]) {
    common::judge_listed(row, &misses(found));
}

/// Fails on any miss: the bound between judged points is an accuracy gate, which no row of
/// signoff/pending holds.
fn gate(found: &[Point]) {
    let misses = misses(found);
    assert!(misses.is_empty(), "points past 5 percent or 2 ps:\n{}", misses.join("\n"));
}

// D arriving the table's setup before a slow clock edge must be captured within the pass rule's
// push-out, and the table may not lie more than its bound from the bisection there.
#[test]
fn setup_between_grid_points_against_a_bisection() {
    let sample = sample();
    let (pin, timing_type, kind, related, constrained) = SETUP_CASE;
    let table = format!("{timing_type} {} of {pin} to CLK", kind.liberty_name());
    let found = points(sample, &[(table, related, Some(constrained))], 2).unwrap();
    println!("{}", found[0].describe());
    judge(SETUP_MISS, &found);
}

// The low pulse width between the judged points of an interval, looked up as STA does and bisected
// there.
#[test]
fn pulse_width_between_judged_points_against_a_bisection() {
    let sample = sample();
    let (table, related) = PULSE_CASE;
    let found = points(sample, &[(table.to_string(), related, None)], 2).unwrap();
    println!("{}", found[0].describe());
    judge(PULSE_MISS, &found);
}

// Tables of two axes between the judged centre of an interval and its corners.
#[test]
fn constraints_between_judged_points_against_a_bisection() {
    let sample = sample();
    let wanted: Vec<(String, f64, Option<f64>)> = SQUARE_CASES.iter().map(|&(table, related, constrained)| (table.to_string(), related, Some(constrained))).collect();
    let found = points(sample, &wanted, 2).unwrap();
    for point in &found {
        println!("{}{}", point.describe(), if point.within() { "" } else { "  MISS" });
    }
    gate(&found);
}

// Every constraint and pulse width table of the flop inside its first and last interval on each
// axis, off the grid in both axes.
#[test]
fn every_constraint_between_grid_points_against_a_bisection() {
    let sample = sample();
    let description = Description::find(&sample.prepared.descriptions, FLOP).unwrap();
    let mut tables: Vec<(String, bool)> = Vec::new();
    for spec in constraint::constraints(&description).unwrap() {
        if !tables.iter().any(|(table, _)| *table == spec.table_name()) {
            tables.push((spec.table_name(), spec.two_dimensional()));
        }
    }
    let mut wanted = Vec::new();
    for (table, two_dimensional) in &tables {
        for related in INSIDE {
            if *two_dimensional {
                wanted.extend(INSIDE.map(|constrained| (table.clone(), related, Some(constrained))));
            } else {
                wanted.push((table.clone(), related, None));
            }
        }
    }
    let found = points(sample, &wanted, 2).unwrap();
    for point in &found {
        println!("{}{}", point.describe(), if point.within() { "" } else { "  MISS" });
    }
    judge(INTERIOR_MISS, &found);
}

/// The points of the quarter lattice of an interval other than its corners and centre, as shares
/// of each axis: the edge midpoints, the quarter points of the middle lines and of the diagonals.
const LATTICE: [(f64, f64); 12] = [
    (0.0, 0.5),
    (1.0, 0.5),
    (0.5, 0.0),
    (0.5, 1.0),
    (0.5, 0.25),
    (0.5, 0.75),
    (0.25, 0.5),
    (0.75, 0.5),
    (0.25, 0.25),
    (0.25, 0.75),
    (0.75, 0.25),
    (0.75, 0.75),
];

/// Intervals of each table of two axes probed at the lattice, those nearest the bound at their
/// centres.
const PROBED: usize = 3;

// Every interval centre of the flop's tables of two axes, and the lattice of the PROBED intervals
// of each table nearest the bound at their centres, bisected on three workers. It prints every
// figure and the worst share of the bound, and judges nothing.
#[test]
#[ignore = "about eleven minutes of bisections on three workers that judge nothing; its figures are in doc/characterisation.md"]
fn two_axis_points_probed() {
    let sample = sample();
    let description = Description::find(&sample.prepared.descriptions, FLOP).unwrap();
    let specs = constraint::constraints(&description).unwrap();
    let mut tables: Vec<String> = Vec::new();
    for spec in specs.iter().filter(|spec| spec.two_dimensional()) {
        if !tables.contains(&spec.table_name()) {
            tables.push(spec.table_name());
        }
    }
    let mut centres = Vec::new();
    let mut intervals = Vec::new();
    for table in &tables {
        let (index_1, index_2, _) = written(&sample.library, &table_specs(&specs, table)[0]).unwrap();
        for related in index_1.windows(2) {
            for constrained in index_2.windows(2) {
                centres.push((table.clone(), 0.5 * (related[0] + related[1]), Some(0.5 * (constrained[0] + constrained[1]))));
                intervals.push(((related[0], related[1]), (constrained[0], constrained[1])));
            }
        }
    }
    let centres = points(sample, &centres, 3).unwrap();
    let share = |point: &Point| point.error_ns().abs() / bound(point.bisected_ns);

    let mut lattice = Vec::new();
    let mut owners = Vec::new();
    for table in &tables {
        let mut ranked: Vec<usize> = (0..centres.len()).filter(|&i| centres[i].table == *table).collect();
        ranked.sort_by(|&a, &b| share(&centres[b]).total_cmp(&share(&centres[a])));
        for &i in ranked.iter().take(PROBED) {
            let ((r0, r1), (c0, c1)) = intervals[i];
            println!("centre {:.3} of the bound: {}", share(&centres[i]), centres[i].describe());
            for (u, v) in LATTICE {
                lattice.push((table.clone(), r0 + u * (r1 - r0), Some(c0 + v * (c1 - c0))));
                owners.push(i);
            }
        }
    }
    let found = points(sample, &lattice, 3).unwrap();
    let mut worst: f64 = 0.0;
    for (point, &owner) in found.iter().zip(&owners) {
        worst = worst.max(share(point));
        println!("{:.3} of the bound, centre {:.3}: {}", share(point), share(&centres[owner]), point.describe());
    }
    println!("{} centres and {} lattice points bisected, the worst lattice point at {worst:.3} of the bound", centres.len(), found.len());
}

/// The judged points that the refinement leaves past 0.8 of the bound, as the report lists them
/// below its section of constraint grids: (interpolated, searched or modelled, line) in ns.
fn checks_left(report: &str) -> Result<Vec<(f64, f64, String)>> {
    let section = report.split_once(GRIDS_HEAD).with_context(|| format!("the report has no section `{GRIDS_HEAD}`"))?.1;
    let mut left = Vec::new();
    for line in section.lines().skip(1).take_while(|line| !line.trim().is_empty()) {
        if !line.starts_with("  ") {
            continue;
        }
        let parsed = || -> Option<(f64, f64)> {
            let (_, figures) = line.rsplit_once(": ")?;
            let (interpolated, rest) = figures.split_once(" ns interpolated, ")?;
            let (found, _) = rest.split_once(" ns searched at ").or_else(|| rest.split_once(" ns modelled at "))?;
            Some((interpolated.parse().ok()?, found.parse().ok()?))
        };
        let (interpolated, searched) = parsed().with_context(|| format!("an unparsed line in the report: `{line}`"))?;
        left.push((interpolated, searched, line.trim().to_string()));
    }
    Ok(left)
}

// The judged points that the refinement leaves past 0.8 of the bound, which the report lists, must
// lie within the bound itself.
#[test]
fn every_check_left_by_the_refinement_within_the_bound() {
    let sample = sample();
    let left = checks_left(&sample.report).unwrap();
    let misses: Vec<String> = left.iter().filter(|(interpolated, searched, _)| (interpolated - searched).abs() > bound(*searched)).map(|(_, _, line)| line.clone()).collect();
    println!("{} checks left by the refinement, {} of them past the bound", left.len(), misses.len());
    for line in &misses {
        println!("  {line}");
    }
    common::judge_listed(CHECKS_LEFT_MISS, &misses);
}

#[test]
fn checks_left_are_read_from_the_report_or_fail() {
    let report = format!(
        "head\n\n{GRIDS_HEAD}\nnokit | setup_rising rise_constraint of D to CLK | 9 x 7 | 3 | 1\n  setup_rising rise_constraint of D to CLK, related 1..1.25 ns, constrained 0.01..0.1325 ns: 0.00968 ns interpolated, 0.01131 ns searched at (1.125 ns, 0.07125 ns)\n\nleft out of the library\n"
    );
    let left = checks_left(&report).unwrap();
    assert_eq!(left.len(), 1);
    assert_eq!((left[0].0, left[0].1), (0.00968, 0.01131));
    assert!(checks_left("head\n").is_err());
    assert!(checks_left(&report.replace("ns searched at", "ns found at")).is_err());
    assert!(checks_left(&report.replace("0.00968", "0.0O968")).is_err());
    let modelled = checks_left(&report.replace("ns searched at", "ns modelled at")).unwrap();
    assert_eq!((modelled[0].0, modelled[0].1), (0.00968, 0.01131));
}

#[test]
fn bound_is_five_percent_or_two_picoseconds() {
    assert_eq!(bound(0.010), 0.002);
    assert_eq!(bound(-0.010), 0.002);
    assert!((bound(0.041) - 0.00205).abs() < 1e-15);
    assert!((bound(-0.041) - 0.00205).abs() < 1e-15);
}

#[test]
fn a_point_just_past_its_bound_misses() {
    let point = |library_ns: f64, bisected_ns: f64| Point { table: "t".into(), related_ns: 1.2, constrained_ns: None, library_ns, bisected_ns };
    assert!(point(0.0348, 0.0329).within());
    assert!(!point(0.03491, 0.0329).within());
    assert!(!point(0.0329, 0.03491).within());
    assert!(point(0.2099, 0.2).within());
    assert!(!point(0.2101, 0.2).within());
    assert!(!point(0.1899, 0.2).within());
}

#[test]
fn linear_off_the_grid_and_in_the_last_interval() {
    let index = [0.01, 0.5, 1.5];
    let values = [0.30, 0.22, 0.10];
    assert!((linear(&index, &values, 0.157).unwrap() - (0.30 - 0.08 * 0.147 / 0.49)).abs() < 1e-12);
    assert!((linear(&index, &values, 1.2).unwrap() - (0.22 - 0.12 * 0.7)).abs() < 1e-12);
    assert!((linear(&index, &values, 2.0).unwrap() - (0.22 - 0.12 * 1.5)).abs() < 1e-12);
    assert_eq!(linear(&index, &values, 0.5).unwrap(), 0.22);
    assert!(linear(&index[..1], &values[..1], 0.2).is_err());
    assert!(linear(&[0.5, 0.01, 1.5], &values, 0.2).is_err());
    assert!(linear(&index, &values[..2], 0.2).is_err());
}
