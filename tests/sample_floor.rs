mod common;

use std::sync::LazyLock;

use anyhow::{Context, Result};
use invarro::characterise::sample::simulate;
use invarro::characterise::sigma::{CellSigma, Entry};
use invarro::characterise::{Options, Outcome, Prepared};
use invarro::kit::liberty;
use invarro::liberty::model::TableKind;
use invarro::measure::solver::{MOVES, NOMINAL_STEP, nominal_step, passes};

const NOMINAL_STEP_MISS: &str = "invarro:miss:sample-floor-nominal-step";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";

/// inv_1's worst point of the floor study at the nominal step (finding 20).
const INVERTER_WORST: (f64, f64) = (0.122474, 0.00133517);

// one characterised sample for every test of the file
static SAMPLE: LazyLock<Result<(Options, Prepared, Outcome)>> = LazyLock::new(|| common::characterised_sample("sample_floor"));

fn sample() -> &'static (Options, Prepared, Outcome) {
    SAMPLE.as_ref().expect("the characterised sample")
}

fn describe(entries: &[&Entry]) -> String {
    entries
        .iter()
        .map(|e| format!("{} {} at {} ns, {} pF, step {:.3} ps: floor {:.4}, centre {:.4}", e.arc, e.kind.liberty_name(), e.slew, e.load, e.step * 1e12, e.floor_ratio, e.centre_ratio))
        .collect::<Vec<_>>()
        .join("\n")
}

fn sigma(cell: &str) -> &'static CellSigma {
    sample().1.sigma(cell).unwrap()
}

#[test]
fn every_point_of_the_sample_passes_both_rules() {
    let (_, prepared, outcome) = sample();
    assert!(outcome.left_out.is_empty(), "{:?}", outcome.left_out);
    let mut misses = Vec::new();
    for cell in [INVERTER, FLOP] {
        let sigma = sigma(cell);
        let grid = prepared.grid_points(cell).unwrap();
        if let Some(reason) = &sigma.failure {
            misses.push(format!("{cell}: {reason}"));
            continue;
        }
        assert_eq!(sigma.points.len(), grid.len(), "{cell}: every grid point is sampled");
        for point in &sigma.points {
            assert!(point.moves() <= MOVES, "{cell}: {} moves", point.moves());
            assert_eq!(point.nominal_step, nominal_step(point.point.step));
            assert!(point.nominal_step <= NOMINAL_STEP);
            assert_eq!(point.entries.len(), 2 * point.point.quantities.len());
            let failing: Vec<&Entry> = point.entries.iter().filter(|e| !e.pass()).collect();
            if !failing.is_empty() {
                misses.push(describe(&failing));
            }
        }
        let refined: Vec<String> = sigma.points.iter().filter(|p| p.moves() > 0).map(|p| format!("({}, {}) at {:.3} ps", p.point.slew, p.point.load, p.point.step * 1e12)).collect();
        println!("{cell}: {} of {} points refined: {}", refined.len(), sigma.points.len(), refined.join(", "));
    }
    common::judge_listed(NOMINAL_STEP_MISS, &misses);
}

// finding 18: the point with the fastest output edge never samples coarser than the nominal
// deck, and its centre falls within a tenth of sigma of its nominal run
#[test]
fn the_fastest_point_of_each_cell_passes_the_centre_rule() {
    for cell in [INVERTER, FLOP] {
        let sigma = sigma(cell);
        let fastest_edge = |p: &invarro::characterise::sigma::SigmaPoint| p.point.quantities.iter().map(|q| q.nominal[1]).fold(f64::INFINITY, f64::min);
        let fastest = sigma.points.iter().min_by(|a, b| fastest_edge(a).total_cmp(&fastest_edge(b))).unwrap();
        assert!(fastest.point.step <= NOMINAL_STEP, "{cell}: the fastest point samples at {:e} s", fastest.point.step);
        let failing: Vec<&Entry> = fastest.entries.iter().filter(|e| !passes(e.centre_ratio)).collect();
        assert!(failing.is_empty(), "{cell}: the centre rule fails at the fastest point\n{}", describe(&failing));
    }
}

// finding 20: inv_1's worst point misses at 10 ps and passes within the allowed moves
#[test]
fn the_worst_inverter_point_passes_within_its_moves() {
    let sigma = sigma(INVERTER);
    let point = sigma.point(INVERTER_WORST.0, INVERTER_WORST.1).expect("inv_1's worst point is on the grid");
    assert!(point.moves() >= 1, "inv_1's worst point passes at {:e} s without a move", point.point.step);
    assert!(point.moves() <= MOVES);
    assert_eq!(point.earlier_steps[0], NOMINAL_STEP);
    let failing: Vec<&Entry> = point.entries.iter().filter(|e| !e.pass()).collect();
    if common::listed(NOMINAL_STEP_MISS) && sigma.failure.is_some() {
        println!("{NOMINAL_STEP_MISS}: {}", sigma.failure.as_deref().unwrap_or(""));
        return;
    }
    assert!(failing.is_empty(), "inv_1's worst point at {:.3} ps\n{}", point.point.step * 1e12, describe(&failing));
}

fn written_rise_transition(outcome: &Outcome, slew: f64, load: f64) -> Result<f64> {
    let text = std::fs::read_to_string(&outcome.library)?;
    let library = liberty::parse(&text, &outcome.library.display().to_string())?;
    let cell = library.subgroup("cell", INVERTER).context("no inv_1")?;
    let pin = cell.subgroup("pin", "Y").context("no Y")?;
    let timing = pin.subgroups("timing").find(|t| t.optional_text("related_pin") == Some("A")).context("no timing to A")?;
    let table = timing.subgroups("rise_transition").next().context("no rise_transition")?;
    let index_1 = table.numbers("index_1")?;
    let index_2 = table.numbers("index_2")?;
    let values = table.complex("values").context("no values")?.rows()?;
    let row = index_1.iter().position(|&s| (s - slew).abs() < 1e-9).context("slew not in index_1")?;
    let column = index_2.iter().position(|&l| (l - load).abs() < 1e-9).context("load not in index_2")?;
    Ok(values[row][column])
}

// the nominal tables at a refined point take the run at the refined step
#[test]
fn a_refined_point_writes_its_refined_nominal_value() {
    let (options, prepared, outcome) = sample();
    let point = sigma(INVERTER).point(INVERTER_WORST.0, INVERTER_WORST.1).unwrap();
    assert!(point.nominal_step < NOMINAL_STEP, "inv_1's worst point keeps its nominal step");
    let (slew, load) = INVERTER_WORST;
    let jobs = [
        prepared.nominal_job(INVERTER, "nominal at 10 ps".into(), &[(slew, load)], NOMINAL_STEP).unwrap(),
        prepared.nominal_job(INVERTER, "nominal refined".into(), &[(slew, load)], point.nominal_step).unwrap(),
    ];
    let results: Vec<_> = simulate(options, &jobs).unwrap().into_iter().map(|outcome| outcome.unwrap()).collect();
    let held = prepared.nominal_values(INVERTER, slew, load).unwrap();
    assert_eq!(held, &results[1].points[0], "the tables hold another run than the refined one");
    assert_ne!(held, &results[0].points[0]);

    let quantity = point.point.quantities.iter().find(|q| q.kinds[1] == TableKind::RiseTransition).unwrap();
    let written = written_rise_transition(outcome, slew, load).unwrap();
    let at_ten = {
        let refined = prepared.sample_point(INVERTER, slew, load, &results[0].points[0], invarro::characterise::sample::Step::Fixed(NOMINAL_STEP)).unwrap();
        refined.quantities.iter().find(|q| q.kinds[1] == TableKind::RiseTransition).unwrap().nominal[1]
    };
    println!("inv_1 rise_transition at {slew} ns, {load} pF: {:.4} ps at 10 ps, {:.4} ps at {:.3} ps, written {:.4} ps", at_ten * 1e12, quantity.nominal[1] * 1e12, point.nominal_step * 1e12, written * 1e3);
    assert!((written * 1e-9 - quantity.nominal[1]).abs() < 1e-15, "written {written} ns against the refined {:e} s", quantity.nominal[1]);
    assert!((quantity.nominal[1] - at_ten).abs() > 0.01e-12, "the refined and the 10 ps transition do not differ");
}

fn copy_folder(from: &std::path::Path, to: &std::path::Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// The cache file of the job with this id.
fn cached_job(cache: &std::path::Path, id: &str) -> std::path::PathBuf {
    for folder in std::fs::read_dir(cache).unwrap() {
        for file in std::fs::read_dir(folder.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            if text.starts_with(&format!("{{\"id\":\"{id}\",")) {
                return path;
            }
        }
    }
    panic!("no cached job {id}");
}

// The check of early and late reads the run back from the cache and simulates nothing, so a cached
// sample garbled with a NaN, or one that is missing, fails it. Characterise itself would run such
// a job again.
#[test]
fn early_and_late_fail_on_a_garbled_or_missing_sample() {
    let (options, _, _) = sample();
    let folder = common::root().join("build/test/sample_floor_garbled");
    let _ = std::fs::remove_dir_all(&folder);
    let mut checked = options.clone();
    checked.cache = folder.join("cache");
    copy_folder(&options.cache, &checked.cache);
    let lines = invarro::characterise::early_late::check(&checked).expect("the copied cache passes");
    assert!(lines.last().unwrap().starts_with("early-late: pass, 20 classes"), "{lines:?}");

    let garbled = cached_job(&checked.cache, &format!("{INVERTER}/sigma/pass 0/sample 3"));
    let text = std::fs::read_to_string(&garbled).unwrap();
    let at = text.find("\"points\":[[[").unwrap() + "\"points\":[[[".len();
    let end = at + text[at..].find(',').unwrap();
    std::fs::write(&garbled, format!("{}NaN{}", &text[..at], &text[end..])).unwrap();
    let error = format!("{:#}", invarro::characterise::early_late::check(&checked).unwrap_err());
    assert!(error.contains("not in the cache") && error.contains("sample 3"), "{error}");

    std::fs::write(&garbled, text).unwrap();
    std::fs::remove_file(cached_job(&checked.cache, &format!("{FLOP}/sigma/pass 0/sample 7"))).unwrap();
    let error = format!("{:#}", invarro::characterise::early_late::check(&checked).unwrap_err());
    assert!(error.contains("not in the cache") && error.contains("sample 7"), "{error}");
}
