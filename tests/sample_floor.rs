mod common;

use invarro::characterise::{self, Options, Prepared};
use invarro::measure::solver::FRACTION;
use invarro::variation::sample_floor::{SampleFloor, measure};

/// Each cell with its sigma samples and the worst point of the floor study at FRACTION
/// (doc/monte_carlo.md), slew in ns and load in pF.
const CELLS: [(&str, usize, (f64, f64)); 2] = [("sky130_fd_sc_hd__inv_1", 200, WORST_INV), ("sky130_fd_sc_hd__dfrtp_4", 50, WORST_FLOP)];

const WORST_INV: (f64, f64) = (0.0, 0.0);
const WORST_FLOP: (f64, f64) = (0.0, 0.0);

fn nominal() -> (Options, Prepared) {
    // the cache of `invarro characterise cells/sample.toml`, so that CI's run finds every job
    let mut options = common::options("sample_floor");
    options.cache = common::root().join("build/cache");
    options.jobs = 2;
    let mut prepared = characterise::prepare(&options).expect("the sample list prepares");
    let outcome = characterise::run_prepared(&options, &mut prepared).expect("the nominal run");
    assert!(outcome.left_out.is_empty(), "{:?}", outcome.left_out);
    (options, prepared)
}

/// The four corners of a grid and one more point.
fn floor_points(grid: &[(f64, f64)], worst: (f64, f64)) -> Vec<(f64, f64)> {
    let slews = grid.iter().map(|p| p.0);
    let loads = grid.iter().map(|p| p.1);
    let (slow, fast) = (slews.clone().fold(f64::MIN, f64::max), slews.fold(f64::MAX, f64::min));
    let (large, small) = (loads.clone().fold(f64::MIN, f64::max), loads.fold(f64::MAX, f64::min));
    let mut points = vec![(fast, small), (fast, large), (slow, small), (slow, large)];
    if !points.contains(&worst) {
        points.push(worst);
    }
    points
}

#[test]
fn floor_of_the_sample_decks_at_the_chosen_fraction() {
    let (options, prepared) = nominal();
    let mut floors: Vec<SampleFloor> = Vec::new();
    for (cell, count, worst) in CELLS {
        let grid = prepared.grid_points(cell).unwrap();
        assert!(grid.contains(&worst), "{cell}: the study's worst point {worst:?} is not on the grid");
        let points = floor_points(&grid, worst);

        // finding 18: the fastest point, whose step is the nominal deck's, is judged
        let sample_points = prepared.sample_points(cell, FRACTION, &grid).unwrap();
        let fastest = sample_points
            .iter()
            .min_by(|a, b| a.quantities[0].1[0].total_cmp(&b.quantities[0].1[0]))
            .map(|p| (p.slew, p.load))
            .unwrap();
        assert!(points.contains(&fastest), "{cell}: the fastest point {fastest:?} is not among {points:?}");

        let floor = measure(&options, &prepared, cell, FRACTION, &points, count).unwrap();
        println!("{}", floor.markdown());
        floors.push(floor);
    }
    for floor in &floors {
        let worst = floor.worst_either().unwrap();
        assert!(floor.pass(), "{} fails at fraction {}: {worst:?}", floor.cell, floor.fraction);
    }
}
