use std::path::PathBuf;
use std::sync::Mutex;

use invarro::characterise::{Options, Tolerances, timing_deck};
use invarro::measure::floor::{CELL, FloorReport, Reruns, Samples, rerun, run_samples};
use invarro::ngspice::session::Session;

// libngspice holds one simulator a process, so the tests of this file share one session
static SESSION: Mutex<Option<Session>> = Mutex::new(None);

fn with_session<T>(work: impl FnOnce(&mut Session) -> T) -> T {
    let mut guard = SESSION.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let session = guard.get_or_insert_with(|| Session::new().expect("ngspice starts"));
    work(session)
}

// The loosest reltol at a 10 ps step whose floor and centre both stay below a tenth of sigma. A
// 20 ps step fails the floor at every reltol tried.
const CHOSEN: Tolerances = Tolerances { reltol: 1e-2, trtol: 1.0, max_step: 10e-12 };

fn options() -> Options {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    Options {
        cell_list: root.join("cells/sample.toml"),
        pdk_root: std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into()),
        exe: PathBuf::from(env!("CARGO_BIN_EXE_invarro")),
        jobs: 1,
        cache: root.join("build/test/solver_floor/cache"),
        root,
    }
}

/// Largest shift of a zero-mismatch value from the nominal settings, over the sample sigma.
fn centre_offset(samples: &Samples, reruns: &Reruns, nominal: &Reruns) -> f64 {
    let mut worst: f64 = 0.0;
    for (key, value) in &reruns.at_step {
        let sigma = invarro::measure::floor::sigma(&samples.values[key]).unwrap();
        worst = worst.max((value - nominal.at_step[key]).abs() / sigma);
    }
    worst
}

#[test]
fn floor_passes_at_the_chosen_settings_and_fails_loosened() {
    let options = options();

    // the nominal deck keeps its settings
    let (deck, _) = timing_deck(&options, CELL, "floor", "* no models", &[(0.01, 0.18)], 10e-12).unwrap();
    assert!(deck.lines().any(|line| line == ".options reltol=1e-4 trtol=1"), "{deck}");

    with_session(|session| {
        let samples = run_samples(session, &options, &CHOSEN, 200).unwrap();
        let chosen = rerun(session, &options, &CHOSEN).unwrap();
        let report = FloorReport::new(&samples, &chosen).unwrap();
        println!("{}\n{:.3} s a sample\n", report.markdown(), report.seconds_per_sample);
        assert!(report.floor.pass(), "worst {:?}", report.floor.worst());

        let nominal = rerun(session, &options, &Tolerances::NOMINAL).unwrap();
        let offset = centre_offset(&samples, &chosen, &nominal);
        println!("largest centre offset from the nominal settings: {offset:.4} sigma\n");
        assert!(offset < 0.1);

        let loosened = Tolerances { reltol: CHOSEN.reltol * 100.0, ..CHOSEN };
        let report = FloorReport::new(&samples, &rerun(session, &options, &loosened).unwrap()).unwrap();
        println!("{}", report.markdown());
        assert!(!report.floor.pass());
    });
}

/// Every setting of the search against one set of samples at the nominal settings. Run with
/// `cargo test --release --test solver_floor -- --ignored --nocapture settings`.
#[test]
#[ignore]
fn settings_search() {
    let options = options();
    with_session(|session| {
        let samples = run_samples(session, &options, &Tolerances::NOMINAL, 200).unwrap();
        let nominal = rerun(session, &options, &Tolerances::NOMINAL).unwrap();
        println!("{:.3} s a sample\n", samples.seconds_per_sample);
        let mut summary = String::from("| largest step (ps) | reltol | largest change / sigma | largest centre offset / sigma |\n|---|---|---|---|\n");
        for max_step in [10e-12, 20e-12, 40e-12] {
            for reltol in [1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 3e-2, 1e-1, 3e-1, 1.0, 3.0] {
                let tolerances = Tolerances { reltol, max_step, ..Tolerances::NOMINAL };
                let reruns = rerun(session, &options, &tolerances).unwrap();
                let report = FloorReport::new(&samples, &reruns).unwrap();
                println!("{}", report.markdown());
                let offset = centre_offset(&samples, &reruns, &nominal);
                summary.push_str(&format!("| {} | {reltol:e} | {:.4} | {offset:.4} |\n", max_step * 1e12, report.floor.worst().ratio));
            }
        }
        println!("{summary}");
    });
}
