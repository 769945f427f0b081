pub mod cache;
pub mod pool;
pub mod search;
pub mod seeds;
pub mod worker;

use serde::{Deserialize, Serialize};

use crate::measure::solver::weight;
use crate::measure::{Edge, Thresholds};

/// Bumped whenever measurement code or the meaning of a result changes.
pub const SCHEMA: u32 = 4;

/// One deck and the points it is driven over.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Job {
    pub id: String,
    pub deck: String,
    /// Seed of the mismatch draws; None for nominal decks. A worker keeps the last sample deck
    /// it parsed and draws the next sample of the same deck text from it.
    pub seed: Option<u64>,
    pub points: Vec<Point>,
    /// Bisections run on the same deck after the points.
    #[serde(default)]
    pub searches: Vec<search::Search>,
}

impl Job {
    /// Transients the job may run: its points, and for each search the trials it may run.
    pub fn planned(&self) -> usize {
        self.points.len() + self.searches.iter().map(search::Search::most_trials).sum::<usize>()
    }

    /// The same transients each weighted by its largest step, one at the nominal 10 ps.
    pub fn weighted(&self) -> f64 {
        let points: f64 = self.points.iter().map(|point| weight(point.tran.max_step)).sum();
        let searches: f64 = self.searches.iter().map(|search| search.most_trials() as f64 * weight(search.max_step)).sum();
        points + searches
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Tran {
    pub step: f64,
    pub stop: f64,
    pub max_step: f64,
    /// Ends the transient early, POINTS_AFTER_STOP solver points after the condition holds; `stop`
    /// is then the latest end.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub until: Option<Until>,
}

/// A level that a node must pass after the last input ramp has ended. ngspice's `stop when` tests
/// a level, not a crossing, and an output that returns to where it started already sits past its
/// last threshold at t = 0, so the condition is armed only from `armed`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Until {
    /// Seconds.
    pub armed: f64,
    pub node: String,
    pub edge: Edge,
    /// Volts.
    pub level: f64,
}

/// Solver points run after a stop fires, so that a cubic has two points beyond the last threshold.
pub const POINTS_AFTER_STOP: usize = 3;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Point {
    /// ngspice commands run before the transient, `alter` on the load and the sources.
    pub commands: Vec<String>,
    pub tran: Tran,
    pub vdd: f64,
    pub measures: Vec<Measure>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "snake_case")]
pub enum Measure {
    /// Delay and transition of the output edge caused by the input edge that starts at `after`.
    Edge {
        input: String,
        input_edge: Edge,
        output: String,
        output_edge: Edge,
        after: f64,
        /// Time by which the output sits at its new rail; None for the last edge of a transient
        /// that ends on a stop condition.
        settle_by: Option<f64>,
        thresholds: Thresholds,
    },
    /// Charge through a voltage source's current vector over a window.
    Charge { current: String, from: f64, to: f64 },
    /// Lowest and highest value of a node over a window.
    Span { node: String, from: f64, to: f64 },
    /// Static power of the state that the transient ends in: the supply's current, and the power
    /// that the input sources deliver, at a DC operating point solved from every node's final
    /// voltage. `inputs` pairs each input source with its node.
    Static { supply: String, inputs: Vec<(String, String)> },
}

impl Measure {
    pub fn vectors(&self) -> Vec<&str> {
        match self {
            Measure::Edge { input, output, .. } => vec![input, output],
            Measure::Charge { current, .. } => vec![current],
            Measure::Span { node, .. } => vec![node],
            Measure::Static { .. } => Vec::new(),
        }
    }

    /// Number of values the measure returns.
    pub fn width(&self) -> usize {
        match self {
            Measure::Edge { .. } | Measure::Span { .. } | Measure::Static { .. } => 2,
            Measure::Charge { .. } => 1,
        }
    }
}

/// Values of every measure of every point, in job order.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct JobResult {
    pub points: Vec<Vec<Vec<f64>>>,
    #[serde(default)]
    pub searches: Vec<search::SearchResult>,
    /// ngspice's own analysis time for the job, in seconds.
    pub analysis_seconds: f64,
}

impl JobResult {
    /// A result fits its job when every point and measure has the right number of finite values.
    pub fn fits(&self, job: &Job) -> bool {
        self.points.len() == job.points.len()
            && self.points.iter().zip(&job.points).all(|(values, point)| {
                values.len() == point.measures.len()
                    && values
                        .iter()
                        .zip(&point.measures)
                        .all(|(v, m)| v.len() == m.width() && v.iter().all(|x| x.is_finite()))
            })
            && self.searches.len() == job.searches.len()
            && self.searches.iter().all(search::SearchResult::fits)
    }
}
