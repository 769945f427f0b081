use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::{CapacitanceDescription, Description, Kind};
use crate::jobs::{Measure, Point, Tran};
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
}

/// A timing group as Liberty will hold it, with the kit table whose grid it takes.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingSpec {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: String,
    pub kinds: Vec<TableKind>,
    /// Condition of a conditional timing, whose tables take the slowest of the side states of
    /// the unconditional timing that it allows. No measure names a conditional timing.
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

pub fn timings(description: &Description) -> Vec<TimingSpec> {
    match description.kind {
        Kind::Combinational => description
            .arcs
            .iter()
            .map(|arc| TimingSpec {
                pin: arc.to.clone(),
                related_pin: arc.from.clone(),
                timing_type: Some("combinational".into()),
                timing_sense: arc.sense.clone(),
                kinds: vec![TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition],
                when: None,
                sdf_cond: None,
            })
            .collect(),
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().expect("checked when read");
            let mut specs = vec![TimingSpec {
                pin: ff.output_pin.clone(),
                related_pin: ff.clock_pin.clone(),
                timing_type: Some("rising_edge".into()),
                timing_sense: "non_unate".into(),
                kinds: vec![TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition],
                when: None,
                sdf_cond: None,
            }];
            if let Some(clear) = &ff.clear_pin {
                specs.push(TimingSpec {
                    pin: ff.output_pin.clone(),
                    related_pin: clear.clone(),
                    timing_type: Some("clear".into()),
                    timing_sense: "positive_unate".into(),
                    kinds: vec![TableKind::CellFall, TableKind::FallTransition],
                    when: None,
                    sdf_cond: None,
                });
            }
            specs
        }
        Kind::Latch | Kind::ClockGate => todo!("timings of latches and clock gates"),
    }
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
            stimulus: Stimulus { sources, stop: 0.0, measures: Vec::new() },
        }
    }

    fn ramp_time(&self, slew_ns: f64, edge: Edge) -> f64 {
        self.thresholds.ramp_time(slew_ns * NS, edge)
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
            settle_by,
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
                for (pin, level) in &arc.side {
                    t = line.set(pin, t, *level) + 0.1 * NS;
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
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().expect("checked when read");
            let (clock, data, output) = (ff.clock_pin.as_str(), ff.data_pin.as_str(), ff.output_pin.as_str());
            line.set_initial(data, true);

            // clear first, so the flop starts from a known state
            let mut t = 0.1 * NS;
            if let Some(clear) = &ff.clear_pin {
                t = line.set(clear, t, true);
            }
            t += 1.0 * NS;

            // Q rises, then falls, on rising clock edges
            let (rise, fall) = (kinds_for(Edge::Rise), kinds_for(Edge::Fall));
            let state = ff.clear_pin.as_ref().map(|pin| format!("{pin}=1")).unwrap_or_default();
            t = line.switch(clock, t, slew_ns, true, output, Edge::Rise, Target::Timing { timing: 0, delay: rise.0, transition: rise.1, state: state.clone() });
            t = line.set(clock, t, false);
            line.set(data, t + 0.05 * NS, false);
            t += 1.0 * NS;
            t = line.switch(clock, t, slew_ns, true, output, Edge::Fall, Target::Timing { timing: 0, delay: fall.0, transition: fall.1, state });

            // clear with the clock high and with it low, each from Q high
            if let Some(clear) = &ff.clear_pin {
                let index = specs.iter().position(|s| s.timing_type.as_deref() == Some("clear")).expect("clear spec");
                t = line.set(clock, t, false);
                line.set(data, t + 0.05 * NS, true);
                t += 1.0 * NS;
                t = line.set(clock, t, true) + line.settle;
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
        Kind::Latch | Kind::ClockGate => todo!("timing stimulus of latches and clock gates"),
    }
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

/// A static state whose leakage is measured: the input levels and, for a flip-flop, the stored
/// level. `when` is the Liberty condition of the state.
#[derive(Debug, Clone, PartialEq)]
pub struct LeakageState {
    pub when: String,
    pub inputs: BTreeMap<String, bool>,
    pub stored: Option<bool>,
}

fn literal(pin: &str, level: bool) -> String {
    if level { pin.to_string() } else { format!("!{pin}") }
}

/// Every input combination, and for a flip-flop each stored level that its clear allows.
pub fn leakage_states(description: &Description) -> Vec<LeakageState> {
    let inputs: Vec<&str> = description.inputs().map(|p| p.name.as_str()).collect();
    let ff = description.ff.as_ref().filter(|_| description.kind == Kind::FlipFlop);
    let mut states = Vec::new();
    for code in 0..(1usize << inputs.len()) {
        let levels: BTreeMap<String, bool> =
            inputs.iter().enumerate().map(|(bit, pin)| (pin.to_string(), code >> (inputs.len() - 1 - bit) & 1 == 1)).collect();
        let terms: Vec<String> = inputs.iter().map(|pin| literal(pin, levels[*pin])).collect();
        match ff {
            None => states.push(LeakageState { when: terms.join("&"), inputs: levels, stored: None }),
            Some(ff) => {
                let cleared = ff.clear_pin.as_ref().is_some_and(|clear| !levels[clear]);
                let stored: &[bool] = if cleared { &[false] } else { &[false, true] };
                for &q in stored {
                    let when = format!("{}&{}", terms.join("&"), literal(&ff.output_pin, q));
                    states.push(LeakageState { when, inputs: levels.clone(), stored: Some(q) });
                }
            }
        }
    }
    states
}

/// Sets up one static state; its power comes from a DC operating point solved from the node
/// voltages at the end, because some nodes of a flop relax through leakage over microseconds.
pub fn leakage_stimulus(description: &Description, thresholds: &Thresholds, state: &LeakageState, load_pf: f64) -> Stimulus {
    let mut line = Timeline::new(description, thresholds, load_pf);
    for (pin, level) in &state.inputs {
        line.set_initial(pin, *level);
    }
    let mut t = 0.1 * NS;
    let ff = description.ff.as_ref().filter(|_| description.kind == Kind::FlipFlop);
    if let (Some(ff), Some(q)) = (ff, state.stored) {
        let cleared = ff.clear_pin.as_ref().is_some_and(|clear| !state.inputs[clear]);
        if !cleared {
            // clear, release, clock in the stored level, then move clock and data to the state
            let (clock, data) = (ff.clock_pin.as_str(), ff.data_pin.as_str());
            line.set_initial(clock, false);
            line.set_initial(data, q);
            if let Some(clear) = &ff.clear_pin {
                line.set_initial(clear, false);
                line.set(clear, 0.1 * NS, true);
            }
            t = line.set(clock, 0.3 * NS, true);
            if !state.inputs[clock] {
                t = line.set(clock, 0.8 * NS, false);
            }
            if state.inputs[data] != q {
                t = line.set(data, 1.2 * NS, state.inputs[data]);
            }
        }
    }
    let from = t + LEAKAGE_SETTLE_NS * NS;
    let to = from + LEAKAGE_WINDOW_NS * NS;
    if let (Some(ff), Some(q)) = (ff, state.stored) {
        let span = Measure::Span { node: node(&ff.output_pin), from, to };
        line.stimulus.measures.push((span, Target::Level { output: ff.output_pin.clone(), level: q }));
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
        tran: Tran { step: max_step, stop: stimulus.stop, max_step },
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

    #[test]
    fn pwl_of_a_source() {
        let mut source = Source::at(false);
        source.ramp(1.0, 0.5, true);
        source.ramp(3.0, 1.0, false);
        assert_eq!(source.pwl(1.8).unwrap(), vec![(0.0, 0.0), (1.0, 0.0), (1.5, 1.8), (3.0, 1.8), (4.0, 0.0)]);
        source.ramp(3.5, 1.0, true);
        assert!(source.pwl(1.8).is_err());
    }
}
