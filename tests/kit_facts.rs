mod common;

use std::path::PathBuf;
use std::sync::{Mutex, MutexGuard, OnceLock};
use std::time::Instant;

use invarro::variation::facts::{FactsOptions, PairModels, measure_all, pair_draw, threshold_spread};
use invarro::stats::sample::within;
use invarro::ngspice::Session;

// libngspice holds one simulator per process, so the tests of this file take turns on one session
fn session() -> MutexGuard<'static, Session> {
    static SESSION: OnceLock<Mutex<Session>> = OnceLock::new();
    SESSION
        .get_or_init(|| Mutex::new(Session::new().expect("ngspice starts")))
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn options(samples: usize, name: &str) -> FactsOptions {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    FactsOptions {
        pdk_root: std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| "/opt/pdk".into()),
        work: root.join("build/test/kit_facts").join(name),
        root,
        samples,
    }
}

#[test]
fn threshold_spread_agrees_with_the_kit_at_200_samples() {
    let mut session = session();
    let start = Instant::now();
    let spread = threshold_spread(&mut session, &options(200, "threshold")).unwrap();
    println!("{}", spread.markdown());
    println!("threshold spread at 200 samples: {:.1} s", start.elapsed().as_secs_f64());

    assert_eq!(spread.devices.len(), 2);
    for device in &spread.devices {
        assert!(device.agrees(), "{}: {:e} V outside {:?}", device.device, device.hand, device.threshold.interval);

        // a hand value off by a factor of two lies far outside
        assert!(!within(2.0 * device.hand, device.threshold.interval), "{}", device.device);
        assert!(!within(0.5 * device.hand, device.threshold.interval), "{}", device.device);
    }

    // finding 15: the nfet's plain hand calculation misses by its geometry factor
    let nfet = &spread.devices[0];
    assert!(!within(nfet.plain, nfet.threshold.interval), "{:e} V", nfet.plain);
}

#[test]
fn die_level_draw_correlates_two_devices_and_mc_does_not() {
    const SAMPLES: usize = 12;
    let mut session = session();
    let options = options(0, "pair");
    let start = Instant::now();
    let mut summaries = Vec::new();
    for models in [PairModels::Section("mc"), PairModels::Die { mismatch: false }] {
        let draw = pair_draw(&mut session, &options, models, SAMPLES).unwrap();
        let summary = draw.summary().unwrap();
        println!(
            "{}: correlation {:.3} ({:.3} to {:.3}), spread {:.2} and {:.2} %",
            draw.name,
            summary.correlation,
            summary.interval.0,
            summary.interval.1,
            summary.spreads.0 * 100.0,
            summary.spreads.1 * 100.0
        );
        summaries.push(summary);
    }
    println!("mc and die-level pairs at {SAMPLES} samples: {:.1} s", start.elapsed().as_secs_f64());

    // finding 11: mc draws each instance apart, the die-level draw moves both together
    let (mc, die) = (&summaries[0], &summaries[1]);
    assert!(die.interval.0 > 0.9, "{die:?}");
    assert!(mc.interval.1 < die.interval.0, "{mc:?} against {die:?}");
    for summary in [mc, die] {
        assert!(summary.spreads.0 > 0.0 && summary.spreads.1 > 0.0, "{summary:?}");
    }
}

#[test]
fn die_samples_keep_one_folder_a_seed() {
    let mut session = session();
    let good = options(0, "die");
    let mut unparsed = options(0, "die_unparsed");
    unparsed.root = unparsed.root.join("tests/cases/unparsed_pair");
    for options in [&good, &unparsed] {
        let _ = std::fs::remove_dir_all(&options.work);
    }

    // the copies stay for the next run of the same seeds, four files a seed
    let draw = pair_draw(&mut session, &good, PairModels::Die { mismatch: false }, 4).unwrap();
    assert_eq!(draw.outcome.as_ref().map(Vec::len), Ok(4));
    let folders: Vec<std::path::PathBuf> = std::fs::read_dir(good.work.join("die")).unwrap().map(|entry| entry.unwrap().path()).collect();
    assert_eq!(folders.len(), 4);
    for folder in &folders {
        assert!(folder.file_name().unwrap().to_str().unwrap().starts_with("seed"), "{}", folder.display());
        assert_eq!(std::fs::read_dir(folder).unwrap().count(), 4);
    }

    let draw = pair_draw(&mut session, &unparsed, PairModels::Die { mismatch: false }, 4).unwrap();
    let error = draw.outcome.unwrap_err();
    assert!(error.contains("is not a valid resistor instance line"), "{error}");
}

#[test]
fn threshold_spread_refuses_a_missing_kit() {
    let mut session = session();
    let mut options = options(200, "nokit");
    options.pdk_root = options.pdk_root.join("nokit");
    let error = threshold_spread(&mut session, &options).unwrap_err();
    assert!(format!("{error:#}").contains("nokit"), "{error:#}");
    assert!(threshold_spread(&mut session, &self::options(1, "one")).is_err());
    assert!(pair_draw(&mut session, &options, PairModels::Die { mismatch: false }, 4).unwrap().summary().is_err());
    assert!(pair_draw(&mut session, &self::options(0, "nokit"), PairModels::Section("nokit"), 4).is_err());
}

/// The report's figures at 300 samples, run with `--ignored`. Left out of CI because it takes
/// over three minutes on one core; `invarro kit-report` runs the same measurements.
#[test]
#[ignore = "over three minutes on one core; invarro kit-report runs the same measurements"]
fn report_at_300_samples() {
    let mut session = session();
    let start = Instant::now();
    let prepared = common::prepared("kit_facts");
    let result = measure_all(&mut session, &options(300, "report"), &prepared);
    println!("measure_all at 300 samples: {:.1} s", start.elapsed().as_secs_f64());
    println!("{}", result.unwrap());
}
