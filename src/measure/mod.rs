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

    /// First crossing of `level` in direction `edge` at or after `after`, interpolated linearly.
    pub fn crossing(&self, level: f64, edge: Edge, after: f64) -> Result<f64> {
        for i in 1..self.time.len() {
            if self.time[i] < after {
                continue;
            }
            let (v0, v1) = (self.value[i - 1], self.value[i]);
            let crossed = match edge {
                Edge::Rise => v0 < level && v1 >= level,
                Edge::Fall => v0 > level && v1 <= level,
            };
            if crossed {
                let t0 = self.time[i - 1];
                let t = t0 + (level - v0) * (self.time[i] - t0) / (v1 - v0);
                if t >= after {
                    return Ok(t);
                }
            }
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
    let t_in = input.crossing(vdd * input_pct / 100.0, input_edge, after)?;

    // the output may start moving before the input reaches its threshold
    let t_out = output.crossing(vdd * output_pct / 100.0, output_edge, after)?;
    let (first, second) = match output_edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let t_first = output.crossing(vdd * first / 100.0, output_edge, after)?;
    let t_second = output.crossing(vdd * second / 100.0, output_edge, t_first)?;

    if let Some(settle_by) = settle_by {
        let settled = output.at(settle_by)?;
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
