use anyhow::{Result, bail};

/// Largest step of the nominal decks, and the least that a sample point takes.
pub const NOMINAL_STEP: f64 = 10e-12;

/// Most that a sample point's largest step may reach, whatever its transition.
pub const UPPER_STEP: f64 = 100e-12;

/// Share of a point's fastest output transition that sets its largest step, from the floor study
/// in doc/monte_carlo.md.
pub const FRACTION: f64 = 0.05;

/// Largest change over sigma that the solver floor and the centre rule allow.
pub const LIMIT: f64 = 0.1;

/// Largest step of a sample point whose measured output edges have the given nominal transitions
/// (20 to 80 percent over the derate, in seconds). The fastest edge sets it, because one transient
/// runs them all. Fast points keep the nominal deck's step exactly, so that the centre rule
/// compares decks at equal settings there.
pub fn largest_step(fraction: f64, transitions: &[f64]) -> Result<f64> {
    if !(fraction > 0.0 && fraction.is_finite()) {
        bail!("a step fraction of {fraction} is no fraction");
    }
    let Some(fastest) = transitions.iter().copied().reduce(f64::min) else {
        bail!("the point has no nominal transition to set its step");
    };
    if let Some(bad) = transitions.iter().find(|t| !(**t > 0.0 && t.is_finite())) {
        bail!("a nominal transition of {bad:e} s can't set a step");
    }
    Ok((fraction * fastest).clamp(NOMINAL_STEP, UPPER_STEP))
}

/// Change of a zero-mismatch value when its deck is rerun at half the step, over sigma.
pub fn floor_ratio(at_step: f64, at_half_step: f64, sigma: f64) -> Result<f64> {
    ratio(at_half_step - at_step, sigma, "half-step rerun")
}

/// Offset of a sample deck's zero-mismatch centre from the nominal table, over sigma.
pub fn centre_ratio(centre: f64, nominal: f64, sigma: f64) -> Result<f64> {
    ratio(centre - nominal, sigma, "centre")
}

fn ratio(change: f64, sigma: f64, what: &str) -> Result<f64> {
    if !change.is_finite() {
        bail!("the {what} gives no finite change");
    }
    if !(sigma > 0.0 && sigma.is_finite()) {
        bail!("a sigma of {sigma:e} s can't judge the {what}");
    }
    Ok(change.abs() / sigma)
}

/// A ratio passes strictly below LIMIT.
pub fn passes(ratio: f64) -> bool {
    ratio < LIMIT
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_follows_the_fastest_transition_between_its_bounds() {
        assert_eq!(largest_step(0.1, &[300e-12]).unwrap(), 30e-12);
        assert_eq!(largest_step(0.1, &[500e-12, 300e-12]).unwrap(), 30e-12);
        assert_eq!(largest_step(0.1, &[300e-12, 500e-12]).unwrap(), 30e-12);
        assert_eq!(largest_step(0.05, &[600e-12]).unwrap(), 30e-12);
    }

    #[test]
    fn step_is_clamped_just_past_each_bound() {
        let below = NOMINAL_STEP / FRACTION * (1.0 - 1e-6);
        assert_eq!(largest_step(FRACTION, &[below]).unwrap(), NOMINAL_STEP);
        let above = UPPER_STEP / FRACTION * (1.0 + 1e-6);
        assert_eq!(largest_step(FRACTION, &[above]).unwrap(), UPPER_STEP);

        // just inside both bounds
        let inside_low = NOMINAL_STEP / FRACTION * (1.0 + 1e-6);
        assert!(largest_step(FRACTION, &[inside_low]).unwrap() > NOMINAL_STEP);
        let inside_high = UPPER_STEP / FRACTION * (1.0 - 1e-6);
        assert!(largest_step(FRACTION, &[inside_high]).unwrap() < UPPER_STEP);
    }

    #[test]
    fn a_point_without_a_transition_fails() {
        assert!(largest_step(FRACTION, &[]).is_err());
        for bad in [f64::NAN, f64::INFINITY, 0.0, -30e-12] {
            assert!(largest_step(FRACTION, &[300e-12, bad]).is_err(), "{bad}");
        }
        for fraction in [0.0, -0.1, f64::NAN] {
            assert!(largest_step(fraction, &[300e-12]).is_err(), "{fraction}");
        }
    }

    #[test]
    fn ratios_just_past_the_limit_fail() {
        let sigma = 2e-12;
        assert!(passes(floor_ratio(50e-12, 50e-12 + 0.0999 * sigma, sigma).unwrap()));
        assert!(!passes(floor_ratio(50e-12, 50e-12 + 0.1001 * sigma, sigma).unwrap()));
        assert!(!passes(floor_ratio(50e-12, 50e-12 - 0.1001 * sigma, sigma).unwrap()));
        assert!(passes(centre_ratio(50e-12, 50e-12 - 0.0999 * sigma, sigma).unwrap()));
        assert!(!passes(centre_ratio(50e-12 + 0.1001 * sigma, 50e-12, sigma).unwrap()));
    }

    #[test]
    fn garbled_ratios_fail() {
        assert!(floor_ratio(f64::NAN, 1e-12, 1e-12).is_err());
        assert!(centre_ratio(1e-12, f64::INFINITY, 1e-12).is_err());
        for sigma in [0.0, -1e-12, f64::NAN] {
            assert!(centre_ratio(1e-12, 1e-12, sigma).is_err(), "{sigma}");
        }
    }
}
