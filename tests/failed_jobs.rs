mod common;

use invarro::jobs::{Job, JobResult, Measure, Point, Tran, worker};
use invarro::ngspice::Session;
use invarro::scratch::{ScratchFolder, run_tests_alone};

const SEED: u64 = 7;

fn deck(name: &str) -> String {
    let path = common::root().join("tests/cases/ngspice").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn point(commands: &[&str], measures: Vec<Measure>) -> Point {
    Point {
        commands: commands.iter().map(|command| command.to_string()).collect(),
        tran: Tran { step: 1e-12, stop: 3e-9, max_step: 10e-12, until: None },
        vdd: 1.0,
        measures,
    }
}

fn waves() -> Vec<Measure> {
    vec![
        Measure::Span { node: "out".into(), from: 0.0, to: 3e-9 },
        Measure::Charge { current: "vin#branch".into(), from: 0.0, to: 3e-9 },
    ]
}

/// Two points, the second with a larger capacitor.
fn job(id: &str, deck: String, seed: Option<u64>) -> Job {
    let points = vec![point(&[], waves()), point(&["alter c1 2p"], waves())];
    Job { id: id.to_string(), deck, seed, points, searches: Vec::new() }
}

fn good() -> [Job; 2] {
    [job("nominal", deck("rc_step.sp"), None), job("sample", deck("rc_drawn.sp"), Some(SEED))]
}

fn run(session: &mut Session, job: &Job) -> JobResult {
    worker::run(session, job).unwrap_or_else(|error| panic!("{}: {error:#}", job.id))
}

/// The bit patterns of every value, which pass through text unchanged.
fn bits(result: &JobResult) -> Vec<Vec<Vec<u64>>> {
    result.points.iter().map(|point| point.iter().map(|values| values.iter().map(|value| value.to_bits()).collect()).collect()).collect()
}

fn fresh_run(index: usize) {
    let job = &good()[index];
    let mut session = Session::new().expect("ngspice starts");
    println!("bits {}", serde_json::to_string(&bits(&run(&mut session, job))).unwrap());
}

#[test]
#[ignore = "a fresh session's results for a_failed_job_leaves_no_circuit, which runs it"]
fn fresh_nominal() {
    fresh_run(0);
}

#[test]
#[ignore = "a fresh session's results for a_failed_job_leaves_no_circuit, which runs it"]
fn fresh_sample() {
    fresh_run(1);
}

/// The results of a test above, from a process of its own.
fn fresh(test: &str) -> Vec<Vec<Vec<u64>>> {
    let temporary = ScratchFolder::temporary("failed-jobs").unwrap();
    let run = run_tests_alone(&[test], true, &temporary).unwrap();
    assert_eq!((run.passed, run.failed), (1, 0), "{}", run.output);
    let line = run.output.lines().find_map(|line| line.split_once("bits ").map(|(_, text)| text)).unwrap_or_else(|| panic!("{test} printed no results:\n{}", run.output));
    serde_json::from_str(line).unwrap()
}

// libngspice holds one simulator per process, so every job runs in this one test
#[test]
fn a_failed_job_leaves_no_circuit() {
    let good = good();
    let references = [fresh("fresh_nominal"), fresh("fresh_sample")];
    assert_ne!(references[0], references[1]);

    // the same results in this session before any job failed, and another seed moves them
    let mut session = Session::new().expect("ngspice starts");
    for (job, reference) in good.iter().zip(&references) {
        assert_eq!(&bits(&run(&mut session, job)), reference, "{}", job.id);
    }
    assert_eq!(session.circuit_count().unwrap(), 1, "the template of the samples is kept");
    let other_seed = run(&mut session, &job("other sample", deck("rc_drawn.sp"), Some(SEED + 1)));
    assert_ne!(&bits(&other_seed), &references[1], "the seed moves nothing");

    // a sample of the template that is loaded, and a static measure that loads a second circuit
    let missing = Measure::Span { node: "nokit_node".into(), from: 0.0, to: 3e-9 };
    let static_power = Measure::Static { supply: "vin".into(), inputs: vec![("vin".into(), "nokit_node".into())] };
    let one_point = |id: &str, name: &str, seed: Option<u64>, measure: Measure| Job {
        id: id.to_string(),
        deck: deck(name),
        seed,
        points: vec![point(&[], vec![measure])],
        searches: Vec::new(),
    };
    let failing = [
        (job("unparsed", deck("rc_unparsed.sp"), None), "is not a valid resistor instance line"),
        (job("unparsed sample", deck("rc_unparsed.sp"), Some(SEED)), "is not a valid resistor instance line"),
        (job("unended", deck("rc_step.sp").replace(".end", ""), None), "no .end line"),
        (job("stuck", deck("rc_stuck.sp"), None), "Timestep too small"),
        (job("stuck sample", deck("rc_stuck.sp"), Some(SEED)), "Timestep too small"),
        (one_point("missing vector", "rc_drawn.sp", Some(SEED), missing), "vector nokit_node not found"),
        (one_point("static", "rc_step.sp", None, static_power), "no final voltage of nokit_node"),
    ];
    for (bad, fragment) in &failing {
        let error = format!("{:#}", worker::run(&mut session, bad).expect_err(&bad.id));
        assert!(error.contains(fragment), "{}: {error}", bad.id);
        assert_eq!(session.circuit_count().unwrap(), 0, "{}", bad.id);

        // each after the other, a sample after a sample, and the template left for the next
        for index in [0, 1, 0, 1, 1] {
            let result = run(&mut session, &good[index]);
            assert_eq!(bits(&result), references[index], "{} after {}", good[index].id, bad.id);
        }
        assert_eq!(session.circuit_count().unwrap(), 1, "after {}", bad.id);
    }
    assert!(session.is_usable());
}
