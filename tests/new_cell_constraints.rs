mod common;

use anyhow::{Context, Result};
use invarro::arcs::Description;
use invarro::arcs::constraint::{self, ConstraintSpec};
use invarro::characterise::{self, Options};
use invarro::jobs::pool::Pool;
use invarro::kit::liberty::{self, Group};
use invarro::liberty::model::ConstraintKind;

const NAME: &str = "new_cell_constraints";

/// Middle of the kit's 3 by 3 constraint grids and of its pulse width rows, in ns.
const RELATED_NS: f64 = 0.5;
const CONSTRAINED_NS: f64 = 0.5;

/// One search of each constraint type of each new cell: the capture and the quiet form where a
/// cell has both, and every side state of one table that has several.
const SEARCHES: [(&str, &str, &str, ConstraintKind); 19] = [
    ("sky130_fd_sc_hd__sdfxtp_1", "setup_rising", "D", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__sdfxtp_1", "hold_rising", "D", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__sdfxtp_1", "setup_rising", "SCE", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__sdfxtp_1", "min_pulse_width", "CLK", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__sdfxtp_1", "min_pulse_width", "CLK", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__edfxtp_1", "setup_rising", "DE", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__edfxtp_1", "hold_rising", "DE", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__edfxtp_1", "hold_rising", "DE", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__edfxtp_1", "min_pulse_width", "CLK", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__dlxtn_2", "setup_rising", "D", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__dlxtn_2", "hold_rising", "D", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__dlxtn_2", "min_pulse_width", "GATE_N", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__dlclkp_4", "setup_rising", "GATE", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__dlclkp_4", "hold_rising", "GATE", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__dlclkp_4", "min_pulse_width", "CLK", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__sdlclkp_2", "setup_rising", "SCE", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__sdlclkp_2", "hold_rising", "SCE", ConstraintKind::Fall),
    ("sky130_fd_sc_hd__sdlclkp_2", "setup_rising", "GATE", ConstraintKind::Rise),
    ("sky130_fd_sc_hd__sdlclkp_2", "min_pulse_width", "CLK", ConstraintKind::Fall),
];

/// The release list with its output moved to build/test/NAME, so that this test's extraction
/// leaves the release run alone.
fn release_options() -> Options {
    common::list_options("release.toml", &format!("build/test/{NAME}"), 2)
}

/// The kit's value of a constraint table at the middle of its grid, in ns.
fn kit_value(kit: &Group, cell: &str, spec: &ConstraintSpec) -> Result<f64> {
    let cell_group = kit.subgroup("cell", cell).with_context(|| format!("the kit has no {cell}"))?;
    let pin = cell_group.subgroup("pin", &spec.pin).with_context(|| format!("the kit's {cell} has no pin {}", spec.pin))?;
    let timing = pin
        .subgroups("timing")
        .find(|timing| timing.optional_text("related_pin") == Some(spec.related_pin.as_str()) && timing.optional_text("timing_type") == Some(spec.timing_type.as_str()))
        .with_context(|| format!("the kit's {cell} has no {}", spec.table_name()))?;
    let table = timing.groups.iter().find(|group| group.kind == spec.kind.liberty_name()).with_context(|| format!("no kit {}", spec.table_name()))?;
    let rows = table.complex("values").context("a kit table without values")?.rows()?;
    let row = if spec.two_dimensional() { rows.get(1) } else { rows.first() };
    row.and_then(|row| row.get(1)).copied().with_context(|| format!("the kit's {} has no middle entry", spec.table_name()))
}

/// Every listed search through the workers that characterise starts. Each must find its value;
/// the values are printed beside the kit's, which come from other netlists and are not judged.
#[test]
fn new_cells_find_each_constraint_at_one_grid_point() {
    let options = release_options();
    let prepared = characterise::prepare(&options).unwrap();
    let kit_text = std::fs::read_to_string(&prepared.paths.liberty).unwrap();
    let kit = liberty::parse(&kit_text, &prepared.paths.liberty.display().to_string()).unwrap();

    // a trial deck of a table with two side states names its state
    let scan = "sky130_fd_sc_hd__sdfxtp_1";
    let trial = |state: &str| prepared.trial_deck(scan, "SCE", "setup_rising", ConstraintKind::Rise, state, RELATED_NS, Some(CONSTRAINED_NS), 0.2e-9);
    let error = format!("{:#}", trial("").err().expect("SCE's setup has two states"));
    assert!(error.contains("`D=0 SCD=1 Q=0`") && error.contains("`D=1 SCD=0 Q=1`"), "{error}");
    let deck = trial("D=1 SCD=0 Q=1").unwrap().deck;
    assert!(deck.lines().any(|line| line.starts_with("v_sce ")), "{deck}");
    assert!(prepared.trial_deck(scan, "D", "setup_rising", ConstraintKind::Rise, "SCD=0 SCE=0 Q=0", RELATED_NS, Some(CONSTRAINED_NS), 0.2e-9).is_ok());

    let mut jobs = Vec::new();
    let mut planned = Vec::new();
    for (cell, timing_type, pin, kind) in SEARCHES {
        let description = Description::find(&prepared.descriptions, cell).unwrap();
        let specs: Vec<ConstraintSpec> = constraint::constraints(&description)
            .unwrap()
            .into_iter()
            .filter(|spec| spec.timing_type == timing_type && spec.pin == pin && spec.kind == kind)
            .collect();
        assert!(!specs.is_empty(), "{cell} has no {timing_type} {} of {pin}", kind.liberty_name());
        for spec in specs {
            let constrained = spec.two_dimensional().then_some(CONSTRAINED_NS);
            jobs.push(prepared.constraint_job(cell, &spec, RELATED_NS, constrained).unwrap());
            planned.push((cell, spec));
        }
    }

    let run_dir = common::root().join(format!("build/test/{NAME}/run"));
    let pool = Pool { exe: options.exe.clone(), run_dir, workers: 2 };
    let started = std::time::Instant::now();
    let outcomes = pool.run(jobs.clone(), &mut |_| {});
    println!("{} searches in {:.0} s", jobs.len(), started.elapsed().as_secs_f64());

    let mut failures = Vec::new();
    for ((job, outcome), (cell, spec)) in jobs.iter().zip(outcomes).zip(&planned) {
        let result = match outcome {
            Ok(result) if result.fits(job) => result,
            Ok(_) => {
                failures.push(format!("{cell} {}: a result that does not fit its search", spec.label()));
                continue;
            }
            Err(failure) => {
                failures.push(format!("{cell} {}: {}", spec.label(), failure.message));
                continue;
            }
        };
        let found = &result.searches[0];
        let theirs = kit_value(&kit, cell, spec).unwrap();
        match found.value {
            Some(value) => println!(
                "{cell} {}: {:.5} ns after {} trials, kit {theirs:.5} ns",
                spec.label(),
                value * 1e9,
                found.trials
            ),
            None => failures.push(format!("{cell} {}: {}", spec.label(), found.failure.clone().unwrap_or_default())),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}
