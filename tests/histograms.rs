use std::fs;
use std::path::{Path, PathBuf};

use invarro::histograms::{bins, error_pct, read_reference, read_report, run, span_error_pct, spread};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/histograms").join(name)
}

fn fixture() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/signoff_sample")
}

fn out_dir(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("histograms").join(name);
    let _ = fs::remove_dir_all(&folder);
    folder
}

fn near(found: f64, wanted: f64) -> bool {
    (found - wanted).abs() < 1e-9
}

// Median and worst

#[test]
fn median_of_an_even_count_is_the_mean_of_the_middle_sizes() {
    let found = spread(&[4.0, -1.0, 3.0, -2.0]).unwrap();
    assert_eq!(found.count, 4);
    assert!(near(found.median, 2.5), "{found:?}");
}

#[test]
fn median_of_an_odd_count_is_the_middle_size() {
    let found = spread(&[-7.0, 1.0, 3.0]).unwrap();
    assert!(near(found.median, 3.0), "{found:?}");
}

#[test]
fn worst_is_the_largest_size_in_either_order() {
    for (errors, worst, index) in [
        ([-30.0, 20.0], -30.0, 0),
        ([20.0, -30.0], -30.0, 1),
        ([30.0, -20.0], 30.0, 0),
        ([-20.0, 30.0], 30.0, 1),
    ] {
        let found = spread(&errors).unwrap();
        assert_eq!((found.worst, found.worst_index), (worst, index), "{errors:?}");
    }
}

#[test]
fn empty_set_fails() {
    let error = spread(&[]).unwrap_err().to_string();
    assert!(error.contains("no entries"), "{error}");
}

#[test]
fn error_that_is_not_a_number_fails() {
    let error = spread(&[1.0, f64::NAN]).unwrap_err().to_string();
    assert!(error.contains("not a number"), "{error}");
}

// Sign and scale of the error

#[test]
fn table_ten_percent_above_the_kit_reads_plus_ten() {
    assert!(near(error_pct(110.0, 100.0), 10.0));
    assert!(near(error_pct(90.0, 100.0), -10.0));
    assert!(near(error_pct(-90.0, -100.0), 10.0));
}

#[test]
fn kit_value_below_a_femtosecond_divides_by_a_femtosecond() {
    assert!(near(error_pct(0.0015, 0.0005), 100.0));
    assert!(near(error_pct(0.0015, 0.001), 50.0));
    assert!(near(error_pct(0.003, 0.002), 50.0));
}

#[test]
fn span_error_is_zero_inside_and_signed_outside() {
    assert_eq!(span_error_pct(100.0, 100.0, 102.0), 0.0);
    assert_eq!(span_error_pct(102.0, 100.0, 102.0), 0.0);
    assert!(near(span_error_pct(112.2, 100.0, 102.0), 10.0));
    assert!(near(span_error_pct(90.0, 100.0, 102.0), -10.0));
}

#[test]
fn bins_hold_every_entry_and_the_ends() {
    let errors = [-3.0, 0.0, 0.5, 7.25, 12.0];
    let (start, width, counts) = bins(&errors);
    assert_eq!(counts.iter().sum::<usize>(), errors.len());
    assert!(start <= -3.0 && start + width * counts.len() as f64 > 12.0, "{start} {width} {}", counts.len());
    assert_eq!(*counts.last().unwrap(), 1);
}

// Reading signoff's files

#[test]
fn reference_rows_give_signed_errors_by_arc_type() {
    let found = read_reference(&case("arcs_not_run/models/reference.tt.csv")).unwrap();
    let errors: Vec<f64> = found["cell_rise"].iter().map(|entry| entry.error).collect();
    assert_eq!(errors.len(), 4);
    assert!(near(errors[0], 10.0) && near(errors[1], -20.0), "{errors:?}");
    assert!(near(found["setup_rising rise_constraint"][0].error, 10.0));
}

#[test]
fn missing_reference_file_fails() {
    let error = format!("{:#}", read_reference(&case("absent.csv")).unwrap_err());
    assert!(error.contains("cannot read") && error.contains("absent.csv"), "{error}");
}

#[test]
fn missing_column_fails() {
    let error = read_reference(&case("no_kit_column.csv")).unwrap_err().to_string();
    assert!(error.contains("no column kit_ps"), "{error}");
}

#[test]
fn garbled_number_fails() {
    let error = read_reference(&case("garbled_number.csv")).unwrap_err().to_string();
    assert!(error.contains(":3: `4x7.2` in column own_ps is not a number"), "{error}");
}

#[test]
fn header_without_rows_fails() {
    let error = read_reference(&case("header_only.csv")).unwrap_err().to_string();
    assert!(error.contains("no entries"), "{error}");
}

#[test]
fn arcs_check_without_table_items_fails() {
    let error = read_report(&case("arcs_without_tables.json")).unwrap_err().to_string();
    assert!(error.contains("no item carries table_ps"), "{error}");
}

#[test]
fn garbled_ngspice_span_fails() {
    let error = read_report(&case("garbled_span.json")).unwrap_err().to_string();
    assert!(error.contains("ngspice_ps of sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall"), "{error}");
}

#[test]
fn missing_report_fails() {
    let error = format!("{:#}", run(&case("no_report"), &out_dir("no_report")).err().unwrap());
    assert!(error.contains("cannot read") && error.contains("report.json"), "{error}");
}

// Whole runs

#[test]
fn run_without_arcs_check_says_so() {
    let out = out_dir("arcs_not_run");
    let outcome = run(&case("arcs_not_run"), &out).unwrap();
    let summary = &outcome.summary;
    assert!(summary.contains("| cell_rise | 4 | 6.50 | -20.00 | sky130_fd_sc_hd__inv_1 A-Y at 0 1 | | | |"), "{summary}");
    assert!(summary.contains("| setup_rising rise_constraint | 1 | 10.00 | +10.00 |"), "{summary}");
    assert!(summary.contains("because signoff's arcs check was not run"), "{summary}");
    assert_eq!(fs::read_to_string(out.join("summary.md")).unwrap(), *summary);
    assert_eq!(outcome.drawn, vec![out.join("cell_rise.svg"), out.join("setup_rising.rise_constraint.svg")]);
}

#[test]
fn sample_run_draws_each_arc_type() {
    let out = out_dir("sample");
    let outcome = run(&fixture(), &out).unwrap();
    let summary = &outcome.summary;

    let names: Vec<String> = outcome.drawn.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(&names[..4], ["cell_rise.svg", "cell_fall.svg", "rise_transition.svg", "fall_transition.svg"]);
    assert!(names.contains(&"min_pulse_width.fall_constraint.svg".to_string()), "{names:?}");
    assert_eq!(names.len(), 12, "{names:?}");
    for path in &outcome.drawn {
        let text = fs::read_to_string(path).unwrap();
        assert!(text.starts_with("<svg") && text.trim_end().ends_with("</svg>"), "{}", path.display());
    }

    // 16.2045 ps in the table against 15.4693 ps in ngspice
    assert!(summary.contains("| fall_transition | 6 |"), "{summary}");
    assert!(summary.contains("| 1 | +4.75 | sky130_fd_sc_hd__inv_1 A-Y |"), "{summary}");
    assert!(summary.contains("| min_pulse_width fall_constraint | 4 |"), "{summary}");
    assert!(summary.contains("kit_median_error_tt_extracted_pct 4.59"), "{summary}");
    assert!(summary.contains("Run folder `") && summary.contains("signoff_sample`"), "{summary}");
}

#[test]
fn side_state_span_is_read_from_the_report() {
    let report = read_report(&fixture().join("report.json")).unwrap();
    let simulated = report.ngspice.unwrap();
    let reset = simulated["cell_fall"].iter().find(|entry| entry.label.contains("RESET_B-Q")).unwrap();

    // 328.361 ps in the table, below ngspice's 328.636 to 329.382 ps
    assert!((reset.error - -0.08341).abs() < 1e-4, "{}", reset.error);
    assert!(report.unmeasured.is_empty());
}
