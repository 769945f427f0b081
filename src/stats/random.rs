/// A seeded source of uniform and standard normal numbers: splitmix64 feeding Marsaglia's
/// polar method. It uses only integer arithmetic, `+ - * /` and `sqrt` on f64, which IEEE 754
/// rounds exactly, so one seed gives one sequence on every machine and build.
#[derive(Debug, Clone)]
pub struct Random {
    state: u64,
    spare: Option<f64>,
}

impl Random {
    pub fn new(seed: u64) -> Random {
        Random { state: seed, spare: None }
    }

    pub fn next_u64(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform on [-1, 1), on a grid of 2^-52.
    fn symmetric(&mut self) -> f64 {
        let grid = (self.next_u64() >> 11) as i64 - (1 << 52);
        grid as f64 / (1u64 << 52) as f64
    }

    /// Uniform on [0, 1), on a grid of 2^-53.
    pub fn uniform(&mut self) -> f64 {
        (self.next_u64() >> 11) as f64 / (1u64 << 53) as f64
    }

    pub fn normal(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }
        loop {
            let u = self.symmetric();
            let v = self.symmetric();
            let s = u * u + v * v;
            if s > 0.0 && s < 1.0 {
                let scale = (-2.0 * ln(s) / s).sqrt();
                self.spare = Some(v * scale);
                return u * scale;
            }
        }
    }
}

const LN_2: f64 = std::f64::consts::LN_2;

/// Natural logarithm of a positive normal number. The platform's `ln` may differ in its last
/// bit between libm builds, which would change the draws, so the series is summed here:
/// ln(m 2^e) = e ln 2 + 2 atanh((m - 1) / (m + 1)) with m in [sqrt(1/2), sqrt(2)).
fn ln(x: f64) -> f64 {
    debug_assert!(x.is_normal() && x > 0.0);
    let bits = x.to_bits();
    let mut exponent = ((bits >> 52) & 0x7ff) as i64 - 1023;
    let mut mantissa = f64::from_bits((bits & ((1u64 << 52) - 1)) | (1023u64 << 52));
    if mantissa > std::f64::consts::SQRT_2 {
        mantissa /= 2.0;
        exponent += 1;
    }

    // |t| < 0.172, so t^2 < 0.03 and 14 terms reach past 1e-20
    let t = (mantissa - 1.0) / (mantissa + 1.0);
    let square = t * t;
    let mut term = t;
    let mut sum = 0.0;
    for k in 0..14 {
        sum += term / (2 * k + 1) as f64;
        term *= square;
    }
    exponent as f64 * LN_2 + 2.0 * sum
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn splitmix64_reference_values() {
        // first outputs of the reference splitmix64.c for seed 0
        let mut random = Random::new(0);
        assert_eq!(random.next_u64(), 0xe220_a839_7b1d_cdaf);
        assert_eq!(random.next_u64(), 0x6e78_9e6a_a1b9_65f4);
        assert_eq!(random.next_u64(), 0x06c4_5d18_8009_454f);
    }

    #[test]
    fn logarithm_matches_the_library() {
        let root = std::f64::consts::SQRT_2;
        for x in [1e-300, 2.2e-16, 0.25, 0.5, 1.0 / root, 0.99999, 1.0, 1.00001, root * 0.9999999, root * 1.0000001, 2.0, 10.0, 1e300] {
            let (own, library) = (ln(x), x.ln());
            assert!((own - library).abs() <= 4.0 * f64::EPSILON * library.abs().max(1.0), "{x}: {own} against {library}");
        }
    }

    #[test]
    fn same_seed_same_sequence() {
        let mut first = Random::new(20_000_001);
        let mut second = Random::new(20_000_001);
        for _ in 0..1000 {
            assert_eq!(first.normal().to_bits(), second.normal().to_bits());
        }

        let mut other = Random::new(20_000_002);
        let mut first = Random::new(20_000_001);
        let differing = (0..1000).filter(|_| first.normal() != other.normal()).count();
        assert_eq!(differing, 1000);
    }

    #[test]
    fn uniform_stays_in_range() {
        let mut random = Random::new(5);
        for _ in 0..100_000 {
            let u = random.uniform();
            assert!((0.0..1.0).contains(&u), "{u}");
            let s = random.symmetric();
            assert!((-1.0..1.0).contains(&s), "{s}");
        }
    }

    #[test]
    fn normal_mean_and_deviation_lie_in_their_intervals() {
        let count = 100_000;
        let mut random = Random::new(1);
        let draws: Vec<f64> = (0..count).map(|_| random.normal()).collect();
        let n = count as f64;
        let mean = draws.iter().sum::<f64>() / n;
        let deviation = (draws.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();

        // 99.9 percent two-sided intervals of a standard normal sample of 100000 (z = 3.2905):
        // the mean within z / sqrt(n) = 0.01041 of 0, the deviation within z / sqrt(2 (n - 1))
        // = 0.007358 of 1
        let z = 3.2905;
        let mean_half_width = z / n.sqrt();
        let deviation_half_width = z / (2.0 * (n - 1.0)).sqrt();
        println!("{count} draws: mean {mean:.3e} (within {mean_half_width:.5}), deviation {deviation:.5} (within 1 +- {deviation_half_width:.5})");
        assert!(mean.abs() < mean_half_width, "{mean}");
        assert!((deviation - 1.0).abs() < deviation_half_width, "{deviation}");

        // the tails: P(|z| > 3) = 0.0027, so 270 expected, binomial sd 16.4, 99.9 percent band
        // 270 +- 54
        let tails = draws.iter().filter(|x| x.abs() > 3.0).count() as f64;
        let expected = 0.0026998 * n;
        let band = z * (expected * (1.0 - 0.0026998)).sqrt();
        println!("beyond 3: {tails} (expected {expected:.0} +- {band:.0})");
        assert!((tails - expected).abs() < band, "{tails}");
    }
}
