mod common;

use invarro::characterise::{Options, Prepared};
use invarro::measure::solver::{FRACTION, NOMINAL_STEP, passes};
use invarro::variation::sample_floor::{Entry, SampleFloor, measure};

const NOMINAL_STEP_MISS: &str = "invarro:miss:sample-floor-nominal-step";

/// A cell of the floor test: its sigma samples and, from the floor study at FRACTION
/// (doc/monte_carlo.md), its worst point overall and its worst point among those whose step the
/// fraction sets above the nominal one, slew in ns and load in pF.
struct FloorCell {
    name: &'static str,
    samples: usize,
    worst: (f64, f64),
    worst_above_nominal: (f64, f64),
}

const CELLS: [FloorCell; 2] = [
    FloorCell { name: "sky130_fd_sc_hd__inv_1", samples: 200, worst: (0.122474, 0.00133517), worst_above_nominal: (1.0753715, 0.0678883) },
    FloorCell { name: "sky130_fd_sc_hd__dfrtp_4", samples: 50, worst: (0.122474, 0.0005), worst_above_nominal: (0.0531329, 0.551157) },
];

fn listed(row: &str) -> bool {
    let pending = std::fs::read_to_string(common::root().join("signoff/pending")).expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(row))
}

fn nominal() -> (Options, Prepared) {
    let (options, prepared, outcome) = common::characterised_sample("sample_floor").expect("the nominal run");
    assert!(outcome.left_out.is_empty(), "{:?}", outcome.left_out);
    (options, prepared)
}

/// The four corners of a grid and the given points.
fn floor_points(grid: &[(f64, f64)], more: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let slews: Vec<f64> = grid.iter().map(|p| p.0).collect();
    let loads: Vec<f64> = grid.iter().map(|p| p.1).collect();
    let least = |axis: &[f64]| axis.iter().copied().fold(f64::INFINITY, f64::min);
    let most = |axis: &[f64]| axis.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let mut points = vec![(least(&slews), least(&loads)), (least(&slews), most(&loads)), (most(&slews), least(&loads)), (most(&slews), most(&loads))];
    for point in more {
        if !points.contains(point) {
            points.push(*point);
        }
    }
    points
}

fn describe(entries: &[&Entry]) -> String {
    entries
        .iter()
        .map(|e| format!("{} {} at {} ns, {} pF: floor {:.4}, centre {:.4}", e.arc, e.kind.liberty_name(), e.slew, e.load, e.floor_ratio, e.centre_ratio))
        .collect::<Vec<_>>()
        .join("\n")
}

// The fraction is judged where it sets the step. At points whose step stays at the nominal 10 ps,
// the half-step rerun measures the nominal deck's own error, which no fraction changes; those stand
// on signoff/pending as NOMINAL_STEP_MISS.
#[test]
fn floor_of_the_sample_decks_at_the_chosen_fraction() {
    let (options, prepared) = nominal();
    let mut floors: Vec<SampleFloor> = Vec::new();
    for cell in &CELLS {
        let grid = prepared.grid_points(cell.name).unwrap();
        for point in [cell.worst, cell.worst_above_nominal] {
            assert!(grid.contains(&point), "{}: the study's point {point:?} is not on the grid", cell.name);
        }
        // finding 18: the point with the fastest output edge keeps the nominal step and is judged
        let sample_points = prepared.sample_points(cell.name, FRACTION, &grid).unwrap();
        let fastest_edge = |p: &invarro::characterise::sample::SamplePoint| p.quantities.iter().map(|quantity| quantity.nominal[1]).fold(f64::INFINITY, f64::min);
        let fastest = sample_points.iter().min_by(|a, b| fastest_edge(a).total_cmp(&fastest_edge(b))).unwrap();
        assert_eq!(fastest.step, NOMINAL_STEP);
        let points = floor_points(&grid, &[cell.worst, cell.worst_above_nominal, (fastest.slew, fastest.load)]);
        assert!(points.contains(&(fastest.slew, fastest.load)));

        let floor = measure(&options, &prepared, cell.name, FRACTION, &points, cell.samples).unwrap();
        println!("{}", floor.markdown());
        let at_fastest: Vec<&Entry> = floor.entries.iter().filter(|e| (e.slew, e.load) == (fastest.slew, fastest.load)).collect();
        assert!(at_fastest.iter().all(|e| passes(e.centre_ratio)), "{}: the centre rule fails at the fastest point\n{}", cell.name, describe(&at_fastest));
        floors.push(floor);
    }

    let mut above = Vec::new();
    let mut at_nominal = Vec::new();
    for floor in &floors {
        assert!(floor.entries.iter().any(|e| e.step > NOMINAL_STEP), "{}: no point takes a step above the nominal", floor.cell);
        for entry in floor.entries.iter().filter(|e| !e.pass()) {
            if entry.step > NOMINAL_STEP { above.push(entry) } else { at_nominal.push(entry) }
        }
    }
    assert!(above.is_empty(), "the fraction {FRACTION} fails where it sets the step:\n{}", describe(&above));
    if listed(NOMINAL_STEP_MISS) {
        assert!(!at_nominal.is_empty(), "{NOMINAL_STEP_MISS} no longer misses; drop its row from signoff/pending");
        println!("{NOMINAL_STEP_MISS}, listed on signoff/pending:\n{}", describe(&at_nominal));
    } else {
        assert!(at_nominal.is_empty(), "the floor fails at the nominal step:\n{}", describe(&at_nominal));
    }
}
