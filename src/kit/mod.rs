pub mod header;
pub mod liberty;
pub mod models;
pub mod netlist;
