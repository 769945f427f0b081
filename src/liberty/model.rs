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
    pub pins: Vec<Pin>,
    /// Comment lines written inside the cell group (for example groups not characterised yet).
    pub comments: Vec<String>,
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
}

#[derive(Debug, Clone)]
pub struct Timing {
    pub related_pin: String,
    /// None writes no timing_type, which Liberty reads as combinational.
    pub timing_type: Option<String>,
    pub timing_sense: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub tables: Vec<(TableKind, Table)>,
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

/// A two-dimensional table, input transition (index_1) by output load (index_2),
/// in the library's time and capacitance units. values[i][j] belongs to index_1[i], index_2[j].
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
