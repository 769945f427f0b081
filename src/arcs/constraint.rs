use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::function::{Function, assignments, is_stored, with_stored};
use super::stimulus::{FAST_SLEW_NS, load_name, node, source_name};
use super::{ClockGateDescription, Description, FfDescription, Kind, LatchDescription};
use crate::jobs::search::{Check, Search, SearchEdge, SearchSource, Time};
use crate::liberty::model::ConstraintKind;
use crate::measure::{Edge, Thresholds};

const NS: f64 = 1e-9;

/// Resolution of every bisection.
pub const RESOLUTION: f64 = 0.1e-12;

/// Quiet time between the edges that set up a state and the edges of a trial.
const MARGIN: f64 = 0.5 * NS;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CheckType {
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

/// One constraint table as Liberty holds it, under one side state.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintSpec {
    /// The constrained pin, or the pulsed pin of a pulse width.
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// Edge of the constrained pin, or the first edge of the pulse.
    pub kind: ConstraintKind,
    pub related_output_pin: Option<String>,
    pub check: CheckType,
    /// Levels of the other inputs through the trial and, for a flip-flop, the stored level before
    /// it under the output's name. Specs that differ only here feed one table.
    pub state: Vec<(String, bool)>,
}

impl ConstraintSpec {
    pub fn label(&self) -> String {
        match self.state.is_empty() {
            true => self.table_name(),
            false => format!("{}, {}", self.table_name(), self.state_name()),
        }
    }

    /// The Liberty table that the spec feeds.
    pub fn table_name(&self) -> String {
        format!("{} {} of {} to {}", self.timing_type, self.kind.liberty_name(), self.pin, self.related_pin)
    }

    /// The side state as the report names it, for example `D=0 SCD=1 Q=0`.
    pub fn state_name(&self) -> String {
        let levels: Vec<String> = self.state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect();
        levels.join(" ")
    }

    fn level(&self, name: &str) -> Result<bool> {
        let found = self.state.iter().find(|(pin, _)| pin == name);
        found.map(|(_, level)| *level).with_context(|| format!("{} sets no level of {name}", self.label()))
    }

    /// True for tables with a constrained pin transition axis.
    pub fn two_dimensional(&self) -> bool {
        self.check != CheckType::PulseWidth
    }
}

fn spec(pin: &str, related: &str, timing_type: &str, kind: ConstraintKind, check: CheckType, output: &str, state: Vec<(String, bool)>) -> ConstraintSpec {
    ConstraintSpec {
        pin: pin.to_string(),
        related_pin: related.to_string(),
        timing_type: timing_type.to_string(),
        kind,
        related_output_pin: (check == CheckType::PulseWidth).then(|| output.to_string()),
        check,
        state,
    }
}

const EDGES: [ConstraintKind; 2] = [ConstraintKind::Rise, ConstraintKind::Fall];

/// Every constraint of a cell, one spec for each side state of a table. A combinational cell
/// has none.
pub fn constraints(description: &Description) -> Result<Vec<ConstraintSpec>> {
    let name = &description.name;
    match description.kind {
        Kind::Combinational => Ok(Vec::new()),
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().with_context(|| format!("{name} is a flip-flop without [ff]"))?;
            match ff.paths.is_empty() {
                true => Ok(plain_flop_constraints(ff)),
                false => flop_constraints(description, ff),
            }
        }
        Kind::Latch => latch_constraints(description.latch.as_ref().with_context(|| format!("{name} is a latch without [latch]"))?),
        Kind::ClockGate => gate_constraints(description.clock_gate.as_ref().with_context(|| format!("{name} is a clock gate without [clock_gate]"))?),
    }
}

/// A flop described without data paths (dfrtp_4) keeps the trials it was characterised with,
/// which clock D alone and start from its clear.
fn plain_flop_constraints(ff: &FfDescription) -> Vec<ConstraintSpec> {
    let (clock, data, output) = (ff.clock_pin.as_str(), ff.data_pin.as_str(), ff.output_pin.as_str());
    let spec = |pin: &str, related: &str, timing_type: &str, kind, check| spec(pin, related, timing_type, kind, check, output, Vec::new());
    let mut specs = Vec::new();
    for kind in EDGES {
        specs.push(spec(data, clock, "setup_rising", kind, CheckType::Setup));
    }
    for kind in EDGES {
        specs.push(spec(data, clock, "hold_rising", kind, CheckType::Hold));
    }
    if let Some(clear) = &ff.clear_pin {
        specs.push(spec(clear, clock, "recovery_rising", ConstraintKind::Rise, CheckType::Recovery));
        specs.push(spec(clear, clock, "removal_rising", ConstraintKind::Rise, CheckType::Removal));
    }
    for kind in EDGES {
        specs.push(spec(clock, clock, "min_pulse_width", kind, CheckType::PulseWidth));
    }
    if let Some(clear) = &ff.clear_pin {
        specs.push(spec(clear, clear, "min_pulse_width", ConstraintKind::Fall, CheckType::PulseWidth));
    }
    specs
}

/// Setup and hold of every pin that the next state reads, under each of its side states, and
/// both clock pulses.
fn flop_constraints(description: &Description, ff: &FfDescription) -> Result<Vec<ConstraintSpec>> {
    let name = &description.name;
    if ff.clear_pin.is_some() || ff.clear.is_some() || ff.preset.is_some() {
        bail!("{name}: a flip-flop with data paths and a clear or preset has no constraint trials");
    }
    if ff.clocked_on != ff.clock_pin {
        bail!("{name}: clocked_on `{}` is not the rising edge of {}", ff.clocked_on, ff.clock_pin);
    }
    let next = Function::parse(&ff.next_state)?;
    let read = next.names();
    let output = ff.output_pin.as_str();
    let mut specs = Vec::new();
    for pin in description.inputs().map(|p| p.name.as_str()).filter(|p| read.contains(*p)) {
        for (timing_type, check) in [("setup_rising", CheckType::Setup), ("hold_rising", CheckType::Hold)] {
            for kind in EDGES {
                for state in flop_states(&next, pin, kind == ConstraintKind::Rise, check, output)? {
                    specs.push(spec(pin, &ff.clock_pin, timing_type, kind, check, output, state));
                }
            }
        }
    }
    if specs.is_empty() {
        bail!("{name}: the next state `{}` reads no input", ff.next_state);
    }

    // each path stores either level first, since a pulse may pass one level and not the other
    for kind in EDGES {
        for path in &ff.paths {
            let levels = following(&next, &path.data)?;
            for first in [true, false] {
                let mut state: Vec<(String, bool)> = levels.iter().filter(|(pin, _)| **pin != path.data).map(|(pin, level)| (pin.clone(), *level)).collect();
                state.push((output.to_string(), !first));
                specs.push(spec(&ff.clock_pin, &ff.clock_pin, "min_pulse_width", kind, CheckType::PulseWidth, output, state));
            }
        }
    }
    Ok(specs)
}

/// The level that a clock edge stores with `pin` at `level`, the other pins at `levels` and `q` stored.
fn next_level(next: &Function, levels: &BTreeMap<String, bool>, pin: &str, level: bool, q: bool) -> Result<bool> {
    let mut all = with_stored(levels, q);
    all.insert(pin.to_string(), level);
    next.eval(&all)
}

/// Side states of one edge of `pin`: levels of the other pins that the next state reads, and the
/// stored level, under which the new and the old level of the pin store different levels. There
/// is one state for each level that a passing trial stores, so a select pin is judged storing
/// either level. Within a level a state whose passing trial moves Q comes before one that holds
/// it, because only a moving Q gives a clock to output delay to judge.
fn flop_states(next: &Function, pin: &str, rising: bool, check: CheckType, output: &str) -> Result<Vec<Vec<(String, bool)>>> {
    let sides: Vec<String> = next.names().into_iter().filter(|n| n != pin && !is_stored(n)).collect();
    let mut found: Vec<(bool, bool, Vec<(String, bool)>)> = Vec::new();
    for levels in assignments(&sides) {
        for q in [false, true] {
            let new = next_level(next, &levels, pin, rising, q)?;
            let old = next_level(next, &levels, pin, !rising, q)?;
            if new == old {
                continue;
            }
            let passing = if check == CheckType::Setup { new } else { old };
            let moves = passing != q;
            let state: Vec<(String, bool)> = levels.iter().map(|(n, l)| (n.clone(), *l)).chain([(output.to_string(), q)]).collect();
            match found.iter_mut().find(|(level, ..)| *level == passing) {
                Some(entry) if !entry.1 && moves => *entry = (passing, moves, state),
                Some(_) => {}
                None => found.push((passing, moves, state)),
            }
        }
    }
    if found.is_empty() {
        bail!("{pin} never decides the stored level of `{}`", next.text());
    }
    Ok(found.into_iter().map(|(_, _, state)| state).collect())
}

/// Setup and hold of D against the closing edge of the enable, and the open pulse.
fn latch_constraints(latch: &LatchDescription) -> Result<Vec<ConstraintSpec>> {
    let open = latch.open_level()?;
    let closing = if open { "falling" } else { "rising" };
    let (gate, data, output) = (latch.enable_pin.as_str(), latch.data_pin.as_str(), latch.output_pin.as_str());
    let mut specs = Vec::new();
    for (check, timing_type) in [(CheckType::Setup, format!("setup_{closing}")), (CheckType::Hold, format!("hold_{closing}"))] {
        for kind in EDGES {
            specs.push(spec(data, gate, &timing_type, kind, check, output, Vec::new()));
        }
    }
    let opening = if open { ConstraintKind::Rise } else { ConstraintKind::Fall };
    specs.push(spec(gate, gate, "min_pulse_width", opening, CheckType::PulseWidth, output, Vec::new()));
    Ok(specs)
}

/// Levels of the other enable inputs under which `pin` alone decides the clock gate's enable.
fn gate_state(enable: &Function, pin: &str) -> Result<Vec<(String, bool)>> {
    let others: Vec<String> = enable.names().into_iter().filter(|n| n != pin).collect();
    for levels in assignments(&others) {
        let at = |level: bool| {
            let mut all = levels.clone();
            all.insert(pin.to_string(), level);
            enable.eval(&all)
        };
        if at(false)? != at(true)? {
            return Ok(levels.into_iter().collect());
        }
    }
    bail!("{pin} never decides the clock gate's enable `{}`", enable.text())
}

/// Setup and hold of each enable input against the rising clock, and the low clock pulse.
fn gate_constraints(gate: &ClockGateDescription) -> Result<Vec<ConstraintSpec>> {
    let enable = Function::parse(&gate.enable)?;
    let (clock, output) = (gate.clock_pin.as_str(), gate.output_pin.as_str());
    let mut specs = Vec::new();
    for pin in std::iter::once(&gate.enable_pin).chain(&gate.test_pin) {
        let state = gate_state(&enable, pin)?;
        for (timing_type, check) in [("setup_rising", CheckType::Setup), ("hold_rising", CheckType::Hold)] {
            for kind in EDGES {
                specs.push(spec(pin, clock, timing_type, kind, check, output, state.clone()));
            }
        }
    }

    // the latch is open while the clock is low, so the low pulse is the one that it needs
    specs.push(spec(clock, clock, "min_pulse_width", ConstraintKind::Fall, CheckType::PulseWidth, output, Vec::new()));
    Ok(specs)
}

/// What every search of a run shares.
#[derive(Debug, Clone)]
pub struct SearchSetting {
    pub thresholds: Thresholds,
    pub vdd: f64,
    /// Output load of every trial, in pF.
    pub load_pf: f64,
    pub max_step: f64,
    pub halvings: usize,
}

struct Plan<'a> {
    setting: &'a SearchSetting,
    sources: BTreeMap<String, SearchSource>,
    loads: Vec<String>,
}

impl<'a> Plan<'a> {
    fn new(description: &Description, setting: &'a SearchSetting) -> Plan<'a> {
        let sources = description
            .inputs()
            .map(|pin| (pin.name.clone(), SearchSource { name: source_name(&pin.name), initial: false, edges: Vec::new() }))
            .collect();
        let loads = description
            .pins
            .iter()
            .filter(|pin| pin.direction == "output")
            .map(|pin| format!("alter {} = {:e}", load_name(&pin.name), setting.load_pf * 1e-12))
            .collect();
        Plan { setting, sources, loads }
    }

    fn ramp_time(&self, slew_ns: f64, level: bool) -> f64 {
        let edge = if level { Edge::Rise } else { Edge::Fall };
        self.setting.thresholds.ramp_time(slew_ns * NS, edge)
    }

    /// Ramp time of the slower of a rising and a falling edge.
    fn clock_time(&self, slew_ns: f64) -> f64 {
        self.ramp_time(slew_ns, true).max(self.ramp_time(slew_ns, false))
    }

    /// Share of a ramp's time before it crosses the input threshold.
    fn share(&self, level: bool) -> f64 {
        let thresholds = &self.setting.thresholds;
        if level { thresholds.input_rise / 100.0 } else { 1.0 - thresholds.input_fall / 100.0 }
    }

    fn initial(&mut self, pin: &str, level: bool) {
        self.sources.get_mut(pin).expect("input pin").initial = level;
    }

    /// An edge crossing its threshold at `cross`; returns the time at which its ramp ends.
    fn edge(&mut self, pin: &str, cross: Time, slew_ns: f64, level: bool) -> Time {
        let time = self.ramp_time(slew_ns, level);
        let end = cross.after((1.0 - self.share(level)) * time);
        self.sources.get_mut(pin).expect("input pin").edges.push(SearchEdge { cross, time, level });
        end
    }

    /// A fast edge that sets up a state, starting at `start`; returns its end.
    fn set(&mut self, pin: &str, start: f64, level: bool) -> f64 {
        let time = self.ramp_time(FAST_SLEW_NS, level);
        self.edge(pin, Time::fixed(start + self.share(level) * time), FAST_SLEW_NS, level).at
    }

    /// Clears the flop (or clocks in `q` when it has no clear) and leaves the clock low; returns
    /// the end of the last edge.
    fn start(&mut self, description: &Description, q: bool) -> f64 {
        let ff = description.ff.as_ref().expect("a flip-flop");
        self.initial(&ff.data_pin, q);
        let mut end = 0.1 * NS;
        if let Some(clear) = &ff.clear_pin {
            end = self.set(clear, 0.1 * NS, true);
        }
        if q || ff.clear_pin.is_none() {
            self.set(&ff.clock_pin, 0.3 * NS, true);
            end = self.set(&ff.clock_pin, 0.8 * NS, false);
        }
        end
    }

    /// Clocks `q` into a flop without a clear from the pin levels nearest to `levels` that store
    /// it, then moves the pins to `levels` with the clock low; returns the end of the last edge.
    fn load(&mut self, next: &Function, clock: &str, levels: &BTreeMap<String, bool>, q: bool) -> Result<f64> {
        let pins: Vec<String> = levels.keys().cloned().collect();
        let mut loading: Option<(usize, BTreeMap<String, bool>)> = None;
        for candidate in assignments(&pins) {
            let stores = |iq: bool| -> Result<bool> { Ok(next.eval(&with_stored(&candidate, iq))? == q) };
            if !(stores(false)? && stores(true)?) {
                continue;
            }
            let moved = pins.iter().filter(|pin| candidate[*pin] != levels[*pin]).count();
            if loading.as_ref().is_none_or(|(fewest, _)| moved < *fewest) {
                loading = Some((moved, candidate));
            }
        }
        let (_, loading) = loading.with_context(|| format!("no levels of {pins:?} store {} through `{}`", u8::from(q), next.text()))?;
        for (pin, level) in &loading {
            self.initial(pin, *level);
        }
        self.set(clock, 0.3 * NS, true);
        let clocked = self.set(clock, 0.8 * NS, false);
        let mut end = clocked;
        for pin in pins.iter().filter(|pin| loading[*pin] != levels[*pin]) {
            end = end.max(self.set(pin, clocked + 0.2 * NS, levels[pin]));
        }
        Ok(end)
    }

    /// The levels of `levels`, held from the start.
    fn hold_levels(&mut self, levels: &BTreeMap<String, bool>) {
        for (pin, level) in levels {
            self.initial(pin, *level);
        }
    }

    /// The search, whose transient ends 0.1 ns after `until`, the end of its last check.
    fn finish(self, spec: &ConstraintSpec, checks: Vec<Check>, until: Time, low: f64, high: f64) -> Search {
        let setting = self.setting;
        let stop = until.after(0.1 * NS);
        Search {
            name: spec.label(),
            sources: self.sources.into_values().collect(),
            commands: self.loads,
            stop,
            max_step: setting.max_step,
            vdd: setting.vdd,
            thresholds: setting.thresholds,
            checks,
            low,
            high,
            guess: None,
            halvings: setting.halvings,
            resolution: RESOLUTION,
        }
    }
}

/// Bracket of a pulse width search, from a pulse that no cell passes to one that every cell does.
fn pulse_bracket(related_time: f64) -> (f64, f64) {
    (1e-3 * NS, 1.0 * NS + related_time)
}

fn edge_of(level: bool) -> Edge {
    if level { Edge::Rise } else { Edge::Fall }
}

/// The constrained ramp of one search and its bracket.
struct Window {
    constrained_ns: f64,
    constrained_time: f64,
    low: f64,
    high: f64,
}

impl Window {
    fn new(plan: &Plan, spec: &ConstraintSpec, related_ns: f64, constrained_ns: Option<f64>) -> Result<Window> {
        let constrained_ns = constrained_ns.with_context(|| format!("{} needs a constrained pin transition", spec.label()))?;
        let related_time = plan.clock_time(related_ns);
        let constrained_time = plan.ramp_time(constrained_ns, spec.kind == ConstraintKind::Rise);
        let (low, high) = (-(0.5 * NS + related_time + constrained_time), 1.0 * NS + related_time + constrained_time);
        Ok(Window { constrained_ns, constrained_time, low, high })
    }

    /// Where the related edge crosses, so that every constrained edge of the bracket and the
    /// related ramp itself start after `ready`.
    fn anchor(&self, ready: f64, before: bool, related_time: f64) -> f64 {
        ready + MARGIN + (self.reach(before) + self.constrained_time).max(related_time)
    }

    /// How far the constrained edge moves from the related one within the bracket.
    fn reach(&self, before: bool) -> f64 {
        if before { self.high } else { -self.low }
    }
}

/// The search of one constraint table entry. `related_ns` is the transition of the related pin
/// (for a pulse width, of the pulsed pin's own edges) and `constrained_ns` that of the
/// constrained pin. `settle` is the time the output needs after an edge, in seconds.
pub fn search(
    description: &Description,
    spec: &ConstraintSpec,
    related_ns: f64,
    constrained_ns: Option<f64>,
    settle: f64,
    setting: &SearchSetting,
) -> Result<Search> {
    if spec.check == CheckType::PulseWidth && constrained_ns.is_some() {
        bail!("{} has no constrained pin transition", spec.label());
    }
    let name = &description.name;
    match description.kind {
        Kind::FlipFlop => {
            let ff = description.ff.as_ref().with_context(|| format!("{name} is a flip-flop without [ff]"))?;
            match ff.paths.is_empty() {
                true => plain_flop_search(description, ff, spec, related_ns, constrained_ns, settle, setting),
                false => flop_search(description, ff, spec, related_ns, constrained_ns, settle, setting),
            }
        }
        Kind::Latch => {
            let latch = description.latch.as_ref().with_context(|| format!("{name} is a latch without [latch]"))?;
            latch_search(description, latch, spec, related_ns, constrained_ns, settle, setting)
        }
        Kind::ClockGate => {
            let gate = description.clock_gate.as_ref().with_context(|| format!("{name} is a clock gate without [clock_gate]"))?;
            gate_search(description, gate, spec, related_ns, constrained_ns, settle, setting)
        }
        Kind::Combinational => bail!("{name} is combinational and has no constraints"),
    }
}

fn plain_flop_search(
    description: &Description,
    ff: &FfDescription,
    spec: &ConstraintSpec,
    related_ns: f64,
    constrained_ns: Option<f64>,
    settle: f64,
    setting: &SearchSetting,
) -> Result<Search> {
    let (clock, data, output) = (ff.clock_pin.as_str(), ff.data_pin.as_str(), node(&ff.output_pin));
    let mut plan = Plan::new(description, setting);
    let rising = spec.kind == ConstraintKind::Rise;
    let related_time = plan.clock_time(related_ns);

    match spec.check {
        CheckType::Setup | CheckType::Hold | CheckType::Recovery | CheckType::Removal => {
            let window = Window::new(&plan, spec, related_ns, constrained_ns)?;
            let before = matches!(spec.check, CheckType::Setup | CheckType::Recovery);

            // state before the trial
            let prepared = match spec.check {
                CheckType::Setup => plan.start(description, !rising),
                CheckType::Hold => {
                    let end = plan.start(description, rising);
                    plan.set(data, end + 0.2 * NS, !rising)
                }
                CheckType::Recovery | CheckType::Removal => {
                    let clear = ff.clear_pin.as_deref().context("recovery and removal need a clear pin")?;
                    plan.initial(clear, false);
                    plan.initial(data, true);
                    0.1 * NS
                }
                CheckType::PulseWidth => unreachable!(),
            };
            let anchor = window.anchor(prepared, before, related_time);

            // the related clock edge and the moving constrained edge
            plan.edge(clock, Time::fixed(anchor), related_ns, true);
            let shift = if before { -1.0 } else { 1.0 };
            let constrained_end = plan.edge(&spec.pin, Time::moving(anchor, shift), window.constrained_ns, rising);

            let until = constrained_end.after(settle).or_fixed(anchor + related_time + settle);
            let check = match spec.check {
                CheckType::Setup => Check::Capture { output, edge: edge_of(rising), clock: Time::fixed(anchor), until },
                CheckType::Hold => Check::Capture { output, edge: edge_of(!rising), clock: Time::fixed(anchor), until },
                CheckType::Recovery => Check::Capture { output, edge: Edge::Rise, clock: Time::fixed(anchor), until },
                _ => Check::Quiet { output, level: false, from: Time::fixed(anchor - plan.share(true) * related_time), until },
            };
            Ok(plan.finish(spec, vec![check], until, window.low, window.high))
        }
        CheckType::PulseWidth => {
            let (low, high) = pulse_bracket(related_time);
            let pulsed = spec.pin.as_str();
            let (checks, until);
            if pulsed == clock && rising {
                let end = plan.start(description, false);
                let ready = plan.set(data, end + 0.2 * NS, true);
                (checks, until) = high_pulse(&mut plan, clock, data, &output, ready, related_ns, settle, true);
            } else if pulsed == clock {
                plan.initial(clock, true);
                plan.initial(data, true);
                let clear = ff.clear_pin.as_deref().context("a low clock pulse starts from a cleared flop")?;
                let end = plan.set(clear, 0.1 * NS, true);
                (checks, until) = low_pulse(&mut plan, clock, data, &output, end, related_ns, settle, true);
            } else if Some(pulsed) == ff.clear_pin.as_deref() && !rising {
                // a clear pulse from Q high, then a clock edge that captures 1
                let end = plan.start(description, true);
                let first = end + MARGIN + related_time;
                plan.edge(pulsed, Time::fixed(first), related_ns, false);
                let release_end = plan.edge(pulsed, Time::moving(first, 1.0), related_ns, true);
                let next_start = Time::moving(release_end.at + settle, 1.0);
                let next = Time::moving(next_start.at + plan.share(true) * plan.ramp_time(FAST_SLEW_NS, true), 1.0);
                let next_end = plan.edge(clock, next, FAST_SLEW_NS, true);
                until = next_end.after(settle);
                checks = vec![
                    Check::Capture { output: output.clone(), edge: Edge::Fall, clock: Time::fixed(first), until: next_start },
                    Check::Capture { output, edge: Edge::Rise, clock: next, until },
                ];
            } else {
                bail!("no pulse width trial for {}", spec.label());
            }
            Ok(plan.finish(spec, checks, until, low, high))
        }
    }
}

/// A high clock pulse from `ready`, with D at `first`, that captures it, then D at the other level
/// and an edge that captures that.
#[allow(clippy::too_many_arguments)]
fn high_pulse(plan: &mut Plan, clock: &str, data: &str, output: &str, ready: f64, related_ns: f64, settle: f64, first: bool) -> (Vec<Check>, Time) {
    let related_time = plan.clock_time(related_ns);
    let start = ready + MARGIN + related_time;
    plan.edge(clock, Time::fixed(start), related_ns, true);
    let fall_end = plan.edge(clock, Time::moving(start, 1.0), related_ns, false);
    let data_change = Time::moving(fall_end.at + 0.3 * NS, 1.0);
    plan.edge(data, data_change, FAST_SLEW_NS, !first);
    let next_start = Time::moving(fall_end.at + settle, 1.0);
    let next = Time::moving(next_start.at + plan.share(true) * plan.ramp_time(related_ns, true), 1.0);
    plan.edge(clock, next, related_ns, true);
    let until = Time::moving(next.at + related_time + settle, 1.0);
    let checks = vec![
        Check::Capture { output: output.to_string(), edge: edge_of(first), clock: Time::fixed(start), until: next_start },
        Check::Capture { output: output.to_string(), edge: edge_of(!first), clock: next, until },
    ];
    (checks, until)
}

/// A low clock pulse from `ready`, with the clock high and D at `first`, whose closing edge
/// captures it, then D at the other level and a full cycle that captures that.
#[allow(clippy::too_many_arguments)]
fn low_pulse(plan: &mut Plan, clock: &str, data: &str, output: &str, ready: f64, related_ns: f64, settle: f64, first: bool) -> (Vec<Check>, Time) {
    let related_time = plan.clock_time(related_ns);
    let start = ready + MARGIN + related_time;
    plan.edge(clock, Time::fixed(start), related_ns, false);
    let closing = Time::moving(start, 1.0);
    let rise_end = plan.edge(clock, closing, related_ns, true);
    plan.edge(data, Time::moving(rise_end.at + 0.3 * NS, 1.0), FAST_SLEW_NS, !first);
    let next_fall_start = Time::moving(rise_end.at + settle, 1.0);
    let next_fall = Time::moving(next_fall_start.at + plan.share(false) * plan.ramp_time(related_ns, false), 1.0);
    let fall_end = plan.edge(clock, next_fall, related_ns, false);
    let next = Time::moving(fall_end.at + 1.0 * NS + plan.share(true) * plan.ramp_time(related_ns, true), 1.0);
    plan.edge(clock, next, related_ns, true);
    let until = Time::moving(next.at + related_time + settle, 1.0);
    let checks = vec![
        Check::Capture { output: output.to_string(), edge: edge_of(first), clock: closing, until: next_fall_start },
        Check::Capture { output: output.to_string(), edge: edge_of(!first), clock: next, until },
    ];
    (checks, until)
}

/// Levels of the other pins that the next state reads under which it stores `data` as it is.
fn following(next: &Function, data: &str) -> Result<BTreeMap<String, bool>> {
    let sides: Vec<String> = next.names().into_iter().filter(|n| n != data && !is_stored(n)).collect();
    for mut levels in assignments(&sides) {
        let mut follows = true;
        for (level, q) in [(false, false), (false, true), (true, false), (true, true)] {
            follows &= next_level(next, &levels, data, level, q)? == level;
        }
        if follows {
            levels.insert(data.to_string(), false);
            return Ok(levels);
        }
    }
    bail!("no levels of {sides:?} let `{}` store {data}", next.text())
}

/// A flop with data paths: each trial clocks in its stored level, holds the side levels, and
/// passes on the level that the next state gives with the new (setup) or old (hold) level of
/// the pin. Where that is the level already stored, Q must stay quiet.
fn flop_search(
    description: &Description,
    ff: &FfDescription,
    spec: &ConstraintSpec,
    related_ns: f64,
    constrained_ns: Option<f64>,
    settle: f64,
    setting: &SearchSetting,
) -> Result<Search> {
    let next = Function::parse(&ff.next_state)?;
    let (clock, output) = (ff.clock_pin.as_str(), node(&ff.output_pin));
    let mut plan = Plan::new(description, setting);
    let rising = spec.kind == ConstraintKind::Rise;
    let related_time = plan.clock_time(related_ns);

    match spec.check {
        CheckType::Setup | CheckType::Hold => {
            let window = Window::new(&plan, spec, related_ns, constrained_ns)?;
            let before = spec.check == CheckType::Setup;
            let q = spec.level(&ff.output_pin)?;
            let mut levels: BTreeMap<String, bool> = spec.state.iter().filter(|(pin, _)| *pin != ff.output_pin).cloned().collect();
            levels.insert(spec.pin.clone(), !rising);
            let passing = next_level(&next, &levels, &spec.pin, if before { rising } else { !rising }, q)?;

            let prepared = plan.load(&next, clock, &levels, q)?;
            let anchor = window.anchor(prepared, before, related_time);
            plan.edge(clock, Time::fixed(anchor), related_ns, true);
            let shift = if before { -1.0 } else { 1.0 };
            let constrained_end = plan.edge(&spec.pin, Time::moving(anchor, shift), window.constrained_ns, rising);

            let until = constrained_end.after(settle).or_fixed(anchor + related_time + settle);
            let check = match passing == q {
                true => Check::Quiet { output, level: q, from: Time::fixed(anchor - plan.share(true) * related_time), until },
                false => Check::Capture { output, edge: edge_of(passing), clock: Time::fixed(anchor), until },
            };
            Ok(plan.finish(spec, vec![check], until, window.low, window.high))
        }
        CheckType::PulseWidth if spec.pin == clock => {
            let (low, high) = pulse_bracket(related_time);
            let first = !spec.level(&ff.output_pin)?;
            let path = ff
                .paths
                .iter()
                .find(|path| !spec.state.iter().any(|(pin, _)| *pin == path.data))
                .with_context(|| format!("{} names no data path", spec.label()))?;
            let mut levels: BTreeMap<String, bool> = spec.state.iter().filter(|(pin, _)| *pin != ff.output_pin).cloned().collect();
            levels.insert(path.data.clone(), !first);
            let (checks, until) = match rising {
                true => {
                    let end = plan.load(&next, clock, &levels, !first)?;
                    let ready = plan.set(&path.data, end + 0.2 * NS, first);
                    high_pulse(&mut plan, clock, &path.data, &output, ready, related_ns, settle, first)
                }
                false => {
                    // the start edge clocks in the other level and leaves the clock high for the pulse
                    plan.hold_levels(&levels);
                    let end = plan.set(clock, 0.3 * NS, true);
                    let ready = plan.set(&path.data, end + 0.2 * NS, first);
                    low_pulse(&mut plan, clock, &path.data, &output, ready, related_ns, settle, first)
                }
            };
            Ok(plan.finish(spec, checks, until, low, high))
        }
        _ => bail!("no {} trial for {}", spec.label(), description.name),
    }
}

/// A latch: setup passes when Q follows the D edge and holds after the closing edge, hold when
/// Q keeps the old level, and the open pulse when Q completes its edge and the next opening
/// passes the next level.
fn latch_search(
    description: &Description,
    latch: &LatchDescription,
    spec: &ConstraintSpec,
    related_ns: f64,
    constrained_ns: Option<f64>,
    settle: f64,
    setting: &SearchSetting,
) -> Result<Search> {
    let data_in = Function::parse(&latch.data_in)?;
    let open = latch.open_level()?;
    let (gate, data, output) = (latch.enable_pin.as_str(), latch.data_pin.as_str(), node(&latch.output_pin));
    let stored = |level: bool| data_in.eval(&BTreeMap::from([(data.to_string(), level)]));
    if stored(false)? == stored(true)? {
        bail!("the latch's data_in `{}` does not follow {data}", latch.data_in);
    }
    let mut plan = Plan::new(description, setting);
    let rising = spec.kind == ConstraintKind::Rise;
    let related_time = plan.clock_time(related_ns);

    match spec.check {
        CheckType::Setup | CheckType::Hold if spec.pin == data => {
            let window = Window::new(&plan, spec, related_ns, constrained_ns)?;
            let before = spec.check == CheckType::Setup;

            // open from the start, so Q holds the old level
            plan.initial(gate, open);
            plan.initial(data, !rising);
            let anchor = window.anchor(0.1 * NS, before, related_time);
            plan.edge(gate, Time::fixed(anchor), related_ns, !open);
            let data_cross = Time::moving(anchor, if before { -1.0 } else { 1.0 });
            plan.edge(data, data_cross, window.constrained_ns, rising);

            // Hold judges Q from the closing edge through the settling time after the latest D
            // edge of the bracket, not five output transitions alone, so that a D edge that
            // leaks through late is seen.
            let last_data = anchor + window.reach(!before) + window.constrained_time;
            let until = Time::fixed(last_data + settle);
            let check = match before {
                true => Check::LatchSetup { output, edge: edge_of(stored(rising)?), data: data_cross, closing: Time::fixed(anchor), until },
                false => Check::Quiet { output, level: stored(!rising)?, from: Time::fixed(anchor - plan.share(!open) * related_time), until },
            };
            Ok(plan.finish(spec, vec![check], until, window.low, window.high))
        }
        CheckType::PulseWidth if spec.pin == gate && rising == open => {
            let (low, high) = pulse_bracket(related_time);

            // closed on a stored 0 with D high, then an open pulse that passes D
            plan.initial(gate, open);
            let end = plan.set(gate, 0.1 * NS, !open);
            let ready = plan.set(data, end + 0.2 * NS, true);
            let first = ready + MARGIN + related_time;
            plan.edge(gate, Time::fixed(first), related_ns, open);
            let close_end = plan.edge(gate, Time::moving(first, 1.0), related_ns, !open);
            plan.edge(data, Time::moving(close_end.at + 0.3 * NS, 1.0), FAST_SLEW_NS, false);

            // the next opening passes D low
            let next_start = Time::moving(close_end.at + settle, 1.0);
            let next = Time::moving(next_start.at + plan.share(open) * plan.ramp_time(related_ns, open), 1.0);
            plan.edge(gate, next, related_ns, open);
            let until = Time::moving(next.at + related_time + settle, 1.0);
            let checks = vec![
                Check::Capture { output: output.clone(), edge: edge_of(stored(true)?), clock: Time::fixed(first), until: next_start },
                Check::Capture { output, edge: edge_of(stored(false)?), clock: next, until },
            ];
            Ok(plan.finish(spec, checks, until, low, high))
        }
        _ => bail!("no {} trial for {}", spec.label(), description.name),
    }
}

/// An integrated clock gate. A trial that ends enabled passes on a full GCLK pulse, rise and
/// fall captured; one that ends disabled passes when GCLK stays low over the clock's high phase
/// and the settling window after it.
fn gate_search(
    description: &Description,
    gate: &ClockGateDescription,
    spec: &ConstraintSpec,
    related_ns: f64,
    constrained_ns: Option<f64>,
    settle: f64,
    setting: &SearchSetting,
) -> Result<Search> {
    let enable = Function::parse(&gate.enable)?;
    let (clock, output) = (gate.clock_pin.as_str(), node(&gate.output_pin));
    let mut plan = Plan::new(description, setting);
    let rising = spec.kind == ConstraintKind::Rise;
    let related_time = plan.clock_time(related_ns);
    let fall_share = plan.share(false) * plan.ramp_time(related_ns, false);

    match spec.check {
        CheckType::Setup | CheckType::Hold if spec.pin != clock => {
            let window = Window::new(&plan, spec, related_ns, constrained_ns)?;
            let before = spec.check == CheckType::Setup;
            let mut levels: BTreeMap<String, bool> = spec.state.iter().cloned().collect();
            levels.insert(spec.pin.clone(), !rising);
            let old = enable.eval(&levels)?;
            levels.insert(spec.pin.clone(), rising);
            let new = enable.eval(&levels)?;
            if old == new {
                bail!("{}: the edge of {} leaves the enable `{}` as it is", spec.label(), spec.pin, gate.enable);
            }

            // the latch is open with the clock low, holding the old level
            levels.insert(spec.pin.clone(), !rising);
            plan.hold_levels(&levels);
            let anchor = window.anchor(0.1 * NS, before, related_time);
            plan.edge(clock, Time::fixed(anchor), related_ns, true);
            let constrained_end = plan.edge(&spec.pin, Time::moving(anchor, if before { -1.0 } else { 1.0 }), window.constrained_ns, rising);

            // the high phase outlasts every hold edge of the bracket
            let high_phase = related_time + settle + if before { 0.0 } else { window.high + window.constrained_time };
            let fall = Time::fixed(anchor + high_phase);
            let fall_end = plan.edge(clock, fall, related_ns, false);
            let until = constrained_end.after(settle).or_fixed(fall_end.at + settle);
            let checks = match if before { new } else { old } {
                true => vec![
                    Check::Capture { output: output.clone(), edge: Edge::Rise, clock: Time::fixed(anchor), until: Time::fixed(fall.at - fall_share) },
                    Check::Capture { output, edge: Edge::Fall, clock: fall, until },
                ],
                false => vec![Check::Quiet { output, level: false, from: Time::fixed(anchor - plan.share(true) * related_time), until }],
            };
            Ok(plan.finish(spec, checks, until, window.low, window.high))
        }
        CheckType::PulseWidth if spec.pin == clock && !rising => {
            let (low, high) = pulse_bracket(related_time);
            let names: Vec<String> = enable.names().into_iter().collect();
            let mut disabled = None;
            for levels in assignments(&names) {
                let mut enabled = levels.clone();
                enabled.insert(gate.enable_pin.clone(), !levels[&gate.enable_pin]);
                if !enable.eval(&levels)? && enable.eval(&enabled)? {
                    disabled = Some(levels);
                    break;
                }
            }
            let disabled = disabled.with_context(|| format!("{} alone does not enable `{}`", gate.enable_pin, gate.enable))?;

            // The first edge closes the latch disabled, and the enable moves while it is closed,
            // so only a low pulse long enough for the latch to pass it gives the GCLK pulse.
            plan.hold_levels(&disabled);
            let end = plan.set(clock, 0.3 * NS, true);
            let ready = plan.set(&gate.enable_pin, end + 0.2 * NS, !disabled[&gate.enable_pin]);
            let first = ready + MARGIN + related_time;
            plan.edge(clock, Time::fixed(first), related_ns, false);
            let closing = Time::moving(first, 1.0);
            let rise_end = plan.edge(clock, closing, related_ns, true);
            let fall_start = Time::moving(rise_end.at + settle, 1.0);
            let fall = Time::moving(fall_start.at + fall_share, 1.0);
            let fall_end = plan.edge(clock, fall, related_ns, false);
            let until = Time::moving(fall_end.at + settle, 1.0);
            let checks = vec![
                Check::Capture { output: output.clone(), edge: Edge::Rise, clock: closing, until: fall_start },
                Check::Capture { output, edge: Edge::Fall, clock: fall, until },
            ];
            Ok(plan.finish(spec, checks, until, low, high))
        }
        _ => bail!("no {} trial for {}", spec.label(), description.name),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::jobs::search::pwl;

    fn flop() -> Description {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__dfrtp_4.toml")).unwrap();
        toml::from_str(&text).unwrap()
    }

    fn setting() -> SearchSetting {
        let thresholds = crate::measure::tests::thresholds(1.0);
        SearchSetting { thresholds, vdd: 1.8, load_pf: 0.0005, max_step: 10e-12, halvings: 24 }
    }

    fn spec(timing_type: &str, pin: &str, kind: ConstraintKind) -> ConstraintSpec {
        constraints(&flop()).unwrap()
            .into_iter()
            .find(|s| s.timing_type == timing_type && s.pin == pin && s.kind == kind)
            .unwrap_or_else(|| panic!("no {timing_type} on {pin}"))
    }

    fn cross(search: &Search, pin: &str, offset: f64) -> Vec<f64> {
        let source = search.sources.iter().find(|s| s.name == source_name(pin)).unwrap();
        source.edges.iter().map(|e| e.cross.resolve(offset)).collect()
    }

    #[test]
    fn the_flop_has_every_constraint_of_its_kind() {
        let names: Vec<String> = constraints(&flop()).unwrap().iter().map(ConstraintSpec::label).collect();
        assert_eq!(names.len(), 9, "{names:?}");
        assert_eq!(constraints(&flop()).unwrap().iter().filter(|s| s.related_output_pin.as_deref() == Some("Q")).count(), 3);
    }

    #[test]
    fn setup_moves_data_ahead_of_the_clock() {
        let search = search(&flop(), &spec("setup_rising", "D", ConstraintKind::Rise), 0.5, Some(0.01), 1e-9, &setting()).unwrap();
        let clock = cross(&search, "CLK", 0.0);
        let at = |offset: f64| *cross(&search, "D", offset).last().unwrap();
        assert_eq!(clock.len(), 1);
        assert!((clock[0] - at(0.2e-9) - 0.2e-9).abs() < 1e-15);
        assert!(search.low < 0.0 && search.high > 1e-9 && search.commands == ["alter c_q = 5e-16"]);
        for offset in [search.low, search.high] {
            for source in &search.sources {
                pwl(source, offset, 1.8, &setting().thresholds).unwrap();
            }
        }
    }

    #[test]
    fn hold_moves_data_after_the_clock() {
        let search = search(&flop(), &spec("hold_rising", "D", ConstraintKind::Rise), 0.01, Some(1.5), 1e-9, &setting()).unwrap();
        let clock = *cross(&search, "CLK", 0.0).last().unwrap();
        let data = cross(&search, "D", 0.1e-9);
        assert!((data.last().unwrap() - clock - 0.1e-9).abs() < 1e-15);
        // D falls to the held level before the trial and rises after the clock edge
        let source = search.sources.iter().find(|s| s.name == "v_d").unwrap();
        assert!(source.initial && !source.edges[0].level && source.edges[1].level, "{source:?}");
        for offset in [search.low, search.high] {
            for source in &search.sources {
                pwl(source, offset, 1.8, &setting().thresholds).unwrap();
            }
        }
        let Check::Capture { edge, .. } = &search.checks[0] else { panic!("hold is a capture") };
        assert_eq!(*edge, Edge::Fall);
    }

    #[test]
    fn removal_passes_on_a_quiet_output() {
        let search = search(&flop(), &spec("removal_rising", "RESET_B", ConstraintKind::Rise), 0.5, Some(0.5), 1e-9, &setting()).unwrap();
        assert!(matches!(search.checks[0], Check::Quiet { level: false, .. }));
    }

    #[test]
    fn pulse_widths_place_every_edge_at_both_ends_of_the_bracket() {
        for (pin, kind) in [("CLK", ConstraintKind::Rise), ("CLK", ConstraintKind::Fall), ("RESET_B", ConstraintKind::Fall)] {
            for slew in [0.01, 1.5] {
                let search = search(&flop(), &spec("min_pulse_width", pin, kind), slew, None, 1e-9, &setting()).unwrap();
                assert_eq!(search.checks.len(), 2);
                for offset in [search.low, search.high] {
                    for source in &search.sources {
                        pwl(source, offset, 1.8, &setting().thresholds).unwrap_or_else(|e| panic!("{pin} {slew}: {e:#}"));
                    }
                }
            }
        }
    }

    #[test]
    fn a_missing_transition_fails() {
        assert!(search(&flop(), &spec("setup_rising", "D", ConstraintKind::Fall), 0.5, None, 1e-9, &setting()).is_err());
        assert!(search(&flop(), &spec("min_pulse_width", "CLK", ConstraintKind::Rise), 0.5, Some(0.5), 1e-9, &setting()).is_err());
    }

    #[test]
    fn the_sample_flop_searches_stay_as_they_were() {
        use sha2::{Digest, Sha256};
        let mut hasher = Sha256::new();
        let slews = [0.01, 0.5, 1.5];
        for spec in constraints(&flop()).unwrap() {
            hasher.update(spec.label().as_bytes());
            let columns: Vec<Option<f64>> = if spec.two_dimensional() { slews.iter().map(|&s| Some(s)).collect() } else { vec![None] };
            for related in slews {
                for &constrained in &columns {
                    let search = search(&flop(), &spec, related, constrained, 1.005e-9, &setting()).unwrap();
                    hasher.update(serde_json::to_string(&search).unwrap().as_bytes());
                }
            }
        }
        let digest: String = hasher.finalize().iter().map(|b| format!("{b:02x}")).collect();
        assert_eq!(digest, "561d9487e945be894e3bf1fcb955999f419203e9ef33559bed646c51fb5b0d76");
    }

    fn cell(name: &str) -> Description {
        let cells = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        Description::read(&cells, &format!("sky130_fd_sc_hd__{name}")).unwrap()
    }

    fn find(specs: &[ConstraintSpec], timing_type: &str, pin: &str, kind: ConstraintKind) -> Vec<ConstraintSpec> {
        specs.iter().filter(|s| s.timing_type == timing_type && s.pin == pin && s.kind == kind).cloned().collect()
    }

    /// The tables of the kit's tt library for a cell: setup and hold, rise and fall, of each pin
    /// against `related`, and the pulse widths of `pulsed`.
    fn kit_tables(pins: &[&str], related: &str, pulsed: &str, pulses: &[ConstraintKind]) -> Vec<(String, String, String, ConstraintKind)> {
        let mut tables = Vec::new();
        for pin in pins {
            for timing_type in ["setup_rising", "hold_rising"] {
                for kind in EDGES {
                    tables.push((pin.to_string(), related.to_string(), timing_type.to_string(), kind));
                }
            }
        }
        for &kind in pulses {
            tables.push((pulsed.to_string(), pulsed.to_string(), "min_pulse_width".to_string(), kind));
        }
        tables.sort_by_key(|t| format!("{t:?}"));
        tables
    }

    #[test]
    fn every_cell_has_the_tables_of_the_kit() {
        let both = [ConstraintKind::Rise, ConstraintKind::Fall];
        let fall = [ConstraintKind::Fall];
        for (name, tables, count) in [
            ("sdfxtp_1", kit_tables(&["D", "SCD", "SCE"], "CLK", "CLK", &both), 24),
            ("edfxtp_1", kit_tables(&["D", "DE"], "CLK", "CLK", &both), 16),
            ("dlxtn_2", kit_tables(&["D"], "GATE_N", "GATE_N", &fall), 5),
            ("dlclkp_4", kit_tables(&["GATE"], "CLK", "CLK", &fall), 5),
            ("sdlclkp_2", kit_tables(&["GATE", "SCE"], "CLK", "CLK", &fall), 9),
            ("inv_1", Vec::new(), 0),
            ("nand2_1", Vec::new(), 0),
        ] {
            let specs = constraints(&cell(name)).unwrap();
            assert_eq!(specs.len(), count, "{name}: {:?}", specs.iter().map(ConstraintSpec::label).collect::<Vec<_>>());
            let mut found: Vec<_> = specs.iter().map(|s| (s.pin.clone(), s.related_pin.clone(), s.timing_type.clone(), s.kind)).collect();
            found.sort_by_key(|t| format!("{t:?}"));
            found.dedup();
            assert_eq!(found, tables, "{name}");

            // each state of a table is named apart
            let mut labels: Vec<String> = specs.iter().map(ConstraintSpec::label).collect();
            labels.sort();
            labels.dedup();
            assert_eq!(labels.len(), count, "{name}");
            for spec in &specs {
                assert_eq!(spec.related_output_pin.is_some(), spec.check == CheckType::PulseWidth, "{}", spec.label());
            }
        }
    }

    #[test]
    fn a_select_pin_is_judged_storing_either_level() {
        let specs = constraints(&cell("sdfxtp_1")).unwrap();
        let states = |timing_type: &str, pin: &str, kind| -> Vec<String> { find(&specs, timing_type, pin, kind).iter().map(ConstraintSpec::state_name).collect() };
        assert_eq!(states("setup_rising", "SCE", ConstraintKind::Rise), ["D=0 SCD=1 Q=0", "D=1 SCD=0 Q=1"]);
        assert_eq!(states("hold_rising", "SCE", ConstraintKind::Rise), ["D=0 SCD=1 Q=1", "D=1 SCD=0 Q=0"]);
        assert_eq!(states("setup_rising", "SCE", ConstraintKind::Fall), ["D=0 SCD=1 Q=1", "D=1 SCD=0 Q=0"]);

        // the data pins have one state each, with the mux set to them
        assert_eq!(states("setup_rising", "D", ConstraintKind::Rise), ["SCD=0 SCE=0 Q=0"]);
        assert_eq!(states("hold_rising", "D", ConstraintKind::Fall), ["SCD=0 SCE=0 Q=0"]);
        assert_eq!(states("setup_rising", "SCD", ConstraintKind::Fall), ["D=0 SCE=1 Q=1"]);
    }

    /// The check of a search at the kit's middle slews.
    fn checks(name: &str, timing_type: &str, pin: &str, kind: ConstraintKind, state: usize) -> Vec<Check> {
        let description = cell(name);
        let specs = constraints(&description).unwrap();
        let spec = &find(&specs, timing_type, pin, kind)[state];
        let constrained = spec.two_dimensional().then_some(0.5);
        search(&description, spec, 0.5, constrained, 1e-9, &setting()).unwrap().checks
    }

    #[test]
    fn the_enable_of_a_flop_passes_on_capture_or_on_a_quiet_q() {
        // DE rising with D=0 and Q=1 stores 0: setup captures it, hold keeps Q high
        let setup = checks("edfxtp_1", "setup_rising", "DE", ConstraintKind::Rise, 0);
        assert!(matches!(setup[..], [Check::Capture { edge: Edge::Fall, .. }]), "{setup:?}");
        let hold = checks("edfxtp_1", "hold_rising", "DE", ConstraintKind::Rise, 0);
        assert!(matches!(hold[..], [Check::Quiet { level: true, .. }]), "{hold:?}");

        // DE falling: the new level holds Q, the old one loads D
        for state in [0, 1] {
            let setup = checks("edfxtp_1", "setup_rising", "DE", ConstraintKind::Fall, state);
            assert!(matches!(setup[..], [Check::Quiet { level, .. }] if level == (state == 0)), "{setup:?}");
            let hold = checks("edfxtp_1", "hold_rising", "DE", ConstraintKind::Fall, state);
            assert!(matches!(hold[..], [Check::Capture { .. }]), "{hold:?}");
        }
        let specs = constraints(&cell("edfxtp_1")).unwrap();
        let states: Vec<String> = find(&specs, "setup_rising", "DE", ConstraintKind::Fall).iter().map(ConstraintSpec::state_name).collect();
        assert_eq!(states, ["D=0 Q=1", "D=1 Q=0"]);

        // D moves Q only with the enable high
        let specs = find(&specs, "setup_rising", "D", ConstraintKind::Rise);
        assert_eq!(specs.len(), 1);
        assert_eq!(specs[0].state_name(), "DE=1 Q=0");
    }

    /// Every level of `pin` in a search at `offset`, from its start.
    fn levels(search: &Search, pin: &str, offset: f64) -> Vec<(f64, bool)> {
        let source = search.sources.iter().find(|s| s.name == source_name(pin)).unwrap();
        std::iter::once((0.0, source.initial)).chain(source.edges.iter().map(|e| (e.cross.resolve(offset), e.level))).collect()
    }

    fn level_at(search: &Search, pin: &str, time: f64) -> bool {
        levels(search, pin, search.high).iter().take_while(|(t, _)| *t <= time).last().unwrap().1
    }

    #[test]
    fn a_flop_without_a_clear_clocks_in_its_stored_level() {
        let description = cell("sdfxtp_1");
        let next = Function::parse(&description.ff.as_ref().unwrap().next_state).unwrap();
        for spec in constraints(&description).unwrap().iter().filter(|s| s.check != CheckType::PulseWidth) {
            let search = search(&description, spec, 0.01, Some(0.01), 1e-9, &setting()).unwrap();
            let clock = levels(&search, "CLK", search.high);
            assert_eq!(clock.iter().map(|c| c.1).collect::<Vec<_>>(), [false, true, false, true], "{}", spec.label());

            // the first rising edge stores Q's level from either stored level
            let at: BTreeMap<String, bool> = ["D", "SCD", "SCE"].iter().map(|p| (p.to_string(), level_at(&search, p, clock[1].0))).collect();
            for iq in [false, true] {
                let stored = next_level(&next, &at, "D", at["D"], iq).unwrap();
                assert_eq!(stored, spec.level("Q").unwrap(), "{}", spec.label());
            }

            // the side levels stand before the trial edge, and the pin at its old level
            let trial = levels(&search, &spec.pin, search.high).last().unwrap().0 - 1e-12;
            for (pin, level) in spec.state.iter().filter(|(p, _)| p != "Q") {
                assert_eq!(level_at(&search, pin, trial), *level, "{}: {pin}", spec.label());
            }
            assert_eq!(level_at(&search, &spec.pin, trial), spec.kind == ConstraintKind::Fall, "{}", spec.label());
        }
    }

    #[test]
    fn the_latch_is_judged_against_its_closing_edge() {
        let setup = checks("dlxtn_2", "setup_rising", "D", ConstraintKind::Rise, 0);
        let Check::LatchSetup { edge, data, closing, .. } = &setup[0] else { panic!("{setup:?}") };
        assert_eq!(*edge, Edge::Rise);
        assert!((closing.resolve(0.1e-9) - data.resolve(0.1e-9) - 0.1e-9).abs() < 1e-15);

        let hold = checks("dlxtn_2", "hold_rising", "D", ConstraintKind::Fall, 0);
        assert!(matches!(hold[..], [Check::Quiet { level: true, .. }]), "{hold:?}");

        // open from the start, and closed by GATE_N rising
        let description = cell("dlxtn_2");
        let specs = constraints(&description).unwrap();
        let spec = &find(&specs, "setup_rising", "D", ConstraintKind::Fall)[0];
        let search = search(&description, spec, 0.5, Some(0.5), 1e-9, &setting()).unwrap();
        assert_eq!(levels(&search, "GATE_N", 0.0).iter().map(|l| l.1).collect::<Vec<_>>(), [false, true]);
        assert_eq!(levels(&search, "D", 0.0).iter().map(|l| l.1).collect::<Vec<_>>(), [true, false]);

        // the open pulse is a low one: Q follows D up, then a later opening brings it down
        let pulse = checks("dlxtn_2", "min_pulse_width", "GATE_N", ConstraintKind::Fall, 0);
        assert!(matches!(pulse[..], [Check::Capture { edge: Edge::Rise, .. }, Check::Capture { edge: Edge::Fall, .. }]), "{pulse:?}");
    }

    #[test]
    fn a_clock_gate_passes_on_a_full_pulse_or_a_quiet_output() {
        for (name, pin) in [("dlclkp_4", "GATE"), ("sdlclkp_2", "GATE"), ("sdlclkp_2", "SCE")] {
            let full = |checks: &[Check]| matches!(checks, [Check::Capture { edge: Edge::Rise, .. }, Check::Capture { edge: Edge::Fall, .. }]);
            let quiet = |checks: &[Check]| matches!(checks, [Check::Quiet { level: false, .. }]);
            assert!(full(&checks(name, "setup_rising", pin, ConstraintKind::Rise, 0)), "{name} {pin}");
            assert!(quiet(&checks(name, "setup_rising", pin, ConstraintKind::Fall, 0)), "{name} {pin}");
            assert!(quiet(&checks(name, "hold_rising", pin, ConstraintKind::Rise, 0)), "{name} {pin}");
            assert!(full(&checks(name, "hold_rising", pin, ConstraintKind::Fall, 0)), "{name} {pin}");
        }
        let specs = constraints(&cell("sdlclkp_2")).unwrap();
        assert_eq!(find(&specs, "hold_rising", "SCE", ConstraintKind::Rise)[0].state_name(), "GATE=0");
        assert_eq!(find(&specs, "setup_rising", "GATE", ConstraintKind::Fall)[0].state_name(), "SCE=0");

        // the low pulse lets the latch pass an enable that came while it was closed
        let description = cell("sdlclkp_2");
        let spec = &find(&specs, "min_pulse_width", "CLK", ConstraintKind::Fall)[0];
        let search = search(&description, spec, 0.5, None, 1e-9, &setting()).unwrap();
        let clock = levels(&search, "CLK", 0.2e-9);
        assert_eq!(clock.iter().map(|c| c.1).collect::<Vec<_>>(), [false, true, false, true, false]);
        let gate = levels(&search, "GATE", 0.2e-9);
        assert!(gate.len() == 2 && gate[1].0 > clock[1].0 && gate[1].0 < clock[2].0, "{gate:?} {clock:?}");
        assert!((clock[3].0 - clock[2].0 - 0.2e-9).abs() < 1e-15);
        assert_eq!(levels(&search, "SCE", 0.2e-9).len(), 1);
    }

    #[test]
    fn every_trial_of_the_new_cells_is_valid_at_both_ends_of_its_bracket() {
        let thresholds = setting().thresholds;
        for name in ["sdfxtp_1", "edfxtp_1", "dlxtn_2", "dlclkp_4", "sdlclkp_2"] {
            let description = cell(name);
            for spec in constraints(&description).unwrap() {
                let constrained: Vec<Option<f64>> = if spec.two_dimensional() { vec![Some(0.01), Some(1.5)] } else { vec![None] };
                for related in [0.01, 1.5] {
                    for &constrained in &constrained {
                        let search = search(&description, &spec, related, constrained, 1e-9, &setting()).unwrap();
                        assert!(search.low < search.high, "{}", spec.label());
                        for offset in [search.low, search.high] {
                            for source in &search.sources {
                                pwl(source, offset, 1.8, &thresholds).unwrap_or_else(|e| panic!("{name} {} at {related} ns: {e:#}", spec.label()));
                            }
                            let stop = search.stop.resolve(offset);
                            for check in &search.checks {
                                let (from, until) = match check {
                                    Check::Capture { clock, until, .. } => (clock.resolve(offset), until.resolve(offset)),
                                    Check::Quiet { from, until, .. } => (from.resolve(offset), until.resolve(offset)),
                                    Check::LatchSetup { data, closing, until, .. } => (data.resolve(offset).max(closing.resolve(offset)), until.resolve(offset)),
                                };
                                assert!(0.0 < from && from < until && until < stop, "{name} {} at {offset:e}: {check:?}", spec.label());
                            }
                        }
                    }
                }
            }
        }
    }

    // Each trial is cut at the settle window after its last input ramp ends. The slow constrained
    // ramps of a hold or removal trial end well after the clock's own window.
    #[test]
    fn every_trial_judges_its_output_until_its_last_ramp_has_settled() {
        let thresholds = setting().thresholds;
        let settle = 1e-9;
        for name in ["dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "dlclkp_4", "sdlclkp_2"] {
            let description = cell(name);
            for spec in constraints(&description).unwrap() {
                let constrained: Vec<Option<f64>> = if spec.two_dimensional() { vec![Some(0.01), Some(1.5)] } else { vec![None] };
                for related in [0.01, 1.5] {
                    for &constrained in &constrained {
                        let search = search(&description, &spec, related, constrained, settle, &setting()).unwrap();
                        for share in [0.0, 0.25, 0.5, 0.75, 1.0] {
                            let offset = search.low + share * (search.high - search.low);
                            let last_ramp = search
                                .sources
                                .iter()
                                .map(|source| pwl(source, offset, 1.8, &thresholds).unwrap().last().unwrap().0)
                                .fold(f64::NEG_INFINITY, f64::max);
                            let judged = search
                                .checks
                                .iter()
                                .map(|check| match check {
                                    Check::Capture { until, .. } | Check::Quiet { until, .. } | Check::LatchSetup { until, .. } => until.resolve(offset),
                                })
                                .fold(f64::NEG_INFINITY, f64::max);
                            let label = format!("{name} {} at {related} ns, {constrained:?} ns, offset {offset:e}", spec.label());
                            assert!(judged >= last_ramp + settle - 1e-15, "{label}: judged to {judged:e} s, last ramp ends at {last_ramp:e} s");
                            assert!(search.stop.resolve(offset) > judged, "{label}");
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn functions_that_give_no_trial_fail() {
        let mut flop = cell("sdfxtp_1");
        flop.ff.as_mut().unwrap().next_state = "D | (SCD & !SCD) | (SCE & !SCE)".into();
        let error = format!("{:#}", constraints(&flop).unwrap_err());
        assert!(error.contains("SCD never decides"), "{error}");

        let mut latch = cell("dlxtn_2");
        latch.latch.as_mut().unwrap().enable = "GATE_N | !GATE_N".into();
        assert!(constraints(&latch).is_err());

        let mut gate = cell("dlclkp_4");
        gate.clock_gate.as_mut().unwrap().enable = "GATE & !GATE".into();
        assert!(constraints(&gate).is_err());

        // a flop clocked on the falling edge has no rising checks to give
        let mut falling = cell("edfxtp_1");
        falling.ff.as_mut().unwrap().clocked_on = "!CLK".into();
        assert!(constraints(&falling).is_err());

        // a combinational cell takes no search, and a clock gate has no high pulse
        let inverter = cell("inv_1");
        let spec = &constraints(&cell("dlclkp_4")).unwrap()[0];
        assert!(search(&inverter, spec, 0.5, Some(0.5), 1e-9, &setting()).is_err());
        let high = ConstraintSpec { kind: ConstraintKind::Rise, ..find(&constraints(&gate_cell()).unwrap(), "min_pulse_width", "CLK", ConstraintKind::Fall)[0].clone() };
        assert!(search(&gate_cell(), &high, 0.5, None, 1e-9, &setting()).is_err());
        assert!(search(&gate_cell(), spec, 0.5, None, 1e-9, &setting()).is_err());
    }

    fn gate_cell() -> Description {
        cell("dlclkp_4")
    }
}

