mod common;

use common::pdk_root;

use std::time::Instant;

use invarro::characterise::Tolerances;
use invarro::jobs::seeds::Purpose;
use invarro::jobs::{Job, Measure, Point, worker};
use invarro::kit::header::read_kit_liberty;
use invarro::kit::models::ModelSection;
use invarro::ngspice::{Session, resident_bytes};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";
const SAMPLES: usize = 200;
const REFERENCE_SAMPLE: usize = 10;

// This test watches memory, not accuracy, so its transient takes a step ten times the
// characterisation's and stops once the first CLK to Q edge has settled, to keep the run short.
const MAX_STEP: f64 = 100e-12;

fn sample_deck() -> (String, Vec<Point>) {
    let pdk_root = pdk_root();
    let liberty = pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let (_, kit) = read_kit_liberty(&liberty, &[CELL]).expect("kit Liberty");
    let table = kit[0].table("Q", "CLK", "rising_edge", "cell_rise").expect("CLK to Q table");
    let first = (table.index_1[0], table.index_2[0]);

    let models = ModelSection::read(&pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice"), "tt_mm").expect("section tt_mm");
    let tolerances = Tolerances { max_step: MAX_STEP, ..Tolerances::NOMINAL };
    let (deck, mut points) = common::prepared("ngspice_memory").timing_deck(CELL, "memory", &models.text(), &[first], &tolerances).expect("dfrtp_4 deck");
    let point = &mut points[0];
    point.measures.truncate(1);
    let Measure::Edge { settle_by, .. } = point.measures[0] else { panic!("the first measure is not an edge") };
    point.tran.stop = settle_by.expect("a nominal edge settles");
    (deck, points)
}

#[test]
fn samples_do_not_grow_resident_memory() {
    let (deck, points) = sample_deck();
    let mut session = Session::new().expect("ngspice starts");

    let start = Instant::now();
    let mut reference = 0;
    let mut delays = Vec::new();
    for index in 0..SAMPLES {
        let job = Job {
            id: format!("memory/{index}"),
            deck: deck.clone(),
            seed: Some(Purpose::Characterisation.seed(index).unwrap()),
            points: points.clone(),
            searches: Vec::new(),
        };
        let result = worker::run(&mut session, &job).unwrap_or_else(|error| panic!("sample {index}: {error:#}"));
        delays.push(result.points[0][0][0]);

        if index + 1 == REFERENCE_SAMPLE {
            reference = resident_bytes().unwrap();
        }
    }
    let elapsed = start.elapsed().as_secs_f64();
    let last = resident_bytes().unwrap();

    // Report
    let mib = |bytes: u64| bytes as f64 / (1024.0 * 1024.0);
    let growth = last as f64 / reference as f64 - 1.0;
    println!("resident after sample {REFERENCE_SAMPLE}: {:.1} MiB ({reference} bytes)", mib(reference));
    println!("resident after sample {SAMPLES}: {:.1} MiB ({last} bytes), growth {:+.2}%", mib(last), growth * 100.0);
    println!(
        "{:.3} s per sample; ngspice analysis time {:.3} s in all",
        elapsed / SAMPLES as f64,
        session.analysis_seconds().unwrap()
    );

    // every sample drew its own mismatch
    delays.sort_by(f64::total_cmp);
    delays.dedup();
    assert_eq!(delays.len(), SAMPLES, "two samples gave the same CLK to Q delay");
    assert!(growth.abs() <= 0.10, "resident size moved by {:.1}%", growth * 100.0);
}
