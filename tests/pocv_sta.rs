mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use invarro::kit::liberty::{self, Group};
use invarro::liberty::model::Table;

const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
const FLIP_FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";
const DIGITS: i32 = 8;

// (cell, related pin, pin, output edge)
const ARCS: [(&str, &str, &str, &str); 5] = [
    (INVERTER, "A", "Y", "rise"),
    (INVERTER, "A", "Y", "fall"),
    (FLIP_FLOP, "CLK", "Q", "rise"),
    (FLIP_FLOP, "CLK", "Q", "fall"),
    (FLIP_FLOP, "RESET_B", "Q", "fall"),
];

fn case(name: &str) -> PathBuf {
    common::root().join("tests/cases/pocv").join(name)
}

fn script(name: &str) -> PathBuf {
    common::root().join("sta").join(name)
}

struct Outcome {
    success: bool,
    lines: Vec<String>,
    log: String,
}

// A missing sta panics at the spawn, so the tests fail rather than skip
fn sta(script: &Path, variables: &[(&str, &str)]) -> Outcome {
    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(script);
    for name in ["INVARRO_LIBERTY", "INVARRO_CELL", "INVARRO_SLEW", "INVARRO_LOAD", "INVARRO_REPORT"] {
        command.env_remove(name);
    }
    for (name, value) in variables {
        command.env(name, value);
    }
    let output = command
        .output()
        .unwrap_or_else(|error| panic!("cannot start sta: {error}"));
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let log = format!("{stdout}{}", String::from_utf8_lossy(&output.stderr));
    Outcome {
        success: output.status.success(),
        lines: stdout.lines().map(str::to_string).collect(),
        log,
    }
}

fn pocv(library: &Path) -> Outcome {
    sta(&script("pocv.tcl"), &[("INVARRO_LIBERTY", library.to_str().unwrap())])
}

fn readback(library: &Path, cell: &str, slew: &str, load: &str) -> Outcome {
    sta(
        &script("readback.tcl"),
        &[
            ("INVARRO_LIBERTY", library.to_str().unwrap()),
            ("INVARRO_CELL", cell),
            ("INVARRO_SLEW", slew),
            ("INVARRO_LOAD", load),
        ],
    )
}

fn parse_report(report: &Path) -> Outcome {
    sta(&case("parse_report.tcl"), &[("INVARRO_REPORT", report.to_str().unwrap())])
}

// Nonzero exit and one cause line
fn assert_fails(outcome: &Outcome, prefix: &str, cause: &str) {
    assert!(!outcome.success, "exit status 0:\n{}", outcome.log);
    assert_eq!(outcome.lines.len(), 1, "not one line:\n{}", outcome.log);
    let line = &outcome.lines[0];
    assert!(line.starts_with(prefix), "no `{prefix}`:\n{}", outcome.log);
    assert!(line.contains(cause), "`{cause}` missing from:\n{}", outcome.log);
}

// readback <related_pin> <pin> <edge> <type> delay_sigma <ns> slew_sigma <ns>
fn readback_values(outcome: &Outcome) -> BTreeMap<(String, String, String, String), (f64, f64)> {
    assert!(outcome.success, "readback failed:\n{}", outcome.log);
    let mut values = BTreeMap::new();
    for line in &outcome.lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["readback", from, to, edge, kind, "delay_sigma", delay, "slew_sigma", slew] =
            words.as_slice()
        else {
            panic!("unparsed readback line `{line}`:\n{}", outcome.log);
        };
        let key = (from.to_string(), to.to_string(), edge.to_string(), kind.to_string());
        let value = (delay.parse().unwrap(), slew.parse().unwrap());
        assert!(values.insert(key, value).is_none(), "`{line}` twice");
    }
    values
}

fn library(path: &Path) -> Group {
    let text = std::fs::read_to_string(path).unwrap();
    liberty::parse(&text, &path.display().to_string()).unwrap()
}

fn timing<'a>(library: &'a Group, cell: &str, from: &str, to: &str) -> &'a Group {
    let cell = library.subgroup("cell", cell).unwrap_or_else(|| panic!("no {cell}"));
    let pin = cell.subgroup("pin", to).unwrap_or_else(|| panic!("no pin {to}"));
    let mut groups = pin
        .subgroups("timing")
        .filter(|group| group.optional_text("related_pin") == Some(from));
    let group = groups.next().unwrap_or_else(|| panic!("no {from} to {to} timing"));
    assert!(groups.next().is_none(), "two {from} to {to} timing groups");
    group
}

fn table_of(group: &Group) -> Table {
    Table {
        index_1: group.numbers("index_1").unwrap(),
        index_2: group.numbers("index_2").unwrap(),
        values: group.complex("values").unwrap().rows().unwrap(),
    }
}

fn nominal(timing: &Group, kind: &str) -> Table {
    let mut groups = timing.subgroups(kind);
    let table = table_of(groups.next().unwrap_or_else(|| panic!("no {kind}")));
    assert!(groups.next().is_none(), "two {kind} tables");
    table
}

fn sigma(timing: &Group, kind: &str, sigma_type: &str) -> Table {
    let name = format!("ocv_sigma_{kind}");
    let mut groups = timing
        .subgroups(&name)
        .filter(|group| group.optional_text("sigma_type") == Some(sigma_type));
    let table = table_of(groups.next().unwrap_or_else(|| panic!("no {sigma_type} {name}")));
    assert!(groups.next().is_none(), "two {sigma_type} {name} tables");
    table
}

fn kinds(edge: &str) -> (String, String) {
    (format!("cell_{edge}"), format!("{edge}_transition"))
}

fn sigma_type(path_type: &str) -> &'static str {
    if path_type == "max" { "late" } else { "early" }
}

// OpenSTA holds times as floats, so a value carries about one float step of its own besides the
// rounding to DIGITS. A slew sigma is a difference of two slews over the quantile 3, so it
// inherits the float steps of the slew, not of the sigma.
fn delay_tolerance(sigma: f64) -> f64 {
    0.5 * 10f64.powi(-DIGITS) + 2.0 * sigma.abs() * f32::EPSILON as f64
}

fn slew_tolerance(slew: f64) -> f64 {
    (10f64.powi(-DIGITS) + 4.0 * slew.abs() * f32::EPSILON as f64) / 3.0
}

#[test]
fn pocv_passes_on_the_good_case() {
    let outcome = pocv(&case("good.lib"));
    assert!(outcome.success, "pocv.tcl failed:\n{}", outcome.log);
    assert_eq!(outcome.lines.last().map(String::as_str), Some("pocv: pass, 10 paths"), "{}", outcome.log);

    // pocv: <cell> <from>-><to> <edge> <type> mean <ns> sigma <ns> slew_sigma <ns>
    let mut sigmas = BTreeMap::new();
    for line in &outcome.lines[..outcome.lines.len() - 1] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["pocv:", cell, arc, edge, kind, "mean", mean, "sigma", sigma, "slew_sigma", slew_sigma] =
            words.as_slice()
        else {
            panic!("unparsed pocv line `{line}`");
        };
        let numbers: Vec<f64> = [mean, sigma, slew_sigma].iter().map(|text| text.parse().unwrap()).collect();
        assert!(numbers.iter().all(|&number| number > 0.0), "`{line}`");
        sigmas.insert((cell.to_string(), arc.to_string(), edge.to_string(), kind.to_string()), numbers[1]);
    }
    assert_eq!(sigmas.len(), 10, "{}", outcome.log);

    // Late above early
    for (cell, from, to, edge) in ARCS {
        let arc = format!("{from}->{to}");
        let key = |kind: &str| (cell.to_string(), arc.clone(), edge.to_string(), kind.to_string());
        let (max, min) = (sigmas.get(&key("max")), sigmas.get(&key("min")));
        assert!(max.is_some() && min.is_some(), "{cell} {arc} {edge} missing:\n{}", outcome.log);
        assert!(max > min, "{cell} {arc} {edge}: max sigma not above min sigma");
    }
}

#[test]
fn pocv_fails_without_the_clear_arc_sigma() {
    let outcome = pocv(&case("no_clear_sigma.lib"));
    assert_fails(&outcome, "pocv: FAIL", "sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall");
    assert!(outcome.lines[0].contains("has no sigma"), "{}", outcome.log);
}

#[test]
fn pocv_fails_without_the_inverter_slew_sigma() {
    let outcome = pocv(&case("no_inverter_slew_sigma.lib"));
    assert_fails(&outcome, "pocv: FAIL", "sky130_fd_sc_hd__inv_1 A->Y");
    assert!(outcome.lines[0].contains("has no slew sigma"), "{}", outcome.log);
}

// Six digits print 0.45 fs as zero and 1.6 fs as 0.000002
#[test]
fn pocv_sigma_limit_is_the_printed_digits() {
    let outcome = pocv(&case("tiny_clear_sigma.lib"));
    assert_fails(&outcome, "pocv: FAIL", "sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall max");
    assert!(outcome.lines[0].contains("has no sigma"), "{}", outcome.log);

    let outcome = pocv(&case("small_clear_sigma.lib"));
    assert!(outcome.success, "pocv.tcl failed:\n{}", outcome.log);
    let clear = outcome.lines.iter().filter(|line| line.contains("RESET_B->Q fall")).count();
    assert_eq!(clear, 2, "{}", outcome.log);
    assert_eq!(outcome.lines.last().map(String::as_str), Some("pocv: pass, 10 paths"));
}

#[test]
fn pocv_fails_without_a_library() {
    let missing = case("nokit_absent.lib");
    assert!(!missing.exists());
    assert_fails(&pocv(&missing), "pocv: FAIL", "no library file");

    let unset = sta(&script("pocv.tcl"), &[]);
    assert_fails(&unset, "pocv: FAIL", "INVARRO_LIBERTY is not set");

    assert_fails(&pocv(&case("truncated.lib")), "pocv: FAIL", "syntax error");
}

#[test]
fn pocv_fails_on_a_library_without_sigma() {
    assert_fails(&pocv(&case("no_sigma.lib")), "pocv: FAIL", "has ocv_sigma tables");
}

#[test]
fn parser_reads_the_good_report() {
    let outcome = parse_report(&case("report_good.txt"));
    assert!(outcome.success, "{}", outcome.log);
    assert_eq!(outcome.lines.last().map(String::as_str), Some("parse: pass"));
    let sigma_stages = outcome.lines.iter().filter(|line| !line.ends_with("sigma none")).count();
    assert!(sigma_stages > 0, "no stage with sigma:\n{}", outcome.log);
}

#[test]
fn parser_fails_on_an_unparsed_line() {
    let outcome = parse_report(&case("report_unparsed_line.txt"));
    assert_fails(&outcome, "pocv: FAIL", "cannot be parsed");
}

#[test]
fn parser_fails_without_the_variation_column() {
    let outcome = parse_report(&case("report_no_variation.txt"));
    assert_fails(&outcome, "pocv: FAIL", "report has no Variation column");
}

#[test]
fn parser_fails_on_no_path_and_on_missing_text() {
    assert_fails(&parse_report(&case("report_no_path.txt")), "pocv: FAIL", "no path found");
    assert_fails(&parse_report(&case("report_truncated.txt")), "pocv: FAIL", "ends before its slack line");
    assert_fails(&parse_report(&case("report_empty.txt")), "pocv: FAIL", "report holds no path");
    assert_fails(&parse_report(&case("nokit_absent.txt")), "pocv: FAIL", "no report file");
}

#[test]
fn good_case_sigma_differs_everywhere() {
    let library = library(&case("good.lib"));
    let mut seen = Vec::new();
    for (cell, from, to, edge) in ARCS {
        let timing = timing(&library, cell, from, to);
        let (delay_kind, slew_kind) = kinds(edge);
        for kind in [&delay_kind, &slew_kind] {
            let (early, late) = (sigma(timing, kind, "early"), sigma(timing, kind, "late"));
            let nominal = nominal(timing, kind);
            assert_eq!((&early.index_1, &early.index_2), (&nominal.index_1, &nominal.index_2), "{cell} {kind}");
            assert_eq!((&late.index_1, &late.index_2), (&nominal.index_1, &nominal.index_2), "{cell} {kind}");
            for (early_row, late_row) in early.values.iter().zip(&late.values) {
                for (early, late) in early_row.iter().zip(late_row) {
                    assert!(late > early && *early > 0.0, "{cell} {from}->{to} {kind}: early {early}, late {late}");
                    seen.extend([*early, *late]);
                }
            }
        }
    }

    // No two values equal
    let count = seen.len();
    seen.sort_by(f64::total_cmp);
    seen.dedup();
    assert_eq!(seen.len(), count, "two sigma values are equal");
}

#[test]
fn readback_matches_the_tables_at_grid_points() {
    let path = case("good.lib");
    let library = library(&path);
    let mut runs = BTreeMap::new();
    let mut compared = 0;
    for (cell, from, to, edge) in ARCS {
        let timing = timing(&library, cell, from, to);
        let (delay_kind, slew_kind) = kinds(edge);
        for (kind, column) in [(&delay_kind, 0), (&slew_kind, 1)] {
            // Middle grid point
            let table = nominal(timing, kind);
            let (i, j) = (table.index_1.len() / 2, table.index_2.len() / 2);
            let (slew, load) = (table.index_1[i], table.index_2[j]);
            let point = (cell, format!("{slew}"), format!("{load}"));
            let values = runs
                .entry(point.clone())
                .or_insert_with(|| readback_values(&readback(&path, cell, &point.1, &point.2)));

            for path_type in ["max", "min"] {
                let early = sigma(timing, kind, "early").values[i][j];
                let late = sigma(timing, kind, "late").values[i][j];
                let expected = if path_type == "max" { late } else { early };
                let tolerance = if column == 0 {
                    delay_tolerance(expected)
                } else {
                    slew_tolerance(table.values[i][j])
                };
                assert!((late - early).abs() > 4.0 * tolerance, "{cell} {kind}: early and late too close");

                let key = (from.to_string(), to.to_string(), edge.to_string(), path_type.to_string());
                let found = values.get(&key).unwrap_or_else(|| panic!("no readback of {key:?}"));
                let value = if column == 0 { found.0 } else { found.1 };
                assert!(
                    (value - expected).abs() <= tolerance,
                    "{cell} {from}->{to} {edge} {path_type} {kind} at ({slew}, {load}): read {value}, \
                     {} table {expected}",
                    sigma_type(path_type)
                );
                compared += 1;
            }
        }
    }
    assert_eq!(compared, 20);
}

#[test]
fn readback_interpolates_off_the_grid() {
    let path = case("interpolation.lib");
    let library = library(&path);
    let timing = timing(&library, INVERTER, "A", "Y");

    // Not bilinear overall
    let late = sigma(timing, "cell_rise", "late");
    let corners = Table {
        index_1: vec![late.index_1[0], late.index_1[2]],
        index_2: vec![late.index_2[0], late.index_2[2]],
        values: vec![
            vec![late.values[0][0], late.values[0][2]],
            vec![late.values[2][0], late.values[2][2]],
        ],
    };
    let middle = corners.interpolate(late.index_1[1], late.index_2[1]);
    assert!((middle - late.values[1][1]).abs() > 1e-4, "{middle} against {}", late.values[1][1]);

    // The slew axis is 0.01, 0.2, 1 and the load axis 0.001, 0.01, 0.1. With u and v the
    // fractions of the interval, the value is (1-u)(1-v) q00 + (1-u) v q01 + u (1-v) q10 + u v q11.
    // (slew, load, late cell_rise, early cell_rise)
    let points = [
        // first intervals, u = 0.095 / 0.19 = 0.5, v = 0.00225 / 0.009 = 0.25
        // late: 0.375 * 0.00092 + 0.125 * 0.00262 + 0.375 * 0.00214 + 0.125 * 0.00396 = 0.00197
        // early: 0.375 * 0.0008 + 0.125 * 0.0023 + 0.375 * 0.0019 + 0.125 * 0.0035 = 0.0017375
        ("0.105", "0.00325", 0.00197, 0.0017375),
        // last intervals, u = 0.6 / 0.8 = 0.75, v = 0.0225 / 0.09 = 0.25
        // late: 0.1875 * 0.00396 + 0.0625 * 0.0211 + 0.5625 * 0.00815 + 0.1875 * 0.0261 = 0.011539375
        // early: 0.1875 * 0.0035 + 0.0625 * 0.0186 + 0.5625 * 0.0072 + 0.1875 * 0.023 = 0.01018125
        ("0.8", "0.0325", 0.011539375, 0.01018125),
        // first slew interval and last load interval, u = 0.0475 / 0.19 = 0.25, v = 0.045 / 0.09 = 0.5
        // late: 0.375 * 0.00262 + 0.375 * 0.0192 + 0.125 * 0.00396 + 0.125 * 0.0211 = 0.011315
        // early: 0.375 * 0.0023 + 0.375 * 0.017 + 0.125 * 0.0035 + 0.125 * 0.0186 = 0.01
        ("0.0575", "0.055", 0.011315, 0.01),
        // last slew interval and first load interval, u = 0.2 / 0.8 = 0.25, v = 0.00675 / 0.009 = 0.75
        // late: 0.1875 * 0.00214 + 0.5625 * 0.00396 + 0.0625 * 0.0058 + 0.1875 * 0.00815 = 0.004519375
        // early: 0.1875 * 0.0019 + 0.5625 * 0.0035 + 0.0625 * 0.0051 + 0.1875 * 0.0072 = 0.00399375
        ("0.4", "0.00775", 0.004519375, 0.00399375),
    ];

    for (slew, load, late_by_hand, early_by_hand) in points {
        let values = readback_values(&readback(&path, INVERTER, slew, load));
        let (x, y): (f64, f64) = (slew.parse().unwrap(), load.parse().unwrap());
        let rise = |path_type: &str| {
            values[&("A".to_string(), "Y".to_string(), "rise".to_string(), path_type.to_string())]
        };

        // against the arithmetic written out above
        assert!((rise("max").0 - late_by_hand).abs() <= delay_tolerance(late_by_hand), "({slew}, {load})");
        assert!((rise("min").0 - early_by_hand).abs() <= delay_tolerance(early_by_hand), "({slew}, {load})");
        assert!((late.interpolate(x, y) - late_by_hand).abs() < 1e-15, "({slew}, {load})");
        let early = sigma(timing, "cell_rise", "early");
        assert!((early.interpolate(x, y) - early_by_hand).abs() < 1e-15, "({slew}, {load})");

        // Every table through Table::interpolate
        for edge in ["rise", "fall"] {
            let (delay_kind, slew_kind) = kinds(edge);
            let nominal_slew = nominal(timing, &slew_kind).interpolate(x, y);
            for path_type in ["max", "min"] {
                let key = ("A".to_string(), "Y".to_string(), edge.to_string(), path_type.to_string());
                let (delay, slew_sigma) = values[&key];
                let delay_expected = sigma(timing, &delay_kind, sigma_type(path_type)).interpolate(x, y);
                let slew_expected = sigma(timing, &slew_kind, sigma_type(path_type)).interpolate(x, y);
                assert!(
                    (delay - delay_expected).abs() <= delay_tolerance(delay_expected),
                    "{edge} {path_type} delay sigma at ({slew}, {load}): read {delay}, table {delay_expected}"
                );
                assert!(
                    (slew_sigma - slew_expected).abs() <= slew_tolerance(nominal_slew),
                    "{edge} {path_type} slew sigma at ({slew}, {load}): read {slew_sigma}, table {slew_expected}"
                );
            }
        }
    }
}

// check-sigma interpolates the written tables itself; at the off-grid points above, in the first
// and last intervals, it must take what OpenSTA takes from every inverter table
#[test]
fn check_sigma_interpolates_as_opensta_reads_back() {
    use invarro::characterise::fresh::written_tables;
    use invarro::liberty::model::{SigmaType, TableKind};

    let path = case("interpolation.lib");
    let parsed = library(&path);
    let timing = timing(&parsed, INVERTER, "A", "Y");
    let tables = written_tables(&parsed).unwrap();
    let mut compared = 0;
    for (slew, load) in [("0.105", "0.00325"), ("0.8", "0.0325"), ("0.0575", "0.055"), ("0.4", "0.00775")] {
        let values = readback_values(&readback(&path, INVERTER, slew, load));
        for table in tables.iter().filter(|t| t.cell == INVERTER) {
            let rise = matches!(table.kind, TableKind::CellRise | TableKind::RiseTransition);
            let path_type = if table.sigma_type == SigmaType::Late { "max" } else { "min" };
            let key = ("A".to_string(), "Y".to_string(), if rise { "rise" } else { "fall" }.to_string(), path_type.to_string());
            let (delay, slew_sigma) = values[&key];
            let (x, y): (f64, f64) = (slew.parse().unwrap(), load.parse().unwrap());
            let ours = table.at(x, y).unwrap().0;
            let nominal_slew = nominal(timing, &kinds(if rise { "rise" } else { "fall" }).1).interpolate(x, y);
            let (read, tolerance) = match table.kind {
                TableKind::CellRise | TableKind::CellFall => (delay, delay_tolerance(ours)),
                _ => (slew_sigma, slew_tolerance(nominal_slew)),
            };
            assert!((ours - read).abs() <= tolerance, "{} at ({slew}, {load}): ours {ours}, OpenSTA {read}", table.name());
            compared += 1;
        }
    }
    assert_eq!(compared, 32);
}

#[test]
fn readback_fails_on_bad_input() {
    let path = case("good.lib");
    assert_fails(&readback(&path, "nokit_inv_1", "0.1", "0.01"), "readback: FAIL", "not found");
    assert_fails(&readback(&path, INVERTER, "0.1x", "0.01"), "readback: FAIL", "INVARRO_SLEW");
    assert_fails(&readback(&path, INVERTER, "0", "0.01"), "readback: FAIL", "INVARRO_SLEW");
    assert_fails(&readback(&path, INVERTER, "0.1", "-0.01"), "readback: FAIL", "INVARRO_LOAD");
    assert_fails(&readback(&case("nokit_absent.lib"), INVERTER, "0.1", "0.01"), "readback: FAIL", "no library file");

    let unset = sta(&script("readback.tcl"), &[("INVARRO_LIBERTY", path.to_str().unwrap())]);
    assert_fails(&unset, "readback: FAIL", "INVARRO_CELL is not set");
}
