use crate::kit::header::Header;

#[derive(Debug, Clone)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub cells: Vec<Cell>,
    /// Lines written as comments right after the library line (generator, run, cells left out).
    pub comments: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
    pub clock_gate: Option<ClockGate>,
    pub pins: Vec<Pin>,
    /// One leakage_power group a state, in the header's leakage_power_unit.
    pub leakage: Vec<Leakage>,
    /// cell_leakage_power: the mean of the states, or None when no state is measured.
    pub cell_leakage_power: Option<f64>,
    /// Comment lines written inside the cell group (for example groups not characterised yet).
    pub comments: Vec<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Ff {
    pub state: String,
    pub state_inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Latch {
    pub state: String,
    pub state_inverted: String,
    pub data_in: String,
    pub enable: String,
}

/// An integrated clock gate whose latch holds the enable while the clock is low, and whose
/// output is the AND of the clock with the latch node. The writer marks the named pins, adds
/// the node as an internal pin and gives the output its state_function.
#[derive(Debug, Clone)]
pub struct ClockGate {
    pub clock_pin: String,
    pub enable_pin: String,
    pub test_pin: Option<String>,
    pub output_pin: String,
    pub node: String,
    pub statetable: Statetable,
}

impl ClockGate {
    /// The value of clock_gating_integrated_cell. A test pin is ORed with the enable ahead of
    /// the latch, which Liberty calls precontrol.
    pub fn integrated_cell(&self) -> &'static str {
        match self.test_pin {
            Some(_) => "latch_posedge_precontrol",
            None => "latch_posedge",
        }
    }

    pub fn state_function(&self) -> String {
        format!("{} & {}", self.clock_pin, self.node)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub nodes: Vec<String>,
    pub rows: Vec<StatetableRow>,
}

/// One line of a statetable: the input levels, the present node levels and the next ones.
#[derive(Debug, Clone, PartialEq)]
pub struct StatetableRow {
    pub inputs: Vec<Level>,
    pub present: Vec<Level>,
    pub next: Vec<Level>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
    Any,
    Unchanged,
}

impl Level {
    pub fn symbol(self) -> &'static str {
        match self {
            Level::Low => "L",
            Level::High => "H",
            Level::Any => "-",
            Level::Unchanged => "N",
        }
    }

    pub fn of(high: bool) -> Level {
        if high { Level::High } else { Level::Low }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub clock: bool,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub timing: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

/// An internal_power group: energy per transition in the header's voltage unit times its
/// capacitive load unit (pJ for V and pF). An input pin's group has no related_pin.
#[derive(Debug, Clone, PartialEq)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub when: Option<String>,
    pub rise_power: Option<TemplateTable>,
    pub fall_power: Option<TemplateTable>,
}

#[derive(Debug, Clone)]
pub struct Timing {
    pub related_pin: String,
    /// None writes no timing_type, which Liberty reads as combinational.
    pub timing_type: Option<String>,
    /// None for constraint and pulse-width groups, which carry no sense.
    pub timing_sense: Option<String>,
    /// related_output_pin of a min_pulse_width group.
    pub related_output_pin: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Delay and transition tables on their own index, written on a del_1_R_C template.
    pub tables: Vec<(TableKind, Table)>,
    /// LVF sigma tables, each on the index of the nominal table of its kind.
    pub sigma: Vec<SigmaTable>,
    /// rise_constraint and fall_constraint tables on a template of the kit's header.
    pub constraints: Vec<(ConstraintKind, TemplateTable)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum ConstraintKind {
    Rise,
    Fall,
}

impl ConstraintKind {
    pub fn liberty_name(self) -> &'static str {
        match self {
            ConstraintKind::Rise => "rise_constraint",
            ConstraintKind::Fall => "fall_constraint",
        }
    }
}

/// A table on a named template of the kit's header, of one dimension (index_2 empty) or two.
/// values is row-major with index_1 outer: values[i * index_2.len() + j] belongs to index_1[i]
/// and index_2[j], and a one-dimensional table holds one value for each index_1 point.
#[derive(Debug, Clone, PartialEq)]
pub struct TemplateTable {
    pub template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub fn liberty_name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }
}

/// Which side of the distribution a sigma table describes: early for min paths, late for max.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum SigmaType {
    Early,
    Late,
}

impl SigmaType {
    pub fn liberty_name(self) -> &'static str {
        match self {
            SigmaType::Early => "early",
            SigmaType::Late => "late",
        }
    }
}

/// One `ocv_sigma_*` table of a timing group, in the library's time unit.
#[derive(Debug, Clone, PartialEq)]
pub struct SigmaTable {
    pub kind: TableKind,
    pub sigma_type: SigmaType,
    pub table: Table,
}

impl SigmaTable {
    /// The group name, such as `ocv_sigma_cell_rise`.
    pub fn group(&self) -> String {
        format!("ocv_sigma_{}", self.kind.liberty_name())
    }
}

/// A two-dimensional table, input transition (index_1) by output load (index_2),
/// in the library's time and capacitance units. values[i][j] belongs to index_1[i], index_2[j].
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
