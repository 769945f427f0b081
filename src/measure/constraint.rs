use anyhow::{Result, bail};

use crate::measure::{Edge, Thresholds, Wave};

/// Share of the long-offset delay that a trial may add.
pub const PUSH_OUT: f64 = 0.1;

/// Share of the swing around a rail.
pub const BAND: f64 = 0.1;

/// Flip-flop setup, hold, recovery and pulse width. The output crosses its threshold in
/// direction `edge` after `clock_time` and then stays within BAND of the new rail, from its
/// first time in that band through `until`. Returns the clock to output delay, or None when
/// the level was not captured.
pub fn capture(output: &Wave, edge: Edge, vdd: f64, thresholds: &Thresholds, clock_time: f64, until: f64) -> Result<Option<f64>> {
    check_window(output, vdd, clock_time, until)?;
    let Some((crossing, band)) = settle(output, edge, vdd, thresholds, clock_time, until)? else { return Ok(None) };
    if !holds(output, rail(edge, vdd), vdd, band, until, false)? {
        return Ok(None);
    }
    Ok(Some(crossing - clock_time))
}

/// True when a delay is pushed out by more than PUSH_OUT of the reference (long-offset) delay.
pub fn pushed_out(delay: f64, reference: f64) -> bool {
    // a reference that is not a positive finite delay can't judge a trial, so it fails every one
    if !(reference > 0.0) || !reference.is_finite() {
        return true;
    }
    !(delay - reference <= PUSH_OUT * reference)
}

/// Removal, latch hold and trials whose right result is a quiet output: every sample in
/// [from, until], and the fitted values at both ends, lie within BAND of the rail `level`.
pub fn quiet(output: &Wave, level: bool, vdd: f64, from: f64, until: f64) -> Result<bool> {
    check_window(output, vdd, from, until)?;
    let rail = if level { vdd } else { 0.0 };
    holds(output, rail, vdd, from, until, true)
}

/// An output held at a rail while an input toggles, from its lowest and highest level over the
/// window: it never crosses the library's output threshold away from its rail, so it makes no
/// transition that Liberty would count. A fast input edge couples through the gate to drain
/// capacitance into a held output (nand2_1's Y dips 0.19 V, 10.4 percent of the swing, when A
/// falls in 10 ps with B low, and rises 0.2 V past VDD when A rises); that charge is the input's
/// own internal energy.
pub fn held(low: f64, high: f64, vdd: f64, thresholds: &Thresholds) -> Result<bool> {
    if !(low.is_finite() && high.is_finite() && low <= high && vdd > 0.0) {
        bail!("an output span of {low} to {high} V is no span");
    }
    Ok(low > thresholds.output_fall / 100.0 * vdd || high < thresholds.output_rise / 100.0 * vdd)
}

/// Latch setup. Q follows D while the latch is open, so the output may cross its threshold
/// before the closing edge. It must hold within BAND of the new rail from the later of its
/// first time in that band and `closing_time`, through `until`. Returns the D to Q delay
/// from `data_time`, or None when the level is not held.
pub fn latch_setup(
    output: &Wave,
    edge: Edge,
    vdd: f64,
    thresholds: &Thresholds,
    data_time: f64,
    closing_time: f64,
    until: f64,
) -> Result<Option<f64>> {
    check_window(output, vdd, data_time, until)?;
    check_window(output, vdd, closing_time, until)?;
    let Some((crossing, band)) = settle(output, edge, vdd, thresholds, data_time, until)? else { return Ok(None) };
    let from = band.max(closing_time);
    if !holds(output, rail(edge, vdd), vdd, from, until, from > band)? {
        return Ok(None);
    }
    Ok(Some(crossing - data_time))
}

/// The candidate with the larger value. Fails on an empty list or a value that is not finite.
pub fn largest(candidates: &[(String, f64)]) -> Result<&(String, f64)> {
    let Some(mut best) = candidates.first() else { bail!("no candidate was measured") };
    for candidate in candidates {
        if !candidate.1.is_finite() {
            bail!("{} has no finite value", candidate.0);
        }
        if candidate.1 > best.1 {
            best = candidate;
        }
    }
    Ok(best)
}

fn rail(edge: Edge, vdd: f64) -> f64 {
    match edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    }
}

fn band_edges(rail: f64, vdd: f64) -> (f64, f64) {
    (rail - BAND * vdd, rail + BAND * vdd)
}

fn check_window(output: &Wave, vdd: f64, from: f64, until: f64) -> Result<()> {
    if !(vdd > 0.0) || !vdd.is_finite() {
        bail!("supply {vdd} V is not a positive voltage");
    }
    let (first, last) = (output.time[0], output.time[output.time.len() - 1]);
    if !(from >= first && until <= last && from < until) {
        bail!("window {from:e} to {until:e} s is empty or lies outside the waveform ({first:e} to {last:e} s)");
    }
    Ok(())
}

/// The output's threshold crossing and its entry into the band of the new rail, both after
/// `after` and no later than `until`.
fn settle(output: &Wave, edge: Edge, vdd: f64, thresholds: &Thresholds, after: f64, until: f64) -> Result<Option<(f64, f64)>> {
    let percent = match edge {
        Edge::Rise => thresholds.output_rise,
        Edge::Fall => thresholds.output_fall,
    };
    if !(percent > 0.0 && percent < 100.0) {
        bail!("output threshold of {percent} percent is not inside the swing");
    }
    let threshold = vdd * percent / 100.0;
    let (lower, upper) = band_edges(rail(edge, vdd), vdd);
    let entry = match edge {
        Edge::Rise => lower,
        Edge::Fall => upper,
    };

    let Some(first) = output.crossings(threshold, edge, after, until)?.first().map(|c| c.time) else { return Ok(None) };
    let Some(band) = output.crossings(entry, edge, first, until)?.first().map(|c| c.time) else { return Ok(None) };

    // a glitch that crosses and falls back before the real edge would shorten the delay,
    // so we take the last crossing before the band
    let crossing = output.crossings(threshold, edge, first, band)?.last().map_or(first, |c| c.time);
    Ok(Some((crossing, band)))
}

/// Every sample in [from, until] and the fitted values at both ends lie within BAND of `rail`.
/// The start is left out when it is the band entry itself, because the fitted value there sits
/// on the edge of the band and rounding can put it a hair outside.
fn holds(output: &Wave, rail: f64, vdd: f64, from: f64, until: f64, check_start: bool) -> Result<bool> {
    let (lower, upper) = band_edges(rail, vdd);
    let inside = |v: f64| v >= lower && v <= upper;
    if (check_start && !inside(output.fitted(from)?)) || !inside(output.fitted(until)?) {
        return Ok(false);
    }
    let samples = output.time.iter().zip(output.value);
    Ok(samples.filter(|(t, _)| **t >= from && **t <= until).all(|(_, v)| inside(*v)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_held_output_never_crosses_the_output_threshold() {
        let vdd = 1.8;
        let thresholds = thresholds(1.0);
        let (rise, fall) = (thresholds.output_rise / 100.0 * vdd, thresholds.output_fall / 100.0 * vdd);
        assert!(held(1.612, 1.996, vdd, &thresholds).unwrap());
        assert!(held(-0.2, 0.19, vdd, &thresholds).unwrap());
        assert!(held(fall + 1e-9, vdd, vdd, &thresholds).unwrap());
        assert!(!held(fall - 1e-9, vdd, vdd, &thresholds).unwrap());
        assert!(held(0.0, rise - 1e-9, vdd, &thresholds).unwrap());
        assert!(!held(0.0, rise + 1e-9, vdd, &thresholds).unwrap());
        assert!(!held(0.0, vdd, vdd, &thresholds).unwrap());
        for (low, high) in [(f64::NAN, 1.8), (1.8, f64::INFINITY), (1.8, 1.7)] {
            assert!(held(low, high, vdd, &thresholds).is_err(), "{low} {high}");
        }
    }

    use crate::measure::tests::thresholds;

    const VDD: f64 = 1.8;

    fn pwl(corners: &[(f64, f64)]) -> (Vec<f64>, Vec<f64>) {
        crate::measure::tests::sampled(corners)
    }

    // Q rises from 1.2 to 1.6 ns and crosses 0.9 V at 1.4 ns, 0.4 ns after a clock at 1 ns
    fn rising(shift: f64) -> (Vec<f64>, Vec<f64>) {
        pwl(&[(0.0, 0.0), (1.2 + shift, 0.0), (1.6 + shift, VDD), (5.0, VDD)])
    }

    fn capture_ns(corners: &(Vec<f64>, Vec<f64>), edge: Edge, clock: f64) -> Option<f64> {
        let output = Wave::new(&corners.0, &corners.1).unwrap();
        capture(&output, edge, VDD, &thresholds(1.0), clock * 1e-9, 5e-9).unwrap().map(|d| d * 1e9)
    }

    #[test]
    fn clean_capture_and_its_delay() {
        let delay = capture_ns(&rising(0.0), Edge::Rise, 1.0).unwrap();
        assert!((delay - 0.4).abs() < 1e-9, "{delay}");

        let falling = pwl(&[(0.0, VDD), (1.3, VDD), (1.5, 0.0), (5.0, 0.0)]);
        let delay = capture_ns(&falling, Edge::Fall, 1.0).unwrap();
        assert!((delay - 0.4).abs() < 1e-9, "{delay}");
        assert_eq!(capture_ns(&falling, Edge::Rise, 1.0), None);
    }

    #[test]
    fn push_out_just_over_and_under() {
        let reference = capture_ns(&rising(0.0), Edge::Rise, 1.0).unwrap();

        // 10 percent of 0.4 ns is 40 ps
        let over = capture_ns(&rising(0.041), Edge::Rise, 1.0).unwrap();
        let under = capture_ns(&rising(0.039), Edge::Rise, 1.0).unwrap();
        assert!(pushed_out(over, reference), "{over} against {reference}");
        assert!(!pushed_out(under, reference), "{under} against {reference}");
        assert!(!pushed_out(reference, reference));

        assert!(pushed_out(f64::NAN, reference));
        assert!(pushed_out(under, f64::NAN));
        assert!(pushed_out(under, 0.0));
        assert!(pushed_out(under, f64::INFINITY));
    }

    #[test]
    fn hold_failure_returns_to_the_old_level() {
        // crosses 0.9 V and falls back before the band
        let partial = pwl(&[(0.0, 0.0), (1.2, 0.0), (1.5, 1.2), (1.9, 0.0), (5.0, 0.0)]);
        assert_eq!(capture_ns(&partial, Edge::Rise, 1.0), None);

        // reaches the band and leaves it
        let leaves = pwl(&[(0.0, 0.0), (1.2, 0.0), (1.6, VDD), (1.8, VDD), (2.2, 0.0), (5.0, 0.0)]);
        assert_eq!(capture_ns(&leaves, Edge::Rise, 1.0), None);
    }

    #[test]
    fn output_already_at_the_new_level() {
        let high = pwl(&[(0.0, VDD), (5.0, VDD)]);
        assert_eq!(capture_ns(&high, Edge::Rise, 1.0), None);
    }

    #[test]
    fn glitch_before_the_edge_does_not_shorten_the_delay() {
        // up to 1.0 V at 1.3 ns, back to 0.5 V at 1.4 ns, then to the rail at 1.8 ns
        let glitch = pwl(&[(0.0, 0.0), (1.2, 0.0), (1.3, 1.0), (1.4, 0.5), (1.8, VDD), (5.0, VDD)]);
        let delay = capture_ns(&glitch, Edge::Rise, 1.0).unwrap();
        let expected = 1.4 + 0.4 * 0.4 / 1.3 - 1.0;
        assert!((delay - expected).abs() < 1e-9, "{delay} against {expected}");
    }

    #[test]
    fn removal_without_an_output_edge() {
        let (time, value) = pwl(&[(0.0, 0.0), (1.0, 0.02), (1.1, 0.0), (5.0, 0.0)]);
        let output = Wave::new(&time, &value).unwrap();
        assert!(quiet(&output, false, VDD, 1e-9, 5e-9).unwrap());
        assert!(!quiet(&output, true, VDD, 1e-9, 5e-9).unwrap());
        assert_eq!(capture(&output, Edge::Rise, VDD, &thresholds(1.0), 1e-9, 5e-9).unwrap(), None);
    }

    #[test]
    fn quiet_glitch_past_and_inside_the_band() {
        // the band is 0.18 V and its edge counts as inside
        for (peak, passes) in [(0.181, false), (0.179, true), (BAND * VDD, true)] {
            let (time, value) = pwl(&[(0.0, 0.0), (2.99, 0.0), (3.0, peak), (3.01, 0.0), (5.0, 0.0)]);
            let output = Wave::new(&time, &value).unwrap();
            assert_eq!(quiet(&output, false, VDD, 1e-9, 5e-9).unwrap(), passes, "peak {peak}");

            let value: Vec<f64> = value.iter().map(|v| VDD - v).collect();
            let output = Wave::new(&time, &value).unwrap();
            assert_eq!(quiet(&output, true, VDD, 1e-9, 5e-9).unwrap(), passes, "dip {peak}");
        }
    }

    #[test]
    fn quiet_judges_the_interpolated_end() {
        // no sample inside the window leaves the band, but the output is at 0.9 V at 4.5 ns
        let (time, value) = pwl(&[(0.0, 0.0), (4.0, 0.0), (5.0, VDD)]);
        let output = Wave::new(&time, &value).unwrap();
        assert!(quiet(&output, false, VDD, 1e-9, 4e-9).unwrap());
        assert!(!quiet(&output, false, VDD, 1e-9, 4.5e-9).unwrap());
    }

    #[test]
    fn latch_q_switches_before_the_closing_edge() {
        // D crosses at 1 ns, Q crosses 0.9 V at 1.3 ns, the latch closes at 2 ns
        let (time, value) = pwl(&[(0.0, 0.0), (1.1, 0.0), (1.5, VDD), (5.0, VDD)]);
        let output = Wave::new(&time, &value).unwrap();
        let delay = latch_setup(&output, Edge::Rise, VDD, &thresholds(1.0), 1e-9, 2e-9, 5e-9).unwrap().unwrap();
        assert!((delay - 0.3e-9).abs() < 1e-18, "{delay}");

        // a flip-flop rule from the closing edge sees no edge at all
        assert_eq!(capture(&output, Edge::Rise, VDD, &thresholds(1.0), 2e-9, 5e-9).unwrap(), None);
    }

    #[test]
    fn latch_q_falls_back_after_the_closing_edge() {
        let (time, value) = pwl(&[(0.0, 0.0), (1.1, 0.0), (1.5, VDD), (2.1, VDD), (2.5, 0.0), (5.0, 0.0)]);
        let output = Wave::new(&time, &value).unwrap();
        let result = latch_setup(&output, Edge::Rise, VDD, &thresholds(1.0), 1e-9, 2e-9, 5e-9).unwrap();
        assert_eq!(result, None);

        // the same Q read up to 2.05 ns, before it falls, still holds
        let result = latch_setup(&output, Edge::Rise, VDD, &thresholds(1.0), 1e-9, 2e-9, 2.05e-9).unwrap();
        assert!(result.is_some());
    }

    #[test]
    fn latch_band_before_closing_may_wander() {
        // Q dips out of the band while the latch is open and is back before it closes
        let (time, value) = pwl(&[(0.0, 0.0), (1.1, 0.0), (1.5, VDD), (1.6, 1.4), (1.7, VDD), (5.0, VDD)]);
        let output = Wave::new(&time, &value).unwrap();
        let result = latch_setup(&output, Edge::Rise, VDD, &thresholds(1.0), 1e-9, 2e-9, 5e-9).unwrap();
        assert!(result.is_some());
        assert_eq!(capture(&output, Edge::Rise, VDD, &thresholds(1.0), 1e-9, 5e-9).unwrap(), None);
    }

    #[test]
    fn largest_in_both_orders_and_ties() {
        let a = vec![("fall".to_string(), 0.21), ("rise".to_string(), 0.25)];
        let b = vec![a[1].clone(), a[0].clone()];
        assert_eq!(largest(&a).unwrap().0, "rise");
        assert_eq!(largest(&b).unwrap().0, "rise");

        let tie = vec![("fall".to_string(), 0.25), ("rise".to_string(), 0.25)];
        assert_eq!(largest(&tie).unwrap(), &tie[0]);

        assert!(largest(&[]).is_err());
        assert!(largest(&[("rise".to_string(), f64::NAN)]).is_err());
        assert!(largest(&[("fall".to_string(), 0.2), ("rise".to_string(), f64::NAN)]).is_err());
        assert!(largest(&[("fall".to_string(), f64::NEG_INFINITY), ("rise".to_string(), 0.2)]).is_err());
    }

    #[test]
    fn garbled_windows_fail() {
        let (time, value) = rising(0.0);
        let output = Wave::new(&time, &value).unwrap();
        let t = thresholds(1.0);

        // empty, reversed, before the start, past the end
        for (from, until) in [(2e-9, 2e-9), (3e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 6e-9)] {
            assert!(capture(&output, Edge::Rise, VDD, &t, from, until).is_err(), "{from} {until}");
            assert!(quiet(&output, true, VDD, from, until).is_err(), "{from} {until}");
            assert!(latch_setup(&output, Edge::Rise, VDD, &t, from, from.min(until), until).is_err(), "{from} {until}");
        }

        // a closing edge at or after the end of the window
        assert!(latch_setup(&output, Edge::Rise, VDD, &t, 1e-9, 5e-9, 5e-9).is_err());
        assert!(latch_setup(&output, Edge::Rise, VDD, &t, 1e-9, 6e-9, 5e-9).is_err());

        for vdd in [0.0, -1.8, f64::NAN] {
            assert!(capture(&output, Edge::Rise, vdd, &t, 1e-9, 5e-9).is_err());
            assert!(quiet(&output, false, vdd, 1e-9, 5e-9).is_err());
        }

        for percent in [0.0, 100.0, f64::NAN] {
            let odd = Thresholds { output_rise: percent, ..t };
            assert!(capture(&output, Edge::Rise, VDD, &odd, 1e-9, 5e-9).is_err());
        }
    }
}
