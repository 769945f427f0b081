pub mod extract;
pub mod grids;
pub mod header;
pub mod lef;
pub mod liberty;
pub mod models;
pub mod netlist;
