use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::function::{self, Function, assignments, with_stored};
use super::{CapacitanceDescription, ClockGateDescription, Description, FfDescription, Kind, LatchDescription};
use crate::jobs::{Measure, Point, Tran, Until};
use crate::liberty::model::TableKind;
use crate::measure::{Edge, Thresholds};

const NS: f64 = 1e-9;
const PF: f64 = 1e-12;

/// Slew of the edges that set up a state and are not measured, in ns.
pub const FAST_SLEW_NS: f64 = 0.01;

#[derive(Debug, Clone, PartialEq)]
pub struct Ramp {
    pub start: f64,
    pub time: f64,
    pub level: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub initial: bool,
    pub ramps: Vec<Ramp>,
}

impl Source {
    pub fn at(initial: bool) -> Source {
        Source { initial, ramps: Vec::new() }
    }

    fn ramp(&mut self, start: f64, time: f64, level: bool) {
        self.ramps.push(Ramp { start, time, level });
    }

    /// PWL pairs in volts; ramps must not overlap.
    pub fn pwl(&self, vdd: f64) -> Result<Vec<(f64, f64)>> {
        let volts = |level: bool| if level { vdd } else { 0.0 };
        let mut pairs = vec![(0.0, volts(self.initial))];
        let mut level = self.initial;
        for ramp in &self.ramps {
            let last = pairs.last().expect("pairs start with t = 0").0;
            if ramp.start <= last || ramp.time <= 0.0 {
                bail!("ramps overlap or have no length at {:e} s", ramp.start);
            }
            pairs.push((ramp.start, volts(level)));
            pairs.push((ramp.start + ramp.time, volts(ramp.level)));
            level = ramp.level;
        }
        Ok(pairs)
    }
}

/// What a measure of a timing deck fills, and in which side state it was taken.
#[derive(Debug, Clone, PartialEq)]
pub enum Target {
    Timing { timing: usize, delay: TableKind, transition: TableKind, state: String },
    /// Supply charge over the window of a measured output edge.
    Energy { timing: usize, edge: Edge, state: String },
    Capacitance { edge: Edge },
    /// Supply charge while an input toggles and the outputs stay put.
    InputEnergy { edge: Edge },
    /// Static power of a state at its DC operating point.
    Leakage,
    /// Lowest and highest level of an output that must sit at `level`.
    Level { output: String, level: bool },
    /// Lowest and highest level of an output that must not move.
    Still { output: String },
}

/// Name of the supply's current vector.
pub const SUPPLY_CURRENT: &str = "v_vpwr#branch";

/// One transient: the input waveforms, its length and what it measures.
#[derive(Debug, Clone)]
pub struct Stimulus {
    pub sources: BTreeMap<String, Source>,
    pub stop: f64,
    pub measures: Vec<(Measure, Target)>,
    /// Condition that ends the transient before `stop`, on sample decks.
    pub until: Option<Until>,
}

/// A timing group as Liberty will hold it, with the kit table whose grid it takes.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingSpec {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: String,
    pub kinds: Vec<TableKind>,
    /// Condition of a table that holds some side states of the unconditional spec; no measure
    /// names such a spec.
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
}

impl TimingSpec {
    /// The kit's name for the timing type, combinational when none is written.
    pub fn kit_type(&self) -> &str {
        self.timing_type.as_deref().unwrap_or("combinational")
    }
}

pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

pub fn source_name(pin: &str) -> String {
    format!("v_{}", pin.to_ascii_lowercase())
}

pub fn load_name(pin: &str) -> String {
    format!("c_{}", pin.to_ascii_lowercase())
}

fn output_edge(input: Edge, sense: &str) -> Edge {
    if sense == "negative_unate" { input.opposite() } else { input }
}

fn kinds_for(edge: Edge) -> (TableKind, TableKind) {
    match edge {
        Edge::Rise => (TableKind::CellRise, TableKind::RiseTransition),
        Edge::Fall => (TableKind::CellFall, TableKind::FallTransition),
    }
}

const ALL_KINDS: [TableKind; 4] = [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];

fn spec(pin: &str, related_pin: &str, timing_type: &str, timing_sense: &str, kinds: &[TableKind]) -> TimingSpec {
    TimingSpec {
        pin: pin.to_string(),
        related_pin: related_pin.to_string(),
        timing_type: Some(timing_type.to_string()),
        timing_sense: timing_sense.to_string(),
        kinds: kinds.to_vec(),
        when: None,
        sdf_cond: None,
    }
}

pub fn timings(description: &Description) -> Vec<TimingSpec> {
    match description.kind {
        Kind::Combinational => description.arcs.iter().map(|arc| spec(&arc.to, &arc.from, "combinational", &arc.sense, &ALL_KINDS)).collect(),
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().expect("checked when read");
            let mut specs = vec![spec(&ff.output_pin, &ff.clock_pin, "rising_edge", "non_unate", &ALL_KINDS)];
            for path in &ff.paths {
                let when = Function::parse(&path.when).expect("checked when read");
                specs.push(TimingSpec {
                    when: Some(path.when.clone()),
                    sdf_cond: Some(function::sdf_cond(&when).expect("checked when read")),
                    ..specs[0].clone()
                });
            }
            if let Some(clear) = &ff.clear_pin {
                specs.push(spec(&ff.output_pin, clear, "clear", "positive_unate", &[TableKind::CellFall, TableKind::FallTransition]));
            }
            specs
        }
        Kind::Latch => {
            let latch = description.latch.as_ref().expect("checked when read");
            let opening = if latch.open_level().expect("checked when read") { "rising_edge" } else { "falling_edge" };
            vec![
                spec(&latch.output_pin, &latch.data_pin, "combinational", "positive_unate", &ALL_KINDS),
                spec(&latch.output_pin, &latch.enable_pin, opening, "non_unate", &ALL_KINDS),
            ]
        }
        Kind::ClockGate => {
            let gate = description.clock_gate.as_ref().expect("checked when read");
            vec![spec(&gate.output_pin, &gate.clock_pin, "combinational", "positive_unate", &ALL_KINDS)]
        }
    }
}

/// Held inputs as a state name, `PIN=0` or `PIN=1` in pin order.
fn state_name(description: &Description, held: &BTreeMap<String, bool>) -> String {
    let names: Vec<String> = description.inputs().filter_map(|pin| held.get(&pin.name).map(|level| format!("{}={}", pin.name, u8::from(*level)))).collect();
    names.join(" ")
}

/// Inputs of a clock gate's enable, in pin order.
fn enable_inputs(description: &Description, gate: &ClockGateDescription) -> Vec<String> {
    description.inputs().map(|pin| pin.name.clone()).filter(|name| *name == gate.enable_pin || gate.test_pin.as_ref() == Some(name)).collect()
}

/// One side state of a flop's clock to output arc: the data pin that switches and the levels of
/// the other inputs.
#[derive(Debug, Clone, PartialEq)]
struct SideState {
    data: String,
    held: BTreeMap<String, bool>,
    name: String,
}

/// For every path of a flop, each level of the inputs other than the clock and the path's data
/// that its `when` allows. A state in which the data does not set Q whatever Q held is an error.
fn side_states(description: &Description, ff: &FfDescription) -> Result<Vec<SideState>> {
    let next_state = Function::parse(&ff.next_state)?;
    let mut states = Vec::new();
    for path in &ff.paths {
        let when = Function::parse(&path.when)?;
        let others: Vec<String> = description.inputs().map(|pin| pin.name.clone()).filter(|name| *name != ff.clock_pin && *name != path.data).collect();
        for held in assignments(&others) {
            if !when.eval(&held)? {
                continue;
            }
            for (data, stored) in [(false, false), (false, true), (true, false), (true, true)] {
                let mut levels = with_stored(&held, stored);
                levels.insert(path.data.clone(), data);
                if next_state.eval(&levels)? != data {
                    bail!("under `{}` with {} the next state `{}` does not follow {}", path.when, state_name(description, &held), ff.next_state, path.data);
                }
            }
            let name = state_name(description, &held);
            states.push(SideState { data: path.data.clone(), held, name });
        }
        if !states.iter().any(|state| state.data == path.data) {
            bail!("no level of the other inputs meets `{}`, the condition of the path from {}", path.when, path.data);
        }
    }
    Ok(states)
}

/// Levels of the enable inputs under which a clock gate passes the clock, in counting order.
fn gate_states(description: &Description, gate: &ClockGateDescription) -> Result<Vec<BTreeMap<String, bool>>> {
    let enable = Function::parse(&gate.enable)?;
    let mut states = Vec::new();
    for levels in assignments(&enable_inputs(description, gate)) {
        if enable.eval(&levels)? {
            states.push(levels);
        }
    }
    if states.is_empty() {
        bail!("the clock gate's enable `{}` is never true", gate.enable);
    }
    Ok(states)
}

/// Fails where a description leaves the stimulus without a state it needs: a path whose data
/// does not set Q, a latch enable without one open level, a clock gate that never passes the
/// clock, or a leakage state that no clock edge or closing latch can store.
pub fn check_states(description: &Description) -> Result<()> {
    match description.kind {
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().context("a flip-flop without [ff]")?;
            for path in &ff.paths {
                let when = Function::parse(&path.when)?;
                function::sdf_cond(&when).with_context(|| format!("when of the path from {}", path.data))?;
            }
            side_states(description, ff)?;
        }
        Kind::Latch => {
            description.latch.as_ref().context("a latch without [latch]")?.open_level()?;
        }
        Kind::ClockGate => {
            gate_states(description, description.clock_gate.as_ref().context("a clock gate without [clock_gate]")?)?;
        }
        Kind::Combinational => {}
    }
    for state in leakage_states(description) {
        storing(description, &state).with_context(|| format!("leakage state {}", state.when))?;
    }
    Ok(())
}

/// Settle windows that an energy window spans. The output is within 2 percent of its rail after
/// one, while 2 percent of a 0.18 pF load at 1.8 V is 11.7 fJ, more than inv_1's own energy; after
/// 2.5 an exponential tail has dropped below 0.01 percent.
const ENERGY_SETTLES: f64 = 2.5;

struct Timeline<'a> {
    thresholds: &'a Thresholds,
    settle: f64,
    /// Measured edges also measure the supply's charge, over a window of ENERGY_SETTLES.
    energy: bool,
    stimulus: Stimulus,
}

impl<'a> Timeline<'a> {
    fn new(description: &'a Description, thresholds: &'a Thresholds, load_pf: f64) -> Timeline<'a> {
        let sources = description.inputs().map(|p| (p.name.clone(), Source::at(false))).collect();
        Timeline {
            thresholds,
            settle: (description.settle_ns + description.settle_ns_per_pf * load_pf) * NS,
            energy: false,
            stimulus: Stimulus { sources, stop: 0.0, measures: Vec::new(), until: None },
        }
    }

    fn ramp_time(&self, slew_ns: f64, edge: Edge) -> f64 {
        self.thresholds.ramp_time(slew_ns * NS, edge)
    }

    /// The level that a source ends at so far.
    fn level(&self, pin: &str) -> bool {
        let source = &self.stimulus.sources[pin];
        source.ramps.last().map(|ramp| ramp.level).unwrap_or(source.initial)
    }

    /// Fast edges from `start` that bring each pin to its level, where it is not there yet;
    /// returns the end of the last.
    fn set_all(&mut self, levels: &BTreeMap<String, bool>, start: f64) -> f64 {
        let mut end = start;
        for (pin, &level) in levels {
            if self.level(pin) != level {
                end = end.max(self.set(pin, start, level));
            }
        }
        end
    }

    fn set_initial(&mut self, pin: &str, level: bool) {
        self.stimulus.sources.get_mut(pin).expect("input pin").initial = level;
    }

    /// A fast edge that sets up a state; returns its end.
    fn set(&mut self, pin: &str, start: f64, level: bool) -> f64 {
        let edge = if level { Edge::Rise } else { Edge::Fall };
        let time = self.ramp_time(FAST_SLEW_NS, edge);
        self.stimulus.sources.get_mut(pin).expect("input pin").ramp(start, time, level);
        start + time
    }

    /// A measured edge on `pin` that moves `output`; returns the time by which it has settled, or
    /// for a timeline that measures energy, the end of the energy window.
    fn switch(&mut self, pin: &str, start: f64, slew_ns: f64, level: bool, output: &str, out_edge: Edge, target: Target) -> f64 {
        let edge = if level { Edge::Rise } else { Edge::Fall };
        let time = self.ramp_time(slew_ns, edge);
        self.stimulus.sources.get_mut(pin).expect("input pin").ramp(start, time, level);
        let settle_by = start + time + self.settle;
        let measure = Measure::Edge {
            input: node(pin),
            input_edge: edge,
            output: node(output),
            output_edge: out_edge,
            after: start,
            settle_by: Some(settle_by),
            thresholds: *self.thresholds,
        };
        let energy = match &target {
            Target::Timing { timing, state, .. } if self.energy => Some(Target::Energy { timing: *timing, edge: out_edge, state: state.clone() }),
            _ => None,
        };
        self.stimulus.measures.push((measure, target));
        match energy {
            Some(energy) => {
                let end = start + time + ENERGY_SETTLES * self.settle;
                let supply = Measure::Charge { current: SUPPLY_CURRENT.to_string(), from: start, to: end };
                self.stimulus.measures.push((supply, energy));
                end
            }
            None => settle_by,
        }
    }

    fn finish(mut self, stop: f64) -> Stimulus {
        self.stimulus.stop = stop + 0.1 * NS;
        self.stimulus
    }
}

/// The timing transient of a cell at one input slew and output load. With `energy`, each
/// measured edge also measures the supply's charge, and the next edge waits for its window.
pub fn timing_stimulus(description: &Description, thresholds: &Thresholds, slew_ns: f64, load_pf: f64, energy: bool) -> Stimulus {
    let specs = timings(description);
    let mut line = Timeline::new(description, thresholds, load_pf);
    line.energy = energy;
    match description.kind {
        Kind::Combinational => {
            let mut t = 0.2 * NS;
            for (index, arc) in description.arcs.iter().enumerate() {
                // an earlier arc may leave this arc's input high, as nand2_1's A arc leaves B
                if line.level(&arc.from) {
                    t = line.set(&arc.from, t, false) + 0.1 * NS;
                }
                for (pin, level) in &arc.side {
                    if line.level(pin) != *level {
                        t = line.set(pin, t, *level) + 0.1 * NS;
                    }
                }
                let state: Vec<String> = arc.side.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
                for input in [Edge::Rise, Edge::Fall] {
                    let out = output_edge(input, &arc.sense);
                    let (delay, transition) = kinds_for(out);
                    let target = Target::Timing { timing: index, delay, transition, state: state.join(" ") };
                    t = line.switch(&arc.from, t, slew_ns, input == Edge::Rise, &arc.to, out, target);
                }
            }
            line.finish(t)
        }
        Kind::FlipFlop if !description.ff.as_ref().expect("checked when read").paths.is_empty() => {
            path_stimulus(description, description.ff.as_ref().expect("checked when read"), line, slew_ns)
        }
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().expect("checked when read");
            let (clock, output) = (ff.clock_pin.as_str(), ff.output_pin.as_str());
            let fall = kinds_for(Edge::Fall);
            let mut t = clock_both_ways(ff, &mut line, slew_ns);

            // clear with the clock high and with it low, each from Q high
            if let Some(clear) = &ff.clear_pin {
                let index = specs.iter().position(|s| s.timing_type.as_deref() == Some("clear")).expect("clear spec");
                t = clock_in_one(ff, &mut line, t);
                let target = Target::Timing { timing: index, delay: fall.0, transition: fall.1, state: format!("{clock}=1") };
                t = line.switch(clear, t, slew_ns, false, output, Edge::Fall, target);

                t = line.set(clear, t, true);
                t = line.set(clock, t + 0.5 * NS, false);
                t += 1.0 * NS;
                t = line.set(clock, t, true) + line.settle;
                t = line.set(clock, t, false) + 0.5 * NS;
                let target = Target::Timing { timing: index, delay: fall.0, transition: fall.1, state: format!("{clock}=0") };
                t = line.switch(clear, t, slew_ns, false, output, Edge::Fall, target);
            }
            line.finish(t)
        }
        Kind::Latch => latch_stimulus(description.latch.as_ref().expect("checked when read"), line, slew_ns),
        Kind::ClockGate => gate_stimulus(description, description.clock_gate.as_ref().expect("checked when read"), line, slew_ns),
    }
}

/// Whether `sample_stimulus` has a transient for this kind of cell yet.
pub fn has_sample_transient(description: &Description) -> bool {
    match description.kind {
        Kind::Combinational => true,
        Kind::FlipFlop => description.ff.as_ref().is_some_and(|ff| ff.paths.is_empty()),
        _ => false,
    }
}

/// The transient of one Monte Carlo sample point: only the edges whose sigma is written, with
/// set-up edges only where the next measured edge needs a state. A flop's clear runs once, with
/// its clock at `clear_clock`, the level that was slowest at this point in the nominal run. The
/// transient stops once the last measured output has passed its last threshold, armed from the
/// end of the last input ramp, and the old settle window stays as the latest stop.
pub fn sample_stimulus(description: &Description, thresholds: &Thresholds, vdd: f64, slew_ns: f64, load_pf: f64, clear_clock: Option<bool>) -> Result<Stimulus> {
    let mut line = Timeline::new(description, thresholds, load_pf);
    let stimulus = match description.kind {
        Kind::Combinational => {
            if clear_clock.is_some() {
                bail!("{} has no clear whose clock state could be chosen", description.name);
            }
            timing_stimulus(description, thresholds, slew_ns, load_pf, false)
        }
        Kind::FlipFlop if description.ff.as_ref().is_some_and(|ff| ff.paths.is_empty()) => {
            let ff = description.ff.as_ref().expect("checked when read");
            let (clock, output) = (ff.clock_pin.as_str(), ff.output_pin.as_str());
            if ff.clear_pin.is_some() != clear_clock.is_some() {
                bail!("{}: the clear's clock state is given exactly when the flop has a clear", description.name);
            }
            let mut t = clock_both_ways(ff, &mut line, slew_ns);

            // one rise of Q sets up the clear
            if let (Some(clear), Some(clock_high)) = (&ff.clear_pin, clear_clock) {
                let index = timings(description).iter().position(|s| s.timing_type.as_deref() == Some("clear")).expect("clear spec");
                t = clock_in_one(ff, &mut line, t);
                if !clock_high {
                    t = line.set(clock, t, false) + 0.5 * NS;
                }
                let target = timing_target(index, Edge::Fall, &format!("{clock}={}", u8::from(clock_high)));
                t = line.switch(clear, t, slew_ns, false, output, Edge::Fall, target);
            }
            line.finish(t)
        }
        _ => bail!("{} has no sample transient yet; its sigma tables are not built", description.name),
    };
    stop_after_last_edge(stimulus, thresholds, vdd, slew_ns)
}

/// Arms the stop on the last measured edge and drops its settle check, which the stop replaces.
fn stop_after_last_edge(mut stimulus: Stimulus, thresholds: &Thresholds, vdd: f64, slew_ns: f64) -> Result<Stimulus> {
    let Some((Measure::Edge { input_edge, output, output_edge, after, settle_by, .. }, _)) = stimulus.measures.last_mut() else {
        bail!("a sample transient ends on a measured edge");
    };
    let percent = match output_edge {
        Edge::Rise => thresholds.slew_upper_rise,
        Edge::Fall => thresholds.slew_lower_fall,
    };
    let armed = *after + thresholds.ramp_time(slew_ns * NS, *input_edge);
    stimulus.until = Some(Until { armed, node: output.clone(), edge: *output_edge, level: vdd * percent / 100.0 });
    *settle_by = None;
    Ok(stimulus)
}

/// The clock level of a flop's clear in its sample transient: the side state (`CLK=0`, `CLK=1`)
/// whose nominal clear delay was the larger at that point.
pub fn clear_clock_level(clock: &str, nominal: &[(String, f64)]) -> Result<bool> {
    if nominal.len() != 2 {
        bail!("the clear has {} nominal clock states, not two", nominal.len());
    }
    let mut seen = Vec::new();
    for (state, _) in nominal {
        let levels = super::refine::state_levels(state)?;
        match (levels.get(clock), levels.len()) {
            (Some(&level), 1) if !seen.contains(&level) => seen.push(level),
            _ => bail!("side state `{state}` of the clear is not one level of {clock}"),
        }
    }
    let (state, _) = super::refine::slowest(nominal)?;
    Ok(super::refine::state_levels(state)?[clock])
}

/// A plain flop from its clear (or from D high when it has none): Q rises, then falls, on
/// rising clock edges. Returns the time by which the second edge has settled.
fn clock_both_ways(ff: &FfDescription, line: &mut Timeline, slew_ns: f64) -> f64 {
    let (clock, data, output) = (ff.clock_pin.as_str(), ff.data_pin.as_str(), ff.output_pin.as_str());
    line.set_initial(data, true);

    // clear first, so the flop starts from a known state
    let mut t = 0.1 * NS;
    if let Some(clear) = &ff.clear_pin {
        t = line.set(clear, t, true);
    }
    t += 1.0 * NS;

    let state = ff.clear_pin.as_ref().map(|pin| format!("{pin}=1")).unwrap_or_default();
    t = line.switch(clock, t, slew_ns, true, output, Edge::Rise, timing_target(0, Edge::Rise, &state));
    t = line.set(clock, t, false);
    line.set(data, t + 0.05 * NS, false);
    t += 1.0 * NS;
    line.switch(clock, t, slew_ns, true, output, Edge::Fall, timing_target(0, Edge::Fall, &state))
}

/// Fast edges from `start` that clock a 1 into a plain flop and leave the clock high. Returns the
/// time by which Q has settled.
fn clock_in_one(ff: &FfDescription, line: &mut Timeline, start: f64) -> f64 {
    let t = line.set(&ff.clock_pin, start, false);
    line.set(&ff.data_pin, t + 0.05 * NS, true);
    line.set(&ff.clock_pin, t + 1.0 * NS, true) + line.settle
}

fn timing_target(timing: usize, edge: Edge, state: &str) -> Target {
    let (delay, transition) = kinds_for(edge);
    Target::Timing { timing, delay, transition, state: state.to_string() }
}

/// Every side state of a flop's paths in turn, each with Q rising and then falling on rising
/// clock edges.
fn path_stimulus(description: &Description, ff: &FfDescription, mut line: Timeline, slew_ns: f64) -> Stimulus {
    let states = side_states(description, ff).expect("checked when read");
    let (clock, output) = (ff.clock_pin.as_str(), ff.output_pin.as_str());

    // the first state with its data low, and a clock edge that stores it
    for (pin, &level) in &states[0].held {
        line.set_initial(pin, level);
    }
    let mut t = line.set(clock, 0.1 * NS, true) + line.settle;

    for state in &states {
        if line.level(clock) {
            t = line.set(clock, t, false);
        }
        let mut levels = state.held.clone();
        levels.insert(state.data.clone(), true);
        t = line.set_all(&levels, t + 0.05 * NS) + 1.0 * NS;
        t = line.switch(clock, t, slew_ns, true, output, Edge::Rise, timing_target(0, Edge::Rise, &state.name));

        t = line.set(clock, t, false);
        line.set(&state.data, t + 0.05 * NS, false);
        t += 1.0 * NS;
        t = line.switch(clock, t, slew_ns, true, output, Edge::Fall, timing_target(0, Edge::Fall, &state.name));
    }
    line.finish(t)
}

/// The latch opens with D opposite to Q, so that Q rises and then falls from the enable, and
/// then D moves Q both ways while the latch stays open.
fn latch_stimulus(latch: &LatchDescription, mut line: Timeline, slew_ns: f64) -> Stimulus {
    let open = latch.open_level().expect("checked when read");
    let (enable, data, output) = (latch.enable_pin.as_str(), latch.data_pin.as_str(), latch.output_pin.as_str());

    // open with D low from the start, then closed holding a low Q
    line.set_initial(enable, open);
    line.set_initial(data, false);
    let mut t = line.set(enable, 0.1 * NS, !open) + 0.5 * NS;

    for level in [true, false] {
        if line.level(enable) == open {
            t = line.set(enable, t, !open) + 0.5 * NS;
        }
        t = line.set(data, t, level) + 1.0 * NS;
        let edge = if level { Edge::Rise } else { Edge::Fall };
        t = line.switch(enable, t, slew_ns, open, output, edge, timing_target(1, edge, &format!("{data}={}", u8::from(level))));
    }

    let state = format!("{enable}={}", u8::from(open));
    for level in [true, false] {
        let edge = if level { Edge::Rise } else { Edge::Fall };
        t = line.switch(data, t, slew_ns, level, output, edge, timing_target(0, edge, &state));
    }
    line.finish(t)
}

/// For each level of the enable inputs that passes the clock, set while the clock is low, the
/// clock rises and falls and the gated clock follows.
fn gate_stimulus(description: &Description, gate: &ClockGateDescription, mut line: Timeline, slew_ns: f64) -> Stimulus {
    let (clock, output) = (gate.clock_pin.as_str(), gate.output_pin.as_str());
    let mut t = 0.1 * NS;
    for levels in gate_states(description, gate).expect("checked when read") {
        let state = state_name(description, &levels);
        t = line.set_all(&levels, t) + 1.0 * NS;
        t = line.switch(clock, t, slew_ns, true, output, Edge::Rise, timing_target(0, Edge::Rise, &state));
        t = line.switch(clock, t, slew_ns, false, output, Edge::Fall, timing_target(0, Edge::Fall, &state));
    }
    line.finish(t)
}

/// Toggles one input up and down at `slew_ns`, for its capacitance from the charge that its source
/// delivers and, where the outputs stay put, its internal energy from the supply's charge.
pub fn capacitance_stimulus(description: &Description, thresholds: &Thresholds, pin: &CapacitanceDescription, slew_ns: f64, load_pf: f64) -> Stimulus {
    let mut line = Timeline::new(description, thresholds, load_pf);
    let mut t = 0.1 * NS;

    // an active-low clear starts asserted, so the state is known
    let clear = description.ff.as_ref().and_then(|ff| ff.clear_pin.clone());
    for (other, level) in &pin.state {
        if Some(other) == clear.as_ref() && *level {
            line.set_initial(other, false);
            t = t.max(line.set(other, 0.1 * NS, true));
        } else {
            line.set_initial(other, *level);
        }
    }

    // storage without a clear starts from a known state
    match (&description.kind, &description.ff, &description.latch, &description.clock_gate) {
        (Kind::FlipFlop, Some(ff), _, _) if ff.clear_pin.is_none() => {
            let level = line.level(&ff.clock_pin);
            line.set_initial(&ff.clock_pin, false);
            t = line.set(&ff.clock_pin, t, true) + line.settle;
            if !level {
                t = line.set(&ff.clock_pin, t, false);
            }
        }
        (Kind::Latch, _, Some(latch), _) => {
            let open = latch.open_level().expect("checked when read");
            let level = line.level(&latch.enable_pin);
            if level != open {
                line.set_initial(&latch.enable_pin, open);
                t = line.set(&latch.enable_pin, t, level);
            }
        }
        (Kind::ClockGate, _, _, Some(gate)) if line.level(&gate.clock_pin) => {
            line.set_initial(&gate.clock_pin, false);
            t = line.set(&gate.clock_pin, t, true);
        }
        _ => {}
    }
    t += 0.4 * NS;

    let current = format!("{}#branch", source_name(&pin.pin));
    let outputs: Vec<&str> = description.pins.iter().filter(|p| p.direction == "output").map(|p| p.name.as_str()).collect();
    for level in [true, false] {
        let edge = if level { Edge::Rise } else { Edge::Fall };
        let time = line.ramp_time(slew_ns, edge);
        line.stimulus.sources.get_mut(&pin.pin).expect("input pin").ramp(t, time, level);
        let end = t + time + line.settle;
        line.stimulus.measures.push((Measure::Charge { current: current.clone(), from: t, to: end }, Target::Capacitance { edge }));
        if pin.power {
            let supply = Measure::Charge { current: SUPPLY_CURRENT.to_string(), from: t, to: end };
            line.stimulus.measures.push((supply, Target::InputEnergy { edge }));
            for output in &outputs {
                let span = Measure::Span { node: node(output), from: t, to: end };
                line.stimulus.measures.push((span, Target::Still { output: output.to_string() }));
            }
        }
        t = end;
    }
    line.finish(t)
}

/// Settling time after the last edge of a leakage state, and the window in which the output
/// must sit at its level before the operating point is solved.
const LEAKAGE_SETTLE_NS: f64 = 1.0;
const LEAKAGE_WINDOW_NS: f64 = 0.2;

/// Name of the supply source.
pub const SUPPLY: &str = "v_vpwr";

/// A static state whose leakage is measured: the input levels and, for a cell with storage, the
/// output level. `when` is the Liberty condition of the state.
#[derive(Debug, Clone, PartialEq)]
pub struct LeakageState {
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    pub stored: Option<bool>,
}

fn literal(pin: &str, level: bool) -> String {
    if level { pin.to_string() } else { format!("!{pin}") }
}

/// The output of a cell with storage.
fn stored_output(description: &Description) -> Option<&str> {
    match description.kind {
        Kind::Combinational => None,
        Kind::FlipFlop => description.ff.as_ref().map(|ff| ff.output_pin.as_str()),
        Kind::Latch => description.latch.as_ref().map(|latch| latch.output_pin.as_str()),
        Kind::ClockGate => description.clock_gate.as_ref().map(|gate| gate.output_pin.as_str()),
    }
}

/// Output levels that a cell with storage may hold at these inputs.
fn held_levels(description: &Description, levels: &BTreeMap<String, bool>) -> Vec<bool> {
    match (&description.kind, &description.ff, &description.latch, &description.clock_gate) {
        (Kind::FlipFlop, Some(ff), _, _) if ff.clear_pin.as_ref().is_some_and(|clear| !levels[clear]) => vec![false],
        (Kind::Latch, _, Some(latch), _) if levels[&latch.enable_pin] == latch.open_level().expect("checked when read") => {
            let data_in = Function::parse(&latch.data_in).expect("checked when read");
            let value = |stored| data_in.eval(&with_stored(levels, stored)).expect("checked when read");
            if value(false) == value(true) { vec![value(false)] } else { vec![false, true] }
        }
        (Kind::ClockGate, _, _, Some(gate)) if !levels[&gate.clock_pin] => vec![false],
        _ => vec![false, true],
    }
}

/// Every input combination, and for a cell with storage each output level that the inputs allow:
/// a cleared flop and a closed clock gate hold their output low, and an open latch passes D.
pub fn leakage_states(description: &Description) -> Vec<LeakageState> {
    let inputs: Vec<String> = description.inputs().map(|p| p.name.clone()).collect();
    let output = stored_output(description);
    let mut states = Vec::new();
    for levels in assignments(&inputs) {
        let terms: Vec<String> = inputs.iter().map(|pin| literal(pin, levels[pin])).collect();
        match output {
            None => states.push(LeakageState { when: terms.join("&"), inputs: levels, stored: None }),
            Some(output) => {
                for q in held_levels(description, &levels) {
                    let when = format!("{}&{}", terms.join("&"), literal(output, q));
                    states.push(LeakageState { when, inputs: levels.clone(), stored: Some(q) });
                }
            }
        }
    }
    states
}

/// How a stored level is set up before a leakage state: the pin that stores (a clock or a latch
/// enable), the level at which it passes its inputs, and levels of the other inputs under which
/// the stored function gives the wanted output whatever was stored before.
#[derive(Debug, Clone, PartialEq)]
struct Storing {
    pin: String,
    passing: bool,
    /// A flop stores on an edge into the passing level; a latch stores as it leaves it.
    edge: bool,
    loading: BTreeMap<String, bool>,
}

/// None where the state needs no storing edge: a cell without storage, a cleared flop, an open
/// latch and a clock gate with its clock low.
fn storing(description: &Description, state: &LeakageState) -> Result<Option<Storing>> {
    let Some(q) = state.stored else { return Ok(None) };
    let (pin, passing, edge, function, free) = match (&description.kind, &description.ff, &description.latch, &description.clock_gate) {
        (Kind::FlipFlop, Some(ff), _, _) => {
            if ff.clear_pin.as_ref().is_some_and(|clear| !state.inputs[clear]) {
                return Ok(None);
            }
            let free: Vec<String> = state.inputs.keys().filter(|pin| **pin != ff.clock_pin && Some(*pin) != ff.clear_pin.as_ref()).cloned().collect();
            (ff.clock_pin.clone(), true, true, ff.next_state.clone(), free)
        }
        (Kind::Latch, _, Some(latch), _) => {
            let open = latch.open_level()?;
            if state.inputs[&latch.enable_pin] == open {
                return Ok(None);
            }
            let free: Vec<String> = state.inputs.keys().filter(|pin| **pin != latch.enable_pin).cloned().collect();
            (latch.enable_pin.clone(), open, false, latch.data_in.clone(), free)
        }
        (Kind::ClockGate, _, _, Some(gate)) => {
            if !state.inputs[&gate.clock_pin] {
                return Ok(None);
            }
            (gate.clock_pin.clone(), false, false, gate.enable.clone(), enable_inputs(description, gate))
        }
        _ => bail!("{} stores a level but has no storage", description.name),
    };

    // the loading levels closest to the state's own
    let function = Function::parse(&function)?;
    let mut best: Option<(usize, BTreeMap<String, bool>)> = None;
    for choice in assignments(&free) {
        let mut levels = state.inputs.clone();
        levels.extend(choice.clone());
        if function.eval(&with_stored(&levels, false))? != q || function.eval(&with_stored(&levels, true))? != q {
            continue;
        }
        let changes = choice.iter().filter(|(pin, level)| state.inputs[*pin] != **level).count();
        if best.as_ref().is_none_or(|(fewest, _)| changes < *fewest) {
            best = Some((changes, choice));
        }
    }
    let (_, loading) = best.with_context(|| format!("no input levels make `{}` store {}", function.text(), u8::from(q)))?;
    Ok(Some(Storing { pin, passing, edge, loading }))
}

/// Sets up one static state; its power comes from a DC operating point solved from the node
/// voltages at the end, because some nodes of a flop relax through leakage over microseconds.
pub fn leakage_stimulus(description: &Description, thresholds: &Thresholds, state: &LeakageState, load_pf: f64) -> Stimulus {
    let mut line = Timeline::new(description, thresholds, load_pf);
    for (pin, level) in &state.inputs {
        line.set_initial(pin, *level);
    }
    let mut t = 0.1 * NS;
    if let Some(storing) = storing(description, state).expect("checked when read") {
        // store the level from the loading levels, then move the inputs to the state
        for (pin, &level) in &storing.loading {
            line.set_initial(pin, level);
        }
        if let Some(clear) = description.ff.as_ref().and_then(|ff| ff.clear_pin.as_ref()) {
            line.set_initial(clear, false);
            line.set(clear, 0.1 * NS, true);
        }
        if storing.edge {
            line.set_initial(&storing.pin, !storing.passing);
            t = line.set(&storing.pin, 0.3 * NS, storing.passing);
            if state.inputs[&storing.pin] != storing.passing {
                t = line.set(&storing.pin, 0.8 * NS, !storing.passing);
            }
        } else {
            line.set_initial(&storing.pin, storing.passing);
            t = line.set(&storing.pin, 0.3 * NS, !storing.passing);
        }
        for (pin, &level) in &state.inputs {
            if line.level(pin) != level {
                t = t.max(line.set(pin, 1.2 * NS, level));
            }
        }
    }
    let from = t + LEAKAGE_SETTLE_NS * NS;
    let to = from + LEAKAGE_WINDOW_NS * NS;
    if let (Some(output), Some(q)) = (stored_output(description), state.stored) {
        let span = Measure::Span { node: node(output), from, to };
        line.stimulus.measures.push((span, Target::Level { output: output.to_string(), level: q }));
    }
    let inputs = description.inputs().map(|pin| (source_name(&pin.name), node(&pin.name))).collect();
    line.stimulus.measures.push((Measure::Static { supply: SUPPLY.to_string(), inputs }, Target::Leakage));
    line.finish(to)
}

fn format_pwl(pairs: &[(f64, f64)]) -> String {
    pairs.iter().map(|(t, v)| format!("{t:.6e} {v}")).collect::<Vec<_>>().join(" ")
}

/// Source lines for the deck, as the stimulus starts.
pub fn source_lines(stimulus: &Stimulus, vdd: f64) -> Result<String> {
    let mut lines = String::new();
    for (pin, source) in &stimulus.sources {
        lines.push_str(&format!("{} {} 0 pwl({})\n", source_name(pin), node(pin), format_pwl(&source.pwl(vdd)?)));
    }
    Ok(lines)
}

/// The point that drives a loaded deck to this stimulus and load.
pub fn point(stimulus: &Stimulus, outputs: &[String], load_pf: f64, vdd: f64, max_step: f64) -> Result<Point> {
    let mut commands = Vec::new();
    for (pin, source) in &stimulus.sources {
        commands.push(format!("alter @{}[pwl] = [ {} ]", source_name(pin), format_pwl(&source.pwl(vdd)?)));
    }
    for output in outputs {
        commands.push(format!("alter {} = {:e}", load_name(output), load_pf * PF));
    }
    Ok(Point {
        commands,
        tran: Tran { step: max_step, stop: stimulus.stop, max_step, until: stimulus.until.clone() },
        vdd,
        measures: stimulus.measures.iter().map(|(m, _)| m.clone()).collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn described(name: &str) -> Description {
        let path = format!("{}/cells/{name}.toml", env!("CARGO_MANIFEST_DIR"));
        toml::from_str(&std::fs::read_to_string(path).unwrap()).unwrap()
    }

    #[test]
    fn leakage_states_of_an_inverter_and_a_flop() {
        let inverter: Vec<String> = leakage_states(&described("sky130_fd_sc_hd__inv_1")).into_iter().map(|s| s.when).collect();
        assert_eq!(inverter, ["!A", "A"]);

        // a cleared flop stores 0 only: 4 cleared states and 8 others
        let flop = leakage_states(&described("sky130_fd_sc_hd__dfrtp_4"));
        assert_eq!(flop.len(), 12);
        assert_eq!(flop.iter().filter(|s| !s.inputs["RESET_B"]).count(), 4);
        assert!(flop.iter().filter(|s| !s.inputs["RESET_B"]).all(|s| s.stored == Some(false)));
        assert!(flop.iter().any(|s| s.when == "CLK&D&RESET_B&Q"));
        let mut whens: Vec<&str> = flop.iter().map(|s| s.when.as_str()).collect();
        whens.sort();
        whens.dedup();
        assert_eq!(whens.len(), 12);
    }

    #[test]
    fn a_stored_one_is_clocked_in_before_the_state() {
        let flop = described("sky130_fd_sc_hd__dfrtp_4");
        let state = leakage_states(&flop).into_iter().find(|s| s.when == "!CLK&!D&RESET_B&Q").unwrap();
        let thresholds = crate::measure::tests::thresholds(1.0);
        let stimulus = leakage_stimulus(&flop, &thresholds, &state, 0.0005);
        let levels = |pin: &str| {
            let source = &stimulus.sources[pin];
            std::iter::once(source.initial).chain(source.ramps.iter().map(|r| r.level)).collect::<Vec<_>>()
        };
        assert_eq!(levels("RESET_B"), [false, true]);
        assert_eq!(levels("CLK"), [false, true, false]);
        assert_eq!(levels("D"), [true, false]);
        assert!(matches!(stimulus.measures.last(), Some((Measure::Static { .. }, Target::Leakage))));
        assert!(stimulus.measures.iter().any(|(_, t)| *t == Target::Level { output: "Q".into(), level: true }));
    }

    fn read(name: &str) -> Description {
        let cells = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        Description::read(&cells, &format!("sky130_fd_sc_hd__{name}")).unwrap()
    }

    // the cells that sample_stimulus can drive are exactly those that report a sample transient
    #[test]
    fn sample_transients_of_the_release_cells() {
        let thresholds = crate::measure::tests::thresholds(1.8);
        for name in ["inv_1", "nand2_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "dlclkp_4", "sdlclkp_2"] {
            let description = read(name);
            let clear = description.ff.as_ref().and_then(|ff| ff.clear_pin.as_ref()).map(|_| true);
            let built = sample_stimulus(&description, &thresholds, 1.8, 0.1, 0.01, clear).is_ok();
            assert_eq!(has_sample_transient(&description), built, "{name}");
            assert_eq!(built, ["inv_1", "nand2_1", "dfrtp_4"].contains(&name), "{name}");
        }
    }

    fn timing_targets(description: &Description, energy: bool) -> Vec<Target> {
        let thresholds = crate::measure::tests::thresholds(1.0);
        timing_stimulus(description, &thresholds, 0.5, 0.01, energy).measures.into_iter().map(|(_, target)| target).collect()
    }

    /// Timing index, delay table and state of every timing measure, in order.
    fn timing_states(description: &Description) -> Vec<(usize, TableKind, String)> {
        timing_targets(description, false)
            .into_iter()
            .filter_map(|target| match target {
                Target::Timing { timing, delay, state, .. } => Some((timing, delay, state)),
                _ => None,
            })
            .collect()
    }

    fn levels(stimulus: &Stimulus, pin: &str) -> Vec<bool> {
        let source = &stimulus.sources[pin];
        std::iter::once(source.initial).chain(source.ramps.iter().map(|r| r.level)).collect()
    }

    fn leakage_of(description: &Description, when: &str) -> Stimulus {
        let state = leakage_states(description).into_iter().find(|s| s.when == when).unwrap();
        leakage_stimulus(description, &crate::measure::tests::thresholds(1.0), &state, 0.0005)
    }

    #[test]
    fn scan_flop_paths_are_conditional_specs_of_one_measured_arc() {
        let flop = read("sdfxtp_1");
        let specs = timings(&flop);
        assert_eq!(specs.len(), 3);
        assert_eq!((specs[0].when.as_deref(), specs[0].sdf_cond.as_deref()), (None, None));
        assert_eq!((specs[1].when.as_deref(), specs[1].sdf_cond.as_deref()), (Some("!SCE"), Some("SCE == 1'b0")));
        assert_eq!((specs[2].when.as_deref(), specs[2].sdf_cond.as_deref()), (Some("SCE"), Some("SCE == 1'b1")));
        assert!(specs.iter().all(|s| s.related_pin == "CLK" && s.kit_type() == "rising_edge" && s.timing_sense == "non_unate" && s.kinds.len() == 4));

        // four side states, each with Q rising then falling, all on spec 0
        let mut expected = Vec::new();
        for state in ["SCD=0 SCE=0", "SCD=1 SCE=0", "D=0 SCE=1", "D=1 SCE=1"] {
            expected.push((0, TableKind::CellRise, state.to_string()));
            expected.push((0, TableKind::CellFall, state.to_string()));
        }
        assert_eq!(timing_states(&flop), expected);
    }

    #[test]
    fn an_enabled_flop_has_one_side_state() {
        let flop = read("edfxtp_1");
        let specs = timings(&flop);
        assert_eq!(specs.len(), 2);
        assert_eq!((specs[1].when.as_deref(), specs[1].sdf_cond.as_deref()), (Some("DE"), Some("DE == 1'b1")));
        let states = timing_states(&flop);
        assert_eq!(states, [(0, TableKind::CellRise, "DE=1".to_string()), (0, TableKind::CellFall, "DE=1".to_string())]);
    }

    #[test]
    fn the_cleared_flop_keeps_its_specs_and_states() {
        let flop = read("dfrtp_4");
        let specs = timings(&flop);
        assert_eq!(specs.iter().map(|s| s.kit_type()).collect::<Vec<_>>(), ["rising_edge", "clear"]);
        assert!(specs.iter().all(|s| s.when.is_none() && s.sdf_cond.is_none()));
        let states: Vec<(usize, String)> = timing_states(&flop).into_iter().map(|(t, _, s)| (t, s)).collect();
        let expected = [(0, "RESET_B=1"), (0, "RESET_B=1"), (1, "CLK=1"), (1, "CLK=0")];
        assert_eq!(states, expected.map(|(t, s)| (t, s.to_string())));
    }

    #[test]
    fn latch_opens_both_ways_then_passes_d_both_ways() {
        let latch = read("dlxtn_2");
        let specs = timings(&latch);
        assert_eq!(
            specs.iter().map(|s| (s.related_pin.as_str(), s.kit_type(), s.timing_sense.as_str())).collect::<Vec<_>>(),
            [("D", "combinational", "positive_unate"), ("GATE_N", "falling_edge", "non_unate")]
        );
        let expected = [(1, TableKind::CellRise, "D=1"), (1, TableKind::CellFall, "D=0"), (0, TableKind::CellRise, "GATE_N=0"), (0, TableKind::CellFall, "GATE_N=0")];
        assert_eq!(timing_states(&latch), expected.map(|(t, k, s)| (t, k, s.to_string())));

        // GATE_N opens on its falling edges, and stays open for the D edges
        let stimulus = timing_stimulus(&latch, &crate::measure::tests::thresholds(1.0), 0.5, 0.01, false);
        assert_eq!(levels(&stimulus, "GATE_N"), [false, true, false, true, false]);
        assert_eq!(levels(&stimulus, "D"), [false, true, false, true, false]);
        let opening: Vec<Edge> = stimulus.measures.iter().filter_map(|(m, _)| match m {
            Measure::Edge { input, input_edge, .. } if input == "gate_n" => Some(*input_edge),
            _ => None,
        }).collect();
        assert_eq!(opening, [Edge::Fall, Edge::Fall]);

        // an enable that is the pin itself opens on the rising edge
        let mut high = latch.clone();
        high.latch.as_mut().unwrap().enable = "GATE_N".into();
        assert_eq!(timings(&high)[1].kit_type(), "rising_edge");
        let stimulus = timing_stimulus(&high, &crate::measure::tests::thresholds(1.0), 0.5, 0.01, false);
        assert_eq!(levels(&stimulus, "GATE_N"), [true, false, true, false, true]);
    }

    #[test]
    fn clock_gates_pass_the_clock_in_every_enabled_state() {
        let gate = read("sdlclkp_2");
        let specs = timings(&gate);
        assert_eq!(specs.len(), 1);
        assert_eq!((specs[0].related_pin.as_str(), specs[0].kit_type(), specs[0].timing_sense.as_str()), ("CLK", "combinational", "positive_unate"));
        let mut expected = Vec::new();
        for state in ["GATE=0 SCE=1", "GATE=1 SCE=0", "GATE=1 SCE=1"] {
            expected.push((0, TableKind::CellRise, state.to_string()));
            expected.push((0, TableKind::CellFall, state.to_string()));
        }
        assert_eq!(timing_states(&gate), expected);
        assert_eq!(timing_states(&read("dlclkp_4")).len(), 2);
    }

    #[test]
    fn every_measured_edge_has_its_energy_window() {
        for name in ["sdfxtp_1", "edfxtp_1", "dlxtn_2", "dlclkp_4", "sdlclkp_2", "nand2_1"] {
            let targets = timing_targets(&read(name), true);
            let timings: Vec<(usize, Edge, String)> = targets.iter().filter_map(|t| match t {
                Target::Timing { timing, delay, state, .. } => Some((*timing, if *delay == TableKind::CellRise { Edge::Rise } else { Edge::Fall }, state.clone())),
                _ => None,
            }).collect();
            let energies: Vec<(usize, Edge, String)> = targets.iter().filter_map(|t| match t {
                Target::Energy { timing, edge, state } => Some((*timing, *edge, state.clone())),
                _ => None,
            }).collect();
            assert_eq!(timings, energies, "{name}");
            assert!(!timing_targets(&read(name), false).iter().any(|t| matches!(t, Target::Energy { .. })), "{name}");
        }
    }

    #[test]
    fn the_second_nand_arc_starts_from_its_input_low() {
        let stimulus = timing_stimulus(&read("nand2_1"), &crate::measure::tests::thresholds(1.0), 0.5, 0.01, false);
        assert_eq!(levels(&stimulus, "A"), [false, true, false, true]);
        assert_eq!(levels(&stimulus, "B"), [false, true, false, true, false]);
    }

    #[test]
    fn leakage_states_match_the_kits_counts() {
        for (name, count) in [("sdfxtp_1", 32), ("edfxtp_1", 16), ("dlxtn_2", 6), ("dlclkp_4", 6), ("sdlclkp_2", 12), ("nand2_1", 4)] {
            let states = leakage_states(&read(name));
            assert_eq!(states.len(), count, "{name}");
            let mut whens: Vec<&str> = states.iter().map(|s| s.when.as_str()).collect();
            whens.sort();
            whens.dedup();
            assert_eq!(whens.len(), count, "{name}");
        }
        let mut latch: Vec<String> = leakage_states(&read("dlxtn_2")).into_iter().map(|s| s.when).collect();
        latch.sort();
        assert_eq!(latch, ["!D&!GATE_N&!Q", "!D&GATE_N&!Q", "!D&GATE_N&Q", "D&!GATE_N&Q", "D&GATE_N&!Q", "D&GATE_N&Q"]);
        let mut gate: Vec<String> = leakage_states(&read("dlclkp_4")).into_iter().map(|s| s.when).collect();
        gate.sort();
        assert_eq!(gate, ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]);
        assert!(leakage_states(&read("sdlclkp_2")).iter().any(|s| s.when == "CLK&!GATE&!SCE&GCLK"));
    }

    #[test]
    fn stored_levels_are_loaded_by_their_function() {
        // with DE low the flop holds, so a stored one is loaded with D and DE high
        let flop = read("edfxtp_1");
        let stimulus = leakage_of(&flop, "!CLK&!D&!DE&Q");
        assert_eq!(levels(&stimulus, "CLK"), [false, true, false]);
        assert_eq!(levels(&stimulus, "D"), [true, false]);
        assert_eq!(levels(&stimulus, "DE"), [true, false]);
        assert!(stimulus.measures.iter().any(|(_, t)| *t == Target::Level { output: "Q".into(), level: true }));

        // the nearest loading levels, not the first that work: SCD low alone stores a zero
        let scan = read("sdfxtp_1");
        let stimulus = leakage_of(&scan, "CLK&D&SCD&SCE&!Q");
        assert_eq!(levels(&stimulus, "CLK"), [false, true]);
        assert_eq!(levels(&stimulus, "SCD"), [false, true]);
        assert_eq!(levels(&stimulus, "D"), [true]);
        assert_eq!(levels(&stimulus, "SCE"), [true]);

        // a closed latch is opened with its stored level, an open one needs no edge
        let latch = read("dlxtn_2");
        let stimulus = leakage_of(&latch, "D&GATE_N&!Q");
        assert_eq!(levels(&stimulus, "GATE_N"), [false, true]);
        assert_eq!(levels(&stimulus, "D"), [false, true]);
        let stimulus = leakage_of(&latch, "D&!GATE_N&Q");
        assert!(stimulus.sources.values().all(|s| s.ramps.is_empty()));
        assert!(stimulus.measures.iter().any(|(_, t)| *t == Target::Level { output: "Q".into(), level: true }));

        // a clock gate stores its enable as the clock rises
        let gate = read("sdlclkp_2");
        let stimulus = leakage_of(&gate, "CLK&!GATE&!SCE&GCLK");
        assert_eq!(levels(&stimulus, "CLK"), [false, true]);
        assert_eq!(levels(&stimulus, "GATE"), [false]);
        assert_eq!(levels(&stimulus, "SCE"), [true, false]);
        let stimulus = leakage_of(&gate, "!CLK&GATE&!SCE&!GCLK");
        assert!(stimulus.sources.values().all(|s| s.ramps.is_empty()));
    }

    #[test]
    fn storage_is_known_before_the_capacitance_toggles() {
        let thresholds = crate::measure::tests::thresholds(1.0);
        let toggles = |name: &str, pin: &str| {
            let description = read(name);
            let entry = description.capacitances.iter().find(|c| c.pin == pin).unwrap().clone();
            capacitance_stimulus(&description, &thresholds, &entry, 0.05, 0.0005)
        };

        // a flop without a clear is clocked once before its clock toggles
        let stimulus = toggles("sdfxtp_1", "CLK");
        assert_eq!(levels(&stimulus, "CLK"), [false, true, false, true, false]);
        let first = stimulus.measures.iter().find_map(|(m, _)| match m {
            Measure::Charge { from, .. } => Some(*from),
            _ => None,
        });
        assert!(first.unwrap() > stimulus.sources["CLK"].ramps[1].start);
        assert_eq!(levels(&toggles("sdfxtp_1", "D"), "CLK"), [false, true]);
        assert_eq!(levels(&toggles("edfxtp_1", "D"), "CLK"), [false, true, false]);

        // a closed latch is opened with the data level and closed first
        assert_eq!(levels(&toggles("dlxtn_2", "D"), "GATE_N"), [false, true]);
        assert_eq!(levels(&toggles("dlxtn_2", "GATE_N"), "GATE_N"), [false, true, false]);

        // a clock gate with its clock low and a cleared flop need nothing more
        assert_eq!(levels(&toggles("dlclkp_4", "CLK"), "CLK"), [false, true, false]);
        assert_eq!(levels(&toggles("dlclkp_4", "GATE"), "CLK"), [false]);
        assert_eq!(levels(&toggles("dfrtp_4", "CLK"), "RESET_B"), [false, true]);
        assert_eq!(levels(&toggles("dfrtp_4", "CLK"), "CLK"), [false, true, false]);
    }

    #[test]
    fn descriptions_the_stimulus_cannot_drive_fail() {
        // a path under which the data does not set Q, and a clock gate that never passes the clock
        let garbled = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells/garbled");
        for (cell, expected) in [("edfxtp_1", "line 17"), ("dlclkp_4", "line 8")] {
            let error = format!("{:#}", Description::read(&garbled, &format!("sky130_fd_sc_hd__{cell}")).unwrap_err());
            assert!(error.contains(expected), "{cell}: {error}");
        }

        // a step rate at which halving the step would not bring the ratio down
        let mut flop = read("dfrtp_4");
        assert_eq!(flop.step_rate, Some(3.0));
        flop.step_rate = Some(1.0);
        assert!(format!("{:#}", flop.check().unwrap_err()).contains("step_rate of 1"));
        flop.step_rate = Some(1.01);
        assert!(flop.check().is_ok());

        // a path condition that is no product, one that is never true, a latch that never opens,
        // and a flop that nothing can load
        let mut flop = read("sdfxtp_1");
        flop.ff.as_mut().unwrap().paths[0].when = "!SCE | D".into();
        assert!(format!("{:#}", check_states(&flop).unwrap_err()).contains("sdf_cond"));
        flop.ff.as_mut().unwrap().paths[0].when = "SCE & !SCE".into();
        assert!(format!("{:#}", check_states(&flop).unwrap_err()).contains("no level"));
        let mut latch = read("dlxtn_2");
        latch.latch.as_mut().unwrap().enable = "GATE_N & !GATE_N".into();
        assert!(check_states(&latch).is_err());
        let mut held = read("dfrtp_4");
        held.ff.as_mut().unwrap().next_state = "IQ".into();
        assert!(format!("{:#}", check_states(&held).unwrap_err()).contains("make `IQ` store"));
        held.ff.as_mut().unwrap().next_state = "D".into();
        check_states(&held).unwrap();
    }

    #[test]
    fn pwl_of_a_source() {
        let mut source = Source::at(false);
        source.ramp(1.0, 0.5, true);
        source.ramp(3.0, 1.0, false);
        assert_eq!(source.pwl(1.8).unwrap(), vec![(0.0, 0.0), (1.0, 0.0), (1.5, 1.8), (3.0, 1.8), (4.0, 0.0)]);
        source.ramp(3.5, 1.0, true);
        assert!(source.pwl(1.8).is_err());
    }

    fn level_at(stimulus: &Stimulus, pin: &str, time: f64) -> bool {
        let source = &stimulus.sources[pin];
        source.ramps.iter().take_while(|ramp| ramp.start + ramp.time <= time).last().map(|ramp| ramp.level).unwrap_or(source.initial)
    }

    #[test]
    fn a_sample_transient_stops_after_its_last_edge() {
        let thresholds = crate::measure::tests::thresholds(1.0);
        let inverter = read("inv_1");
        let stimulus = sample_stimulus(&inverter, &thresholds, 1.8, 1.5, 0.0005, None).unwrap();
        let edges: Vec<(Edge, Option<f64>, f64)> = stimulus
            .measures
            .iter()
            .map(|(measure, _)| match measure {
                Measure::Edge { output_edge, settle_by, after, .. } => (*output_edge, *settle_by, *after),
                _ => panic!("a sample measures edges only"),
            })
            .collect();
        assert_eq!(edges.len(), 2);
        assert!(edges[0].1.is_some() && edges[1].1.is_none());

        // armed when A has finished falling, on Y passing the upper slew threshold
        let until = stimulus.until.as_ref().unwrap();
        let ramp = thresholds.ramp_time(1.5 * NS, Edge::Fall);
        assert!((until.armed - (edges[1].2 + ramp)).abs() < 1e-18);
        assert_eq!((until.node.as_str(), until.edge), ("y", Edge::Rise));
        assert!((until.level - 1.8 * thresholds.slew_upper_rise / 100.0).abs() < 1e-12);
        assert!(stimulus.stop > until.armed);
        let source = &stimulus.sources["A"];
        assert_eq!(source.ramps.last().unwrap().start + source.ramps.last().unwrap().time, until.armed);

        // the nominal transient has no stop
        assert!(timing_stimulus(&inverter, &thresholds, 1.5, 0.0005, false).until.is_none());
    }

    #[test]
    fn a_flop_sample_clears_once_in_the_clock_state_asked_for() {
        let thresholds = crate::measure::tests::thresholds(1.0);
        let flop = read("dfrtp_4");
        for clock_high in [true, false] {
            let stimulus = sample_stimulus(&flop, &thresholds, 1.8, 0.5, 0.05, Some(clock_high)).unwrap();
            let states: Vec<(usize, TableKind, String)> = stimulus
                .measures
                .iter()
                .map(|(_, target)| match target {
                    Target::Timing { timing, delay, state, .. } => (*timing, *delay, state.clone()),
                    other => panic!("{other:?}"),
                })
                .collect();
            let clock = format!("CLK={}", u8::from(clock_high));
            assert_eq!(states, [(0, TableKind::CellRise, "RESET_B=1".to_string()), (0, TableKind::CellFall, "RESET_B=1".to_string()), (1, TableKind::CellFall, clock)]);

            // one clear edge, and the clock sits at the level asked for when it starts
            let clear = &stimulus.sources["RESET_B"];
            assert_eq!(levels(&stimulus, "RESET_B"), [false, true, false]);
            let start = clear.ramps.last().unwrap().start;
            assert_eq!(level_at(&stimulus, "CLK", start), clock_high);
            assert!(level_at(&stimulus, "D", start));
            let until = stimulus.until.as_ref().unwrap();
            assert_eq!((until.node.as_str(), until.edge), ("q", Edge::Fall));
            assert!((until.level - 1.8 * thresholds.slew_lower_fall / 100.0).abs() < 1e-12);
            assert!((until.armed - (start + thresholds.ramp_time(0.5 * NS, Edge::Fall))).abs() < 1e-18);

            // shorter than the nominal transient, which clears twice
            assert!(stimulus.stop < timing_stimulus(&flop, &thresholds, 0.5, 0.05, false).stop);
        }
    }

    #[test]
    fn a_sample_transient_needs_a_clock_state_exactly_for_a_clear() {
        let thresholds = crate::measure::tests::thresholds(1.0);
        assert!(sample_stimulus(&read("dfrtp_4"), &thresholds, 1.8, 0.5, 0.05, None).is_err());
        assert!(sample_stimulus(&read("inv_1"), &thresholds, 1.8, 0.5, 0.05, Some(true)).is_err());
        for name in ["sdfxtp_1", "dlxtn_2", "dlclkp_4"] {
            assert!(sample_stimulus(&read(name), &thresholds, 1.8, 0.5, 0.05, None).is_err(), "{name}");
        }
    }

    #[test]
    fn the_clear_takes_the_slower_clock_state_in_either_order() {
        let slow_low = [("CLK=0".to_string(), 120e-12), ("CLK=1".to_string(), 110e-12)];
        let slow_high = [("CLK=0".to_string(), 110e-12), ("CLK=1".to_string(), 120e-12)];
        assert!(!clear_clock_level("CLK", &slow_low).unwrap());
        assert!(clear_clock_level("CLK", &slow_high).unwrap());
        let reversed: Vec<(String, f64)> = slow_low.iter().rev().cloned().collect();
        assert!(!clear_clock_level("CLK", &reversed).unwrap());
        let reversed: Vec<(String, f64)> = slow_high.iter().rev().cloned().collect();
        assert!(clear_clock_level("CLK", &reversed).unwrap());

        // one state, a garbled state, another pin or a value that is not finite
        assert!(clear_clock_level("CLK", &slow_low[..1]).is_err());
        assert!(clear_clock_level("CLK", &[("CLK=x".to_string(), 1e-12), ("CLK=1".to_string(), 2e-12)]).is_err());
        assert!(clear_clock_level("CLK", &[("D=0".to_string(), 3e-12), ("D=1".to_string(), 2e-12)]).is_err());
        assert!(clear_clock_level("CLK", &[("CLK=0".to_string(), f64::NAN), ("CLK=1".to_string(), 2e-12)]).is_err());
    }
}
