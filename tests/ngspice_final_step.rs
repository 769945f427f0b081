mod common;

use invarro::arcs::Description;
use invarro::arcs::constraint;
use invarro::jobs::pool::Pool;
use invarro::liberty::model::ConstraintKind;
use invarro::ngspice::Session;

const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";

/// A recovery trial of the flop at CLK 1.125 ns and RESET_B 1.125 ns, at the bracket's early end,
/// where RESET_B's ramp ends at 12.4125 ns and the trial's stop lies 110.5 steps of 10 ps later.
const RELATED_NS: f64 = 1.125;
const CONSTRAINED_NS: f64 = 1.125;
const OFFSET: f64 = -4.25e-9;
const HALF_STEP_STOP: f64 = 1.35175e-8;

// ngspice 45 ends this transient with "Timestep too small" at its stop, and runs it to a stop a
// quarter step later or on the whole step before. The worker moves such a stop.
#[test]
fn a_stop_half_a_step_past_the_last_breakpoint_fails_in_ngspice() {
    let prepared = common::prepared("ngspice_final_step");
    let trial = prepared.trial_deck(FLOP, "RESET_B", "recovery_rising", ConstraintKind::Rise, "", RELATED_NS, Some(CONSTRAINED_NS), OFFSET).unwrap();
    assert!((trial.stop - HALF_STEP_STOP).abs() < 1e-21, "the trial stops at {:e} s", trial.stop);
    assert!(trial.deck.contains("1.241250e-8 1.8)"), "RESET_B's ramp no longer ends at 12.4125 ns:\n{}", trial.deck);

    // libngspice holds one session a process, and the worker too runs its trials one after another on one
    let mut session = Session::new().expect("ngspice starts");
    session.load(&trial.deck).expect("the trial deck loads");
    for (stop, runs) in [(1.35125e-8, true), (1.352e-8, true), (HALF_STEP_STOP, false)] {
        let outcome = session.command(&format!("tran 1e-11 {stop:e} 0 1e-11"));
        match runs {
            true => assert!(outcome.is_ok(), "stop {stop:e} s: {:#}", outcome.unwrap_err()),
            false => {
                let error = format!("{:#}", outcome.expect_err("ngspice runs the stop half a step past the breakpoint"));
                assert!(error.contains("Timestep too small"), "stop {stop:e} s: {error}");
            }
        }
    }
}

// The search whose early trial is the transient above finds its value.
#[test]
fn the_search_through_that_trial_finds_its_value() {
    let options = common::options("ngspice_final_step_search");
    let prepared = invarro::characterise::prepare(&options).unwrap();
    let description = Description::find(&prepared.descriptions, FLOP).unwrap();
    let spec = constraint::constraints(&description).unwrap().into_iter().find(|spec| spec.timing_type == "recovery_rising").unwrap();
    let job = prepared.constraint_job(FLOP, &spec, RELATED_NS, Some(CONSTRAINED_NS)).unwrap();
    assert_eq!(job.searches[0].low, OFFSET);
    let pool = Pool { exe: options.exe.clone(), run_dir: common::root().join("build/test/ngspice_final_step_search/run"), workers: 1 };
    let outcome = pool.run(vec![job.clone()], &mut |_| {}).remove(0);
    let result = outcome.unwrap_or_else(|failure| panic!("{}", failure.message));
    assert!(result.fits(&job));
    let found = &result.searches[0];
    assert!(found.value.is_some(), "{:?}", found.failure);
    println!("recovery at CLK {RELATED_NS} ns, RESET_B {CONSTRAINED_NS} ns: {:.2} ps after {} trials", found.value.unwrap() * 1e12, found.trials);
}
