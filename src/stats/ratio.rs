use anyhow::{Context, Result, bail};

use super::sample::{bisect, ln_gamma, mean, standard_deviation, within};

/// Chance that a clean table passes every comparison of one check.
pub const FAMILY_CONFIDENCE: f64 = 0.95;

// iteration limits of the quantile bracket and the continued fraction
const DOUBLINGS: usize = 64;
const FRACTION_TERMS: usize = 10_000;

const WEIGHT_TOLERANCE: f64 = 1e-9;

fn positive(value: f64, what: &str) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{what} is {value}, not a finite positive value");
    }
    Ok(())
}

fn open_unit(probability: f64) -> Result<()> {
    if !(probability > 0.0 && probability < 1.0) {
        bail!("probability {probability} lies outside 0 to 1");
    }
    Ok(())
}

pub fn f_cdf(x: f64, d1: f64, d2: f64) -> Result<f64> {
    if !x.is_finite() {
        bail!("no F distribution at {x}");
    }
    positive(d1, "the first freedom")?;
    positive(d2, "the second freedom")?;
    f_cumulative(x, d1, d2, ln_beta(d1 / 2.0, d2 / 2.0))
}

pub fn f_quantile(probability: f64, d1: f64, d2: f64) -> Result<f64> {
    open_unit(probability)?;
    positive(d1, "the first freedom")?;
    positive(d2, "the second freedom")?;
    let ln_beta = ln_beta(d1 / 2.0, d2 / 2.0);
    let cumulative = |x: f64| f_cumulative(x, d1, d2, ln_beta);

    let mut high = 1.0;
    let mut doublings = 0;
    while cumulative(high)? < probability {
        doublings += 1;
        if doublings > DOUBLINGS {
            bail!("no F quantile {probability} at {d1} and {d2} degrees of freedom");
        }
        high *= 2.0;
    }
    let low = if doublings == 0 { 0.0 } else { high / 2.0 };
    bisect(low, high, probability, cumulative)
}

fn f_cumulative(x: f64, d1: f64, d2: f64, ln_beta: f64) -> Result<f64> {
    if x <= 0.0 {
        return Ok(0.0);
    }
    let ratio = d2 / (d1 * x);
    regularised_beta(d1 / 2.0, d2 / 2.0, 1.0 / (1.0 + ratio), ratio / (1.0 + ratio), ln_beta)
}

// the Lanczos sum holds from one half up, so smaller arguments go through Gamma(x + 1) / x
fn ln_beta(a: f64, b: f64) -> f64 {
    let ln_gamma_positive = |x: f64| if x < 0.5 { ln_gamma(x + 1.0) - x.ln() } else { ln_gamma(x) };
    ln_gamma_positive(a) + ln_gamma_positive(b) - ln_gamma_positive(a + b)
}

/// Regularised incomplete beta function I_x(a, b), with 1 - x passed in whole to keep its digits.
fn regularised_beta(a: f64, b: f64, x: f64, complement: f64, ln_beta: f64) -> Result<f64> {
    if x <= 0.0 {
        return Ok(0.0);
    }
    if complement <= 0.0 {
        return Ok(1.0);
    }
    let front = (a * x.ln() + b * complement.ln() - ln_beta).exp();

    // the fraction converges fast only below the mean, so the upper side takes 1 - I_(1-x)(b, a)
    if x > (a + 1.0) / (a + b + 2.0) { Ok(1.0 - front * beta_fraction(b, a, complement)? / b) } else { Ok(front * beta_fraction(a, b, x)? / a) }
}

// 1 / (1 + d1 / (1 + d2 / (1 + ...))) by Lentz's method
fn beta_fraction(a: f64, b: f64, x: f64) -> Result<f64> {
    let tiny = f64::MIN_POSITIVE / f64::EPSILON;
    let guard = |value: f64| if value.abs() < tiny { tiny } else { value };
    let (mut denominator, mut c, mut d) = (1.0, 1.0, 0.0);
    for n in 1..=FRACTION_TERMS {
        let m = (n / 2) as f64;
        let numerator = if n % 2 == 0 { m * (b - m) * x / ((a + 2.0 * m - 1.0) * (a + 2.0 * m)) } else { -(a + m) * (a + b + m) * x / ((a + 2.0 * m) * (a + 2.0 * m + 1.0)) };
        d = 1.0 / guard(1.0 + numerator * d);
        c = guard(1.0 + numerator / c);
        denominator *= c * d;
        if (c * d - 1.0).abs() <= f64::EPSILON {
            return Ok(1.0 / denominator);
        }
    }
    bail!("the incomplete beta function did not converge at a = {a}, b = {b}, x = {x}")
}

/// Shape of one side's semi-variance estimate, pooled over sample sets (each set its values and
/// centre): the relative variance Var(y) / E(y)^2 of y = 2 d^2 on the side and 0 off it, from the
/// second and fourth moments of the deviations d. A normal distribution gives 5, so an estimate
/// over N samples carries 2 N / 5 freedoms. Each set's ratio runs low in short sets, so the sum
/// is divided by the share that a set of N loses to its own mean, which leaves the shape a few
/// percent high at 50 samples.
///
/// The sets of one table share their draws, so pooling them averages the operating points and
/// not the draws. A set that happens to hold no tail sample gives a low shape and a low sigma
/// together, so the check takes the larger of the table's and the fresh run's shapes for both.
pub fn semi_shape(sets: &[(&[f64], f64)], below: bool) -> Result<f64> {
    if sets.is_empty() {
        bail!("no sample sets to take a shape from");
    }
    let side = if below { "below" } else { "above" };
    let (mut ratios, mut kept) = (0.0, 0.0);
    for (index, (values, centre)) in sets.iter().enumerate() {
        if values.len() < 2 {
            bail!("set {index}: a semi-variance needs at least 2 samples, not {}", values.len());
        }
        if !centre.is_finite() {
            bail!("set {index}: the centre is {centre}");
        }
        if let Some(bad) = values.iter().position(|value| !value.is_finite()) {
            bail!("set {index}: sample {bad} holds {}", values[bad]);
        }
        let terms: Vec<f64> = values
            .iter()
            .map(|value| value - centre)
            .map(|d| if (below && d < 0.0) || (!below && d > 0.0) { 2.0 * d * d } else { 0.0 })
            .collect();
        let average = mean(&terms)?;
        if average == 0.0 {
            bail!("set {index}: no sample lies {side} the centre {centre}");
        }
        let ratio = (standard_deviation(&terms)? / average).powi(2);
        ratios += ratio;
        kept += 1.0 - ratio / values.len() as f64;
    }
    if !(kept > 0.0) {
        bail!("the sets are too short to take a shape from");
    }
    Ok(ratios / kept)
}

/// Freedoms of a semi-variance over `samples` values of a distribution of this shape.
pub fn shape_freedom(shape: f64, samples: usize) -> Result<f64> {
    positive(shape, "the shape")?;
    if samples < 2 {
        bail!("a semi-variance needs at least 2 samples, not {samples}");
    }
    Ok(2.0 * samples as f64 / shape)
}

/// Degrees of freedom of sum w_i sigma_i over estimates from the same draws. A table's grid
/// points are sampled with the same seeds, so their errors move together, and we take them as
/// fully correlated: the standard errors sigma_i / sqrt(2 nu_i) add, and interpolation gains no
/// freedoms.
pub fn interpolated_freedom(weights: &[f64], sigmas: &[f64], freedoms: &[f64]) -> Result<f64> {
    if weights.is_empty() || weights.len() != sigmas.len() || weights.len() != freedoms.len() {
        bail!("{} weights, {} sigmas and {} freedoms", weights.len(), sigmas.len(), freedoms.len());
    }
    if let Some(bad) = weights.iter().find(|weight| !(weight.is_finite() && **weight >= 0.0)) {
        bail!("weight {bad} is not finite and non-negative");
    }
    let total: f64 = weights.iter().sum();
    if (total - 1.0).abs() > WEIGHT_TOLERANCE {
        bail!("the weights sum to {total}, not 1");
    }

    let (mut sum, mut error) = (0.0, 0.0);
    for ((weight, sigma), freedom) in weights.iter().zip(sigmas).zip(freedoms) {
        positive(*sigma, "a sigma")?;
        positive(*freedom, "a freedom")?;
        sum += weight * sigma;
        error += weight * sigma / freedom.sqrt();
    }
    Ok((sum / error).powi(2))
}

/// Two-sided interval of sigma_a / sigma_b for two independent estimates of one sigma.
pub fn sigma_ratio_interval(freedom_a: f64, freedom_b: f64, alpha: f64) -> Result<(f64, f64)> {
    open_unit(alpha)?;
    let low = f_quantile(alpha / 2.0, freedom_a, freedom_b)?;
    let high = f_quantile(1.0 - alpha / 2.0, freedom_a, freedom_b)?;
    Ok((low.sqrt(), high.sqrt()))
}

pub fn largest(values: &[f64]) -> Result<f64> {
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        bail!("the values hold {bad}");
    }
    values.iter().copied().reduce(f64::max).context("no values to take the largest of")
}

/// A table sigma and a fresh estimate of it at the same point, each with its freedom.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Compared {
    pub table: f64,
    pub table_freedom: f64,
    pub fresh: f64,
    pub fresh_freedom: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PointVerdict {
    pub interval: (f64, f64),
    /// Table over fresh.
    pub ratio: f64,
    pub error: f64,
    /// The class's figure, which the error is held to.
    pub figure: f64,
    pub ratio_pass: bool,
    pub absolute_pass: bool,
}

impl PointVerdict {
    pub fn pass(&self) -> bool {
        self.ratio_pass && self.absolute_pass
    }

    /// The larger of error / figure and |ratio - 1| over the distance from 1 to the interval's
    /// end on the ratio's side; above 1 is a miss.
    pub fn error_to_bound(&self) -> f64 {
        let (low, high) = self.interval;
        let ratio_part = if self.ratio >= 1.0 { (self.ratio - 1.0) / (high - 1.0) } else { (1.0 - self.ratio) / (1.0 - low) };
        ratio_part.max(self.error / self.figure)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct ClassVerdict {
    /// Largest relative half-width of the class's intervals.
    pub half_width: f64,
    pub largest_fresh: f64,
    pub figure: f64,
    pub points: Vec<PointVerdict>,
}

impl ClassVerdict {
    pub fn pass(&self) -> bool {
        self.points.iter().all(PointVerdict::pass)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Judgement {
    pub family_confidence: f64,
    pub comparisons: usize,
    /// Miss rate allowed to each comparison.
    pub alpha: f64,
    pub classes: Vec<ClassVerdict>,
}

impl Judgement {
    pub fn pass(&self) -> bool {
        self.classes.iter().all(ClassVerdict::pass)
    }
}

/// Judges every point of every class at a Bonferroni share of the family's miss rate.
pub fn judge(classes: &[Vec<Compared>], family_confidence: f64) -> Result<Judgement> {
    open_unit(family_confidence).context("family confidence")?;
    if classes.is_empty() {
        bail!("no classes to judge");
    }
    if let Some(index) = classes.iter().position(Vec::is_empty) {
        bail!("class {index} holds no points");
    }
    let comparisons: usize = classes.iter().map(Vec::len).sum();
    let alpha = (1.0 - family_confidence) / comparisons as f64;

    let mut verdicts = Vec::new();
    for (index, class) in classes.iter().enumerate() {
        verdicts.push(judge_class(class, alpha).with_context(|| format!("class {index}"))?);
    }
    Ok(Judgement { family_confidence, comparisons, alpha, classes: verdicts })
}

fn judge_class(class: &[Compared], alpha: f64) -> Result<ClassVerdict> {
    let mut intervals = Vec::new();
    for (index, point) in class.iter().enumerate() {
        for (value, what) in [(point.table, "table sigma"), (point.table_freedom, "table freedom"), (point.fresh, "fresh sigma"), (point.fresh_freedom, "fresh freedom")] {
            positive(value, &format!("point {index}: the {what}"))?;
        }
        let interval = sigma_ratio_interval(point.table_freedom, point.fresh_freedom, alpha).with_context(|| format!("point {index}"))?;

        // Refuse an interval that leaves out 1: the freedoms are then too small for any verdict,
        // and the half-width and error_to_bound both measure from 1.
        if !(interval.0 < 1.0 && interval.1 > 1.0) {
            bail!("point {index}: freedoms {} and {} give the interval {interval:?}, which leaves out 1", point.table_freedom, point.fresh_freedom);
        }
        intervals.push(interval);
    }

    let half_width = intervals.iter().map(|(low, high)| (high - 1.0).max(1.0 - low)).fold(0.0, f64::max);
    let fresh: Vec<f64> = class.iter().map(|point| point.fresh).collect();
    let largest_fresh = largest(&fresh)?;
    let figure = half_width * largest_fresh;

    let verdict = |(point, interval): (&Compared, (f64, f64))| {
        let (ratio, error) = (point.table / point.fresh, (point.table - point.fresh).abs());
        PointVerdict { interval, ratio, error, figure, ratio_pass: within(ratio, interval), absolute_pass: error <= figure }
    };
    let points = class.iter().zip(intervals).map(verdict).collect();
    Ok(ClassVerdict { half_width, largest_fresh, figure, points })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stats::random::Random;

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    fn normal_set(random: &mut Random, sigma: f64, count: usize) -> Vec<f64> {
        (0..count).map(|_| sigma * random.normal()).collect()
    }

    #[test]
    fn f_quantiles_match_the_tables() {
        for (probability, d1, d2, expected) in [(0.95, 5.0, 10.0, 3.3258), (0.99, 10.0, 20.0, 3.3682), (0.975, 20.0, 20.0, 2.4645), (0.95, 1.0, 10.0, 4.9646)] {
            let quantile = f_quantile(probability, d1, d2).unwrap();
            assert!(close(quantile, expected, 5e-5), "F {probability} ({d1}, {d2}): {quantile} against {expected}");
        }

        // two freedoms on top: P(F > x) = (1 + 2 x / d2)^(-d2 / 2)
        for (d2, probability) in [(2.0, 0.001f64), (7.3, 0.5), (150.0, 0.999)] {
            let expected = d2 / 2.0 * ((1.0 - probability).powf(-2.0 / d2) - 1.0);
            assert!(close(f_quantile(probability, 2.0, d2).unwrap(), expected, 1e-10), "{probability} at (2, {d2})");
        }

        for probability in [0.0004, 0.025, 0.3, 0.9, 0.9996] {
            let product = f_quantile(probability, 3.7, 41.25).unwrap() * f_quantile(1.0 - probability, 41.25, 3.7).unwrap();
            assert!(close(product, 1.0, 1e-10), "{probability}: {product}");
        }
        for (d1, d2) in [(0.3, 0.7), (1.0, 1.0), (17.5, 6.2), (80.0, 40.0), (40_000.0, 90_000.0)] {
            for probability in [0.0001, 0.025, 0.5, 0.975, 0.9999] {
                let back = f_cdf(f_quantile(probability, d1, d2).unwrap(), d1, d2).unwrap();
                assert!(close(back, probability, 1e-9), "({d1}, {d2}) at {probability}: {back}");
            }
        }
    }

    #[test]
    fn pooled_shape_of_normal_samples_gives_two_fifths_of_the_count() {
        let mut random = Random::new(31);
        for (sets, count) in [(2000, 200), (2000, 50)] {
            let data: Vec<Vec<f64>> = (0..sets).map(|set| normal_set(&mut random, 1e-12 * (1.0 + (set % 7) as f64), count)).collect();
            let pooled: Vec<(&[f64], f64)> = data.iter().map(|set| (set.as_slice(), 0.0)).collect();
            for below in [true, false] {
                let ratio = shape_freedom(semi_shape(&pooled, below).unwrap(), count).unwrap() / count as f64;
                println!("{sets} sets of {count}, below {below}: freedom {ratio:.4} N");
                assert!(close(ratio, 0.4, if count == 200 { 0.03 } else { 0.06 }), "{ratio}");
            }
        }

        let count = 200_000;
        let values: Vec<f64> = normal_set(&mut random, 4e-12, count).iter().map(|value| 3e-10 + value).collect();
        for below in [true, false] {
            let ratio = shape_freedom(semi_shape(&[(&values, 3e-10)], below).unwrap(), count).unwrap() / count as f64;
            println!("one set of {count}, below {below}: freedom {ratio:.4} N");
            assert!(close(ratio, 0.4, 0.02), "{ratio}");
        }

        // a heavier tail carries fewer freedoms: on one side of a Laplace distribution of unit
        // scale, E(y) = 2 and E(y^2) = 4 x 24 / 2 = 48, so the relative variance is 44 / 4 = 11
        let laplace: Vec<f64> = (0..count).map(|_| {
            let u = random.uniform() - 0.5;
            -u.signum() * (1.0 - 2.0 * u.abs()).ln()
        }).collect();
        let shape = semi_shape(&[(&laplace, 0.0)], true).unwrap();
        assert!(close(shape, 11.0, 0.05), "{shape}");
    }

    #[test]
    fn interpolated_freedom_cases() {
        let (sigmas, freedoms) = ([1.0, 2.0, 3.0, 4.0], [20.0, 30.0, 40.0, 50.0]);
        assert!(close(interpolated_freedom(&[0.0, 0.0, 1.0, 0.0], &sigmas, &freedoms).unwrap(), 40.0, 1e-12));
        assert!(close(interpolated_freedom(&[0.25; 4], &[2.0; 4], &[20.0; 4]).unwrap(), 20.0, 1e-12));
        assert!(close(interpolated_freedom(&[0.1, 0.2, 0.3, 0.4], &sigmas, &[35.0; 4]).unwrap(), 35.0, 1e-12));

        // half of 1 at 16 and half of 3 at 36: errors 0.25 / 2 and 0.5 / 2 add to 0.375, so
        // (2 / 0.375)^2 freedoms
        let expected = (2.0f64 / 0.375).powi(2);
        assert!(close(interpolated_freedom(&[0.5, 0.5], &[1.0, 3.0], &[16.0, 36.0]).unwrap(), expected, 1e-12));

        assert!(interpolated_freedom(&[0.25, 0.25, 0.25, 0.26], &sigmas, &freedoms).is_err());
        assert!(interpolated_freedom(&[0.5, 0.75, -0.25, 0.0], &sigmas, &freedoms).is_err());
        assert!(interpolated_freedom(&[0.5, 0.5], &sigmas, &freedoms).is_err());
        assert!(interpolated_freedom(&[], &[], &[]).is_err());
        assert!(interpolated_freedom(&[0.25; 4], &sigmas, &[20.0, 0.0, 40.0, 50.0]).is_err());
        assert!(interpolated_freedom(&[0.25; 4], &[1.0, f64::NAN, 3.0, 4.0], &freedoms).is_err());
    }

    /// Semi-deviation of samples about zero, apart from the characteriser's estimator.
    fn semi_sigma(values: &[f64], below: bool) -> f64 {
        let sum: f64 = values.iter().filter(|v| if below { **v < 0.0 } else { **v > 0.0 }).map(|v| v * v).sum();
        (2.0 * sum / values.len() as f64).sqrt()
    }

    /// A delay or transition of unit scale: normal, or leaning late or early as exp(0.3 z) does.
    fn draw(random: &mut Random, lean: i32) -> f64 {
        let z = random.normal();
        match lean {
            0 => z,
            _ => {
                let lean = 0.3 * lean as f64;
                ((lean * z).exp() - 1.0) / lean
            }
        }
    }

    /// Share of 1000 clean runs of the sample's 60 comparisons that miss anywhere, and its
    /// binomial bound. As in the check, every grid point of a table and every fresh point take
    /// the same draws, a table and its fresh run take independent ones, and both take the larger
    /// of the two sets' shapes.
    fn clean_runs() -> (f64, f64) {
        let runs = 1000;
        // (table samples, fresh samples, table kinds) of inv_1 and dfrtp_4
        let cells = [(100, 200, 4), (50, 60, 6)];
        let grid = [1.0, 1.7, 2.2, 3.1, 4.0, 5.5];
        let mut random = Random::new(20_000_101);
        let (mut missed_runs, mut missed_points) = (0, 0);
        for _ in 0..runs {
            let mut classes = Vec::new();
            for &(table_count, fresh_count, kinds) in &cells {
                for kind in 0..kinds {
                    let lean = kind % 3 - 1;
                    let table_draws: Vec<f64> = (0..table_count).map(|_| draw(&mut random, lean)).collect();
                    let fresh_draws: Vec<f64> = (0..fresh_count).map(|_| draw(&mut random, lean)).collect();
                    for below in [true, false] {
                        let grid_sets: Vec<Vec<f64>> = grid.iter().map(|scale| table_draws.iter().map(|d| scale * d).collect()).collect();
                        let pooled: Vec<(&[f64], f64)> = grid_sets.iter().map(|set| (set.as_slice(), 0.0)).collect();
                        let fresh_shape = semi_shape(&[(&fresh_draws, 0.0)], below).unwrap();
                        let shape = largest(&[semi_shape(&pooled, below).unwrap(), fresh_shape]).unwrap();
                        let sigmas: Vec<f64> = grid_sets.iter().map(|set| semi_sigma(set, below)).collect();
                        let grid_freedom = shape_freedom(shape, table_count).unwrap();
                        let mut points = Vec::new();
                        for (corner, share) in [(0, 0.5), (2, 0.25), (4, 0.75)] {
                            let weights = [1.0 - share, share];
                            let scale = weights[0] * grid[corner] + weights[1] * grid[corner + 1];
                            let fresh: Vec<f64> = fresh_draws.iter().map(|d| scale * d).collect();
                            let pair = [sigmas[corner], sigmas[corner + 1]];
                            points.push(Compared {
                                table: weights[0] * pair[0] + weights[1] * pair[1],
                                table_freedom: interpolated_freedom(&weights, &pair, &[grid_freedom; 2]).unwrap(),
                                fresh: semi_sigma(&fresh, below),
                                fresh_freedom: shape_freedom(shape, fresh_count).unwrap(),
                            });
                        }
                        classes.push(points);
                    }
                }
            }
            let judgement = judge(&classes, FAMILY_CONFIDENCE).unwrap();
            assert_eq!(judgement.comparisons, 60);
            let misses = judgement.classes.iter().flat_map(|class| &class.points).filter(|point| !point.pass()).count();
            missed_points += misses;
            missed_runs += usize::from(misses > 0);
        }

        let allowed = 1.0 - FAMILY_CONFIDENCE;
        let bound = allowed + 2.58 * (allowed * (1.0 - allowed) / runs as f64).sqrt();
        let rate = missed_runs as f64 / runs as f64;
        println!("{missed_runs} of {runs} clean runs miss (bound {bound:.4}), {missed_points} points in all");
        (rate, bound)
    }

    #[test]
    fn clean_runs_miss_within_the_family_rate() {
        let (rate, bound) = clean_runs();
        assert!(rate <= bound, "{rate} above {bound}");
    }

    fn two_point_class(small_table: f64) -> ClassVerdict {
        let class = vec![
            Compared { table: 1.0, table_freedom: 80.0, fresh: 1.0, fresh_freedom: 40.0 },
            Compared { table: small_table, table_freedom: 30.0, fresh: 0.2, fresh_freedom: 40.0 },
        ];
        judge(&[class], FAMILY_CONFIDENCE).unwrap().classes.remove(0)
    }

    #[test]
    fn each_rule_turns_just_past_its_bound() {
        let (low, high) = sigma_ratio_interval(30.0, 40.0, (1.0 - FAMILY_CONFIDENCE) / 2.0).unwrap();
        for (ratio, ratio_pass) in [(high * (1.0 + 1e-6), false), (high * (1.0 - 1e-6), true), (low * (1.0 - 1e-6), false), (low * (1.0 + 1e-6), true)] {
            let class = two_point_class(0.2 * ratio);
            let point = &class.points[1];
            assert_eq!(point.interval, (low, high));
            assert_eq!((point.ratio_pass, point.absolute_pass, class.pass()), (ratio_pass, true, ratio_pass), "{ratio}");
            assert_eq!(point.error_to_bound() > 1.0, !ratio_pass, "{}", point.error_to_bound());
        }

        // A ratio inside its interval keeps the error within the figure, so the absolute rule
        // turns only where the ratio rule has failed already.
        let figure = two_point_class(0.2).figure;
        for (error, absolute_pass) in [(figure * (1.0 + 1e-6), false), (figure * (1.0 - 1e-6), true)] {
            let class = two_point_class(0.2 + error);
            let point = &class.points[1];
            assert_eq!(class.figure, figure);
            assert_eq!((point.absolute_pass, point.ratio_pass, point.pass()), (absolute_pass, false, false), "{error}");
        }
        assert!(two_point_class(0.2).pass());
        assert_eq!(two_point_class(0.2).points[1].error_to_bound(), 0.0);
    }

    #[test]
    fn the_largest_fresh_sigma_sets_the_figure_in_any_order() {
        for order in [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]] {
            assert_eq!(largest(&order).unwrap(), 3.0);
            let class: Vec<Compared> = order.iter().map(|&fresh| Compared { table: fresh, table_freedom: 60.0, fresh, fresh_freedom: 60.0 }).collect();
            let verdict = judge(&[class], FAMILY_CONFIDENCE).unwrap().classes.remove(0);
            assert_eq!((verdict.largest_fresh, verdict.figure), (3.0, 3.0 * verdict.half_width));
        }
        assert!(largest(&[]).is_err());
        assert!(largest(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn missing_or_garbled_input_fails() {
        let good = Compared { table: 1.0, table_freedom: 60.0, fresh: 1.1, fresh_freedom: 40.0 };
        assert!(judge(&[vec![good]], FAMILY_CONFIDENCE).is_ok());
        assert!(judge(&[], FAMILY_CONFIDENCE).is_err());
        assert!(judge(&[vec![good], vec![]], FAMILY_CONFIDENCE).is_err());
        assert!(judge(&[vec![good]], 1.0).is_err());
        for bad in [Compared { fresh: f64::NAN, ..good }, Compared { table_freedom: 0.0, ..good }, Compared { fresh_freedom: -3.0, ..good }, Compared { table: 0.0, ..good }] {
            assert!(judge(&[vec![good, bad]], FAMILY_CONFIDENCE).is_err(), "{bad:?}");
        }

        let good_set: &[f64] = &[-1.0, 2.0, -0.5];
        assert!(semi_shape(&[(good_set, 0.0)], true).is_ok());
        assert!(semi_shape(&[], true).is_err());
        for bad in [&[][..], &[-1.0][..], &[1.0, 2.0, 0.0][..], &[-1.0, f64::NAN, -2.0][..]] {
            assert!(semi_shape(&[(good_set, 0.0), (bad, 0.0)], true).is_err(), "{bad:?}");
        }
        assert!(semi_shape(&[(good_set, f64::NAN)], true).is_err());
        assert!(semi_shape(&[(&[-2.0, 2.0], 0.0)], true).is_err(), "one sample on the side does not vary");
        assert!(shape_freedom(0.0, 100).is_err());
        assert!(shape_freedom(f64::NAN, 100).is_err());
        assert!(shape_freedom(5.0, 1).is_err());

        for probability in [0.0, 1.0, -0.1, f64::NAN] {
            assert!(f_quantile(probability, 5.0, 10.0).is_err(), "{probability}");
            assert!(sigma_ratio_interval(5.0, 10.0, probability).is_err(), "{probability}");
        }
        for freedom in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(f_cdf(1.0, freedom, 10.0).is_err(), "{freedom}");
            assert!(f_quantile(0.5, 10.0, freedom).is_err(), "{freedom}");
        }
        assert!(f_cdf(f64::NAN, 5.0, 10.0).is_err());
        assert!(f_cdf(f64::INFINITY, 5.0, 10.0).is_err());
        assert_eq!(f_cdf(-1.0, 5.0, 10.0).unwrap(), 0.0);
    }
}
