use anyhow::{Context, Result, bail};

/// Count of halvings, and the width at which the search stops.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    pub halvings: usize,
    pub resolution: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub value: f64,
    pub failing: f64,
    pub trials: usize,
}

/// Smallest passing offset of a trial that fails below some threshold and passes above it. The
/// bracket is tried first, `high` and then `low`: a high end that fails or a low end that passes
/// ends the search, since the threshold then lies outside it.
pub fn bisect(low: f64, high: f64, limits: &Limits, pass: &mut dyn FnMut(f64) -> Result<bool>) -> Result<Found> {
    bisect_guessed(low, high, None, limits, pass)
}

/// The same search with a guessed bracket inside the first. After `high`, the guess's high end
/// and then its low end are tried, and the threshold is sought in the part of the bracket that
/// they leave, so a guess that misses the threshold narrows the bracket less but never loses it.
pub fn bisect_guessed(low: f64, high: f64, guess: Option<(f64, f64)>, limits: &Limits, pass: &mut dyn FnMut(f64) -> Result<bool>) -> Result<Found> {
    if !low.is_finite() || !high.is_finite() || low >= high {
        bail!("bisection bracket {low:e} to {high:e} is not an increasing pair of finite offsets");
    }
    if !(limits.resolution > 0.0) || !limits.resolution.is_finite() {
        bail!("bisection resolution {:e} is not a positive finite width", limits.resolution);
    }
    if let Some((guess_low, guess_high)) = guess {
        if !(low < guess_low && guess_low < guess_high && guess_high < high) {
            bail!("guessed bracket {guess_low:e} to {guess_high:e} does not lie inside {low:e} to {high:e}");
        }
    }

    let mut trials = 0;
    let mut trial = |offset: f64| -> Result<bool> {
        trials += 1;
        pass(offset).with_context(|| format!("trial at offset {offset:e}"))
    };
    let (mut low, mut high) = (low, high);

    // bracket, the guess first where there is one
    if !trial(high)? {
        bail!("the trial never passes: it fails at the high end of the bracket, {high:e}");
    }
    let mut low_tried = false;
    if let Some((guess_low, guess_high)) = guess {
        if trial(guess_high)? {
            high = guess_high;
            if trial(guess_low)? {
                high = guess_low;
            } else {
                low = guess_low;
                low_tried = true;
            }
        } else {
            low = guess_high;
            low_tried = true;
        }
    }
    if !low_tried && trial(low)? {
        bail!("the trial always passes: it passes at the low end of the bracket, {low:e}");
    }

    // halve until the width is at most the resolution
    let mut halved = 0;
    while high - low > limits.resolution {
        if halved == limits.halvings {
            bail!(
                "bisection reached its limit of {} halvings with {:e} left between {low:e} and {high:e}, above the resolution {:e}",
                limits.halvings,
                high - low,
                limits.resolution
            );
        }
        let middle = 0.5 * (low + high);
        if trial(middle)? {
            high = middle;
        } else {
            low = middle;
        }
        halved += 1;
    }

    Ok(Found { value: high, failing: low, trials })
}

#[cfg(test)]
mod tests {
    use super::*;

    // dyadic bracket and resolution keep every midpoint exact
    const RESOLUTION: f64 = 1.0 / 1024.0;

    fn limits(halvings: usize) -> Limits {
        Limits { halvings, resolution: RESOLUTION }
    }

    fn above(threshold: f64) -> impl FnMut(f64) -> Result<bool> {
        move |offset| Ok(offset >= threshold)
    }

    fn found_near(found: &Found, threshold: f64) {
        assert!(found.value >= threshold, "{found:?}");
        assert!(found.value - threshold <= RESOLUTION, "{found:?}");
        assert!(found.failing < threshold, "{found:?}");
        assert!(found.value - found.failing <= RESOLUTION, "{found:?}");
    }

    #[test]
    fn threshold_just_inside_the_bracket() {
        for threshold in [1e-6, 1.0 - 1e-6] {
            let found = bisect(0.0, 1.0, &limits(10), &mut above(threshold)).unwrap();
            found_near(&found, threshold);
        }
    }

    #[test]
    fn threshold_just_outside_the_bracket() {
        let error = bisect(0.0, 1.0, &limits(20), &mut above(1.0 + 1e-6)).unwrap_err();
        assert!(format!("{error:#}").contains("never passes"), "{error:#}");
        let error = bisect(0.0, 1.0, &limits(20), &mut above(-1e-6)).unwrap_err();
        assert!(format!("{error:#}").contains("always passes"), "{error:#}");
    }

    #[test]
    fn never_and_always_passing_fail() {
        let error = bisect(0.0, 1.0, &limits(20), &mut |_| Ok(false)).unwrap_err();
        assert!(format!("{error:#}").contains("never passes"), "{error:#}");

        let error = bisect(0.0, 1.0, &limits(20), &mut |_| Ok(true)).unwrap_err();
        assert!(format!("{error:#}").contains("always passes"), "{error:#}");
    }

    #[test]
    fn halving_limit_one_short_and_exact() {
        // width 1 reaches 1/1024 after exactly 10 halvings
        let error = bisect(0.0, 1.0, &limits(9), &mut above(0.3)).unwrap_err();
        assert!(format!("{error:#}").contains("limit of 9 halvings"), "{error:#}");

        let found = bisect(0.0, 1.0, &limits(10), &mut above(0.3)).unwrap();
        found_near(&found, 0.3);
        assert_eq!(found.value - found.failing, RESOLUTION);
    }

    #[test]
    fn error_from_a_trial_ends_the_search() {
        let mut trial = |offset: f64| if offset < 0.5 { Ok(false) } else { bail!("ngspice did not converge") };
        let error = bisect(0.0, 1.0, &limits(10), &mut trial).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("ngspice did not converge"), "{text}");
        assert!(text.contains("trial at offset 1e0"), "{text}");
    }

    #[test]
    fn trial_count() {
        // high, low and ten midpoints, high first
        let mut offsets = Vec::new();
        let mut counted = |offset: f64| {
            offsets.push(offset);
            Ok(offset >= 0.3)
        };
        let found = bisect(0.0, 1.0, &limits(10), &mut counted).unwrap();
        assert_eq!(found.trials, 12);
        assert_eq!(offsets.len(), 12);
        assert_eq!(offsets[..2], [1.0, 0.0]);
    }

    #[test]
    fn garbled_limits_fail() {
        let good = limits(10);
        assert!(bisect(1.0, 1.0, &good, &mut above(0.5)).is_err());
        assert!(bisect(1.0, 0.0, &good, &mut above(0.5)).is_err());
        assert!(bisect(f64::NAN, 1.0, &good, &mut above(0.5)).is_err());
        assert!(bisect(0.0, f64::INFINITY, &good, &mut above(0.5)).is_err());
        for resolution in [0.0, -1e-3, f64::NAN] {
            let garbled = Limits { resolution, ..good };
            assert!(bisect(0.0, 1.0, &garbled, &mut above(0.5)).is_err());
        }
    }
    #[test]
    fn a_right_guess_narrows_the_bracket() {
        // high, the guess's two ends, then halvings of a width of 1/8 down to 1/1024
        let mut offsets = Vec::new();
        let mut counted = |offset: f64| {
            offsets.push(offset);
            Ok(offset >= 0.3)
        };
        let found = bisect_guessed(0.0, 1.0, Some((0.25, 0.375)), &limits(24), &mut counted).unwrap();
        found_near(&found, 0.3);
        assert_eq!(offsets[..3], [1.0, 0.375, 0.25]);
        assert_eq!(found.trials, 3 + 7);
    }

    #[test]
    fn a_guess_that_misses_on_either_side_still_finds_the_threshold() {
        // the threshold above the guess, below it, and just past each of its ends
        for (threshold, guess) in [(0.8, (0.25, 0.375)), (0.1, (0.25, 0.375)), (0.375 + 1e-6, (0.25, 0.375)), (0.25 - 1e-6, (0.25, 0.375))] {
            let mut offsets = Vec::new();
            let mut counted = |offset: f64| {
                offsets.push(offset);
                Ok(offset >= threshold)
            };
            let found = bisect_guessed(0.0, 1.0, Some(guess), &limits(24), &mut counted).unwrap();
            found_near(&found, threshold);
            assert_eq!(offsets[0], 1.0, "the long offset comes first");
        }

        // below the guess the bracket's own low end must still fail
        let error = bisect_guessed(0.0, 1.0, Some((0.25, 0.375)), &limits(24), &mut above(-1e-6)).unwrap_err();
        assert!(format!("{error:#}").contains("always passes"), "{error:#}");
        let error = bisect_guessed(0.0, 1.0, Some((0.25, 0.375)), &limits(24), &mut above(1.0 + 1e-6)).unwrap_err();
        assert!(format!("{error:#}").contains("never passes"), "{error:#}");
    }

    #[test]
    fn a_guess_above_the_threshold_costs_two_trials_more_at_most() {
        // the guess passes at both ends, so the bracket's own low end is tried too: high, the
        // guess's two ends, low, then eight halvings of a width of 1/4 against ten of 1
        let guessed = bisect_guessed(0.0, 1.0, Some((0.25, 0.375)), &limits(24), &mut above(0.1)).unwrap();
        let plain = bisect(0.0, 1.0, &limits(24), &mut above(0.1)).unwrap();
        assert_eq!((guessed.trials, plain.trials), (4 + 8, 2 + 10));
    }

    #[test]
    fn a_guess_outside_the_bracket_fails() {
        for guess in [(0.0, 0.5), (0.5, 1.0), (0.6, 0.4), (-0.1, 0.5), (f64::NAN, 0.5)] {
            assert!(bisect_guessed(0.0, 1.0, Some(guess), &limits(24), &mut above(0.3)).is_err(), "{guess:?}");
        }
    }
}

