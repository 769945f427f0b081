mod common;


use invarro::characterise::{Prepared, Tolerances};
use invarro::variation::floor::{CELL, FloorReport, rerun, run_samples};
use invarro::ngspice::session::Session;

const SAMPLES: usize = 200;
const RELTOL_MISS: &str = "invarro:miss:floor-reltol-hundredfold";

fn prepared() -> Prepared {
    common::prepared("solver_floor")
}

// The sample deck keeps the nominal deck's settings: a looser reltol bought no time here (parse-bound
// inv_1 samples, and a dfrtp_4 point ran slower at 1e-2 than at 1e-4), and equal settings put the
// zero-mismatch centre exactly on the nominal value.
#[test]
fn floor_at_the_sample_settings_and_under_looser_solvers() {
    let options = prepared();
    let (deck, _) = options.timing_deck(CELL, "floor", "* no models", &[(0.01, 0.18)], &Tolerances::NOMINAL).unwrap();
    assert!(deck.lines().any(|line| line == ".options reltol=1e-4 trtol=1"), "{deck}");

    let mut session = Session::new().expect("ngspice starts");
    let samples = run_samples(&mut session, &options, &Tolerances::NOMINAL, SAMPLES).unwrap();
    let nominal = rerun(&mut session, &options, &Tolerances::NOMINAL).unwrap();
    let judged = |session: &mut Session, tolerances: Tolerances| {
        let report = FloorReport::new(&samples, &rerun(session, &options, &tolerances).unwrap(), &nominal).unwrap();
        println!("{}\n", report.markdown());
        report
    };

    let clean = judged(&mut session, Tolerances::NOMINAL);
    println!("{:.3} s a sample\n", samples.seconds_per_sample);
    assert!(clean.floor.pass(), "worst {:?}", clean.floor.worst());

    // with cubic crossings twice the step stays under the floor at these two points (0.088 at
    // 90c98d8), and four times the step moves the centre off the nominal value
    let doubled = judged(&mut session, Tolerances { max_step: 2.0 * Tolerances::NOMINAL.max_step, ..Tolerances::NOMINAL });
    assert!(doubled.floor.pass(), "worst {:?}", doubled.floor.worst());
    let coarse = judged(&mut session, Tolerances { max_step: 4.0 * Tolerances::NOMINAL.max_step, ..Tolerances::NOMINAL });
    assert!(!coarse.floor.pass());

    // reltol at 1e-2 still passes, so the check cannot see a hundredfold loosening from 1e-4
    let hundredfold = judged(&mut session, Tolerances { reltol: 100.0 * Tolerances::NOMINAL.reltol, ..Tolerances::NOMINAL });
    if common::listed(RELTOL_MISS) {
        assert!(hundredfold.floor.pass(), "{RELTOL_MISS} no longer misses; drop its row from signoff/pending");
    } else {
        assert!(!hundredfold.floor.pass(), "worst {:?}", hundredfold.floor.worst());
    }

    let ten_thousandfold = judged(&mut session, Tolerances { reltol: 1.0, ..Tolerances::NOMINAL });
    assert!(!ten_thousandfold.floor.pass());
}

/// Every setting of the search against one set of samples at the nominal settings. Run with
/// `cargo test --release --test solver_floor -- --ignored --nocapture settings`. Left out of CI
/// because it takes four minutes and judges nothing; it is the study behind the sample deck's
/// settings in doc/monte_carlo.md.
#[test]
#[ignore = "four minutes of study that judges nothing; its table is in doc/monte_carlo.md"]
fn settings_search() {
    let options = prepared();
    let mut session = Session::new().expect("ngspice starts");
    let samples = run_samples(&mut session, &options, &Tolerances::NOMINAL, SAMPLES).unwrap();
    let nominal = rerun(&mut session, &options, &Tolerances::NOMINAL).unwrap();
    println!("{:.3} s a sample\n", samples.seconds_per_sample);
    let mut summary = String::from("| largest step (ps) | reltol | largest ratio |\n|---|---|---|\n");
    for max_step in [10e-12, 20e-12, 40e-12] {
        for reltol in [1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 3e-2, 1e-1, 3e-1, 1.0, 3.0] {
            let tolerances = Tolerances { reltol, max_step, ..Tolerances::NOMINAL };
            let report = FloorReport::new(&samples, &rerun(&mut session, &options, &tolerances).unwrap(), &nominal).unwrap();
            println!("{}", report.markdown());
            summary.push_str(&format!("| {} | {reltol:e} | {:.4} |\n", max_step * 1e12, report.floor.worst().ratio));
        }
    }
    println!("{summary}");
}
