mod common;

use anyhow::{Context, Result};
use invarro::arcs::Description;
use invarro::arcs::stimulus::{self, Stimulus, Target, TimingSpec};
use invarro::characterise::{self, Options};
use invarro::jobs::Measure;
use invarro::jobs::pool::Pool;
use invarro::kit::liberty::{self, Group};
use invarro::liberty::model::TableKind;
use invarro::measure::Edge;
use invarro::measure::constraint::BAND;

const NAME: &str = "new_cell_timing";

const CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtn_2",
    "sky130_fd_sc_hd__dlclkp_4",
    "sky130_fd_sc_hd__sdlclkp_2",
];

/// The release list with its output moved to a folder of the test's own, so that its extraction
/// leaves the release run and the other tests of this file alone.
fn release_options(test: &str) -> Options {
    common::list_options("release.toml", &format!("build/test/{NAME}/{test}"), 2)
}

#[test]
fn every_release_cell_prepares() {
    let prepared = characterise::prepare(&release_options("prepare")).unwrap();
    assert_eq!(prepared.list.cells.len(), 8);
}

/// Rows of a kit table of an unconditional timing group.
fn kit_values(kit: &Group, cell: &str, spec: &TimingSpec, kind: TableKind) -> Result<Vec<Vec<f64>>> {
    let cell_group = kit.subgroup("cell", cell).with_context(|| format!("the kit has no {cell}"))?;
    let pin = cell_group.subgroup("pin", &spec.pin).with_context(|| format!("the kit's {cell} has no pin {}", spec.pin))?;
    let timing = pin
        .subgroups("timing")
        .find(|timing| {
            timing.optional_text("related_pin") == Some(spec.related_pin.as_str())
                && timing.optional_text("timing_type").unwrap_or("combinational") == spec.kit_type()
                && timing.optional_text("when").is_none()
        })
        .with_context(|| format!("the kit's {cell} has no {} timing of {} to {}", spec.kit_type(), spec.related_pin, spec.pin))?;
    let table = timing.groups.iter().find(|group| group.kind == kind.liberty_name()).with_context(|| format!("no kit {} of {cell}", kind.liberty_name()))?;
    table.complex("values").context("a kit table without values")?.rows()
}

/// Slowest value in ns of one table at one point, over the side states, with the state's name.
fn slowest(stimulus: &Stimulus, values: &[Vec<f64>], timing: usize, kind: TableKind) -> Result<(String, f64)> {
    let mut best: Option<(String, f64)> = None;
    for ((_, target), value) in stimulus.measures.iter().zip(values) {
        let Target::Timing { timing: index, delay, transition, state } = target else { continue };
        let slot = if *delay == kind { 0 } else if *transition == kind { 1 } else { continue };
        if *index != timing {
            continue;
        }
        let ns = value[slot] * 1e9;
        if best.as_ref().is_none_or(|(_, worst)| ns > *worst) {
            best = Some((state.clone(), ns));
        }
    }
    best.with_context(|| format!("no measure fills timing {timing} {}", kind.liberty_name()))
}

/// The timing transient of each new cell at the four corners of its kit grid, run by the workers
/// that characterise starts. Every measure must give a finite value, every transition a positive
/// one, and the cell_rise of each cell's first timing must lie within a factor of two of the kit's.
#[test]
fn new_cells_time_at_the_corners_of_their_grids() {
    let options = release_options("timing");
    let prepared = characterise::prepare(&options).unwrap();
    let kit_text = std::fs::read_to_string(&prepared.paths.liberty).unwrap();
    let kit = liberty::parse(&kit_text, &prepared.paths.liberty.display().to_string()).unwrap();

    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for cell in CELLS {
        let description = Description::find(&prepared.descriptions, cell).unwrap();
        let specs = stimulus::timings(&description);
        let grid = kit.subgroup("cell", cell).and_then(|c| c.subgroup("pin", &specs[0].pin)).expect("kit pin");
        let timing = grid.subgroups("timing").find(|t| t.optional_text("related_pin") == Some(specs[0].related_pin.as_str())).expect("kit timing");
        let table = timing.groups.iter().find(|g| g.kind == "cell_rise").expect("kit cell_rise");
        let (slews, loads) = (table.numbers("index_1").unwrap(), table.numbers("index_2").unwrap());
        let corners: Vec<(usize, usize)> = vec![(0, 0), (0, loads.len() - 1), (slews.len() - 1, 0), (slews.len() - 1, loads.len() - 1)];
        let points: Vec<(f64, f64)> = corners.iter().map(|&(i, j)| (slews[i], loads[j])).collect();
        let (job, stimuli) = prepared.timing_job(cell, &points).unwrap();
        jobs.push(job);
        plans.push((cell, specs, corners, points, stimuli));
    }

    let run_dir = common::root().join(format!("build/test/{NAME}/timing/run"));
    let pool = Pool { exe: options.exe.clone(), run_dir, workers: 2 };
    let outcomes = pool.run(jobs.clone(), &mut |_| {});

    let mut failures = Vec::new();
    for ((job, outcome), (cell, specs, corners, points, stimuli)) in jobs.iter().zip(outcomes).zip(&plans) {
        let result = match outcome {
            Ok(result) => result,
            Err(failure) => {
                failures.push(format!("{cell}: {}", failure.message));
                continue;
            }
        };
        if !result.fits(job) {
            failures.push(format!("{cell}: a measure has no finite value"));
            continue;
        }
        for (((values, stimulus), &(slew, load)), &(i, j)) in result.points.iter().zip(stimuli).zip(points).zip(corners) {
            for ((measure, _), value) in stimulus.measures.iter().zip(values) {
                if matches!(measure, Measure::Edge { .. }) && !(value[1] > 0.0) {
                    failures.push(format!("{cell} at {slew} ns, {load} pF: a transition of {:e} s", value[1]));
                }
            }
            for (timing, spec) in specs.iter().enumerate().filter(|(_, spec)| spec.when.is_none()) {
                for &kind in &spec.kinds {
                    let (state, ours) = slowest(stimulus, values, timing, kind).unwrap();
                    let theirs = kit_values(&kit, cell, spec, kind).unwrap()[i][j];
                    println!(
                        "{cell} {} to {} {} at {slew} ns, {load} pF: {ours:.5} ns ({}), kit {theirs:.5} ns, {:+.1} %",
                        spec.related_pin,
                        spec.pin,
                        kind.liberty_name(),
                        if state.is_empty() { "no side state" } else { state.as_str() },
                        100.0 * (ours / theirs - 1.0)
                    );
                    if timing == 0 && kind == TableKind::CellRise && !(ours > 0.5 * theirs && ours < 2.0 * theirs) {
                        failures.push(format!("{cell} cell_rise at {slew} ns, {load} pF: {ours:.5} ns against the kit's {theirs:.5} ns"));
                    }
                }
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// A `when` with its literals sorted, since the kit orders them its own way.
fn literals(when: &str) -> Vec<String> {
    let mut literals: Vec<String> = when.split('&').map(|l| l.trim().to_string()).collect();
    literals.sort();
    literals
}

/// Capacitance toggles and leakage states of each new cell, run by the workers that characterise
/// starts. Outputs marked still must stay within the band of their rail, every stored output
/// must sit at its level before the operating point, and charge and leakage must be positive.
#[test]
fn new_cells_hold_their_states_for_capacitance_and_leakage() {
    let options = release_options("static");
    let prepared = characterise::prepare(&options).unwrap();
    let kit_text = std::fs::read_to_string(&prepared.paths.liberty).unwrap();
    let kit = liberty::parse(&kit_text, &prepared.paths.liberty.display().to_string()).unwrap();

    let mut planned = Vec::new();
    for cell in CELLS {
        for (job, stimulus) in prepared.static_jobs(cell).unwrap() {
            planned.push((cell, job, stimulus));
        }
    }
    let run_dir = common::root().join(format!("build/test/{NAME}/static/run"));
    let pool = Pool { exe: options.exe.clone(), run_dir, workers: 2 };
    let outcomes = pool.run(planned.iter().map(|(_, job, _)| job.clone()).collect(), &mut |_| {});

    let mut failures = Vec::new();
    let mut counts = (0, 0);
    for ((cell, job, stimulus), outcome) in planned.iter().zip(outcomes) {
        let result = match outcome {
            Ok(result) if result.fits(job) => result,
            Ok(_) => {
                failures.push(format!("{}: a measure has no finite value", job.id));
                continue;
            }
            Err(failure) => {
                failures.push(format!("{}: {}", job.id, failure.message));
                continue;
            }
        };
        let vdd = job.points[0].vdd;
        let kit_cell = kit.subgroup("cell", cell).expect("kit cell");
        for ((measure, target), values) in stimulus.measures.iter().zip(&result.points[0]) {
            match target {
                Target::Capacitance { edge } => {
                    counts.0 += 1;
                    let charge = if *edge == Edge::Rise { -values[0] } else { values[0] };
                    let Measure::Charge { current, .. } = measure else { panic!("a capacitance target without a charge") };
                    let pin = current.trim_start_matches("v_").trim_end_matches("#branch").to_ascii_uppercase();
                    let theirs = kit_cell.subgroup("pin", &pin).and_then(|p| p.number("capacitance").ok()).unwrap_or(f64::NAN);
                    println!("{cell} {pin} {edge:?}: {:.6} pF, kit {theirs:.6} pF", charge / vdd * 1e12);
                    if !(charge > 0.0) {
                        failures.push(format!("{}: {edge:?} charge {charge:e} C", job.id));
                    }
                }
                Target::Still { output } if values[1] - values[0] > BAND * vdd => {
                    failures.push(format!("{}: {output} moved from {:.3} to {:.3} V", job.id, values[0], values[1]));
                }
                Target::Level { output, level } => {
                    let off = if *level { vdd - values[0] } else { values[1] };
                    if off > BAND * vdd {
                        failures.push(format!("{}: {output} is not at {} but spans {:.3} to {:.3} V", job.id, u8::from(*level), values[0], values[1]));
                    }
                }
                Target::Leakage => {
                    counts.1 += 1;
                    let watts = -values[0] * vdd + values[1];
                    let when = job.id.rsplit('/').next().unwrap();
                    let theirs = kit_cell
                        .subgroups("leakage_power")
                        .find(|group| group.optional_text("when").is_some_and(|w| literals(w) == literals(when)))
                        .and_then(|group| group.number("value").ok())
                        .unwrap_or(f64::NAN);
                    println!("{cell} leakage {when}: {:.5} nW, kit {theirs:.5} nW", watts * 1e9);
                    if !(watts > 0.0) || theirs.is_nan() {
                        failures.push(format!("{}: {watts:e} W, the kit's state {}", job.id, if theirs.is_nan() { "not found" } else { "found" }));
                    }
                }
                _ => {}
            }
        }
    }
    println!("{} capacitance edges, {} leakage states", counts.0, counts.1);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    assert_eq!(counts.1, 4 + 32 + 16 + 6 + 6 + 12);
}
