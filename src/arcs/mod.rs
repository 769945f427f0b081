pub mod constraint;
pub mod function;
pub mod refine;
pub mod stimulus;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use crate::jobs::seeds::Purpose;
use function::Function;
use crate::kit::netlist::NetlistChoice;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    Combinational,
    FlipFlop,
    Latch,
    ClockGate,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PinDescription {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    #[serde(default)]
    pub clock: bool,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArcDescription {
    pub from: String,
    pub to: String,
    pub sense: String,
    /// Levels of the other inputs while the arc switches.
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FfDescription {
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
    /// Pins that drive the stimulus: clock, data, active-low clear and the output.
    pub clock_pin: String,
    pub data_pin: String,
    pub clear_pin: Option<String>,
    pub output_pin: String,
    /// Data paths of the clock to output arc, one for each `when` under which the arc is
    /// written. None means the data pin alone, with no condition.
    #[serde(default, rename = "path")]
    pub paths: Vec<PathDescription>,
}

/// One data path of a flip-flop: the pin that switches Q and the condition that selects it.
/// Every level of the other inputs that `when` allows is a side state of the path.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PathDescription {
    pub data: String,
    pub when: String,
}

/// A level-sensitive latch. `enable` is the Liberty function under which the latch is open.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LatchDescription {
    pub data_in: String,
    pub enable: String,
    pub enable_pin: String,
    pub data_pin: String,
    pub output_pin: String,
}

impl LatchDescription {
    /// The level of the enable pin at which the latch is open.
    pub fn open_level(&self) -> Result<bool> {
        let enable = Function::parse(&self.enable)?;
        let at = |level: bool| enable.eval(&BTreeMap::from([(self.enable_pin.clone(), level)]));
        match (at(false)?, at(true)?) {
            (false, true) => Ok(true),
            (true, false) => Ok(false),
            _ => bail!("the latch's enable `{}` is not open at one level of {}", self.enable, self.enable_pin),
        }
    }
}

/// An integrated clock gate: a latch that is open while the clock is low and holds `enable`,
/// and an AND of the clock with the latch's state.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ClockGateDescription {
    pub enable: String,
    pub clock_pin: String,
    pub enable_pin: String,
    pub test_pin: Option<String>,
    pub output_pin: String,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceDescription {
    pub pin: String,
    /// Levels of the other inputs while the pin is toggled.
    #[serde(default)]
    pub state: BTreeMap<String, bool>,
    /// The outputs stay put in this state, so the same toggles give the pin's internal_power.
    #[serde(default)]
    pub power: bool,
}

/// A cell as we describe it: pins, function, arcs and how long its output takes to settle.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub name: String,
    pub kind: Kind,
    /// The output is within 2 percent of its rail `settle_ns + settle_ns_per_pf * load`
    /// after the end of the input ramp; a measurement checks it.
    pub settle_ns: f64,
    pub settle_ns_per_pf: f64,
    pub capacitance_slew_ns: f64,
    #[serde(rename = "pin")]
    pub pins: Vec<PinDescription>,
    #[serde(default, rename = "arc")]
    pub arcs: Vec<ArcDescription>,
    pub ff: Option<FfDescription>,
    pub latch: Option<LatchDescription>,
    pub clock_gate: Option<ClockGateDescription>,
    #[serde(rename = "capacitance")]
    pub capacitances: Vec<CapacitanceDescription>,
    /// Groups of the cell that are not characterised yet, written as comments.
    #[serde(default)]
    pub absent: Vec<String>,
    /// Factor by which the sample deck's worst ratio falls for each halving of its step, where
    /// the convergence study measured the cell's own (`measure::solver::RATE` otherwise).
    pub step_rate: Option<f64>,
}

impl Description {
    /// The description of a cell from the first folder that has one.
    pub fn find(dirs: &[std::path::PathBuf], name: &str) -> Result<Description> {
        for dir in dirs {
            if dir.join(format!("{name}.toml")).is_file() {
                return Description::read(dir, name);
            }
        }
        bail!("unknown cell {name}: no description {name}.toml in {dirs:?}")
    }

    pub fn read(dir: &Path, name: &str) -> Result<Description> {
        let path = dir.join(format!("{name}.toml"));
        if !path.is_file() {
            bail!("unknown cell {name}: no description {}", path.display());
        }
        let text = std::fs::read_to_string(&path)?;
        let description: Description =
            toml::from_str(&text).with_context(|| format!("cannot read {}", path.display()))?;
        if description.name != name {
            bail!("{} describes {}, not {name}", path.display(), description.name);
        }
        if let Err(error) = description.check() {
            let place = match line_of(&text, &format!("{error:#}")) {
                Some(line) => format!("{}, line {line}", path.display()),
                None => path.display().to_string(),
            };
            return Err(error.context(format!("in {place}")));
        }
        Ok(description)
    }

    pub fn pin(&self, name: &str) -> Result<&PinDescription> {
        self.pins.iter().find(|p| p.name == name).with_context(|| format!("no pin `{name}`"))
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinDescription> {
        self.pins.iter().filter(|p| p.direction == "input")
    }

    /// Names that a function of the cell may read: its pins and the state of its storage.
    fn known(&self, name: &str) -> bool {
        self.pins.iter().any(|p| p.name == name) || function::is_stored(name)
    }

    fn function(&self, text: &str) -> Result<Function> {
        let function = Function::parse(text)?;
        if let Some(name) = function.names().into_iter().find(|n| !self.known(n)) {
            bail!("`{text}` reads {name}, which is no pin of {}", self.name);
        }
        Ok(function)
    }

    fn check(&self) -> Result<()> {
        for pin in &self.pins {
            if pin.direction != "input" && pin.direction != "output" {
                bail!("pin {} has direction `{}`", pin.name, pin.direction);
            }
            if let Some(function) = &pin.function {
                self.function(function).with_context(|| format!("function of {}", pin.name))?;
            }
        }
        for arc in &self.arcs {
            self.pin(&arc.from)?;
            self.pin(&arc.to)?;
            for side in arc.side.keys() {
                self.pin(side)?;
            }
            if arc.sense != "positive_unate" && arc.sense != "negative_unate" {
                bail!("arc {} to {} has sense `{}`", arc.from, arc.to, arc.sense);
            }
        }
        let groups = [self.ff.is_some(), self.latch.is_some(), self.clock_gate.is_some()];
        let wanted = match self.kind {
            Kind::Combinational => [false, false, false],
            Kind::FlipFlop => [true, false, false],
            Kind::Latch => [false, true, false],
            Kind::ClockGate => [false, false, true],
        };
        if groups != wanted {
            let (kind, table) = match self.kind {
                Kind::Combinational => ("combinational", "none"),
                Kind::FlipFlop => ("flip_flop", "[ff]"),
                Kind::Latch => ("latch", "[latch]"),
                Kind::ClockGate => ("clock_gate", "[clock_gate]"),
            };
            bail!("a cell of kind `{kind}` takes {table} alone of the tables [ff], [latch] and [clock_gate]");
        }
        if self.kind == Kind::Combinational && self.arcs.is_empty() {
            bail!("a combinational cell needs an [[arc]]");
        }
        if let Some(ff) = &self.ff {
            for pin in [&ff.clock_pin, &ff.data_pin, &ff.output_pin].into_iter().chain(&ff.clear_pin) {
                self.pin(pin)?;
            }
            for text in [&ff.clocked_on, &ff.next_state].into_iter().chain(&ff.clear).chain(&ff.preset) {
                self.function(text)?;
            }
            for path in &ff.paths {
                self.pin(&path.data)?;
                self.function(&path.when).with_context(|| format!("when of the path from {}", path.data))?;
            }
        }
        if let Some(latch) = &self.latch {
            for pin in [&latch.enable_pin, &latch.data_pin, &latch.output_pin] {
                self.pin(pin)?;
            }
            self.function(&latch.data_in)?;
            let enable = self.function(&latch.enable)?;
            if enable.names().into_iter().collect::<Vec<_>>() != [latch.enable_pin.clone()] {
                bail!("the latch's enable `{}` must read {} alone", latch.enable, latch.enable_pin);
            }
        }
        if let Some(gate) = &self.clock_gate {
            for pin in [&gate.clock_pin, &gate.enable_pin, &gate.output_pin].into_iter().chain(&gate.test_pin) {
                self.pin(pin)?;
            }
            let enable = self.function(&gate.enable)?;
            let expected: BTreeSet<String> = std::iter::once(gate.enable_pin.clone()).chain(gate.test_pin.clone()).collect();
            if enable.names() != expected {
                bail!("the clock gate's enable `{}` must read {expected:?}", gate.enable);
            }
        }
        for capacitance in &self.capacitances {
            self.pin(&capacitance.pin)?;
            for other in capacitance.state.keys() {
                self.pin(other)?;
            }
        }
        if !(self.settle_ns > 0.0 && self.settle_ns_per_pf >= 0.0 && self.capacitance_slew_ns > 0.0) {
            bail!("settle and capacitance figures must be positive");
        }
        if let Some(rate) = self.step_rate
            && !(rate > 1.0 && rate.is_finite())
        {
            bail!("a step_rate of {rate} would not bring the ratio down as the step halves");
        }
        stimulus::check_states(self)
    }
}

/// The line of a description that holds the first quoted value (`...`) of a check's message.
fn line_of(text: &str, message: &str) -> Option<usize> {
    let start = message.find('`')? + 1;
    let value = &message[start..start + message[start..].find('`')?];
    let quoted = format!("\"{value}\"");
    text.lines().position(|line| line.contains(&quoted)).map(|index| index + 1)
}

/// The list of cells of one run, with its corner and transient budget.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellList {
    pub library: String,
    /// Output folder below the project's root, for example build/sample.
    pub out: String,
    pub corner: String,
    /// Section of the combined model library.
    pub models: String,
    /// Netlist of each cell: "extracted" (the default), "plain" or a path holding {cell},
    /// relative to the project's root.
    #[serde(default)]
    pub netlist: NetlistChoice,
    /// Signoff configuration that judges the library, relative to the project's root. It must
    /// simulate the netlist that the run characterises, and it serves `signoff extract`.
    pub signoff: String,
    /// Most transients the run may simulate, grid refinement and sigma samples included, each
    /// counted as 10 ps over its largest step.
    pub budget: usize,
    /// Most transients, counted the same way, that the step refinement of the sigma samples may
    /// add.
    #[serde(default)]
    pub refine_reserve: usize,
    /// Rounds of grid refinement at most.
    pub refine_rounds: usize,
    /// Halvings of a constraint search at most; a search that needs more fails its cell.
    pub halvings: usize,
    /// Folders of cell descriptions, relative to the cell list's folder.
    #[serde(default = "default_descriptions")]
    pub descriptions: Vec<String>,
    pub cells: Vec<String>,
    /// Largest Monte Carlo sample count of each purpose.
    #[serde(default)]
    pub samples: Option<Samples>,
}

/// Sample counts of a cell list, one a purpose, each drawn from the purpose's own seed range.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Samples {
    pub characterisation: usize,
    pub fresh_check: usize,
    pub ring: usize,
    pub path: usize,
    /// Samples of each cell's sigma tables, where fewer than `characterisation` fit the budget.
    #[serde(default)]
    pub sigma: std::collections::BTreeMap<String, usize>,
    /// Samples of each cell's fresh check, where fewer than `fresh_check` fit the budget.
    #[serde(default)]
    pub fresh: std::collections::BTreeMap<String, usize>,
}

/// Fewest samples of a sigma table.
pub const LEAST_SIGMA_SAMPLES: usize = 50;

impl Samples {
    pub fn count(&self, purpose: Purpose) -> usize {
        match purpose {
            Purpose::Characterisation => self.characterisation,
            Purpose::FreshCheck => self.fresh_check,
            Purpose::Ring => self.ring,
            Purpose::Path => self.path,
        }
    }

    /// Samples of one cell's sigma tables.
    pub fn sigma_count(&self, cell: &str) -> usize {
        self.sigma.get(cell).copied().unwrap_or(self.characterisation)
    }

    /// Samples of one cell's fresh check.
    pub fn fresh_count(&self, cell: &str) -> usize {
        self.fresh.get(cell).copied().unwrap_or(self.fresh_check)
    }

    pub fn check(&self) -> Result<()> {
        for purpose in Purpose::ALL {
            purpose.check_count(self.count(purpose))?;
        }
        for (cell, &count) in &self.sigma {
            if !(LEAST_SIGMA_SAMPLES..=self.characterisation).contains(&count) {
                bail!("{cell} takes {count} sigma samples, outside {LEAST_SIGMA_SAMPLES} to the {} of characterisation", self.characterisation);
            }
        }
        for (cell, &count) in &self.fresh {
            if !(LEAST_SIGMA_SAMPLES..=self.fresh_check).contains(&count) {
                bail!("{cell} takes {count} fresh samples, outside {LEAST_SIGMA_SAMPLES} to the {} of fresh_check", self.fresh_check);
            }
        }
        Ok(())
    }
}

fn default_descriptions() -> Vec<String> {
    vec![".".to_string()]
}

impl CellList {
    pub fn read(path: &Path) -> Result<CellList> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read cell list {}", path.display()))?;
        let list: CellList = toml::from_str(&text).with_context(|| format!("cannot read cell list {}", path.display()))?;
        if list.cells.is_empty() {
            bail!("{} names no cell", path.display());
        }
        if let Some(samples) = &list.samples {
            samples.check().with_context(|| format!("in {}", path.display()))?;
            if let Some(stray) = samples.sigma.keys().find(|cell| !list.cells.contains(cell)) {
                bail!("{} gives sigma samples to {stray}, which it does not list", path.display());
            }
            if let Some(stray) = samples.fresh.keys().find(|cell| !list.cells.contains(cell)) {
                bail!("{} gives fresh samples to {stray}, which it does not list", path.display());
            }
        }
        Ok(list)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::scratch::ScratchFolder;

    const LIST: &str = r#"
library = "invarro_test"
out = "build/test/samples"
corner = "tt_025C_1v80"
models = "tt"
signoff = "signoff/sample.toml"
budget = 10
refine_rounds = 0
halvings = 24
cells = ["sky130_fd_sc_hd__inv_1"]
"#;

    fn read(samples: &str) -> Result<CellList> {
        let dir = ScratchFolder::temporary("cell-list")?;
        let path = dir.join("cells.toml");
        std::fs::write(&path, format!("{LIST}{samples}"))?;
        CellList::read(&path)
    }

    fn cells() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("cells")
    }

    #[test]
    fn every_cell_description_reads() {
        let mut read = 0;
        for entry in std::fs::read_dir(cells()).unwrap() {
            let name = entry.unwrap().file_name().into_string().unwrap();
            let Some(cell) = name.strip_prefix("sky130_fd_sc_hd__").and_then(|n| n.strip_suffix(".toml")) else { continue };
            Description::read(&cells(), &format!("sky130_fd_sc_hd__{cell}")).unwrap();
            read += 1;
        }
        assert_eq!(read, 8);
    }

    #[test]
    fn garbled_descriptions_fail_with_their_line() {
        let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells/garbled");
        for (cell, expected) in [
            ("sdfxtp_1", "line 9"),
            ("sdlclkp_2", "line 9"),
            ("dlxtn_1", "line 10"),
            ("dlxtn_2", "line 2"),
            ("nand2_1", "line 18"),
        ] {
            let error = format!("{:#}", Description::read(&garbled, &format!("sky130_fd_sc_hd__{cell}")).unwrap_err());
            assert!(error.contains(expected), "{cell}: {error}");
        }
    }

    #[test]
    fn samples_are_optional() {
        assert_eq!(read("").unwrap().samples, None);
    }

    #[test]
    fn sample_counts_are_read() {
        let list = read("[samples]\ncharacterisation = 200\nfresh_check = 150\nring = 300\npath = 0\n").unwrap();
        let samples = list.samples.unwrap();
        let counts: Vec<usize> = Purpose::ALL.iter().map(|&p| samples.count(p)).collect();
        assert_eq!(counts, [200, 150, 300, 0]);
    }

    #[test]
    fn sample_counts_stop_at_the_seed_range() {
        let at_range = "[samples]\ncharacterisation = 1000000\nfresh_check = 1000000\nring = 1000000\npath = 1000000\n";
        read(at_range).unwrap();
        for purpose in Purpose::ALL {
            let past = at_range.replace(&format!("{} = 1000000", purpose.name()), &format!("{} = 1000001", purpose.name()));
            let error = read(&past).unwrap_err();
            assert!(format!("{error:#}").contains(purpose.name()), "{error:#}");
        }
    }

    #[test]
    fn garbled_sample_counts_fail() {
        for samples in [
            "[samples]\ncharacterisation = 200\nfresh_check = 200\nring = 300\n",
            "[samples]\ncharacterisation = 200\nfresh_check = 200\nring = 300\npath = 200\nrings = 300\n",
            "[samples]\ncharacterisation = \"200\"\nfresh_check = 200\nring = 300\npath = 200\n",
            "[samples]\ncharacterisation = -1\nfresh_check = 200\nring = 300\npath = 200\n",
            "[samples]\ncharacterisation = 200\nfresh_check = 200\nring = 300\npath = 200\n[samples.sigma]\nsky130_fd_sc_hd__inv_1 = \"50\"\n",
        ] {
            assert!(read(samples).is_err(), "{samples}");
        }
    }

    #[test]
    fn sigma_counts_lie_between_the_least_and_characterisation() {
        let base = "[samples]\ncharacterisation = 200\nfresh_check = 200\nring = 300\npath = 200\n";
        let list = read(base).unwrap();
        assert_eq!(list.samples.unwrap().sigma_count("sky130_fd_sc_hd__inv_1"), 200);
        for (count, good) in [(49, false), (50, true), (200, true), (201, false)] {
            let text = format!("{base}[samples.sigma]\nsky130_fd_sc_hd__inv_1 = {count}\n");
            match read(&text) {
                Ok(list) => {
                    assert!(good, "{count}");
                    assert_eq!(list.samples.unwrap().sigma_count("sky130_fd_sc_hd__inv_1"), count);
                }
                Err(error) => assert!(!good, "{count}: {error:#}"),
            }
        }

        // a cell the list does not name
        assert!(read(&format!("{base}[samples.sigma]\nsky130_fd_sc_hd__nokit_1 = 100\n")).is_err());
    }

    #[test]
    fn fresh_counts_lie_between_the_least_and_fresh_check() {
        let base = "[samples]\ncharacterisation = 200\nfresh_check = 150\nring = 300\npath = 200\n";
        let list = read(base).unwrap();
        assert_eq!(list.samples.unwrap().fresh_count("sky130_fd_sc_hd__inv_1"), 150);
        for (count, good) in [(49, false), (50, true), (150, true), (151, false)] {
            let text = format!("{base}[samples.fresh]\nsky130_fd_sc_hd__inv_1 = {count}\n");
            match read(&text) {
                Ok(list) => {
                    assert!(good, "{count}");
                    assert_eq!(list.samples.unwrap().fresh_count("sky130_fd_sc_hd__inv_1"), count);
                }
                Err(error) => assert!(!good, "{count}: {error:#}"),
            }
        }
        assert!(read(&format!("{base}[samples.fresh]\nsky130_fd_sc_hd__nokit_1 = 100\n")).is_err());
        assert!(read(&format!("{base}[samples.fresh]\nsky130_fd_sc_hd__inv_1 = \"100\"\n")).is_err());
    }
}
