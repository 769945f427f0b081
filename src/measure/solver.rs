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

/// Factor by which a point's worst ratio falls for each halving of its step. Over the span from
/// 10 ps to the step at half the limit the convergence study (doc/monte_carlo.md) measured 1.66,
/// 2.48, about 2.6 and 3.0 to 5.4 at its six points. RATE is the second least, rounded down; the
/// point at 1.66 reaches the limit on its second move, and a least rate of 1.66 would cost dfrtp_4
/// 1.4 to 1.9 times as much.
pub const RATE: f64 = 2.4;

/// Finest step that a refined point may take, the finest of the convergence study.
pub const LEAST_STEP: f64 = 0.625e-12;

/// Moves of a point's step at most, after its first judgement.
pub const MOVES: usize = 2;

/// What a judged point does next.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Move {
    Stay,
    /// Rerun at this largest step, in seconds.
    To(f64),
    /// No move is left, or the least step is reached.
    Miss,
}

/// The step at which RATE predicts a point's worst ratio to fall to half the limit.
pub fn predicted_step(step: f64, worst: f64) -> Result<f64> {
    predicted_step_at(step, worst, RATE)
}

/// The same at a cell's own rate.
pub fn predicted_step_at(step: f64, worst: f64, rate: f64) -> Result<f64> {
    if !(rate > 1.0 && rate.is_finite()) {
        bail!("a rate of {rate} can't predict a step");
    }
    if !(step > 0.0 && step.is_finite()) {
        bail!("a step of {step:e} s can't be refined");
    }
    if !(worst > 0.0 && worst.is_finite()) {
        bail!("a worst ratio of {worst} can't predict a step");
    }
    let halvings = (worst / (LIMIT / 2.0)).ln() / rate.ln();
    Ok(step / 2f64.powf(halvings))
}

/// The next move of a point judged at `step` after `moves` moves, from the worst ratio of
/// either rule over every entry that it writes.
pub fn next_move(step: f64, worst: f64, moves: usize) -> Result<Move> {
    next_move_at(step, worst, moves, RATE)
}

/// The same at a cell's own rate.
pub fn next_move_at(step: f64, worst: f64, moves: usize, rate: f64) -> Result<Move> {
    if passes(worst) {
        return Ok(Move::Stay);
    }
    if moves >= MOVES || step <= LEAST_STEP {
        return Ok(Move::Miss);
    }
    Ok(Move::To(predicted_step_at(step, worst, rate)?.max(LEAST_STEP)))
}

/// Largest step of a point's nominal run: the sample step where that is finer than the nominal
/// deck's, so that the two move together there, and never coarser than the nominal deck's.
pub fn nominal_step(sample_step: f64) -> f64 {
    sample_step.min(NOMINAL_STEP)
}

/// What a transient at `step` counts against a run's budget, a transient at the nominal step
/// counting one.
pub fn weight(step: f64) -> f64 {
    NOMINAL_STEP / step
}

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
    fn a_cell_of_its_own_rate_moves_less_far() {
        // 0.45 is 9 times half the limit: two halvings at 3, 2.51 at 2.4
        assert!((predicted_step_at(10e-12, 0.45, 3.0).unwrap() - 2.5e-12).abs() < 1e-24);
        assert!((predicted_step(10e-12, 0.45).unwrap() - 10e-12 / 2f64.powf(9f64.ln() / 2.4f64.ln())).abs() < 1e-24);
        assert_eq!(next_move_at(10e-12, 0.45, 0, 3.0).unwrap(), Move::To(predicted_step_at(10e-12, 0.45, 3.0).unwrap()));
        assert_eq!(next_move_at(10e-12, 0.0999, 0, 3.0).unwrap(), Move::Stay);
        for rate in [1.0, 0.5, f64::NAN] {
            assert!(predicted_step_at(10e-12, 0.45, rate).is_err(), "{rate}");
        }
    }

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
    fn a_point_just_past_the_limit_moves_and_one_just_inside_stays() {
        assert_eq!(next_move(10e-12, 0.0999, 0).unwrap(), Move::Stay);
        let Move::To(step) = next_move(10e-12, 0.1001, 0).unwrap() else { panic!("a miss must move") };
        assert!(step < 10e-12 && step > LEAST_STEP);
    }

    #[test]
    fn the_predicted_step_brings_the_ratio_to_half_the_limit() {
        // RATE times the target needs one halving, RATE squared times it two
        let target = LIMIT / 2.0;
        assert!((predicted_step(10e-12, target * RATE).unwrap() - 5e-12).abs() < 1e-18);
        assert!((predicted_step(10e-12, target * RATE * RATE).unwrap() - 2.5e-12).abs() < 1e-18);
        for (step, worst) in [(0.0, 1.0), (f64::NAN, 1.0), (10e-12, 0.0), (10e-12, f64::INFINITY), (10e-12, f64::NAN)] {
            assert!(predicted_step(step, worst).is_err(), "{step:e} {worst}");
        }
    }

    #[test]
    fn moves_end_at_their_count_and_at_the_least_step() {
        assert!(matches!(next_move(10e-12, 3.8, MOVES - 1).unwrap(), Move::To(_)));
        assert_eq!(next_move(10e-12, 3.8, MOVES).unwrap(), Move::Miss);
        assert_eq!(next_move(LEAST_STEP, 0.2, 0).unwrap(), Move::Miss);
        assert_eq!(next_move(1e-12, 1e6, 0).unwrap(), Move::To(LEAST_STEP));
        assert!(next_move(10e-12, f64::NAN, 0).is_err());
    }

    #[test]
    fn a_sample_step_above_the_nominal_moves_alone() {
        // 40 ps at just past the limit stays above 10 ps, and the nominal run keeps 10 ps
        let Move::To(step) = next_move(40e-12, 0.11, 0).unwrap() else { panic!("a miss must move") };
        assert!(step > NOMINAL_STEP && step < 40e-12);
        assert_eq!(nominal_step(step), NOMINAL_STEP);
        assert_eq!(nominal_step(40e-12), NOMINAL_STEP);

        // below 10 ps the nominal run takes the same step, and it is never coarser than 10 ps
        let Move::To(step) = next_move(12e-12, 3.0, 0).unwrap() else { panic!("a miss must move") };
        assert!(step < NOMINAL_STEP);
        assert_eq!(nominal_step(step), step);
    }

    #[test]
    fn weights_count_a_nominal_transient_as_one() {
        assert_eq!(weight(NOMINAL_STEP), 1.0);
        assert_eq!(weight(2.5e-12), 4.0);
        assert_eq!(weight(40e-12), 0.25);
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
