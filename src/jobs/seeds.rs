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

impl Purpose {
    pub const ALL: [Purpose; 4] = [Purpose::Characterisation, Purpose::FreshCheck, Purpose::Ring, Purpose::Path];

    // ngspice's setseed reads a C int, so every seed stays below 2^31
    pub fn base(self) -> u64 {
        match self {
            Purpose::Characterisation => 1_000_000,
            Purpose::FreshCheck => 2_000_000,
            Purpose::Ring => 3_000_000,
            Purpose::Path => 4_000_000,
        }
    }

    /// Seed of sample `index`, counted from zero.
    pub fn seed(self, index: usize) -> anyhow::Result<u64> {
        let index = index as u64;
        if index >= RANGE {
            anyhow::bail!("sample {index} of {self:?} is past the {RANGE} seeds of its range");
        }
        Ok(self.base() + index)
    }
}
