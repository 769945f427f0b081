use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::io::IsTerminal;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::arcs::constraint::{self as constraints, ConstraintSpec, SearchSetting};
use crate::arcs::refine::{Grid, Interval, misses, slowest};
use crate::arcs::stimulus::{self, LeakageState, Stimulus, Target, TimingSpec};
use crate::jobs::search::SearchResult;
use crate::measure::constraint::{BAND, largest};
use crate::arcs::{CellList, Description};
use crate::deck::Template;
use crate::jobs::cache::{Cache, KeyContext, key};
use crate::jobs::pool::{self, Pool};
use crate::jobs::{Job, JobResult, Point};
use crate::kit::grids::KitCell;
use crate::kit::header::{Header, read_kit_liberty};
use crate::kit::models::{ModelSection, contents_digest, loaded_files};
use crate::kit::extract::{extract, signoff_netlist};
use crate::kit::netlist::{NetlistChoice, Subckt, own_subckt, subckt};
use crate::liberty::model::{
    Cell, ConstraintKind, Direction, Ff, InternalPower, Leakage, Library, PgPin, Pin, Table, TableKind, TemplateTable, Timing,
};
use crate::measure::{Edge, Thresholds};

/// Points of one deck sent to a worker at once.
const POINTS_PER_JOB: usize = 12;

/// Largest step of every transient, tied to the smallest slew of the kit's grids (10 ps).
const MAX_STEP: f64 = 10e-12;

/// Solver settings of one deck: `reltol` and `trtol` go into its `.options` line, and the largest
/// step into the `tran` of each point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tolerances {
    pub reltol: f64,
    pub trtol: f64,
    pub max_step: f64,
    /// gmin in siemens, when not ngspice's default.
    pub gmin: Option<f64>,
    /// Gear integration in place of the trapezoidal rule.
    pub gear: bool,
}

impl Tolerances {
    /// The settings of the nominal decks.
    pub const NOMINAL: Tolerances = Tolerances { reltol: 1e-4, trtol: 1.0, max_step: MAX_STEP, gmin: None, gear: false };

    /// Leakage decks. The default gmin of 1e-12 S puts 1.8 pA across every junction, more than
    /// inv_1 leaks in either state, and the trapezoidal rule rings the supply current by about
    /// 0.1 uA long after the last edge, so these decks take gmin 1e-15 S and Gear integration.
    pub const LEAKAGE: Tolerances = Tolerances { gmin: Some(1e-15), gear: true, ..Tolerances::NOMINAL };

    fn options(&self) -> String {
        let mut text = String::new();
        if let Some(gmin) = self.gmin {
            text.push_str(&format!(" gmin={gmin:e}"));
        }
        if self.gear {
            text.push_str(" method=gear");
        }
        text
    }
}

pub struct Options {
    pub cell_list: PathBuf,
    pub root: PathBuf,
    pub pdk_root: PathBuf,
    pub exe: PathBuf,
    pub jobs: usize,
    pub cache: PathBuf,
}

#[derive(Debug)]
pub struct Outcome {
    pub library: PathBuf,
    pub report: PathBuf,
    pub left_out: Vec<(String, String)>,
    pub transients: usize,
    pub simulated_jobs: usize,
    pub cached_jobs: usize,
}

pub struct KitPaths {
    pub liberty: PathBuf,
    pub netlist: PathBuf,
    pub lef: PathBuf,
    pub models: PathBuf,
}

impl KitPaths {
    pub fn new(pdk_root: &Path, corner: &str) -> KitPaths {
        let library = pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd");
        KitPaths {
            liberty: library.join(format!("lib/sky130_fd_sc_hd__{corner}.lib")),
            netlist: library.join("spice/sky130_fd_sc_hd.spice"),
            lef: library.join("lef/sky130_fd_sc_hd.lef"),
            models: pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        }
    }
}

fn bits(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

struct CellRun {
    description: Description,
    subckt: Subckt,
    area: f64,
    timings: Vec<TimingSpec>,
    outputs: Vec<String>,
    grid: Grid,
    timing_deck: String,
    capacitance_decks: Vec<(String, String, Stimulus)>,
    capacitance_load: f64,
    /// Constraint tables with the kit's template and grid, their searches and results.
    constraints: Vec<(ConstraintSpec, KitGrid)>,
    constraint_deck: String,
    found: BTreeMap<(usize, usize, usize), SearchResult>,
    /// Output power tables: timing index, output edge and the kit's grid.
    output_power: Vec<(usize, Edge, KitGrid)>,
    /// Input power: pin, its kit grids for rise and fall, and the energies found at each slew.
    input_power: Vec<(String, KitGrid, KitGrid)>,
    input_energy: BTreeMap<String, JobResult>,
    leakage_states: Vec<LeakageState>,
    leakage_deck: String,
    leakage: Vec<f64>,
    saves: Vec<String>,
    values: HashMap<(u64, u64), Vec<Vec<f64>>>,
    checked: BTreeSet<(u64, u64, u64, u64)>,
    capacitance: BTreeMap<String, [f64; 2]>,
    misses_left: Vec<String>,
    rounds: usize,
    transients: usize,
    failure: Option<String>,
    done: bool,
}

struct Setting {
    header: Header,
    thresholds: Thresholds,
    vdd: f64,
}

impl Setting {
    fn stimulus(&self, cell: &CellRun, slew: f64, load: f64) -> Stimulus {
        stimulus::timing_stimulus(&cell.description, &self.thresholds, slew, load, true)
    }

    /// The same transient without energy windows, for sample decks, which write no power.
    fn sample_stimulus(&self, cell: &CellRun, slew: f64, load: f64) -> Stimulus {
        stimulus::timing_stimulus(&cell.description, &self.thresholds, slew, load, false)
    }
}

fn port_nodes(subckt: &Subckt, description: &Description) -> Result<String> {
    let mut nodes = Vec::new();
    for port in &subckt.ports {
        let node = match port.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "vgnd".to_string(),
            pin => {
                description.pin(pin).with_context(|| format!("port {pin} of {}", subckt.name))?;
                stimulus::node(pin)
            }
        };
        nodes.push(node);
    }
    for pin in &description.pins {
        if !subckt.ports.contains(&pin.name) {
            bail!("pin {} of the description is no port of {}", pin.name, subckt.name);
        }
    }
    Ok(nodes.join(" "))
}

fn render_deck(
    template: &Template,
    purpose: &str,
    models: &str,
    cell: &Description,
    subckt: &Subckt,
    header: &Header,
    stimulus: &Stimulus,
    outputs: &[String],
    load_pf: f64,
    saves: &[String],
    tolerances: &Tolerances,
) -> Result<String> {
    let vdd = header.operating_conditions.voltage;
    let loads: Vec<String> = outputs.iter().map(|o| format!("{} {} 0 {:e}", stimulus::load_name(o), stimulus::node(o), load_pf * 1e-12)).collect();
    template.render(&[
        ("cell", cell.name.clone()),
        ("purpose", purpose.to_string()),
        ("models", models.to_string()),
        ("subckt", subckt.text.clone()),
        ("temp", format!("{}", header.operating_conditions.temperature)),
        ("vdd", format!("{vdd}")),
        ("sources", stimulus::source_lines(stimulus, vdd)?),
        ("ports", port_nodes(subckt, cell)?),
        ("loads", loads.join("\n")),
        ("saves", saves.join(" ")),
        ("reltol", format!("{:e}", tolerances.reltol)),
        ("trtol", format!("{}", tolerances.trtol)),
        ("options", tolerances.options()),
    ])
}

/// Template and index of a kit table that we fill with our own values.
#[derive(Debug, Clone, PartialEq)]
struct KitGrid {
    template: String,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
}

fn kit_table(kit: &KitCell, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Result<KitGrid> {
    let table = kit
        .find(pin, related_pin, timing_type, kind)
        .with_context(|| format!("the kit has no {kind} table of {pin} related to `{related_pin}` ({timing_type}) in {}", kit.name))?;
    Ok(KitGrid { template: table.template.clone(), index_1: table.index_1.clone(), index_2: table.index_2.clone() })
}

/// The grid value that a kit index value names: the kit writes the same slews and loads with
/// other roundings in its power tables (0.0230505800 and 0.0230506000).
fn on_grid(axis: &[f64], value: f64) -> Result<f64> {
    axis.iter()
        .copied()
        .find(|&x| (x - value).abs() <= 1e-4 * value.abs().max(1e-9))
        .with_context(|| format!("{value} is not a point of the grid {axis:?}"))
}

fn kit_grid(kit: &KitCell, spec: &TimingSpec) -> Result<Grid> {
    let table = kit
        .find(&spec.pin, &spec.related_pin, spec.kit_type(), spec.kinds[0].liberty_name())
        .with_context(|| {
            format!("the kit has no {} table for {} to {} ({})", spec.kinds[0].liberty_name(), spec.related_pin, spec.pin, spec.kit_type())
        })?;
    Ok(Grid { slews: table.index_1.clone(), loads: table.index_2.clone() })
}

fn progress(done: usize, planned: usize, terminal: bool, last_tenth: &mut usize) {
    if terminal {
        eprint!("\rtransients {done}/{planned}");
        if done == planned {
            eprintln!();
        }
    } else {
        let tenth = if planned == 0 { 10 } else { done * 10 / planned };
        if tenth > *last_tenth || done == planned {
            *last_tenth = tenth;
            eprintln!("transients {done}/{planned}");
        }
    }
}

struct Prepared {
    list: CellList,
    setting: Setting,
    cells: Vec<CellRun>,
    template: Template,
    models: ModelSection,
}

fn prepare(options: &Options) -> Result<Prepared> {
    let list = CellList::read(&options.cell_list)?;
    let list_dir = options.cell_list.parent().unwrap_or(Path::new("."));
    let paths = KitPaths::new(&options.pdk_root, &list.corner);
    let names: Vec<&str> = list.cells.iter().map(String::as_str).collect();
    let description_dirs: Vec<PathBuf> = list.descriptions.iter().map(|d| list_dir.join(d)).collect();

    // kit files and descriptions
    let (header, kit_cells) = read_kit_liberty(&paths.liberty, &names)?;
    if header.time_unit != "1ns" || header.capacitive_load_unit != (1.0, "pf".to_string()) {
        bail!("{} uses {} and {:?}; only 1ns and 1 pf are handled", paths.liberty.display(), header.time_unit, header.capacitive_load_unit);
    }
    let netlist_text = std::fs::read_to_string(&paths.netlist).with_context(|| format!("cannot read {}", paths.netlist.display()))?;
    let lef_text = std::fs::read_to_string(&paths.lef).with_context(|| format!("cannot read {}", paths.lef.display()))?;
    let models = ModelSection::read(&paths.models, &list.models)?;
    let template = Template::read(&options.root.join("decks"), "cell.sp")?;

    // the netlist that signoff simulates must be the one characterised
    let signoff = Path::new(&list.signoff);
    for name in &names {
        let simulated = signoff_netlist(signoff, &options.root, name)?;
        if simulated != list.netlist {
            bail!(
                "{} characterises {} but {} simulates {} for {name}, and both must use the same netlist",
                options.cell_list.display(),
                list.netlist.describe(),
                signoff.display(),
                simulated.describe()
            );
        }
    }
    let out_dir = options.root.join(&list.out);
    let extracted_dir = out_dir.join("extracted");
    if list.netlist == NetlistChoice::Extracted {
        extract(signoff, &names, &extracted_dir, &out_dir.join("extract"), &options.root, &options.pdk_root)?;
    }
    let context = Setting { header: header.clone(), thresholds: Thresholds::from_header(&header), vdd: header.operating_conditions.voltage };

    let mut cells = Vec::new();
    for (name, kit) in names.iter().zip(&kit_cells) {
        let description = Description::find(&description_dirs, name)?;
        let kit_subckt = subckt(&netlist_text, &paths.netlist.display().to_string(), name)?;
        let subckt = match list.netlist.file(&extracted_dir, name) {
            Some(file) => own_subckt(&options.root.join(file), &kit_subckt, &list.netlist)?,
            None => kit_subckt,
        };
        let (width, height) = crate::kit::lef::cell_size(&lef_text, name)?;
        let timings = stimulus::timings(&description);
        let grid = kit_grid(kit, &timings[0])?;
        for spec in &timings[1..] {
            if kit_grid(kit, spec)? != grid {
                bail!("{name}: the kit's grids of {} and {} differ, and one transient measures both", timings[0].related_pin, spec.related_pin);
            }
        }
        let outputs: Vec<String> = description.pins.iter().filter(|p| p.direction == "output").map(|p| p.name.clone()).collect();
        let inputs: Vec<String> = description.inputs().map(|p| stimulus::node(&p.name)).collect();
        let mut saves = inputs.clone();
        saves.extend(outputs.iter().map(|o| stimulus::node(o)));
        let mut supply_saves = saves.clone();
        supply_saves.push(stimulus::SUPPLY_CURRENT.to_string());

        let mut cell = CellRun {
            description,
            subckt,
            area: width * height,
            timings,
            outputs,
            grid,
            timing_deck: String::new(),
            capacitance_decks: Vec::new(),
            capacitance_load: 0.0,
            constraints: Vec::new(),
            constraint_deck: String::new(),
            found: BTreeMap::new(),
            output_power: Vec::new(),
            input_power: Vec::new(),
            input_energy: BTreeMap::new(),
            leakage_states: Vec::new(),
            leakage_deck: String::new(),
            leakage: Vec::new(),
            saves: Vec::new(),
            values: HashMap::new(),
            checked: BTreeSet::new(),
            capacitance: BTreeMap::new(),
            misses_left: Vec::new(),
            rounds: 0,
            transients: 0,
            failure: None,
            done: false,
        };
        let first = context.stimulus(&cell, cell.grid.slews[0], cell.grid.loads[0]);
        cell.capacitance_load = cell.grid.loads[0];
        cell.timing_deck = render_deck(&template, "timing", &models.text(), &cell.description, &cell.subckt, &header, &first, &cell.outputs, cell.grid.loads[0], &supply_saves, &Tolerances::NOMINAL)?;
        cell.saves = supply_saves.clone();
        for pin in cell.description.capacitances.clone() {
            let stimulus = stimulus::capacitance_stimulus(&cell.description, &context.thresholds, &pin, cell.description.capacitance_slew_ns, cell.capacitance_load);
            let mut pin_saves = supply_saves.clone();
            pin_saves.push(format!("{}#branch", stimulus::source_name(&pin.pin)));
            let deck = render_deck(&template, &format!("capacitance {}", pin.pin), &models.text(), &cell.description, &cell.subckt, &header, &stimulus, &cell.outputs, cell.capacitance_load, &pin_saves, &Tolerances::NOMINAL)?;
            cell.capacitance_decks.push((pin.pin.clone(), deck, stimulus));
            if pin.power {
                let rise = kit_table(kit, &pin.pin, "", "combinational", "rise_power")?;
                let fall = kit_table(kit, &pin.pin, "", "combinational", "fall_power")?;
                if rise.index_1 != fall.index_1 {
                    bail!("{name}: the kit's rise and fall power tables of {} have different slews", pin.pin);
                }
                cell.input_power.push((pin.pin.clone(), rise, fall));
            }
        }

        // output power on the kit's grid, which the timing grid holds
        for (index, spec) in cell.timings.iter().enumerate() {
            for (edge, kind) in [(Edge::Rise, "rise_power"), (Edge::Fall, "fall_power")] {
                let delay = if edge == Edge::Rise { TableKind::CellRise } else { TableKind::CellFall };
                if !spec.kinds.contains(&delay) {
                    continue;
                }
                let grid = kit_table(kit, &spec.pin, &spec.related_pin, "combinational", kind)?;
                for &slew in &grid.index_1 {
                    on_grid(&cell.grid.slews, slew)?;
                }
                for &load in &grid.index_2 {
                    on_grid(&cell.grid.loads, load)?;
                }
                cell.output_power.push((index, edge, grid));
            }
        }

        // constraints on the kit's grids, on one deck at the smallest load
        for spec in constraints::constraints(&cell.description) {
            let grid = kit_table(kit, &spec.pin, &spec.related_pin, &spec.timing_type, spec.kind.liberty_name())?;
            if spec.two_dimensional() == grid.index_2.is_empty() {
                bail!("{name}: the kit's {} table has {} index", spec.label(), if grid.index_2.is_empty() { "one" } else { "two" });
            }
            cell.constraints.push((spec, grid));
        }
        if !cell.constraints.is_empty() {
            let idle = Stimulus { sources: cell.description.inputs().map(|p| (p.name.clone(), stimulus::Source::at(false))).collect(), stop: 0.0, measures: Vec::new() };
            cell.constraint_deck = render_deck(&template, "constraints", &models.text(), &cell.description, &cell.subckt, &header, &idle, &cell.outputs, cell.grid.loads[0], &saves, &Tolerances::NOMINAL)?;
        }

        // leakage states on one deck with its own solver settings
        cell.leakage_states = stimulus::leakage_states(&cell.description);
        // every node, for the operating point after each state
        let leakage_saves = vec!["all".to_string()];
        let first = stimulus::leakage_stimulus(&cell.description, &context.thresholds, &cell.leakage_states[0], cell.grid.loads[0]);
        cell.leakage_deck = render_deck(&template, "leakage", &models.text(), &cell.description, &cell.subckt, &header, &first, &cell.outputs, cell.grid.loads[0], &leakage_saves, &Tolerances::LEAKAGE)?;
        cells.push(cell);
    }
    Ok(Prepared { list, setting: context, cells, template, models })
}

pub fn run(options: &Options) -> Result<Outcome> {
    let Prepared { list, setting: context, mut cells, .. } = prepare(options)?;
    let header = context.header.clone();

    // simulator and cache
    let mut files = BTreeSet::new();
    for cell in &cells {
        let decks = [&cell.timing_deck, &cell.leakage_deck].into_iter().chain(cell.capacitance_decks.iter().map(|(_, deck, _)| deck));
        for deck in decks.chain((!cell.constraint_deck.is_empty()).then_some(&cell.constraint_deck)) {
            files.extend(loaded_files(deck)?);
        }
    }
    let files: Vec<PathBuf> = files.into_iter().collect();
    let pool = Pool { exe: options.exe.clone(), run_dir: options.root.join("build/run"), workers: options.jobs.max(1) };
    let key_context = KeyContext { ngspice_version: pool.ngspice_version()?, files_digest: contents_digest(&files)? };
    let cache = Cache::new(&options.cache)?;

    let mut planned = 0usize;
    let mut simulated_jobs = 0usize;
    let mut cached_jobs = 0usize;
    let terminal = std::io::stderr().is_terminal();
    let mut round = 0usize;
    loop {
        // jobs of this round
        let mut jobs: Vec<(usize, Job, Purpose)> = Vec::new();
        for (index, cell) in cells.iter_mut().enumerate() {
            if cell.done || cell.failure.is_some() {
                continue;
            }
            let mut wanted: Vec<(f64, f64)> = cell.grid.points();
            for interval in cell.grid.intervals() {
                let (s0, s1, l0, l1) = cell.grid.corners(interval);
                if !cell.checked.contains(&(s0.to_bits(), s1.to_bits(), l0.to_bits(), l1.to_bits())) {
                    wanted.push(cell.grid.center(interval));
                }
            }
            let mut seen = BTreeSet::new();
            wanted.retain(|&(s, l)| !cell.values.contains_key(&bits(s, l)) && seen.insert(bits(s, l)));
            cell.transients += wanted.len();
            for (chunk_index, chunk) in wanted.chunks(POINTS_PER_JOB).enumerate() {
                let points = chunk
                    .iter()
                    .map(|&(slew, load)| {
                        let stimulus = context.stimulus(cell, slew, load);
                        stimulus::point(&stimulus, &cell.outputs, load, context.vdd, MAX_STEP)
                    })
                    .collect::<Result<Vec<_>>>()?;
                let id = format!("{}/timing/round{round}/{chunk_index}", cell.description.name);
                jobs.push((index, Job { id, deck: cell.timing_deck.clone(), seed: None, points, searches: Vec::new() }, Purpose::Timing(chunk.to_vec())));
            }
            if round == 0 {
                let name = cell.description.name.clone();
                for (pin, deck, stimulus) in &cell.capacitance_decks {
                    let point = stimulus::point(stimulus, &cell.outputs, cell.capacitance_load, context.vdd, MAX_STEP)?;
                    let id = format!("{name}/capacitance/{pin}");
                    jobs.push((index, Job { id, deck: deck.clone(), seed: None, points: vec![point], searches: Vec::new() }, Purpose::Capacitance(pin.clone())));
                    cell.transients += 1;

                    // internal power of the pin at the kit's slews, on the same deck
                    let Some((_, grid, _)) = cell.input_power.iter().find(|(p, _, _)| p == pin) else { continue };
                    let description = cell.description.capacitances.iter().find(|c| &c.pin == pin).context("capacitance entry")?;
                    let points = grid
                        .index_1
                        .iter()
                        .map(|&slew| {
                            let stimulus = stimulus::capacitance_stimulus(&cell.description, &context.thresholds, description, slew, cell.capacitance_load);
                            stimulus::point(&stimulus, &cell.outputs, cell.capacitance_load, context.vdd, MAX_STEP)
                        })
                        .collect::<Result<Vec<_>>>()?;
                    cell.transients += points.len();
                    let id = format!("{name}/input power/{pin}");
                    jobs.push((index, Job { id, deck: deck.clone(), seed: None, points, searches: Vec::new() }, Purpose::InputPower(pin.clone())));
                }

                // leakage, one job a state, since each ends in an operating point of its own circuit
                cell.leakage = vec![f64::NAN; cell.leakage_states.len()];
                for (number, state) in cell.leakage_states.iter().enumerate() {
                    let stimulus = stimulus::leakage_stimulus(&cell.description, &context.thresholds, state, cell.grid.loads[0]);
                    let point = stimulus::point(&stimulus, &cell.outputs, cell.grid.loads[0], context.vdd, MAX_STEP)?;
                    cell.transients += 1;
                    let id = format!("{name}/leakage/{}", state.when);
                    jobs.push((index, Job { id, deck: cell.leakage_deck.clone(), seed: None, points: vec![point], searches: Vec::new() }, Purpose::Leakage(number)));
                }

                // constraint searches, one job a row of a table
                let load = cell.grid.loads[0];
                let setting = SearchSetting { thresholds: context.thresholds, vdd: context.vdd, load_pf: load, max_step: MAX_STEP, halvings: list.halvings };
                let settle = (cell.description.settle_ns + cell.description.settle_ns_per_pf * load) * 1e-9;
                for (number, (spec, grid)) in cell.constraints.iter().enumerate() {
                    for (i, &related) in grid.index_1.iter().enumerate() {
                        let columns: Vec<Option<f64>> = if grid.index_2.is_empty() { vec![None] } else { grid.index_2.iter().map(|&c| Some(c)).collect() };
                        let searches = columns
                            .iter()
                            .map(|&constrained| constraints::search(&cell.description, spec, related, constrained, settle, &setting))
                            .collect::<Result<Vec<_>>>()?;
                        let job = Job { id: format!("{name}/{}/{i}", spec.label()), deck: cell.constraint_deck.clone(), seed: None, points: Vec::new(), searches };
                        cell.transients += job.planned();
                        jobs.push((index, job, Purpose::Constraint(number, i)));
                    }
                }
            }
        }
        if jobs.is_empty() {
            break;
        }
        let count: usize = jobs.iter().map(|(_, job, _)| job.planned()).sum();
        if planned + count > list.budget {
            bail!(
                "round {round} needs {count} transients after {planned} planned, past the budget of {} in {}; nothing more was simulated and no library is written",
                list.budget,
                options.cell_list.display()
            );
        }
        planned += count;

        // cache first, then the workers
        let keys: Vec<String> = jobs.iter().map(|(_, job, _)| key(job, &key_context)).collect();
        let mut outcomes: Vec<Option<pool::Outcome>> = jobs.iter().zip(&keys).map(|((_, job, _), k)| cache.get(k, job).map(Ok)).collect();
        let missing: Vec<usize> = (0..jobs.len()).filter(|&i| outcomes[i].is_none()).collect();
        cached_jobs += jobs.len() - missing.len();
        simulated_jobs += missing.len();
        let missing_points: usize = missing.iter().map(|&i| jobs[i].1.planned()).sum();
        let mut done = planned - missing_points;
        let mut last_tenth = 0;
        progress(done, planned, terminal, &mut last_tenth);
        let fresh = pool.run(missing.iter().map(|&i| jobs[i].1.clone()).collect(), &mut |points| {
            done += points;
            progress(done, planned, terminal, &mut last_tenth);
        });
        for (&i, outcome) in missing.iter().zip(fresh) {
            if let Ok(result) = &outcome {
                cache.put(&keys[i], &jobs[i].1, result)?;
            }
            outcomes[i] = Some(outcome);
        }

        // results back to their cells
        let mut crashes = Vec::new();
        for ((index, job, purpose), outcome) in jobs.iter().zip(outcomes) {
            let cell = &mut cells[*index];
            match (outcome.expect("every job has an outcome"), purpose) {
                (Err(failure), _) if failure.crashed => crashes.push(format!("{}: {}", job.id, failure.message)),
                (Err(failure), _) => {
                    cell.failure.get_or_insert(format!("{}: {}", job.id, failure.message));
                }
                (Ok(result), Purpose::Capacitance(pin)) => {
                    if let Err(error) = store_capacitance(cell, pin, &result, context.vdd) {
                        cell.failure.get_or_insert(format!("{}: {error:#}", job.id));
                    }
                }
                (Ok(result), Purpose::InputPower(pin)) => {
                    cell.input_energy.insert(pin.clone(), result);
                }
                (Ok(result), Purpose::Leakage(number)) => {
                    if let Err(error) = store_leakage(cell, *number, &result, &context) {
                        cell.failure.get_or_insert(format!("{}: {error:#}", job.id));
                    }
                }
                (Ok(result), Purpose::Constraint(number, row)) => {
                    for (column, found) in result.searches.into_iter().enumerate() {
                        if let Some(reason) = &found.failure {
                            let (spec, grid) = &cell.constraints[*number];
                            let at = grid.index_2.get(column).map(|c| format!(", {c} ns")).unwrap_or_default();
                            cell.failure.get_or_insert(format!("{} at ({} ns{at}): {reason}", spec.label(), grid.index_1[*row]));
                        }
                        cell.found.insert((*number, *row, column), found);
                    }
                }
                (Ok(result), Purpose::Timing(points)) => {
                    for (&(slew, load), values) in points.iter().zip(result.points) {
                        cell.values.insert(bits(slew, load), values);
                    }
                }
            }
        }

        if !crashes.is_empty() {
            bail!("{} job(s) crashed their worker, so no library is written:\n{}", crashes.len(), crashes.join("\n"));
        }

        // midpoint checks and refinement
        for cell in cells.iter_mut() {
            if cell.done || cell.failure.is_some() {
                continue;
            }
            cell.rounds = round + 1;
            match check_intervals(cell, &context) {
                Err(error) => {
                    cell.failure = Some(format!("{error:#}"));
                }
                Ok(marks) if marks.is_empty() => cell.done = true,
                Ok(marks) if round >= list.refine_rounds => {
                    cell.misses_left = marks.iter().map(|m| describe_interval(&cell.grid, m)).collect();
                    cell.done = true;
                }
                Ok(marks) => {
                    let intervals: Vec<Interval> = marks.iter().map(|m| m.0).collect();
                    cell.grid = cell.grid.split(&intervals);
                }
            }
        }
        round += 1;
    }
    // tables and library
    let mut written = Vec::new();
    let mut left_out = Vec::new();
    let mut states = Vec::new();
    for cell in &cells {
        let built = match &cell.failure {
            Some(reason) => Err(anyhow::anyhow!("{reason}")),
            None => build_cell(cell, &context),
        };
        match built {
            Ok((liberty_cell, winners)) => {
                for ((table, state), count) in winners {
                    states.push(format!("{} {table}: {state} slowest at {count} points", liberty_cell.name));
                }
                written.push(liberty_cell);
            }
            Err(error) => left_out.push((cell.description.name.clone(), format!("{error:#}"))),
        }
    }
    let mut comments = vec![
        format!("Generated by invarro characterise {} from ngspice runs on {}.", options.cell_list.display(), list.netlist.describe()),
        format!("Corner {} with the {} section of the combined models.", list.corner, list.models),
    ];
    for (name, reason) in &left_out {
        comments.push(format!("Left out: {name}: {}", reason.lines().next().unwrap_or("")));
    }
    let library = Library { name: list.library.clone(), header: header.clone(), cells: written, comments };
    let out_dir = options.root.join(&list.out);
    std::fs::create_dir_all(&out_dir)?;
    let library_path = out_dir.join(format!("{}.lib", list.library));
    let report_path = out_dir.join(format!("{}.report.txt", list.library));
    crate::liberty::writer::check(&library)?;
    std::fs::write(&library_path, crate::liberty::writer::write(&library))?;
    let judged = format!(
        "netlist: {}, judged by {} against {}",
        list.netlist.describe(),
        list.signoff,
        list.netlist.reference_limit()
    );
    std::fs::write(&report_path, report(&judged, &cells, &left_out, &states, planned, simulated_jobs, cached_jobs))?;
    Ok(Outcome { library: library_path, report: report_path, left_out, transients: planned, simulated_jobs, cached_jobs })
}

/// What a job's results are for.
enum Purpose {
    /// Timing points of the cell's grid.
    Timing(Vec<(f64, f64)>),
    Capacitance(String),
    /// One pin's internal energy at each slew of its kit table.
    InputPower(String),
    /// One leakage state, by its number.
    Leakage(usize),
    /// Constraint table and row of the job's searches.
    Constraint(usize, usize),
}

type Mark = (Interval, String);

fn describe_interval(grid: &Grid, mark: &Mark) -> String {
    let (s0, s1, l0, l1) = grid.corners(mark.0);
    format!("slew {s0}..{s1} ns, load {l0}..{l1} pF: {}", mark.1)
}

/// Intervals whose centre misses interpolation on any table of the cell.
fn check_intervals(cell: &mut CellRun, context: &Setting) -> Result<Vec<Mark>> {
    let mut marks = Vec::new();
    'interval: for interval in cell.grid.intervals() {
        let (s0, s1, l0, l1) = cell.grid.corners(interval);
        let id = (s0.to_bits(), s1.to_bits(), l0.to_bits(), l1.to_bits());
        if !cell.checked.insert(id) {
            continue;
        }
        let (sc, lc) = cell.grid.center(interval);
        let stimulus = context.stimulus(cell, sc, lc);
        for (position, (_, target)) in stimulus.measures.iter().enumerate() {
            let Target::Timing { timing, delay, transition, .. } = target else { continue };
            for (slot, kind) in [(0, *delay), (1, *transition)] {
                let value = |s: f64, l: f64| -> Result<f64> {
                    let values = cell.values.get(&bits(s, l)).context("a grid point was not simulated")?;
                    Ok(values[position][slot] * 1e9)
                };
                let corners = [value(s0, l0)?, value(s0, l1)?, value(s1, l0)?, value(s1, l1)?];
                let center = value(sc, lc)?;
                if misses(corners, center) {
                    let spec = &cell.timings[*timing];
                    let mean = corners.iter().sum::<f64>() / 4.0;
                    let what = format!("{} to {} {}: {mean:.5} ns interpolated, {center:.5} ns simulated", spec.related_pin, spec.pin, kind.liberty_name());
                    marks.push((interval, what));
                    continue 'interval;
                }
            }
        }
    }
    Ok(marks)
}

fn store_capacitance(cell: &mut CellRun, pin: &str, result: &JobResult, vdd: f64) -> Result<()> {
    let (_, _, stimulus) = cell.capacitance_decks.iter().find(|(p, _, _)| p == pin).context("capacitance deck")?;
    let mut pair = [0.0; 2];
    for ((_, target), values) in stimulus.measures.iter().zip(&result.points[0]) {
        let Target::Capacitance { edge } = *target else { continue };

        // ngspice counts a source's current positive into its + terminal, so charging the pin reads negative
        let (slot, charge) = match edge {
            Edge::Rise => (0, -values[0]),
            Edge::Fall => (1, values[0]),
        };
        let farads = charge / vdd;
        if !(farads > 0.0) {
            bail!("pin {pin}: charge over swing gives {farads:e} F");
        }
        pair[slot] = farads * 1e12;
    }
    cell.capacitance.insert(pin.to_string(), pair);
    Ok(())
}

/// Supply energy of a window less the cell's leakage over it, in joules. ngspice counts a
/// source's current positive into its + terminal, so a delivering supply reads negative.
fn supply_energy(charge: f64, window: (f64, f64), vdd: f64, leakage_watts: f64) -> f64 {
    -charge * vdd - leakage_watts * (window.1 - window.0)
}

fn window(measure: &crate::jobs::Measure) -> Result<(f64, f64)> {
    match measure {
        crate::jobs::Measure::Charge { from, to, .. } | crate::jobs::Measure::Span { from, to, .. } => Ok((*from, *to)),
        _ => bail!("no window on this measure"),
    }
}

impl CellRun {
    /// Mean leakage of the measured states, in watts.
    fn leakage_watts(&self) -> Result<f64> {
        if self.leakage.is_empty() || self.leakage.iter().any(|v| !v.is_finite()) {
            bail!("{}: energy needs the leakage, which was not measured", self.description.name);
        }
        Ok(self.leakage.iter().sum::<f64>() / self.leakage.len() as f64 * 1e-9)
    }
}

/// Input energies of one pin at each slew, in pJ. Needs the cell's leakage.
fn input_energies(cell: &CellRun, pin: &str, result: &JobResult, context: &Setting) -> Result<Vec<[f64; 2]>> {
    let (_, grid, _) = cell.input_power.iter().find(|(p, _, _)| p == pin).context("input power grid")?;
    let description = cell.description.capacitances.iter().find(|c| c.pin == pin).context("capacitance entry")?;
    let leakage = cell.leakage_watts()?;
    let mut energies = Vec::new();
    for (&slew, values) in grid.index_1.iter().zip(&result.points) {
        let stimulus = stimulus::capacitance_stimulus(&cell.description, &context.thresholds, description, slew, cell.capacitance_load);
        let mut pair = [f64::NAN; 2];
        for ((measure, target), values) in stimulus.measures.iter().zip(values) {
            match target {
                Target::InputEnergy { edge } => {
                    let slot = if *edge == Edge::Rise { 0 } else { 1 };
                    pair[slot] = supply_energy(values[0], window(measure)?, context.vdd, leakage) * 1e12;
                }
                Target::Still { output } => {
                    if values[1] - values[0] > BAND * context.vdd {
                        bail!("{output} moved from {:.3} to {:.3} V while {pin} toggled at {slew} ns, so the toggles are no input power", values[0], values[1]);
                    }
                }
                _ => {}
            }
        }
        if pair.iter().any(|e| !e.is_finite()) {
            bail!("{pin} at {slew} ns has no rise or fall energy");
        }
        energies.push(pair);
    }
    if energies.len() != grid.index_1.len() {
        bail!("{pin}: {} slews but {} results", grid.index_1.len(), energies.len());
    }
    Ok(energies)
}

fn store_leakage(cell: &mut CellRun, number: usize, result: &JobResult, context: &Setting) -> Result<()> {
    let state = cell.leakage_states.get(number).context("no such leakage state")?;
    let values = result.points.first().context("a leakage job has no point")?;
    let stimulus = stimulus::leakage_stimulus(&cell.description, &context.thresholds, state, cell.grid.loads[0]);
    let mut watts = None;
    for ((_, target), values) in stimulus.measures.iter().zip(values) {
        match target {
            Target::Leakage => watts = Some(-values[0] * context.vdd + values[1]),
            Target::Level { output, level } => {
                let off = if *level { context.vdd - values[0] } else { values[1] };
                if off > BAND * context.vdd {
                    bail!("{output} is not at {} in leakage state {}: it spans {:.3} to {:.3} V", u8::from(*level), state.when, values[0], values[1]);
                }
            }
            _ => {}
        }
    }
    let watts = watts.context("a leakage state has no static measure")?;
    if !(watts > 0.0) {
        bail!("leakage state {} draws {watts:e} W from its sources", state.when);
    }
    cell.leakage[number] = watts * 1e9;
    Ok(())
}

/// Internal power of each output arc on the kit's grid: the larger energy of its side states at
/// each point, less the load's C V^2 where the output rises and the supply charges the load.
fn output_power(cell: &CellRun, context: &Setting) -> Result<BTreeMap<usize, InternalPower>> {
    let mut groups: BTreeMap<usize, InternalPower> = BTreeMap::new();
    let leakage = cell.leakage_watts()?;
    for (timing, edge, grid) in &cell.output_power {
        let mut values = Vec::new();
        let (mut slews, mut loads) = (Vec::new(), Vec::new());
        for &kit_slew in &grid.index_1 {
            slews.push(on_grid(&cell.grid.slews, kit_slew)?);
        }
        for &kit_load in &grid.index_2 {
            loads.push(on_grid(&cell.grid.loads, kit_load)?);
        }
        for &slew in &slews {
            for &load in &loads {
                let point = cell.values.get(&bits(slew, load)).context("a power grid point was not simulated")?;
                let stimulus = context.stimulus(cell, slew, load);
                let mut candidates = Vec::new();
                for ((measure, target), values) in stimulus.measures.iter().zip(point) {
                    let Target::Energy { timing: t, edge: e, state } = target else { continue };
                    if t != timing || e != edge {
                        continue;
                    }
                    let mut energy = supply_energy(values[0], window(measure)?, context.vdd, leakage);
                    if *edge == Edge::Rise {
                        energy -= load * 1e-12 * context.vdd * context.vdd;
                    }
                    candidates.push((state.clone(), energy * 1e12));
                }
                values.push(largest(&candidates).context("output energy")?.1);
            }
        }
        let table = TemplateTable { template: grid.template.clone(), index_1: slews, index_2: loads, values };
        let spec = &cell.timings[*timing];
        let group = groups.entry(*timing).or_insert_with(|| InternalPower {
            related_pin: Some(spec.related_pin.clone()),
            when: None,
            rise_power: None,
            fall_power: None,
        });
        match edge {
            Edge::Rise => group.rise_power = Some(table),
            Edge::Fall => group.fall_power = Some(table),
        }
    }
    Ok(groups)
}

/// Constraint timing groups of one pin, in the order of the cell's constraints.
fn constraint_timings(cell: &CellRun, pin: &str) -> Result<Vec<Timing>> {
    let mut timings: Vec<Timing> = Vec::new();
    for (number, (spec, grid)) in cell.constraints.iter().enumerate() {
        if spec.pin != pin {
            continue;
        }
        let columns = grid.index_2.len().max(1);
        let mut values = Vec::new();
        for row in 0..grid.index_1.len() {
            for column in 0..columns {
                let found = cell.found.get(&(number, row, column)).with_context(|| format!("{} has no result at row {row}", spec.label()))?;
                let value = found.value.with_context(|| format!("{}: {}", spec.label(), found.failure.clone().unwrap_or_default()))?;
                values.push(value * 1e9);
            }
        }
        let table = TemplateTable { template: grid.template.clone(), index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values };
        let existing = timings.iter_mut().find(|t| t.related_pin == spec.related_pin && t.timing_type.as_deref() == Some(spec.timing_type.as_str()));
        match existing {
            Some(timing) => timing.constraints.push((spec.kind, table)),
            None => timings.push(Timing {
                related_pin: spec.related_pin.clone(),
                timing_type: Some(spec.timing_type.clone()),
                timing_sense: None,
                related_output_pin: spec.related_output_pin.clone(),
                when: None,
                sdf_cond: None,
                tables: Vec::new(),
                constraints: vec![(spec.kind, table)],
            }),
        }
    }
    Ok(timings)
}

/// The cell as Liberty holds it, and for each table built from several side states the number of
/// points that each state won.
fn build_cell(cell: &CellRun, context: &Setting) -> Result<(Cell, BTreeMap<(String, String), usize>)> {
    let description = &cell.description;
    let grid = &cell.grid;

    // every table of every timing, the slowest side state at each point
    let mut tables: Vec<BTreeMap<TableKind, Table>> = vec![BTreeMap::new(); cell.timings.len()];
    let mut candidates: BTreeMap<(usize, TableKind), Vec<Vec<Vec<(String, f64)>>>> = BTreeMap::new();
    for (i, &slew) in grid.slews.iter().enumerate() {
        for (j, &load) in grid.loads.iter().enumerate() {
            let values = cell.values.get(&bits(slew, load)).context("a grid point has no result")?;
            let stimulus = context.stimulus(cell, slew, load);
            for (position, (_, target)) in stimulus.measures.iter().enumerate() {
                let Target::Timing { timing, delay, transition, state } = target else { continue };
                for (slot, kind) in [(0, *delay), (1, *transition)] {
                    let entry = candidates
                        .entry((*timing, kind))
                        .or_insert_with(|| vec![vec![Vec::new(); grid.loads.len()]; grid.slews.len()]);
                    entry[i][j].push((state.clone(), values[position][slot] * 1e9));
                }
            }
        }
    }
    let mut winners = BTreeMap::new();
    for ((timing, kind), points) in candidates {
        let mut values = vec![vec![0.0; grid.loads.len()]; grid.slews.len()];
        for (i, row) in points.iter().enumerate() {
            for (j, states) in row.iter().enumerate() {
                let (state, value) = slowest(states)?;
                values[i][j] = *value;
                if states.len() > 1 {
                    let spec = &cell.timings[timing];
                    let name = format!("{} to {} {}", spec.related_pin, spec.pin, kind.liberty_name());
                    *winners.entry((name, state.clone())).or_insert(0usize) += 1;
                }
            }
        }
        let table = Table { index_1: grid.slews.clone(), index_2: grid.loads.clone(), values };
        table.check_shape()?;
        if matches!(kind, TableKind::RiseTransition | TableKind::FallTransition) && table.values.iter().flatten().any(|&v| !(v > 0.0)) {
            bail!("{}: a {} entry is not positive", description.name, kind.liberty_name());
        }
        tables[timing].insert(kind, table);
    }

    // pins
    let output_groups = output_power(cell, context)?;
    let mut pins = Vec::new();
    for pin in &description.pins {
        let direction = if pin.direction == "input" { Direction::Input } else { Direction::Output };
        let (capacitance, rise, fall) = match (direction, cell.capacitance.get(&pin.name)) {
            (Direction::Input, Some([rise, fall])) => (Some(0.5 * (rise + fall)), Some(*rise), Some(*fall)),
            (Direction::Input, None) => bail!("{}: input {} has no capacitance", description.name, pin.name),
            _ => (None, None, None),
        };
        let mut timing = Vec::new();
        for (spec, kinds) in cell.timings.iter().zip(&tables) {
            if spec.pin != pin.name {
                continue;
            }
            let mut written = Vec::new();
            for kind in &spec.kinds {
                let table = kinds.get(kind).with_context(|| format!("{}: no {} table", description.name, kind.liberty_name()))?;
                written.push((*kind, table.clone()));
            }
            timing.push(Timing {
                related_pin: spec.related_pin.clone(),
                timing_type: spec.timing_type.clone(),
                timing_sense: Some(spec.timing_sense.clone()),
                related_output_pin: None,
                when: None,
                sdf_cond: None,
                tables: written,
                constraints: Vec::new(),
            });
        }
        timing.extend(constraint_timings(cell, &pin.name)?);
        let mut internal_power = Vec::new();
        if let Some(result) = cell.input_energy.get(&pin.name) {
            let energies = input_energies(cell, &pin.name, result, context)?;
            let (_, rise, fall) = cell.input_power.iter().find(|(p, _, _)| p == &pin.name).context("input power grid")?;
            let table = |grid: &KitGrid, slot: usize| TemplateTable {
                template: grid.template.clone(),
                index_1: grid.index_1.clone(),
                index_2: Vec::new(),
                values: energies.iter().map(|pair| pair[slot]).collect(),
            };
            internal_power.push(InternalPower { related_pin: None, when: None, rise_power: Some(table(rise, 0)), fall_power: Some(table(fall, 1)) });
        } else if cell.input_power.iter().any(|(p, _, _)| p == &pin.name) {
            bail!("{}: input {} has no internal energy", description.name, pin.name);
        }
        for (timing_index, group) in &output_groups {
            if cell.timings[*timing_index].pin == pin.name {
                internal_power.push(group.clone());
            }
        }
        let largest_transition = timing
            .iter()
            .flat_map(|t| t.tables.iter())
            .filter(|(k, _)| matches!(k, TableKind::RiseTransition | TableKind::FallTransition))
            .flat_map(|(_, t)| t.values.iter().flatten().copied())
            .fold(0.0f64, f64::max);
        pins.push(Pin {
            name: pin.name.clone(),
            direction,
            function: pin.function.clone(),
            clock: pin.clock,
            capacitance,
            rise_capacitance: rise,
            fall_capacitance: fall,
            max_transition: Some(if direction == Direction::Input { context.header.default_max_transition } else { largest_transition }),
            max_capacitance: (direction == Direction::Output).then(|| *grid.loads.last().expect("grid has loads")),
            related_power_pin: "VPWR".into(),
            related_ground_pin: "VGND".into(),
            timing,
            internal_power,
        });
    }

    let ff = description.ff.as_ref().map(|ff| Ff {
        state: "IQ".into(),
        state_inverted: "IQ_N".into(),
        clocked_on: ff.clocked_on.clone(),
        next_state: ff.next_state.clone(),
        clear: ff.clear.clone(),
        preset: ff.preset.clone(),
    });
    if cell.leakage.len() != cell.leakage_states.len() || cell.leakage.is_empty() || cell.leakage.iter().any(|v| !v.is_finite()) {
        bail!("{}: leakage was not measured in every state", description.name);
    }
    let leakage: Vec<Leakage> = cell.leakage_states.iter().zip(&cell.leakage).map(|(state, &value)| Leakage { when: state.when.clone(), value }).collect();
    let cell_leakage_power = Some(cell.leakage.iter().sum::<f64>() / cell.leakage.len() as f64);
    let cell = Cell {
        name: description.name.clone(),
        area: cell.area,
        pg_pins: pg_pins(&cell.subckt),
        ff,
        pins,
        leakage,
        cell_leakage_power,
        comments: description.absent.iter().map(|a| format!("Not characterised yet: {a}")).collect(),
    };
    Ok((cell, winners))
}

fn pg_pins(subckt: &Subckt) -> Vec<PgPin> {
    let mut pins = Vec::new();
    for port in &subckt.ports {
        let (pg_type, related, physical) = match port.as_str() {
            "VGND" => ("primary_ground", Some("VNB"), None),
            "VNB" => ("pwell", None, Some("device_layer")),
            "VPB" => ("nwell", None, Some("device_layer")),
            "VPWR" => ("primary_power", Some("VPB"), None),
            _ => continue,
        };
        pins.push(PgPin {
            name: port.clone(),
            pg_type: pg_type.into(),
            voltage_name: port.clone(),
            related_bias_pin: related.map(str::to_string),
            physical_connection: physical.map(str::to_string),
        });
    }
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    pins
}

fn report(judged: &str, cells: &[CellRun], left_out: &[(String, String)], states: &[String], transients: usize, simulated: usize, cached: usize) -> String {
    let mut text = format!("{judged}\ntransients planned {transients}, jobs simulated {simulated}, jobs from the cache {cached}\n\n");
    text.push_str("cell | grid | rounds | transients | interpolation misses left\n");
    for cell in cells {
        text.push_str(&format!(
            "{} | {} x {} | {} | {} | {}\n",
            cell.description.name,
            cell.grid.slews.len(),
            cell.grid.loads.len(),
            cell.rounds,
            cell.transients,
            cell.misses_left.len()
        ));
        for miss in &cell.misses_left {
            text.push_str(&format!("  {miss}\n"));
        }
    }
    if !states.is_empty() {
        text.push_str("\nside states\n");
        for line in states {
            text.push_str(&format!("{line}\n"));
        }
    }
    if !left_out.is_empty() {
        text.push_str("\nleft out of the library\n");
        for (name, reason) in left_out {
            text.push_str(&format!("{name}: {reason}\n"));
        }
    }
    text
}

/// The jobs of one cell's timing transients on the kit's own grid, as characterise sends them,
/// and the same points as standalone decks for `ngspice -b`.
pub fn kit_grid_runs(options: &Options, name: &str) -> Result<(Vec<Job>, Vec<String>)> {
    let prepared = prepare(options)?;
    let setting = &prepared.setting;
    let cell = prepared.cells.iter().find(|c| c.description.name == name).with_context(|| format!("{name} is not in the cell list"))?;
    let points = cell.grid.points();
    let mut jobs = Vec::new();
    for (index, chunk) in points.chunks(POINTS_PER_JOB).enumerate() {
        let points = chunk
            .iter()
            .map(|&(slew, load)| stimulus::point(&setting.stimulus(cell, slew, load), &cell.outputs, load, setting.vdd, MAX_STEP))
            .collect::<Result<Vec<_>>>()?;
        jobs.push(Job { id: format!("{name}/benchmark/{index}"), deck: cell.timing_deck.clone(), seed: None, points, searches: Vec::new() });
    }
    let mut decks = Vec::new();
    for &(slew, load) in &points {
        let stimulus = setting.stimulus(cell, slew, load);
        let deck = render_deck(&prepared.template, "benchmark", &prepared.models.text(), &cell.description, &cell.subckt, &setting.header, &stimulus, &cell.outputs, load, &cell.saves, &Tolerances::NOMINAL)?;
        let body = deck.trim_end().strip_suffix(".end").context("deck does not end with .end")?;
        decks.push(format!("{body}.control\ntran {MAX_STEP:e} {:e} 0 {MAX_STEP:e}\nquit\n.endc\n.end\n", stimulus.stop));
    }
    Ok((jobs, decks))
}

/// One cell's timing deck with other model lines in place of the list's section, and the points
/// that drive it at the given slews (ns) and loads (pF). The first point sets the deck's sources.
pub fn timing_deck(options: &Options, name: &str, purpose: &str, models: &str, points: &[(f64, f64)], max_step: f64) -> Result<(String, Vec<Point>)> {
    let tolerances = Tolerances { max_step, ..Tolerances::NOMINAL };
    timing_deck_with(options, name, purpose, models, points, &tolerances)
}

/// The same deck with its own solver settings, for sample decks whose settings differ from the
/// nominal deck's.
pub fn timing_deck_with(options: &Options, name: &str, purpose: &str, models: &str, points: &[(f64, f64)], tolerances: &Tolerances) -> Result<(String, Vec<Point>)> {
    let prepared = prepare(options)?;
    let setting = &prepared.setting;
    let cell = prepared.cells.iter().find(|c| c.description.name == name).with_context(|| format!("{name} is not in the cell list"))?;
    let &(slew, load) = points.first().context("no points asked for")?;
    let first = setting.sample_stimulus(cell, slew, load);
    let deck = render_deck(&prepared.template, purpose, models, &cell.description, &cell.subckt, &setting.header, &first, &cell.outputs, load, &cell.saves, tolerances)?;
    let points = points
        .iter()
        .map(|&(slew, load)| stimulus::point(&setting.sample_stimulus(cell, slew, load), &cell.outputs, load, setting.vdd, tolerances.max_step))
        .collect::<Result<Vec<_>>>()?;
    Ok((deck, points))
}

/// One constraint trial as a standalone deck for `ngspice -b`: the cell's constraint deck with
/// every source at its waveform for `offset` (seconds), and what the trial checks. The caller
/// adds its own analysis and measurements before `.end`.
pub struct TrialDeck {
    pub deck: String,
    pub stop: f64,
    pub checks: Vec<crate::jobs::search::Check>,
    pub low: f64,
    pub high: f64,
}

pub fn trial_deck(options: &Options, name: &str, timing_type: &str, kind: ConstraintKind, related_ns: f64, constrained_ns: Option<f64>, offset: f64) -> Result<TrialDeck> {
    let prepared = prepare(options)?;
    let setting = &prepared.setting;
    let cell = prepared.cells.iter().find(|c| c.description.name == name).with_context(|| format!("{name} is not in the cell list"))?;
    let (spec, _) = cell
        .constraints
        .iter()
        .find(|(spec, _)| spec.timing_type == timing_type && spec.kind == kind)
        .with_context(|| format!("{name} has no {timing_type} {}", kind.liberty_name()))?;
    let load = cell.grid.loads[0];
    let search_setting = SearchSetting { thresholds: setting.thresholds, vdd: setting.vdd, load_pf: load, max_step: MAX_STEP, halvings: prepared.list.halvings };
    let settle = (cell.description.settle_ns + cell.description.settle_ns_per_pf * load) * 1e-9;
    let search = constraints::search(&cell.description, spec, related_ns, constrained_ns, settle, &search_setting)?;

    // the sources of the deck, replaced by the trial's waveforms
    let mut deck = String::new();
    for line in cell.constraint_deck.lines() {
        let source = search.sources.iter().find(|s| line.starts_with(&format!("{} ", s.name)));
        match source {
            Some(source) => {
                let pairs = crate::jobs::search::pwl(source, offset, setting.vdd, &setting.thresholds)?;
                let text: Vec<String> = pairs.iter().map(|(t, v)| format!("{t:.6e} {v}")).collect();
                let node = line.split_whitespace().nth(1).context("source line without a node")?;
                deck.push_str(&format!("{} {node} 0 pwl({})\n", source.name, text.join(" ")));
            }
            None => {
                deck.push_str(line);
                deck.push('\n');
            }
        }
    }
    Ok(TrialDeck { deck, stop: search.stop.resolve(offset), checks: search.checks, low: search.low, high: search.high })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn energy_is_the_delivered_charge_less_leakage() {
        // 10 fC delivered at 1.8 V over 1 ns, 1 nW of leakage: 18 fJ less 1e-18 J
        let energy = supply_energy(-10e-15, (1e-9, 2e-9), 1.8, 1e-9);
        assert!((energy - (18e-15 - 1e-18)).abs() < 1e-24, "{energy:e}");
        // charge flowing into the supply reads as negative energy
        assert!(supply_energy(10e-15, (1e-9, 2e-9), 1.8, 0.0) < 0.0);
    }

    #[test]
    fn kit_index_values_find_their_grid_point() {
        let axis = [0.0005, 0.0013351700, 0.0035653300];
        assert_eq!(on_grid(&axis, 0.0013351650).unwrap(), 0.0013351700);
        assert_eq!(on_grid(&axis, 0.0005).unwrap(), 0.0005);
        assert!(on_grid(&axis, 0.0014).is_err());
        assert!(on_grid(&axis, f64::NAN).is_err());
    }
}
