use super::*;

/// The kit's 50, 20 and 80 percent thresholds with a chosen derate.
pub(crate) fn thresholds(derate: f64) -> Thresholds {
    Thresholds {
        input_rise: 50.0,
        input_fall: 50.0,
        output_rise: 50.0,
        output_fall: 50.0,
        slew_lower_rise: 20.0,
        slew_lower_fall: 20.0,
        slew_upper_rise: 80.0,
        slew_upper_fall: 80.0,
        slew_derate: derate,
    }
}

// input ramps 0 to 1.8 V over 1..2 ns, output falls 1.8 to 0 over 1.5..3.5 ns, rises back over 5..6 ns
fn waves() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let time = vec![0.0, 1e-9, 1.5e-9, 2e-9, 3.5e-9, 4e-9, 5e-9, 6e-9, 8e-9];
    let input = vec![0.0, 0.0, 0.9, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8];
    let output = vec![1.8, 1.8, 1.8, 1.8 - 0.6, 0.0, 0.0, 0.0, 1.8, 1.8];
    (time, input, output)
}

#[test]
fn falling_output_delay_and_transition() {
    let (time, input, output) = waves();
    let input = Wave::new(&time, &input).unwrap();
    let output = Wave::new(&time, &output).unwrap();
    let result = delay_and_transition(&input, Edge::Rise, &output, Edge::Fall, 1.8, &thresholds(1.0), 0.5e-9, Some(4e-9)).unwrap();

    // input crosses 0.9 V at 1.5 ns; output falls 1.2 V/0.5 ns then 1.2 V/1.5 ns,
    // so it crosses 0.9 V at 2.0 + 0.3/1.2*1.5 = 2.375 ns
    assert!((result.delay - 0.875e-9).abs() < 1e-15, "{result:?}");

    // 80 percent (1.44 V) at 1.5 + 0.36/0.6*0.5 = 1.8 ns, 20 percent (0.36 V) at 2 + 0.84/1.2*1.5 = 3.05 ns
    assert!((result.transition - 1.25e-9).abs() < 1e-15, "{result:?}");
}

#[test]
fn rising_output_and_derate() {
    let (time, input, output) = waves();
    let input: Vec<f64> = input.iter().map(|v| 1.8 - v).collect();
    let input = Wave::new(&time, &input).unwrap();
    let output = Wave::new(&time, &output).unwrap();
    let result = delay_and_transition(&input, Edge::Fall, &output, Edge::Rise, 1.8, &thresholds(1.0), 4.5e-9, Some(7e-9));

    // the input never falls after 4.5 ns
    assert!(result.is_err());

    let result = delay_and_transition(&input, Edge::Fall, &output, Edge::Rise, 1.8, &thresholds(1.0), 0.5e-9, Some(7e-9));
    // output rise at 5..6 ns crosses 0.9 V at 5.5 ns; input falls through 0.9 V at 1.5 ns
    let result = result.unwrap();
    assert!((result.delay - 4.0e-9).abs() < 1e-15);
    assert!((result.transition - 0.6e-9).abs() < 1e-15);

    let halved = delay_and_transition(&input, Edge::Fall, &output, Edge::Rise, 1.8, &thresholds(0.5), 0.5e-9, Some(7e-9)).unwrap();
    assert!((halved.transition - 1.2e-9).abs() < 1e-15);
    assert_eq!(halved.delay, result.delay);
}

#[test]
fn output_that_never_crosses_fails() {
    let time = vec![0.0, 1e-9, 2e-9, 3e-9];
    let input = vec![0.0, 0.0, 1.8, 1.8];
    let output = vec![1.8, 1.8, 1.2, 1.0];
    let input = Wave::new(&time, &input).unwrap();
    let output = Wave::new(&time, &output).unwrap();
    let result = delay_and_transition(&input, Edge::Rise, &output, Edge::Fall, 1.8, &thresholds(1.0), 0.0, Some(3e-9));
    assert!(result.is_err());
}

#[test]
fn unsettled_output_fails() {
    let (time, input, output) = waves();
    let input = Wave::new(&time, &input).unwrap();
    let output = Wave::new(&time, &output).unwrap();
    // at 3 ns the output is still at 0.4 V
    let result = delay_and_transition(&input, Edge::Rise, &output, Edge::Fall, 1.8, &thresholds(1.0), 0.5e-9, Some(3.0e-9));
    assert!(result.unwrap_err().to_string().contains("too short"));
}

#[test]
fn garbled_waveforms_fail() {
    assert!(Wave::new(&[0.0, 1.0], &[0.0]).is_err());
    assert!(Wave::new(&[0.0, 2.0, 1.0], &[0.0, 1.0, 2.0]).is_err());
    assert!(Wave::new(&[0.0, 1.0], &[0.0, f64::NAN]).is_err());
}

#[test]
fn ramp_time_from_thresholds() {
    let t = thresholds(1.0);
    assert!((t.ramp_time(0.6e-9, Edge::Rise) - 1.0e-9).abs() < 1e-18);
    assert!((thresholds(0.5).ramp_time(0.6e-9, Edge::Fall) - 0.5e-9).abs() < 1e-18);
}

#[test]
fn charge_of_constant_and_ramp_current() {
    let time = vec![0.0, 1e-9, 2e-9, 3e-9];
    let current = vec![0.0, 1e-3, 1e-3, 0.0];
    let wave = Wave::new(&time, &current).unwrap();
    // triangle 0..1 ns (0.5 pC), flat 1..2 ns (1 pC), triangle 2..3 ns (0.5 pC)
    assert!((charge(&wave, 0.0, 3e-9).unwrap() - 2e-12).abs() < 1e-20);
    assert!((charge(&wave, 0.5e-9, 1.5e-9).unwrap() - (0.375e-12 + 0.5e-12)).abs() < 1e-20);
    assert!(charge(&wave, 0.0, 4e-9).is_err());
}

#[test]
fn span_takes_the_samples_and_both_ends() {
    let time = vec![0.0, 1.0, 2.0, 3.0];
    let value = vec![0.0, 1.0, -0.5, 0.0];
    let wave = Wave::new(&time, &value).unwrap();
    assert_eq!(super::span(&wave, 0.5, 2.5).unwrap(), (-0.5, 1.0));
    // no sample inside: the interpolated ends only
    assert_eq!(super::span(&wave, 1.25, 1.75).unwrap(), (-0.125, 0.625));
    assert!(super::span(&wave, 2.0, 2.0).is_err());
    assert!(super::span(&wave, 2.0, 4.0).is_err());
}
