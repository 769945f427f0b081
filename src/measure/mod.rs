pub mod bisect;
pub mod constraint;
pub mod solver;

use anyhow::{Result, bail};

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// Thresholds in percent of the supply, as the library header states them.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &crate::kit::header::Header) -> Thresholds {
        Thresholds {
            input_rise: header.input_threshold_pct_rise,
            input_fall: header.input_threshold_pct_fall,
            output_rise: header.output_threshold_pct_rise,
            output_fall: header.output_threshold_pct_fall,
            slew_lower_rise: header.slew_lower_threshold_pct_rise,
            slew_lower_fall: header.slew_lower_threshold_pct_fall,
            slew_upper_rise: header.slew_upper_threshold_pct_rise,
            slew_upper_fall: header.slew_upper_threshold_pct_fall,
            slew_derate: header.slew_derate_from_library,
        }
    }

    /// Full 0 to 100 percent time of a straight ramp whose measured slew is `slew`.
    pub fn ramp_time(&self, slew: f64, edge: Edge) -> f64 {
        let (lower, upper) = match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_lower_fall, self.slew_upper_fall),
        };
        slew * self.slew_derate * 100.0 / (upper - lower)
    }
}

/// The interpolant that placed a crossing: a cubic through two solver points on each side of it, a
/// quadratic where one side has a single point (the first and last interval), a line where the
/// waveform has two points or the caller asks for one. A jump between two points at one time
/// stamp is a line too.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fit {
    Line,
    Quadratic,
    Cubic,
}

/// A threshold crossing and the fit that placed it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub time: f64,
    pub fit: Fit,
}

/// Lagrange interpolant in the interval's own time, which runs from 0 at its first point to 1 at
/// its second, so that no power of raw seconds is formed.
struct Stencil {
    start: f64,
    length: f64,
    nodes: Vec<(f64, f64)>,
}

impl Stencil {
    fn value(&self, u: f64) -> f64 {
        let mut total = 0.0;
        for (k, &(uk, vk)) in self.nodes.iter().enumerate() {
            let mut weight = 1.0;
            for (j, &(uj, _)) in self.nodes.iter().enumerate() {
                if j != k {
                    weight *= (u - uj) / (uk - uj);
                }
            }
            total += weight * vk;
        }
        total
    }

    fn fit(&self) -> Fit {
        match self.nodes.len() {
            2 => Fit::Line,
            3 => Fit::Quadratic,
            _ => Fit::Cubic,
        }
    }
}

/// Waveform of one node, time and voltage of equal length, time increasing.
pub struct Wave<'a> {
    pub time: &'a [f64],
    pub value: &'a [f64],
}

impl<'a> Wave<'a> {
    pub fn new(time: &'a [f64], value: &'a [f64]) -> Result<Wave<'a>> {
        if time.len() != value.len() || time.len() < 2 {
            bail!("waveform has {} time points and {} values", time.len(), value.len());
        }
        if time.windows(2).any(|pair| !(pair[1] >= pair[0])) {
            bail!("waveform time does not increase");
        }
        if value.iter().any(|v| !v.is_finite()) {
            bail!("waveform holds a value that is not finite");
        }
        Ok(Wave { time, value })
    }

    /// First crossing of `level` in direction `edge` at or after `after`, on the fit through the
    /// solver points around it.
    pub fn crossing(&self, level: f64, edge: Edge, after: f64) -> Result<Crossing> {
        self.first(level, edge, after, Fit::Cubic)
    }

    /// First crossing at or after `after` on a straight line between the two solver points
    /// around it.
    pub fn line_crossing(&self, level: f64, edge: Edge, after: f64) -> Result<Crossing> {
        self.first(level, edge, after, Fit::Line)
    }

    /// Every crossing of `level` in direction `edge` within [from, until], in time order.
    pub fn crossings(&self, level: f64, edge: Edge, from: f64, until: f64) -> Result<Vec<Crossing>> {
        self.scan(level, edge, from, until, Fit::Cubic, false)
    }

    /// Value at time `t` on the same fit that `crossing` uses, so that the value at a crossing
    /// time sits on its level.
    pub fn fitted(&self, t: f64) -> Result<f64> {
        let last = self.time.len() - 1;
        if !(t >= self.time[0] && t <= self.time[last]) {
            bail!("time {t:.4e} s lies outside the waveform");
        }
        let end = self.time.partition_point(|&x| x < t);
        if self.time[end] == t {
            return Ok(self.value[end]);
        }
        let stencil = self.stencil(end - 1, end, Fit::Cubic)?;
        Ok(stencil.value((t - stencil.start) / stencil.length))
    }

    fn first(&self, level: f64, edge: Edge, after: f64, largest: Fit) -> Result<Crossing> {
        if let Some(&crossing) = self.scan(level, edge, after, f64::INFINITY, largest, true)?.first() {
            return Ok(crossing);
        }
        bail!(
            "no {} crossing of {:.4} V after {:.4e} s",
            match edge {
                Edge::Rise => "rising",
                Edge::Fall => "falling",
            },
            level,
            after
        )
    }

    fn scan(&self, level: f64, edge: Edge, from: f64, until: f64, largest: Fit, first_only: bool) -> Result<Vec<Crossing>> {
        if !level.is_finite() || from.is_nan() || until.is_nan() {
            bail!("no crossing can be sought at {level} V between {from:e} and {until:e} s");
        }
        let mut found = Vec::new();
        for i in 1..self.time.len() {
            if self.time[i] < from {
                continue;
            }
            if self.time[i - 1] > until {
                break;
            }
            let (v0, v1) = (self.value[i - 1], self.value[i]);
            let crossed = match edge {
                Edge::Rise => v0 < level && v1 >= level,
                Edge::Fall => v0 > level && v1 <= level,
            };
            if !crossed {
                continue;
            }
            let crossing = self.root(i - 1, i, level, edge, largest)?;
            if crossing.time >= from && crossing.time <= until {
                found.push(crossing);
                if first_only {
                    break;
                }
            }
        }
        Ok(found)
    }

    /// Crossing inside the interval from solver point `start` to `end`, whose values lie on either
    /// side of `level`. The fit takes both end values, so bisection keeps the root bracketed.
    fn root(&self, start: usize, end: usize, level: f64, edge: Edge, largest: Fit) -> Result<Crossing> {
        if self.time[end] == self.time[start] {
            return Ok(Crossing { time: self.time[end], fit: Fit::Line });
        }
        let stencil = self.stencil(start, end, largest)?;
        let sign = match edge {
            Edge::Rise => 1.0,
            Edge::Fall => -1.0,
        };
        let (mut low, mut high) = (0.0, 1.0);
        while high - low > f64::EPSILON {
            let middle = 0.5 * (low + high);
            if sign * (stencil.value(middle) - level) < 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let time = (stencil.start + high * stencil.length).min(self.time[end]);
        Ok(Crossing { time, fit: stencil.fit() })
    }

    /// The interval's two solver points and, up to `largest`, the nearest point of a distinct time
    /// on each side.
    fn stencil(&self, start: usize, end: usize, largest: Fit) -> Result<Stencil> {
        let (t0, t1) = (self.time[start], self.time[end]);
        let mut points = vec![start, end];
        if largest != Fit::Line {
            if let Some(before) = (0..start).rev().find(|&j| self.time[j] != t0) {
                points.insert(0, before);
            }
            if let Some(after) = (end + 1..self.time.len()).find(|&k| self.time[k] != t1) {
                points.push(after);
            }
        }
        if points.windows(2).any(|pair| !(self.time[pair[1]] > self.time[pair[0]])) {
            bail!("waveform time does not increase around {t0:.4e} s");
        }
        if points.iter().any(|&k| !self.value[k].is_finite()) {
            bail!("waveform holds a value that is not finite around {t0:.4e} s");
        }
        let length = t1 - t0;
        let nodes = points.iter().map(|&k| ((self.time[k] - t0) / length, self.value[k])).collect();
        Ok(Stencil { start: t0, length, nodes })
    }

    /// Value at time `t`, interpolated linearly.
    pub fn at(&self, t: f64) -> Result<f64> {
        let last = self.time.len() - 1;
        if t < self.time[0] || t > self.time[last] {
            bail!("time {t:.4e} s lies outside the waveform");
        }
        let i = self.time.partition_point(|&x| x < t).max(1);
        let (t0, t1) = (self.time[i - 1], self.time[i]);
        if t1 == t0 {
            return Ok(self.value[i]);
        }
        Ok(self.value[i - 1] + (t - t0) * (self.value[i] - self.value[i - 1]) / (t1 - t0))
    }
}

/// Delay and transition of one output edge caused by one input edge.
#[derive(Debug, Clone, Copy, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct EdgeResult {
    pub delay: f64,
    pub transition: f64,
}

/// Measures the output edge that follows the input edge starting at `after`.
/// `settle_by` is the time by which the output must sit within 2 percent of the swing of its
/// final rail, so that a window too short for the load is an error and not a short value. It is
/// None for the last edge of a transient that stops once the output has passed its last threshold.
pub fn delay_and_transition(
    input: &Wave,
    input_edge: Edge,
    output: &Wave,
    output_edge: Edge,
    vdd: f64,
    thresholds: &Thresholds,
    after: f64,
    settle_by: Option<f64>,
) -> Result<EdgeResult> {
    let input_pct = match input_edge {
        Edge::Rise => thresholds.input_rise,
        Edge::Fall => thresholds.input_fall,
    };
    let (output_pct, lower, upper) = match output_edge {
        Edge::Rise => (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise),
        Edge::Fall => (thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall),
    };

    // ngspice puts a solver point on every corner of the input's PWL source, so a line between
    // solver points is exact on its ramp, where a cubic whose points straddle a corner is not
    let t_in = input.line_crossing(vdd * input_pct / 100.0, input_edge, after)?.time;

    // the output may start moving before the input reaches its threshold
    let t_out = output.crossing(vdd * output_pct / 100.0, output_edge, after)?.time;
    let (first, second) = match output_edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let t_first = output.crossing(vdd * first / 100.0, output_edge, after)?.time;
    let t_second = output.crossing(vdd * second / 100.0, output_edge, t_first)?.time;

    if let Some(settle_by) = settle_by {
        let settled = output.fitted(settle_by)?;
        let target = match output_edge {
            Edge::Rise => vdd,
            Edge::Fall => 0.0,
        };
        if (settled - target).abs() > 0.02 * vdd {
            bail!(
                "output sits at {settled:.4} V at {settle_by:.4e} s, not within 2 percent of {target} V; the window is too short"
            );
        }
    }
    Ok(EdgeResult { delay: t_out - t_in, transition: (t_second - t_first) / thresholds.slew_derate })
}

/// Charge delivered by a source over [from, to] by the trapezoidal rule on its current.
pub fn charge(current: &Wave, from: f64, to: f64) -> Result<f64> {
    let last = current.time.len() - 1;
    if from < current.time[0] || to > current.time[last] || to <= from {
        bail!("charge window {from:.4e} to {to:.4e} s lies outside the waveform");
    }
    let mut total = 0.0;
    let mut t_prev = from;
    let mut i_prev = current.at(from)?;
    for k in 0..current.time.len() {
        let t = current.time[k];
        if t <= from {
            continue;
        }
        if t >= to {
            break;
        }
        total += 0.5 * (i_prev + current.value[k]) * (t - t_prev);
        t_prev = t;
        i_prev = current.value[k];
    }
    let i_end = current.at(to)?;
    total += 0.5 * (i_prev + i_end) * (to - t_prev);
    Ok(total)
}

/// Lowest and highest value over [from, to], the interpolated ends included.
pub fn span(wave: &Wave, from: f64, to: f64) -> Result<(f64, f64)> {
    if !(to > from) {
        bail!("window {from:.4e} to {to:.4e} s is empty");
    }
    let (first, last) = (wave.at(from)?, wave.at(to)?);
    let inside = wave.time.iter().zip(wave.value).filter(|&(&t, _)| t > from && t < to).map(|(_, &v)| v);
    Ok(inside.chain([first, last]).fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), v| (low.min(v), high.max(v))))
}

#[cfg(test)]
pub(crate) mod tests;
