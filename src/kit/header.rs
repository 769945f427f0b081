#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub voltage: f64,
    pub process: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    /// lu_table_template or power_lut_template
    pub group: String,
    pub name: String,
    pub variables: Vec<String>,
}

/// The kit's normalized_driver_waveform: for each input transition (index_1) the time at
/// which the ramp reaches each normalized voltage (index_2).
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub template: String,
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Library-level attributes of the shipped Liberty that our library repeats.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library_name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub default_max_transition: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub voltage_maps: Vec<(String, f64)>,
    pub templates: Vec<Template>,
    pub driver_waveform: DriverWaveform,
}
