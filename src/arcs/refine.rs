use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::function::Function;

use crate::measure::constraint::largest;

/// Signoff's bound on a delay or slew between grid points: 5 percent or 2 ps, whichever is larger.
pub fn arc_bound_ns(value_ns: f64) -> f64 {
    (0.05 * value_ns.abs()).max(0.002)
}

/// An interval gains its midpoint when interpolation misses by more than this share of the bound.
pub const REFINE_SHARE: f64 = 0.8;

#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

pub fn midpoint(low: f64, high: f64) -> f64 {
    0.5 * (low + high)
}

/// A cell of the grid, by the index of its lower corner.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Interval {
    pub slew: usize,
    pub load: usize,
}

impl Grid {
    pub fn intervals(&self) -> Vec<Interval> {
        let mut all = Vec::new();
        for slew in 0..self.slews.len() - 1 {
            for load in 0..self.loads.len() - 1 {
                all.push(Interval { slew, load });
            }
        }
        all
    }

    pub fn points(&self) -> Vec<(f64, f64)> {
        self.slews.iter().flat_map(|&s| self.loads.iter().map(move |&l| (s, l))).collect()
    }

    /// Corner values of an interval, in the same units as the axes.
    pub fn corners(&self, interval: Interval) -> (f64, f64, f64, f64) {
        (
            self.slews[interval.slew],
            self.slews[interval.slew + 1],
            self.loads[interval.load],
            self.loads[interval.load + 1],
        )
    }

    pub fn center(&self, interval: Interval) -> (f64, f64) {
        let (s0, s1, l0, l1) = self.corners(interval);
        (midpoint(s0, s1), midpoint(l0, l1))
    }

    /// The grid with the midpoints of the given intervals added on both axes.
    pub fn split(&self, intervals: &[Interval]) -> Grid {
        let mut slews = self.slews.clone();
        let mut loads = self.loads.clone();
        for &interval in intervals {
            let (s0, s1, l0, l1) = self.corners(interval);
            slews.push(midpoint(s0, s1));
            loads.push(midpoint(l0, l1));
        }
        for axis in [&mut slews, &mut loads] {
            axis.sort_by(f64::total_cmp);
            axis.dedup();
        }
        Grid { slews, loads }
    }
}

/// Whether bilinear interpolation of the four corners misses the simulated centre.
/// Values are in ns; the centre of a cell interpolates to the mean of its corners.
pub fn misses(corners: [f64; 4], center: f64) -> bool {
    let interpolated = corners.iter().sum::<f64>() / 4.0;
    (interpolated - center).abs() > REFINE_SHARE * arc_bound_ns(center)
}

/// The slowest of the side states at one point, with its name.
pub fn slowest(candidates: &[(String, f64)]) -> Result<&(String, f64)> {
    largest(candidates).context("slowest side state")
}

/// Input levels of a side state as the timing stimulus names it ("SCD=1 SCE=0").
pub fn state_levels(state: &str) -> Result<BTreeMap<String, bool>> {
    let mut levels = BTreeMap::new();
    for term in state.split_whitespace() {
        let level = match term.split_once('=') {
            Some((pin, "0")) if !pin.is_empty() => (pin, false),
            Some((pin, "1")) if !pin.is_empty() => (pin, true),
            _ => bail!("side state `{state}`: `{term}` is no PIN=0 or PIN=1"),
        };
        if levels.insert(level.0.to_string(), level.1).is_some() {
            bail!("side state `{state}` names {} twice", level.0);
        }
    }
    Ok(levels)
}

/// The slowest of the side states that `when` allows. Every state must decide `when`.
pub fn slowest_under<'a>(candidates: &'a [(String, f64)], when: &Function) -> Result<&'a (String, f64)> {
    let mut allowed = Vec::new();
    for (index, (state, _)) in candidates.iter().enumerate() {
        if when.eval(&state_levels(state)?).with_context(|| format!("side state `{state}`"))? {
            allowed.push(index);
        }
    }
    let chosen: Vec<(String, f64)> = allowed.iter().map(|&i| candidates[i].clone()).collect();
    let (state, _) = largest(&chosen).with_context(|| format!("slowest side state under `{}`", when.text()))?;
    Ok(candidates.iter().find(|(s, _)| s == state).expect("a chosen state is a candidate"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_in_both_orders() {
        let a = vec![("SCE=0".to_string(), 0.31), ("SCE=1".to_string(), 0.35)];
        let b = vec![a[1].clone(), a[0].clone()];
        assert_eq!(slowest(&a).unwrap().0, "SCE=1");
        assert_eq!(slowest(&b).unwrap().0, "SCE=1");
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[("x".to_string(), f64::NAN)]).is_err());
        assert!(slowest(&[("x".to_string(), 0.1), ("y".to_string(), f64::NAN)]).is_err());
    }

    #[test]
    fn slowest_under_a_condition_in_both_orders() {
        let when = Function::parse("!SCE").unwrap();
        let a = vec![
            ("SCD=0 SCE=0".to_string(), 0.31),
            ("SCD=1 SCE=0".to_string(), 0.33),
            ("D=0 SCE=1".to_string(), 0.40),
        ];
        let mut b = a.clone();
        b.swap(0, 1);
        assert_eq!(slowest_under(&a, &when).unwrap().0, "SCD=1 SCE=0");
        assert_eq!(slowest_under(&b, &when).unwrap().0, "SCD=1 SCE=0");
        assert_eq!(slowest(&a).unwrap().0, "D=0 SCE=1");

        // a state allowed by none, one that leaves the condition open, a garbled state
        assert!(slowest_under(&a[2..], &when).is_err());
        assert!(slowest_under(&[("SCD=1".to_string(), 0.3)], &when).is_err());
        for state in ["SCE=2", "SCE", "=1", "SCE=0 SCE=1"] {
            assert!(slowest_under(&[(state.to_string(), 0.3)], &when).is_err(), "{state}");
        }
    }

    #[test]
    fn bound_and_miss_just_past_the_limit() {
        // 2 ps floor below 40 ps, 5 percent above
        assert_eq!(arc_bound_ns(0.01), 0.002);
        assert!((arc_bound_ns(1.0) - 0.05).abs() < 1e-15);

        // centre 1 ns: trigger at 0.8 * 50 ps = 40 ps
        assert!(!misses([1.039; 4], 1.0));
        assert!(misses([1.041; 4], 1.0));
        assert!(misses([0.959; 4], 1.0));

        // centre 10 ps: trigger at 1.6 ps
        assert!(!misses([0.0115; 4], 0.010));
        assert!(misses([0.0117; 4], 0.010));
    }

    #[test]
    fn split_adds_midpoints_on_both_axes() {
        let grid = Grid { slews: vec![0.01, 0.5, 1.5], loads: vec![0.001, 0.1] };
        let refined = grid.split(&[Interval { slew: 1, load: 0 }]);
        assert_eq!(refined.slews, vec![0.01, 0.5, 1.0, 1.5]);
        assert_eq!(refined.loads, vec![0.001, 0.0505, 0.1]);
        assert_eq!(grid.intervals().len(), 2);
        assert_eq!(refined.points().len(), 12);
    }
}
