use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::stimulus::{FAST_SLEW_NS, load_name, node, source_name};
use super::{Description, Kind};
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

/// One constraint table as Liberty holds it.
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
}

impl ConstraintSpec {
    pub fn label(&self) -> String {
        format!("{} {} of {} to {}", self.timing_type, self.kind.liberty_name(), self.pin, self.related_pin)
    }

    /// True for tables with a constrained pin transition axis.
    pub fn two_dimensional(&self) -> bool {
        self.check != CheckType::PulseWidth
    }
}

/// Every constraint of a cell. A combinational cell has none.
pub fn constraints(description: &Description) -> Vec<ConstraintSpec> {
    let Some(ff) = description.ff.as_ref().filter(|_| description.kind == Kind::FlipFlop) else { return Vec::new() };
    let spec = |pin: &str, related: &str, timing_type: &str, kind, check| ConstraintSpec {
        pin: pin.to_string(),
        related_pin: related.to_string(),
        timing_type: timing_type.to_string(),
        kind,
        related_output_pin: (check == CheckType::PulseWidth).then(|| ff.output_pin.clone()),
        check,
    };
    let (clock, data) = (ff.clock_pin.as_str(), ff.data_pin.as_str());
    let mut specs = Vec::new();
    for kind in [ConstraintKind::Rise, ConstraintKind::Fall] {
        specs.push(spec(data, clock, "setup_rising", kind, CheckType::Setup));
    }
    for kind in [ConstraintKind::Rise, ConstraintKind::Fall] {
        specs.push(spec(data, clock, "hold_rising", kind, CheckType::Hold));
    }
    if let Some(clear) = &ff.clear_pin {
        specs.push(spec(clear, clock, "recovery_rising", ConstraintKind::Rise, CheckType::Recovery));
        specs.push(spec(clear, clock, "removal_rising", ConstraintKind::Rise, CheckType::Removal));
    }
    for kind in [ConstraintKind::Rise, ConstraintKind::Fall] {
        specs.push(spec(clock, clock, "min_pulse_width", kind, CheckType::PulseWidth));
    }
    if let Some(clear) = &ff.clear_pin {
        specs.push(spec(clear, clear, "min_pulse_width", ConstraintKind::Fall, CheckType::PulseWidth));
    }
    specs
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
        let end = Time { at: cross.at + (1.0 - self.share(level)) * time, shift: cross.shift };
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

    fn finish(self, spec: &ConstraintSpec, checks: Vec<Check>, stop: Time, low: f64, high: f64) -> Search {
        let setting = self.setting;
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
            halvings: setting.halvings,
            resolution: RESOLUTION,
        }
    }
}

fn edge_of(level: bool) -> Edge {
    if level { Edge::Rise } else { Edge::Fall }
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
    let ff = description.ff.as_ref().context("constraints are built for flip-flops")?;
    let (clock, data, output) = (ff.clock_pin.as_str(), ff.data_pin.as_str(), node(&ff.output_pin));
    let mut plan = Plan::new(description, setting);
    let rising = spec.kind == ConstraintKind::Rise;
    let related_time = plan.ramp_time(related_ns, true).max(plan.ramp_time(related_ns, false));
    let constrained = || constrained_ns.with_context(|| format!("{} needs a constrained pin transition", spec.label()));

    match spec.check {
        CheckType::Setup | CheckType::Hold | CheckType::Recovery | CheckType::Removal => {
            let constrained_ns = constrained()?;
            let constrained_time = plan.ramp_time(constrained_ns, rising);
            let (low, high) = (-(0.5 * NS + related_time + constrained_time), 1.0 * NS + related_time + constrained_time);
            let before = matches!(spec.check, CheckType::Setup | CheckType::Recovery);
            let reach = if before { high } else { -low };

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
            let anchor = prepared + MARGIN + (reach + constrained_time).max(related_time);

            // the related clock edge and the moving constrained edge
            plan.edge(clock, Time::fixed(anchor), related_ns, true);
            let shift = if before { -1.0 } else { 1.0 };
            plan.edge(&spec.pin, Time::moving(anchor, shift), constrained_ns, rising);

            let until = Time::fixed(anchor + related_time + settle);
            let check = match spec.check {
                CheckType::Setup => Check::Capture { output, edge: edge_of(rising), clock: Time::fixed(anchor), until },
                CheckType::Hold => Check::Capture { output, edge: edge_of(!rising), clock: Time::fixed(anchor), until },
                CheckType::Recovery => Check::Capture { output, edge: Edge::Rise, clock: Time::fixed(anchor), until },
                _ => Check::Quiet { output, level: false, from: Time::fixed(anchor - plan.share(true) * related_time), until },
            };
            let stop = Time::fixed(until.at + 0.1 * NS);
            Ok(plan.finish(spec, vec![check], stop, low, high))
        }
        CheckType::PulseWidth => {
            if constrained_ns.is_some() {
                bail!("{} has no constrained pin transition", spec.label());
            }
            let (low, high) = (1e-3 * NS, 1.0 * NS + related_time);
            let pulsed = spec.pin.as_str();
            let checks;
            let stop;
            if pulsed == clock && rising {
                // a high pulse captures 1, and the next edge captures 0
                let end = plan.start(description, false);
                let ready = plan.set(data, end + 0.2 * NS, true);
                let first = ready + MARGIN + related_time;
                plan.edge(clock, Time::fixed(first), related_ns, true);
                let fall_end = plan.edge(clock, Time::moving(first, 1.0), related_ns, false);
                let data_fall = Time::moving(fall_end.at + 0.3 * NS, 1.0);
                plan.edge(data, data_fall, FAST_SLEW_NS, false);
                let next_start = Time::moving(fall_end.at + settle, 1.0);
                let next = Time::moving(next_start.at + plan.share(true) * plan.ramp_time(related_ns, true), 1.0);
                plan.edge(clock, next, related_ns, true);
                let until = Time::moving(next.at + related_time + settle, 1.0);
                checks = vec![
                    Check::Capture { output: output.clone(), edge: Edge::Rise, clock: Time::fixed(first), until: next_start },
                    Check::Capture { output, edge: Edge::Fall, clock: next, until },
                ];
                stop = Time::moving(until.at + 0.1 * NS, 1.0);
            } else if pulsed == clock {
                // a low pulse whose closing edge captures 1, then a full cycle that captures 0
                plan.initial(clock, true);
                plan.initial(data, true);
                let clear = ff.clear_pin.as_deref().context("a low clock pulse starts from a cleared flop")?;
                let end = plan.set(clear, 0.1 * NS, true);
                let first = end + MARGIN + related_time;
                plan.edge(clock, Time::fixed(first), related_ns, false);
                let closing = Time::moving(first, 1.0);
                let rise_end = plan.edge(clock, closing, related_ns, true);
                plan.edge(data, Time::moving(rise_end.at + 0.3 * NS, 1.0), FAST_SLEW_NS, false);
                let next_fall_start = Time::moving(rise_end.at + settle, 1.0);
                let next_fall = Time::moving(next_fall_start.at + plan.share(false) * plan.ramp_time(related_ns, false), 1.0);
                let fall_end = plan.edge(clock, next_fall, related_ns, false);
                let next = Time::moving(fall_end.at + 1.0 * NS + plan.share(true) * plan.ramp_time(related_ns, true), 1.0);
                plan.edge(clock, next, related_ns, true);
                let until = Time::moving(next.at + related_time + settle, 1.0);
                checks = vec![
                    Check::Capture { output: output.clone(), edge: Edge::Rise, clock: closing, until: next_fall_start },
                    Check::Capture { output, edge: Edge::Fall, clock: next, until },
                ];
                stop = Time::moving(until.at + 0.1 * NS, 1.0);
            } else if Some(pulsed) == ff.clear_pin.as_deref() && !rising {
                // a clear pulse from Q high, then a clock edge that captures 1
                let end = plan.start(description, true);
                let first = end + MARGIN + related_time;
                plan.edge(pulsed, Time::fixed(first), related_ns, false);
                let release_end = plan.edge(pulsed, Time::moving(first, 1.0), related_ns, true);
                let next_start = Time::moving(release_end.at + settle, 1.0);
                let next = Time::moving(next_start.at + plan.share(true) * plan.ramp_time(FAST_SLEW_NS, true), 1.0);
                plan.edge(clock, next, FAST_SLEW_NS, true);
                let until = Time::moving(next.at + settle, 1.0);
                checks = vec![
                    Check::Capture { output: output.clone(), edge: Edge::Fall, clock: Time::fixed(first), until: next_start },
                    Check::Capture { output, edge: Edge::Rise, clock: next, until },
                ];
                stop = Time::moving(until.at + 0.1 * NS, 1.0);
            } else {
                bail!("no pulse width trial for {}", spec.label());
            }
            Ok(plan.finish(spec, checks, stop, low, high))
        }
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
        constraints(&flop())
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
        let names: Vec<String> = constraints(&flop()).iter().map(ConstraintSpec::label).collect();
        assert_eq!(names.len(), 9, "{names:?}");
        assert_eq!(constraints(&flop()).iter().filter(|s| s.related_output_pin.as_deref() == Some("Q")).count(), 3);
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
        for spec in constraints(&flop()) {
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
        assert_eq!(digest, "0048f4ad538a1c9a22c1545561366b074e36106dc98aff547e4bce91a32a3fb9");
    }
}
