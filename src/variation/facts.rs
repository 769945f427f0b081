use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use crate::arcs::stimulus::{self, Target};
use crate::arcs::Description;
use crate::characterise::{Prepared, Tolerances};
use crate::deck::{Template, include_target};
use crate::jobs::seeds::Purpose;
use crate::jobs::{Job, Measure, worker};
use crate::variation::global::DieDraw;
use crate::kit::header::read_kit_liberty;
use crate::kit::models::ModelSection;
use crate::variation::draws::Parameters;
use crate::measure::{Edge, Thresholds};
use crate::variation::global::special_nfet_files;
use crate::ngspice::Session;
use crate::stats::sample::{correlation_interval, deviation_interval, mean, pearson, slope, standard_deviation, within};

const TEMPERATURE: f64 = 25.0;

// Threshold spread
const MISMATCH_SECTION: &str = "tt_mm";
const NOMINAL_SECTION: &str = "tt";
const DRAIN_VOLTS: f64 = 0.05;
const CURRENT_PER_SQUARE: f64 = 100e-9;
const GATE_START: f64 = 0.2;
const GATE_STOP: f64 = 1.4;
const GATE_STEP: f64 = 5e-3;

// Device pair
const PAIR_DEVICE: &str = "sky130_fd_pr__nfet_01v8";
const PAIR_WIDTH: f64 = 1.0;
const PAIR_LENGTH: f64 = 0.15;
const PAIR_VOLTS: f64 = 0.9;
const POLYCD_PROBE: &str = "3e-9";

// Least relative change of a probe's current that counts as a move
const UNMOVED: f64 = 1e-6;

// Lower end of a correlation interval that counts as die-level
const DIE_LEVEL: f64 = 0.9;

// Cell points
const INV_POINT: (f64, f64) = (0.1, 0.005);
const CELL_MAX_STEP: f64 = 10e-12;


pub struct FactsOptions {
    pub pdk_root: PathBuf,
    /// The project's root, which holds cells/ and decks/.
    pub root: PathBuf,
    pub samples: usize,
    /// Scratch folder under build/.
    pub work: PathBuf,
}

impl FactsOptions {
    fn library(&self) -> PathBuf {
        self.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    fn template(&self, name: &str) -> Result<Template> {
        Template::read(&self.root.join("decks"), name)
    }
}

/// Every measured fact of the kit variation report, in order, as markdown. Each fact that failed
/// says so with ngspice's message. The text is also written to `kit_facts.md` in the scratch
/// folder, and any failed run or disagreeing spread then ends in an error that names it.
pub fn measure_all(session: &mut Session, options: &FactsOptions, prepared: &Prepared) -> Result<String> {
    std::fs::create_dir_all(&options.work).with_context(|| format!("cannot create {}", options.work.display()))?;
    let answer = session.version()?;
    let version = answer.split(" :").next().unwrap_or(&answer).trim();
    let mut text = format!("All figures below come from {version} through libngspice, one thread a run.\n\n");
    let mut failures = Vec::new();

    text.push_str("## Threshold spread of one device\n\n");
    match threshold_spread(session, options) {
        Ok(spread) => {
            text.push_str(&spread.markdown());
            for device in spread.devices.iter().filter(|device| !device.agrees()) {
                failures.push(format!("the threshold spread of {} lies outside its interval", device.device));
            }
        }
        Err(error) => {
            text.push_str(&format!("The run failed: {}\n", message(&error)));
            failures.push(format!("threshold spread: {error:#}"));
        }
    }

    text.push_str("\n## Two identical devices\n\n");
    match pair_correlation(session, options) {
        Ok(pair) => {
            text.push_str(&pair.markdown());
            failures.extend(pair.failures());
        }
        Err(error) => {
            text.push_str(&format!("The run failed: {}\n", message(&error)));
            failures.push(format!("device pair: {error:#}"));
        }
    }

    text.push_str("\n## One point of a cell under each section\n\n");
    match cell_points(session, prepared) {
        Ok(points) => text.push_str(&points.markdown()),
        Err(error) => {
            text.push_str(&format!("The runs failed: {}\n", message(&error)));
            failures.push(format!("cell points: {error:#}"));
        }
    }

    let written = options.work.join("kit_facts.md");
    std::fs::write(&written, &text).with_context(|| format!("cannot write {}", written.display()))?;
    if !failures.is_empty() {
        bail!("{} (the facts as measured are in {})", failures.join("\n"), written.display());
    }
    Ok(text)
}

// Threshold spread

#[derive(Debug, Clone, Copy)]
struct Device {
    name: &'static str,
    width: f64,
    length: f64,
    drain: f64,
    gate: &'static str,
    tag: &'static str,
    /// Sign that turns a change of delvto into a change of the threshold's magnitude.
    polarity: f64,
}

// inv_1's transistors. The pfet's gate node is driven at minus the swept voltage.
const DEVICES: [Device; 2] = [
    Device { name: "sky130_fd_pr__nfet_01v8", width: 0.65, length: 0.15, drain: DRAIN_VOLTS, gate: "gate", tag: "n", polarity: 1.0 },
    Device { name: "sky130_fd_pr__pfet_01v8_hvt", width: 1.0, length: 0.15, drain: -DRAIN_VOLTS, gate: "gate_p", tag: "p", polarity: -1.0 },
];

impl Device {
    fn current(&self) -> f64 {
        CURRENT_PER_SQUARE * self.width / self.length
    }

    fn source(&self, index: usize) -> String {
        format!("v_d{}{index}", self.tag)
    }

    // the kit's subcircuit holds one transistor named M and the device's name
    fn delvto(&self, index: usize) -> String {
        format!("@m.x_{}{index}.m{}[delvto]", self.tag, self.name)
    }

    fn lines(&self, count: usize) -> String {
        let mut lines = String::new();
        for index in 0..count {
            let drain = format!("d{}{index}", self.tag);
            lines.push_str(&format!("{} {drain} 0 {}\n", self.source(index), self.drain));
            lines.push_str(&format!("x_{}{index} {drain} {} 0 0 {} w={} l={}\n", self.tag, self.gate, self.name, self.width, self.length));
            lines.push_str(&format!(".save {}#branch\n", self.source(index)));
        }
        lines
    }
}

/// Mean, standard deviation and the 95 percent interval of the standard deviation.
#[derive(Debug, Clone, Copy)]
pub struct Spread {
    pub mean: f64,
    pub deviation: f64,
    pub interval: (f64, f64),
}

impl Spread {
    pub fn of(values: &[f64]) -> Result<Spread> {
        let deviation = standard_deviation(values)?;
        Ok(Spread { mean: mean(values)?, deviation, interval: deviation_interval(deviation, values.len())? })
    }
}

#[derive(Debug, Clone)]
pub struct ThresholdSpread {
    pub seed: u64,
    pub samples: usize,
    pub devices: Vec<DeviceSpread>,
}

/// One device's spread, all voltages in V.
#[derive(Debug, Clone)]
pub struct DeviceSpread {
    pub device: String,
    /// Width and length in um.
    pub width: f64,
    pub length: f64,
    /// The device's own delvto expression at draws of plus and minus one.
    pub hand: f64,
    /// sw_mm_vth0 over the root of W L, without any geometry factor.
    pub plain: f64,
    /// Change of the threshold's magnitude, each instance's delvto against the device's under tt.
    pub threshold: Spread,
    /// Drain current at which the gate voltage is read, in A.
    pub current: f64,
    /// Gate-source voltage magnitude of the device under tt.
    pub reference: f64,
    /// Change of the gate voltage magnitude at that current.
    pub gate: Spread,
    /// Least-squares slope of the gate voltage change on the threshold change.
    pub transfer: f64,
}

impl DeviceSpread {
    pub fn agrees(&self) -> bool {
        within(self.hand, self.threshold.interval)
    }

    pub fn gate_agrees(&self) -> bool {
        within(self.hand, self.gate.interval)
    }
}

impl ThresholdSpread {
    pub fn markdown(&self) -> String {
        let yes = |agrees: bool| if agrees { "yes" } else { "no" };
        let mut text = format!(
            "One deck under {MISMATCH_SECTION} holds {samples} instances of each device, every instance with its own drain source at {drain} mV \
             and the gates in common, and is parsed once after `setseed {seed}`. The threshold shift of an instance is the `delvto` that ngspice \
             gave it, read back from the device, less the `delvto` of the same device under {NOMINAL_SECTION}, which draws no mismatch. \
             The hand value is the device's own `delvto` expression from the kit, evaluated at draws of plus and minus one at its W and L. \
             Each interval is the two-sided 95 percent chi-square interval of a standard deviation at {samples} samples.\n\n",
            samples = self.samples,
            drain = DRAIN_VOLTS * 1e3,
            seed = self.seed,
        );
        text.push_str("| device | W (um) | L (um) | mean shift (mV) | standard deviation (mV) | 95 % interval (mV) | hand value (mV) | sw_mm_vth0 / sqrt(W L) (mV) | hand value in interval |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|\n");
        for device in &self.devices {
            text.push_str(&format!(
                "| {} | {} | {} | {:.2} | {:.2} | {:.2} to {:.2} | {:.2} | {:.2} | {} |\n",
                device.device,
                device.width,
                device.length,
                device.threshold.mean * 1e3,
                device.threshold.deviation * 1e3,
                device.threshold.interval.0 * 1e3,
                device.threshold.interval.1 * 1e3,
                device.hand * 1e3,
                device.plain * 1e3,
                yes(device.agrees()),
            ));
        }

        text.push_str(&format!(
            "\nThe same deck was swept once in DC, the gate voltage magnitude from {GATE_START} to {GATE_STOP} V in steps of {step} mV. \
             Each instance's gate voltage at a drain current of {per_square} nA times W/L is interpolated in the logarithm of the current, \
             and its shift is taken against the same device under {NOMINAL_SECTION}. The transfer is the least-squares slope of that gate \
             voltage shift on the threshold shift above, so a gate voltage spread at a transfer below one sits below the hand value.\n\n",
            step = GATE_STEP * 1e3,
            per_square = CURRENT_PER_SQUARE * 1e9,
        ));
        text.push_str("| device | current (nA) | gate voltage under tt (mV) | mean shift (mV) | standard deviation (mV) | 95 % interval (mV) | transfer | hand value in interval |\n");
        text.push_str("|---|---|---|---|---|---|---|---|\n");
        for device in &self.devices {
            text.push_str(&format!(
                "| {} | {:.1} | {:.2} | {:.2} | {:.2} | {:.2} to {:.2} | {:.3} | {} |\n",
                device.device,
                device.current * 1e9,
                device.reference * 1e3,
                device.gate.mean * 1e3,
                device.gate.deviation * 1e3,
                device.gate.interval.0 * 1e3,
                device.gate.interval.1 * 1e3,
                device.transfer,
                yes(device.gate_agrees()),
            ));
        }
        text
    }
}

/// Threshold spread of inv_1's nfet_01v8 and pfet_01v8_hvt under tt_mm against the kit's own
/// delvto expressions, over `options.samples` instances of each.
pub fn threshold_spread(session: &mut Session, options: &FactsOptions) -> Result<ThresholdSpread> {
    let samples = options.samples;
    if samples < 2 {
        bail!("a standard deviation needs at least 2 samples, not {samples}");
    }
    let library = options.library();
    let template = options.template("threshold.sp")?;
    let parameters = Parameters::read(&library, MISMATCH_SECTION)?;
    let seed = Purpose::Characterisation.seed(0)?;

    let render = |section: &str, count: usize| -> Result<String> {
        let models = ModelSection::read(&library, section)?;
        let devices: String = DEVICES.iter().map(|device| device.lines(count)).collect();
        template.render(&[
            ("purpose", format!("{section}, {count} of each device")),
            ("models", models.text()),
            ("temp", format!("{TEMPERATURE}")),
            ("devices", devices),
        ])
    };
    let reference = instances(session, &render(NOMINAL_SECTION, 1)?, None, 1).context("reference devices under tt")?;
    let drawn = instances(session, &render(MISMATCH_SECTION, samples)?, Some(seed), samples).context("devices under tt_mm")?;

    let mut devices = Vec::new();
    for ((device, nominal), each) in DEVICES.iter().zip(&reference).zip(&drawn) {
        let (threshold, gate): (Vec<f64>, Vec<f64>) = each
            .iter()
            .map(|instance| (device.polarity * (instance.delvto - nominal[0].delvto), instance.gate - nominal[0].gate))
            .unzip();
        let mismatch = parameters.value(&format!("sw_mm_vth0_{}", device.name))?;
        devices.push(DeviceSpread {
            device: device.name.to_string(),
            width: device.width,
            length: device.length,
            hand: parameters.threshold_shift_per_draw(device.name, device.width, device.length)?,
            plain: mismatch / (device.width * device.length).sqrt(),
            threshold: Spread::of(&threshold)?,
            current: device.current(),
            reference: nominal[0].gate,
            gate: Spread::of(&gate)?,
            transfer: slope(&threshold, &gate)?,
        });
    }
    Ok(ThresholdSpread { seed, samples, devices })
}

struct Instance {
    delvto: f64,
    gate: f64,
}

/// The delvto of every instance of every device, and its gate voltage magnitude at the
/// device's criterion current.
fn instances(session: &mut Session, deck: &str, seed: Option<u64>, count: usize) -> Result<Vec<Vec<Instance>>> {
    if let Some(seed) = seed {
        session.command(&format!("setseed {seed}"))?;
    }
    let loaded = session.load(deck);
    let result = loaded.and_then(|_| {
        session.command(&format!("dc v_gate {GATE_START} {GATE_STOP} {GATE_STEP}"))?;
        let sweep = session.vector("v-sweep")?;
        let mut devices = Vec::new();
        for device in &DEVICES {
            let mut each = Vec::with_capacity(count);
            for index in 0..count {
                let name = format!("{}#branch", device.source(index));
                let current = session.vector(&name)?;
                let gate = gate_at_current(&sweep, &current, device.current()).with_context(|| name.clone())?;
                let delvto = *session.vector(&device.delvto(index))?.first().with_context(|| format!("{} is empty", device.delvto(index)))?;
                each.push(Instance { delvto, gate });
            }
            devices.push(each);
        }
        Ok(devices)
    });
    session.destroy_plots()?;
    session.remove_circuit()?;
    result
}

/// The sweep value at which the current's magnitude first reaches `level`, interpolated in its
/// logarithm between the two sweep points around it.
pub fn gate_at_current(gate: &[f64], current: &[f64], level: f64) -> Result<f64> {
    if gate.len() != current.len() {
        bail!("{} sweep points against {} currents", gate.len(), current.len());
    }
    if !(level.is_finite() && level > 0.0) {
        bail!("criterion current {level} A is not a positive value");
    }
    if let Some(bad) = gate.iter().chain(current).find(|value| !value.is_finite()) {
        bail!("the sweep holds {bad}");
    }
    let magnitude: Vec<f64> = current.iter().map(|value| value.abs()).collect();
    let Some(above) = magnitude.iter().position(|&value| value >= level) else {
        bail!("the current never reaches {level:e} A over the sweep");
    };
    if above == 0 {
        bail!("the current is already {:e} A at the start of the sweep, above {level:e} A", magnitude[0]);
    }
    let (low, high) = (magnitude[above - 1], magnitude[above]);
    if low <= 0.0 {
        bail!("the current is zero just below {level:e} A, so it has no logarithm");
    }
    let fraction = (level.ln() - low.ln()) / (high.ln() - low.ln());
    Ok(gate[above - 1] + fraction * (gate[above] - gate[above - 1]))
}

// Device pair

#[derive(Debug, Clone)]
pub struct PairCorrelation {
    pub samples: usize,
    pub seeds: (u64, u64),
    pub draws: Vec<PairDraw>,
    pub probes: Vec<Probe>,
}

#[derive(Debug, Clone)]
pub struct PairDraw {
    pub name: String,
    /// Drain currents of the two devices, in A, one pair a sample, or the failure.
    pub outcome: std::result::Result<Vec<(f64, f64)>, String>,
}

#[derive(Debug, Clone)]
pub struct PairSummary {
    pub means: (f64, f64),
    pub spreads: (f64, f64),
    pub correlation: f64,
    pub interval: (f64, f64),
}

impl PairDraw {
    pub fn summary(&self) -> Result<PairSummary> {
        let currents = self.outcome.as_ref().map_err(|error| anyhow!("{error}"))?;
        let first: Vec<f64> = currents.iter().map(|pair| pair.0).collect();
        let second: Vec<f64> = currents.iter().map(|pair| pair.1).collect();
        let means = (mean(&first)?, mean(&second)?);
        let correlation = pearson(&first, &second)?;
        Ok(PairSummary {
            means,
            spreads: (standard_deviation(&first)? / means.0, standard_deviation(&second)? / means.1),
            correlation,
            interval: correlation_interval(correlation, currents.len())?,
        })
    }
}

#[derive(Debug, Clone)]
pub struct Probe {
    pub name: String,
    /// Drain currents in A, or the failure.
    pub outcome: std::result::Result<(f64, f64), String>,
    /// The lines that ngspice wrote to stderr during the probe.
    pub messages: Vec<String>,
    /// Index of the probe it is compared with.
    pub against: Option<usize>,
}

impl Probe {
    /// Relative change of the first device's current against another probe.
    pub fn change(&self, base: &Probe) -> Result<f64> {
        let own = self.outcome.as_ref().map_err(|error| anyhow!("{error}"))?;
        let other = base.outcome.as_ref().map_err(|error| anyhow!("{error}"))?;
        Ok(own.0 / other.0 - 1.0)
    }
}

impl PairCorrelation {
    fn failures(&self) -> Vec<String> {
        let mut failures = Vec::new();
        for draw in &self.draws {
            if let Err(error) = draw.summary() {
                failures.push(format!("device pair under {}: {error:#}", draw.name));
            }
        }
        for probe in &self.probes {
            if let Err(error) = &probe.outcome {
                failures.push(format!("probe {}: {error}", probe.name));
            }
        }
        failures
    }

    pub fn markdown(&self) -> String {
        let mut text = format!(
            "Two {PAIR_DEVICE} at W {PAIR_WIDTH} um and L {PAIR_LENGTH} um share the gate, and each has its own drain source, at a gate-source and \
             drain-source voltage of {PAIR_VOLTS} V. A sample is one parse of the deck after `setseed` and one operating point, and the circuit is \
             removed before the next sample. Each draw takes {samples} samples with the seeds {first} to {last} of the characterisation range. \
             The die-level draw loads the files of mc in their order, with every process parameter written as one value drawn for the sample \
             (from the sample's seed and the sigma on the kit's own line) and MC_PR_SWITCH at 0. With mismatch, MC_MM_SWITCH is 1 as well. \
             The spread is the standard deviation of a device's current over its mean, and the interval of the correlation is Fisher's at 95 percent.\n\n",
            samples = self.samples,
            first = self.seeds.0,
            last = self.seeds.1,
        );
        text.push_str("| draw | mean current 1 (µA) | mean current 2 (µA) | spread 1 (%) | spread 2 (%) | correlation | 95 % interval |\n");
        text.push_str("|---|---|---|---|---|---|---|\n");
        for draw in &self.draws {
            match draw.summary() {
                Ok(summary) => text.push_str(&format!(
                    "| {} | {:.3} | {:.3} | {:.2} | {:.2} | {:.3} | {:.3} to {:.3} |\n",
                    draw.name,
                    summary.means.0 * 1e6,
                    summary.means.1 * 1e6,
                    summary.spreads.0 * 100.0,
                    summary.spreads.1 * 100.0,
                    summary.correlation,
                    summary.interval.0,
                    summary.interval.1,
                )),
                Err(error) => text.push_str(&format!("| {} | failed: {} | | | | | |\n", draw.name, cell_text(&format!("{error:#}")))),
            }
        }

        text.push_str(&format!(
            "\nThe probes of the process parameter `sw_polycd` run the same deck under mc after `setseed {}`. \
             Because `reset` evaluates every draw afresh, `alterparam` followed by `reset` is compared with `reset` alone. \
             A current counts as moved when it changes by more than {} ppm.\n\n",
            self.seeds.0,
            UNMOVED * 1e6
        ));
        text.push_str("| deck | current 1 (µA) | current 2 (µA) | compared with | change of current 1 (%) | moves | ngspice's message |\n");
        text.push_str("|---|---|---|---|---|---|---|\n");
        for probe in &self.probes {
            let messages = if probe.messages.is_empty() {
                "none".to_string()
            } else {
                probe.messages.iter().map(|line| format!("`{}`", cell_text(line))).collect::<Vec<_>>().join(" ")
            };
            let (first, second) = match &probe.outcome {
                Ok((first, second)) => (format!("{:.3}", first * 1e6), format!("{:.3}", second * 1e6)),
                Err(error) => (format!("failed: {}", cell_text(error)), String::new()),
            };
            let (against, change, moves) = match probe.against {
                None => (String::new(), String::new(), String::new()),
                Some(index) => match probe.change(&self.probes[index]) {
                    Ok(change) => (
                        self.probes[index].name.clone(),
                        format!("{:+.3}", change * 100.0),
                        (if change.abs() > UNMOVED { "yes" } else { "no" }).to_string(),
                    ),
                    Err(_) => (self.probes[index].name.clone(), String::new(), String::new()),
                },
            };
            text.push_str(&format!("| {} | {first} | {second} | {against} | {change} | {moves} | {messages} |\n", probe.name));
        }
        text.push_str(&self.reading());
        text
    }

    /// What the tables say about per-instance draws, setting mc's parameters and combining draws,
    /// each sentence only where the figures bear it out.
    fn reading(&self) -> String {
        let summary = |name: &str| self.draws.iter().find(|draw| draw.name == name).and_then(|draw| draw.summary().ok());
        let moved = |index: usize| {
            let probe = self.probes.get(index)?;
            let base = self.probes.get(probe.against?)?;
            probe.change(base).ok().map(|change| change.abs() > UNMOVED)
        };
        let mut sentences = Vec::new();

        if let (Some(mc), Some(die)) = (summary("mc"), summary("die-level draw")) {
            if mc.interval.0 <= 0.0 && mc.interval.1 < DIE_LEVEL {
                sentences.push(format!(
                    "Under mc the two devices correlate at {:.3}, an interval that holds zero, while their currents spread by {:.1} percent, so ngspice draws mc's \
                     process parameters afresh for every instance and mc gives no die-level variation.",
                    mc.correlation,
                    100.0 * mc.spreads.0
                ));
            }
            if die.interval.0 > DIE_LEVEL {
                sentences.push(format!(
                    "Under the die-level draw they correlate at {:.3} with a like spread ({:.1} percent), which is die-to-die variation.",
                    die.correlation,
                    100.0 * die.spreads.0
                ));
            }
        }
        if let (Some(false), Some(false), Some(true)) = (moved(1), moved(3), moved(5)) {
            sentences.push(
                "Neither a `.param` after the section's lines nor `alterparam` sets a process parameter of mc, while the same value written into a copy of its file \
                 moves the current."
                    .to_string(),
            );
        }
        if let (Some(die), Some(both)) = (summary("die-level draw"), summary("die-level draw with mismatch")) {
            sentences.push(format!(
                "Global and mismatch draws combine in one deck when the die-level copies are loaded with MC_MM_SWITCH at 1. The spread of a current then grows from {:.1} \
                 to {:.1} percent and the correlation of the two devices falls to {:.3}.",
                100.0 * die.spreads.0,
                100.0 * both.spreads.0,
                both.correlation
            ));
        }

        if sentences.is_empty() {
            return String::new();
        }
        format!("\n{}\n", sentences.join(" "))
    }
}

/// The model lines of a device pair's samples.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum PairModels {
    /// A section of the combined library as shipped.
    Section(&'static str),
    /// The files of mc with every process parameter drawn once a sample, with or without mismatch.
    Die { mismatch: bool },
}

impl PairModels {
    pub fn name(&self) -> String {
        match self {
            PairModels::Section(section) => section.to_string(),
            PairModels::Die { mismatch: false } => "die-level draw".to_string(),
            PairModels::Die { mismatch: true } => "die-level draw with mismatch".to_string(),
        }
    }
}

fn pair_deck(options: &FactsOptions, purpose: &str, models: &str) -> Result<String> {
    options.template("pair.sp")?.render(&[
        ("purpose", purpose.to_string()),
        ("models", models.to_string()),
        ("temp", format!("{TEMPERATURE}")),
        ("volts", format!("{PAIR_VOLTS}")),
        ("device", PAIR_DEVICE.to_string()),
        ("width", format!("{PAIR_WIDTH}")),
        ("length", format!("{PAIR_LENGTH}")),
    ])
}

/// Drain currents of the pair over the first `samples` seeds of the characterisation range,
/// one parse a sample. A failed sample fails the draw, with ngspice's message.
pub fn pair_draw(session: &mut Session, options: &FactsOptions, models: PairModels, samples: usize) -> Result<PairDraw> {
    let library = options.library();
    let name = models.name();
    let seeds = (0..samples).map(|index| Purpose::Characterisation.seed(index)).collect::<Result<Vec<_>>>()?;
    let outcome = match models {
        PairModels::Section(section) => {
            let deck = pair_deck(options, section, &ModelSection::read(&library, section)?.text())?;
            pair_samples(session, &seeds, |_| Ok((deck.clone(), ())))
        }
        PairModels::Die { mismatch } => match DieDraw::read(&library) {
            Ok(die) => {
                let folder = options.work.join("die");
                pair_samples(session, &seeds, |seed| {
                    let sample = die.sample(seed, &folder, mismatch, false)?;
                    Ok((pair_deck(options, &name, &sample.models)?, sample))
                })
            }
            Err(error) => Err(format!("the die-level draw cannot read the kit: {error:#}")),
        },
    };
    Ok(PairDraw { name, outcome })
}

/// Correlation of two identical devices under tt_mm, mc and the die-level draw, and the probes
/// of finding 11.
pub fn pair_correlation(session: &mut Session, options: &FactsOptions) -> Result<PairCorrelation> {
    let samples = options.samples / 3;
    if samples < 4 {
        bail!("a correlation interval needs at least 4 samples, and {} samples give {samples}", options.samples);
    }
    let library = options.library();
    let render = |purpose: &str, models: &str| pair_deck(options, purpose, models);
    let seeds = (0..samples).map(|index| Purpose::Characterisation.seed(index)).collect::<Result<Vec<_>>>()?;

    let mut draws = Vec::new();
    for models in [
        PairModels::Section("tt_mm"),
        PairModels::Section("mc"),
        PairModels::Die { mismatch: false },
        PairModels::Die { mismatch: true },
    ] {
        draws.push(pair_draw(session, options, models, samples)?);
    }

    // finding 11's probes
    let mc = ModelSection::read(&library, "mc")?;
    let seed = seeds[0];
    let plain = render("mc", &mc.text())?;
    let after = render("mc with sw_polycd after", &format!("{}.param sw_polycd = {POLYCD_PROBE}\n", mc.text()))?;
    let mut probes = vec![
        probe(session, "mc", &plain, seed, &[], None),
        probe(session, &format!("mc, then `.param sw_polycd = {POLYCD_PROBE}`"), &after, seed, &[], Some(0)),
        probe(session, "mc, then `reset`", &plain, seed, &["reset".to_string()], Some(0)),
        probe(
            session,
            &format!("mc, then `alterparam sw_polycd = {POLYCD_PROBE}` and `reset`"),
            &plain,
            seed,
            &[format!("alterparam sw_polycd = {POLYCD_PROBE}"), "reset".to_string()],
            Some(2),
        ),
    ];
    let mut literal = |value: &str, against: Option<usize>| -> Result<Probe> {
        let models = literal_polycd(&mc, value, &options.work)?;
        let deck = render(&format!("mc with sw_polycd = {value}"), &models)?;
        Ok(probe(session, &format!("mc files with `sw_polycd = {value}` written in"), &deck, seed, &[], against))
    };
    let zero = literal("0", None)?;
    probes.push(zero);
    let written = literal(POLYCD_PROBE, Some(4))?;
    probes.push(written);

    Ok(PairCorrelation { samples, seeds: (seeds[0], seeds[samples - 1]), draws, probes })
}

/// The mc section's lines with its FET parameter file replaced by a copy in `work` that sets
/// sw_polycd to a plain value.
fn literal_polycd(section: &ModelSection, value: &str, work: &Path) -> Result<String> {
    let mut text = format!("* section {} of {} with sw_polycd = {value}\n", section.section, section.library.display());
    let mut replaced = 0;
    for line in &section.lines {
        match include_target(line) {
            Some(file) if file.ends_with("parameters_fet_tt.spice") => {
                let original = std::fs::read_to_string(&file).with_context(|| format!("cannot read {file}"))?;
                let mut found = 0;
                let lines: Vec<String> = original
                    .lines()
                    .map(|line| {
                        let words: Vec<&str> = line.split_whitespace().collect();
                        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".param") && words[1].eq_ignore_ascii_case("sw_polycd") {
                            found += 1;
                            format!(".param sw_polycd = {value}")
                        } else {
                            line.to_string()
                        }
                    })
                    .collect();
                if found != 1 {
                    bail!("{file} sets sw_polycd {found} times, not once");
                }
                let copy = work.join(format!("parameters_fet_tt_polycd_{value}.spice"));
                std::fs::write(&copy, lines.join("\n") + "\n").with_context(|| format!("cannot write {}", copy.display()))?;
                text.push_str(&format!(".include {}\n", copy.display()));
                replaced += 1;
            }
            _ => {
                text.push_str(line);
                text.push('\n');
            }
        }
    }
    if replaced != 1 {
        bail!("section {} includes parameters_fet_tt.spice {replaced} times, not once", section.section);
    }
    Ok(text)
}

/// `deck` gives each seed's deck and what the deck reads from, such as the die sample whose
/// copies it includes. That is kept until the seed's currents are read or have failed.
fn pair_samples<T>(session: &mut Session, seeds: &[u64], mut deck: impl FnMut(u64) -> Result<(String, T)>) -> std::result::Result<Vec<(f64, f64)>, String> {
    seeds
        .iter()
        .map(|&seed| {
            deck(seed)
                .and_then(|(deck, _source)| pair_currents(session, &deck, seed, &[]))
                .map_err(|error| format!("seed {seed}: {}", message(&error)))
        })
        .collect()
}

fn probe(session: &mut Session, name: &str, deck: &str, seed: u64, commands: &[String], against: Option<usize>) -> Probe {
    session.clear_log();
    let outcome = pair_currents(session, deck, seed, commands).map_err(|error| message(&error));
    let messages = session
        .log_tail(usize::MAX)
        .lines()
        .filter_map(|line| line.strip_prefix("stderr "))
        .map(|line| line.trim().to_string())
        .filter(|line| !line.is_empty())
        .collect();
    Probe { name: name.to_string(), outcome, messages, against }
}

/// Drain currents of the pair in one parse at one seed, after the given commands.
fn pair_currents(session: &mut Session, deck: &str, seed: u64, commands: &[String]) -> Result<(f64, f64)> {
    session.command(&format!("setseed {seed}"))?;
    let result = session.load(deck).and_then(|_| {
        // A probe's command may be refused, and the operating point still runs, because the
        // refusal is what the probe records. ngspice's message stays in the log.
        for command in commands {
            let _ = session.command(command);
        }
        session.command("op")?;
        let mut currents = [0.0; 2];
        for (index, current) in currents.iter_mut().enumerate() {
            let name = format!("v_drain_{}#branch", index + 1);
            let value = *session.vector(&name)?.first().with_context(|| format!("{name} is empty"))?;

            // a source's branch current flows into its positive node, against the drain current
            *current = -value;
            if !(current.is_finite() && *current > 0.0) {
                bail!("{name} is {value} A, so no drain current flows");
            }
        }
        Ok((currents[0], currents[1]))
    });
    session.destroy_plots()?;
    session.remove_circuit()?;
    result
}

// Cell points

#[derive(Debug, Clone)]
pub struct CellPoints {
    pub cells: Vec<CellRuns>,
}

#[derive(Debug, Clone)]
pub struct CellRuns {
    pub cell: String,
    /// Input slew in ns and output load in pF.
    pub slew: f64,
    pub load: f64,
    pub point: String,
    pub runs: Vec<ModelRun>,
}

#[derive(Debug, Clone)]
pub struct ModelRun {
    pub models: String,
    pub seed: Option<u64>,
    pub outcome: std::result::Result<Vec<EdgeValue>, String>,
}

#[derive(Debug, Clone)]
pub struct EdgeValue {
    pub edge: String,
    /// Delay and output transition in s.
    pub delay: f64,
    pub transition: f64,
}

impl CellPoints {
    pub fn markdown(&self) -> String {
        let mut text = String::from(
            "Each cell's timing deck is rendered as the characterisation renders it, from the extracted netlist, with other model lines, \
             and run at one point with a largest step of 10 ps. The special_nfet_01v8 files are the two that the kit's corners/tt.spice includes \
             for that device, added after the lines of mc.\n",
        );
        for cell in &self.cells {
            text.push_str(&format!("\n{} at a slew of {} ns and a load of {} pF ({}).\n\n", cell.cell, cell.slew, cell.load, cell.point));
            text.push_str("| models | seed | loads | edge | delay (ps) | transition (ps) |\n");
            text.push_str("|---|---|---|---|---|---|\n");
            for run in &cell.runs {
                let seed = run.seed.map(|seed| seed.to_string()).unwrap_or_else(|| "none".to_string());
                match &run.outcome {
                    Ok(edges) => {
                        for (index, edge) in edges.iter().enumerate() {
                            let (models, seed, loads) = if index == 0 { (run.models.as_str(), seed.as_str(), "yes") } else { ("", "", "") };
                            text.push_str(&format!(
                                "| {models} | {seed} | {loads} | {} | {:.2} | {:.2} |\n",
                                edge.edge,
                                edge.delay * 1e12,
                                edge.transition * 1e12
                            ));
                        }
                    }
                    Err(error) => text.push_str(&format!("| {} | {seed} | no, `{}` | | | |\n", run.models, cell_text(error))),
                }
            }
        }
        text
    }
}

/// One point of inv_1 and of dfrtp_4 under tt, tt_mm, mc and mc with the special_nfet_01v8
/// files, each a job of the characterisation's own worker.
pub fn cell_points(session: &mut Session, prepared: &Prepared) -> Result<CellPoints> {
    let paths = &prepared.paths;
    let seed = Purpose::Characterisation.seed(0)?;
    let models = model_variants(&paths.models)?;
    let description_dirs = &prepared.descriptions;

    let mut cells = Vec::new();
    for name in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_4"] {
        let (header, kit) = read_kit_liberty(&paths.liberty, &[name])?;
        let description = Description::find(description_dirs, name)?;
        let specs = stimulus::timings(&description);
        let spec = &specs[0];
        let table = kit[0].table(&spec.pin, &spec.related_pin, spec.kit_type(), "cell_rise")?;
        let grid = format!("the kit's {} to {} cell_rise grid", spec.related_pin, spec.pin);
        let (&first_slew, &first_load) = table.index_1.first().zip(table.index_2.first()).with_context(|| format!("{grid} is empty"))?;

        // inv_1 at a point inside its grid, dfrtp_4 at the grid's first point
        let (slew, load) = if name.ends_with("inv_1") { INV_POINT } else { (first_slew, first_load) };
        let inside = |index: &[f64], value: f64| index.first().is_some_and(|&low| value >= low) && index.last().is_some_and(|&high| value <= high);
        let point = if (slew, load) == (first_slew, first_load) {
            format!("the first point of {grid}")
        } else if inside(&table.index_1, slew) && inside(&table.index_2, load) {
            format!("inside {grid}")
        } else {
            format!("outside {grid}")
        };
        let targets: Vec<Target> = stimulus::timing_stimulus(&description, &Thresholds::from_header(&header), slew, load, false)
            .measures
            .into_iter()
            .map(|(_, target)| target)
            .collect();

        let mut runs = Vec::new();
        for (label, text, seeded) in &models {
            let seed = seeded.then_some(seed);
            let (deck, points) = prepared.timing_deck(name, &format!("kit report {label}"), text, &[(slew, load)], &Tolerances { max_step: CELL_MAX_STEP, ..Tolerances::NOMINAL })?;
            if points[0].measures.len() != targets.len() {
                bail!("{name}: the deck measures {} edges, the stimulus names {}", points[0].measures.len(), targets.len());
            }
            let job = Job { id: format!("{name}/kit report/{label}"), deck, seed, points, searches: Vec::new() };
            let outcome = match worker::run(session, &job) {
                Ok(result) => job.points[0]
                    .measures
                    .iter()
                    .zip(&targets)
                    .zip(&result.points[0])
                    .map(|((measure, target), values)| {
                        Ok(EdgeValue { edge: edge_label(measure, target)?, delay: values[0], transition: values[1] })
                    })
                    .collect::<Result<Vec<_>>>()
                    .map_err(|error| format!("{error:#}")),
                Err(error) => Err(message(&error)),
            };
            runs.push(ModelRun { models: label.clone(), seed, outcome });
        }
        cells.push(CellRuns { cell: name.to_string(), slew, load, point, runs });
    }
    Ok(CellPoints { cells })
}

/// The model lines of the four runs, with whether each draws from a seed.
fn model_variants(library: &Path) -> Result<Vec<(String, String, bool)>> {
    let mut variants = Vec::new();
    for (section, seeded) in [("tt", false), ("tt_mm", true), ("mc", true)] {
        variants.push((section.to_string(), ModelSection::read(library, section)?.text(), seeded));
    }
    let mut special = ModelSection::read(library, "mc")?.text();
    for file in special_nfet_files(library)? {
        special.push_str(&format!(".include {}\n", file.display()));
    }
    variants.push(("mc with special_nfet_01v8 files".to_string(), special, true));
    Ok(variants)
}

fn edge_label(measure: &Measure, target: &Target) -> Result<String> {
    let Measure::Edge { input, input_edge, output, output_edge, .. } = measure else {
        bail!("a timing deck measures a charge");
    };
    let word = |edge: &Edge| match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    };
    let mut label = format!("{} {} to {} {}", input.to_ascii_uppercase(), word(input_edge), output.to_ascii_uppercase(), word(output_edge));
    if let Target::Timing { state, .. } = target
        && !state.is_empty()
    {
        label.push_str(&format!(" ({state})"));
    }
    Ok(label)
}

// Markdown

/// The lines of ngspice's message in an error, without the log tail that the session adds.
fn message(error: &anyhow::Error) -> String {
    let text = format!("{error:#}");
    let head = text.split("\n--- last").next().unwrap_or(&text);
    let lines: Vec<&str> = head.lines().map(str::trim).filter(|line| !line.is_empty()).collect();
    match lines.as_slice() {
        [] => text,
        [only] => only.to_string(),
        [_, rest @ ..] => rest.join(" "),
    }
}

fn cell_text(text: &str) -> String {
    text.replace('|', "\\|").replace('`', "'").replace('\n', " ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    fn pairs(name: &str, tied: bool) -> PairDraw {
        let currents = (0..40)
            .map(|i| {
                let first = 30e-6 + 1e-6 * ((i * 7 % 13) as f64);
                let second = if tied { first } else { 30e-6 + 1e-6 * ((i * 5 % 11) as f64) };
                (first, second)
            })
            .collect();
        PairDraw { name: name.to_string(), outcome: Ok(currents) }
    }

    fn pair_result(mc_tied: bool, die_tied: bool) -> PairCorrelation {
        PairCorrelation {
            samples: 40,
            seeds: (1, 40),
            draws: vec![pairs("mc", mc_tied), pairs("die-level draw", die_tied), pairs("die-level draw with mismatch", false)],
            probes: Vec::new(),
        }
    }

    #[test]
    fn reading_follows_the_figures() {
        let expected = pair_result(false, true).reading();
        assert!(expected.contains("afresh for every instance"), "{expected}");
        assert!(expected.contains("which is die-to-die variation"), "{expected}");
        assert!(expected.contains("combine in one deck"), "{expected}");
        assert!(!expected.contains("Neither a `.param`"), "{expected}");

        // the other way round, neither claim stands
        let swapped = pair_result(true, false).reading();
        assert!(!swapped.contains("afresh for every instance"), "{swapped}");
        assert!(!swapped.contains("die-to-die"), "{swapped}");

        // a failed draw says nothing
        let mut failed = pair_result(false, true);
        failed.draws[0].outcome = Err("nokit".to_string());
        assert!(!failed.reading().contains("afresh"));
    }

    #[test]
    fn gate_voltage_at_a_current() {
        let gate = [0.0, 0.1, 0.2, 0.3];

        // 1e-7 A sits halfway between 0.1 and 0.2 V in the logarithm, and the sign is dropped
        let current = [1e-9, -1e-8, -1e-6, -1e-5];
        let at = gate_at_current(&gate, &current, 1e-7).unwrap();
        assert!(close(at, 0.15, 1e-9), "{at}");

        // just past the first and the last sweep point
        assert!(gate_at_current(&gate, &current, 1e-9 * 0.999).is_err());
        assert!(gate_at_current(&gate, &current, 1e-9 * 1.001).unwrap() < 1e-3);
        assert!(close(gate_at_current(&gate, &current, 1e-5).unwrap(), 0.3, 1e-9));
        assert!(gate_at_current(&gate, &current, 1e-5 * 1.001).is_err());

        assert!(gate_at_current(&gate, &current[..3], 1e-7).is_err());
        assert!(gate_at_current(&gate, &[1e-9, f64::NAN, 1e-7, 1e-6], 1e-7).is_err());
        assert!(gate_at_current(&gate, &[0.0, 0.0, 1e-7, 1e-6], 1e-7).is_err());
        assert!(gate_at_current(&gate, &current, 0.0).is_err());
    }

    #[test]
    fn message_drops_the_log_tail() {
        let error = anyhow!("ngspice reported an error during loading the deck\nError: unknown subckt: x1 a b nokit\n--- last 20 lines from ngspice ---\nstdout noise")
            .context("job x: deck did not load");
        assert_eq!(message(&error), "Error: unknown subckt: x1 a b nokit");
        assert_eq!(message(&anyhow!("plain failure")), "plain failure");
    }
}
