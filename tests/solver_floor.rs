use std::path::PathBuf;
use std::sync::Mutex;

use invarro::characterise::{Options, Tolerances};
use invarro::measure::floor::{FloorReport, rerun, run_samples};
use invarro::ngspice::session::Session;

// libngspice holds one simulator a process, so the tests of this file share one session
static SESSION: Mutex<Option<Session>> = Mutex::new(None);

fn with_session<T>(work: impl FnOnce(&mut Session) -> T) -> T {
    let mut guard = SESSION.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let session = guard.get_or_insert_with(|| Session::new().expect("ngspice starts"));
    work(session)
}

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

/// Every setting of the search against one set of samples at the nominal settings. Run with
/// `cargo test --release --test solver_floor -- --ignored --nocapture settings`.
#[test]
#[ignore]
fn settings_search() {
    let options = options();
    with_session(|session| {
        let samples = run_samples(session, &options, &Tolerances::NOMINAL, 200).unwrap();
        println!("{:.3} s a sample", samples.seconds_per_sample);
        for max_step in [10e-12, 20e-12, 40e-12] {
            for reltol in [1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 3e-2, 1e-1, 3e-1, 1.0] {
                let tolerances = Tolerances { reltol, max_step, ..Tolerances::NOMINAL };
                let outcome = rerun(session, &options, &tolerances).and_then(|reruns| FloorReport::new(&samples, &reruns));
                match outcome {
                    Ok(report) => println!("{}", report.markdown()),
                    Err(error) => println!("reltol {reltol:e}, largest step {} ps: {error:#}\n", max_step * 1e12),
                }
            }
        }
    });
}
