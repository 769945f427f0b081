use anyhow::{Result, bail};

/// Confidence of every interval below, two-sided.
pub const CONFIDENCE: f64 = 0.95;

// iteration limits of the quantile search and the incomplete gamma function
const HALVINGS: usize = 200;
const DOUBLINGS: usize = 64;
const SERIES_TERMS: usize = 1000;

pub fn mean(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no values to average");
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        bail!("the values hold {bad}");
    }
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

/// Sample standard deviation, with n - 1 in the denominator.
pub fn standard_deviation(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("a standard deviation needs at least 2 values, not {}", values.len());
    }

    // Deviations are taken from the first value, so that equal values give exactly zero.
    let shifted: Vec<f64> = values.iter().map(|value| value - values[0]).collect();
    let centre = mean(&shifted)?;
    let sum: f64 = shifted.iter().map(|value| (value - centre).powi(2)).sum();
    Ok((sum / (values.len() - 1) as f64).sqrt())
}

pub fn pearson(first: &[f64], second: &[f64]) -> Result<f64> {
    if first.len() != second.len() {
        bail!("{} values against {}", first.len(), second.len());
    }
    let (first_mean, second_mean) = (mean(first)?, mean(second)?);
    let mut products = 0.0;
    let mut first_squares = 0.0;
    let mut second_squares = 0.0;
    for (a, b) in first.iter().zip(second) {
        products += (a - first_mean) * (b - second_mean);
        first_squares += (a - first_mean).powi(2);
        second_squares += (b - second_mean).powi(2);
    }
    if first_squares == 0.0 || second_squares == 0.0 {
        bail!("a constant series has no correlation");
    }
    // rounding can carry two identical series a hair past one
    Ok((products / (first_squares * second_squares).sqrt()).clamp(-1.0, 1.0))
}

/// Least-squares slope of `second` on `first`.
pub fn slope(first: &[f64], second: &[f64]) -> Result<f64> {
    if first.len() != second.len() {
        bail!("{} values against {}", first.len(), second.len());
    }
    let (first_mean, second_mean) = (mean(first)?, mean(second)?);
    let mut products = 0.0;
    let mut squares = 0.0;
    for (a, b) in first.iter().zip(second) {
        products += (a - first_mean) * (b - second_mean);
        squares += (a - first_mean).powi(2);
    }
    if squares == 0.0 {
        bail!("a constant series has no slope");
    }
    Ok(products / squares)
}

/// Two-sided 95 percent interval of a standard deviation measured over `samples` normal values.
pub fn deviation_interval(deviation: f64, samples: usize) -> Result<(f64, f64)> {
    if !(deviation.is_finite() && deviation >= 0.0) {
        bail!("standard deviation {deviation} is not a finite, non-negative value");
    }
    if samples < 2 {
        bail!("a standard deviation needs at least 2 samples, not {samples}");
    }
    let freedom = (samples - 1) as f64;
    let tail = (1.0 - CONFIDENCE) / 2.0;
    let upper = chi_square_quantile(1.0 - tail, freedom)?;
    let lower = chi_square_quantile(tail, freedom)?;
    Ok((deviation * (freedom / upper).sqrt(), deviation * (freedom / lower).sqrt()))
}

/// Fisher's 95 percent interval of a correlation coefficient over `samples` pairs.
pub fn correlation_interval(correlation: f64, samples: usize) -> Result<(f64, f64)> {
    if !(correlation.is_finite() && correlation.abs() <= 1.0) {
        bail!("correlation {correlation} lies outside -1 to 1");
    }
    if samples < 4 {
        bail!("Fisher's interval needs at least 4 samples, not {samples}");
    }
    let centre = correlation.atanh();
    let half = normal_quantile(1.0 - (1.0 - CONFIDENCE) / 2.0)? / ((samples - 3) as f64).sqrt();
    Ok(((centre - half).tanh(), (centre + half).tanh()))
}

pub fn within(value: f64, interval: (f64, f64)) -> bool {
    value >= interval.0 && value <= interval.1
}

pub fn chi_square_quantile(probability: f64, freedom: f64) -> Result<f64> {
    if !(probability > 0.0 && probability < 1.0) {
        bail!("probability {probability} lies outside 0 to 1");
    }
    if !(freedom.is_finite() && freedom > 0.0) {
        bail!("{freedom} degrees of freedom");
    }
    let cumulative = |x: f64| lower_gamma(freedom / 2.0, x / 2.0);
    let mut high = freedom.max(1.0);
    let mut doublings = 0;
    while cumulative(high)? < probability {
        doublings += 1;
        if doublings > DOUBLINGS {
            bail!("no chi-square quantile {probability} at {freedom} degrees of freedom");
        }
        high *= 2.0;
    }
    bisect(0.0, high, probability, cumulative)
}

pub fn normal_quantile(probability: f64) -> Result<f64> {
    if !(probability > 0.0 && probability < 1.0) {
        bail!("probability {probability} lies outside 0 to 1");
    }
    let cumulative = |x: f64| -> Result<f64> {
        let half = lower_gamma(0.5, x * x / 2.0)? / 2.0;
        Ok(if x < 0.0 { 0.5 - half } else { 0.5 + half })
    };
    bisect(-40.0, 40.0, probability, cumulative)
}

pub(crate) fn bisect(mut low: f64, mut high: f64, target: f64, function: impl Fn(f64) -> Result<f64>) -> Result<f64> {
    for _ in 0..HALVINGS {
        let middle = (low + high) / 2.0;
        if middle == low || middle == high {
            break;
        }
        if function(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low + high) / 2.0)
}

/// Regularised lower incomplete gamma function P(a, x).
fn lower_gamma(a: f64, x: f64) -> Result<f64> {
    if !(a > 0.0 && x >= 0.0) {
        bail!("no incomplete gamma function at a = {a}, x = {x}");
    }
    if x == 0.0 {
        return Ok(0.0);
    }
    let scale = (-x + a * x.ln() - ln_gamma(a)).exp();

    // the series converges fast below a + 1, the continued fraction above it
    if x < a + 1.0 {
        let mut term = 1.0 / a;
        let mut sum = term;
        for n in 1..SERIES_TERMS {
            term *= x / (a + n as f64);
            sum += term;
            if term.abs() < sum.abs() * f64::EPSILON {
                return Ok(sum * scale);
            }
        }
    } else {
        let tiny = f64::MIN_POSITIVE / f64::EPSILON;
        let mut b = x + 1.0 - a;
        let mut c = 1.0 / tiny;
        let mut d = 1.0 / b;
        let mut fraction = d;
        for i in 1..SERIES_TERMS {
            let an = -(i as f64) * (i as f64 - a);
            b += 2.0;
            d = an * d + b;
            if d.abs() < tiny {
                d = tiny;
            }
            c = b + an / c;
            if c.abs() < tiny {
                c = tiny;
            }
            d = 1.0 / d;
            let step = d * c;
            fraction *= step;
            if (step - 1.0).abs() < f64::EPSILON {
                return Ok(1.0 - scale * fraction);
            }
        }
    }
    bail!("the incomplete gamma function did not converge at a = {a}, x = {x}")
}

// Lanczos approximation, g = 7, for arguments of one half and above
pub(crate) fn ln_gamma(x: f64) -> f64 {
    const COEFFICIENTS: [f64; 9] = [
        0.999_999_999_999_809_9,
        676.520_368_121_885_1,
        -1_259.139_216_722_402_8,
        771.323_428_777_653_1,
        -176.615_029_162_140_6,
        12.507_343_278_686_905,
        -0.138_571_095_265_720_12,
        9.984_369_578_019_572e-6,
        1.505_632_735_149_311_6e-7,
    ];
    let x = x - 1.0;
    let mut sum = COEFFICIENTS[0];
    for (i, coefficient) in COEFFICIENTS.iter().enumerate().skip(1) {
        sum += coefficient / (x + i as f64);
    }
    let t = x + 7.5;
    0.5 * (2.0 * std::f64::consts::PI).ln() + (x + 0.5) * t.ln() - t + sum.ln()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    #[test]
    fn chi_square_quantiles_match_the_tables() {
        for (probability, freedom, expected) in [
            (0.025, 1.0, 0.000_982_069),
            (0.975, 1.0, 5.023_886),
            (0.025, 10.0, 3.246_973),
            (0.975, 10.0, 20.483_18),
            (0.025, 199.0, 161.826_1),
            (0.975, 199.0, 239.960_0),
        ] {
            let quantile = chi_square_quantile(probability, freedom).unwrap();
            assert!(close(quantile, expected, 1e-5), "{probability} at {freedom}: {quantile} against {expected}");
        }
        assert!(close(normal_quantile(0.975).unwrap(), 1.959_964, 1e-6));
        assert!(close(normal_quantile(0.025).unwrap(), -1.959_964, 1e-6));
    }

    #[test]
    fn quantiles_refuse_bad_input() {
        for probability in [0.0, 1.0, -0.1, f64::NAN] {
            assert!(chi_square_quantile(probability, 10.0).is_err(), "{probability}");
            assert!(normal_quantile(probability).is_err(), "{probability}");
        }
        assert!(chi_square_quantile(0.5, 0.0).is_err());
        assert!(chi_square_quantile(0.5, f64::INFINITY).is_err());
    }

    #[test]
    fn deviation_interval_limits() {
        // 200 samples: 0.9117 to 1.1089 of the measured value
        let interval = deviation_interval(1.0, 200).unwrap();
        assert!(close(interval.0, (199.0f64 / 239.960_0).sqrt(), 1e-5), "{interval:?}");
        assert!(close(interval.1, (199.0f64 / 161.826_1).sqrt(), 1e-5), "{interval:?}");

        // just inside and just past each end, and a factor of two either way
        assert!(within(interval.0 * 1.000_01, interval));
        assert!(!within(interval.0 * 0.999_99, interval));
        assert!(within(interval.1 * 0.999_99, interval));
        assert!(!within(interval.1 * 1.000_01, interval));
        assert!(!within(2.0, interval));
        assert!(!within(0.5, interval));

        assert!(deviation_interval(1.0, 1).is_err());
        assert!(deviation_interval(-1.0, 10).is_err());
        assert!(deviation_interval(f64::NAN, 10).is_err());
    }

    #[test]
    fn correlation_interval_limits() {
        // z = atanh(0.5) = 0.549306, half width 1.959964 / 10
        let (low, high) = correlation_interval(0.5, 103).unwrap();
        assert!(close(low, (0.549_306f64 - 0.195_996).tanh(), 1e-5), "{low}");
        assert!(close(high, (0.549_306f64 + 0.195_996).tanh(), 1e-5), "{high}");
        let (low, high) = correlation_interval(-0.5, 103).unwrap();
        assert!(close(high, -(0.549_306f64 - 0.195_996).tanh(), 1e-5), "{high}");
        assert!(low < high);

        assert!(correlation_interval(0.5, 4).is_ok());
        assert!(correlation_interval(0.5, 3).is_err());

        // identical series sit at one, with no width left
        assert_eq!(correlation_interval(1.0, 10).unwrap(), (1.0, 1.0));
        assert_eq!(correlation_interval(-1.0, 10).unwrap(), (-1.0, -1.0));
        for correlation in [1.000_1, -1.000_1, f64::NAN] {
            assert!(correlation_interval(correlation, 100).is_err(), "{correlation}");
        }
    }

    #[test]
    fn sample_statistics() {
        assert!(close(mean(&[1.0, 2.0, 6.0]).unwrap(), 3.0, 1e-12));
        assert!(close(standard_deviation(&[1.0, 2.0, 6.0]).unwrap(), 7.0f64.sqrt(), 1e-12));
        assert!(standard_deviation(&[1.0]).is_err());
        assert_eq!(standard_deviation(&[0.3, 0.3, 0.3]).unwrap(), 0.0);
        assert!(standard_deviation(&[1.0, f64::NAN]).is_err());
        assert!(mean(&[]).is_err());
        assert!(mean(&[1.0, f64::NAN]).is_err());

        // unequal series in both orders give one value
        let first = [1.0, 2.0, 3.0, 5.0];
        let second = [2.0, 1.0, 4.0, 4.5];
        let forward = pearson(&first, &second).unwrap();
        assert!(close(forward, pearson(&second, &first).unwrap(), 1e-12));
        assert!(close(pearson(&first, &first).unwrap(), 1.0, 1e-12));
        let negated: Vec<f64> = first.iter().map(|value| -value).collect();
        assert!(close(pearson(&first, &negated).unwrap(), -1.0, 1e-12));

        // y = 1 + 2 x, and x on y gives one half
        let line: Vec<f64> = first.iter().map(|value| 1.0 + 2.0 * value).collect();
        assert!(close(slope(&first, &line).unwrap(), 2.0, 1e-12));
        assert!(close(slope(&line, &first).unwrap(), 0.5, 1e-12));
        assert!(slope(&[1.0; 4], &first).is_err());
        assert!(slope(&first, &line[..3]).is_err());

        assert!(pearson(&first, &second[..3]).is_err());
        assert!(pearson(&first, &[1.0; 4]).is_err());
        assert!(pearson(&first, &[1.0, 2.0, f64::INFINITY, 3.0]).is_err());
    }
}
