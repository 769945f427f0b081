use anyhow::{Result, bail};

/// What a Monte Carlo sample serves. Each purpose draws its seeds from its own range, so no two
/// purposes ever share a sample.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Purpose {
    Characterisation,
    FreshCheck,
    Ring,
    Path,
}

/// Samples a purpose may draw before its range runs into the next one.
pub const RANGE: u64 = 1_000_000;

// ngspice's setseed reads a C int
const SEED_LIMIT: u64 = 1 << 31;

impl Purpose {
    pub const ALL: [Purpose; 4] = [Purpose::Characterisation, Purpose::FreshCheck, Purpose::Ring, Purpose::Path];

    pub fn base(self) -> u64 {
        match self {
            Purpose::Characterisation => 1_000_000,
            Purpose::FreshCheck => 2_000_000,
            Purpose::Ring => 3_000_000,
            Purpose::Path => 4_000_000,
        }
    }

    /// Key of the purpose in a cell list's `[samples]` table.
    pub fn name(self) -> &'static str {
        match self {
            Purpose::Characterisation => "characterisation",
            Purpose::FreshCheck => "fresh_check",
            Purpose::Ring => "ring",
            Purpose::Path => "path",
        }
    }

    /// Seed of sample `index`, counted from zero.
    pub fn seed(self, index: usize) -> Result<u64> {
        let index = index as u64;
        if index >= RANGE {
            bail!("sample {index} of {self:?} is past the {RANGE} seeds of its range");
        }
        let seed = self.base() + index;
        if seed >= SEED_LIMIT {
            bail!("seed {seed} of {self:?} is past what setseed reads");
        }
        Ok(seed)
    }

    /// Fails unless `count` samples take their seeds inside the purpose's own range and below
    /// the base of the purpose that follows it.
    pub fn check_count(self, count: usize) -> Result<()> {
        let Some(last) = count.checked_sub(1) else { return Ok(()) };
        let seed = self.seed(last).map_err(|error| anyhow::anyhow!("{count} {} samples: {error}", self.name()))?;
        let next = Purpose::ALL.iter().map(|p| p.base()).filter(|&base| base > self.base()).min();
        if let Some(next) = next
            && seed >= next
        {
            bail!("{count} {} samples reach seed {seed}, past the next purpose's base {next}", self.name());
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ranges_do_not_overlap() {
        for a in Purpose::ALL {
            for b in Purpose::ALL {
                if a != b {
                    let (low, high) = if a.base() < b.base() { (a, b) } else { (b, a) };
                    assert!(low.base() + RANGE <= high.base(), "{low:?} runs into {high:?}");
                }
            }
        }
    }

    #[test]
    fn seeds_stay_inside_their_range() {
        for purpose in Purpose::ALL {
            assert_eq!(purpose.seed(0).unwrap(), purpose.base());
            let last = purpose.seed(RANGE as usize - 1).unwrap();
            assert_eq!(last, purpose.base() + RANGE - 1);
            assert!(last < 1 << 31, "{purpose:?} reaches {last}");
            assert!(purpose.seed(RANGE as usize).is_err(), "{purpose:?} took an index past its range");
        }
    }

    #[test]
    fn counts_fit_up_to_the_range() {
        for purpose in Purpose::ALL {
            purpose.check_count(0).unwrap();
            purpose.check_count(200).unwrap();
            purpose.check_count(RANGE as usize).unwrap();
            assert!(purpose.check_count(RANGE as usize + 1).is_err(), "{purpose:?}");
        }
    }
}
