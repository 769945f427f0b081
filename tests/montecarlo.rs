mod common;

use common::{pdk_root, root};

use std::path::PathBuf;
use std::sync::{Mutex, MutexGuard};
use std::time::Instant;

use invarro::arcs::CellList;
use invarro::characterise::{Prepared, Tolerances};
use invarro::jobs::seeds::{Purpose, RANGE};
use invarro::jobs::{Job, Point, worker};
use invarro::kit::header::read_kit_liberty;
use invarro::kit::models::ModelSection;
use invarro::ngspice::Session;

const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const FLIP_FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";
const MAX_STEP: f64 = 10e-12;

// libngspice holds one simulator per process, so every test of this file shares one session
static SESSION: Mutex<Option<Session>> = Mutex::new(None);

fn session() -> MutexGuard<'static, Option<Session>> {
    let mut guard = SESSION.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    if guard.is_none() {
        *guard = Some(Session::new().expect("ngspice starts"));
    }
    guard
}

fn prepared() -> Prepared {
    common::prepared("montecarlo")
}

fn at_step(max_step: f64) -> Tolerances {
    Tolerances { max_step, ..Tolerances::NOMINAL }
}

fn tt_mm() -> String {
    let library = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    ModelSection::read(&library, "tt_mm").expect("section tt_mm").text()
}

/// Slews (ns) and loads (pF) of the kit's first timing table of the cell.
fn kit_grid(cell: &str) -> (Vec<f64>, Vec<f64>) {
    let liberty = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let (_, kit) = read_kit_liberty(&liberty, &[cell]).expect("kit Liberty");
    let table = match cell {
        FLIP_FLOP => kit[0].table("Q", "CLK", "rising_edge", "cell_rise"),
        _ => kit[0].table("Y", "A", "combinational", "cell_rise"),
    }
    .expect("kit table");
    (table.index_1.clone(), table.index_2.clone())
}

fn job(id: &str, deck: &str, seed: Option<u64>, points: &[Point]) -> Job {
    Job { id: id.to_string(), deck: deck.to_string(), seed, points: points.to_vec(), searches: Vec::new() }
}

fn values(session: &mut Session, deck: &str, seed: u64, points: &[Point]) -> Vec<Vec<Vec<f64>>> {
    let job = job(&format!("sample {seed}"), deck, Some(seed), points);
    worker::run(session, &job).unwrap_or_else(|error| panic!("seed {seed}: {error:#}")).points
}

#[test]
fn inverter_samples() {
    let mut guard = session();
    let session = guard.as_mut().unwrap();
    let (slews, loads) = kit_grid(INVERTER);
    let grid = [(slews[0], loads[0]), (slews[3], loads[3])];
    let (deck, points) = prepared().timing_deck(INVERTER, "sample", &tt_mm(), &grid, &at_step(MAX_STEP)).expect("inv_1 deck");
    let first = Purpose::Characterisation.seed(0).unwrap();
    let second = Purpose::Characterisation.seed(1).unwrap();

    // a sample drawn from the template equals a fresh parse after setseed
    session.command(&format!("setseed {first}")).unwrap();
    let fresh = worker::run(session, &job("fresh", &deck, None, &points)).unwrap().points;
    let sampled = values(session, &deck, first, &points);
    assert_eq!(sampled, fresh);

    // same seed twice, another seed between
    let other = values(session, &deck, second, &points);
    assert_eq!(values(session, &deck, first, &points), sampled);
    for (point, (a, b)) in sampled.iter().zip(&other).enumerate() {
        for (x, y) in a[0].iter().zip(&b[0]) {
            assert_ne!(x, y, "point {point}: seeds {first} and {second} gave the same value");
        }
    }

    // alter between points keeps the draws
    let there_and_back = [points[0].clone(), points[1].clone(), points[0].clone()];
    let revisited = values(session, &deck, first, &there_and_back);
    assert_eq!(revisited[0], sampled[0]);
    assert_eq!(revisited[1], sampled[1]);
    assert_eq!(revisited[2], sampled[0], "point 1 moved after point 2 ran in the same parse");

    // zero mismatch gives one value for every seed
    let switch = ".param MC_MM_SWITCH=1\n";
    assert_eq!(deck.matches(switch).count(), 1, "the deck sets no mismatch switch:\n{deck}");
    let zero_deck = deck.replace(switch, ".param MC_MM_SWITCH=0\n");
    let zero = values(session, &zero_deck, first, &points);
    for seed in [second, Purpose::Characterisation.seed(2).unwrap()] {
        assert_eq!(values(session, &zero_deck, seed, &points), zero, "seed {seed} under MC_MM_SWITCH=0");
    }
    assert_ne!(zero, sampled);
    assert_ne!(zero, other);

    // back to the mismatch deck, which becomes the template again
    assert_eq!(values(session, &deck, second, &points), other);

    // a sample whose circuit was left loaded stops the next one
    session.load_sample(&deck, first).unwrap();
    let error = session.load_sample(&deck, second).unwrap_err();
    assert!(format!("{error:#}").contains("must be removed"), "{error:#}");
    session.remove_circuit().unwrap();
    session.remove_circuit().unwrap();
    assert_eq!(session.circuit_count().unwrap(), 0);

    // seeds that setseed cannot take, and decks that do not load
    assert!(session.load_sample(&deck, 1 << 31).is_err());
    let unended = deck.replace("\n.end", "\n");
    assert!(worker::run(session, &job("no end", &unended, Some(first), &points)).is_err());
    let missing = deck.replacen(".include /", ".include /nonexistent/nokit/", 1);
    assert_ne!(missing, deck);
    assert!(worker::run(session, &job("missing include", &missing, Some(first), &points)).is_err());
}

/// Cell lists are the TOML files of cells/ and tests/cases/ that name `cells`; the others there
/// must be cell descriptions.
fn cell_lists() -> Vec<PathBuf> {
    let mut lists = Vec::new();
    for dir in [root().join("cells"), root().join("tests/cases")] {
        for entry in std::fs::read_dir(&dir).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_none_or(|e| e != "toml") {
                continue;
            }
            let text = std::fs::read_to_string(&path).unwrap();
            let table: toml::Table = toml::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            if table.contains_key("cells") {
                lists.push(path);
            } else {
                assert!(table.contains_key("name") && table.contains_key("kind"), "{} is neither a cell list nor a description", path.display());
            }
        }
    }
    lists.sort();
    lists
}

#[test]
fn every_cell_list_keeps_its_samples_inside_their_seed_ranges() {
    let lists = cell_lists();
    assert!(lists.contains(&root().join("cells/sample.toml")));
    for path in &lists {
        let list = CellList::read(path).unwrap_or_else(|e| panic!("{e:#}"));
        let Some(samples) = list.samples else { continue };
        for purpose in Purpose::ALL {
            let end = purpose.base() + samples.count(purpose) as u64;
            assert!(end <= purpose.base() + RANGE, "{}: {} samples leave their range", path.display(), purpose.name());
            for next in Purpose::ALL.iter().filter(|p| p.base() > purpose.base()) {
                assert!(end <= next.base(), "{}: {} samples reach {next:?}", path.display(), purpose.name());
            }
        }
    }

    let sample = CellList::read(&root().join("cells/sample.toml")).unwrap().samples.expect("sample.toml has [samples]");
    let counts: Vec<usize> = Purpose::ALL.iter().map(|&p| sample.count(p)).collect();
    assert_eq!(counts, [200, 200, 300, 200]);
}

/// Parse and analysis time of a sample, both ways of starting one. Run with
/// `cargo test --release --test montecarlo -- --ignored --nocapture`. Left out of CI because it
/// measures time and judges nothing; its figures are in doc/budget.md.
#[test]
#[ignore = "measures time and judges nothing; its figures are in doc/budget.md"]
fn sample_cost() {
    const SAMPLES: usize = 20;
    let mut guard = session();
    let session = guard.as_mut().unwrap();
    let mismatch = tt_mm();
    let prepared = prepared();
    let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64;
    let greatest = |values: &[f64]| values.iter().copied().fold(f64::NEG_INFINITY, f64::max);

    println!("cell | max step ps | fresh load s (mean, max) | mc_source s (mean, max) | template load s | analysis s at grid points | same values | distinct seeds");
    for cell in [INVERTER, FLIP_FLOP] {
        let (slews, loads) = kit_grid(cell);
        let last = slews.len().min(loads.len()) - 1;
        let grid = [(slews[0], loads[0]), (slews[last / 2], loads[last / 2]), (slews[last], loads[last])];
        for max_step in [10e-12, 20e-12] {
            let (deck, points) = prepared.timing_deck(cell, "sample", &mismatch, &grid, &at_step(max_step)).expect("deck");

            // setseed and a fresh parse
            let mut fresh = Vec::new();
            let mut fresh_parse = Vec::new();
            for index in 0..SAMPLES {
                session.command(&format!("setseed {}", Purpose::Characterisation.seed(index).unwrap())).unwrap();
                let start = Instant::now();
                session.load(&deck).unwrap();
                fresh_parse.push(start.elapsed().as_secs_f64());
                fresh.push(run_points(session, &points).0);
                session.remove_circuit().unwrap();
            }

            // setseed and mc_source from the template
            let start = Instant::now();
            session.load_sample(&deck, Purpose::Characterisation.seed(0).unwrap()).unwrap();
            let template = start.elapsed().as_secs_f64();
            session.remove_circuit().unwrap();
            let mut same = 0;
            let mut parse = Vec::new();
            let mut analysis = vec![Vec::new(); points.len()];
            for (index, fresh) in fresh.iter().enumerate() {
                let start = Instant::now();
                session.load_sample(&deck, Purpose::Characterisation.seed(index).unwrap()).unwrap();
                parse.push(start.elapsed().as_secs_f64());
                let (values, seconds) = run_points(session, &points);
                session.remove_circuit().unwrap();
                same += usize::from(&values == fresh);
                for (column, value) in analysis.iter_mut().zip(seconds) {
                    column.push(value);
                }
            }
            session.remove_circuit().unwrap();

            let mut delays: Vec<u64> = fresh.iter().map(|v| v[0][0][0].to_bits()).collect();
            delays.sort();
            delays.dedup();
            let analysis: Vec<String> = analysis.iter().zip(&grid).map(|(a, (s, l))| format!("{:.4} ({s} ns, {l} pF)", mean(a))).collect();
            println!(
                "{cell} | {} | {:.3}, {:.3} | {:.3}, {:.3} | {template:.3} | {} | {same}/{SAMPLES} | {}/{SAMPLES}",
                max_step * 1e12,
                mean(&fresh_parse),
                greatest(&fresh_parse),
                mean(&parse),
                greatest(&parse),
                analysis.join(", "),
                delays.len()
            );
        }
    }
}

/// Values of every point in the loaded circuit, with ngspice's analysis time of each.
fn run_points(session: &mut Session, points: &[Point]) -> (Vec<Vec<Vec<f64>>>, Vec<f64>) {
    let mut values = Vec::new();
    let mut seconds = Vec::new();
    for point in points {
        let before = session.analysis_seconds().unwrap();
        values.push(worker::run_point(session, "", point).unwrap());
        seconds.push(session.analysis_seconds().unwrap() - before);
        session.destroy_plots().unwrap();
    }
    (values, seconds)
}
