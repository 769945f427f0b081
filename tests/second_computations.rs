mod common;

use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use anyhow::{Context, Result, bail};
use invarro::characterise::{Prepared, TrialDeck};
use invarro::jobs::search::Check;
use invarro::kit::liberty::{self, Group};
use invarro::kit::models::ModelSection;
use invarro::liberty::model::ConstraintKind;

const FLOP: &str = "sky130_fd_sc_hd__dfrtp_4";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

/// Share of the swing around a rail that counts as at the rail.
const BAND: f64 = 0.1;

/// Share of the long-offset delay that a passing trial may add.
const PUSH_OUT: f64 = 0.1;

// sample library, characterised once for every test

struct Sample {
    /// The sample's list as its run prepared it, for the constraint trial decks.
    prepared: Prepared,
    out: PathBuf,
    /// inv_1's extracted netlist as characterise wrote it.
    netlist: PathBuf,
    models: String,
    library: Group,
    setting: Setting,
}

fn sample() -> &'static Sample {
    static SAMPLE: OnceLock<Result<Sample, String>> = OnceLock::new();
    match SAMPLE.get_or_init(|| characterise_sample().map_err(|error| format!("{error:#}"))) {
        Ok(sample) => sample,
        Err(error) => panic!("the sample did not characterise: {error}"),
    }
}

fn characterise_sample() -> Result<Sample> {
    let (_, prepared, outcome) = common::characterised_sample("second_computations")?;
    println!(
        "sample: {} transients, {} jobs simulated, {} from the cache, left out {:?}",
        outcome.transients, outcome.simulated_jobs, outcome.cached_jobs, outcome.left_out
    );

    let list = &prepared.list;
    let models = ModelSection::read(&prepared.paths.models, &list.models)?.text();
    let text = std::fs::read_to_string(&outcome.library).with_context(|| format!("cannot read {}", outcome.library.display()))?;
    let library = liberty::parse(&text, &outcome.library.display().to_string())?;
    let setting = Setting::read(&library)?;
    let out = prepared.out.clone();
    let netlist = out.join(format!("extracted/{INVERTER}.spice"));
    Ok(Sample { prepared, out, netlist, models, library, setting })
}

/// Supply, temperature and thresholds as the written library states them.
#[derive(Debug, Clone, Copy)]
struct Setting {
    vdd: f64,
    temperature: f64,
    input_rise: f64,
    output_rise: f64,
    output_fall: f64,
    slew_lower_rise: f64,
    slew_upper_rise: f64,
    slew_lower_fall: f64,
    slew_upper_fall: f64,
    derate: f64,
}

impl Setting {
    fn read(library: &Group) -> Result<Setting> {
        for (name, unit) in [("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW")] {
            if library.text(name)? != unit {
                bail!("{name} is {}, and these figures are worked in {unit}", library.text(name)?);
            }
        }
        let load_unit = library.complex("capacitive_load_unit").context("no capacitive_load_unit")?;
        let words: Vec<&str> = load_unit.values.iter().map(|v| v.text().trim()).collect();
        if words.len() != 2 || words[0].parse::<f64>().ok() != Some(1.0) || !words[1].eq_ignore_ascii_case("pf") {
            bail!("capacitive_load_unit is {words:?}, and these figures are worked in pF");
        }
        Ok(Setting {
            vdd: library.number("nom_voltage")?,
            temperature: library.number("nom_temperature")?,
            input_rise: library.number("input_threshold_pct_rise")? / 100.0,
            output_rise: library.number("output_threshold_pct_rise")? / 100.0,
            output_fall: library.number("output_threshold_pct_fall")? / 100.0,
            slew_lower_rise: library.number("slew_lower_threshold_pct_rise")? / 100.0,
            slew_upper_rise: library.number("slew_upper_threshold_pct_rise")? / 100.0,
            slew_lower_fall: library.number("slew_lower_threshold_pct_fall")? / 100.0,
            slew_upper_fall: library.number("slew_upper_threshold_pct_fall")? / 100.0,
            derate: library.number("slew_derate_from_library")?,
        })
    }

    /// Full 0 to 100 percent time in seconds of a straight ramp whose library slew is `slew_ns`.
    fn ramp(&self, slew_ns: f64, rising: bool) -> f64 {
        let (lower, upper) = if rising { (self.slew_lower_rise, self.slew_upper_rise) } else { (self.slew_lower_fall, self.slew_upper_fall) };
        slew_ns * 1e-9 * self.derate / (upper - lower)
    }
}

// ngspice -b and its output

fn ngspice(dir: &Path, name: &str, deck: &str) -> Result<String> {
    std::fs::create_dir_all(dir)?;
    let path = dir.join(format!("{name}.sp"));
    std::fs::write(&path, deck)?;
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(dir).output().context("cannot run ngspice -b")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join(format!("{name}.log")), &log)?;
    if !output.status.success() {
        bail!("ngspice -b {} exited with {}:\n{log}", path.display(), output.status);
    }
    // a measure that finds no event prints an error of its own, which `reading` judges
    let error = |line: &&str| {
        let text = line.trim_start().to_ascii_lowercase();
        text.starts_with("error") && !text.starts_with("error: measure")
    };
    if let Some(line) = log.lines().find(error) {
        bail!("ngspice -b {}: {line}", path.display());
    }
    Ok(log)
}

/// What ngspice printed for one `.meas` or `print` name.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Reading {
    Value(f64),
    /// ngspice ran the measure and found no such event (`... failed!`).
    Failed,
}

fn reading(log: &str, name: &str) -> Result<Reading> {
    let mut found = Vec::new();
    for line in log.lines() {
        let text = line.trim();
        let words: Vec<&str> = text.split_whitespace().collect();
        if text.ends_with("failed!") && words.len() > 2 && words[0].eq_ignore_ascii_case(".meas") && words[2].eq_ignore_ascii_case(name) {
            found.push(Reading::Failed);
            continue;
        }
        let Some((left, right)) = text.split_once('=') else { continue };
        if !left.trim().eq_ignore_ascii_case(name) {
            continue;
        }
        let field = right.split_whitespace().next().unwrap_or("");
        let value: f64 = field.parse().map_err(|_| anyhow::anyhow!("ngspice printed `{field}` for {name}, not a number"))?;
        if !value.is_finite() {
            bail!("ngspice printed {value} for {name}");
        }
        found.push(Reading::Value(value));
    }
    match found.as_slice() {
        [one] => Ok(*one),
        [] => bail!("ngspice reported no {name}"),
        _ => bail!("ngspice reported {name} {} times", found.len()),
    }
}

fn value(log: &str, name: &str) -> Result<f64> {
    match reading(log, name)? {
        Reading::Value(value) => Ok(value),
        Reading::Failed => bail!("the measure {name} failed"),
    }
}

// written values

/// One table of a timing or power group, checked for shape.
struct Table {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    values: Vec<Vec<f64>>,
}

fn table(group: &Group, kind: &str) -> Result<Table> {
    let table = group.subgroups(kind).next().with_context(|| format!("{} has no {kind}", group.label()))?;
    let index_1 = table.numbers("index_1")?;
    let index_2 = table.numbers("index_2")?;
    let values = table.complex("values").with_context(|| format!("{} has no values", table.label()))?.rows()?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("{}: values are not {} by {}", table.label(), index_1.len(), index_2.len());
    }
    Ok(Table { index_1, index_2, values })
}

fn cell<'a>(library: &'a Group, name: &str) -> Result<&'a Group> {
    library.subgroup("cell", name).with_context(|| format!("{name} is not in the written library"))
}

fn pin<'a>(cell: &'a Group, name: &str) -> Result<&'a Group> {
    cell.subgroup("pin", name).with_context(|| format!("{} has no pin {name}", cell.label()))
}

fn timing<'a>(pin: &'a Group, related: &str, timing_type: &str) -> Result<&'a Group> {
    pin.subgroups("timing")
        .find(|t| t.optional_text("related_pin") == Some(related) && t.optional_text("timing_type") == Some(timing_type))
        .with_context(|| format!("{} has no {timing_type} timing to {related}", pin.label()))
}

fn leakage(cell: &Group, when: &str) -> Result<f64> {
    let group = cell
        .subgroups("leakage_power")
        .find(|g| g.optional_text("when") == Some(when))
        .with_context(|| format!("{} has no leakage_power when {when}", cell.label()))?;
    group.number("value")
}

/// A written value beside its second computation, and the relative bound between them.
struct Figure {
    what: String,
    written: f64,
    second: f64,
    bound: f64,
}

impl Figure {
    fn difference(&self) -> f64 {
        (self.written - self.second) / self.second.abs()
    }

    fn check(&self) -> Result<()> {
        if !self.written.is_finite() || !self.second.is_finite() || self.second == 0.0 {
            bail!("{}: cannot compare {} with {}", self.what, self.written, self.second);
        }
        if !(self.difference().abs() <= self.bound) {
            bail!("{self}: past the bound");
        }
        Ok(())
    }
}

impl fmt::Display for Figure {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{}: written {:.6e}, second computation {:.6e}, {:+.3} percent (bound {} percent)",
            self.what,
            self.written,
            self.second,
            100.0 * self.difference(),
            100.0 * self.bound
        )
    }
}

// decks of our own for inv_1

/// Nodes of the cell's ports for an `x` line, supplies and wells tied to the rails.
fn ports(netlist: &str, cell: &str) -> Result<String> {
    let line = netlist
        .lines()
        .find(|l| {
            let mut words = l.split_whitespace();
            words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
        })
        .with_context(|| format!("no .subckt {cell}"))?;
    let nodes: Vec<String> = line
        .split_whitespace()
        .skip(2)
        .map(|port| match port {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            pin => pin.to_ascii_lowercase(),
        })
        .collect();
    Ok(nodes.join(" "))
}

/// Our own deck of the extracted inverter with the sample's models, `a` driven by `source`.
fn inverter_deck(sample: &Sample, title: &str, options: &str, source: &str, load_pf: f64, analysis: &str) -> Result<String> {
    let netlist = &sample.netlist;
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let ports = ports(&text, INVERTER)?;
    let setting = &sample.setting;
    Ok(format!(
        "* {INVERTER} {title}\n{}.include {}\n.options reltol=1e-4{options}\n.temp {}\nv_vpwr vpwr 0 {}\nv_vgnd vgnd 0 0\nv_a a 0 {source}\nxdut {ports} {INVERTER}\nc_y y 0 {:e}\n{analysis}.end\n",
        sample.models,
        netlist.display(),
        setting.temperature,
        setting.vdd,
        load_pf * 1e-12
    ))
}

fn second_dir(sample: &Sample) -> PathBuf {
    sample.out.join("second")
}

// leakage

/// A single-input `when` such as `A` or `!A`, as the level of A.
fn level_of(when: &str) -> Result<bool> {
    match when.trim() {
        "A" => Ok(true),
        "!A" => Ok(false),
        other => bail!("`{other}` is no state of A alone"),
    }
}

/// Static power in nW from the operating point: the supply's and the input source's.
fn leakage_figure(cell: &Group, when: &str, log: &str, vdd: f64) -> Result<Figure> {
    let input_volts = if level_of(when)? { vdd } else { 0.0 };
    let watts = -value(log, "v_vpwr#branch")? * vdd - value(log, "v_a#branch")? * input_volts;
    Ok(Figure {
        what: format!("{INVERTER} leakage_power when {when} (nW)"),
        written: leakage(cell, when)?,
        second: watts * 1e9,
        // both are one operating point with the same gmin, so only the solver's tolerance parts them
        bound: 0.01,
    })
}

#[test]
fn leakage_against_an_operating_point() {
    let sample = sample();
    let when = "A";
    let source = format!("{}", if level_of(when).unwrap() { sample.setting.vdd } else { 0.0 });
    let analysis = ".control\nop\nprint v_vpwr#branch v_a#branch v(y)\n.endc\n";
    let load = table(timing(pin(cell(&sample.library, INVERTER).unwrap(), "Y").unwrap(), "A", "combinational").unwrap(), "cell_rise").unwrap().index_2[0];
    let deck = inverter_deck(sample, "leakage", " gmin=1e-15", &source, load, analysis).unwrap();
    let log = ngspice(&second_dir(sample), "leakage", &deck).unwrap();

    let figure = leakage_figure(cell(&sample.library, INVERTER).unwrap(), when, &log, sample.setting.vdd).unwrap();
    println!("{figure}");
    figure.check().unwrap();
}

// internal energy

/// Rise plus fall energy of the written table at one point against the cycle's supply energy
/// less the load's C V^2 and the mean leakage over the cycle, in pJ.
fn energy_figure(output: &Group, slew: usize, load: usize, log: &str, vdd: f64, cycle: f64, mean_leakage_nw: f64) -> Result<Figure> {
    let power = output.subgroups("internal_power").find(|g| g.optional_text("related_pin") == Some("A")).context("Y has no internal_power related to A")?;
    let rise = table(power, "rise_power")?;
    let fall = table(power, "fall_power")?;
    if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
        bail!("rise_power and fall_power of Y have different grids");
    }
    let (slew_ns, load_pf) = (*rise.index_1.get(slew).context("no such slew")?, *rise.index_2.get(load).context("no such load")?);
    let supply = -value(log, "q_cycle")? * vdd;
    let load_energy = load_pf * 1e-12 * vdd * vdd;
    let hand = supply - load_energy - mean_leakage_nw * 1e-9 * cycle;
    Ok(Figure {
        what: format!("{INVERTER} A to Y rise_power + fall_power at {slew_ns} ns, {load_pf} pF (pJ)"),
        written: rise.values[slew][load] + fall.values[slew][load],
        second: hand * 1e12,
        // the decks differ in solver step, integration method and windows, which moves the sum
        // by a fraction of a percent once the output has settled in both
        bound: 0.03,
    })
}

#[test]
fn internal_energy_against_the_supply_integral() {
    let sample = sample();
    let setting = sample.setting;
    let inverter = cell(&sample.library, INVERTER).unwrap();
    let output = pin(inverter, "Y").unwrap();
    let power = output.subgroups("internal_power").next().unwrap();
    let grid = table(power, "rise_power").unwrap();

    // middle slew and largest load, where C V^2 outweighs the internal energy most
    let (slew, load) = (grid.index_1.len() / 2, grid.index_2.len() - 1);
    let (slew_ns, load_pf) = (grid.index_1[slew], grid.index_2[load]);
    let (rise_time, fall_time) = (setting.ramp(slew_ns, true), setting.ramp(slew_ns, false));

    // each half cycle lasts 20 ns, about twenty time constants of the pull-up into the largest load
    let half = 20e-9;
    let (up, down) = (0.2e-9, 0.2e-9 + half);
    let stop = down + half;
    let vdd = setting.vdd;
    let source = format!("pwl(0 0 {up:e} 0 {:e} {vdd} {down:e} {vdd} {:e} 0)", up + rise_time, down + fall_time);

    // characterise closes Y's rise window after settle_ns + settle_ns_per_pf * load
    let description: toml::Table = toml::from_str(&std::fs::read_to_string(common::root().join(format!("cells/{INVERTER}.toml"))).unwrap()).unwrap();
    let settle = |key: &str| description.get(key).and_then(toml::Value::as_float).unwrap();
    let window_end = down + fall_time + (settle("settle_ns") + settle("settle_ns_per_pf") * load_pf) * 1e-9;

    let analysis = format!(
        ".tran 1p {stop:e} 0 5p\n.meas tran q_cycle integ i(v_vpwr) from=0 to={stop:e}\n.meas tran q_tail integ i(v_vpwr) from={window_end:e} to={stop:e}\n"
    );
    let deck = inverter_deck(sample, "supply energy over one cycle", " method=gear", &source, load_pf, &analysis).unwrap();
    let log = ngspice(&second_dir(sample), "energy", &deck).unwrap();

    let mean_leakage = inverter.number("cell_leakage_power").unwrap();
    let figure = energy_figure(output, slew, load, &log, vdd, stop, mean_leakage).unwrap();
    let load_energy = load_pf * vdd * vdd;
    let tail = -value(&log, "q_tail").unwrap() * vdd * 1e12;
    let restored = Figure {
        what: format!("{} with C V^2 put back", figure.what),
        written: figure.written + load_energy,
        second: figure.second,
        bound: figure.bound,
    };
    println!("{figure}");
    println!("load C V^2 {load_energy:.6e} pJ; supply energy after characterise's rise window closes at {:.4} ns: {tail:.6e} pJ", window_end * 1e9);
    println!("{restored}");

    let mut misses = Vec::new();
    if let Err(error) = figure.check() {
        misses.push(format!("{error:#}"));
    }
    if restored.check().is_ok() || !(restored.difference().abs() > restored.bound) {
        misses.push(format!("{restored}: still agrees"));
    }
    assert!(misses.is_empty(), "{misses:#?}");
}

// pin capacitance

/// Rise and fall capacitance of A against `i / (dV/dt)` over the middle of a slow ramp, in pF.
fn capacitance_figures(pin: &Group, log: &str, slope: f64) -> Result<[Figure; 2]> {
    let (rise, fall) = (pin.number("rise_capacitance")?, pin.number("fall_capacitance")?);
    let mean = pin.number("capacitance")?;
    if !((mean - 0.5 * (rise + fall)).abs() <= 1e-6 * mean.abs()) {
        bail!("capacitance {mean} is not the mean of {rise} and {fall}");
    }

    // a source's current is positive into its + terminal, so charging the pin reads negative
    let by_current = [-value(log, "i_rise")? / slope, value(log, "i_fall")? / slope];

    // the pin's capacitance changes over the swing (the channel forms, and Y couples back most
    // where the inverter switches), so the middle of the ramp reads above the full-swing average
    let bound = 0.2;
    Ok([
        Figure { what: format!("{INVERTER} A rise_capacitance (pF)"), written: rise, second: by_current[0] * 1e12, bound },
        Figure { what: format!("{INVERTER} A fall_capacitance (pF)"), written: fall, second: by_current[1] * 1e12, bound },
    ])
}

#[test]
fn pin_capacitance_against_c_dv_dt() {
    let sample = sample();
    let vdd = sample.setting.vdd;
    let inverter = cell(&sample.library, INVERTER).unwrap();
    let load = table(timing(pin(inverter, "Y").unwrap(), "A", "combinational").unwrap(), "cell_rise").unwrap().index_2[0];

    // 1 ns ramps up and down, the current averaged over 20 to 80 percent of each
    let ramp = 1e-9;
    let (up, down) = (0.5e-9, 3.5e-9);
    let stop = down + ramp + 2e-9;
    let source = format!("pwl(0 0 {up:e} 0 {:e} {vdd} {down:e} {vdd} {:e} 0)", up + ramp, down + ramp);
    let middle = |start: f64| (start + 0.2 * ramp, start + 0.8 * ramp);
    let (rise_from, rise_to) = middle(up);
    let (fall_from, fall_to) = middle(down);
    let analysis = format!(
        ".tran 1p {stop:e} 0 2p\n.meas tran i_rise avg i(v_a) from={rise_from:e} to={rise_to:e}\n.meas tran i_fall avg i(v_a) from={fall_from:e} to={fall_to:e}\n"
    );
    let deck = inverter_deck(sample, "input current of a slow ramp", "", &source, load, &analysis).unwrap();
    let log = ngspice(&second_dir(sample), "capacitance", &deck).unwrap();

    let figures = capacitance_figures(pin(inverter, "A").unwrap(), &log, vdd / ramp).unwrap();
    for figure in &figures {
        println!("{figure}");
    }
    for figure in &figures {
        figure.check().unwrap();
    }
}

// setup and hold

/// Middle of the kit's constraint axes, in ns.
const KIT_MIDDLE_NS: f64 = 0.5;

/// The index of a grid value on a written axis, which may hold points that refinement added.
fn grid_index(axis: &[f64], value: f64) -> Result<usize> {
    axis.iter().position(|&x| (x - value).abs() <= 1e-9 * value.abs()).with_context(|| format!("{value} is not a point of {axis:?}"))
}

/// One trial as our own measures saw it.
#[derive(Debug, Clone, Copy)]
struct Trial {
    offset: f64,
    clock: f64,
    /// Clock to output delay when the level was captured.
    delay: Option<f64>,
    final_volts: f64,
}

/// Captured when the output crosses its threshold towards `rising` after the clock and ends
/// within BAND of the new rail.
fn judge_capture(log: &str, offset: f64, rising: bool, vdd: f64) -> Result<Trial> {
    let clock = value(log, "t_clk")?;
    let final_volts = value(log, "v_end")?;
    let rail = if rising { vdd } else { 0.0 };
    let settled = (final_volts - rail).abs() <= BAND * vdd;
    let delay = match reading(log, "t_q")? {
        Reading::Value(crossing) if crossing > clock && settled => Some(crossing - clock),
        _ => None,
    };
    Ok(Trial { offset, clock, delay, final_volts })
}

fn pushed_out(delay: f64, reference: f64) -> Result<bool> {
    if !(reference > 0.0 && reference.is_finite() && delay.is_finite()) {
        bail!("cannot judge a delay of {delay:e} s against a reference of {reference:e} s");
    }
    Ok(delay > (1.0 + PUSH_OUT) * reference)
}

fn passes(trial: &Trial, reference: f64) -> Result<bool> {
    match trial.delay {
        Some(delay) => Ok(!pushed_out(delay, reference)?),
        None => Ok(false),
    }
}

/// Runs one trial deck through `ngspice -b` with our own measures of the clock and Q.
fn run_trial(sample: &Sample, name: &str, trial: &TrialDeck, offset: f64, q_rises: bool) -> Result<Trial> {
    let setting = &sample.setting;
    let [Check::Capture { output, clock, until, .. }] = trial.checks.as_slice() else {
        bail!("{name}: expected one capture check, found {:?}", trial.checks);
    };
    let (clock, until) = (clock.resolve(offset), until.resolve(offset));
    let body = trial.deck.trim_end().strip_suffix(".end").context("trial deck does not end with .end")?;
    let (edge, threshold) = if q_rises { ("rise", setting.output_rise) } else { ("fall", setting.output_fall) };

    // characterise's step of 10 ps, so that a trial at the boundary replays rather than moving by solver noise
    let deck = format!(
        "{body}.tran 1e-11 {stop:e} 0 1e-11\n.meas tran t_clk when v(clk)={clock_volts} rise=last\n.meas tran t_q when v({output})={q_volts} {edge}=last\n.meas tran v_end find v({output}) at={until:e}\n.end\n",
        stop = trial.stop,
        clock_volts = setting.input_rise * setting.vdd,
        q_volts = threshold * setting.vdd,
    );
    let log = ngspice(&second_dir(sample), name, &deck)?;
    let judged = judge_capture(&log, offset, q_rises, setting.vdd)?;
    if (judged.clock - clock).abs() > 1e-12 {
        bail!("{name}: the clock crosses at {:e} s, but the check puts it at {clock:e} s", judged.clock);
    }
    Ok(judged)
}

#[test]
fn setup_and_hold_replayed_through_ngspice() {
    let sample = sample();
    let data = pin(cell(&sample.library, FLOP).unwrap(), "D").unwrap();
    let mut misses = Vec::new();

    // the middle point of the kit's 3 by 3 grid, which every refined grid keeps, of a rise
    // constraint of setup and a fall constraint of hold
    for (timing_type, kind) in [("setup_rising", ConstraintKind::Rise), ("hold_rising", ConstraintKind::Fall)] {
        let group = timing(data, "CLK", timing_type).unwrap();
        let written = table(group, kind.liberty_name()).unwrap();
        let (row, column) = (grid_index(&written.index_1, KIT_MIDDLE_NS).unwrap(), grid_index(&written.index_2, KIT_MIDDLE_NS).unwrap());
        let (related_ns, constrained_ns) = (written.index_1[row], written.index_2[column]);
        let value_ns = written.values[row][column];

        // 30 percent of a tiny value is lost in the search's resolution of 0.1 ps
        assert!(value_ns.abs() >= 0.01, "{timing_type} {} at the middle point is only {value_ns} ns", kind.liberty_name());

        // setup captures D's new level, hold keeps its old one
        let d_rises = kind == ConstraintKind::Rise;
        let q_rises = if timing_type.starts_with("setup") { d_rises } else { !d_rises };

        let found = value_ns * 1e-9;
        let short = found - 0.3 * found.abs();
        let deck = |offset: f64| sample.prepared.trial_deck(FLOP, "D", timing_type, kind, "", related_ns, Some(constrained_ns), offset).unwrap();
        let long = deck(found).high;
        let label = format!("{timing_type}_{}", kind.liberty_name());
        let reference = run_trial(sample, &format!("{label}_long"), &deck(long), long, q_rises).unwrap();
        let at_found = run_trial(sample, &format!("{label}_found"), &deck(found), found, q_rises).unwrap();
        let at_short = run_trial(sample, &format!("{label}_short"), &deck(short), short, q_rises).unwrap();

        let reference_delay = reference.delay.unwrap_or_else(|| panic!("{label}: the long offset does not capture: {reference:?}"));
        println!("{FLOP} {timing_type} {} at CLK {related_ns} ns, D {constrained_ns} ns: written {value_ns} ns", kind.liberty_name());
        for (what, trial) in [("long", &reference), ("found", &at_found), ("30 percent short", &at_short)] {
            let delay = trial.delay.map(|d| format!("{:.3} ps, {:+.2} percent", d * 1e12, 100.0 * (d / reference_delay - 1.0))).unwrap_or("not captured".into());
            println!("  {what}: offset {:.4} ns, Q {delay}, Q at the end {:.3} V, passes {}", trial.offset * 1e9, trial.final_volts, passes(trial, reference_delay).unwrap());
        }
        if !passes(&at_found, reference_delay).unwrap() {
            misses.push(format!("{label}: the found offset {value_ns} ns fails"));
        }
        if passes(&at_short, reference_delay).unwrap() {
            misses.push(format!("{label}: 30 percent short of {value_ns} ns still passes"));
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
}

// removal

/// CLK at the fastest slew and RESET_B at the slowest of the kit's grid (ns), where the release
/// ramp outlasts the clock's settle window most.
const REMOVAL_POINT: (f64, f64) = (0.01, 1.5);

/// A release after which Q still rises late in the RESET_B ramp.
const LATE_RELEASE: f64 = 650e-12;

const REMOVAL_MISS: &str = "invarro:miss:removal-window";

/// Q left ground when its highest value from the clock crossing to the end of the window passes
/// BAND of the swing.
fn judge_quiet(log: &str, vdd: f64) -> Result<(bool, f64)> {
    let highest = value(log, "q_high")?;
    Ok((highest <= BAND * vdd, highest))
}

/// Runs the removal trial at `offset` through `ngspice -b` and judges Q from the clock crossing
/// to the settle window after the end of the RESET_B ramp, which our own arithmetic places from
/// the start of the clock ramp and the ramp times. Both crossings are measured against it.
fn run_removal(sample: &Sample, name: &str, slews_ns: (f64, f64), settle: f64, trial: &TrialDeck, offset: f64) -> Result<(bool, f64)> {
    let setting = &sample.setting;
    let [Check::Quiet { output, from, .. }] = trial.checks.as_slice() else {
        bail!("{name}: expected one quiet check, found {:?}", trial.checks);
    };
    let (related_ns, constrained_ns) = slews_ns;
    let clock = from.resolve(offset) + setting.input_rise * setting.ramp(related_ns, true);
    let release = clock + offset;
    let until = release + (1.0 - setting.input_rise) * setting.ramp(constrained_ns, true) + settle;

    let body = trial.deck.trim_end().strip_suffix(".end").context("trial deck does not end with .end")?;
    let half = setting.input_rise * setting.vdd;
    let deck = format!(
        "{body}.tran 1e-11 {stop:e} 0 1e-11\n.meas tran t_clk when v(clk)={half} rise=1\n.meas tran t_release when v(reset_b)={half} rise=1\n.meas tran q_high max v({output}) from={clock:e} to={until:e}\n.end\n",
        stop = until + 0.1e-9
    );
    let log = ngspice(&second_dir(sample), name, &deck)?;
    for (what, measured, placed) in [("clock", value(&log, "t_clk")?, clock), ("RESET_B", value(&log, "t_release")?, release)] {
        if (measured - placed).abs() > 1e-12 {
            bail!("{name}: {what} crosses at {measured:e} s, not at {placed:e} s");
        }
    }
    judge_quiet(&log, setting.vdd)
}

// The written removal is the earliest release after the clock edge that leaves Q cleared. A
// release at that value must keep Q at ground until the RESET_B ramp has ended and settled, and
// a release at which Q leaves ground must lie below it.
#[test]
fn removal_replayed_through_ngspice() {
    let sample = sample();
    let flop = cell(&sample.library, FLOP).unwrap();
    let group = timing(pin(flop, "RESET_B").unwrap(), "CLK", "removal_rising").unwrap();
    let written = table(group, "rise_constraint").unwrap();
    let (row, column) = (grid_index(&written.index_1, REMOVAL_POINT.0).unwrap(), grid_index(&written.index_2, REMOVAL_POINT.1).unwrap());
    let (related_ns, constrained_ns) = (written.index_1[row], written.index_2[column]);
    let found = written.values[row][column] * 1e-9;

    // the trials' load is the smallest of Q's grid
    let load_pf = table(timing(pin(flop, "Q").unwrap(), "CLK", "rising_edge").unwrap(), "cell_rise").unwrap().index_2[0];
    let description = invarro::arcs::Description::read(&common::root().join("cells"), FLOP).unwrap();
    let settle = (description.settle_ns + description.settle_ns_per_pf * load_pf) * 1e-9;

    let deck = |offset: f64| sample.prepared.trial_deck(FLOP, "RESET_B", "removal_rising", ConstraintKind::Rise, "", related_ns, Some(constrained_ns), offset).unwrap();
    let (found_quiet, found_high) = run_removal(sample, "removal_found", (related_ns, constrained_ns), settle, &deck(found), found).unwrap();
    let (late_quiet, late_high) = run_removal(sample, "removal_late", (related_ns, constrained_ns), settle, &deck(LATE_RELEASE), LATE_RELEASE).unwrap();
    println!("{FLOP} removal_rising at CLK {related_ns} ns, RESET_B {constrained_ns} ns: written {:.4} ns", found * 1e9);
    println!("  at the written value: Q reaches {found_high:.3} V, quiet {found_quiet}");
    println!("  at {:.4} ns: Q reaches {late_high:.3} V, quiet {late_quiet}", LATE_RELEASE * 1e9);

    let mut misses = Vec::new();
    if !found_quiet {
        misses.push(format!("a release {:.4} ns after the clock, the written removal, lets Q reach {found_high:.3} V", found * 1e9));
    }
    if !late_quiet && found <= LATE_RELEASE {
        misses.push(format!("a release {:.4} ns after the clock lets Q reach {late_high:.3} V, past the written {:.4} ns", LATE_RELEASE * 1e9, found * 1e9));
    }
    common::judge_listed(REMOVAL_MISS, &misses);
}

// parsing and judging

#[cfg(test)]
mod helpers {
    use super::*;

    const LOG: &str = "\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
 .meas tran t_q when v(q)=0.9 rise=last failed!
t_clk               =   2.50000e-09
v_end               =  1.799000e+00
q_cycle             =   -3.30213e-13 from=  0.00000e+00 to=  4.02000e-08
v_vpwr#branch = -1.50613e-12
";

    #[test]
    fn grid_values_are_found_on_a_refined_axis() {
        let axis = [0.01, 0.1325, 0.255, 0.5, 1.0, 1.5];
        assert_eq!(grid_index(&axis, 0.5).unwrap(), 3);
        assert_eq!(grid_index(&axis, 1.5).unwrap(), 5);
        assert_eq!(grid_index(&axis, 0.01).unwrap(), 0);
        assert!(grid_index(&axis, 0.75).is_err());
        assert!(grid_index(&[], 0.5).is_err());
    }

    #[test]
    fn readings_of_a_log() {
        assert_eq!(reading(LOG, "t_clk").unwrap(), Reading::Value(2.5e-9));
        assert_eq!(reading(LOG, "q_cycle").unwrap(), Reading::Value(-3.30213e-13));
        assert_eq!(reading(LOG, "v_vpwr#branch").unwrap(), Reading::Value(-1.50613e-12));
        assert_eq!(reading(LOG, "t_q").unwrap(), Reading::Failed);
        assert!(value(LOG, "t_q").is_err());
    }

    #[test]
    fn a_measure_not_reported_fails() {
        assert!(reading(LOG, "i_rise").is_err());
        assert!(judge_capture(&LOG.replace("t_clk", "t_other"), 0.0, true, 1.8).is_err());
        let cell = library("0.0027");
        assert!(leakage_figure(&cell, "A", "v_a#branch = 0\n", 1.8).is_err());
    }

    #[test]
    fn quiet_just_inside_and_just_past_the_band() {
        assert_eq!(judge_quiet("q_high = 1.79e-01\n", 1.8).unwrap(), (true, 0.179));
        assert_eq!(judge_quiet("q_high = 1.81e-01\n", 1.8).unwrap(), (false, 0.181));
        assert!(judge_quiet("q_other = 1e-3\n", 1.8).is_err());
        assert!(judge_quiet(".meas tran q_high max v(q) failed!\n", 1.8).is_err());
        assert!(judge_quiet("q_high = 0.1x\n", 1.8).is_err());
    }

    #[test]
    fn a_garbled_or_doubled_reading_fails() {
        assert!(reading("t_clk = 2.5e-0x9\n", "t_clk").is_err());
        assert!(reading("t_clk = \n", "t_clk").is_err());
        assert!(reading("t_clk = nan\n", "t_clk").is_err());
        assert!(reading("t_clk = 1e-9\nt_clk = 2e-9\n", "t_clk").is_err());
    }

    fn library(leakage_value: &str) -> Group {
        let text = format!(
            "library (\"x\") {{ cell (\"{INVERTER}\") {{ leakage_power () {{ value : {leakage_value}; when : \"A\"; }} \
             pin (\"A\") {{ capacitance : 0.0025; rise_capacitance : 0.0024; fall_capacitance : 0.0026; }} }} }}"
        );
        let parsed = liberty::parse(&text, "test.lib").unwrap();
        parsed.subgroup("cell", INVERTER).unwrap().clone()
    }

    const OPERATING_POINT: &str = "v_vpwr#branch = -1.5e-12\nv_a#branch = 0\n";

    #[test]
    fn leakage_just_inside_and_just_past_its_bound() {
        // 1.5 pA at 1.8 V is 0.0027 nW
        for (written, agrees) in [("0.0027269", true), ("0.0026731", true), ("0.0027271", false), ("0.0026729", false)] {
            let figure = leakage_figure(&library(written), "A", OPERATING_POINT, 1.8).unwrap();
            assert_eq!(figure.check().is_ok(), agrees, "{figure}");
        }
    }

    #[test]
    fn a_garbled_library_value_fails() {
        assert!(leakage_figure(&library("0.00x27"), "A", OPERATING_POINT, 1.8).is_err());
        assert!(leakage_figure(&library("0.0027"), "!A", OPERATING_POINT, 1.8).is_err());
        assert!(leakage_figure(&library("0.0027"), "A&B", OPERATING_POINT, 1.8).is_err());
        let text = "library (\"x\") { cell (\"c\") { pin (\"Y\") { internal_power () { related_pin : \"A\"; \
             rise_power (\"t\") { index_1 (\"0.1, 0.2\"); index_2 (\"0.01\"); values (\"0.5\", \"0.6x\"); } \
             fall_power (\"t\") { index_1 (\"0.1, 0.2\"); index_2 (\"0.01\"); values (\"0.5\", \"0.6\"); } } } } }";
        let parsed = liberty::parse(text, "test.lib").unwrap();
        let output = parsed.subgroup("cell", "c").unwrap().subgroup("pin", "Y").unwrap();
        let log = "q_cycle = -1e-12\n";
        assert!(energy_figure(output, 0, 0, log, 1.8, 1e-9, 0.0).is_err());
        let short_row = text.replace("values (\"0.5\", \"0.6x\")", "values (\"0.5\")");
        let parsed = liberty::parse(&short_row, "test.lib").unwrap();
        let output = parsed.subgroup("cell", "c").unwrap().subgroup("pin", "Y").unwrap();
        assert!(energy_figure(output, 0, 0, log, 1.8, 1e-9, 0.0).is_err());
        let whole = text.replace("0.6x", "0.6");
        let parsed = liberty::parse(&whole, "test.lib").unwrap();
        let output = parsed.subgroup("cell", "c").unwrap().subgroup("pin", "Y").unwrap();
        let figure = energy_figure(output, 1, 0, log, 1.8, 1e-9, 0.0).unwrap();
        assert!((figure.written - 1.2).abs() < 1e-12 && (figure.second - (1.8 - 0.01 * 3.24)).abs() < 1e-9, "{figure}");
        assert!(energy_figure(output, 1, 0, "q_cycle = -1e-12 from= 0\nq_other = 1\n", 1.8, 1e-9, 0.0).is_ok());
        assert!(energy_figure(output, 1, 0, "q_other = 1\n", 1.8, 1e-9, 0.0).is_err());
    }

    #[test]
    fn capacitance_needs_both_edges_and_a_consistent_mean() {
        let cell = library("0.0027");
        let pin = cell.subgroup("pin", "A").unwrap();
        // 1.8 V over 1 ns: 4.32 uA is 2.4 fF, 4.68 uA is 2.6 fF
        let figures = capacitance_figures(pin, "i_rise = -4.32e-06\ni_fall = 4.68e-06\n", 1.8e9).unwrap();
        assert!(figures.iter().all(|f| f.check().is_ok()));
        // a reversed sign
        let figures = capacitance_figures(pin, "i_rise = 4.32e-06\ni_fall = 4.68e-06\n", 1.8e9).unwrap();
        assert!(figures[0].check().is_err() && figures[1].check().is_ok());
        assert!(capacitance_figures(pin, "i_rise = -4.32e-06\n", 1.8e9).is_err());
        let text = "library (\"x\") { cell (\"c\") { pin (\"A\") { capacitance : 0.003; rise_capacitance : 0.0024; fall_capacitance : 0.0026; } } }";
        let parsed = liberty::parse(text, "test.lib").unwrap();
        let pin = parsed.subgroup("cell", "c").unwrap().subgroup("pin", "A").unwrap();
        assert!(capacitance_figures(pin, "i_rise = -4.32e-06\ni_fall = 4.68e-06\n", 1.8e9).is_err());
    }

    #[test]
    fn figures_just_inside_and_just_past_their_bound_in_both_directions() {
        let figure = |written: f64| Figure { what: "x".into(), written, second: 1.0, bound: 0.03 };
        assert!(figure(1.0299).check().is_ok());
        assert!(figure(0.9701).check().is_ok());
        assert!(figure(1.0301).check().is_err());
        assert!(figure(0.9699).check().is_err());
        assert!(figure(f64::NAN).check().is_err());
        assert!(Figure { what: "x".into(), written: 0.0, second: 0.0, bound: 0.03 }.check().is_err());
    }

    #[test]
    fn push_out_just_past_its_limit() {
        let reference = 300e-12;
        assert!(!pushed_out(reference * (1.0 + PUSH_OUT) * (1.0 - 1e-9), reference).unwrap());
        assert!(pushed_out(reference * (1.0 + PUSH_OUT) * (1.0 + 1e-9), reference).unwrap());
        assert!(!pushed_out(0.5 * reference, reference).unwrap());
        assert!(pushed_out(reference, 0.0).is_err());
        assert!(pushed_out(f64::NAN, reference).is_err());
    }

    #[test]
    fn capture_needs_the_crossing_after_the_clock_and_the_new_rail_at_the_end() {
        let log = |q: &str, end: f64| format!("t_clk = 2.5e-09\n{q}\nv_end = {end}\n");
        let captured = judge_capture(&log("t_q = 2.8e-09", 1.79), 0.0, true, 1.8).unwrap();
        assert!((captured.delay.unwrap() - 0.3e-9).abs() < 1e-15);
        assert!(judge_capture(&log("t_q = 2.4e-09", 1.79), 0.0, true, 1.8).unwrap().delay.is_none());
        assert!(judge_capture(&log("t_q = 2.8e-09", 1.61), 0.0, true, 1.8).unwrap().delay.is_none());
        assert!(judge_capture(&log("t_q = 2.8e-09", 1.63), 0.0, true, 1.8).unwrap().delay.is_some());
        assert!(judge_capture(&log("t_q = 2.8e-09", 0.17), 0.0, false, 1.8).unwrap().delay.is_some());
        assert!(judge_capture(&log(" .meas tran t_q when v(q)=0.9 rise=last failed!", 1.79), 0.0, true, 1.8).unwrap().delay.is_none());
        assert!(judge_capture(&log("", 1.79), 0.0, true, 1.8).is_err());
        let trial = judge_capture(&log("t_q = 2.8e-09", 1.79), 0.0, true, 1.8).unwrap();
        assert!(passes(&trial, 0.28e-9).unwrap() && !passes(&trial, 0.27e-9).unwrap());
    }

    #[test]
    fn ports_tie_supplies_and_wells() {
        let netlist = "* x\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n";
        assert_eq!(ports(netlist, INVERTER).unwrap(), "a vgnd vgnd vpwr vpwr y");
        assert!(ports(netlist, "sky130_fd_sc_hd__nokit_1").is_err());
    }
}
