use std::path::PathBuf;

use invarro::jobs::pool::Pool;
use invarro::jobs::{Job, Point, Tran};

fn job(id: &str) -> Job {
    Job {
        id: id.to_string(),
        deck: "* fake\n.end\n".into(),
        seed: None,
        points: vec![Point { commands: Vec::new(), tran: Tran { step: 1e-12, stop: 1e-9, max_step: 1e-12, until: None }, vdd: 1.8, measures: Vec::new() }],
        searches: Vec::new(),
    }
}

#[test]
fn a_crashed_worker_fails_only_its_job() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let run_dir = root.join("build/test/pool");
    let _ = std::fs::remove_dir_all(&run_dir);
    let pool = Pool { exe: root.join("tests/cases/fake_worker.sh"), run_dir: run_dir.clone(), workers: 2 };
    assert_eq!(pool.ngspice_version().unwrap(), "fake");

    let jobs = vec![job("first"), job("crash"), job("third"), job("fourth")];
    let mut points = 0;
    let outcomes = pool.run(jobs, &mut |n| points += n);
    assert_eq!(points, 4);
    assert_eq!(outcomes.len(), 4);
    for (index, outcome) in outcomes.iter().enumerate() {
        if index == 1 {
            let failure = outcome.as_ref().unwrap_err();
            assert!(failure.crashed);
            assert!(failure.message.contains("simulator died"), "{}", failure.message);
        } else {
            assert_eq!(outcome.as_ref().unwrap().points, vec![vec![vec![1.0]]]);
        }
    }
}
