mod common;

use common::pdk_root;

use std::sync::{Mutex, MutexGuard, OnceLock};

use invarro::characterise::Tolerances;
use invarro::jobs::seeds::Purpose;
use invarro::jobs::{Job, Measure, POINTS_AFTER_STOP, Point, Tran, Until, worker};
use invarro::kit::header::read_kit_liberty;
use invarro::kit::models::ModelSection;
use invarro::measure::Edge;
use invarro::ngspice::Session;

const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const MAX_STEP: f64 = 10e-12;

// libngspice holds one simulator per process, so every test of this file shares one session
static SESSION: Mutex<Option<Session>> = Mutex::new(None);
static DECK: OnceLock<(String, Vec<Point>)> = OnceLock::new();

fn session() -> MutexGuard<'static, Option<Session>> {
    let mut guard = SESSION.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    if guard.is_none() {
        *guard = Some(Session::new().expect("ngspice starts"));
    }
    guard
}

/// inv_1's sample deck under `tt_mm` at the fastest and the slowest point of the kit's grid. A
/// rises and then falls, so Y falls and its last edge rises back to where it started.
fn deck() -> &'static (String, Vec<Point>) {
    DECK.get_or_init(|| {
        let liberty = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let (_, kit) = read_kit_liberty(&liberty, &[INVERTER]).expect("kit Liberty");
        let table = kit[0].table("Y", "A", "combinational", "cell_rise").expect("kit table");
        let (slews, loads) = (&table.index_1, &table.index_2);
        let grid = [(slews[0], loads[0]), (*slews.last().unwrap(), *loads.last().unwrap())];

        let library = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
        let models = ModelSection::read(&library, "tt_mm").expect("section tt_mm").text();
        let tolerances = Tolerances { max_step: MAX_STEP, ..Tolerances::NOMINAL };
        let prepared = common::prepared("sample_stop");
        prepared.timing_deck(INVERTER, "sample", &models, &grid, &tolerances).expect("inv_1 deck")
    })
}

fn seed(index: usize) -> u64 {
    Purpose::Characterisation.seed(index).unwrap()
}

/// Time of the last corner of the input's PWL, where its last ramp ends.
fn ramp_end(point: &Point) -> f64 {
    let command = point.commands.iter().find(|c| c.starts_with("alter @v_a[pwl]")).expect("an alter of A");
    let (_, list) = command.rsplit_once('[').expect("a PWL list");
    let values: Vec<f64> = list.trim_end_matches([' ', ']']).split_whitespace().map(|v| v.parse().unwrap()).collect();
    values[values.len() - 2]
}

/// Level of Y at the last slew threshold of its rising edge.
fn last_threshold(point: &Point) -> f64 {
    let Some(Measure::Edge { output_edge: Edge::Rise, thresholds, .. }) = point.measures.last() else {
        panic!("the last measure is not a rising edge of Y");
    };
    point.vdd * thresholds.slew_upper_rise / 100.0
}

/// The point ending on Y's stop condition, with no settle time on its last edge.
fn stopped(point: &Point, armed: f64, edge: Edge, level: f64) -> Point {
    let mut point = point.clone();
    point.tran.until = Some(Until { armed, node: "y".into(), edge, level });
    if let Some(Measure::Edge { settle_by, .. }) = point.measures.last_mut() {
        *settle_by = None;
    }
    point
}

fn stopped_at_threshold(point: &Point) -> Point {
    stopped(point, ramp_end(point), Edge::Rise, last_threshold(point))
}

struct Run {
    values: Result<Vec<Vec<f64>>, String>,
    time: Vec<f64>,
    y: Vec<f64>,
}

/// One point alone in a sample of `seed`, with the vectors it left.
fn run_alone(session: &mut Session, seed: u64, point: &Point) -> Run {
    let (deck, _) = deck();
    session.load_sample(deck, seed).unwrap();
    let values = worker::run_point(session, deck, point).map_err(|error| format!("{error:#}"));
    let time = session.vector("time").unwrap();
    let y = session.vector("y").unwrap();
    assert_no_stops(session);
    session.destroy_plots().unwrap();
    session.remove_circuit().unwrap();
    Run { values, time, y }
}

fn assert_no_stops(session: &mut Session) {
    let debugs = session.debugs().unwrap();
    assert!(debugs.iter().all(|(_, text)| !text.starts_with("stop")), "a stop is left: {debugs:?}");
    assert!(debugs.iter().any(|(_, text)| text == "save y"), "the deck's saves are gone: {debugs:?}");
}

fn job(id: &str, seed: Option<u64>, points: &[Point]) -> Job {
    Job { id: id.to_string(), deck: deck().0.clone(), seed, points: points.to_vec(), searches: Vec::new() }
}

fn values(session: &mut Session, id: &str, seed: Option<u64>, points: &[Point]) -> Vec<Vec<Vec<f64>>> {
    worker::run(session, &job(id, seed, points)).unwrap_or_else(|error| panic!("{id}: {error:#}")).points
}

fn bits(values: &[Vec<f64>]) -> Vec<Vec<u64>> {
    values.iter().map(|measure| measure.iter().map(|v| v.to_bits()).collect()).collect()
}

#[test]
fn a_stop_that_never_fires_runs_to_the_stop_time_and_fails_the_point() {
    let mut guard = session();
    let session = guard.as_mut().unwrap();
    let (_, points) = deck();
    let point = &points[0];
    let armed = ramp_end(point);

    for (edge, level, reason) in [(Edge::Rise, 1.5 * point.vdd, "y never rose above 2.7e0 V"), (Edge::Fall, -0.5, "y never fell below -5e-1 V")] {
        let run = run_alone(session, seed(0), &stopped(point, armed, edge, level));
        let error = run.values.unwrap_err();
        assert!(error.contains(&format!("{reason} after {armed:e} s")), "{error}");
        let end = *run.time.last().unwrap();
        assert!((end - point.tran.stop).abs() <= 1e-9 * point.tran.stop, "ended at {end:e} s, not at {:e} s", point.tran.stop);
    }

    // garbled or missing conditions
    let until = |node: &str| Tran { until: Some(Until { armed, node: node.into(), edge: Edge::Rise, level: 1.0 }), ..point.tran.clone() };
    let static_measure = Measure::Static { supply: "v_vpwr".into(), inputs: vec![("v_a".into(), "a".into())] };
    let garbled = [
        (stopped(point, armed, Edge::Rise, f64::NAN), "does not fit"),
        (stopped(point, point.tran.stop, Edge::Rise, 1.0), "does not fit"),
        (stopped(point, -1e-12, Edge::Rise, 1.0), "does not fit"),
        (Point { tran: until("y) gt 0 when v(a"), ..point.clone() }, "not a node name"),
        (Point { tran: until("nokit"), ..point.clone() }, "v(nokit): no such node"),
        (Point { measures: vec![static_measure], ..stopped_at_threshold(point) }, "static measure"),
    ];
    for (point, reason) in &garbled {
        let (deck, _) = deck();
        session.load_sample(deck, seed(0)).unwrap();
        let error = worker::run_point(session, deck, point).map(|_| ()).map_err(|error| format!("{error:#}"));
        assert!(error.as_ref().is_err_and(|error| error.contains(reason)), "{:?}: {error:?}", point.tran.until);
        assert_no_stops(session);
        session.destroy_plots().unwrap();
        session.remove_circuit().unwrap();
    }
}

#[test]
fn the_stop_is_armed_after_the_last_ramp_and_ends_three_points_past_the_level() {
    let mut guard = session();
    let session = guard.as_mut().unwrap();
    let (_, points) = deck();

    for (index, point) in points.iter().enumerate() {
        let armed = ramp_end(point);
        let level = last_threshold(point);
        let full = run_alone(session, seed(1), point);
        let full_values = full.values.unwrap_or_else(|error| panic!("point {index} to its stop time: {error}"));
        let first = full.time.iter().zip(&full.y).position(|(&t, &y)| t > armed && y > level).expect("Y passes the level");

        // the stop ends the transient three points after the first point past the level
        let run = run_alone(session, seed(1), &stopped_at_threshold(point));
        let values = run.values.unwrap_or_else(|error| panic!("point {index} stopped: {error}"));
        assert_eq!(run.time.len(), first + 1 + POINTS_AFTER_STOP, "point {index}");
        let end = *run.time.last().unwrap();
        let bits_of = |v: &[f64]| v.iter().map(|x| x.to_bits()).collect::<Vec<_>>();
        assert_eq!(bits_of(&run.time), bits_of(&full.time[..run.time.len()]), "point {index}: the stopped transient left the full one's path");
        assert_eq!(bits_of(&run.y), bits_of(&full.y[..run.y.len()]), "point {index}");
        assert_eq!(bits(&values), bits(&full_values), "point {index}: {values:?} against {full_values:?}");
        let Some(Measure::Edge { settle_by: Some(settle_by), .. }) = point.measures.last() else { panic!("the full point's last edge settles") };
        println!(
            "point {index} ({}): stopped at {end:e} s after {} of {} points, last edge settled by {settle_by:e} s, stop time {:e} s",
            point.commands.join("; "),
            run.time.len(),
            full.time.len(),
            point.tran.stop
        );
        assert!(end < *settle_by, "point {index} ended at {end:e} s");

        // armed just before and just after the first point past the level
        let before = run_alone(session, seed(1), &stopped(point, full.time[first] * (1.0 - 1e-9), Edge::Rise, level));
        assert_eq!(before.time.len(), first + 1 + POINTS_AFTER_STOP, "point {index}");
        assert!(full.y[first + 1] > level);
        let after = run_alone(session, seed(1), &stopped(point, full.time[first] * (1.0 + 1e-9), Edge::Rise, level));
        assert_eq!(after.time.len(), first + 2 + POINTS_AFTER_STOP, "point {index}");
        assert_eq!(bits(&before.values.unwrap()), bits(&full_values));
        assert_eq!(bits(&after.values.unwrap()), bits(&full_values));

        // fired four, two and one points before the stop time, so that the three points or the
        // stop itself would fall on the last point, and the next transient still runs to its end
        let count = full.time.len();
        for armed in [full.time[count - 5], full.time[count - 3], full.time[count - 2]] {
            let late = run_alone(session, seed(1), &stopped(point, armed, Edge::Rise, level));
            assert_eq!(late.time.len(), count, "point {index} armed at {armed:e} s");
            assert_eq!(bits(&late.values.unwrap()), bits(&full_values));
            let next = run_alone(session, seed(1), point);
            assert_eq!(next.time.len(), count, "point {index} after one armed at {armed:e} s");
        }

        // armed at zero, Y already sits past the level and the point has no crossing
        let at_zero = run_alone(session, seed(1), &stopped(point, 0.0, Edge::Rise, level));
        assert_eq!(at_zero.time.len(), 2 + POINTS_AFTER_STOP, "point {index}");
        let error = at_zero.values.unwrap_err();
        assert!(error.contains("crossing"), "{error}");
    }
}

#[test]
fn a_stopped_point_leaves_the_next_point_and_the_next_sample_alone() {
    let mut guard = session();
    let session = guard.as_mut().unwrap();
    let (_, points) = deck();
    let stopped_points: Vec<Point> = points.iter().map(stopped_at_threshold).collect();

    // the next point of the same job, stopped or run to its stop time
    let alone = values(session, "second alone", Some(seed(2)), &points[1..]);
    let after = values(session, "second after a stop", Some(seed(2)), &[stopped_points[0].clone(), points[1].clone()]);
    assert_eq!(bits(&after[1]), bits(&alone[0]));
    let alone = values(session, "second stopped alone", Some(seed(2)), &stopped_points[1..]);
    let after = values(session, "second stopped after a stop", Some(seed(2)), &stopped_points);
    assert_eq!(bits(&after[1]), bits(&alone[0]));
    assert_no_stops(session);

    // the next sample of the same deck against a fresh parse of its seed
    values(session, "stopped sample", Some(seed(3)), &stopped_points[..1]);
    assert_eq!(session.circuit_count().unwrap(), 1, "the stopped sample was not removed");
    let next = values(session, "next sample", Some(seed(4)), &stopped_points);
    session.command(&format!("setseed {}", seed(4))).unwrap();
    let fresh = values(session, "fresh", None, &stopped_points);
    assert_eq!(next.iter().map(|p| bits(p)).collect::<Vec<_>>(), fresh.iter().map(|p| bits(p)).collect::<Vec<_>>());
}
