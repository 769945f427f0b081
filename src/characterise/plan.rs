use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::{CellRun, KitGrid, Options, Setting, bits, found_key, on_grid};
use crate::arcs::constraint::{self as constraints, ConstraintSpec, SearchSetting};
use crate::arcs::refine::{ConstraintGrid, ConstraintPoint, Grid, arc_bound_ns};
use crate::arcs::stimulus::{self, LeakageState, Stimulus, TimingSpec};
use crate::arcs::{CellList, Description};
use crate::deck::Template;
use crate::scratch::{ScratchFolder, publish};
use crate::jobs::search::Search;
use crate::jobs::{Job, Point};
use crate::kit::extract::{extract, signoff_netlist};
use crate::kit::grids::KitCell;
use crate::kit::header::{Header, read_kit_liberty};
use crate::kit::models::ModelSection;
use crate::kit::netlist::{NetlistChoice, Subckt, own_subckt, subckt};
use crate::liberty::model::{ConstraintKind, TableKind};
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

/// A cell list read, its netlists extracted once, and every cell's decks rendered. The decks of
/// characterise and of the studies all come from here.
pub struct Prepared {
    pub list: CellList,
    pub paths: KitPaths,
    /// Folders of the cell descriptions.
    pub descriptions: Vec<PathBuf>,
    /// Folder of the library, the report and the extracted netlists.
    pub out: PathBuf,
    pub(super) setting: Setting,
    pub(super) cells: Vec<CellRun>,
    pub(super) template: Template,
    models: ModelSection,
    /// Every job must come from the cache; a check that reads samples back sets it.
    pub(super) cached_only: bool,
}

/// What a job's results are for.
pub(super) enum Purpose {
    /// Timing points of the cell's grid.
    Timing(Vec<(f64, f64)>),
    Capacitance(String),
    /// One pin's internal energy at each slew of its kit table.
    InputPower(String),
    /// One leakage state, by its number.
    Leakage(usize),
    /// Constraint spec and the point of each of the job's searches.
    Constraint(usize, Vec<ConstraintPoint>),
}

/// A job of a round and the cell whose results it carries.
pub(super) struct Planned {
    pub cell: usize,
    pub job: Job,
    pub purpose: Purpose,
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

pub(super) fn render_deck(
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

fn kit_table(kit: &KitCell, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Result<KitGrid> {
    let table = kit
        .find(pin, related_pin, timing_type, kind)
        .with_context(|| format!("the kit has no {kind} table of {pin} related to `{related_pin}` ({timing_type}) in {}", kit.name))?;
    Ok(KitGrid { template: table.template.clone(), index_1: table.index_1.clone(), index_2: table.index_2.clone() })
}

fn kit_grid(kit: &KitCell, spec: &TimingSpec) -> Result<Grid> {
    let table = kit
        .find(&spec.pin, &spec.related_pin, spec.kit_type(), spec.kinds[0].liberty_name())
        .with_context(|| {
            format!("the kit has no {} table for {} to {} ({})", spec.kinds[0].liberty_name(), spec.related_pin, spec.pin, spec.kit_type())
        })?;
    Ok(Grid { slews: table.index_1.clone(), loads: table.index_2.clone() })
}

/// Reads the cell list and the kit, extracts the netlists once and renders every cell's decks.
pub fn prepare(options: &Options) -> Result<Prepared> {
    let list = CellList::read(&options.cell_list)?;
    let list_dir = options.cell_list.parent().unwrap_or(Path::new("."));
    let paths = KitPaths::new(&options.pdk_root, &list.corner);
    let names: Vec<&str> = list.cells.iter().map(String::as_str).collect();
    let descriptions: Vec<PathBuf> = list.descriptions.iter().map(|d| list_dir.join(d)).collect();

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

    // one extraction a run, into a folder of its own until it is complete
    let out = options.out.clone().unwrap_or_else(|| options.root.join(&list.out));
    let extraction = match list.netlist {
        NetlistChoice::Extracted => {
            let folder = ScratchFolder::inside(&out.join("extract"), "run")?;
            extract(signoff, &names, &folder.path().join("netlists"), &folder.path().join("logs"), &options.root, &options.pdk_root)?;
            Some(folder)
        }
        _ => None,
    };
    let netlists = extraction.as_ref().map(|folder| folder.path().join("netlists")).unwrap_or_default();
    let setting = Setting { header: header.clone(), thresholds: Thresholds::from_header(&header), vdd: header.operating_conditions.voltage };

    let mut cells = Vec::new();
    for (name, kit) in names.iter().zip(&kit_cells) {
        let description = Description::find(&descriptions, name)?;
        let kit_subckt = subckt(&netlist_text, &paths.netlist.display().to_string(), name)?;
        let subckt = match list.netlist.file(&netlists, name) {
            Some(file) => own_subckt(&options.root.join(file), &kit_subckt, &list.netlist)?,
            None => kit_subckt,
        };
        let (width, height) = crate::kit::lef::cell_size(&lef_text, name)?;
        cells.push(prepare_cell(description, subckt, width * height, kit, &setting, &template, &models)?);
    }

    // the netlists that this run read, for the reader of the out folder
    if let Some(folder) = &extraction {
        publish(&folder.path().join("netlists"), &out.join("extracted"))?;
    }
    Ok(Prepared { list, paths, descriptions, out, setting, cells, template, models, cached_only: false })
}

fn prepare_cell(description: Description, subckt: Subckt, area: f64, kit: &KitCell, setting: &Setting, template: &Template, models: &ModelSection) -> Result<CellRun> {
    let name = description.name.clone();
    let header = &setting.header;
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
        area,
        timings,
        outputs,
        grid,
        timing_deck: String::new(),
        capacitance_decks: Vec::new(),
        capacitance_load: 0.0,
        constraints: Vec::new(),
        constraint_deck: String::new(),
        constraint_grids: BTreeMap::new(),
        constraint_known: BTreeMap::new(),
        found: BTreeMap::new(),
        constraint_checked: BTreeSet::new(),
        constraint_dense: BTreeSet::new(),
        constraint_marks: Vec::new(),
        constraint_misses_left: Vec::new(),
        constraint_rounds: 0,
        constraints_done: false,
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
        sigma: None,
        rounds: 0,
        transients: 0,
        failure: None,
        done: false,
    };
    let first = setting.stimulus(&cell, cell.grid.slews[0], cell.grid.loads[0]);
    cell.capacitance_load = cell.grid.loads[0];
    cell.timing_deck = render_deck(template, "timing", &models.text(), &cell.description, &cell.subckt, header, &first, &cell.outputs, cell.grid.loads[0], &supply_saves, &Tolerances::NOMINAL)?;
    cell.saves = supply_saves.clone();
    for pin in cell.description.capacitances.clone() {
        let stimulus = stimulus::capacitance_stimulus(&cell.description, &setting.thresholds, &pin, cell.description.capacitance_slew_ns, cell.capacitance_load);
        let mut pin_saves = supply_saves.clone();
        pin_saves.push(format!("{}#branch", stimulus::source_name(&pin.pin)));
        let deck = render_deck(template, &format!("capacitance {}", pin.pin), &models.text(), &cell.description, &cell.subckt, header, &stimulus, &cell.outputs, cell.capacitance_load, &pin_saves, &Tolerances::NOMINAL)?;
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
        // a conditional spec's side states are measured under the unconditional one, which takes the largest energy
        if spec.when.is_some() {
            continue;
        }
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
    for spec in constraints::constraints(&cell.description)? {
        let grid = kit_table(kit, &spec.pin, &spec.related_pin, &spec.timing_type, spec.kind.liberty_name())?;
        if spec.two_dimensional() == grid.index_2.is_empty() {
            bail!("{name}: the kit's {} table has {} index", spec.label(), if grid.index_2.is_empty() { "one" } else { "two" });
        }
        // side states of one table share its grid
        let table = spec.table_name();
        let table_grid = ConstraintGrid { related: grid.index_1.clone(), constrained: grid.index_2.clone() };
        match cell.constraint_grids.get(&table) {
            Some(known) if *known != table_grid => bail!("{name}: the kit's {table} has other grids under its side states"),
            Some(_) => {}
            None => {
                cell.constraint_grids.insert(table, table_grid);
            }
        }
        cell.constraints.push((spec, grid));
    }
    if !cell.constraints.is_empty() {
        let idle = Stimulus { sources: cell.description.inputs().map(|p| (p.name.clone(), stimulus::Source::at(false))).collect(), stop: 0.0, measures: Vec::new(), until: None };
        cell.constraint_deck = render_deck(template, "constraints", &models.text(), &cell.description, &cell.subckt, header, &idle, &cell.outputs, cell.grid.loads[0], &saves, &Tolerances::NOMINAL)?;
    }

    // leakage states on one deck with its own solver settings
    cell.leakage_states = stimulus::leakage_states(&cell.description);
    // every node, for the operating point after each state
    let leakage_saves = vec!["all".to_string()];
    let first = stimulus::leakage_stimulus(&cell.description, &setting.thresholds, &cell.leakage_states[0], cell.grid.loads[0]);
    cell.leakage_deck = render_deck(template, "leakage", &models.text(), &cell.description, &cell.subckt, header, &first, &cell.outputs, cell.grid.loads[0], &leakage_saves, &Tolerances::LEAKAGE)?;
    Ok(cell)
}

/// The jobs of one round: the points and interval centres of each active cell's grid that have
/// no result yet, and in the first round also capacitance, input power and leakage, then the
/// constraint searches of each cell whose constraint grids are still refined.
pub(super) fn round(prepared: &mut Prepared, round: usize) -> Result<Vec<Planned>> {
    let setting = &prepared.setting;
    let mut jobs = Vec::new();
    for (index, cell) in prepared.cells.iter_mut().enumerate() {
        if !cell.active() {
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
                    let stimulus = setting.stimulus(cell, slew, load);
                    stimulus::point(&stimulus, &cell.outputs, load, setting.vdd, MAX_STEP)
                })
                .collect::<Result<Vec<_>>>()?;
            let id = format!("{}/timing/round{round}/{chunk_index}", cell.description.name);
            let job = Job { id, deck: cell.timing_deck.clone(), seed: None, points, searches: Vec::new() };
            jobs.push(Planned { cell: index, job, purpose: Purpose::Timing(chunk.to_vec()) });
        }
        if round == 0 {
            jobs.extend(first_round(index, cell, setting)?);
        }
    }
    for (index, cell) in prepared.cells.iter_mut().enumerate() {
        if cell.constraints_active() {
            jobs.extend(constraint_round(index, cell, setting, prepared.list.halvings, round)?);
        }
    }
    Ok(jobs)
}

/// The constraint searches of a round: for each spec, the points of its table's grid and the
/// points at which the intervals not checked yet are judged, those without a result, one job a
/// row of index_1.
fn constraint_round(index: usize, cell: &mut CellRun, setting: &Setting, halvings: usize, round: usize) -> Result<Vec<Planned>> {
    let mut jobs = Vec::new();
    let name = cell.description.name.clone();
    for (number, (spec, _)) in cell.constraints.iter().enumerate() {
        let table = spec.table_name();
        let grid = cell.constraint_grids.get(&table).with_context(|| format!("{name}: {table} has no grid"))?;
        let mut wanted = grid.points();
        let unchecked = grid.intervals().into_iter().filter(|i| !cell.constraint_checked.contains(&(table.clone(), i.key())));
        let checks = unchecked.flat_map(|i| i.checks(cell.constraint_dense.contains(&(table.clone(), i.key()))));
        wanted.extend(checks);
        wanted.retain(|&point| !cell.found.contains_key(&found_key(number, point)));
        let mut rows: Vec<(f64, Vec<ConstraintPoint>)> = Vec::new();
        for point in wanted {
            match rows.iter_mut().find(|(related, _)| *related == point.0) {
                Some((_, row)) => row.push(point),
                None => rows.push((point.0, vec![point])),
            }
        }
        for (i, (_, row)) in rows.into_iter().enumerate() {
            let mut searches = Vec::new();
            for &point in &row {
                let mut search = cell.constraint_search(setting, halvings, spec, point.0, point.1)?;
                if let Some(known) = cell.constraint_known.get(&table) {
                    search.guess = guessed_bracket(known, point, (search.low, search.high), |p| cell.found_value(number, p))?;
                }
                searches.push(search);
            }
            let id = format!("{name}/{}/round{round}/{i}", spec.label());
            let job = Job { id, deck: cell.constraint_deck.clone(), seed: None, points: Vec::new(), searches };
            cell.transients += job.planned();
            jobs.push(Planned { cell: index, job, purpose: Purpose::Constraint(number, row) });
        }
    }
    Ok(jobs)
}

/// Capacitance, input power and leakage jobs of one cell, which its grid does not change.
fn first_round(index: usize, cell: &mut CellRun, setting: &Setting) -> Result<Vec<Planned>> {
    let mut jobs = Vec::new();
    let name = cell.description.name.clone();
    let job = |id: String, deck: &str, points: Vec<Point>| Job { id, deck: deck.to_string(), seed: None, points, searches: Vec::new() };
    for (pin, deck, stimulus) in &cell.capacitance_decks {
        jobs.push(Planned { cell: index, job: cell.capacitance_job(setting, pin, deck, stimulus)?, purpose: Purpose::Capacitance(pin.clone()) });
        cell.transients += 1;

        // internal power of the pin at the kit's slews, on the same deck
        let Some((_, grid, _)) = cell.input_power.iter().find(|(p, _, _)| p == pin) else { continue };
        let description = cell.description.capacitances.iter().find(|c| &c.pin == pin).context("capacitance entry")?;
        let points = grid
            .index_1
            .iter()
            .map(|&slew| {
                let stimulus = stimulus::capacitance_stimulus(&cell.description, &setting.thresholds, description, slew, cell.capacitance_load);
                stimulus::point(&stimulus, &cell.outputs, cell.capacitance_load, setting.vdd, MAX_STEP)
            })
            .collect::<Result<Vec<_>>>()?;
        cell.transients += points.len();
        jobs.push(Planned { cell: index, job: job(format!("{name}/input power/{pin}"), deck, points), purpose: Purpose::InputPower(pin.clone()) });
    }

    // leakage, one job a state, since each ends in an operating point of its own circuit
    cell.leakage = vec![f64::NAN; cell.leakage_states.len()];
    for (number, state) in cell.leakage_states.iter().enumerate() {
        cell.transients += 1;
        jobs.push(Planned { cell: index, job: cell.leakage_job(setting, state)?.0, purpose: Purpose::Leakage(number) });
    }
    Ok(jobs)
}

impl CellRun {
    /// The capacitance transient of one pin on its deck.
    fn capacitance_job(&self, setting: &Setting, pin: &str, deck: &str, stimulus: &Stimulus) -> Result<Job> {
        let point = stimulus::point(stimulus, &self.outputs, self.capacitance_load, setting.vdd, MAX_STEP)?;
        Ok(Job { id: format!("{}/capacitance/{pin}", self.description.name), deck: deck.to_string(), seed: None, points: vec![point], searches: Vec::new() })
    }

    /// The transient of one leakage state, with its stimulus.
    fn leakage_job(&self, setting: &Setting, state: &LeakageState) -> Result<(Job, Stimulus)> {
        let load = self.grid.loads[0];
        let stimulus = stimulus::leakage_stimulus(&self.description, &setting.thresholds, state, load);
        let point = stimulus::point(&stimulus, &self.outputs, load, setting.vdd, MAX_STEP)?;
        let id = format!("{}/leakage/{}", self.description.name, state.when);
        Ok((Job { id, deck: self.leakage_deck.clone(), seed: None, points: vec![point], searches: Vec::new() }, stimulus))
    }

    /// One end of the bracket that a spec's search left at a point, in ns.
    fn found_end(&self, number: usize, point: ConstraintPoint, end: impl Fn(&crate::jobs::search::SearchResult) -> Option<f64>) -> Result<f64> {
        let spec = &self.constraints[number].0;
        let found = self.found.get(&found_key(number, point)).with_context(|| format!("{} has no result at {point:?}", spec.label()))?;
        let offset = end(found).with_context(|| format!("{} at {point:?}: {}", spec.label(), found.failure.clone().unwrap_or_default()))?;
        Ok(offset * 1e9)
    }

    /// The value that a spec's search found at a point, in ns.
    pub(super) fn found_value(&self, number: usize, point: ConstraintPoint) -> Result<f64> {
        self.found_end(number, point, |found| found.value)
    }

    /// The largest offset that failed in a spec's search at a point, the other end of the bracket
    /// that the search left around its threshold, in ns.
    pub(super) fn found_failing(&self, number: usize, point: ConstraintPoint) -> Result<f64> {
        self.found_end(number, point, |found| found.failing)
    }

    /// The search of one constraint entry at the cell's smallest load.
    fn constraint_search(&self, setting: &Setting, halvings: usize, spec: &ConstraintSpec, related_ns: f64, constrained_ns: Option<f64>) -> Result<Search> {
        let load = self.grid.loads[0];
        let search_setting = SearchSetting { thresholds: setting.thresholds, vdd: setting.vdd, load_pf: load, max_step: MAX_STEP, halvings };
        let settle = (self.description.settle_ns + self.description.settle_ns_per_pf * load) * 1e-9;
        constraints::search(&self.description, spec, related_ns, constrained_ns, settle, &search_setting)
    }
}

/// Half the width of a guessed bracket, in bounds of the point's interpolated value: a centre
/// that misses the interpolation by up to four times the bound lies inside it.
const GUESS_BOUNDS: f64 = 4.0;

/// The bracket that a search of a new point tries first: the spec's own values interpolated at
/// the point on the grid of the last round, give or take `GUESS_BOUNDS` times the bound of that
/// value. None where it does not lie inside the search's own bracket.
fn guessed_bracket(known: &ConstraintGrid, point: ConstraintPoint, bracket: (f64, f64), value: impl Fn(ConstraintPoint) -> Result<f64>) -> Result<Option<(f64, f64)>> {
    let centre = known.interpolate(point, value)?;
    let half = GUESS_BOUNDS * arc_bound_ns(centre);
    let (low, high) = ((centre - half) * 1e-9, (centre + half) * 1e-9);
    Ok((bracket.0 < low && high < bracket.1).then_some((low, high)))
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

impl Prepared {
    pub(super) fn cell(&self, name: &str) -> Result<&CellRun> {
        self.cells.iter().find(|c| c.description.name == name).with_context(|| format!("{name} is not in the cell list"))
    }

    /// A cell's sigma run, once characterise has run it.
    pub fn sigma(&self, name: &str) -> Result<&super::sigma::CellSigma> {
        self.cell(name)?.sigma.as_ref().with_context(|| format!("{name} has no sigma run"))
    }

    /// The values of a cell's nominal run at one point, as its tables take them.
    pub fn nominal_values(&self, name: &str, slew: f64, load: f64) -> Result<&Vec<Vec<f64>>> {
        self.cell(name)?.nominal_values(slew, load)
    }

    /// The jobs of one cell's timing transients on the kit's own grid, as characterise sends
    /// them, and the same points as standalone decks for `ngspice -b`.
    pub fn kit_grid_runs(&self, name: &str) -> Result<(Vec<Job>, Vec<String>)> {
        let setting = &self.setting;
        let cell = self.cell(name)?;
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
            let deck = render_deck(&self.template, "benchmark", &self.models.text(), &cell.description, &cell.subckt, &setting.header, &stimulus, &cell.outputs, load, &cell.saves, &Tolerances::NOMINAL)?;
            let body = deck.trim_end().strip_suffix(".end").context("deck does not end with .end")?;
            decks.push(format!("{body}.control\ntran {MAX_STEP:e} {:e} 0 {MAX_STEP:e}\nquit\n.endc\n.end\n", stimulus.stop));
        }
        Ok((jobs, decks))
    }

    /// One cell's timing transients at the given slews (ns) and loads (pF) as one job on the deck
    /// that characterise sends, with the stimulus of each point, which names what its measures fill.
    pub fn timing_job(&self, name: &str, points: &[(f64, f64)]) -> Result<(Job, Vec<Stimulus>)> {
        let setting = &self.setting;
        let cell = self.cell(name)?;
        let stimuli: Vec<Stimulus> = points.iter().map(|&(slew, load)| setting.stimulus(cell, slew, load)).collect();
        let points = stimuli
            .iter()
            .zip(points)
            .map(|(stimulus, &(_, load))| stimulus::point(stimulus, &cell.outputs, load, setting.vdd, MAX_STEP))
            .collect::<Result<Vec<_>>>()?;
        let job = Job { id: format!("{name}/timing"), deck: cell.timing_deck.clone(), seed: None, points, searches: Vec::new() };
        Ok((job, stimuli))
    }

    /// One cell's capacitance transients and leakage states as characterise sends them, one job
    /// each, with the stimulus of its point.
    pub fn static_jobs(&self, name: &str) -> Result<Vec<(Job, Stimulus)>> {
        let cell = self.cell(name)?;
        let mut jobs = Vec::new();
        for (pin, deck, stimulus) in &cell.capacitance_decks {
            jobs.push((cell.capacitance_job(&self.setting, pin, deck, stimulus)?, stimulus.clone()));
        }
        for state in &cell.leakage_states {
            jobs.push(cell.leakage_job(&self.setting, state)?);
        }
        Ok(jobs)
    }

    /// One cell's timing deck with other model lines in place of the list's section and its own
    /// solver settings, and the points that drive it at the given slews (ns) and loads (pF). The
    /// first point sets the deck's sources.
    pub fn timing_deck(&self, name: &str, purpose: &str, models: &str, points: &[(f64, f64)], tolerances: &Tolerances) -> Result<(String, Vec<Point>)> {
        let setting = &self.setting;
        let cell = self.cell(name)?;
        let &(slew, load) = points.first().context("no points asked for")?;
        let first = setting.sample_stimulus(cell, slew, load);
        let deck = render_deck(&self.template, purpose, models, &cell.description, &cell.subckt, &setting.header, &first, &cell.outputs, load, &cell.saves, tolerances)?;
        let points = points
            .iter()
            .map(|&(slew, load)| stimulus::point(&setting.sample_stimulus(cell, slew, load), &cell.outputs, load, setting.vdd, tolerances.max_step))
            .collect::<Result<Vec<_>>>()?;
        Ok((deck, points))
    }

    /// One search of a cell's constraint spec at one related and constrained transition (ns), as a
    /// job on the deck and with the load and settling time that characterise uses.
    pub fn constraint_job(&self, name: &str, spec: &ConstraintSpec, related_ns: f64, constrained_ns: Option<f64>) -> Result<Job> {
        let cell = self.cell(name)?;
        if !cell.constraints.iter().any(|(planned, _)| planned == spec) {
            bail!("{name} has no {}", spec.label());
        }
        let search = cell.constraint_search(&self.setting, self.list.halvings, spec, related_ns, constrained_ns)?;
        Ok(Job { id: format!("{name}/{}", spec.label()), deck: cell.constraint_deck.clone(), seed: None, points: Vec::new(), searches: vec![search] })
    }

    /// The trial of one constraint spec, named by its pin, timing type, edge and side state (as
    /// the report names it, empty for a spec without one).
    #[allow(clippy::too_many_arguments)]
    pub fn trial_deck(&self, name: &str, pin: &str, timing_type: &str, kind: ConstraintKind, state: &str, related_ns: f64, constrained_ns: Option<f64>, offset: f64) -> Result<TrialDeck> {
        let setting = &self.setting;
        let cell = self.cell(name)?;
        let table: Vec<&ConstraintSpec> = cell
            .constraints
            .iter()
            .map(|(spec, _)| spec)
            .filter(|spec| spec.pin == pin && spec.timing_type == timing_type && spec.kind == kind)
            .collect();
        let spec = table.iter().find(|spec| spec.state_name() == state).with_context(|| {
            let states: Vec<String> = table.iter().map(|spec| format!("`{}`", spec.state_name())).collect();
            format!("{name} has no {timing_type} {} of {pin} in state `{state}` (its states: {})", kind.liberty_name(), states.join(", "))
        })?;
        let search = cell.constraint_search(setting, self.list.halvings, spec, related_ns, constrained_ns)?;

        // the sources of the deck, replaced by the trial's waveforms
        let mut deck = String::new();
        for line in cell.constraint_deck.lines() {
            let source = search.sources.iter().find(|s| line.starts_with(&format!("{} ", s.name)));
            match source {
                Some(source) => {
                    let pairs = crate::jobs::search::pwl(source, offset, setting.vdd, &setting.thresholds)?;
                    let text: Vec<String> = pairs.iter().map(|(t, v)| format!("{} {v}", crate::jobs::search::pwl_time(*t))).collect();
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
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_guess_is_the_interpolation_give_or_take_four_bounds() {
        let known = ConstraintGrid { related: vec![0.01, 0.5, 1.5], constrained: vec![0.01, 0.5, 1.5] };
        // 20 ps everywhere but 60 ps at the last corner; at (1.0, 1.0) a quarter of that corner
        let value = |(r, c): ConstraintPoint| -> Result<f64> { Ok(if r == 1.5 && c == Some(1.5) { 0.06 } else { 0.02 }) };
        let (low, high) = guessed_bracket(&known, (1.0, Some(1.0)), (-5e-9, 5e-9), value).unwrap().unwrap();
        // 30 ps interpolated, bound 2 ps, give or take 8 ps
        assert!((low - 22e-12).abs() < 1e-18 && (high - 38e-12).abs() < 1e-18, "{low:e} {high:e}");

        // 400 ps: bound 20 ps, give or take 80 ps
        let large = |_: ConstraintPoint| -> Result<f64> { Ok(0.4) };
        let (low, high) = guessed_bracket(&known, (0.255, Some(0.255)), (-5e-9, 5e-9), large).unwrap().unwrap();
        assert!((low - 320e-12).abs() < 1e-18 && (high - 480e-12).abs() < 1e-18, "{low:e} {high:e}");

        // a guess that reaches either end of the search's own bracket is not tried
        assert_eq!(guessed_bracket(&known, (1.0, Some(1.0)), (25e-12, 5e-9), value).unwrap(), None);
        assert_eq!(guessed_bracket(&known, (1.0, Some(1.0)), (-5e-9, 35e-12), value).unwrap(), None);
        // a point without a known value fails
        assert!(guessed_bracket(&known, (1.0, Some(1.0)), (-5e-9, 5e-9), |_| -> Result<f64> { bail!("no result") }).is_err());
    }
}
