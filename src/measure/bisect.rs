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
    if !low.is_finite() || !high.is_finite() || low >= high {
        bail!("bisection bracket {low:e} to {high:e} is not an increasing pair of finite offsets");
    }
    if !(limits.resolution > 0.0) || !limits.resolution.is_finite() {
        bail!("bisection resolution {:e} is not a positive finite width", limits.resolution);
    }

    let mut trials = 0;
    let mut trial = |offset: f64| -> Result<bool> {
        trials += 1;
        pass(offset).with_context(|| format!("trial at offset {offset:e}"))
    };
    let (mut low, mut high) = (low, high);

    // bracket
    if !trial(high)? {
        bail!("the trial never passes: it fails at the high end of the bracket, {high:e}");
    }
    if trial(low)? {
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
}
