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

/// Whether interpolation of an interval's corners misses the value simulated at its centre. Values
/// are in ns; the centre of an interval interpolates to the mean of its corners, four on a table
/// of two axes and two on a table of one.
pub fn misses(corners: &[f64], center: f64) -> bool {
    misses_value(corners.iter().sum::<f64>() / corners.len() as f64, center)
}

/// Whether an interpolated value misses the value simulated at the same point, in ns.
pub fn misses_value(interpolated: f64, simulated: f64) -> bool {
    bound_share(interpolated, simulated) > REFINE_SHARE
}

/// The miss of an interpolated value at a simulated one as a share of the bound, in ns; past 1 it
/// is past the bound itself.
pub fn bound_share(interpolated: f64, simulated: f64) -> f64 {
    (interpolated - simulated).abs() / arc_bound_ns(simulated)
}

/// Steps across each stretch between judged points at which the modelled curve is judged.
pub const BETWEEN_STEPS: usize = 16;

/// Rounds after the list's `refine_rounds` in which a constraint or pulse width table still gains
/// points, where a judged point misses the bound itself, and an interval of two axes past 0.8 of
/// it is judged again at its dense points; a cell whose tables miss the bound after these fails.
pub const BOUND_ROUNDS: usize = 4;

/// A point of a constraint table: the related pin's transition, and the constrained pin's where
/// the table has that axis (a pulse width table has not), in ns.
pub type ConstraintPoint = (f64, Option<f64>);

/// The grid of a constraint or pulse width table: `related_pin_transition` on index_1 and
/// `constrained_pin_transition` on index_2, which is empty for a table of one axis.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintGrid {
    pub related: Vec<f64>,
    pub constrained: Vec<f64>,
}

/// An interval of a constraint grid by its bounds on each axis.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ConstraintInterval {
    pub related: (f64, f64),
    pub constrained: Option<(f64, f64)>,
}

impl ConstraintGrid {
    fn columns(&self) -> Vec<Option<f64>> {
        match self.constrained.is_empty() {
            true => vec![None],
            false => self.constrained.iter().map(|&c| Some(c)).collect(),
        }
    }

    /// Every point, row by row of index_1.
    pub fn points(&self) -> Vec<ConstraintPoint> {
        let columns = self.columns();
        self.related.iter().flat_map(|&r| columns.iter().map(move |&c| (r, c))).collect()
    }

    pub fn intervals(&self) -> Vec<ConstraintInterval> {
        let constrained: Vec<Option<(f64, f64)>> = match self.constrained.is_empty() {
            true => vec![None],
            false => self.constrained.windows(2).map(|pair| Some((pair[0], pair[1]))).collect(),
        };
        let mut all = Vec::new();
        for pair in self.related.windows(2) {
            all.extend(constrained.iter().map(|&c| ConstraintInterval { related: (pair[0], pair[1]), constrained: c }));
        }
        all
    }

    /// Linear interpolation at a point on a table of one axis, bilinear on two, from the values
    /// that `value` gives at the grid's points; a point outside the grid extrapolates from the
    /// first or last interval.
    pub fn interpolate(&self, (related, constrained): ConstraintPoint, value: impl Fn(ConstraintPoint) -> Result<f64>) -> Result<f64> {
        let place = |axis: &[f64], x: f64| -> Result<(usize, f64)> {
            if axis.len() < 2 || axis.windows(2).any(|pair| !(pair[1] > pair[0])) || !x.is_finite() {
                bail!("interpolation at {x} on the axis {axis:?}");
            }
            let i = axis.partition_point(|&a| a <= x).saturating_sub(1).min(axis.len() - 2);
            Ok((i, (x - axis[i]) / (axis[i + 1] - axis[i])))
        };
        let (i, u) = place(&self.related, related)?;
        let (r0, r1) = (self.related[i], self.related[i + 1]);
        match (constrained, self.constrained.is_empty()) {
            (None, true) => Ok((1.0 - u) * value((r0, None))? + u * value((r1, None))?),
            (Some(c), false) => {
                let (j, v) = place(&self.constrained, c)?;
                let (c0, c1) = (Some(self.constrained[j]), Some(self.constrained[j + 1]));
                Ok((1.0 - u) * (1.0 - v) * value((r0, c0))? + (1.0 - u) * v * value((r0, c1))? + u * (1.0 - v) * value((r1, c0))? + u * v * value((r1, c1))?)
            }
            _ => bail!("a point of {} axes on a grid of {}", if constrained.is_some() { "two" } else { "one" }, if self.constrained.is_empty() { "one" } else { "two" }),
        }
    }

    /// The grid with the midpoints of a marked interval added: where its worst point `at` lies on
    /// one edge of the interval, on the axis of that edge alone, and on each axis otherwise. On an
    /// edge the table interpolates along the edge, so a miss there is the other axis's, and the
    /// midpoint of that edge becomes a grid point.
    pub fn split_at(&self, interval: ConstraintInterval, (related, constrained): ConstraintPoint) -> ConstraintGrid {
        let on_related_edge = related == interval.related.0 || related == interval.related.1;
        let on_constrained_edge = matches!((interval.constrained, constrained), (Some((low, high)), Some(c)) if c == low || c == high);
        let mut grid = self.split(&[interval]);
        if on_related_edge && !on_constrained_edge {
            grid.related = self.related.clone();
        }
        if on_constrained_edge && !on_related_edge {
            grid.constrained = self.constrained.clone();
        }
        grid
    }

    /// The grid with the midpoints of the given intervals added on each axis.
    pub fn split(&self, intervals: &[ConstraintInterval]) -> ConstraintGrid {
        let mut related = self.related.clone();
        let mut constrained = self.constrained.clone();
        for interval in intervals {
            related.push(midpoint(interval.related.0, interval.related.1));
            if let Some((low, high)) = interval.constrained {
                constrained.push(midpoint(low, high));
            }
        }
        for axis in [&mut related, &mut constrained] {
            axis.sort_by(f64::total_cmp);
            axis.dedup();
        }
        ConstraintGrid { related, constrained }
    }
}

impl ConstraintInterval {
    /// Two corners on a table of one axis, four on a table of two.
    pub fn corners(&self) -> Vec<ConstraintPoint> {
        let (r0, r1) = self.related;
        match self.constrained {
            None => vec![(r0, None), (r1, None)],
            Some((c0, c1)) => vec![(r0, Some(c0)), (r0, Some(c1)), (r1, Some(c0)), (r1, Some(c1))],
        }
    }

    pub fn centre(&self) -> ConstraintPoint {
        (midpoint(self.related.0, self.related.1), self.constrained.map(|(low, high)| midpoint(low, high)))
    }

    /// The points at which the interval is judged: its centre, and on a table of one axis also
    /// its quarter points, since a pulse width can bend near one end of an interval and still
    /// pass straight through its centre. On a table of two axes, `dense` adds the midpoints of
    /// the four edges and the quarter points of the two middle lines, where a curve that bends
    /// more along one edge than along the other misses more than at the centre.
    pub fn checks(&self, dense: bool) -> Vec<ConstraintPoint> {
        let (r0, r1) = self.related;
        match self.constrained {
            Some((c0, c1)) if dense => {
                // quarter points as a later split places them, so that a search serves both
                let (rc, cc) = (midpoint(r0, r1), midpoint(c0, c1));
                vec![
                    (rc, Some(cc)),
                    (r0, Some(cc)),
                    (r1, Some(cc)),
                    (rc, Some(c0)),
                    (rc, Some(c1)),
                    (rc, Some(midpoint(c0, cc))),
                    (rc, Some(midpoint(cc, c1))),
                    (midpoint(r0, rc), Some(cc)),
                    (midpoint(rc, r1), Some(cc)),
                ]
            }
            Some(_) => vec![self.centre()],
            None => [0.25, 0.5, 0.75].iter().map(|share| (r0 + share * (r1 - r0), None)).collect(),
        }
    }

    /// Points between the corners and the judged points of an interval of one axis, each on a
    /// parabola through the two points around it whose curvature is the second divided
    /// difference at either of them: (related, interpolated, modelled) in ns, from the corner
    /// values and the searched values at `checks`, in its order. A table of two axes has no such
    /// points.
    pub fn between_judged(&self, corners: &[f64], searched: &[(ConstraintPoint, f64)]) -> Vec<(f64, f64, f64)> {
        let (None, &[low, high]) = (self.constrained, corners) else { return Vec::new() };
        let mut nodes = vec![(self.related.0, low)];
        nodes.extend(searched.iter().map(|&((related, _), value)| (related, value)));
        nodes.push((self.related.1, high));
        let curvature = |j: usize| -> Option<f64> {
            let ((x0, f0), (x1, f1), (x2, f2)) = (*nodes.get(j.checked_sub(1)?)?, nodes[j], *nodes.get(j + 1)?);
            Some(2.0 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0))
        };
        let mut points = Vec::new();
        for (k, pair) in nodes.windows(2).enumerate() {
            let ((x0, f0), (x1, f1)) = (pair[0], pair[1]);
            for second in [curvature(k), curvature(k + 1)].into_iter().flatten() {
                for step in 1..BETWEEN_STEPS {
                    let t = step as f64 / BETWEEN_STEPS as f64;
                    let x = x0 + t * (x1 - x0);
                    let chord = (1.0 - t) * f0 + t * f1;
                    points.push((x, self.between(corners, (x, None)), chord + 0.5 * second * (x - x0) * (x - x1)));
                }
            }
        }
        points
    }

    /// Interpolation at a point inside the interval of its corner values, given in the order of
    /// `corners`.
    pub fn between(&self, corners: &[f64], (related, constrained): ConstraintPoint) -> f64 {
        let u = (related - self.related.0) / (self.related.1 - self.related.0);
        match (self.constrained, constrained, corners) {
            (Some((c0, c1)), Some(c), &[q00, q01, q10, q11]) => {
                let v = (c - c0) / (c1 - c0);
                (1.0 - u) * (1.0 - v) * q00 + (1.0 - u) * v * q01 + u * (1.0 - v) * q10 + u * v * q11
            }
            (None, None, &[q0, q1]) => (1.0 - u) * q0 + u * q1,
            _ => f64::NAN,
        }
    }

    /// The interval's bounds as bits, to remember that it was checked.
    pub fn key(&self) -> (u64, u64, u64, u64) {
        let (c0, c1) = self.constrained.unwrap_or((0.0, 0.0));
        (self.related.0.to_bits(), self.related.1.to_bits(), c0.to_bits(), c1.to_bits())
    }

    pub fn describe(&self) -> String {
        let (r0, r1) = (short(self.related.0), short(self.related.1));
        match self.constrained {
            None => format!("related {r0}..{r1} ns"),
            Some((c0, c1)) => format!("related {r0}..{r1} ns, constrained {}..{} ns", short(c0), short(c1)),
        }
    }
}

/// A transition in ns as a report gives it: at most six decimals, which every midpoint of the
/// kit's axes down to a sixteenth of an interval keeps, without trailing zeros.
pub fn short(ns: f64) -> String {
    let text = format!("{ns:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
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
    fn the_curve_between_judged_points_is_exact_on_a_parabola() {
        // a parabola with unequal values at every node, in ns, judged at the quarter points
        let parabola = |r: f64| 0.2 + 0.1 * r + 0.4 * r * r;
        let interval = ConstraintInterval { related: (0.01, 0.1325), constrained: None };
        let chord = |r: f64| parabola(0.01) + (r - 0.01) / 0.1225 * (parabola(0.1325) - parabola(0.01));
        let corners = [parabola(0.01), parabola(0.1325)];
        let searched: Vec<(ConstraintPoint, f64)> = interval.checks(false).into_iter().map(|point| (point, parabola(point.0))).collect();
        let between = interval.between_judged(&corners, &searched);
        assert_eq!(between.len(), 6 * (BETWEEN_STEPS - 1));
        for (related, interpolated, modelled) in &between {
            assert!(*related > 0.01 && *related < 0.1325);
            assert!((modelled - parabola(*related)).abs() < 1e-12, "{related}: {modelled}");
            assert!((interpolated - chord(*related)).abs() < 1e-12, "{related}: {interpolated}");
        }

        // half way from the centre to the last quarter point, 0.0865625 ns: 0.2 + 0.00865625 +
        // 0.4 * 0.0865625^2 = 0.211654 ns
        let half = between.iter().find(|(related, _, _)| (related - 0.0865625).abs() < 1e-12).unwrap();
        assert!((half.2 - 0.211654).abs() < 1e-6, "{}", half.2);

        // the corners alone give no curvature, and a table of two axes has no such points
        assert!(interval.between_judged(&corners, &[]).is_empty());
        let square = ConstraintInterval { related: (0.01, 0.5), constrained: Some((0.01, 0.5)) };
        assert!(square.between_judged(&[0.2, 0.21, 0.22, 0.23], &searched).is_empty());
    }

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
        assert!(!misses(&[1.039; 4], 1.0));
        assert!(misses(&[1.041; 4], 1.0));
        assert!(misses(&[0.959; 4], 1.0));

        // centre 10 ps: trigger at 1.6 ps
        assert!(!misses(&[0.0115; 4], 0.010));
        assert!(misses(&[0.0117; 4], 0.010));

        // past the bound itself: 50 ps at 1 ns, 2 ps at 10 ps, on either side
        assert!(bound_share(1.049, 1.0) < 1.0 && bound_share(1.051, 1.0) > 1.0);
        assert!(bound_share(0.951, 1.0) < 1.0 && bound_share(0.949, 1.0) > 1.0);
        assert!(bound_share(0.0119, 0.010) < 1.0 && bound_share(0.0121, 0.010) > 1.0);
        assert!(bound_share(0.0121, 0.010) > REFINE_SHARE && bound_share(0.0115, 0.010) < REFINE_SHARE);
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

    #[test]
    fn two_corners_on_one_axis_and_four_on_two() {
        // one axis: centre 0.3 ns, corners 0.2 and 0.44 interpolate to 0.32, trigger at 12 ps
        assert!(misses(&[0.2, 0.44], 0.3));
        assert!(!misses(&[0.2, 0.42], 0.3));
        // unequal corners, in both orders
        assert_eq!(misses(&[0.0, 0.04, 0.02, 0.06], 0.0283), misses(&[0.06, 0.02, 0.04, 0.0], 0.0283));
        assert!(!misses(&[0.0, 0.04, 0.02, 0.06], 0.0285));
        assert!(misses(&[0.0, 0.04, 0.02, 0.06], 0.0283));
    }

    #[test]
    fn a_constraint_grid_of_two_axes() {
        let grid = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: vec![0.01, 0.5, 1.5] };
        assert_eq!(grid.points().len(), 9);
        assert_eq!(grid.points()[1], (0.01, Some(0.5)));
        let intervals = grid.intervals();
        assert_eq!(intervals.len(), 4);
        let last = intervals[3];
        assert_eq!(last, ConstraintInterval { related: (0.5, 1.5), constrained: Some((0.5, 1.5)) });
        assert_eq!(last.centre(), (1.0, Some(1.0)));
        assert_eq!(last.checks(false), vec![(1.0, Some(1.0))]);
        let dense = last.checks(true);
        assert_eq!(dense[0], (1.0, Some(1.0)));
        let expected = [(0.5, Some(1.0)), (1.5, Some(1.0)), (1.0, Some(0.5)), (1.0, Some(1.5)), (1.0, Some(0.75)), (1.0, Some(1.25)), (0.75, Some(1.0)), (1.25, Some(1.0))];
        assert_eq!(dense.len(), 9);
        assert!(expected.iter().all(|point| dense.contains(point)), "{dense:?}");
        // corners 5, 8, 9 and 17, a quarter of the way on the first axis and at the centre of the second
        let by_hand = 0.75 * 0.5 * 5.0 + 0.75 * 0.5 * 8.0 + 0.25 * 0.5 * 9.0 + 0.25 * 0.5 * 17.0;
        assert!((last.between(&[5.0, 8.0, 9.0, 17.0], (0.75, Some(1.0))) - by_hand).abs() < 1e-12);
        assert!(last.between(&[5.0, 8.0], (0.75, Some(1.0))).is_nan());
        assert_eq!(last.corners(), vec![(0.5, Some(0.5)), (0.5, Some(1.5)), (1.5, Some(0.5)), (1.5, Some(1.5))]);
        assert_ne!(intervals[1].key(), intervals[2].key());

        let refined = grid.split(&[intervals[2]]);
        assert_eq!(refined.related, vec![0.01, 0.5, 1.0, 1.5]);
        assert_eq!(refined.constrained, vec![0.01, 0.255, 0.5, 1.5]);
        assert_eq!(refined.intervals().len(), 9);
    }

    #[test]
    fn a_miss_on_an_edge_splits_along_that_edge_alone() {
        let grid = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: vec![0.01, 0.5, 1.5] };
        let last = ConstraintInterval { related: (0.5, 1.5), constrained: Some((0.5, 1.5)) };
        let axes = |at: ConstraintPoint| {
            let split = grid.split_at(last, at);
            (split.related, split.constrained)
        };
        let (kit, halved) = (vec![0.01, 0.5, 1.5], vec![0.01, 0.5, 1.0, 1.5]);
        // on either related edge only the constrained axis gains 1.0, and the other way round
        assert_eq!(axes((0.5, Some(1.0))), (kit.clone(), halved.clone()));
        assert_eq!(axes((1.5, Some(1.25))), (kit.clone(), halved.clone()));
        assert_eq!(axes((1.0, Some(0.5))), (halved.clone(), kit.clone()));
        assert_eq!(axes((0.75, Some(1.5))), (halved.clone(), kit.clone()));
        // inside, both axes
        assert_eq!(axes((1.0, Some(1.0))), (halved.clone(), halved.clone()));
        assert_eq!(axes((1.0, Some(0.75))), (halved.clone(), halved.clone()));
        // a pulse width interval gains its midpoint
        let pulse = ConstraintGrid { related: kit.clone(), constrained: Vec::new() };
        let split = pulse.split_at(ConstraintInterval { related: (0.5, 1.5), constrained: None }, (0.75, None));
        assert_eq!((split.related, split.constrained), (halved, Vec::new()));
    }

    #[test]
    fn constraint_interpolation_off_the_grid_and_in_the_last_interval() {
        // corners of every interval differ: 1 + 3r + 5c + 7rc on an uneven grid, which bilinear
        // interpolation gives exactly inside any interval
        let grid = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: vec![0.01, 0.255, 0.5, 1.5] };
        let surface = |(r, c): ConstraintPoint| -> Result<f64> {
            let c = c.context("two axes")?;
            Ok(1.0 + 3.0 * r + 5.0 * c + 7.0 * r * c)
        };
        for (r, c) in [(0.157, 0.157), (0.157, 1.2), (1.2, 0.157), (1.2, 1.2), (1.49, 1.49), (0.5, 0.3)] {
            let exact = surface((r, Some(c))).unwrap();
            assert!((grid.interpolate((r, Some(c)), surface).unwrap() - exact).abs() < 1e-12, "({r}, {c})");
        }
        // by hand in the last interval of both axes: corners 0.5/0.5, 0.5/1.5, 1.5/0.5, 1.5/1.5
        let table = |(r, c): ConstraintPoint| -> Result<f64> {
            Ok(match (r, c.context("two axes")?) {
                (r, c) if r == 0.5 && c == 0.5 => 5.0,
                (r, c) if r == 0.5 && c == 1.5 => 8.0,
                (r, c) if r == 1.5 && c == 0.5 => 9.0,
                (r, c) if r == 1.5 && c == 1.5 => 17.0,
                _ => 0.0,
            })
        };
        let by_hand = 0.3 * 0.3 * 5.0 + 0.3 * 0.7 * 8.0 + 0.7 * 0.3 * 9.0 + 0.7 * 0.7 * 17.0;
        assert!((grid.interpolate((1.2, Some(1.2)), table).unwrap() - by_hand).abs() < 1e-12);

        // one axis, in the last interval and past it
        let pulse = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: Vec::new() };
        let line = |(r, _): ConstraintPoint| -> Result<f64> { Ok(if r == 0.01 { 0.19 } else if r == 0.5 { 0.31 } else { 0.43 }) };
        assert!((pulse.interpolate((1.2, None), line).unwrap() - (0.31 + 0.7 * 0.12)).abs() < 1e-12);
        assert!((pulse.interpolate((2.0, None), line).unwrap() - (0.31 + 1.5 * 0.12)).abs() < 1e-12);

        // a point of the wrong shape, a value that fails, and an axis that does not increase
        assert!(pulse.interpolate((1.2, Some(0.5)), line).is_err());
        assert!(grid.interpolate((1.2, None), surface).is_err());
        assert!(grid.interpolate((1.2, Some(0.3)), |_| -> Result<f64> { bail!("no result") }).is_err());
        let garbled = ConstraintGrid { related: vec![0.5, 0.01, 1.5], constrained: Vec::new() };
        assert!(garbled.interpolate((1.2, None), line).is_err());
    }

    #[test]
    fn transitions_read_short_in_a_report() {
        assert_eq!(short(0.07125000000000001), "0.07125");
        assert_eq!(short(0.31625000000000003), "0.31625");
        assert_eq!(short(1.0), "1");
        assert_eq!(short(0.040625), "0.040625");
        let interval = ConstraintInterval { related: (0.01, 0.07125000000000001), constrained: Some((1.0, 1.5)) };
        assert_eq!(interval.describe(), "related 0.01..0.07125 ns, constrained 1..1.5 ns");
    }

    #[test]
    fn a_pulse_width_grid_of_one_axis() {
        let grid = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: Vec::new() };
        assert_eq!(grid.points(), vec![(0.01, None), (0.5, None), (1.5, None)]);
        let intervals = grid.intervals();
        assert_eq!(intervals.len(), 2);
        assert_eq!(intervals[0].corners(), vec![(0.01, None), (0.5, None)]);
        assert_eq!(intervals[1].centre(), (1.0, None));
        assert_eq!(intervals[1].checks(false), vec![(0.75, None), (1.0, None), (1.25, None)]);
        assert_eq!(intervals[1].checks(true), intervals[1].checks(false));
        assert!((intervals[1].between(&[0.31, 0.43], (0.75, None)) - 0.34).abs() < 1e-12);
        assert!(intervals[1].between(&[0.31, 0.43, 0.5, 0.6], (0.75, None)).is_nan());
        let refined = grid.split(&intervals);
        assert_eq!(refined.related, vec![0.01, 0.255, 0.5, 1.0, 1.5]);
        assert!(refined.constrained.is_empty());
    }
}
