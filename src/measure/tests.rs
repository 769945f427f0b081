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

/// A piecewise-linear waveform from (ns, V) corners, sampled as the solver would at its largest
/// step: at every corner and every 10 ps between. Times are counted in whole picoseconds so that
/// no grid point lands a rounding error away from a corner.
pub(crate) fn sampled(corners: &[(f64, f64)]) -> (Vec<f64>, Vec<f64>) {
    let picoseconds: Vec<i64> = corners.iter().map(|&(t, _)| (t * 1e3).round() as i64).collect();
    let (first, last) = (picoseconds[0], picoseconds[picoseconds.len() - 1]);
    let mut grid: Vec<i64> = (first..=last).step_by(10).chain(picoseconds.iter().copied()).collect();
    grid.sort_unstable();
    grid.dedup();

    let value = |p: i64| {
        let k = picoseconds.windows(2).position(|pair| p <= pair[1]).unwrap();
        let (p0, p1) = (picoseconds[k], picoseconds[k + 1]);
        let (v0, v1) = (corners[k].1, corners[k + 1].1);
        v0 + (p - p0) as f64 * (v1 - v0) / (p1 - p0) as f64
    };
    grid.iter().map(|&p| (p as f64 * 1e-12, value(p))).unzip()
}

// input ramps 0 to 1.8 V over 1..2 ns, output falls 1.8 to 0 over 1.5..3.5 ns, rises back over 5..6 ns
fn waves() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let (time, input) = sampled(&[(0.0, 0.0), (1.0, 0.0), (2.0, 1.8), (8.0, 1.8)]);
    let (_, output) = sampled(&[(0.0, 1.8), (1.5, 1.8), (2.0, 1.8 - 0.6), (3.5, 0.0), (5.0, 0.0), (6.0, 1.8), (8.0, 1.8)]);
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

const PS: f64 = 1e-12;

/// A 0 to 1.8 V tanh edge centred on `centre` with a 100 ps 20 to 80 percent time, sampled every
/// 20 ps from 0 to 2 ns.
fn tanh_edge(centre: f64, edge: Edge) -> (Vec<f64>, Vec<f64>) {
    let tau = 100.0 * PS / (2.0 * 0.6f64.atanh());
    let sign = match edge {
        Edge::Rise => 1.0,
        Edge::Fall => -1.0,
    };
    (0..=100)
        .map(|k| {
            let t = k as f64 * 20.0 * PS;
            (t, 0.9 * (1.0 + sign * ((t - centre) / tau).tanh()))
        })
        .unzip()
}

fn tanh_crossing(centre: f64, edge: Edge, fraction: f64) -> f64 {
    let tau = 100.0 * PS / (2.0 * 0.6f64.atanh());
    match edge {
        Edge::Rise => centre + tau * (2.0 * fraction - 1.0).atanh(),
        Edge::Fall => centre - tau * (2.0 * fraction - 1.0).atanh(),
    }
}

#[test]
fn cubic_crossing_of_a_tanh_edge() {
    for edge in [Edge::Rise, Edge::Fall] {
        for fraction in [0.2, 0.5, 0.8] {
            let (mut cubic_worst, mut line_worst) = (0.0f64, 0.0f64);
            for offset in 0..20 {
                let centre = 1000.0 * PS + offset as f64 * PS;
                let (time, value) = tanh_edge(centre, edge);
                let wave = Wave::new(&time, &value).unwrap();
                let exact = tanh_crossing(centre, edge, fraction);

                let cubic = wave.crossing(1.8 * fraction, edge, 0.0).unwrap();
                assert_eq!(cubic.fit, Fit::Cubic);
                cubic_worst = cubic_worst.max((cubic.time - exact).abs());
                line_worst = line_worst.max((wave.line_crossing(1.8 * fraction, edge, 0.0).unwrap().time - exact).abs());

                // the settle checks read the same fit, so the value at the crossing is its level
                assert!((wave.fitted(cubic.time).unwrap() - 1.8 * fraction).abs() < 1e-12);
            }
            println!("{edge:?} {fraction}: cubic {:.4} ps, line {:.4} ps", cubic_worst / PS, line_worst / PS);
            assert!(cubic_worst < 0.05 * PS, "{edge:?} {fraction}: {cubic_worst:e}");
            assert!(line_worst > cubic_worst, "{edge:?} {fraction}: {line_worst:e} against {cubic_worst:e}");
        }
    }
}

#[test]
fn a_line_is_exact_on_a_fast_ramp_sampled_with_its_corners() {
    // a 10 ps slew ramps for 16.667 ps, and the solver's 10 ps steps land on both corners
    let (start, ramp) = (100.0 * PS, 10.0 * PS / 0.6);
    let mut time: Vec<f64> = (0..=300).map(|k| k as f64 * 10.0 * PS).collect();
    time.insert(12, start + ramp);
    let input: Vec<f64> = time.iter().map(|&t| (1.8 * (t - start) / ramp).clamp(0.0, 1.8)).collect();
    let input = Wave::new(&time, &input).unwrap();
    let exact = start + 0.5 * ramp;

    let line = input.line_crossing(0.9, Edge::Rise, 0.0).unwrap();
    assert_eq!(line.fit, Fit::Line);
    assert!((line.time - exact).abs() < 1e-6 * PS, "{:e}", line.time - exact);

    // its points at 90 ps and 116.667 ps lie off the ramp's line
    let cubic = input.crossing(0.9, Edge::Rise, 0.0).unwrap();
    assert_eq!(cubic.fit, Fit::Cubic);
    assert!((cubic.time - exact).abs() > 0.1 * PS, "{:e}", cubic.time - exact);

    // delay runs from the line's crossing; the output falls through 0.9 V at 1 ns
    let (_, output) = sampled(&[(0.0, 1.8), (0.5, 1.8), (1.5, 0.0), (3.0, 0.0)]);
    let output: Vec<f64> = time.iter().map(|&t| output[(t / (10.0 * PS)).round() as usize]).collect();
    let output = Wave::new(&time, &output).unwrap();
    let result = delay_and_transition(&input, Edge::Rise, &output, Edge::Fall, 1.8, &thresholds(1.0), 0.0, Some(2e-9)).unwrap();
    assert!((result.delay - (1e-9 - exact)).abs() < 1e-6 * PS, "{result:?}");
}

/// Six samples 10 ps apart from 3 ns of v(x) at x = 0..5 steps.
fn polynomial(v: impl Fn(f64) -> f64) -> (Vec<f64>, Vec<f64>) {
    (0..6).map(|k| (3e-9 + k as f64 * 10.0 * PS, v(k as f64))).unzip()
}

#[test]
fn quadratic_in_the_end_intervals_and_cubic_between() {
    let quadratic = |x: f64| 0.1 + 0.3 * x + 0.05 * x * x;
    let cubic = |x: f64| quadratic(x) + 0.01 * x * x * x;
    let fits = [Fit::Quadratic, Fit::Cubic, Fit::Cubic, Fit::Cubic, Fit::Quadratic];

    // either fit takes a quadratic exactly, wherever it lies
    let (time, value) = polynomial(quadratic);
    let wave = Wave::new(&time, &value).unwrap();
    for (interval, &fit) in fits.iter().enumerate() {
        let x = interval as f64 + 0.37;
        let crossing = wave.crossing(quadratic(x), Edge::Rise, 0.0).unwrap();
        assert_eq!(crossing.fit, fit, "interval {interval}");
        assert!((crossing.time - (3e-9 + x * 10.0 * PS)).abs() < 1e-6 * PS, "interval {interval}");
    }

    // a cubic is taken exactly from the second interval to the last but one, and not in the ends
    let (time, value) = polynomial(cubic);
    let wave = Wave::new(&time, &value).unwrap();
    for (interval, &fit) in fits.iter().enumerate() {
        let x = interval as f64 + 0.37;
        let crossing = wave.crossing(cubic(x), Edge::Rise, 0.0).unwrap();
        let error = (crossing.time - (3e-9 + x * 10.0 * PS)).abs();
        assert_eq!(crossing.fit, fit, "interval {interval}");
        assert_eq!(error < 1e-6 * PS, fit == Fit::Cubic, "interval {interval}: {error:e}");
        assert!(crossing.time > time[interval] && crossing.time < time[interval + 1]);
    }
}

#[test]
fn short_waveforms_take_fewer_points() {
    let wave = Wave::new(&[0.0, 10.0 * PS], &[1.8, 0.0]).unwrap();
    let crossing = wave.crossing(0.36, Edge::Fall, 0.0).unwrap();
    assert_eq!(crossing.fit, Fit::Line);
    assert!((crossing.time - 8.0 * PS).abs() < 1e-6 * PS);

    let wave = Wave::new(&[0.0, 10.0 * PS, 20.0 * PS], &[0.0, 1.0, 1.8]).unwrap();
    assert_eq!(wave.crossing(0.5, Edge::Rise, 0.0).unwrap().fit, Fit::Quadratic);
    assert_eq!(wave.crossing(1.5, Edge::Rise, 0.0).unwrap().fit, Fit::Quadratic);
}

#[test]
fn repeated_time_stamps() {
    // one solver point written twice leaves a cubic through distinct times
    let cubic = |x: f64| 0.1 + 0.3 * x + 0.05 * x * x + 0.01 * x * x * x;
    let (mut time, mut value) = polynomial(cubic);
    time.insert(2, time[2]);
    value.insert(2, value[2]);
    let wave = Wave::new(&time, &value).unwrap();
    for x in [1.37, 2.37] {
        let crossing = wave.crossing(cubic(x), Edge::Rise, 0.0).unwrap();
        assert_eq!(crossing.fit, Fit::Cubic);
        assert!((crossing.time - (3e-9 + x * 10.0 * PS)).abs() < 1e-6 * PS, "{x}");
    }

    // a jump at one time stamp crosses at that time
    let wave = Wave::new(&[0.0, 10.0 * PS, 10.0 * PS, 20.0 * PS], &[0.0, 0.0, 1.8, 1.8]).unwrap();
    assert_eq!(wave.crossing(0.9, Edge::Rise, 0.0).unwrap(), Crossing { time: 10.0 * PS, fit: Fit::Line });
    assert_eq!(wave.fitted(10.0 * PS).unwrap(), 0.0);
}

#[test]
fn first_crossing_at_or_after() {
    // two rising edges through 0.9 V, at 15 ps and 55 ps
    let (time, value) = sampled(&[(0.0, 0.0), (0.01, 0.0), (0.02, 1.8), (0.03, 1.8), (0.04, 0.0), (0.05, 0.0), (0.06, 1.8), (0.1, 1.8)]);
    let wave = Wave::new(&time, &value).unwrap();
    let first = wave.crossing(0.9, Edge::Rise, 0.0).unwrap().time;
    assert!((first - 15.0 * PS).abs() < 1e-3 * PS, "{first:e}");
    assert_eq!(wave.crossing(0.9, Edge::Rise, first).unwrap().time, first);
    let second = wave.crossing(0.9, Edge::Rise, first + 1e-3 * PS).unwrap().time;
    assert!((second - 55.0 * PS).abs() < 1e-3 * PS, "{second:e}");
    assert!(wave.crossing(0.9, Edge::Rise, second + 1e-3 * PS).is_err());

    let falling = wave.crossing(0.9, Edge::Fall, 0.0).unwrap().time;
    assert!((falling - 35.0 * PS).abs() < 1e-3 * PS, "{falling:e}");
    let between = wave.crossings(0.9, Edge::Rise, first, second).unwrap();
    assert_eq!(between.iter().map(|c| c.time).collect::<Vec<_>>(), vec![first, second]);
    assert_eq!(wave.crossings(0.9, Edge::Rise, first + 1e-3 * PS, second - 1e-3 * PS).unwrap(), vec![]);
}

#[test]
fn no_crossing_and_garbled_samples_fail() {
    let (time, value) = polynomial(|x| 0.1 + 0.3 * x);
    let wave = Wave::new(&time, &value).unwrap();
    let error = wave.crossing(1.8, Edge::Rise, 0.0).unwrap_err().to_string();
    assert!(error.contains("no rising crossing"), "{error}");
    assert!(wave.crossing(0.5, Edge::Fall, 0.0).is_err());
    assert!(wave.crossing(f64::NAN, Edge::Rise, 0.0).is_err());
    assert!(wave.crossings(0.5, Edge::Rise, f64::NAN, 1.0).is_err());

    // built past the checks of Wave::new, a garbled point beside the crossing still fails it
    let backwards = [time[0], time[1], time[3], time[2], time[4], time[5]];
    let wave = Wave { time: &backwards, value: &value };
    let error = wave.crossing(value[1] + 0.1, Edge::Rise, 0.0).unwrap_err().to_string();
    assert!(error.contains("does not increase"), "{error}");
    let mut holed = value.clone();
    holed[0] = f64::NAN;
    let wave = Wave { time: &time, value: &holed };
    let error = wave.crossing(value[1] + 0.1, Edge::Rise, 0.0).unwrap_err().to_string();
    assert!(error.contains("not finite"), "{error}");
    let error = wave.crossing(value[0] + 0.1, Edge::Rise, 0.0).unwrap_err().to_string();
    assert!(error.contains("no rising crossing"), "{error}");
}

#[test]
fn fitted_values() {
    let cubic = |x: f64| 0.1 + 0.3 * x + 0.05 * x * x + 0.01 * x * x * x;
    let (time, value) = polynomial(cubic);
    let wave = Wave::new(&time, &value).unwrap();
    assert_eq!(wave.fitted(time[0]).unwrap(), value[0]);
    assert_eq!(wave.fitted(time[5]).unwrap(), value[5]);
    assert!((wave.fitted(3e-9 + 2.5 * 10.0 * PS).unwrap() - cubic(2.5)).abs() < 1e-12);
    assert!((wave.at(3e-9 + 2.5 * 10.0 * PS).unwrap() - cubic(2.5)).abs() > 1e-3);
    assert!(wave.fitted(time[0] - 1e-3 * PS).is_err());
    assert!(wave.fitted(time[5] + 1e-3 * PS).is_err());
    assert!(wave.fitted(f64::NAN).is_err());
}
